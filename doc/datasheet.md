# PHARB datasheet

PHARB is a self-calibrating bias-current source for a low-power radio transceiver on SKY130. At power-up a successive-approximation search trims an 8-bit current DAC until a replica of the output current charges an on-chip 10 pF MIM capacitor to VREF in exactly eight cycles of the 20 MHz clock. Four cascoded pfet outputs then deliver I = C·VREF/T each, about 20 uA, where C is the MIM capacitance and T = 400 ns. The outputs therefore follow the MIM capacitance that the baseband filters are built from.

Each output has an enable and a two-bit ratio code that sets it to 0.5, 1, 1.5 or 2 times C·VREF/T, 10 to 40 uA at the nominal VREF, with 1 for pins tied low. A disabled output conducts nothing.

The trim DAC is a beta-multiplier reference on res_high_po feeding an nfet DAC of 68 base elements, eight binary groups and a half-step element. Every DAC element is 8 nfet units of 4/2 um. The master and the replica are 48 pfet units of 5/2 um each, and each output four sub-groups of 24, drawn with the DAC as one common-centroid array with dummies (pharb_core). A StrongARM comparator judges each trial, and the logic is a synthesisable SystemVerilog block that gates its own clock after calibration.

## 1 Pins

The pins of pharb_top are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| CLK | input | 20 MHz clock, which also sets T = 8/fCLK |
| RST_N | input | asynchronous reset of the logic, active low |
| CAL_EN | input | a rising edge starts a calibration; it is synchronised to CLK |
| VREF | input | comparison voltage, 0.8 V nominal, loaded by a 10 pF hold capacitor |
| EN_LNA, EN_MIX, EN_VCO, EN_BB | input | output enables, high to conduct; a disabled output conducts nothing |
| RATIO_LNA1, RATIO_LNA0 | input | LNA output ratio: 00 gives 1, 01 gives 1.5, 10 gives 2 and 11 gives 0.5 times C·VREF/T |
| RATIO_MIX1, RATIO_MIX0 | input | mixer output ratio, coded as RATIO_LNA |
| RATIO_VCO1, RATIO_VCO0 | input | VCO buffer output ratio, coded as RATIO_LNA |
| RATIO_BB1, RATIO_BB0 | input | baseband output ratio, coded as RATIO_LNA |
| DONE | output | high once a calibration has ended |
| TRIM0 to TRIM7 | output | trimmed code, TRIM7 the most significant bit |
| I_LNA, I_MIX, I_VCO, I_BB | output | bias currents sourced from VDD |

## 2 Operation

After reset the DAC holds code 67, the typical corner's code, with the half-step element on. CAL_EN must rise at least t_ready after VDD is valid. A faster ramp needs longer: after a 1 us ramp the outputs at the slow cold corner settle later than after a 10 us ramp. The edge that starts the search opens the outputs' hold switches and changes nothing else, and the search then tries bits 7 to 0. Each trial resets the capacitor for 4, 4, 3, 2, 2, 2, 2 and 2 cycles for bits 7 to 0, so that the master settles after the code step, charges it for eight cycles and compares on the falling clock edge of the next cycle. A trial that takes VCAP above VREF clears its bit. When the last trial ends the half-step element is switched on, the hold switches close and DONE rises.

The timing is listed below.

| Parameter | Value | Source |
|---|---|---|
| t_ready, VDD valid to CAL_EN | at least 7.5 us after a 10 us supply ramp | startup bench, largest of tt, ss_cold and ff_hot, in the CI run at commit 434be2b, extracted array |
| CAL_EN rising to DONE | 96.8 cycles (4.84 us at 20 MHz), at most 100 | cal bench at every corner, extracted array |
| Clock edges from the first edge that samples CAL_EN high to DONE | 96 | logic testbench |
| Hold switches open, first trial code | on the edge that starts the search, one edge later | logic testbench |
| Every output during a recalibration with the same VREF, from CAL_EN to DONE, against its value before CAL_EN | 0.26% at tt, 0.30% at ss_cold, 0.25% at ff_hot, within 1% | hold bench in the CI run at commit 8babb52, extracted array |
| Every output 1 us after DONE of the first calibration after reset, against its final value | 0.12% at tt, 0.040% at ss_cold, 0.22% at ff_hot, within 1% | the same |
| Enable or ratio change while the search runs | applied at DONE | logic testbench |
| Enable or ratio change outside the search | applied at once, with or without a clock | logic testbench |
| Output within 1% of its final value after a ratio or enable change, into 2 pF and a diode-connected nfet | at most 300 ns | ratio_settle bench, Section 3 |
| Largest excursion of the other outputs after one output's ratio step or enable at ratio 2, and its net charge within 100 ns | 7.08% and 22 fC at tt, 7.31% and 30 fC at ss_cold, 6.56% and 16 fC at ff_hot, within 10% | ratio_settle bench in the CI run at commit 8babb52, extracted array |

The outputs hold their current while the search runs. Their mirror gates sit on VBPO and their cascode gates on VCPO, which two switches part from the master's VBP and VCP from the edge that starts the search to the DONE edge, so the trial codes reach only the master, the replica and the copy. Before the first calibration the outputs carry the reset code's current, and a recalibration leaves them at the last code's until DONE. At DONE the held nets join the master again, and each output reaches the new code's current within the done_settling time above. In the first 0.5 us after DONE the outputs dip by up to about 2% while the replica starves on the capacitor (hold bench at tt, extracted array, doc/data/hold_transient.csv). A new rising edge of CAL_EN restarts the search with the switches kept open, and a reset closes them with the reset code applied.

The enables and ratio codes pass through latches in the logic. While the search runs the latches hold the values that the pins had when it started, so a change that arrives then takes effect at DONE and no trial sees a switch move. At other times the latches are transparent, so a change acts at once, through the latch and a kit buffer, and needs no clock edge: the clock may be stopped once DONE is high. From DONE the logic closes its own clock gate, the kit's sky130_fd_sc_hd__dlclkp_1, so that its flops and clock tree stop switching; a rising edge of CAL_EN opens it again. Each output's sub-group 0 conducts whenever the output is enabled, and its ratio code adds sub-groups 1 to 3, each through its own series switch. The mirror gates stay on VBPO at every code, and each output's cascode gates sit on their own copy of VCPO behind a 30 kOhm and 1 pF filter. A weak inverter ramps each switch's gate in about 20 ns, and a capacitor from VBPO to a node that ramps with it puts back the charge that the sub-group's mirror gives up, so a ratio step or an enable of one output moves the other outputs for a few tens of nanoseconds only (ratio_crosstalk in the table below).

## 3 Electrical characteristics

The figures below come from the CI run recorded in doc/results.md, Sections 1 and 8, which ran every row of signoff/pharb.toml and signoff/pharb_core.toml. pharb_core is simulated from its Magic extraction with each group's units merged, inside the schematic of the other blocks, unless the source column says otherwise. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Mismatch figures come from 30 fixed-seed samples.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Output error from C·V/T after trim, worst output | at most 5% | 1.25% | 1.20% | 1.72% | extracted |
| The same, worst output of 30 samples | at most 5% | 2.69% | 2.71% | 3.11% | extracted |
| The same, C·V/T beside the trial currents of codes 64 and 128, worst of four | at most 2% | 1.64% | | | extracted |
| The same, with the RTL in d_cosim | at most 5% | 1.26% | 1.22% | 1.72% | extracted |
| The same, with the RTL in d_cosim, worst output of 30 samples | at most 5% | 2.70% | | | extracted |
| Cycles from CAL_EN to DONE | at most 100 | 96.8 | 96.8 | 96.8 | extracted |
| Supply current less the outputs, after calibration | at most 120 uA | 67.1 uA | | | extracted |
| Settling 300 ns after output enable, into 2 pF and a diode-connected nfet | at most 1% | 0.029% | 0.071% | 0.023% | extracted |
| Output pair mismatch, sigma of 30 samples | at most 1% | 0.67% | 0.81% | 0.59% | extracted |
| Output change from 0.2 V to VDD - 0.6 V | at most 2% | | 0.064% | | extracted |
| DAC DNL, nominal, largest and smallest | within ±0.7 LSB | 0.015, -0.013 LSB | 0.012, -0.011 LSB | 0.013, -0.015 LSB | extracted |
| DAC DNL, largest and smallest of 30 samples | within ±0.7 LSB | 0.29, -0.33 LSB | 0.36, -0.44 LSB | 0.24, -0.28 LSB | extracted |
| DAC smallest step, nominal and worst of 30 samples (monotonic above 0) | at least 0 | 0.987, 0.67 LSB | 0.989, 0.56 LSB | 0.985, 0.72 LSB | extracted |
| DAC DNL of the drawn array alone | within ±0.7 LSB | below 0.00001 LSB | below 0.00001 LSB | below 0.00001 LSB | extracted, array alone |
| DAC step at the trimmed code | at most 1.5% | 0.73% | 0.44% | 1.17% | extracted |
| DAC span left at -40 and 85 C, worse end | at least 0 | 48.7 LSB | 89.0 LSB | 15.6 LSB | extracted |
| Stack headroom above saturation at codes 0, 128 and 255 | at least 50 mV | | 93 mV | | extracted |
| Reference current after a 1 ms supply ramp | at least 1 uA | 2.58 uA | 1.87 uA | 3.48 uA | extracted |
| Reference loop gain, peak | at most -3 dB | -9.3 dB | -8.8 dB | -9.6 dB | extracted |
| Reference resistor noise over 4kTR | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | schematic |
| Comparator offset, nominal | within ±4 mV | 0.002 mV | 0.001 mV | 0.002 mV | schematic |
| Comparator offset, mean and 3 sigma of 30 samples | within ±4 mV | -2.81 to 3.07 mV | -2.78 to 3.02 mV | -2.88 to 3.12 mV | schematic |
| Comparator decision time for 1 mV | at most 25 ns | 0.88 ns | 1.22 ns | 0.74 ns | schematic |
| Model against transistors, calibrated current | at most 2.5% | 0.03% | 0.07% | 0.27% | model and extracted |
| The same, with 100 fF more on VCAP | at most 2.5% | | | 0.26% | model and extracted |
| Replica against the outputs while it charges VCAP | within ±1.5% | -0.53% | -0.86% | -1.04% | model bench, extracted |
| Output noise at 1 MHz at code 67, the reset code, .noise estimate (stretch) | at most 10 pA/rtHz | 5.0 | 3.6 | 6.8 | extracted |
| Sigma of the LNA output's signed error after trim, 30 samples | at most 1% | 0.67% | 0.72% | 0.53% | extracted |
| Every output through a recalibration with the same VREF, against its value before CAL_EN | within 1% | 0.26% | 0.30% | 0.25% | extracted |
| Every output 1 us after DONE of the first calibration after reset, against its final value | within 1% | 0.12% | 0.040% | 0.22% | extracted |

The row beside codes 64 and 128 is judged at tt, where its four VREF points lie beside those trial currents. At ff_hot, at VREF = 0.7675 V, the search ends on code 13 with the output 1.10% from C·V/T, where it ended on code 14 with 2.35% before the outputs were held (`signoff sim signoff/pharb.toml cal --corner ff_hot --at vref=0.7675`, extracted array, doc/results.md Section 19).

The rows of the programmable outputs are listed below, from the same run. Their limits are the plan's for the ratio mode, and their benches drive the enables and ratio codes from the pins through the logic's gate netlist.

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Each output at ratios 0.5, 1, 1.5 and 2 after trim, against ratio × C·V/T, worst of sixteen | at most 5% | 1.29% | 1.21% | 2.13% | extracted |
| Output pair mismatch at ratio 0.5, sigma of 30 samples | at most 1.5% | 0.89% | | | extracted |
| Output pair mismatch at ratio 2, sigma of 30 samples | at most 1% | 0.42% | | | extracted |
| Output change at ratio 2 from 0.2 V to VDD - 0.6 V | at most 2% | | 0.064% | | extracted |
| Every output 300 ns after one output's ratio steps from 0.5 to 2 and back, into 2 pF and a diode-connected nfet | within 1% | 0.095% | 0.11% | 0.21% | extracted |
| Output 300 ns after its enable, at ratio 0.5, at ratio 2 and all four at once at ratio 2 | within 1% | 0.23% | 0.57% | 0.19% | extracted |
| Largest excursion of every other output after each output in turn steps from ratio 0.5 to 2 and back and is enabled at ratio 2 | within 10% | 7.08% | 7.31% | 6.56% | extracted |
| Supply current less the outputs, every output at ratio 2 | at most 120 uA | 67.1 uA | | | extracted |
| Supply current drawn by the four outputs disabled at ratio 2 | at most 1 uA | 0.007 uA | | | extracted |
| Supply current less the outputs after calibration, CLK running, the logic as the kit's transistor cells | at most 120 uA | 72.0 uA | | | extracted, logic as transistor cells |

The supply current with every output at ratio 2 is the same as at ratio 1, because the master, the replica and the trimmed copy do not change with the ratio. The ratio bench read 47.5 uA at ss_cold and 92.9 uA at ff_hot, where the rows have no limit. With the four outputs disabled the supply falls by their delivered currents to within 0.007 uA at tt, 0.010 uA at ss_cold and 0.34 uA at ff_hot, and the disabled pins carry 14 nA, 13 nA and 251 nA of leakage. Of the 72.0 uA with the logic as transistor cells, 67.1 uA is the analog part's and 4.9 uA the logic's with its clock gated; while the search runs the logic draws 17.3 uA. The gated logic still draws current in the free-running clock's buffers, which the routed netlist puts ahead of the gate, and in the synchroniser's two flops.

The current of each output at each ratio after trim is listed below, from the ratio bench of the same run (extracted array). The four outputs agree within 0.01 uA at every ratio, and the percentage is the worst output's distance from ratio × C·V/T.

| Corner | C·V/T (uA) | Ratio 0.5 (code 11) | Ratio 1 (code 00) | Ratio 1.5 (code 01) | Ratio 2 (code 10) |
|---|---|---|---|---|---|
| tt | 19.99 | 10.13 uA, +1.29% | 20.24 uA, +1.25% | 30.38 uA, +1.29% | 40.50 uA, +1.28% |
| ss_cold | 22.41 | 11.34 uA, +1.21% | 22.68 uA, +1.20% | 34.02 uA, +1.20% | 45.36 uA, +1.20% |
| ff_hot | 17.70 | 9.04 uA, +2.13% | 18.00 uA, +1.72% | 26.99 uA, +1.67% | 35.97 uA, +1.60% |

The logic rows have no corner. The logic testbench reported 0 failures and the Icarus reset test 0 unknown outputs (limits 0 and 0). The routed logic has no violation, 12.13 ns of setup slack at the slow corner and 0.142 ns of hold slack at the fast corner, with a 5% derate (limits 0, at least 0 and at least 0).

The output noise is an estimate from .noise at code 67, the reset code, at every corner, because ngspice has no periodic noise analysis and its devices make no noise in a transient.

## 4 Spread before trim

The untrimmed output error and the MIM capacitance at each corner are listed below (cal bench in the CI run at commit 8babb52, extracted array). The untrimmed figure is the reset code's current against C·V/T, with CAL_EN not yet raised, and a negative figure is a current below C·V/T. A block biased from PHARB before it calibrates receives these currents.

| Corner | Untrimmed error | MIM capacitance |
|---|---|---|
| tt | +0.55% | 10.00 pF |
| ss_cold | -39.4% | 11.21 pF |
| ff_hot | +60.4% | 8.85 pF |

The MIM capacitance spreads by -11.5% to +12.1% from its typical value over the corners, and the outputs follow it, as they are meant to.

## 5 Yield from the model

The model (model/pharb_model.py) draws 10,000 parts a corner with unit mismatch, the bias reference's error, comparator offset and noise, from parameters that its bench fits to block simulations at each corner, the master's settling within a trial included (`make yield`, doc/results.md Sections 10 and 11). These figures are the model's. The error of every output from C·V/T is listed below.

| Corner | Mean | Sigma | Worst | Parts with every output within 5% |
|---|---|---|---|---|
| tt | 1.17% | 0.65% | 4.04% | 100% |
| ss_cold | 1.01% | 0.82% | 4.18% | 100% |
| ff_hot | 1.61% | 0.71% | 4.31% | 100% |

Every output sits about 1% above C·V/T on average, because VCAP holds about 1.1% more capacitance than the MIM capacitor and the replica carries 0.5% to 1.1% less current than an output while it charges. The bias reference spreads the untrimmed current by 2.3% to 3.9% (sigma), which the search absorbs, since the master settles within each trial's reset while the outputs are held. The 30 transistor samples of each corner stay within 3.11%, with a sigma of 0.65%, 0.75% and 0.56% over the four outputs at tt, ss_cold and ff_hot (doc/results.md Sections 2 and 11).

## 6 Conditions of use

The trim holds at the supply and temperature at which it ran. CAL_EN must rise again after either moves.

VREF is characterised from a 1 kOhm source into its 10 pF hold capacitor, which takes the comparator's kickback, and must be settled before CAL_EN rises. A higher source impedance was not simulated. Each output holds its current within 0.064% at ratio 1 and at ratio 2 from 0.2 V to VDD - 0.6 V at the slow cold corner at 1.62 V, and the load must keep the pin in that range. At codes above the trimmed range (code 255 at the hot, low-supply corners) the output and replica cascodes lose saturation (doc/results.md Section 9), which no calibration selects there.

## 7 Curves

The calibration transient at tt is shown below, with VCAP against VREF in each trial and the code that the search holds.

![Calibration transient](pharb_cal_transient.png)

The DAC's output current over every code, and its DNL, are shown below.

![DAC transfer and DNL](pharb_dac.png)

The LNA output current against its pin voltage is shown below, at the code that the compliance bench finds nearest C·V/T (66 at tt and 156 at ss_cold).

![Output current against pin voltage](pharb_comply.png)

The trimmed error at the three corners, with the 30 mismatch samples of each, is shown below.

![Trimmed error over corners and mismatch](pharb_trim_error.png)

The four outputs through the first calibration after reset and a recalibration with the same VREF at tt are shown below, with the trim code that the search applies to the master. The shaded intervals are the searches, in which the hold switches are open.

![Outputs through a recalibration](pharb_hold_transient.png)

Each plot is drawn by doc/plots/plot.py from the CSV files in doc/data/, which doc/plots/collect.py writes from the runs that their first lines name.

## 8 Layout

The unit array pharb_core holds 3,180 nfet and 484 pfet units, each on its own diffusion in one orientation, dealt in mirror-image quadruples about the array's centre with a ring of dummies, so that the centroid of every group, each output sub-group included, lies on the centre. The outputs' mirror gates run on VBPO, with a VDD strip between it and VBP in every row that carries both (25 fF between the two). Each row of the pfet array keeps one group's drain tracks together, with a VDD track between the tracks of different groups, and no drain stub passes under another group's track, so that any two drains of different outputs couple by at most 0.7 fF and an output's drains to the master's, the replica's or the copy's by at most 0.65 fF. The nfet array is 361 by 458 um, the pfet array 149 by 391 um, and the whole cell 521.8 by 458.3 um, 239,120 um2. It passes the kit's KLayout DRC deck, Magic's DRC and LVS in `signoff run signoff/pharb_core.toml`.

![Layout of pharb_core](pharb_core_layout.png)

The trim logic, with its latches and clock gate, places and routes on sky130hd in 79.2 by 79.2 um, with no violation and 12.09 ns of setup and 0.197 ns of hold slack at the slow and fast corners with a 5% derate (doc/results.md Section 13).
