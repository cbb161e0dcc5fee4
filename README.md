# PHARB

PHARB is a self-calibrating bias-current IP for a SKY130 low-power radio transceiver. At power-up it trims its reference until a replica current charges an on-chip MIM capacitor to the comparison voltage VREF in eight cycles of the 20 MHz crystal clock. It then sources four cascoded 20 uA currents (LNA, mixer, VCO buffer and baseband), each set to C·VREF/T, where C is the MIM capacitance and T = 8/fclk = 400 ns. The outputs therefore follow the MIM capacitance that the baseband filters use.

Every mirror and DAC device is an integer number of one length-specific unit transistor. The units come from a characterisation of the kit's models over width and finger count (units/), following the unit-transistor method of J. Ou and P. M. Ferreira, "Implications of Small Geometry Effects on gm/ID Based Design Methodology for Analog Circuits", IEEE Transactions on Circuits and Systems II, 2018, Section III-C. Each unit's density error in units/units.csv is read against a reference device of the same length with eight fingers of 5 um (40 um in all), at the gate voltage that gives the reference the length's density of use, at that length's drain voltage, tt and 27 C.

## 1 Block diagram

The circuit is hand-written SPICE on the sky130A kit, with one block a file under spice/. The trim logic is SystemVerilog, and the kit's OpenROAD flow places and routes it. model/ holds a model of the calibration whose parameters come from block simulations. The datasheet is doc/datasheet.md.

The benches simulate the logic in four views, listed below.

| View of the logic | Built by | Benches |
|---|---|---|
| RTL in ngspice's d_cosim, with Verilator behind the project's harness (rtl/pharb_cosim_harness.cpp) | `make cosim` | cal_cosim, at tt, ss_cold and ff_hot and with 30 mismatch samples at tt |
| Yosys gate netlist as XSPICE flops, latches and gates (rtl/gates_to_spice.py) | `make gates` | cal, ratio, ratio_settle, settle, model, powerup, the crossings, and logic_supply's calibration |
| Routed netlist as the kit's transistor cells (spice/pharb_trim_io_cells.spice) | `make cells` | logic_supply's supply current after DONE |
| RTL alone, in Verilator and Icarus | `make logic` | the logic testbench and the reset test |

The gate netlist rolls back with a rejected analog timestep, where d_cosim cannot. The harness reports every output again at each step without input, so a change that d_cosim sent from a rejected timestep goes out again (doc/failures.md, Sections 5.2 and 5.3).

```
 VDD ──┬──────────────┬────────────────────────────────┬─────────────────┐
    ┌──┴────┐     ┌───┴─────────────┐ OUT  ┌───────────┴──────────┐ VBP  │
    │ bias  │ VBN │ trim DAC        │─────>│ master pfet diode,   │────┐ │
    │ β-mul │────>│ 68 base + 8 bits│      │ VCP from a trimmed   │    │ │
    │ + SU  │     │ + half LSB      │      │ copy (pharb_outputs) │    │ │
    └───────┘     └───────▲─────────┘      └──────────────────────┘    │ │
       pharb_bias   code  │ half             ┌──────────────────────┐  │ │
 EN_LNA..EN_BB    ┌───────┴──────────┐  S    │ 4 outputs, each 4    │<╳┤ │
 RATIO_LNA[1:0].. │ pharb_trim (SV)  │──────>│ switched sub-groups  │─> I_LNA I_MIX I_VCO I_BB
 ────────────────>│ CLK CAL_EN DONE  │<─ cmp │ of 24 units, cascoded│  │
                  └──┬─────────┬─────┘  ┌────────────┐  ┌───────────┐  │
                     │ strobe  │ rst    │ StrongARM  │<─│ replica,  │<─┘
                     └────────>│───────>│ comparator │  │ 10 pF MIM │<── VREF
                                        └────────────┘  └───────────┘
```
The cross marks the hold switches, which part the outputs' gate nets VBPO and VCPO from VBP and VCP while a search runs. The blocks are listed below.

| Block | File | Function |
|---|---|---|
| pharb_bias | spice/pharb_bias.spice | weak-inversion beta multiplier on res_high_po (K = 8), start-up branch, 10 uA feed of the DAC diode |
| pharb_core | spice/pharb_core.spice, layout/pharb_core.py | matched unit array: DAC diode, 68 base elements, 8 binary groups, half-LSB element, pfet master, 16 output sub-groups, replica and copy, drawn |
| pharb_dac_switch | spice/pharb_dac_switch.spice | steering pairs to OUT or to a dump held near OUT |
| pharb_outputs | spice/pharb_outputs.spice | wide-swing master, VCP generator fed by the trimmed copy, the two hold switches that part VBPO and VCPO from VBP and VCP during a search, a series switch with shaped edges and a cascode for each output sub-group, a filtered cascode bias for each output, replica steering |
| pharb_replica | spice/pharb_replica.spice | 10 pF calibration MIM, equal VREF hold MIM, reset switch |
| pharb_comparator | spice/pharb_comparator.spice | StrongARM latch with low-VT cross-coupled pair and SR latch |
| pharb_trim | rtl/pharb_trim.sv, rtl/pharb_clock_gate.sv | successive-approximation search, sequencing, output hold, code hold, ratio and enable hold, clock gate after DONE |

spice/pharb_analog.spice wires the analog blocks together, spice/pharb_trim_io.spice holds the logic's bridges and kit buffers, and spice/pharb_top.spice joins the two. spice/pharb_trim_io_cells.spice, generated by rtl/cells_to_spice.py from the routed netlist, is the same logic as the kit's transistor cells, for the bench that counts the logic's supply current.

A DAC element is 8 nfet units of 4/2 um in parallel. The master and the replica are 48 pfet units of 5/2 um each, and each output is four sub-groups of 24 units, so every unit carries the same current at every ratio. The array is drawn by layout/pharb_core.py with klayout.db: every unit is its own diffusion with its source towards the tap strip below it, and the units of each group are dealt in mirror-image quadruples about the array's centre, so every group's centroid lies on it. Bits 0 to 3 and the half element take the slots at the centre, and a ring of dummy units surrounds each array. In the nfet array each row carries a met2 track for every group that it holds, strapped at both edges, and VBN runs under rail metal, away from the drain tracks. The pfet array holds 484 units and 140 dummies in 12 columns and 52 rows. The outputs' units have their gates on VBPO and the master's, the replica's and the copy's on VBP, and a row that holds both carries a VDD strip between the two gate tracks. Each row stacks the drain tracks of the groups that it holds, one output's tracks together, with a VDD track between the tracks of different groups, and each track runs in from the edges only as far as its innermost unit, so that no drain stub passes under another group's track (row pitch 7.5 um). The nfet array is 361 by 458 um and the pfet array 149 by 391 um, as layout/pharb_core.py prints them, and the whole cell 521.8 by 458.3 um, 239,120 um2, as `signoff run signoff/pharb_core.toml` reports it (doc/pharb_core_layout.png, made by `make picture`).

## 2 Operation

After CAL_EN is synchronised (two cycles) the logic opens the outputs' hold switches and waits one cycle, and the search then tries bits 7 to 0. Each trial holds the capacitor in reset while the master settles to the trial code, charges it for eight cycles and compares in one more cycle, strobing the comparator at the falling clock edge. The trials of bits 7 and 6 reset for four cycles, bit 5 for three and bits 4 to 0 for two, because the master's settling error grows with the code step. A decision that VCAP is above VREF clears the bit. The half-LSB element is off during the trials and is switched on when DONE rises, so the search keeps the largest code whose trial current does not exceed C·V/T and then delivers half a step more. DONE rises 96.8 cycles after CAL_EN in the cal bench, within the 100 that the specification allows. The replica is then left on the capacitor with the reset switch open, so it charges the capacitor towards VDD and draws no more supply current. Before calibration the code is the typical corner's code, 67. CAL_EN must come at least t_ready after VDD is valid, which is 7.5 us at the slow cold corner after a 10 us supply ramp (doc/results.md, Section 4). A faster ramp needs longer: after a 1 us ramp the outputs at the slow cold corner settle later than after a 10 us ramp.

The outputs hold their current while a calibration runs. Their mirror gates sit on VBPO and their cascode gates on VCPO, which two switches join to the master's VBP and VCP between searches. The logic opens the switches on the edge that starts a search and keeps the code, the capacitor reset and the replica's steering for that cycle, so no trial reaches the held nets, and it closes them on the DONE edge. A recalibration with the same VREF then moves no output by more than 0.30% from CAL_EN to DONE (cal_hold). At DONE the held nets join the master, and every output is within 0.22% of its final value 1 us later (done_settling). Both figures come from the hold bench in the CI run at commit 8babb52, extracted array. In the first 0.5 us after DONE the outputs dip by up to about 2% while the replica starves on the capacitor (the hold bench at tt in the same netlists, doc/data/hold_transient.csv). The first calibration after reset holds the outputs at the reset code's current, so a block can be biased from PHARB before it calibrates.

