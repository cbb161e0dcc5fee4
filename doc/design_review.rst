=======================
PHARB design review
=======================

Two reviews of the plan found the cases in Sections 1 and 2 by reading the specification, the locked limits and the plan, with no simulation. A review of the first cut of the whole circuit found the cases in Section 3 from its netlists, its benches and runs with 30 mismatch samples. Each case below gives its failing case, its severity, the fix now in the design or the reason for none, the test or run that covers it and its result now. Figures come from the extracted array of pharb_core inside the schematic of the other blocks, unless a row says schematic. The runs are ``signoff sim signoff/pharb.toml BENCH --corner tt,ss_cold,ff_hot`` with ``--samples 30`` where a row gives a mismatch figure, and the make targets named in the row.

1 First review
==============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 20 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - R1
     - A strong-inversion reference needs a trim gain of 0.45 to 2.3, beyond the DAC's 2.18.
     - High
     - Weak-inversion beta multiplier, K = 8, about IC = 0.1, so the current is PTAT over R. DAC of 68 + code elements with 25% spare at each end.
     - ``dac`` bench, row dac_span at -40 and 85 C at every corner. ``make crossings``.
     - Met. The nearer end of the code range is at least 15.6 LSB away (ff_hot at 85 C), and at least 23.9 LSB at the crossings, whose trimmed codes lie between 25 and 160 (crossings run before the output sub-groups).
   * - R2
     - Calibration enabled before VBN settles ends near code 255.
     - High
     - 10 uA DAC diode branch. CAL_EN must follow VDD valid by at least t_ready.
     - ``startup`` bench prints t_ready after a 10 us ramp. ``make powerup`` calibrates right after a 10 us ramp at ss_cold and ff_hot, with CAL_EN 8 us after VDD valid.
     - t_ready after a 10 us ramp is 3.0 us at tt, 7.5 us at ss_cold and 2.0 us at ff_hot with the outputs held (CI run at commit 434be2b), and a faster ramp needs longer. The array's larger VBN capacitance (8-unit elements) tripled it at ss_cold. The power-up runs, made before the output sub-groups, ended on code 160 (1.60%) at ss_cold and on code 17 (1.59%) at ff_hot, as the runs from an operating point did then.
   * - R3
     - Kickback on a lone VREF node gives about 8 mV of offset.
     - Medium
     - VREF is held on a MIM capacitor equal to the calibration capacitor.
     - ``comparator`` bench with a 1 kOhm VREF source and real clock edges, project rows comparator_offset (nominal) and comparator_offset_mismatch (mean and three sigma of 30 samples), each within 4 mV.
     - Nominal offset at most 0.002 mV. Under mismatch mean and three sigma lie within -2.9 and +3.1 mV at the three corners (schematic; the comparator is not drawn).
   * - R4
     - The search truncates, so the error runs from 0 to -1 LSB.
     - High
     - Rounding with the half-LSB element, applied as corrected in case 1 of Section 2.
     - ``make rounding``: C·V/T 0.9 LSB above the delivered current of code 67 at tt (VREF = 0.8067 V).
     - The search ends on code 69 (1.16%), one code above the upper code, because every trial reads about 0.7 LSB below the static DAC (Section 4). The same before and with the output sub-groups (doc/results.md, Section 6, extracted array).
   * - R5
     - No headroom under the pfet master at 1.62 V and -40 C, and a standard-VT latch needs more than VDD.
     - High
     - No DAC cascode, switches in triode, low-VT latch.
     - ``headroom`` bench at ss_cold, codes 0, 128 and 255, pins at VDD - 0.6 V, kept as the project row stack_headroom (at least 50 mV). ``comparator`` bench decision time at 1 mV, kept as the project row comparator_decision (at most 25 ns).
     - Smallest VDS - VDSAT at ss_cold is 94 mV. Decision time 1.21 ns at ss_cold (schematic). At ff_hot the output cascodes still leave saturation at code 255, which carries over twice the trimmed current there.
   * - R6
     - Outputs sized for 0.7% give a pair sigma at the 1% limit.
     - Medium
     - 48 units of 5/2 pfet (480 um2) a group, sized at the trimmed code of the slow cold corner (Section 3, C1).
     - ``match`` bench, 30 samples at tt (locked row) and at ss_cold and ff_hot (project row output_mismatch_corners), printing the mirror's gm/ID.
     - Pair sigma 0.59% at tt, 0.72% at ss_cold and 0.52% at ff_hot. The mirror's gm/ID is 16.3, 19.8 and 14.4.
   * - R7
     - An extracted core of over 3,000 devices makes CI too slow.
     - Medium
     - Each group is one kit device with m = mult = N on the schematic. After Magic's C-only extraction, layout/merge_extracted.py merges each group's parallel units into one device with the schematic's name, keeping every wire capacitance, and signoff simulates that netlist.
     - Cal deck at tt timed on Magic's flat extraction (3,828 units) and on the merged netlist.
     - The flat extraction took 12 minutes 45 seconds in ngspice alone and the merged netlist 10 seconds, with the same error to five digits.
   * - R8
     - VCP from the untrimmed reference lets the cascodes leave saturation.
     - High
     - VCP is generated from a trimmed copy (DC) of the master.
     - ``comply`` bench at ss_cold at the trimmed code. ``make crossings`` with high and low passives.
     - Compliance 0.064% at ss_cold, and at most 0.077% at the crossings before the output sub-groups, where the mirror keeps at least 114 mV and the cascode 191 mV above saturation.
   * - R9
     - A model with the kit's C misses agreement at ff_hot.
     - Medium
     - The model takes an effective capacitance and window from one trial of the replica with every load on VCAP, and the replica's current while it charges, all at the corner (model/model_bench.py).
     - Model bench at every corner (model_agreement), and at ff_hot with 100 fF added on VCAP (project row model_agreement_vcap_load), ``make model``.
     - Agreement 0.05%, 0.51% and 0.26% at tt, ss_cold and ff_hot, and 0.27% at ff_hot with 100 fF more. The trial sees 10.108 pF against 9.997 pF of MIM at tt, and the replica 0.5% to 1.1% less current than the outputs. Since the output sub-groups the model also carries the master's settling within a trial (doc/failures.md, Section 8.3).

2 Second review
===============

The cases of the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 20 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - 1
     - The half-LSB element added during the trials and removed at DONE leaves the trim 0.5 to 1.5 LSB low.
     - High
     - The half-LSB element is off during the trials and on from DONE, held with the code. The logic's reset state has it on too, so the untrimmed figure is taken like the trimmed one.
     - ``make rounding``. The cal bench at every corner.
     - Held, and fixed as suggested. The trimmed error is 0.54% at tt, 1.64% at ss_cold and 0.61% at ff_hot.
   * - 2
     - Steering disturbs VBN after a large code step, so the bit-6 trial reads high and the search ends one code low.
     - High
     - DUMP ends in a pfet diode like the master, VBN lies under rail metal in the drawn array, and the first trials wait longer (Section 3, C8).
     - Cal runs at tt with C·V/T just beside the trial currents of codes 64 and 128, kept as the project row trim_error_beside_msb (at most 2%).
     - Met. The error stays between 1.03% and 1.73% on both sides of both transitions, and was within 1.64% at the crossings before the output sub-groups.
   * - 3
     - One multi-finger device a group can't be common-centroid with every source on one side.
     - Medium
     - layout/pharb_core.py draws every unit in its own diffusion with its source towards the tap below it, deals the units of each group in mirror-image quadruples about the array's centre, and merges parallel units after the C-only extraction.
     - signoff/pharb_core.toml: DRC, LVS, and core_dac_dnl on the extracted array at three corners. The whole-circuit benches on the merged extraction.
     - Drawn, 3,180 nfet and 484 pfet units with the output sub-groups, every group's centroid on the centre. DRC and LVS pass, DNL of the array alone within 0.000003 LSB.

3 Review of the first cut
=========================

The findings of the review of the first cut are listed below, with C8 found while the array was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 20 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - C1
     - The match bench held code 70 at every corner, so at ss_cold the pair was measured at 13.5 uA, not at the trimmed 22.4 uA. At the trimmed code the 18-unit mirrors gave 0.92% (schematic), close to the 1% limit.
     - High
     - The match bench finds the corner's trimmed code as settle.sp does. Each mirror group is 48 units in parallel. Series pairs reached 0.67% but slowed the master (doc/failures.md, Section 6).
     - Project row output_mismatch_corners: 30 samples, sigma, at ss_cold and ff_hot, at most 1%.
     - Met: 0.82% at ss_cold and 0.60% at ff_hot, above the 0.7% aimed at for ss_cold.
   * - C2
     - The trimmed error was signed off without mismatch, and the worst of 30 samples reached 3.24% at tt.
     - Medium
     - None needed in the circuit; the matching of C1 and C7 gives the margin.
     - Project row trim_error_mismatch: 30 samples at tt, ss_cold and ff_hot, every output of every sample within 5%.
     - Met. Worst output 2.67% at tt, 3.05% at ss_cold and 3.12% at ff_hot. Mean and sigma per corner are in the recorded runs, Section 2.
   * - C3
     - The resistor-noise check echoed a message that nothing judged.
     - Low
     - The ratio of one res_high_po segment's .noise to 4kTR is printed as noise.res_noise_ratio.
     - Project row resistor_noise, 0.9 to 1.1 at every corner.
     - Met: 1.000 at the three corners.
   * - C4
     - The comparator offset was judged only nominally, with a hand sigma of 2.1 mV.
     - Medium
     - Input pair 32/1, latch devices 4/0.5, drain precharge switches 1/0.5 (doc/failures.md, Section 3). The pair is no larger than the budget needs because its gate capacitance adds to the calibration capacitor.
     - Project row comparator_offset_mismatch: mean and three sigma of 30 samples within 4 mV at the three corners.
     - Met. Sigma 0.98 mV at tt, 0.97 mV at ss_cold and 1.00 mV at ff_hot, from 2.7 mV before (schematic).
   * - C5
     - The characteriser and its known-answer case named the kit by a fixed path.
     - Low
     - Both name the models through $PDK_ROOT, which ngspice expands, and the characteriser fails with a clear message when it is unset or wrong.
     - The rebuilt tables are compared with the committed ones by sign-off. Tests rerun the known-answer deck and try an unset kit and the made-up kit nokit.
     - Met. The rebuilt tables equal the committed ones.
   * - C6
     - The outputs carry each trial's current while the search runs, up to 1.4 times the final current.
     - Low
     - The outputs are valid from DONE, as the README states. They are not held, because the replica and the outputs share the master.
     - The cal run's waveform.
     - Stated. The timing diagram waits for the datasheet.
   * - C7
     - The DAC's worst DNL of 30 samples was -0.48 LSB at tt and about -0.6 LSB at the cold corners.
     - High
     - DAC elements of 8 units (64 um2) in parallel (doc/failures.md, Section 1).
     - Project rows dac_dnl_high_mismatch_corners, dac_dnl_low_mismatch_corners and dac_monotonic_mismatch_corners: 30 samples at ss_cold and ff_hot. ``make crossings``.
     - Met. Worst DNL -0.33 LSB at tt, -0.44 LSB at ss_cold and -0.28 LSB at ff_hot, and at most 0.44 LSB in size at the crossings before the output sub-groups.
   * - C8
     - On the extracted array the search ended on code 63 at tt (-4.6%) and 2.5% high at ss_cold. Drain tracks coupled 2.7 pF into VBN, and every step moved the switched drain tracks, 3.7 to 5.6 pF each, between OUT and DUMP.
     - High
     - VBN lies under rail metal, drain tracks run only in the rows of their group with bits 0 to 3 at the centre, and the trials of bits 7 to 4 wait 4, 4, 3 and 2 reset cycles (doc/failures.md, Section 7). DONE rises 92 cycles after CAL_EN.
     - trim_error and trim_error_beside_msb on the extracted array.
     - Met: 0.54% at tt, 1.64% at ss_cold and 0.61% at ff_hot, 91.8 cycles.

4 Systematic offset of the trim
===============================

Every calibrated output sits above C·V/T, by 0.54% at tt and 1.6% at ss_cold in the nominal runs, and by 0.9% to 1.3% on average under mismatch. Two parts were measured in a copy of the cal deck at ss_cold with an ammeter in series with the replica's strap. The charge that the replica delivers over each window, against VCAP's rise, gives 11.318 pF, while the MIM capacitor is 11.207 pF, so about 1% of the calibration capacitance is VCAP's wiring, the reset switch and the comparator's input. In the same run, made before the drain tracks of bits 0 to 3 were shortened, the replica's current in the trials after a single reset cycle was 1% to 3% below its static value, because the master was still settling. The static replica current equals the outputs' within 0.1% for VCAP between 0.05 and 1.0 V. The model bench now measures both at each corner (doc/results.md, Section 10). Its trial of bit 7 gives 11.319 pF at ss_cold, within 0.01% of the ammeter's figure, and a replica current 0.5% to 0.9% below the outputs' per unit of DAC current while VCAP rises, although at tt the static currents agree within 0.02%. With both in its equations the model's trimmed code is within one of the transistors' at every corner.

