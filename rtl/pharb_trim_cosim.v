// ============================================================================
// pharb_trim_cosim.v    Packed-port wrapper for the ngspice d_cosim model
// ============================================================================

// The d_cosim shim maps vector bits MSB first, so the first node of each
// list in the SPICE instance is bit 15 of in and bit 28 of out. The lower
// bits of each vector run in the node order of pharb_trim_logic.
//
//   in  = {clk, rst_n, cal_en, cmp, en[0:3], ratio[0:7]}
//   out = {code[7:0], half, cap_rst, rep_en, strobe, done, sub[0:15]}

module pharb_trim_cosim (
  input  [15:0] in,
  output [28:0] out
);

  wire [3:0]  en;
  wire [7:0]  ratio;
  wire [15:0] sub;

  // Ascending bit lists
  genvar index;
  generate
    for (index = 0; index < 4; index = index + 1) begin : en_bits
      assign en[index] = in[11 - index];
    end
    for (index = 0; index < 8; index = index + 1) begin : ratio_bits
      assign ratio[index] = in[7 - index];
    end
    for (index = 0; index < 16; index = index + 1) begin : sub_bits
      assign out[15 - index] = sub[index];
    end
  endgenerate

  pharb_trim trim (
    .clk     (in[15]),
    .rst_n   (in[14]),
    .cal_en  (in[13]),
    .cmp     (in[12]),
    .en      (en),
    .ratio   (ratio),
    .code    (out[28:21]),
    .half    (out[20]),
    .cap_rst (out[19]),
    .rep_en  (out[18]),
    .strobe  (out[17]),
    .done    (out[16]),
    .sub     (sub)
  );

endmodule
