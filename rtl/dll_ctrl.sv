// Read-strobe DLL controller

module dll_ctrl (
  input  logic       clk,
  input  logic       rstn,
  input  logic       pd_main,
  input  logic       pd_guard,
  input  logic       gate_state,
  input  logic       gate_en_in,
  input  logic       phy_idle,
  input  logic       preset_valid,
  input  logic [3:0] preset_coarse,
  input  logic [4:0] preset_fine,
  input  logic [4:0] preset_k,
  output logic [3:0] coarse_m,
  output logic       load_m,
  output logic [3:0] fine_a,
  output logic [3:0] fine_b,
  output logic [3:0] coarse_s,
  output logic [3:0] fine_s,
  output logic       load_s,
  output logic       dload_s,
  output logic       gate_en,
  output logic       locked,
  output logic [4:0] f_master
);

  // Sequencer timing in system cycles
  localparam int WAIT_CYCLES   = 20;
  localparam int VOTES         = 5;
  localparam int COARSE_SETTLE = 3;
  localparam int FINE_SETTLE   = 6;
  localparam int TRACK_SETTLE  = 3;
  localparam int CARRY_SETTLE  = 6;
  localparam int GATE_HOLD     = 5;

  // Code ranges
  localparam logic [3:0] COARSE_MAX    = 4'd15;
  localparam logic [4:0] F_MAX         = 5'd30;
  localparam logic [4:0] F_SEARCH      = 5'd4;
  localparam logic [3:0] FIRST_PROBE   = 4'd4;
  localparam logic [3:0] PROBE_STRIDE  = 4'd4;
  localparam logic [3:0] LAST_EXPANSION = 4'd12;
  localparam logic [4:0] CARRY_UP_AT   = 5'd27;
  localparam logic [4:0] CARRY_DOWN_AT = 5'd3;

  typedef enum logic [2:0] {
    START,
    WAIT,
    COARSE_SEARCH,
    FINE_SEARCH,
    TRACK
  } state_t;

  // Synchronise the detector and gate inputs
  logic [1:0] main_sync;
  logic [1:0] guard_sync;
  logic [1:0] gate_sync;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      main_sync  <= '0;
      guard_sync <= '0;
      gate_sync  <= '0;
    end else begin
      main_sync  <= {main_sync[0], pd_main};
      guard_sync <= {guard_sync[0], pd_guard};
      gate_sync  <= {gate_sync[0], gate_state};
    end
  end

  // Count a sample as short only with both detectors high. A low guard means the
  // line is past T, which is read as too long.
  logic short_sample;
  logic gate_closed;

  assign short_sample = main_sync[1] & guard_sync[1];
  assign gate_closed  = ~gate_sync[1];

  // Sequencer registers
  state_t      state;
  logic [4:0]  wait_left;
  logic [2:0]  settle_left;
  logic [2:0]  votes_left;
  logic [2:0]  short_votes;
  logic [4:0]  f_code;
  logic [4:0]  f_short;
  logic [4:0]  k_value;
  logic        from_preset;

  // Coarse search bounds (probe_low is -1 until a code reads short)
  logic signed [5:0] probe_low;
  logic        [4:0] probe_high;
  logic              expanding;

  // Fine search
  logic [4:0] trial_bit;
  logic [4:0] fine_result;

  // Track
  logic step_up;
  logic stepped;

  // Votes
  logic step_done;
  logic judged_short;

  assign step_done    = (state == COARSE_SEARCH || state == FINE_SEARCH || state == TRACK)
                        && settle_left == 0 && votes_left == 1;
  assign judged_short = (short_votes + {2'b0, short_sample}) >= 3'd3;

  // Pick the next coarse probe. The search climbs from 4 to 8 and 12 only while
  // short, then halves the interval, because a longer first probe can land past T
  // where the main detector reads short again.
  logic signed [5:0] next_low;
  logic        [4:0] next_high;
  logic              next_expanding;
  logic        [3:0] probe_mid;
  logic              coarse_found;

  always_comb begin
    next_low       = probe_low;
    next_high      = probe_high;
    next_expanding = expanding;
    if (judged_short) begin
      next_low       = {2'b0, coarse_m};
      next_expanding = expanding && coarse_m != LAST_EXPANSION;
    end else begin
      next_high      = {1'b0, coarse_m};
      next_expanding = 1'b0;
    end
    probe_mid    = 4'((next_low + $signed({1'b0, next_high})) >>> 1);
    coarse_found = !next_expanding && ($signed({1'b0, next_high}) - next_low) <= 6'sd1;
  end

  // Pick the next fine trial
  logic [4:0] next_result;
  logic [4:0] next_bit;
  logic [4:0] next_trial;
  logic       fine_found;

  always_comb begin
    next_result = judged_short ? f_code : fine_result;
    next_bit    = trial_bit >> 1;
    next_trial  = next_result | next_bit;
    fine_found  = next_bit == 5'd0 || next_trial > F_MAX;
  end

  // Detect a carry
  logic       carry_up;
  logic       carry_down;

  assign carry_up   = judged_short && f_code >= CARRY_UP_AT && coarse_m != COARSE_MAX;
  assign carry_down = !judged_short && f_code <= CARRY_DOWN_AT && coarse_m != 4'd0;

  // Limit F to its range
  function automatic logic [4:0] clamp_f(input logic signed [6:0] value);
    if (value < 0)
      return 5'd0;
    else if (value > $signed({2'b0, F_MAX}))
      return F_MAX;
    else
      return value[4:0];
  endfunction

  // Sequencer
  logic coarse_write_m;

  task automatic start_step(input logic [2:0] settle);
    settle_left <= settle;
    votes_left  <= 3'(VOTES);
    short_votes <= '0;
  endtask

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      state          <= START;
      wait_left      <= '0;
      settle_left    <= '0;
      votes_left     <= '0;
      short_votes    <= '0;
      coarse_m       <= '0;
      f_code         <= '0;
      f_short        <= '0;
      k_value        <= '0;
      from_preset    <= 1'b0;
      probe_low      <= '0;
      probe_high     <= '0;
      expanding      <= 1'b0;
      trial_bit      <= '0;
      fine_result    <= '0;
      step_up        <= 1'b0;
      stepped        <= 1'b0;
      locked         <= 1'b0;
      coarse_write_m <= 1'b0;
    end else begin
      coarse_write_m <= 1'b0;

      // Count settling, then votes
      if (settle_left != 0) begin
        settle_left <= settle_left - 3'd1;
      end else if (votes_left != 0) begin
        votes_left  <= votes_left - 3'd1;
        short_votes <= short_votes + {2'b0, short_sample};
      end

      case (state)
        START: begin
          k_value        <= preset_k;
          from_preset    <= preset_valid;
          coarse_write_m <= 1'b1;
          if (preset_valid) begin
            coarse_m <= preset_coarse;
            f_code   <= clamp_f({2'b0, preset_fine});
            f_short  <= clamp_f({2'b0, preset_fine});
          end else begin
            coarse_m <= FIRST_PROBE;
            f_code   <= F_SEARCH;
            f_short  <= '0;
          end
          wait_left <= 5'(WAIT_CYCLES - 1);
          state     <= WAIT;
        end

        WAIT: begin
          if (wait_left != 0) begin
            wait_left <= wait_left - 5'd1;
          end else if (from_preset) begin
            state <= TRACK;
            start_step(3'(TRACK_SETTLE));
          end else begin
            probe_low  <= -6'sd1;
            probe_high <= 5'd16;
            expanding  <= 1'b1;
            state      <= COARSE_SEARCH;
            start_step(3'(COARSE_SETTLE));
          end
        end

        COARSE_SEARCH: begin
          if (step_done) begin
            probe_low  <= next_low;
            probe_high <= next_high;
            expanding  <= next_expanding;
            coarse_write_m <= 1'b1;
            if (coarse_found) begin
              coarse_m    <= next_low < 0 ? 4'd0 : next_low[3:0];
              trial_bit   <= 5'd16;
              fine_result <= 5'd0;
              f_code      <= 5'd16;
              state       <= FINE_SEARCH;
              start_step(3'(FINE_SETTLE));
            end else begin
              if (next_expanding)
                coarse_m <= coarse_m + PROBE_STRIDE;
              else
                coarse_m <= probe_mid;
              start_step(3'(COARSE_SETTLE));
            end
          end
        end

        FINE_SEARCH: begin
          if (step_done) begin
            if (judged_short)
              f_short <= f_code;
            fine_result <= next_result;
            trial_bit   <= next_bit;
            if (fine_found) begin
              f_code  <= next_result;
              stepped <= 1'b0;
              state   <= TRACK;
              start_step(3'(TRACK_SETTLE));
            end else begin
              f_code <= next_trial;
              start_step(3'(FINE_SETTLE));
            end
          end
        end

        TRACK: begin
          if (step_done) begin
            step_up <= judged_short;
            stepped <= 1'b1;
            if (stepped && step_up != judged_short)
              locked <= 1'b1;

            // Move coarse by one and F by K the other way
            if (carry_up) begin
              coarse_m       <= coarse_m + 4'd1;
              coarse_write_m <= 1'b1;
              f_code         <= clamp_f($signed({2'b0, f_code}) - $signed({2'b0, k_value}));
              f_short        <= clamp_f($signed({2'b0, f_code}) - $signed({2'b0, k_value}));
              start_step(3'(CARRY_SETTLE));
            end else if (carry_down) begin
              coarse_m       <= coarse_m - 4'd1;
              coarse_write_m <= 1'b1;
              f_code         <= clamp_f($signed({2'b0, f_code}) + $signed({2'b0, k_value}));
              f_short        <= clamp_f($signed({2'b0, f_short}) + $signed({2'b0, k_value}));
              start_step(3'(CARRY_SETTLE));
            end else begin
              if (judged_short) begin
                f_short <= f_code;
                if (f_code != F_MAX)
                  f_code <= f_code + 5'd1;
              end else if (f_code != 5'd0) begin
                f_code <= f_code - 5'd1;
              end
              start_step(3'(TRACK_SETTLE));
            end
          end
        end

        default: state <= START;
      endcase
    end
  end

  // Split F over the two master segments
  assign f_master = f_code;
  assign fine_a   = 4'((f_code + 5'd1) >> 1);
  assign fine_b   = 4'(f_code >> 1);

  dll_load_request master_load (
    .clk     (clk),
    .rstn    (rstn),
    .start   (coarse_write_m),
    .request (load_m)
  );

  // Slave pair
  logic [3:0] slave_fine_target;
  logic       slave_valid;
  logic       slave_current;
  logic       slave_pending;
  logic       idle_last;
  logic       idle_start;
  logic       coarse_write_s;
  logic [2:0] hold_left;
  logic       gate_hold;

  assign slave_fine_target = 4'((6'(f_short) + 6'd1) >> 1);
  assign slave_current     = slave_valid && coarse_s == coarse_m;
  assign slave_pending     = state == TRACK && !slave_current;
  assign idle_start        = phy_idle && !idle_last;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      coarse_s       <= '0;
      fine_s         <= '0;
      slave_valid    <= 1'b0;
      idle_last      <= 1'b0;
      coarse_write_s <= 1'b0;
      dload_s        <= 1'b0;
      gate_hold      <= 1'b0;
      hold_left      <= '0;
    end else begin
      idle_last      <= phy_idle;
      coarse_write_s <= 1'b0;
      dload_s        <= coarse_write_s;

      // Load the pair only at the start of an idle window with the gate closed.
      // The hold covers the dload_s cycle and the settling cycles after it.
      if (slave_pending && idle_start && gate_closed && !gate_hold) begin
        coarse_s       <= coarse_m;
        fine_s         <= slave_fine_target;
        slave_valid    <= 1'b1;
        coarse_write_s <= 1'b1;
        gate_hold      <= 1'b1;
        hold_left      <= 3'(GATE_HOLD + 1);
      end else begin
        // Follow fine steps while the coarse codes agree
        if (state == TRACK && slave_current)
          fine_s <= slave_fine_target;

        // Release the gate after the settling cycles
        if (gate_hold) begin
          if (hold_left != 0)
            hold_left <= hold_left - 3'd1;
          else
            gate_hold <= 1'b0;
        end
      end
    end
  end

  dll_load_request slave_load (
    .clk     (clk),
    .rstn    (rstn),
    .start   (coarse_write_s),
    .request (load_s)
  );

  assign gate_en = gate_en_in && !gate_hold;

endmodule

// Coarse load request, raised one cycle after a code write for three cycles
module dll_load_request (
  input  logic clk,
  input  logic rstn,
  input  logic start,
  output logic request
);

  logic       armed;
  logic [1:0] cycles_left;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      armed       <= 1'b0;
      request     <= 1'b0;
      cycles_left <= '0;
    end else if (start) begin
      armed   <= 1'b1;
      request <= 1'b0;
    end else if (armed) begin
      armed       <= 1'b0;
      request     <= 1'b1;
      cycles_left <= 2'd2;
    end else if (request) begin
      if (cycles_left == 0)
        request <= 1'b0;
      else
        cycles_left <= cycles_left - 2'd1;
    end
  end

endmodule