5 Review of the modes and the drawn macro
=========================================

Two readings of the plan's modes beyond the specification and of the whole macro drawn found the cases below, with hand numbers and no simulation. M2, M5, M6 and M8 concern the programmable output ratios, which are built. M1, M3, M4, M7 and M9 concern the temperature-flat reference and PTAT output, the crystal window modes and the drawn macro, which are not built yet, so they have no test or result yet. Figures come from the extracted array of pharb_core inside the schematic of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 20 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - M1
     - A PTAT output from a temperature-flat resistor with the code held follows the calibration temperature: 16.2% low at 85 C after a calibration there, 28.7% high at 27 C after one at -40 C.
     - High
     - A temperature-flat reference, calibrated, and a PTAT DAC that shares its code, fed by a current proportional to absolute temperature.
     - Rows vcoc_error, vcoc_held, vcoc_mismatch and held_drift.
     - Not built yet.
   * - M2
     - Switching a sub-group at its mirror gates moves about 2 pF of gate between VBP and VDD, and a ratio change during a trial changes that trial's current by up to 14%.
     - High
     - The mirror gates stay on VBP at every code, and each sub-group is switched by a series pfet between its mirror and its cascode (not at its cascode gate, see M6). The logic holds the enables and ratio codes in latches while the search runs and applies them at DONE. The extra gate on VBP slows the master within a trial's reset (doc/failures.md, Section 8.3): the cal bench ends on codes 67 and 160 at tt and ss_cold as before the sub-groups, and on 15 at ff_hot where it ended on 17, 0.61% from C·V/T. Longer resets were weighed and the schedule kept, and the model carries the master's settling.
     - Project row ratio_settling (0.5 to 2 and back, every output at 300 ns, from the pins through the logic). Logic testbench cases with ratio and enable changes in mid-search, after DONE with the clock stopped and across a restart and a reset. Row cal_cycles at every corner.
     - Met. Ratio settling within 0.12% at tt, 0.05% at ss_cold and 0.29% at ff_hot. The testbench reports no failure. 91.8 cycles at every corner. model_agreement within 0.51% with the settling in the model.
   * - M3
     - A macro checked for DRC alone passes with the straps to DAC bits 6 and 7 swapped, and delivers 14.4% low at ss_cold.
     - High
     - The macro's own configuration with LVS against a top schematic and a cal row on its extraction.
     - A planted layout fault that swaps those straps.
     - Not built yet; only pharb_core is drawn.
   * - M4
     - A four-bit phase counter wraps in the 13-cycle window and ends the search at code 224, 116% high.
     - High
     - A five-bit phase counter, reset cycles per mode, and the mode's own row in time.
     - Logic testbench cases at every window, cal bench at each crystal.
     - Not built yet; the window is eight cycles.
   * - M5
     - An output disabled by steering it to a dump still draws its current, 40 uA at ratio 2, so two disabled outputs raise the supply to 147 uA at tt.
     - Medium
     - The enable opens all four series switches of its output, which then conducts nothing. The dump path and the pin's transmission gate are gone.
     - Project rows output_off_current (the four outputs disabled at ratio 2, at most 1 uA) and ratio_enable_settling (ratio 0.5, ratio 2 and all four at once, 1% at 300 ns).
     - Met. 0.002 uA at tt. Enable settling within 0.17% at tt, 0.26% at ss_cold and 0.35% at ff_hot.
   * - M6
     - Switching cascode gates between VDD and VCP puts about 0.28 pC on VCP for an output enabled at ratio 2, and lifts it by about 0.35 V at ss_cold.
     - High
     - Every cascode gate stays on VCP. VCP has 31 by 31 um of MIM (about 2 pF) to VDD, and t_ready was measured again. Each S line has about 50 fF of MIM to VBP, which puts back the charge that a sub-group's mirror and drain track give up when it turns on (doc/failures.md, Sections 8.1 and 8.2).
     - ratio_settling and ratio_enable_settling at the three corners, driven from the pins through the logic's gate netlist. The startup bench.
     - Met, as in M2 and M5. With all 16 sub-groups enabled at once VCP still rises 49 mV at tt and recovers in about 180 ns. t_ready as in R2.
   * - M7
     - The macro's simulation with the routed logic as transistors would push CI past 30 minutes.
     - Medium
     - The macro's benches take the logic as its gate netlist, and LVS alone sees its transistors.
     - The CI run's time for each configuration.
     - Not built yet. The logic alone as kit transistor cells simulates about 0.1 us of 20 MHz clock a minute at tt, and a whole calibration with it did not finish in 20 minutes, so the supply row below runs the two apart.
   * - M8
     - The benches simulate the logic as XSPICE gates, which draw no current, so the supply row misses the 13 to 16 uA that its flops and clock tree draw at 20 MHz.
     - Medium
     - After DONE the logic closes its own clock gate, the kit's sky130_fd_sc_hd__dlclkp_1, until CAL_EN rises again.
     - Project row supply_logic: the cal deck's supply after DONE plus the routed logic's, simulated as the kit's transistor cells with CLK running and the gate closed (bench logic_supply).
     - Met. 72.0 uA at tt: 67.1 uA from the cal deck and 5.0 uA from the logic with its clock gated, against 15.9 uA while it searches. The current that remains gated drives the free-running clock's nine clkbuf_4 cells, which the flow's clock-tree synthesis put ahead of the gate, and the synchroniser's two flops, as the routed netlist shows.
   * - M9
     - A self-biased CTAT cell does not fit 1.62 V at ss_cold.
     - High
     - An nfet-input amplifier forces VBE across the CTAT resistor.
     - Rows ctat_loop and ctat_startup.
     - Not built yet.

6 Review of the ratios and the co-simulated RTL
===============================================

A review of the built ratio mode and the co-simulated RTL found the cases L1 to L3 from the netlists, the benches and a clean-clone CI run at commit 4bb86a5, and the review of the held outputs added H5 to the fix of L1. Figures come from the extracted array of pharb_core inside the schematic of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 20 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - L1
     - A ratio step of the LNA output from 0.5 to 2 at tt pulls the mixer output 41% low within a few nanoseconds and the VCO and baseband outputs about 18%. Each output stepped in turn moved another by up to 54.3% (126 fC).
     - High
     - The pfet rows keep each output's drain tracks apart (H5). Each series switch's gate ramps in about 20 ns from a weak inverter, the compensation capacitor to VBP hangs on a matched shaped node, and each output's cascode gates sit behind a 30 kOhm and 1 pF filter from VCP (doc/failures.md, Sections 8.6 to 8.8).
     - Project row ratio_crosstalk (ratio_settle bench): the largest excursion of every output that was not switched after each output in turn steps from ratio 0.5 to 2 and back and is enabled at ratio 2, within 10% at tt, ss_cold and ff_hot, with its charge printed.
     - Met. 8.32%, 8.33% and 8.27%, with 24, 31 and 19 fC, at tt, ss_cold and ff_hot, in the clean-clone CI run at commit abf2ff7, with enable and ratio settling within 0.41% and 0.20% at 300 ns. With the outputs held and the stubs kept off other groups' tracks, 7.08%, 7.31% and 6.56%, with 22, 30 and 16 fC, in the run at commit 8babb52, with enable settling within 0.57%.
   * - L2
     - ``make test`` on a fresh clone with an empty HOME ends with 91 passed and 5 errors, because the harness tests need the d_cosim library.
     - Medium
     - ``make test`` builds the d_cosim library first.
     - ``HOME=$(mktemp -d) make test`` on a fresh clone.
     - Met. 129 passed on a fresh clone of commit 0e5db42 (doc/results.md, Section 17).
   * - L3
     - The clean-clone CI run at commit 4bb86a5 took 73 minutes on one 8-core host, and its spec check 506 CPU minutes, a quarter of them in the match bench's 256-point DC sweeps.
     - High
     - The benches that need only the trimmed code find it from a coarse and a fine sweep, the DC benches go straight to gmin stepping in large steps, the cal decks take a square-wave clock, ngspice's usual trtol and steps of up to 10 ns between edges, and the comparator and enable transients a largest step.
     - The CPU minutes of each bench, read from the run folders of a clean-clone CI run before and after on the same host (doc/results.md, Section 18).
     - Not met reliably. In three clean-clone CI runs on the host of the run at 4bb86a5 the spec check took 77.2, 83.7 and 75.7 CPU minutes against 153.3 (50.4%, 54.6% and 49.4%, 51.4% on average), and the whole job 12 to 14 minutes against 23 minutes 5 seconds. Every row, corner and sample is kept. The run at commit 8babb52, with the hold bench added, took 78.5 (51.2%). The case is listed in signoff/pending.
   * - H5
     - The crosstalk fix of the plan moved only the tracks that carry the kick's common part: the LNA's switched drains coupled about 150 fF to the mixer's first sub-group against 2 to 4 fF to the VCO's or the baseband's.
     - High
     - The packing keeps any two drains of different outputs at most 2.5 fF apart, and the compensation capacitors moved from the S lines to a shaped node that ramps with the switch gate.
     - The coupling read from the extraction by layout/coupling.py (doc/results.md, Section 15), and ratio_crosstalk.
     - Met. As in L1.

7 Review of the held outputs
============================

The review of the plan's held outputs (the outputs' mirror and cascode gates held on their own nets while the search runs) found the cases H1 to H4 from the netlists, the merged extraction of the unit array and short decks of its own, and H5, which Section 6 lists with the crosstalk fix. Figures come from the extracted array of pharb_core inside the schematic of the other blocks, in the clean-clone CI run named in doc/results.md, Section 8, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 22 20 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - H1
     - With the outputs' mirror gates alone held, VCP follows every trial, and the held outputs' cascodes with it, so an output moves 4.4% during a recalibration at ff_hot.
     - High
     - The outputs' cascode gates and VCP's 2 pF of decoupling sit on VCPO, joined to VCP by a second switch that opens and closes with the first. The master's and the replica's cascodes stay on VCP.
     - Project row cal_hold (hold bench) at tt, ss_cold and ff_hot.
     - Met. 0.26%, 0.30% and 0.25% at tt, ss_cold and ff_hot, in the clean-clone CI run at commit 8babb52, and every output 1 us after DONE within 0.12%, 0.040% and 0.22% (done_settling). A held output moves mostly on the opening edge, by the VBPO switch's channel charge (doc/failures.md, Sections 10.2 to 10.5).
   * - H2
     - OUT's tracks stay on the master's gate, so the master settles only about twice as fast, and a bit-3 trial at ff_hot after an 8-code step with one reset cycle still reads 0.5 to 1.1 LSB off.
     - High
     - The trials of bits 3 to 0 take a second reset cycle (4, 4, 3, 2, 2, 2, 2 and 2 for bits 7 to 0), within 100 cycles with the extra cycle before the first trial. The model bench reads the master's settling again, with a one-cycle reset so that the share can be measured (doc/failures.md, Section 10.1).
     - Project row trim_spread at the three corners, cal_cycles, model_agreement.
     - Met. 0.67%, 0.72% and 0.53% at tt, ss_cold and ff_hot, against 0.80%, 0.82% and 1.38% before, with DONE at 96.8 cycles and model_agreement of 0.03%, 0.07% and 0.27%, in the same run. The master's time constants fell from 107 and 104 ns to 58 and 52 ns at tt and from 145 and 83 ns to 76 ns and settled at ff_hot (doc/results.md, Section 19).
   * - H3
     - A second gate track beside VBP through all inner rows would couple about 0.4 pF and move a held output 1.6% at ff_hot.
     - Medium
     - A VDD strip runs between VBP and VBPO in every row that carries both, and a row carries only the gate tracks of the groups that it holds.
     - The coupling read from the extraction by layout/coupling.py, which fails above 200 fF, and cal_hold.
     - Met. 25.2 fF between VBP and VBPO, read from Magic's extraction of the array of the CI run at commit 8babb52 (doc/results.md, Section 15).
   * - H4
     - The start edge sets the first trial code with the switches still closed, so bit 7's element draws charge from OUT before VBPO is parted, and the outputs sit 2% to 4% high for the whole search.
     - High
     - The logic opens the switches on the start edge and holds the code, the half element, the capacitor reset and the replica's steering for that cycle, and closes the switches on the DONE edge, from its own registered state. The switch gates are driven fast (doc/failures.md, Sections 10.3 and 10.4).
     - The logic testbench checks HOLD at every edge, across restarts and resets, and the hold bench.
     - Met. The testbench reported 0 failures and caught each of five planted HOLD faults (doc/results.md, Section 12).
