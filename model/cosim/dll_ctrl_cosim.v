// Controller wrapper for d_cosim

// d_cosim takes the first node of a bracketed list as the most significant
// bit, so a deck lists in[21] and out[29] first.
module dll_ctrl_cosim (
  input  wire [21:0] in,
  output wire [29:0] out
);

  dll_ctrl core (
    .clk           (in[0]),
    .rstn          (in[1]),
    .pd_main       (in[2]),
    .pd_guard      (in[3]),
    .gate_state    (in[4]),
    .gate_en_in    (in[5]),
    .phy_idle      (in[6]),
    .preset_valid  (in[7]),
    .preset_coarse (in[11:8]),
    .preset_fine   (in[16:12]),
    .preset_k      (in[21:17]),
    .coarse_m      (out[3:0]),
    .load_m        (out[4]),
    .fine_a        (out[8:5]),
    .fine_b        (out[12:9]),
    .coarse_s      (out[16:13]),
    .fine_s        (out[20:17]),
    .load_s        (out[21]),
    .dload_s       (out[22]),
    .gate_en       (out[23]),
    .locked        (out[24]),
    .f_master      (out[29:25])
  );

endmodule
