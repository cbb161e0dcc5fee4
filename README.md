# PHARB

PHARB is a self-calibrating bias-current IP for a SKY130 low-power radio transceiver. At power-up it trims its reference until a replica current charges an on-chip MIM capacitor to the comparison voltage VREF in eight cycles of the 20 MHz crystal clock. It then sources four cascoded 20 uA currents (LNA, mixer, VCO buffer and baseband), each set to C·VREF/T, where C is the MIM capacitance and T = 8/fclk = 400 ns. The outputs therefore follow the MIM capacitance that the baseband filters use.

Every mirror and DAC device is an integer number of one length-specific unit transistor. The units come from a characterisation of the kit's models over width and finger count (units/), following the unit-transistor method of J. Ou and P. M. Ferreira, "Implications of Small Geometry Effects on gm/ID Based Design Methodology for Analog Circuits", IEEE Transactions on Circuits and Systems II, 2018, Section III-C.

## 1 Block diagram

The circuit is hand-written SPICE on the sky130A kit, with one block a file under spice/. The trim logic is SystemVerilog. The RTL runs in ngspice through d_cosim and Verilator in the cal_cosim bench at tt. Because d_cosim can lose an output change after a rejected analog timestep (doc/failures.md, Section 5.2), the corner and mismatch benches simulate the logic's Yosys gate netlist, written as XSPICE flops and gates. The logic's own Verilator testbench checks the RTL, and the kit's OpenROAD flow places and routes it. model/ holds a model of the calibration whose parameters come from block simulations. The datasheet is doc/datasheet.md.

```
 VDD ──┬──────────────┬────────────────────────────────┬─────────────────┐
    ┌──┴────┐     ┌───┴─────────────┐ OUT  ┌───────────┴──────────┐ VBP  │
    │ bias  │ VBN │ trim DAC        │─────>│ master pfet diode,   │────┐ │
    │ β-mul │────>│ 68 base + 8 bits│      │ VCP from a trimmed   │    │ │
    │ + SU  │     │ + half LSB      │      │ copy (pharb_outputs) │    │ │
    └───────┘     └───────▲─────────┘      └──────────────────────┘    │ │
       pharb_bias   code  │ half             ┌──────────────────────┐  │ │
 EN_LNA..EN_BB    ┌───────┴──────────┐  S    │ 4 outputs, each 4    │<─┤ │
 RATIO_LNA[1:0].. │ pharb_trim (SV)  │──────>│ switched sub-groups  │─> I_LNA I_MIX I_VCO I_BB
 ────────────────>│ CLK CAL_EN DONE  │<─ cmp │ of 24 units, cascoded│  │
                  └──┬─────────┬─────┘  ┌────────────┐  ┌───────────┐  │
                     │ strobe  │ rst    │ StrongARM  │<─│ replica,  │<─┘
                     └────────>│───────>│ comparator │  │ 10 pF MIM │<── VREF
                                        └────────────┘  └───────────┘
```
The blocks are listed below.

| Block | File | Function |
|---|---|---|
| pharb_bias | spice/pharb_bias.spice | weak-inversion beta multiplier on res_high_po (K = 8), start-up branch, 10 uA feed of the DAC diode |
| pharb_core | spice/pharb_core.spice, layout/pharb_core.py | matched unit array: DAC diode, 68 base elements, 8 binary groups, half-LSB element, pfet master, 16 output sub-groups, replica and copy, drawn |
| pharb_dac_switch | spice/pharb_dac_switch.spice | steering pairs to OUT or to a dump held near OUT |
| pharb_outputs | spice/pharb_outputs.spice | wide-swing master, VCP generator fed by the trimmed copy, a series switch and cascode for each output sub-group, replica steering |
| pharb_replica | spice/pharb_replica.spice | 10 pF calibration MIM, equal VREF hold MIM, reset switch |
| pharb_comparator | spice/pharb_comparator.spice | StrongARM latch with low-VT cross-coupled pair and SR latch |
| pharb_trim | rtl/pharb_trim.sv, rtl/pharb_clock_gate.sv | successive-approximation search, sequencing, code hold, ratio and enable hold, clock gate after DONE |

spice/pharb_analog.spice wires the analog blocks together, spice/pharb_trim_io.spice holds the logic's bridges and kit buffers, and spice/pharb_top.spice joins the two.