Each output has an enable and a two-bit ratio code, which set it to 0.5, 1, 1.5 or 2 times the calibrated current (ratio code 00 gives 1, 01 gives 1.5, 10 gives 2 and 11 gives 0.5, RATIO_x1 the more significant bit), so pins tied low give 20 uA. Sub-group 0 of an output conducts whenever the output is enabled and the code adds up to three more, each through its own series pfet between its mirror and its cascode. No mirror gate leaves VBPO, each output's cascode gates sit on their own copy of VCPO behind a 30 kOhm and 1 pF filter, and a disabled output conducts nothing. A weak inverter ramps each series switch's gate in about 20 ns, so a ratio step or an enable of one output moves the others' currents by at most 7.31% for a few tens of nanoseconds (ratio_crosstalk, extracted array, CI run at commit 8babb52). The logic holds the enables and ratio codes while the search runs, so a change that arrives then takes effect at DONE and no trial sees it. After DONE its latches are transparent and a change acts at once without a clock edge, and the logic gates its own clock off with the kit's clock-gate cell until CAL_EN rises again.

The pins of pharb_top are listed below. The datasheet gives their timing.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 20 MHz crystal clock, T = 8/fCLK |
| RST_N | input | asynchronous reset of the logic, active low |
| CAL_EN | input | a rising edge starts a calibration |
| VREF | input | comparison voltage, 0.8 V nominal |
| EN_LNA, EN_MIX, EN_VCO, EN_BB | input | output enables, high to conduct |
| RATIO_LNA1, RATIO_LNA0 to RATIO_BB1, RATIO_BB0 | input | each output's ratio code: 00 gives 1, 01 1.5, 10 2 and 11 0.5 times C·VREF/T |
| DONE | output | high once a calibration has ended |
| TRIM7 to TRIM0 | output | trimmed code |
| I_LNA, I_MIX, I_VCO, I_BB | output | bias currents sourced from VDD |

## 3 Results

The figures below come from `signoff run signoff/pharb.toml`, in the clean-clone CI run at commit 8babb52 recorded in doc/results.md Sections 1 and 8. pharb_core is simulated from its extracted layout, with each group's parallel units merged, inside the schematic of the other blocks. Each row is judged at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low), unless the row names fewer corners.

The main figures are listed below. doc/results.md has every row and the mismatch statistics, and doc/design_review.rst the block figures that the design review asks for.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output error from C·V/T after trim, worst output | at most 5% | 1.25% | 1.20% | 1.72% |
| The same, worst of 30 mismatch samples | at most 5% | 2.69% | 2.71% | 3.11% |
| The same, with the RTL in d_cosim, nominal and worst of 30 samples at tt | at most 5% | 1.26%, 2.70% | 1.22% | 1.72% |
| Clock cycles from CAL_EN to DONE | at most 100 | 96.8 | 96.8 | 96.8 |
| Output error at the reset code (untrimmed), signed | reported | +0.55% | -39.4% | +60.4% |
| MIM capacitance of the calibration capacitor | reported | 10.00 pF | 11.21 pF | 8.85 pF |
| Supply current less the outputs, after calibration | at most 120 uA | 67.1 uA | | |
| Settling 300 ns after output enable | at most 1% | 0.029% | 0.071% | 0.023% |
| Output pair mismatch, sigma of 30 samples | at most 1% | 0.67% | 0.81% | 0.59% |
| Compliance, 0.2 V to VDD - 0.6 V | at most 2% | | 0.064% | |
| DAC DNL, nominal | within ±0.7 LSB | 0.015 LSB | 0.012 LSB | -0.015 LSB |
| DAC DNL, worst of 30 mismatch samples | within ±0.7 LSB | -0.33 LSB | -0.44 LSB | -0.28 LSB |
| DAC DNL of the drawn array alone (pharb_core.toml) | within ±0.7 LSB | below 0.00001 LSB | | |
| DAC step at the trimmed code | at most 1.5% | 0.73% | 0.44% | 1.17% |
| DAC span left at -40 and 85 C, worse end | at least 0 | 48.7 LSB | 89.0 LSB | 15.6 LSB |
| Reference current after a 1 ms ramp | at least 1 uA | 2.58 uA | 1.87 uA | 3.48 uA |
| Reference loop gain, peak | at most -3 dB | -9.3 dB | -8.8 dB | -9.6 dB |
| Output noise at 1 MHz at code 67, the reset code, at every corner (stretch, .noise estimate) | at most 10 pA/rtHz | 5.0 | 3.6 | 6.8 |
| Model against transistors, calibrated current | at most 2.5% | 0.03% | 0.07% | 0.27% |
| Logic testbench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | |
| Logic routed on sky130hd: violations, worst setup and hold slack at the slow and fast corners | 0, at least 0, at least 0 | 0, 12.09 ns, 0.197 ns | | |

