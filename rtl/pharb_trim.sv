// ============================================================================
// pharb_trim.sv    Successive-approximation trim of the bias DAC
// ============================================================================

module pharb_trim #(
  parameter logic [7:0] RESET_CODE = 8'd67
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        cmp,
  input  logic [3:0]  en,
  input  logic [7:0]  ratio,
  output logic [7:0]  code,
  output logic        half,
  output logic        cap_rst,
  output logic        rep_en,
  output logic        strobe,
  output logic        done,
  output logic        hold,
  output logic [15:0] sub
);

  logic [1:0] cal_sync;
  logic       cal_last;
  logic       start;
  logic       wake;
  logic       gclk /* verilator public_flat_rd */;
  logic       busy;
  logic [3:0] phase;
  logic [7:0] trial;
  logic [3:0] first_charge;
  logic [3:0] last_charge;
  logic [3:0] compare;
  logic [3:0] en_held;
  logic [7:0] ratio_held;

  // Reset cycles of each trial
  // While the outputs are held, the master settles the mirror gates of the
  // master, the replica and the copy with the DAC's tracks on OUT, with
  // time constants of up to about 90 ns. A trial waits in proportion to its
  // step: four cycles after the steps of 61 and 64 codes into the first two
  // trials, three after bit 5's, and two for each later trial, whose small
  // steps settle the slowest at the fast hot corner.
  always_comb begin
    if (trial[7] || trial[6]) first_charge = 4'd4;
    else if (trial[5])        first_charge = 4'd3;
    else                      first_charge = 4'd2;
  end

  assign last_charge = first_charge + 4'd7;
  assign compare     = first_charge + 4'd8;

  // Enable synchroniser, on the free-running clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cal_sync <= '0;
    else        cal_sync <= {cal_sync[0], cal_en};

  // Edge detect and clock gate
  // The edge flop runs on the gated clock, so the gate also opens while
  // cal_last differs from the synchroniser. A fall of CAL_EN after DONE then
  // costs one gated edge, and the next rise is still seen as a start.
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) cal_last <= 1'b0;
    else        cal_last <= cal_sync[1];

  assign start = cal_sync[1] & ~cal_last;
  assign wake  = busy | (cal_sync[1] ^ cal_last);

  pharb_clock_gate clock_gate (
    .clk    (clk),
    .enable (wake),
    .gclk   (gclk)
  );

  // Trial sequencer
  // A start opens the outputs' hold switches and keeps the code, the
  // capacitor reset and the replica's steering for one cycle, so the first
  // code step and the replica's first swing land on the master alone.
  // Trial 0 marks that cycle. Each trial's first phases then reset the
  // capacitor, the next eight charge it and the last compares. The switch
  // controls are registered so they cannot glitch. A restart keeps the
  // switches open, and a reset closes them with the reset code applied.
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      hold    <= 1'b0;
      phase   <= '0;
      trial   <= '0;
      code    <= RESET_CODE;
      half    <= 1'b1;
      cap_rst <= 1'b1;
      rep_en  <= 1'b0;
      done    <= 1'b0;
    end else if (start) begin
      busy    <= 1'b1;
      hold    <= 1'b1;
      phase   <= '0;
      trial   <= '0;
      done    <= 1'b0;
    end else if (busy && trial == '0) begin
      trial   <= 8'h80;
      code    <= 8'h80;
      half    <= 1'b0;
      cap_rst <= 1'b1;
      rep_en  <= 1'b0;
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
          hold   <= 1'b0;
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
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) strobe <= 1'b0;
    else        strobe <= busy && phase == compare;

  // Output settings held during the search
  // Latches rather than flops, so that the sub-group switches follow the
  // pins with the clock stopped. They close while busy is high, across a
  // restart too, so no trial ever sees a switch move.
  always_latch
    if (!busy) begin
      en_held    = en;
      ratio_held = ratio;
    end

  // Sub-group decode
  // Ratio codes 00, 01, 10 and 11 turn on 2, 3, 4 and 1 sub-groups, from
  // sub-group 0 upwards.
  for (genvar index = 0; index < 4; index++) begin : decode
    logic       enabled;
    logic [1:0] setting;

    assign enabled = en_held[index];
    assign setting = ratio_held[2 * index +: 2];

    assign sub[4 * index + 0] = enabled;
    assign sub[4 * index + 1] = enabled & ~(setting[1] & setting[0]);
    assign sub[4 * index + 2] = enabled & (setting[1] ^ setting[0]);
    assign sub[4 * index + 3] = enabled & setting[1] & ~setting[0];
  end

endmodule