A DAC element is 8 nfet units of 4/2 um in parallel. The master and the replica are 48 pfet units of 5/2 um each, and each output is four sub-groups of 24 units, so every unit carries the same current at every ratio. The array is drawn by layout/pharb_core.py with klayout.db: every unit is its own diffusion with its source towards the tap strip below it, and the units of each group are dealt in mirror-image quadruples about the array's centre, so every group's centroid lies on it. Bits 0 to 3 and the half element take the slots at the centre, and a ring of dummy units surrounds each array. In the nfet array each row carries a met2 track for every group that it holds, strapped at both edges, and VBN runs under rail metal, away from the drain tracks. The pfet array holds 484 units and 140 dummies in 12 columns and 52 rows, and each of its rows stacks the tracks of the gate and of the groups that it holds, so that 19 drains fit a row pitch of 3.7 um. The nfet array is 361 by 458 um and the pfet array 125 by 193 um, as layout/pharb_core.py prints them, and the whole cell 497.8 by 458.3 um, 228,122 um2, as `signoff run signoff/pharb_core.toml` reports it (doc/pharb_core_layout.png, made by `make picture`).

## 2 Operation

After CAL_EN is synchronised (two cycles) the search tries bits 7 to 0. Each trial holds the capacitor in reset while the master settles to the trial code, charges it for eight cycles and compares in one more cycle, strobing the comparator at the falling clock edge. The trials of bits 7 and 6 reset for four cycles, bit 5 for three, bit 4 for two and bits 3 to 0 for one, because the master's settling error grows with the code step. A decision that VCAP is above VREF clears the bit. The half-LSB element is off during the trials and is switched on when DONE rises, so the search keeps the largest code whose trial current does not exceed C·V/T and then delivers half a step more. DONE rises 91.8 cycles after CAL_EN in the cal bench, within the 100 that the specification allows. The replica is then left on the capacitor with the reset switch open, so it charges the capacitor towards VDD and draws no more supply current. Before calibration the code is the typical corner's code, 67. CAL_EN must come at least t_ready after VDD is valid, which is 6 us at the slow cold corner (doc/results.md).

The outputs are valid from DONE. While the search runs they carry each trial's current, which reaches about 1.4 times the final current in the first trial at tt, so a radio block biased from PHARB must not rely on its bias before DONE. The outputs are not held at the previous code during calibration, because the replica and the four outputs share the master and its gate node VBP, and a held output would need a second DAC and master of its own. A block that must never see the trial currents keeps its enable low when CAL_EN rises, and its output then conducts nothing until the enable takes effect.

Each output has an enable and a two-bit ratio code, which set it to 0.5, 1, 1.5 or 2 times the calibrated current (ratio code 00 gives 1, 01 gives 1.5, 10 gives 2 and 11 gives 0.5, RATIO_x1 the more significant bit), so pins tied low give 20 uA. Sub-group 0 of an output conducts whenever the output is enabled and the code adds up to three more, each through its own series pfet between its mirror and its cascode. No mirror gate leaves VBP and no cascode gate leaves VCP, and a disabled output conducts nothing. The logic holds the enables and ratio codes while the search runs, so a change that arrives then takes effect at DONE and no trial sees it. After DONE its latches are transparent and a change acts at once without a clock edge, and the logic gates its own clock off with the kit's clock-gate cell until CAL_EN rises again.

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

The figures below come from `signoff run signoff/pharb.toml`, in the run recorded in doc/results.md Section 1. pharb_core is simulated from its extracted layout, with each group's parallel units merged, inside the schematic of the other blocks. Each row is judged at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low), unless the row names fewer corners.

The main figures are listed below. doc/results.md has every row and the mismatch statistics, and doc/design_review.rst the block figures that the design review asks for.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output error from C·V/T after trim, worst output | at most 5% | 0.54% | 1.60% | 1.59% |
| The same, worst of 30 mismatch samples | at most 5% | 2.81% | 2.77% | 2.86% |
| Clock cycles from CAL_EN to DONE | at most 100 | 91.8 | 91.8 | 91.8 |
| Output error at the reset code (untrimmed) | reported | 0.55% | 39.4% | 60.2% |
| MIM capacitance of the calibration capacitor | reported | 10.00 pF | 11.21 pF | 8.85 pF |
| Supply current less the outputs, after calibration | at most 120 uA | 67.1 uA | | |
| Settling 300 ns after output enable | at most 1% | 0.0001% | 0.0004% | 0.0001% |
| Output pair mismatch, sigma of 30 samples | at most 1% | 0.59% | 0.72% | 0.52% |
| Compliance, 0.2 V to VDD - 0.6 V | at most 2% | | 0.073% | |
| DAC DNL, nominal | within ±0.7 LSB | 0.015 LSB | 0.012 LSB | -0.015 LSB |
| DAC DNL, worst of 30 mismatch samples | within ±0.7 LSB | -0.34 LSB | -0.44 LSB | -0.29 LSB |
| DAC DNL of the drawn array alone (pharb_core.toml) | within ±0.7 LSB | below 0.00001 LSB | | |
| DAC step at the trimmed code | at most 1.5% | 0.73% | 0.44% | 1.17% |
| DAC span left at -40 and 85 C, worse end | at least 0 | 48.8 LSB | 89.0 LSB | 15.8 LSB |
| Reference current after a 1 ms ramp | at least 1 uA | 2.58 uA | 1.87 uA | 3.48 uA |
| Reference loop gain, peak | at most -3 dB | -9.3 dB | -8.8 dB | -9.6 dB |
| Output noise at 1 MHz (stretch, .noise estimate) | at most 10 pA/rtHz | 5.8 | 4.3 | 7.5 |
| Model against transistors, calibrated current | at most 2.5% | 0.68% | 0.50% | 0.29% |
| Logic testbench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | |
| Logic routed on sky130hd: violations, worst setup and hold slack at the slow and fast corners | 0, at least 0, at least 0 | 0, 12.95 ns, 0.150 ns | | |

The drawn array passes the kit's KLayout DRC deck, Magic's full rules and LVS in `signoff run signoff/pharb_core.toml`, and its planted fault (20 bit-7 units wired to the bit-6 track) is caught by LVS.

## 4 Set-up and use

Two commands set up and run everything on a machine with the tools of Section 5:

    make cal     # builds the logic's gate netlist and the drawn array, then runs the calibration benches at their corners
    make test    # installs the Python test packages and runs the tests

`make build` rebuilds the logic's gate netlist, the unit tables, the array's GDS and its merged extraction from source, and `make signoff` runs the whole sign-off. `make model`, `make logic` and `make flow` run the model bench at the three corners, the logic testbench and reset test, and the place and route of the logic. Longer runs are make targets whose results are recorded in doc/results.md: `make yield` (10,000 parts a corner drawn from the model), `make rounding` (the rounding case of the design review), `make powerup` (calibration right after a supply ramp) and `make crossings` (each block's shorter benches where the specification's ranges cross). `bash .ci/run` is the CI job: it installs its packages, builds from source, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## 5 Tools

PHARB needs the sky130A kit under $PDK_ROOT, ngspice 45 with XSPICE and d_cosim, Yosys, Verilator, Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME, GNU make, g++, Python 3.11 with numpy and pytest (and matplotlib for the datasheet's plots), and a Python with the klayout module as $PYTHON_EXE for the layout script. Sign-off uses `signoff`, the project's sign-off command, which is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## 6 Simulation time

Each bench was timed at tt on one ngspice thread with `signoff sim signoff/pharb.toml BENCH --corner tt --samples 0 -j 1`, with the extracted array of pharb_core inside the schematic of the other blocks. The times include the tool's own set-up, about 18 s of which is Magic's extraction of the array, made again for every call to check the merged netlist's capacitance.

The times are listed below.

| Bench | Runs at tt | Time |
|---|---|---|
| cal | 5 transients of 9 us with the logic (VREF = 0.8 V and the four points beside codes 64 and 128) | 80 s, 10 s for one transient in ngspice alone |
| dac | 256-point DC sweep at 27, -40 and 85 C | 36 s |
| settle | DC sweep and 2 us transient | 25 s |
| match | DC sweep and operating point | 24 s |
| comply | DC sweeps | 30 s |
| startup | 1.2 ms and 150 us transients | 22 s |
| loop | two AC sweeps | 20 s |
| noise | two .noise sweeps | 20 s |
| comparator | 8.2 us transient | 14 s |
| headroom | three operating points | 21 s |
| cal_cosim | 1 transient of 9 us with the RTL in d_cosim | 33 s |
| model | blocks, one trial, comparator, .noise and one calibration transient | 56 s |

The logic testbench and reset test (`make logic`) take 8 s from a clean build, most of it Verilator's build, and the flow (`make flow`) about 86 s on 2 cores. The whole CI job, with the unit characterisation, the array's drawing, extraction and sign-off, the 30-sample runs, the model, the flow and the four planted faults, took 16 minutes 2 seconds on 8 cores (doc/results.md, Section 8).

The cal transient at tt on Magic's flat extraction of the array (3,828 units) took 12 minutes 45 seconds in ngspice alone and gave the same error to five digits as the merged netlist, which took 10 seconds.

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
