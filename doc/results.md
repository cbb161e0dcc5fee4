# PHARB recorded runs

The figures here come from the drawn array of pharb_core, extracted by Magic with capacitance only and merged by group (layout/merge_extracted.py), inside the schematic of the other blocks, unless a section says otherwise. The trim logic is simulated as its synthesised gates (rtl/gates_to_spice.py), except in the cal_cosim bench, which runs the RTL through d_cosim. Each section names the command that made its figures.

## 1 Sign-off run

The figures below come from the CI run at commit 8babb52 of Section 8, which runs `signoff run` on signoff/pharb.toml and signoff/pharb_core.toml, read from its report (build/signoff/pharb/spec/values.csv and table.md). Each figure is the worst of its row at the corner: the largest size for a row with a bound on both sides. Rows with fewer corners keep their own corners.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| calibrated_tt (%) | at most 5 | 1.25 | | |
| trim_error (%) | at most 5 | 1.25 | 1.20 | 1.72 |
| trim_error_mismatch, worst output of 30 samples (%) | at most 5 | 2.69 | 2.71 | 3.11 |
| cal_cycles | at most 100 | 96.8 | 96.8 | 96.8 |
| untrimmed_error, signed (%) | reported | +0.55 | -39.4 | +60.4 |
| mim_capacitance (pF) | reported | 10.00 | 11.21 | 8.85 |
| supply_current (uA) | at most 120 | 67.1 | | |
| settling (%) | at most 1 | 0.029 | 0.071 | 0.023 |
| output_mismatch and output_mismatch_corners, sigma of 30 samples (%) | at most 1 | 0.67 | 0.81 | 0.59 |
| compliance (%) | at most 2 | | 0.064 | |
| dac_dnl_high (LSB) | at most 0.7 | 0.015 | 0.012 | 0.013 |
| dac_dnl_low (LSB) | at least -0.7 | -0.013 | -0.011 | -0.015 |
| dac_monotonic (LSB) | at least 0 | 0.987 | 0.989 | 0.985 |
| dac_dnl_high_mismatch and _corners, worst of 30 (LSB) | at most 0.7 | 0.29 | 0.36 | 0.24 |
| dac_dnl_low_mismatch and _corners, worst of 30 (LSB) | at least -0.7 | -0.33 | -0.44 | -0.28 |
| dac_monotonic_mismatch and _corners, worst of 30 (LSB) | at least 0 | 0.67 | 0.56 | 0.72 |
| dac_step (%) | at most 1.5 | 0.73 | 0.44 | 1.17 |
| dac_span, worse of -40 and 85 C (LSB) | at least 0 | 48.7 | 89.0 | 15.6 |
| startup (uA) | at least 1 | 2.58 | 1.87 | 3.48 |
| bias_loop (dB) | at most -3 | -9.3 | -8.8 | -9.6 |
| output_noise, stretch, at code 67 at every corner (pA/rtHz) | at most 10 | 5.0 | 3.6 | 6.8 |
| resistor_noise (ratio to 4kTR) | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 |
| trim_error_beside_msb, worst of four (%) | at most 2 | 1.64 | | |
| comparator_offset (mV) | from -4 to 4 | 0.002 | 0.001 | 0.002 |
| comparator_offset_mismatch, mean and three sigma (mV) | from -4 to 4 | -2.81 to 3.07 | -2.78 to 3.02 | -2.88 to 3.12 |
| comparator_decision (ns) | at most 25 | 0.88 | 1.22 | 0.74 |
| stack_headroom (mV) | at least 50 | | 93 | |
| core_dac_dnl, array alone (LSB) | from -0.7 to 0.7 | -0.000002 | 0.000002 | -0.000001 |
| model_agreement (%) | at most 2.5 | 0.03 | 0.07 | 0.27 |
| model_agreement_vcap_load, 100 fF more on VCAP (%) | at most 2.5 | | | 0.26 |
| model_replica_ratio (%) | from -1.5 to 1.5 | -0.53 | -0.86 | -1.04 |
| logic_bench (failures) | at most 0 | 0 | | |
| logic_reset (unknown outputs) | at most 0 | 0 | | |
| logic_routed (violations) | at most 0 | 0 | | |
| logic_setup, slow corner (ns) | at least 0 | 12.09 | | |
| logic_hold, fast corner (ns) | at least 0 | 0.197 | | |
| calibrated_cosim, RTL in d_cosim (%) | at most 5 | 1.26 | 1.22 | 1.72 |
| calibrated_cosim_mismatch, RTL in d_cosim, worst output of 30 samples (%) | at most 5 | 2.70 | | |
| ratio_error, worst of sixteen (%) | at most 5 | 1.29 | 1.21 | 2.13 |
| ratio_mismatch_half, sigma of 30 samples at ratio 0.5 (%) | at most 1.5 | 0.89 | | |
| ratio_mismatch_double, sigma of 30 samples at ratio 2 (%) | at most 1 | 0.42 | | |
| ratio_compliance, ratio 2 (%) | at most 2 | | 0.064 | |
| ratio_settling (%) | at most 1 | 0.095 | 0.11 | 0.21 |
| ratio_enable_settling (%) | at most 1 | 0.23 | 0.57 | 0.19 |
| ratio_crosstalk, largest excursion of the outputs not switched (%) | at most 10 | 7.08 | 7.31 | 6.56 |
| supply_ratio, every output at ratio 2 (uA) | at most 120 | 67.1 | | |
| output_off_current (uA) | at most 1 | 0.007 | | |
| supply_logic, logic as the kit's transistor cells (uA) | at most 120 | 72.0 | | |
| trim_spread, sigma of the LNA output's signed error over 30 samples (%) | at most 1 | 0.67 | 0.72 | 0.53 |
| cal_hold, every output through a recalibration (%) | within 1 | 0.26 | 0.30 | 0.25 |
| done_settling, every output 1 us after DONE (%) | within 1 | 0.12 | 0.040 | 0.22 |

The comparator is not drawn, so its rows come from its schematic. The logic rows have no corner: the testbench and reset test simulate RTL, and the flow times the kit's slow and fast cell corners itself. The core_dac_dnl figures come from the drawn array alone in signoff/pharb_core.toml.

untrimmed_error reads the size of the reset code's error, and the table gives it with its sign. The sign follows from code_target, the code at which the dac bench's static transfer meets C·V/T, which the CI run at commit 434be2b prints as 66.74 at tt, 156.82 at ss_cold and 15.63 at ff_hot. The reset code 67 lies above it at tt and ff_hot, so its current lies above C·V/T there, and below it at ss_cold, where the search ends on code 159.

The ratio rows and supply_logic are project rows with the limits of the plan's ratio mode, and trim_spread, cal_hold and done_settling those of its held outputs. supply_logic adds two runs at tt in one command bench (benches/logic_supply.py): the cal deck's supply less the outputs after DONE, 67.11 uA, and 0.55 us of the routed logic alone as the kit's transistor cells with CLK running, first gated for two cycles after a reset, 4.87 uA, then searching for four, 17.33 uA. Its figure is the sum with the logic gated, 71.98 uA.

## 2 Trimmed error under mismatch

The cal bench with 30 samples at each corner (row trim_error_mismatch, the same runs as `signoff sim signoff/pharb.toml cal --corner tt,ss_cold,ff_hot --samples 30`) gives the signed error of each output from C·V/T after trim, with the logic as its gate netlist and the output sub-groups at ratio 1. The figures below come from the CI run of Section 8, read from each sample's log. Section 11 compares the model with them.

| Corner | Output | Mean (%) | Sigma (%) | Lowest (%) | Highest (%) |
|---|---|---|---|---|---|
| tt | LNA | 1.13 | 0.67 | -0.13 | 2.28 |
| tt | MIX | 1.08 | 0.62 | -0.38 | 2.69 |
| tt | VCO | 0.97 | 0.61 | -0.07 | 2.23 |
| tt | BB | 1.15 | 0.73 | -0.12 | 2.62 |
| ss_cold | LNA | 1.05 | 0.72 | -0.31 | 2.23 |
| ss_cold | MIX | 0.98 | 0.70 | -0.63 | 2.70 |
| ss_cold | VCO | 0.85 | 0.69 | -0.37 | 2.15 |
| ss_cold | BB | 1.07 | 0.90 | -0.68 | 2.71 |
| ff_hot | LNA | 1.21 | 0.53 | 0.13 | 2.75 |
| ff_hot | MIX | 1.16 | 0.61 | 0.10 | 3.11 |
| ff_hot | VCO | 1.06 | 0.53 | 0.08 | 2.70 |
| ff_hot | BB | 1.22 | 0.60 | -0.12 | 2.30 |

The trimmed code of the 30 samples spans 62 to 76 at tt (sigma 3.8), 145 to 178 at ss_cold (sigma 8.8) and 14 to 21 at ff_hot (sigma 2.0).

The cal_cosim bench, with the RTL in d_cosim through the project's harness, runs the same 30 samples at tt (row calibrated_cosim_mismatch). In the same CI run every sample ended on the same code as with the gate netlist, and every output's error agreed within 0.014%. The worst output of the 30 samples reads 2.70% with the RTL and 2.69% with the gates.

## 3 Block statistics under mismatch

The figures below come from the same 30 fixed-seed samples of each corner, from `signoff sim signoff/pharb.toml dac match comparator --corner tt,ss_cold,ff_hot --samples 30`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output pair difference, mean and sigma (%) | -0.10, 0.59 | -0.12, 0.72 | -0.09, 0.52 |
| gm/ID of an output mirror (1/V) | 16.3 | 19.8 | 14.4 |
| Largest DNL, mean and sigma (LSB) | 0.13, 0.08 | 0.17, 0.09 | 0.11, 0.06 |
| Smallest DNL, mean and sigma (LSB) | -0.15, 0.10 | -0.20, 0.13 | -0.13, 0.08 |
| Comparator offset, mean and sigma (mV) | 0.13, 0.98 | 0.11, 0.97 | 0.12, 1.00 |
| Comparator offset, worst sample (mV) | 2.32 | 2.25 | 2.38 |

The comparator figures come from its schematic.

## 4 Start-up

`signoff sim signoff/pharb.toml startup --corner CORNER` prints t_ready, the time from the end of a 10 us supply ramp until every later 0.5 us average of an output current stays within 0.1% of its final value. In the CI run at commit 434be2b, with the outputs held (extracted array), it is 3.0 us at tt, 7.5 us at ss_cold and 2.0 us at ff_hot, so CAL_EN must follow VDD valid by at least 7.5 us after a 10 us supply ramp. A faster ramp needs longer: after a 1 us ramp the outputs at the slow cold corner settle later than after a 10 us ramp. The same bench in a scratch copy of commit 434be2b, with a 1 us ramp and t_ready counted from its end, gave 9.0 us at ss_cold (`signoff sim signoff/pharb.toml startup --corner ss_cold`, extracted array). No row reads t_ready. The DAC's 8-unit elements put about twice the first cut's gate capacitance on VBN, which tripled t_ready at ss_cold.

## 5 Power-up calibration

`make powerup` calibrates right after a 10 us ramp, with CAL_EN 8 us after VDD valid (extracted array, with the output sub-groups, `make powerup JOBS=4`). It ends at ss_cold on code 160 with a 1.64% error and at ff_hot on code 15 with 0.61%, the codes and errors of the runs from an operating point in Section 1. DONE follows CAL_EN by 91.8 cycles at both corners. Before the output sub-groups it ended on code 160 with 1.60% and on code 17 with 1.59%. These runs were made before the outputs were held, and `make powerup` was not run again since. The hold bench of Section 19 reads the first calibration after reset from an operating point.

## 6 Rounding and the search

`make rounding` sets VREF = 0.8067 V at tt, so that C·V/T lies 0.9 LSB above the static delivered current of code 67 (20.03 uA, from the dac bench at tt with the half element on, and an LSB of 0.146 uA). Run again with the output sub-groups (`make rounding JOBS=4`, extracted array), the search ends on code 69 with a 1.16% error, as it did before them. That is one code above the upper code 68, because each trial reads about 0.7 LSB below the static DAC (the systematic offset of the design review, Section 4). With the outputs held it still ends on code 69, with 1.14% (Section 19).

The extracted array first made the search fail, and the cause was found with runs of the cal bench at ss_cold (`signoff sim signoff/pharb.toml cal --corner ss_cold --at vref=0.8`) on logic builds with other reset lengths. With one reset cycle for every trial the search ended on code 162 (2.47%), with three on code 160 (1.60%) and with six on code 159 (1.15%), against the static code 157. The schedule of that time (4, 4, 3, 2, 1, 1, 1, 1 reset cycles for bits 7 to 0) ended on code 160, once the drain tracks of bits 0 to 3 were shortened (doc/failures.md, Section 7.2). With the outputs held the logic gives bits 3 to 0 a second cycle (Section 19).

## 7 Simulation time of the extracted array

The cal deck at tt with VREF = 0.8 V was run once on Magic's flat C-only extraction of pharb_core (3,828 units and their wiring), from a configuration without the merged netlist, and once on the merged netlist, each deck then run again in ngspice alone on one thread. The flat run did not finish within the bench's 10 minutes under signoff, and took 12 minutes 45 seconds in ngspice alone. The merged netlist took 10.1 seconds. Both gave an error of 0.53941%. CI therefore simulates the merged netlist.

## 8 CI run

`bash .ci/run` was run last on a fresh clone of commit 434be2b, which changes only documents and comments after 8babb52, with the locked files beside it, an empty HOME and CI=true. It took 20 minutes 0 seconds (1,200 s) on 8 cores. The 135 tests passed, both configurations ended SIGNOFF PASS with the same items as at 8babb52, and every row gave the figure of the run at 8babb52 to the digits of Section 1. The checks took about 1.3 to 1.9 times as long, the flow, DRC and LVS among them, which simulate nothing (Section 18).

Before it, `bash .ci/run` was run on a fresh clone of commit 8babb52, which holds the outputs while the search runs, with the locked files beside it as in CI, an empty HOME and CI=true. It took 13 minutes 29 seconds (809 s) on 8 cores. The 135 tests passed, and both configurations ended SIGNOFF PASS: signoff/pharb.toml with lock, rebuilt (8 of 8), all 51 spec items, the new trim_spread, cal_hold and done_settling among them, and its three planted faults (the wrong comparator level caught by logic_bench with 1,123 failures), and signoff/pharb_core.toml with drc, lvs, pex, spec (2 of 2) and its layout fault (cell area 239,120 um2). The spec check of pharb.toml took 621 s and its faults 97 s.

Every figure of the rows stayed within a tenth of its margin of the CI run at commit a822013, before the outputs were held, except the ones listed below.

| Row | Corner | a822013 | 8babb52 | Cause |
|---|---|---|---|---|
| cal_cycles | every corner | 91.8 | 96.8 | the cycle before the first trial and a second reset cycle for bits 3 to 0 (Section 19) |
| trim_error and calibrated_tt | tt | 0.53% | 1.25% | the search ends on code 68 instead of 67 (Section 19) |
| trim_error | ss_cold | 1.63% | 1.20% | code 159 instead of 160 |
| trim_error | ff_hot | 0.62% | 1.72% | code 17 instead of 15, the code of the static model, as the master now settles |
| calibrated_cosim | every corner | 0.53%, 1.63%, 0.62% | 1.26%, 1.22%, 1.72% | the same codes as the gate netlist |
| ratio_error | every corner | 0.56%, 1.65%, 0.74% | 1.29%, 1.21%, 2.13% | the same codes |
| trim_error_mismatch | ss_cold | 3.64% | 2.71% | the held outputs moved the marginal trials of doc/failures.md, Section 8.9 |
| trim_error_beside_msb | tt | 1.72% | 1.64% | the master's faster settling |
| ratio_crosstalk | every corner | 8.32%, 8.33%, 8.27% | 7.08%, 7.31%, 6.56% | the VBPO switch and its 5 pF, and the stubs kept off other groups' tracks (doc/failures.md, Sections 10.2 and 10.6) |
| ratio_enable_settling | ss_cold | 0.41% | 0.57% | VBPO's 5 pF slows the recovery from an enable's kick (doc/failures.md, Section 10.5) |
| model_agreement | ss_cold | 0.50% | 0.07% | the model's time constants read again (Section 19) |
| logic_hold | fast corner | 0.142 ns | 0.197 ns | the logic routed again with the hold output |

The run before it, at commit a822013, which changes only an include of the DC benches and the documents after abf2ff7, took 12 minutes 47 seconds (767 s, spec check 597 s) with every figure the same as at abf2ff7 and both configurations SIGNOFF PASS. Before it, it was run on a fresh clone of commit abf2ff7, with the locked files beside it as in CI, an empty HOME and CI=true, and took 14 minutes 7 seconds (847 s) on 8 cores. The 129 tests passed, and both configurations ended SIGNOFF PASS: signoff/pharb.toml with lock, rebuilt (8 of 8), all 48 spec items, the new ratio_crosstalk among them, and its three planted faults, and signoff/pharb_core.toml with drc, lvs, pex, spec (2 of 2) and its layout fault, on the repacked array (cell area 235,820 um2). The spec check of pharb.toml took 660 s and its faults 92 s. The run before it, at commit 799e0b3, which differs only in the largest step of the ratio transient, took 12 minutes 54 seconds (774 s, spec check 606 s) with the same verdicts and the same figures to two digits. The same job on a fresh clone of commit 4bb86a5 on the same host, before the work of Sections 15 to 18, took 23 minutes 5 seconds (1,385 s, spec check 1,185 s). A run at commit c6619a7, with two simulations of another job on the host beside it, took 20 minutes 48 seconds and is not used for the timing.

Every figure of the rows at abf2ff7 stayed within a tenth of its margin of the run at commit 4bb86a5, except the ones listed below, whose causes are in doc/failures.md.

| Row | Corner | 4bb86a5 | abf2ff7 | Cause |
|---|---|---|---|---|
| settling | tt, ff_hot | 0.18%, 0.32% | 0.018%, 0.021% | shaped switch edges and resized compensation, Sections 8.7 and 8.8 |
| ratio_settling | ff_hot | 0.29% | 0.20% | the same |
| ratio_enable_settling | ss_cold, ff_hot | 0.26%, 0.35% | 0.41%, 0.16% | the same |
| trim_error_mismatch | ss_cold | 3.05% | 3.64% | the switch drivers moved marginal trials, Section 8.9 |

The earlier runs are recorded below.

`bash .ci/run` was run on a fresh clone of the project at commit 90f2b7a, in a folder with nothing beside it (so the lock check had no locked files to compare and reported N/A), with an empty HOME and CI=true, and took 25 minutes 35 seconds on 8 cores. It builds from source with `make -j` (the unit tables, the array's drawing and merged extraction, the logic's gate netlist and its d_cosim library, the flow and the logic's transistor-cell view), runs the 96 tests, which passed, and then runs the two configurations side by side. signoff/pharb.toml ended SIGNOFF PASS, with rebuilt (8 of 8), all 47 spec items and its three planted faults passing: the bit cleared on the wrong comparator level, caught by logic_bench (1,110 failures); the start-up kick left open, caught by startup at ss_cold (0.00002 uA); the replica group entered with 44 units, caught by model_replica_ratio at every corner (-9.19% at ff_hot). signoff/pharb_core.toml ended SIGNOFF PASS, with drc, lvs, pex, spec (2 of 2) and its layout fault passing (20 bit-7 units on the bit-6 track, caught by LVS). The spec check of pharb.toml took 1,330 s and its faults 109 s. calibrated_cosim gates at tt, ss_cold and ff_hot and calibrated_cosim_mismatch runs 30 samples at tt, and every row that the earlier runs held gave the same figure.

After a tidy-up of the model bench's number check, a fix that lets `make cosim` run alone on a fresh clone, and notes in the docs, it was run once more in the same way at commit a5ea446: 25 minutes 27 seconds, the 96 tests passed, and both configurations SIGNOFF PASS with the same figures and faults (spec check 1,327 s, faults 108 s).

The spec check took 62 s less than at commit d9242e0 although it now runs 32 more co-simulated calibrations, and the faults 83 s less. The model bench runs its transistor calibration and comparator beside its block runs, the cal deck stops 100 clock periods and 2.5 us after CAL_EN instead of 8 us, and the long model run with 100 fF on VCAP now starts early rather than alone at the end. From the start of the job to the start of sign-off (packages, build and tests) took 1 minute 36 seconds with `make -j`, against 2 minutes 26 seconds at d9242e0, with the build's targets one after the other.

The run before it, at commit 27cba80, failed after 12 s in the build: `make -j` passed its jobserver on to the flow's own make, which then took its floorplan steps out of order. flow/run.sh now clears MAKEFLAGS before it calls the flow.

The runs before these, with the RTL in d_cosim on a stretch row at tt alone: at commit 5662ef7 `bash .ci/run` took 28 minutes 7 seconds, at ecdf614 28 minutes 31 seconds and at d9242e0 28 minutes 50 seconds, with 83 tests and both configurations SIGNOFF PASS each time. At e86f285, with the two configurations one after the other, it took 30 minutes 5 seconds, which is why they run side by side. At 29b3396 it ended SIGNOFF FAIL on model_agreement at ff_hot (2.59%) and model_agreement_vcap_load (3.76%), which the model's settling term mends (doc/failures.md, Section 8.3). Earlier runs, before the output sub-groups: at commit 25e5aec it took 16 minutes 2 seconds with 58 tests, and at commit d7f3627 12 minutes 53 seconds with 62 tests, both configurations SIGNOFF PASS each time.

## 9 Crossings

`make crossings` runs each block's shorter benches at the corners where the specification's ranges cross, from sweeps/crossings.toml: the nominal runs first, then dac and match with 30 samples. It was run whole with the output sub-groups and the cal deck's run length of Section 14 (`make crossings JOBS=4`, 50 minutes, extracted array), before the outputs were held, and it was not run again since. Its nominal command missed stack_headroom, and the target ran its mismatch command and then failed, as it is written to. The corners are listed below.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_low_cold | ss | 1.62 V | -40 C | low |
| ss_low_hot | ss | 1.62 V | 85 C | low |
| ff_high_cold | ff | 1.62 V | -40 C | high |
| ff_high_hot | ff | 1.62 V | 85 C | high |

The figures at the crossings are listed below.

| Figure | ss_cold | ff_hot_low | ss_low_cold | ss_low_hot | ff_high_cold | ff_high_hot |
|---|---|---|---|---|---|---|
| Trimmed error, worst output (%) | 1.64 | 1.54 | 0.87 | 1.45 | 1.80 | 1.73 |
| Trimmed code | 160 | 25 | 63 | 25 | 160 | 91 |
| Cycles to DONE | 91.8 | 91.8 | 91.8 | 91.8 | 91.8 | 91.8 |
| Worst of the four points beside codes 64 and 128 (%) | 1.50 | 1.44 | 1.25 | 1.34 | 1.66 | 1.34 |
| Supply current less the outputs (uA) | 47.5 | 85.4 | 62.2 | 85.2 | 47.5 | 65.6 |
| Settling 300 ns after enable (%) | 0.074 | 0.439 | 0.215 | 0.438 | 0.078 | 0.221 |
| Compliance, ratio 1 (%) | 0.064 | 0.054 | 0.069 | 0.049 | 0.063 | 0.054 |
| Mirror and cascode above saturation at VDD - 0.6 V (mV) | 115, 316 | 168, 236 | 110, 337 | 157, 243 | 126, 310 | 176, 212 |
| Reference current (uA) | 1.87 | 3.35 | 2.55 | 3.39 | 1.85 | 2.49 |
| t_ready (us) | 5.5 | 1 | 4 | 2.5 | 5 | 3 |
| Reference loop gain (dB) | -8.8 | -9.4 | -8.8 | -9.4 | -8.9 | -9.5 |
| Smallest stack headroom, codes 0, 128 and 255 (mV) | 93.0 | 59.8 | 37.1 | -28.1 | 102.2 | 111.3 |
| Comparator decision time (ns) | 1.21 | 0.85 | 1.21 | 1.15 | 0.84 | 0.85 |
| DAC step at the trimmed code (%) | 0.44 | 1.06 | 0.76 | 1.06 | 0.44 | 0.63 |
| DAC span left, worse of -40 and 85 C (LSB) | 89.0 | 23.8 | 23.9 | 23.9 | 88.8 | 88.8 |
| Output pair sigma, 30 samples (%) | 0.82 | 0.60 | 0.85 | 0.60 | 0.82 | 0.58 |
| Pair sigma at ratio 0.5 and at ratio 2, 30 samples (%) | 1.09, 0.50 | 0.80, 0.37 | 1.13, 0.52 | 0.80, 0.37 | 1.10, 0.51 | 0.78, 0.36 |
| Largest and smallest DNL of 30 samples (LSB) | 0.36, -0.44 | 0.23, -0.29 | 0.36, -0.43 | 0.28, -0.25 | 0.36, -0.44 | 0.23, -0.29 |
| Smallest DAC step of 30 samples (LSB) | 0.56 | 0.71 | 0.57 | 0.75 | 0.56 | 0.71 |

Every row of signoff/pharb.toml that these benches feed held at every crossing but stack_headroom, whose own corner is ss_cold. Its smallest margin is -28.1 mV at ss_low_hot and 37.1 mV at ss_low_cold, in the output and replica cascodes at code 255, which carries 2.7 times the trimmed current at the hot corners. The trimmed code there is 25, and the compliance bench at that code holds the outputs within 0.054%. The case is listed in signoff/pending with these figures. Before the output sub-groups the smallest margins were -27.8, 5.8 and 37.3 mV at ss_low_hot, ff_hot_low and ss_low_cold.

## 10 Model

`make model` runs the model bench (model/model_bench.py) at tt, ss_cold and ff_hot, and with `--at cvcap_extra=1e-13` at each of them. Its figures come from the extracted array of pharb_core inside the schematic of the other blocks, and from the model fitted to them. At each corner the bench simulates the blocks (the DAC over every code with the master, outputs and replica, one bit-7 trial of the replica with every load on VCAP, three bit-4 trials for the master's settling, a 1 mV threshold step of each bias transistor, the comparator bench and a .noise run of the comparator), fits the model's parameters, runs the transistor calibration and compares the calibrated currents. The transistor calibration and the comparator runs go beside the block runs, so the bench takes about half its former time. The figures below come from `signoff sim signoff/pharb.toml model --corner tt,ss_cold,ff_hot -j 1`, which runs the same bench as `make model`, on the commit that brought the bias reference into the model. Every figure but the reference's was the same as before it. The outputs have been held since, and Section 19 gives the master's time constants, the codes and model_agreement as they are now.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DAC unit current I_u (nA) | 147.0 | 99.4 | 207.3 |
| MIM capacitor (pF) | 9.997 | 11.207 | 8.850 |
| Effective capacitance on VCAP (pF) | 10.108 | 11.319 | 8.960 |
| Effective window (ns) | 401.9 | 403.7 | 402.0 |
| Replica against the outputs' mean, per unit of DAC current (%) | -0.55 | -0.88 | -1.06 |
| Comparator offset, nominal (mV) | 0.002 | 0.001 | 0.002 |
| Comparator noise (mV rms) | 0.81 | 1.72 | 0.56 |
| DAC current change with VDD (%/V) | 29.6 | 41.4 | 23.6 |
| gm/ID of the DAC and mirror units (1/V) | 24.8, 15.5 | 31.8, 20.2 | 20.6, 12.7 |
| Code of the settling trials | 80 | 144 | 16 |
| Master's effective tau_down and tau_up (ns) | 106.8, 104.4 | 44.2, 138.1 | 145.3, 83.0 |
| Bias reference's sigma of the DAC current (%) | 2.88 | 3.87 | 2.32 |
| Trimmed code, model and transistors | 67, 67 | 159, 160 | 15, 15 |
| model_agreement, worst output (%) | 0.05 | 0.51 | 0.26 |
| With 100 fF added on VCAP: codes | 70, 70 | 161, 161 | 15, 15 |
| With 100 fF added on VCAP: agreement (%) | 0.06 | 0.06 | 0.27 |

The replica carries 0.5% to 1.1% less current while it charges VCAP than its static value, and VCAP holds about 1.1% more capacitance than the MIM capacitor. Both come from the trial bench and enter the model, which is what the design review's finding R9 asks for. The comparator's noise is its input-referred density at 100 MHz from .noise, at the balanced point of the latch with the strobe high, over a bandwidth of 1/(2 t_dec) with the decision time of the comparator bench.

The master does not settle within a trial's reset, since the output sub-groups put about 480 mirror gates on VBP (doc/failures.md, Section 8.3). The model takes two effective time constants from the bit-4 trial above the corner's bits 7 and 6, after a step down from bit 5 and after a step up from bit 4 clear, each with that trial's two-cycle reset, and they include the charge that an element draws from OUT as it is steered there. At ff_hot the step down leaves 17% of the step unsettled in the average over the charge, enough to move the search from the static model's code 17 to code 15, as the transistors do. The two time constants describe the bit-4 trials and over-state the bit-7 trial: at ss_cold with VREF = 0.6755 V the model ends on code 128 and the transistors on code 124 (1.61% from C·V/T, `signoff sim signoff/pharb.toml cal --corner ss_cold --at vref=0.6755`), four codes or about 2.1% of the current, inside the 2.5% of model_agreement but not checked by any row. The same settling moves the transistors' search too: at ff_hot with VREF = 0.7675 V, one of the points of trim_error_beside_msb, whose own corner is tt, the cal bench ends on code 14, 2.37% from C·V/T (extracted array, `signoff sim signoff/pharb.toml cal --corner tt,ss_cold,ff_hot --samples 30`, run to collect the plots' data), above that row's 2% but within the 5% of trim_error, and the model on code 14 with 2.65% (doc/failures.md, Section 8.3).

## 11 Calibrated current of 10,000 parts

With the outputs held, `python3 model/pharb_model.py yield` on the parameters of the `make model` run of Section 19 (seed 1, 10,000 parts a corner) gives the figures below, from the model. The transistor samples of the CI run of Section 8 (30 a corner, four outputs) give a mean of 1.08%, 0.99% and 1.16%, a sigma of 0.65%, 0.75% and 0.56% and a worst output of 2.69%, 2.71% and 3.11% at tt, ss_cold and ff_hot.

| Corner | Mean (%) | Sigma (%) | Worst (%) | Parts with every output within 5% | Codes |
|---|---|---|---|---|---|
| tt | 1.17 | 0.65 | 4.04 | 100% | 53 to 86 |
| ss_cold | 1.01 | 0.82 | 4.18 | 100% | 123 to 194 |
| ff_hot | 1.61 | 0.71 | 4.31 | 100% | 9 to 26 |

The model's sigma at ff_hot fell from 1.37% to 0.71% and its worst part at ss_cold from 5.23% to 4.18%, as the master now settles within each trial's reset. Its mean at ff_hot is 0.45% above the transistors', which was not looked into. The rest of this section describes the model and its runs before the outputs were held.

`make yield` draws 10,000 parts a corner from the model with the parameters of Section 10, seed 1. These figures are the model's, from `python3 model/pharb_model.py yield` on the parameters of the model runs of Section 10, the command that `make yield` runs after `make model`. Each DAC group, mirror group and the comparator pair draws its own error from the kit's threshold mismatch (3.356 mV um for the nfet and 5.856 mV um for the pfet units) times the units' gm/ID, divided by the square root of its area and unit count, and each trial draws the comparator's noise. The bias reference draws one error a part, which scales every DAC current alike. Its sigma is the sum, in quadrature, of each bias transistor's kit threshold sigma times the DAC current's sensitivity to that threshold, read by the model bench from a 1 mV step (model/decks/reference.sp). The 2-unit pfet XP2 gives most of it. The master's settling is the nominal part's for every part. The error of every output from C·V/T is listed below.

| Corner | Mean (%) | Sigma (%) | Worst (%) | Parts with every output within 5% | Codes |
|---|---|---|---|---|---|
| tt | 0.87 | 0.90 | 4.04 | 100% | 53 to 86 |
| ss_cold | 1.10 | 0.85 | 5.23 | 99.98% | 123 to 194 |
| ff_hot | 0.69 | 1.37 | 4.52 | 100% | 7 to 26 |

The transistor runs of Section 2 (30 samples, four outputs) give a mean of 0.89%, 1.07% and 0.03% and a sigma of 0.79%, 0.79% and 1.43% at tt, ss_cold and ff_hot, a code sigma of 3.9, 8.7 and 1.7, and a sigma of the untrimmed output current of 2.92%, 3.93% and 2.36%, which the reference accounts for. Before the reference term the model's code sigma was 1.1, 1.7 and 0.1, its sigma at ff_hot 0.51% and its mean there -0.34%, with nearly every ff_hot part on code 15.

The search absorbs the reference's error at tt and ss_cold, where only the code moves. At ff_hot the master's settling after the bit-5 trial makes the bit-4 trial read about 1.4 LSB high in the nominal part, so most parts end on code 15 over a range of reference errors and the error reaches the outputs. In the 30 ff_hot transistor samples the bit-4 trial's margin at the strobe has a sigma of 1.80 LSB and follows each sample's untrimmed current with a correlation of 0.98. Samples whose untrimmed current is 2.5% or more low end on code 19, and those 2.9% or more high on code 14. Given each ff_hot sample's own current scale, read from its bit-6 trial, the nominal model ends on that sample's code in 30 of 31 runs. These per-sample figures come from the 31 ff_hot decks of the CI run at commit d9242e0, run again in ngspice with their trial voltages saved, and each gave its CI code and error.

The model's mean at ff_hot stays 0.66% above the transistors'. About 0.2% of it is the draw of the 30 samples (at their own scales the model's mean is 0.49%), and about 0.2% is the model's linear fit of the DAC, which reads 0.17% to 0.22% high near codes 15 to 19. The rest lies in the parts that end on code 19 (model 1.64%, transistors 0.40%), whose later step-down trials of bits 2 to 0 settle more slowly than the bit-4 time constant says (231 ns against 145 ns at bit 2). Two further versions of the model were tried and not kept: a time constant read for every bit, which needed negative unsettled shares at ss_cold that no exponential gives, and own time constants for bits 7 and 6 alone, a choice that the tt evidence rather than the model's equations made. The model's sigma is 0.11% higher than the transistors' at tt, because it reads the bit-6 trial there 0.9 LSB high, and two parts in 10,000 at ss_cold end on code 192 above 5%, each with a reference about 8% low. The 30 transistor samples at ss_cold go no higher than code 178.

## 12 Trim logic testbench and reset test

`make logic` (benches/logic/run.sh) builds rtl/pharb_trim.sv with Verilator and runs 514 calibrations, with C·V/T a quarter of a code either side of every trial current and beyond both ends, as the model's `vectors` command writes them, each with new enables and ratio codes set at an edge in mid-search. The vector file begins with the schedule that the model reads from the RTL, and the testbench fails if it differs from its own. Then it runs 24 calibrations with one ratio code or one enable changed at the synchroniser's last edge, at edge 40 or one edge before DONE, and four with the settings changed after DONE with the clock running and then stopped. Three calibrations drop CAL_EN in mid-search and leave it low, seven restart by CAL_EN and six reset in mid-search, each of the last thirteen followed by a new calibration. The drops, restarts and resets each include one in the cycle before the first trial, and a reset also comes one edge before DONE. The testbench answers each strobe from the target, and checks the final code, the trial code at each strobe, the half element, the reset and charge schedule of every trial, that CAL_EN's edge is followed by DONE at the 96th clock edge, that CAP_RST and REP_EN are never high together, and at every edge the 16 sub-group lines against the settings held at the last edge that the logic let through (while the search runs, the settings at its start).

HOLD is checked after every clock edge and at every reset edge. It must rise on the edge that takes the start while the code, the half element, CAP_RST and REP_EN keep their values, be high one edge later when code 128 arrives with the half element off, stay high at every edge up to DONE, and fall on exactly the edge at which DONE rises. It stays high across a restart and falls at once with a reset, which also applies the reset code. The testbench reported 0 failures in the CI run of Section 8. The Icarus test holds the logic in reset with CMP undriven and CAL_EN unknown and found 0 unknown outputs, HOLD and the sub-group lines included. These figures come from the RTL, which no process corner bears on.

Each HOLD fault below was planted in a scratch copy of rtl/pharb_trim.sv and run with `bash benches/logic/run.sh`. Each was caught.

| Planted change | Failures | Unknown outputs |
|---|---|---|
| HOLD set in the cycle after the start edge instead of on it | 1,690 | 0 |
| HOLD low for one cycle after a restart | 28 | 0 |
| HOLD not cleared at DONE | 4,525 | 0 |
| HOLD not cleared by a reset | 90 | 1 |
| No cycle before the first trial (code 128 on the start edge) | 4,484 | 0 |
| CAP_RST set and REP_EN cleared on the start edge | 562 | 0 |

The first five were run on the RTL before its last change, which keeps CAP_RST and REP_EN through the first cycle (doc/failures.md, Section 10.3), and the last on the RTL as it is. The planted fault of signoff/pharb.toml (tests/faults/logic_wrong_level.patch) gives 1,123 failures.

## 13 Place and route of the trim logic

`make flow` (flow/run.sh, the command of the flow bench in CI) runs pharb_trim and its clock gate through the kit's OpenROAD flow on sky130hd at 50 ns, with CORNERS = slow fast (ss, -40 C, 1.60 V and ff, 100 C, 1.95 V), a 5% derate and 20% of the period for each port, and times each corner in its own OpenSTA session on the final layout with its extracted parasitics. The clock gate is the kit's sky130_fd_sc_hd__dlclkp_1 (VERILOG_DEFINES = -DPHARB_KIT_CELLS). In the CI run of Section 8 the design has 292 cells (67 of them taps, 30 flops, 12 latches, the clock gate, 13 clock buffers, 55 buffers that the flow added for timing, 3 inverters and 111 other gates) on a die of 79.2 by 79.2 um, from the flow's cell report. The results of that run are listed below.

| Figure | Value |
|---|---|
| Routing DRC, antenna, slew, capacitance and fanout violations | 0 |
| Worst setup slack, slow corner (ns) | 12.09 |
| Worst hold slack, fast corner (ns) | 0.197 |
| Run time in CI, beside the other runs (s) | 96 |

The flow placed delay cells on RST_N, CAL_EN and CMP to hold the fast corner's hold checks, and one buffer on each enable and ratio pin ahead of its latch, as its netlist shows. Before the hold output was added (CI run at commit a822013) the design had 302 cells, 29 flops and 54 timing buffers, with 12.13 ns of setup and 0.142 ns of hold slack. `make flow` on 2 cores outside CI took 77 s.

## 14 Other clock frequencies

The cal deck takes its run length from fCLK: a run stops 100 clock periods and 2.5 us after CAL_EN, and every reading is placed from DONE. It was run at tt at 16 and 26 MHz with `signoff sim signoff/pharb.toml cal --corner tt --at fclk=16e6` and `--at fclk=26e6` (extracted array), each judged against its own clock's C·V/T. The runs also gave the four points of trim_error_beside_msb at that clock. The results are listed below, with the CI run at 20 MHz.

| fCLK | C·V/T | Code | Error, worst output | Cycles to DONE | Beside codes 64 and 128, worst of four |
|---|---|---|---|---|---|
| 16 MHz | 16.00 uA | 39 | 0.12% | 91.8 | 1.71% |
| 20 MHz | 19.99 uA | 67 | 0.54% | 91.8 | 1.73% |
| 26 MHz | 25.99 uA | 112 | 2.69% | 91.7 | 1.70% |

At 26 MHz a clock period is 38 ns, so each trial's reset is 23% shorter than at 20 MHz and the master settles less before the charge. The model (before its reference term of Section 11) with the tt parameters of the CI run at commit d9242e0 and its window and clock scaled to 26 MHz gives code 112 and 2.59%, and 110 with 1.47% when the master is taken as settled at once, so the extra error is the master's settling. It is within the 5% of the specification, whose crystal is 20 MHz. With the outputs held, the master settles about twice as fast, and the same runs end on code 40 with 0.77% at 16 MHz and on code 110 with 1.56% at 26 MHz (Section 19).

## 15 Coupling between the outputs and crosstalk

Each row of the pfet array stacks one output's drain tracks together, with a VDD track between the tracks of different outputs (doc/failures.md, Section 8.6). The coupling below was read from Magic's C-only extraction of pharb_core (build/extracted/pharb_core.spice) by `python3 layout/coupling.py`, before and after the change, in fF. Each total adds every capacitor between a drain of one output and a drain of the other.

| Outputs | Total before | Largest pair before | Total after | Largest pair after |
|---|---|---|---|---|
| LNA and MIX | 480.41 | DLNA2-DMIX0, 88.91 | 16.39 | DLNA2-DMIX0, 2.48 |
| LNA and VCO | 75.71 | DLNA0-DVCO1, 30.96 | 1.80 | DLNA3-DVCO3, 0.59 |
| LNA and BB | 46.15 | DLNA0-DBB1, 3.91 | 2.35 | DLNA0-DBB0, 0.52 |
| MIX and VCO | 430.72 | DMIX3-DVCO0, 88.84 | 12.68 | DMIX3-DVCO0, 2.45 |
| MIX and BB | 191.16 | DMIX2-DBB1, 33.38 | 2.27 | DMIX2-DBB0, 0.48 |
| VCO and BB | 372.49 | DVCO3-DBB2, 92.39 | 3.62 | DVCO0-DBB3, 0.60 |

The coupling of each output's four drains to the master's gate and the other mirror drains fell as listed below, in fF, before and after.

| Output | VBP | DM (master) | DREP (replica) | DC (copy) |
|---|---|---|---|---|
| LNA | 345.6 / 36.7 | 273.8 / 6.2 | 50.8 / 6.7 | 6.1 / 0.9 |
| MIX | 189.2 / 36.7 | 48.6 / 0.8 | 47.2 / 1.0 | 6.2 / 0.9 |
| VCO | 227.2 / 36.6 | 46.4 / 0.8 | 48.7 / 1.6 | 5.9 / 0.9 |
| BB | 149.5 / 36.6 | 18.2 / 10.5 | 255.2 / 1.7 | 6.8 / 0.7 |

What remained between outputs came from drain stubs that cross another output's tracks in rows shared by two outputs, about 0.1 fF a crossing. The pfet row pitch grew from 3.7 to 7.5 um, set by a row that holds five groups.

The held outputs then moved the outputs' mirror gates to VBPO, and the stubs that crossed the tracks of DM and DREP moved a held output by up to 1.7% (doc/failures.md, Sections 10.3 and 10.6). Each drain track now runs in from the edges only as far as its innermost unit, so no stub crosses another group's track but where the master and the replica share a row. The coupling of each output's drains, read again by `python3 layout/coupling.py` from the extraction of the array as it is now, is listed below in fF, before and after that change.

| Output | DM | DREP | DC | VBP |
|---|---|---|---|---|
| LNA | 6.22 / 0.38 | 6.66 / 0.60 | 0.91 / 0.01 | 1.30 / 0.59 |
| MIX | 0.82 / 0.02 | 1.01 / 0.01 | 0.94 / 0.01 | 0.80 / 0.09 |
| VCO | 0.81 / 0.02 | 1.55 / 0.02 | 0.94 / 0.01 | 0.84 / 0.14 |
| BB | 10.54 / 0.65 | 1.69 / 0.13 | 0.72 / 0.00 | 1.79 / 1.07 |

The totals between outputs fell to 1.76 fF for LNA and MIX, 1.31 fF for MIX and VCO and at most 0.33 fF for the other pairs, and the largest single pair is 0.66 fF (DLNA3-DMIX0). The coupling of each output's drains to VBP, 36.7 fF before VBPO, now lands on VBPO (35.6 to 38.1 fF), and VBP and VBPO couple by 25.2 fF.

The ratio_settle bench steps each output in turn, from ratio 0.5 to 2 and back and then enabled at ratio 2, with the others at ratio 1, every output into 2 pF and a diode-connected nfet. It prints the largest excursion of the outputs that were not switched, within 0.4 us of each pin change and against their mean over the 0.25 us before it, as crosstalk_pct, and the largest net charge of such an output in the 100 ns after the pin as crosstalk_fc. A disable is judged by no row, and its excursion is printed apart as crosstalk_off_pct. The steps of doc/failures.md, Sections 8.6 to 8.8, gave the figures below at tt (extracted array, `signoff sim signoff/pharb.toml ratio_settle --corner tt`, except where the failure note says a copy of the deck was run).

| Design | crosstalk_pct | crosstalk_fc | excursion_pct (LNA steps only) |
|---|---|---|---|
| Before: old array, fast switch edges | 54.3% | 126 fC | 41.3% |
| Repacked array, circuit unchanged | | | 15.1% |
| Repacked array, shaped edges, compensation on the shaped node, filtered cascode gates | 8.32% | 23.7 fC | 8.32% |

## 16 Trimmed code by bisection

The match, settle, comply and ratio_settle benches find the code that the search delivers at their corner by a bisection of operating points (benches/trimmed_code.spice): eight or nine operating points halve the range to the largest code whose current does not exceed C·V/T, and the code above is taken where it lies nearer. A sweep over all 256 codes did this before. The bisection was checked in two steps, each on 155 runs, the runs of the rows of match, settle and comply (`signoff sim signoff/pharb.toml match settle comply`, extracted array): 90 mismatch samples at tt at ratios 0.5, 1 and 2, 30 at ss_cold, 30 at ff_hot and the nominal runs at the three corners. First a coarse sweep in steps of 16 codes with a fine sweep of the step that holds C·V/T, on the netlists of commit 4bb86a5, ended every run on the same code as that commit's clean-clone CI run, with every row's figure the same to four digits. Then the bisection, on the netlists of this change, ended every run on the same code as the coarse and fine sweeps on the same netlists. The 150 match runs took 2.9 CPU minutes on six cores, against 31.0 in the CI run at commit 4bb86a5.

## 17 Tests on a fresh clone

A fresh clone of commit 0e5db42, run with an empty home folder (`HOME=$(mktemp -d) JOBS=1 make test`), builds the d_cosim library and passes every test: 129 passed, in 15 s of wall time on one core. The same clone at commit 4bb86a5 ended with 91 passed and 5 errors, because the harness tests need the d_cosim library, which `make test` did not build. A fresh clone of commit 2f5479b, run in the same way on 8 cores, passed 129 tests in 8 s. The CI run of Section 8, on a fresh clone of commit 8babb52 with an empty HOME, passed 135 tests through `make test`. A fresh clone of commit a7da16e, with an empty HOME and nothing built, passed the 135 tests with `make test` alone in 11 s on 8 cores, and `make cal` alone on another fresh clone took 4 minutes 15 seconds and printed every row of its table met. The CI run at commit 434be2b passed the 135 tests through `make test`, and a fresh clone of commit 6bfe3c7, with an empty HOME and nothing built, passed them with `make test` alone in 18 s. `make cal` alone on a fresh clone of commit fa0cc46, with an empty HOME, took 6 minutes 32 seconds on 8 cores and printed every row of its table met.

## 18 Sign-off CPU time

The CPU time of each bench was read from the run folders of `signoff run signoff/pharb.toml` in the clean-clone CI runs of Section 8 (`python3 doc/cpu_minutes.py build/signoff/pharb/spec`), each run's last file time less its first, on 8 cores, on the same host up to commit 8babb52. Each configuration ran side by side with the other, as CI runs them. The CPU minutes are listed below, for the run at commit 4bb86a5, the three runs of the tuned benches, the run at commit 8babb52, which adds the hold bench and holds the outputs while the search runs, and the run at commit 434be2b, which changes only documents and comments.

| Bench | Runs | 4bb86a5 | 799e0b3 | abf2ff7 | a822013 | 8babb52 | 434be2b |
|---|---|---|---|---|---|---|---|
| cal | 97 | 46.3 | 26.3 | 29.6 | 24.9 | 26.9 | 42.3 |
| match | 150 | 31.0 | 3.5 | 3.5 | 3.3 | 3.2 | 4.7 |
| dac | 99 | 21.6 | 16.8 | 19.2 | 17.3 | 16.8 | 26.4 |
| comparator | 93 | 20.0 | 7.0 | 7.7 | 7.3 | 7.5 | 10.0 |
| cal_cosim | 33 | 15.3 | 11.9 | 12.5 | 11.7 | 11.8 | 17.6 |
| logic_supply | 1 | 5.3 | 2.3 | 2.4 | 2.2 | 2.4 | 3.2 |
| model | 4 | 3.3 | 2.6 | 2.7 | 2.7 | 2.4 | 3.7 |
| ratio_settle | 3 | 2.9 | 2.3 | 1.6 | 1.7 | 1.7 | 2.5 |
| settle | 3 | 2.3 | 0.5 | 0.4 | 0.4 | 0.6 | 1.0 |
| ratio | 3 | 2.0 | 1.0 | 1.0 | 1.1 | 1.1 | 1.6 |
| flow | 1 | 1.7 | 1.7 | 1.7 | 1.7 | 1.6 | 2.1 |
| comply | 2 | 0.8 | 0.3 | 0.4 | 0.4 | 0.3 | 0.5 |
| logic | 1 | 0.4 | 0.4 | 0.4 | 0.4 | 0.2 | 0.4 |
| startup | 3 | 0.3 | 0.5 | 0.3 | 0.5 | 0.4 | 0.7 |
| noise | 3 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.2 |
| loop | 3 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| headroom | 1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| hold | 3 | | | | | 1.3 | 2.4 |
| total | 500 (503 at 8babb52 and 434be2b) | 153.3 | 77.2 | 83.7 | 75.7 | 78.5 | 119.4 |

The host has 8 cores. The wall time of each configuration, the sum of the times that signoff prints for its checks, and of the whole job are listed below, in seconds. The two configurations run side by side, so the job takes its build and tests (about 100 s) and then the longer of the two.

| Run | signoff/pharb.toml (spec, faults) | signoff/pharb_core.toml (pex, lvs, drc, spec, faults) | Whole job |
|---|---|---|---|
| 4bb86a5 | 1,282 (1,185, 97) | 216 (26, 32, 52, 75, 31) | 1,385 |
| 799e0b3 | 691 (606, 85) | 187 (23, 28, 46, 58, 32) | 774 |
| abf2ff7 | 752 (660, 92) | 211 (28, 31, 49, 69, 34) | 847 |
| a822013 | 686 (597, 89) | 180 (23, 27, 42, 58, 30) | 767 |
| 8babb52 | 718 (621, 97) | 204 (26, 32, 47, 62, 37) | 809 |
| 434be2b | 1,077 (937, 140) | 282 (38, 44, 63, 87, 50) | 1,200 |

Only the startup bench took more CPU time than at 4bb86a5, 0.5 minutes against 0.3 at 799e0b3 and a822013 and 0.3 at abf2ff7. Its deck did not change, but the pharb_outputs that it simulates through a 1.2 ms ramp now holds 64 more transistors and four more filter nodes; whether that or the host's spread makes the difference was not looked into. The total fell to 50.4%, 54.6% and 49.4% of the run at 4bb86a5, 51.4% on average, so the half that was aimed at is reached in one of three runs and not reliably. The run at 8babb52 took 78.5 CPU minutes, 51.2%, with the hold bench's 1.3 minutes added. Every other bench stayed within the range of the three earlier runs but settle, 0.6 minutes against 0.4 to 0.5. Its deck did not change, and its netlist gained the hold switches and VBPO's 5 pF; whether that or the host's spread makes the difference was not looked into. The run at commit 434be2b took 119.4 CPU minutes, 77.9%, on the same netlists and benches as 8babb52, with nothing else running on the host. The six largest benches (cal, dac, cal_cosim, comparator, match and model) took 1.3 to 1.6 times their time at 8babb52, and the flow, Magic's extraction, LVS and DRC, which simulate nothing, 1.3 to 1.4 times theirs. The hold bench took 1.8 times (2.4 against 1.3 minutes), and startup, settle and comply, whose runs last seconds, 1.7 to 1.75 times. Their decks and netlists did not change, and why they grew more than the rest was not looked into. The host reports an AMD EPYC processor with 8 cores, and whether it is the host of the earlier runs was not established. The runs of the same benches differ by up to 10%, and the cal and dac benches alone by up to 13%, which is the spread of a shared host; the run at 4bb86a5 was made once. Runs of the same decks side by side on the host, each half from each commit, gave the cal deck 35% faster, the dac deck 35% faster and the comparator 63% faster, and cal_cosim 6% faster. The cuts were these:

- The match, settle, comply and ratio_settle benches find the trimmed code by a bisection of operating points (Section 16) in place of a sweep over 256 codes.
- The DC benches go straight to gmin stepping with a factor of 1000, because in HSPICE compatibility mode every point of a DC sweep is solved from scratch (doc/failures.md, Section 9.1).
- The cal decks take their clock from XSPICE's square model, whose edges cost two timepoints where a PULSE corner cost about ten, restore ngspice's trtol of 7, which it cuts to 1 in any deck with XSPICE devices, let the step grow to 10 ns between edges (2 ns under d_cosim, whose harness reports on a 2 ns window) and solve with KLU.
- The comparator bench takes a largest step of 2 ns in place of its 0.1 ns print step, which had held every step to 0.1 ns.
- The logic's transistor-cell run of logic_supply is gated for two cycles instead of four, saves only what it reads and solves with KLU.
- The enable and ratio transients take steps of up to 5 and 10 ns between edges.

Settings tried in copies of the cal deck and not kept: trtol 14 and chgtol 1e-13, which moved a mismatch sample at tt from code 66 to 67, because its last trial lies at the comparator's threshold; slower clock edges, which moved the codes beside 64 and 128; and a shorter wait before CAL_EN, which saved 2%. The remaining time is mostly the dac bench's 256 operating points a run, the cal deck's 97 transients and cal_cosim's 2 ns step.

## 19 Outputs held while the search runs

The hold bench (benches/hold.sp) runs the cal deck with a second calibration: CAL_EN falls 3 us after the longest search that the specification allows and rises again 0.5 us later, with the same VREF. Each output's value just before the second CAL_EN is its final value. done_settling compares each output 1 us after the first DONE with it, and cal_hold every point of each output from the second CAL_EN to its DONE. The rows of the CI run of Section 8 are listed below, with the codes of both calibrations.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cal_hold, largest change of every output (%) | at most 1 | 0.26 | 0.30 | 0.25 |
| done_settling, every output 1 us after DONE (%) | at most 1 | 0.12 | 0.040 | 0.22 |
| trim_spread, sigma of the LNA output's signed error over 30 samples (%) | at most 1 | 0.67 | 0.72 | 0.53 |
| Code of the first calibration and of the recalibration | | 68, 68 | 159, 159 | 17, 17 |

The trim_spread figures come from the same 30 samples as trim_error_mismatch. The same samples in the CI run at commit a822013, before the outputs were held, gave a sigma of 0.80%, 0.82% and 1.38% for the LNA output and a code sigma of 3.9, 8.7 and 1.7 at tt, ss_cold and ff_hot, against 3.8, 8.8 and 2.0 now (Section 2). At ff_hot the codes spread a little more (14 to 21) and the outputs' error much less, so the search now absorbs most of each sample's reference error there, as it does at tt and ss_cold.

The largest change during the recalibration comes on the edge that opens the switches: the channel charge of the VBPO switch lifts every output by 0.2% to 0.3% for the whole search (CI run, extracted array), as the plot of the datasheet shows at tt from the run of doc/data/hold_transient.csv (doc/failures.md, Section 10.5). In the first 0.5 us after DONE the outputs dip by up to about 2% while the replica, left on the capacitor, starves against the open reset switch, and the CI run at commit a822013 shows the same dip of 2.6% after DONE at tt (doc/data/cal_transient.csv of that commit). It has gone by the 1 us of done_settling.

The model bench reads the master's settling from the bit-4 trial with a one-cycle reset (doc/failures.md, Section 10.1). With the outputs held it gives the effective time constants below, from `make model` on the netlists of the CI run of Section 8 (extracted array), against those of Section 10 before the outputs were held. A time constant of 1 ns stands for a trial that read past its settled value, which no exponential fits.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tau_down and tau_up before (ns) | 106.8, 104.4 | 44.2, 138.1 | 145.3, 83.0 |
| tau_down and tau_up now (ns) | 58.3, 51.8 | 1.0, 88.3 | 76.4, 1.0 |
| Unsettled share after one reset cycle, down and up | 0.062, 0.049 | -0.031, 0.124 | 0.099, -0.024 |
| Trimmed code, model and transistors | 68, 68 | 159, 159 | 17, 17 |
| model_agreement (%) | 0.03 | 0.07 | 0.27 |

The master settles about twice as fast, as the plan expected. The schedule was weighed with the model on these parameters, through its calibrate function over VREF in 0.5 mV steps wherever the code stays inside the DAC's range (a short script, not kept). The worst output error over VREF was 1.92%, 2.02% and 2.52% at tt, ss_cold and ff_hot with one reset cycle for bits 3 to 0 (92 cycles), 1.88%, 2.02% and 2.52% with two (96 cycles) and 1.74%, 2.02% and 2.52% with three cycles for bit 4 as well (97 cycles). The worst cases lie at other trials than bits 3 to 0, so the second cycle changes little there, but it halves the unsettled share of those trials at ff_hot, from about 0.8 to 0.4 LSB after an 8-code step by the model's time constant, which is the case of the design review's finding H2. The logic takes the second cycle, and DONE follows CAL_EN by 96.8 cycles.

The runs of Section 14 at 16 and 26 MHz, the rounding case and the ff_hot case beside the MSB were run again at the commit before this change (be41aab) and on its final netlists, each with `signoff sim signoff/pharb.toml cal` and the setting named (extracted array). Each figure is the worst output's error from C·V/T.

| Run | Before, code and error | After, code and error |
|---|---|---|
| tt, 16 MHz, VREF = 0.8 V | 39, 0.13% | 40, 0.77% |
| tt, 16 MHz, worst of the four points beside codes 64 and 128 | 86, 1.71% | 86, 1.71% |
| tt, 20 MHz, VREF = 0.8 V (CI) | 67, 0.53% | 68, 1.25% |
| tt, 26 MHz, VREF = 0.8 V | 112, 2.69% | 110, 1.56% |
| tt, 26 MHz, worst of the four points beside codes 64 and 128 | 184, 1.70% | 184, 1.70% |
| tt, VREF = 0.8067 V (`make rounding`) | 69, 1.15% | 69, 1.14% |
| ff_hot, VREF = 0.7675 V | 14, 2.35% | 13, 1.10% |

At 26 MHz and beside the MSB at ff_hot, where the master's settling cost most, the error fell by about 1.1 and 1.2 points. At 16 and 20 MHz at tt the search now ends one code higher than before, 0.7 points further from C·V/T. The trials read low by the offset of the design review's Section 4 (VCAP's extra capacitance and the replica's lower current in the charge), and the model, which carries that offset and the new time constants, ends on the same code 68 at tt. The model ends on the transistors' code both before and after, each time with its own time constants, and it places the move at the bit-2 trial (doc/failures.md, Section 10.8). The rounding case still ends on code 69, one above the upper code 68, so its rounding point lies about as low as before. Every one of these runs is within the 5% of the specification.