The ratio and supply rows of the programmable outputs come from the same run. They are project rows with the limits of the plan's ratio mode, measured with the outputs driven from the pins through the logic's gate netlist.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Each output at ratios 0.5, 1, 1.5 and 2 after trim, against ratio × C·V/T, worst of sixteen | at most 5% | 1.29% | 1.21% | 2.13% |
| Output pair mismatch at ratio 0.5, sigma of 30 samples | at most 1.5% | 0.89% | | |
| Output pair mismatch at ratio 2, sigma of 30 samples | at most 1% | 0.42% | | |
| Output change at ratio 2, 0.2 V to VDD - 0.6 V | at most 2% | | 0.064% | |
| Every output 300 ns after a ratio step from 0.5 to 2 and back | within 1% | 0.095% | 0.11% | 0.21% |
| Output 300 ns after its enable, at ratio 0.5, at 2, and all four at once at 2 | within 1% | 0.23% | 0.57% | 0.19% |
| Largest excursion of every other output after each output in turn steps from 0.5 to 2 and back and is enabled at 2, and its net charge | within 10% | 7.08%, 22 fC | 7.31%, 30 fC | 6.56%, 16 fC |
| Supply current less the outputs, every output at ratio 2 | at most 120 uA | 67.1 uA | | |
| Supply current drawn by the four outputs disabled at ratio 2 | at most 1 uA | 0.007 uA | | |
| Supply current less the outputs, with the logic as the kit's transistor cells and its clock gated | at most 120 uA | 72.0 uA | | |

The rows of the held outputs come from the same run. They are project rows with the limits of the plan's held outputs.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sigma of the LNA output's signed error after trim, 30 samples | at most 1% | 0.67% | 0.72% | 0.53% |
| Every output during a recalibration with the same VREF, from CAL_EN to DONE, against its value before CAL_EN | within 1% | 0.26% | 0.30% | 0.25% |
| Every output 1 us after DONE of the first calibration after reset, against its final value | within 1% | 0.12% | 0.040% | 0.22% |

The drawn array passes the kit's KLayout DRC deck, Magic's full rules and LVS in `signoff run signoff/pharb_core.toml`, and its planted fault (20 bit-7 units wired to the bit-6 track) is caught by LVS.

## 4 Set-up and use

Two commands set up and run everything on a machine with the tools of Section 5:

    make cal     # builds the logic's gate netlist and the drawn array, then runs the calibration benches at their corners
    make test    # installs the Python test packages and runs the tests

`make cal` runs the 97 calibration transients of the cal rows, 30 samples at each corner among them, on every core. It says how many runs it starts and on how many cores (counted from the configuration by signoff/sim_runs.py), and when they end it prints the table of its rows from build/cal/spec/table.md, with each row's limit, worst figure and corner. On a fresh clone of commit a7da16e on 8 cores, with an empty HOME, it took 4 minutes 15 seconds, the build included, and printed every row met. `make test` builds the d_cosim library that the harness tests load, and passes on a fresh clone with an empty HOME (doc/results.md, Section 17).
`make build` rebuilds the logic's gate netlist, the unit tables, the array's GDS and its merged extraction from source, and routes the logic again to write its kit transistor-cell view (`make cells`, which sign-off compares with the committed spice/pharb_trim_io_cells.spice). `make signoff` runs the whole sign-off. `make model`, `make logic` and `make flow` run the model bench at the three corners, the logic testbench and reset test, and the place and route of the logic. Longer runs are make targets whose results are recorded in doc/results.md: `make yield` (10,000 parts a corner drawn from the model), `make rounding` (the rounding case of the design review), `make powerup` (calibration right after a supply ramp) and `make crossings` (each block's shorter benches where the specification's ranges cross). The simulation targets run as many ngspice runs at once as the machine has cores (JOBS, `nproc` by default). `bash .ci/run` is the CI job: it installs its packages, builds from source with `make -j` on every core, runs `make test`, runs `signoff run` on every configuration in signoff/, side by side, and prints signoff/pending.

## 5 Tools

