// Controller wrapper for d_cosim

// d_cosim takes the first node of a bracketed list as the most significant
// bit, so a deck lists in[24] and out[31] first. The register port is tied idle.
//
// Both vectors stay within 32 bits, because ngspice's Verilator shim reads a
// wider port with a 32-bit shift: bits 32 and up repeat bits 0 and up, and bit
// 31 reads high whenever any bit above it is set. F is left out for that
// reason, since fine_a + fine_b gives it exactly, and so is k_from_preset,
// which the status register holds.
module dll_ctrl_cosim (
  input  wire [24:0] in,
  output wire [31:0] out
);

  /* verilator lint_off PINCONNECTEMPTY */
  dll_ctrl core (
    .clk            (in[0]),
    .rstn           (in[1]),
    .ck             (in[2]),
    .pd_main        (in[3]),
    .pd_guard       (in[4]),
    .pd_fall        (in[5]),
    .gate_state     (in[6]),
    .gate_en_in     (in[7]),
    .phy_idle       (in[8]),
    .preset_valid   (in[9]),
    .preset_coarse  (in[13:10]),
    .preset_fine    (in[18:14]),
    .preset_k       (in[23:19]),
    .preset_k_valid (in[24]),
    .psel           (1'b0),
    .penable        (1'b0),
    .pwrite         (1'b0),
    .paddr          (8'h00),
    .pwdata         (32'h0),
    .coarse_m       (out[3:0]),
    .load_m         (out[4]),
    .fine_a         (out[8:5]),
    .fine_b         (out[12:9]),
    .coarse_s       (out[16:13]),
    .fine_s         (out[20:17]),
    .load_s         (out[21]),
    .dload_s        (out[22]),
    .gate_en        (out[23]),
    .locked         (out[24]),
    .coarse_b       (out[28:25]),
    .loss_of_lock   (out[29]),
    .cal_failed     (out[30]),
    .ck_active      (out[31]),
    .f_master       (),
    .k_from_preset  (),
    .prdata         (),
    .pready         (),
    .pslverr        ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule
