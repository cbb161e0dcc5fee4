// ============================================================================
// pharb_trim_cosim.sv    Two-vector wrapper for the d_cosim harness
// ============================================================================

// Bit i of each vector is node i of the d_cosim instance in
// spice/pharb_trim_cosim.spice.

module pharb_trim_cosim (
  input  logic [15:0] in,
  output logic [29:0] out
);

  pharb_trim trim (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .cal_en  (in[2]),
    .cmp     (in[3]),
    .en      (in[7:4]),
    .ratio   (in[15:8]),
    .code    (out[7:0]),
    .half    (out[8]),
    .cap_rst (out[9]),
    .rep_en  (out[10]),
    .strobe  (out[11]),
    .done    (out[12]),
    .sub     (out[28:13]),
    .hold    (out[29])
  );

endmodule
