// ============================================================================
// pharb_trim_reset_tb.sv    Unknown outputs of pharb_trim after reset
// ============================================================================

`timescale 1ns / 1ps

module pharb_trim_reset_tb;

  localparam real HALF_PERIOD = 25.0;

  localparam int  OUTPUT_BITS = 30;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cal_en;
  wire         cmp;
  logic [3:0]  en;
  logic [7:0]  ratio;
  wire  [7:0]  code;
  wire         half;
  wire         cap_rst;
  wire         rep_en;
  wire         strobe;
  wire         done;
  wire         hold;
  wire  [15:0] sub;

  logic [OUTPUT_BITS-1:0] unknown = '0;
  integer                 count;
  integer                 bit_index;

  pharb_trim dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cal_en  (cal_en),
    .cmp     (cmp),
    .en      (en),
    .ratio   (ratio),
    .code    (code),
    .half    (half),
    .cap_rst (cap_rst),
    .rep_en  (rep_en),
    .strobe  (strobe),
    .done    (done),
    .hold    (hold),
    .sub     (sub)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // Bits that were ever X or Z at a sample
  task automatic sample;
    logic [OUTPUT_BITS-1:0] outputs;
    begin
      outputs = {code, half, cap_rst, rep_en, strobe, done, hold, sub};
      for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index = bit_index + 1)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          unknown[bit_index] = 1'b1;
    end
  endtask

  // cmp is left undriven throughout, and cal_en stays X until the logic is
  // about to leave reset, because an X on it would be clocked into the
  // synchroniser once reset is released. The enables and ratio codes are
  // driven, since the sub-group switches follow them in reset.
  initial begin
    rst_n  = 1'b0;
    cal_en = 1'bx;
    en     = 4'b1011;
    ratio  = 8'b00_01_10_11;

    // Held in reset
    repeat (4) @(negedge clk);
    sample;
    repeat (4) begin
      @(negedge clk);
      en    = en + 4'd5;
      ratio = ratio + 8'd57;
      #1 sample;
    end

    // Release with CAL_EN low
    cal_en = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    #1 sample;
    repeat (8) begin
      @(negedge clk);
      sample;
      @(posedge clk);
      #1 sample;
    end

    count = 0;
    for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index = bit_index + 1)
      count = count + unknown[bit_index];
    if (count != 0)
      $display("unknown bits (code[7:0], half, cap_rst, rep_en, strobe, done, hold, sub[15:0]): %b",
               unknown);
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
