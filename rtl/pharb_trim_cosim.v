// ============================================================================
// pharb_trim_cosim.v    Packed-port wrapper for the ngspice d_cosim model
// ============================================================================

// The d_cosim shim maps vector bits MSB first, so the first node of each
// list in the SPICE instance is bit 3 of in and bit 12 of out.
//
//   in  = {clk, rst_n, cal_en, cmp}
//   out = {code[7:0], half, cap_rst, rep_en, strobe, done}

module pharb_trim_cosim (
  input  [3:0]  in,
  output [12:0] out
);

  pharb_trim trim (
    .clk     (in[3]),
    .rst_n   (in[2]),
    .cal_en  (in[1]),
    .cmp     (in[0]),
    .code    (out[12:5]),
    .half    (out[4]),
    .cap_rst (out[3]),
    .rep_en  (out[2]),
    .strobe  (out[1]),
    .done    (out[0])
  );

endmodule
