// Loop model wrapper for d_cosim
`timescale 1ps/1fs

// d_cosim takes the first node of a bracketed list as the most significant
// bit, so a deck lists in[21] and out[14] first.
module dll_model_cosim (
  input  wire [21:0] in,
  output wire [14:0] out
);

  dll_model model (.in(in), .out(out));

endmodule
