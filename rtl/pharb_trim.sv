// ============================================================================
// pharb_trim.sv    Successive-approximation trim of the bias DAC
// ============================================================================

module pharb_trim #(
  parameter logic [7:0] RESET_CODE = 8'd70
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal_en,
  input  logic       cmp,
  output logic [7:0] code,
  output logic       half,
  output logic       cap_rst,
  output logic       rep_en,
  output logic       strobe,
  output logic       done
);

  localparam logic [3:0] LAST_CHARGE = 4'd8;
  localparam logic [3:0] COMPARE     = 4'd9;

  logic [2:0] cal_sync;
  logic       start;
  logic       busy;
  logic [3:0] phase;
  logic [7:0] trial;

  // Enable synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cal_sync <= '0;
    else        cal_sync <= {cal_sync[1:0], cal_en};

  assign start = cal_sync[1] & ~cal_sync[2];

  // Trial sequencer
  // Phase 0 resets the capacitor, phases 1 to 8 charge it and phase 9
  // compares. The switch controls are registered so they cannot glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      phase   <= '0;
      trial   <= '0;
      code    <= RESET_CODE;
      half    <= 1'b1;
      cap_rst <= 1'b1;
      rep_en  <= 1'b0;
      done    <= 1'b0;
    end else if (start) begin
      busy    <= 1'b1;
      phase   <= '0;
      trial   <= 8'h80;
      code    <= 8'h80;
      half    <= 1'b0;
      cap_rst <= 1'b1;
      rep_en  <= 1'b0;
      done    <= 1'b0;
    end else if (busy) begin
      if (phase != COMPARE) begin
        phase   <= phase + 4'd1;
        cap_rst <= 1'b0;
        rep_en  <= phase != LAST_CHARGE;
      end else begin
        phase <= '0;
        trial <= trial >> 1;
        code  <= (cmp ? code & ~trial : code) | (trial >> 1);

        // The replica stays enabled after the last trial and starves
        // against the open reset switch, which takes it off the supply.
        if (trial[0]) begin
          busy   <= 1'b0;
          done   <= 1'b1;
          half   <= 1'b1;
          rep_en <= 1'b1;
        end else begin
          cap_rst <= 1'b1;
        end
      end
    end
  end

  // Comparator strobe, second half of the compare phase
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) strobe <= 1'b0;
    else        strobe <= busy && phase == COMPARE;

endmodule