PHARB needs the sky130A kit under $PDK_ROOT, ngspice 45 with XSPICE and d_cosim, Yosys, Verilator, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME, GNU make, g++, Python 3.11 with numpy and pytest (and matplotlib for the datasheet's plots), and a Python with the klayout module as $PYTHON_EXE for the layout script. Sign-off uses `signoff`, the project's sign-off command, which is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## 6 Simulation time

The CPU time of each bench is read from the run folders that `signoff run signoff/pharb.toml` leaves under build/signoff/pharb/spec, each run's last file time less its first, summed over the bench's runs (`python3 doc/cpu_minutes.py build/signoff/pharb/spec`). Each run uses one ngspice thread, and a run under the 8-way load of CI takes about twice its time alone. The table below gives the clean-clone CI run of commit 8babb52 on 8 cores, with the extracted array of pharb_core inside the schematic of the other blocks. doc/results.md, Section 18, has the same table for the runs before and after the benches were tuned.

| Bench | What a run simulates | Runs | CPU minutes | Longest run |
|---|---|---|---|---|
| cal | 8.5 us calibration transient with the logic's gate netlist, at the corners, the four points beside codes 64 and 128 at tt and 30 samples at each corner | 97 | 26.9 | 37 s |
| dac | 256 operating points, one a code, at the corners, at -40 and 85 C and 30 samples at each corner | 99 | 16.8 | 28 s |
| cal_cosim | the cal transient with the RTL in d_cosim, at the corners and 30 samples at tt | 33 | 11.8 | 26 s |
| comparator | 8.2 us transient, a ramp across VREF with a strobe a cycle, at the corners and 30 samples at each | 93 | 7.5 | 6 s |
| match | trimmed code by bisection and one operating point, 30 samples at tt at three ratios, and at ss_cold and ff_hot | 150 | 3.2 | 4 s |
| logic_supply | the cal transient at tt, then 0.55 us of the routed logic as the kit's transistor cells | 1 | 2.4 | 146 s |
| model | block runs, trials and the transistor calibration, at the corners and with 100 fF more on VCAP | 4 | 2.4 | 40 s |
| ratio_settle | trimmed code and a 24.4 us transient of ratio and enable steps through the logic | 3 | 1.7 | 35 s |
| flow | place and route of the logic and its two timing corners | 1 | 1.6 | 98 s |
| hold | 17 us transient of a calibration and a recalibration | 3 | 1.3 | 28 s |
| ratio | 14.5 us transient through the four ratios and the outputs disabled | 3 | 1.1 | 24 s |
| settle | trimmed code and a 2 us enable transient | 3 | 0.6 | 15 s |
| startup | 1.2 ms and 150 us supply-ramp transients | 3 | 0.4 | 9 s |
| comply | trimmed code and a DC sweep of the pin at ratios 1 and 2, ss_cold | 2 | 0.3 | 12 s |
| logic | Verilator testbench and Icarus reset test | 1 | 0.2 | 14 s |
| noise | two .noise sweeps | 3 | 0.1 | 2 s |
| loop | two AC sweeps | 3 | 0.1 | 1 s |
| headroom | three operating points, ss_cold | 1 | 0.0 | 1 s |
| total | | 503 | 78.5 | |

The model bench runs the transistor calibration and the comparator beside its block runs, so each of its runs takes up to three cores. The cal and logic_supply decks solve with KLU, which the project's options leave out because it breaks .noise. cal_cosim keeps a 2 ns largest step, because the d_cosim harness reports its outputs on a 2 ns window. The dac bench's 256 codes take about 10 s a run, because signoff runs ngspice in HSPICE compatibility mode, where each point of a DC sweep is solved from scratch (doc/failures.md, Section 9.1).

The logic testbench and reset test (`make logic`) take 8 s from a clean build, most of it Verilator's build, and the flow (`make flow`) 78 s on 2 cores outside CI. The whole CI job, with the unit characterisation, the array's drawing, extraction and sign-off, the 30-sample runs, the model, the flow and the four planted faults, took 13 minutes 29 seconds on 8 cores at commit 8babb52, against 23 minutes 5 seconds on the same host before the benches were tuned, with the build's parts and the two configurations run side by side. The latest run, at commit 434be2b on the same netlists, took 20 minutes 0 seconds, with every check slower (doc/results.md, Sections 8 and 18).

The cal transient at tt on Magic's flat extraction of the array (3,828 units) took 12 minutes 45 seconds in ngspice alone and gave the same error to five digits as the merged netlist, which took 10 seconds, before the array was repacked.

## 7 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | block subcircuits and the top levels |
| layout/ | drawing of the unit array, its picture and the merge of its extraction |
| rtl/ | trim logic and the writer of its gate netlist for the benches |
| model/ | model of the calibration, its bench and its block decks |
| flow/ | place and route of the trim logic on sky130hd |
| benches/ | ngspice benches, one a figure group, and the logic testbench |
| units/ | unit characteriser and its generated tables |
| signoff/ | sign-off configurations, locked limits and the pending list |
| sweeps/ | configuration of the crossing corners, outside CI |
| tests/ | tests of the unit characteriser, the extraction merge and the model, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, recorded runs and the plots' generators |
