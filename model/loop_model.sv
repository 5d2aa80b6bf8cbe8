// Behavioural loop for the settling run
`timescale 1ps/1fs

// Segment: delay = coarse(code) + fine(vctrl), with vctrl a first-order lag of the fine code
module segment_model #(
  parameter int    FIRST   = 0,
  parameter real   TAU_PS  = 15000.0
) (
  input  wire       in,
  input  wire [3:0] coarse,
  input  wire       load,
  input  wire       dload,
  input  wire [3:0] fine,
  output reg        out
);

  // delay tables in fs, coarse codes at fine 0 then fine codes at coarse 0, for A, B and S in turn
  reg [31:0] table_fs [0:95];
  real coarse_ps [0:15];
  real fine_ps [0:15];
  initial begin
    $readmemh("segment_table.mem", table_fs);
    for (int code = 0; code < 16; code++) begin
      coarse_ps[code] = real'(table_fs[FIRST + code]) / 1000.0;
      fine_ps[code] = real'(table_fs[FIRST + 16 + code]) / 1000.0 - real'(table_fs[FIRST]) / 1000.0;
    end
    out = 1'b0;
  end

  // code register: request synchronised on rising edges, taken on the falling edge
  reg       sync1 = 1'b0, sync2 = 1'b0;
  reg [3:0] code = 4'd0;
  always @(posedge in) {sync2, sync1} <= {sync1, load};
  always @(negedge in or posedge dload) if (sync2 || dload) code <= coarse;

  // fine delay through the vctrl lag
  real fine_now = 0.0;
  realtime last = 0;
  function automatic real fine_delay();
    fine_now = fine_ps[fine] + (fine_now - fine_ps[fine]) * $exp(-($realtime - last) / TAU_PS);
    last = $realtime;
    return fine_now;
  endfunction

  // one delayed assignment for each edge, in its own process so that edges overlap
  /* verilator lint_off ZERODLY */
  always @(posedge in) begin
    automatic real delay = coarse_ps[code] + fine_delay();
    fork
      #(delay) out = 1'b1;
    join_none
  end
  always @(negedge in) begin
    automatic real delay = coarse_ps[code] + fine_delay();
    fork
      #(delay) out = 1'b0;
    join_none
  end
  /* verilator lint_on ZERODLY */

endmodule

// Strobe gate: enable latch transparent while the signal is low, reset closed
module gate_model (
  input  wire in,
  input  wire en,
  input  wire rstn,
  output wire out,
  output reg  state
);
  always_latch if (!rstn) state = 1'b0; else if (!in) state = en;
  assign out = in & state;
endmodule

// Loop: master A and B, slave S, two SAFFs sampling on the rising edge of ckb, the controller
module dll_model (
  input  wire [21:0] in,
  output wire [14:0] out
);

  wire clk = in[0], rstn = in[1], ck = in[2], ckb = in[3], dqs = in[4];
  wire gate_en_in = in[5], phy_idle = in[6], preset_valid = in[7];

  wire [3:0] coarse_m, coarse_b, fine_a, fine_b, coarse_s, fine_s;
  wire load_m, load_s, dload_s, gate_en, locked;
  wire [4:0] f_master;
  wire mid, last, slave, strobe, gate_state;
  reg pd_main = 1'b0, pd_guard = 1'b1;

  segment_model seg_a (.in(ck), .coarse(coarse_m), .load(load_m), .dload(1'b0), .fine(fine_a), .out(mid));
  segment_model #(.FIRST(32)) seg_b (.in(mid), .coarse(coarse_b), .load(load_m), .dload(1'b0), .fine(fine_b), .out(last));
  segment_model #(.FIRST(64)) seg_s (.in(dqs), .coarse(coarse_s), .load(load_s), .dload(dload_s), .fine(fine_s), .out(slave));
  gate_model gate (.in(slave), .en(gate_en), .rstn(rstn), .out(strobe), .state(gate_state));

  always @(posedge ckb) begin
    pd_main <= last;
    pd_guard <= mid;
  end

  // The model has one detector, so pd_fall repeats pd_main and the vote is the
  // main detector's alone. The preset K stays in use as before.
  /* verilator lint_off PINCONNECTEMPTY */
  dll_ctrl core (
    .clk(clk), .rstn(rstn), .ck(ck), .pd_main(pd_main), .pd_guard(pd_guard), .pd_fall(pd_main),
    .gate_state(gate_state), .gate_en_in(gate_en_in), .phy_idle(phy_idle),
    .preset_valid(preset_valid), .preset_coarse(in[11:8]), .preset_fine(in[16:12]),
    .preset_k(in[21:17]), .preset_k_valid(1'b1),
    .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h00), .pwdata(32'h0),
    .coarse_m(coarse_m), .coarse_b(coarse_b), .load_m(load_m), .fine_a(fine_a), .fine_b(fine_b),
    .coarse_s(coarse_s), .fine_s(fine_s), .load_s(load_s), .dload_s(dload_s), .gate_en(gate_en),
    .locked(locked), .f_master(f_master), .loss_of_lock(), .cal_failed(), .k_from_preset(),
    .ck_active(), .prdata(), .pready(), .pslverr()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign out = {gate_state, pd_main, last, mid, strobe, locked, coarse_m, f_master};

endmodule
