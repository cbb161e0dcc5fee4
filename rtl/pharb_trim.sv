// ============================================================================
// pharb_trim.sv    Successive-approximation trim of the bias DAC
// ============================================================================

module pharb_trim #(
  parameter logic [7:0] RESET_CODE = 8'd67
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

  logic [2:0] cal_sync;
  logic       start;
  logic       busy;
  logic [3:0] phase;
  logic [7:0] trial;
  logic [3:0] first_charge;
  logic [3:0] last_charge;
  logic [3:0] compare;

  // Reset cycles of each trial
  // The master settles after each code step with a time constant of about
  // 100 ns at the slow cold corner, so a trial waits in proportion to its
  // step: four cycles after the steps of 61 and 64 codes into the first two
  // trials, down to one cycle once the step is 8 codes or less.
  always_comb begin
    if (trial[7] || trial[6]) first_charge = 4'd4;
    else if (trial[5])        first_charge = 4'd3;
    else if (trial[4])        first_charge = 4'd2;
    else                      first_charge = 4'd1;
  end

  assign last_charge = first_charge + 4'd7;
  assign compare     = first_charge + 4'd8;

  // Enable synchroniser and edge detect
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cal_sync <= '0;
    else        cal_sync <= {cal_sync[1:0], cal_en};

  assign start = cal_sync[1] & ~cal_sync[2];

  // Trial sequencer
  // The first phases reset the capacitor, the next eight charge it and the
  // last compares. The switch controls are registered so they cannot glitch.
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
      if (phase != compare) begin
        phase   <= phase + 4'd1;
        cap_rst <= phase + 4'd1 < first_charge;
        rep_en  <= phase + 4'd1 >= first_charge && phase != last_charge;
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
    else        strobe <= busy && phase == compare;

endmodule
