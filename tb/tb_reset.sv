// Controller reset test

`timescale 1ps / 1ps

module tb_reset;

  localparam int OUTPUTS = 19;

  logic       clk           = 1'b0;
  logic       rstn          = 1'b1;
  logic       pd_main       = 1'b0;
  logic       pd_guard      = 1'b0;
  logic       pd_fall       = 1'b0;
  logic       ck            = 1'b0;
  logic       gate_state    = 1'b0;
  logic       gate_en_in    = 1'b0;
  logic       phy_idle      = 1'b0;
  logic       preset_valid  = 1'b0;
  logic [3:0] preset_coarse = 4'd6;
  logic [4:0] preset_fine   = 5'd14;
  logic [4:0] preset_k      = 5'd20;
  logic       preset_k_valid = 1'b0;
  logic       psel          = 1'b0;
  logic       penable       = 1'b0;
  logic       pwrite        = 1'b0;
  logic [7:0] paddr         = '0;
  logic [31:0] pwdata       = '0;
  wire  [3:0] coarse_m;
  wire  [3:0] coarse_b;
  wire        loss_of_lock;
  wire        cal_failed;
  wire        k_from_preset;
  wire        ck_active;
  wire  [31:0] prdata;
  wire        pready;
  wire        pslverr;
  wire        load_m;
  wire  [3:0] fine_a;
  wire  [3:0] fine_b;
  wire  [3:0] coarse_s;
  wire  [3:0] fine_s;
  wire        load_s;
  wire        dload_s;
  wire        gate_en;
  wire        locked;
  wire  [4:0] f_master;

  dll_ctrl dut (
    .clk           (clk),
    .rstn          (rstn),
    .pd_main       (pd_main),
    .pd_guard      (pd_guard),
    .pd_fall       (pd_fall),
    .ck            (ck),
    .gate_state    (gate_state),
    .gate_en_in    (gate_en_in),
    .phy_idle      (phy_idle),
    .preset_valid  (preset_valid),
    .preset_coarse (preset_coarse),
    .preset_fine   (preset_fine),
    .preset_k      (preset_k),
    .preset_k_valid (preset_k_valid),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .coarse_m      (coarse_m),
    .coarse_b      (coarse_b),
    .loss_of_lock  (loss_of_lock),
    .cal_failed    (cal_failed),
    .k_from_preset (k_from_preset),
    .ck_active     (ck_active),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .load_m        (load_m),
    .fine_a        (fine_a),
    .fine_b        (fine_b),
    .coarse_s      (coarse_s),
    .fine_s        (fine_s),
    .load_s        (load_s),
    .dload_s       (dload_s),
    .gate_en       (gate_en),
    .locked        (locked),
    .f_master      (f_master)
  );

  always #5000 clk = ~clk;
  always #937 ck = ~ck;

  // Asynchronous detector and gate activity
  int seed = 7;

  always #1733 begin
    pd_main  = $random(seed) % 3 != 0;
    pd_guard = $random(seed) % 5 != 0;
    pd_fall  = $random(seed) % 3 != 0;
  end

  // Read every register in turn
  always @(posedge clk) begin
    #1000;
    psel    = ($time / 10000) % 4 != 0;
    penable = ($time / 10000) % 4 > 1;
    paddr   = 8'(4 * ((($time / 40000) % 6)));
  end

  always #2311 gate_state = gate_en && ($random(seed) % 2 != 0);

  always @(posedge clk) begin
    #1000;
    phy_idle   = ($time / 10000) % 60 < 12;
    gate_en_in = ($time / 10000) % 60 > 20;
  end

  // Check every output
  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;

  task automatic check_outputs();
    logic [OUTPUTS-1:0] now;
    now = {$isunknown(coarse_m), $isunknown(load_m), $isunknown(fine_a), $isunknown(fine_b),
           $isunknown(coarse_s), $isunknown(fine_s), $isunknown(load_s), $isunknown(dload_s),
           $isunknown(gate_en), $isunknown(locked), $isunknown(f_master), $isunknown(coarse_b),
           $isunknown(loss_of_lock), $isunknown(cal_failed), $isunknown(k_from_preset),
           $isunknown(ck_active), $isunknown(prdata), $isunknown(pready), $isunknown(pslverr)};
    if (now & ~unknown)
      $display("  unknown output at %0t: coarse_m=%b load_m=%b fine_a=%b fine_b=%b coarse_s=%b fine_s=%b load_s=%b dload_s=%b gate_en=%b locked=%b f_master=%b coarse_b=%b flags=%b%b%b ck_active=%b prdata=%h pready=%b pslverr=%b",
               $time, coarse_m, load_m, fine_a, fine_b, coarse_s, fine_s, load_s, dload_s,
               gate_en, locked, f_master, coarse_b, loss_of_lock, cal_failed, k_from_preset,
               ck_active, prdata, pready, pslverr);
    unknown = unknown | now;
    checks++;
  endtask

  task automatic reset_run(input logic use_preset, input int cycles);
    int n;
    preset_valid   = use_preset;
    preset_k_valid = use_preset;
    #3100;
    rstn = 1'b0;
    #1;
    check_outputs();
    for (n = 0; n < 8; n++) begin
      @(negedge clk);
      check_outputs();
    end
    #1234;
    rstn = 1'b1;
    for (n = 0; n < cycles; n++) begin
      @(negedge clk);
      check_outputs();
    end
  endtask

  initial begin
    $display("tb_reset: reset without preset");
    reset_run(1'b0, 1500);
    $display("tb_reset: reset with preset");
    reset_run(1'b1, 1500);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
