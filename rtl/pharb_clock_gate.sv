// ============================================================================
// pharb_clock_gate.sv    Latch-based clock gate of the trim logic
// ============================================================================

module pharb_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef PHARB_KIT_CELLS

  sky130_fd_sc_hd__dlclkp_1 cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );

`else

  // Enable latch, open while the clock is low
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

`endif

endmodule
