# PHARB

PHARB is a self-calibrating bias-current IP for a SKY130 low-power radio transceiver. At power-up it trims its reference until a replica current charges an on-chip MIM capacitor to the comparison voltage VREF in eight cycles of the 20 MHz crystal clock. It then sources four cascoded 20 uA currents (LNA, mixer, VCO buffer and baseband), each set to C·VREF/T, where C is the MIM capacitance and T = 8/fclk = 400 ns. The outputs therefore follow the MIM capacitance that the baseband filters use.

Every mirror and DAC device is an integer number of one length-specific unit transistor. The units come from a characterisation of the kit's models over width and finger count (units/), following the unit-transistor method of J. Ou and P. M. Ferreira, "Implications of Small Geometry Effects on gm/ID Based Design Methodology for Analog Circuits", IEEE Transactions on Circuits and Systems II, 2018, Section III-C.

## 1 Block diagram

The circuit is hand-written SPICE on the sky130A kit, with one block a file under spice/. The trim logic is SystemVerilog, simulated inside ngspice through d_cosim and Verilator.

```
 VDD ──┬──────────────┬────────────────────────────────┬─────────────────┐
    ┌──┴────┐     ┌───┴─────────────┐ OUT  ┌───────────┴──────────┐ VBP  │
    │ bias  │ VBN │ trim DAC        │─────>│ master pfet diode,   │────┐ │
    │ β-mul │────>│ 68 base + 8 bits│      │ VCP from a trimmed   │    │ │
    │ + SU  │     │ + half LSB      │      │ copy (pharb_outputs) │    │ │
    └───────┘     └───────▲─────────┘      └──────────────────────┘    │ │
       pharb_bias   code  │ half             ┌──────────────────────┐  │ │
                  ┌───────┴──────────┐       │ 4 cascoded outputs   │<─┤ │
                  │ pharb_trim (SV)  │<─ cmp │ with enables         │─> I_LNA I_MIX I_VCO I_BB
                  │ CLK CAL_EN DONE  │       └──────────────────────┘  │
                  └──┬─────────┬─────┘  ┌────────────┐  ┌───────────┐  │
                     │ strobe  │ rst    │ StrongARM  │<─│ replica,  │<─┘
                     └────────>│───────>│ comparator │  │ 10 pF MIM │<── VREF
                                        └────────────┘  └───────────┘
```

The blocks are listed below.

| Block | File | Function |
|---|---|---|
| pharb_bias | spice/pharb_bias.spice | weak-inversion beta multiplier on res_high_po (K = 8), start-up branch, 10 uA feed of the DAC diode |
| pharb_core | spice/pharb_core.spice | matched unit array: DAC diode, 68 base elements, 8 binary groups, half-LSB element, pfet master, outputs, replica and copy |
| pharb_dac_switch | spice/pharb_dac_switch.spice | steering pairs to OUT or to a dump held near OUT |
| pharb_outputs | spice/pharb_outputs.spice | wide-swing master, VCP generator fed by the trimmed copy, cascodes, output and replica steering |
| pharb_replica | spice/pharb_replica.spice | 10 pF calibration MIM, equal VREF hold MIM, reset switch |
| pharb_comparator | spice/pharb_comparator.spice | StrongARM latch with low-VT cross-coupled pair and SR latch |
| pharb_trim | rtl/pharb_trim.sv | successive-approximation search, sequencing, code hold |

spice/pharb_analog.spice wires the analog blocks together, spice/pharb_trim_io.spice holds the logic's bridges and kit buffers, and spice/pharb_top.spice joins the two.

## 2 Operation

After CAL_EN is synchronised (two cycles) the search tries bits 7 to 0, ten cycles a trial: one reset cycle, eight charge cycles and one compare cycle, in which the comparator is strobed at the falling clock edge. A decision that VCAP is above VREF clears the bit. The half-LSB element is off during the trials and is switched on when DONE rises, so the search keeps the largest code whose trial current does not exceed C·V/T and then delivers half a step more. DONE rises 83 cycles after CAL_EN. The replica is then left on the capacitor with the reset switch open, so it charges the capacitor towards VDD and draws no more supply current. Before calibration the code is the typical corner's code, 70. CAL_EN must come at least t_ready after VDD is valid, which is 2 us at the slow cold corner (doc/results.md).

## 3 Results

The figures below come from `signoff run signoff/pharb.toml` on the schematic (no layout is drawn yet), in the run recorded in doc/results.md. Each row is judged at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low), unless the row names fewer corners.

The main figures are listed below. doc/results.md has every row, and doc/design_review.rst the block figures that the design review asks for.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output error from C·V/T after trim, worst output | at most 5% | 0.87% | 0.61% | 0.82% |
| Clock cycles from CAL_EN to DONE | at most 100 | 82.8 | 82.8 | 82.8 |
| Output error at the reset code (untrimmed) | reported | 0.89% | 39.1% | 60.5% |
| MIM capacitance of the calibration capacitor | reported | 10.00 pF | 11.21 pF | 8.85 pF |
| Supply current less the outputs, after calibration | at most 120 uA | 67.3 uA | | |
| Settling 300 ns after output enable | at most 1% | 0.0001% | 0.0000% | 0.0001% |
| Output pair mismatch, sigma of 30 samples | at most 1% | 0.80% | | |
| Compliance, 0.2 V to VDD - 0.6 V | at most 2% | | 0.072% | |
| DAC DNL, nominal | within ±0.7 LSB | 0.016 LSB | 0.016 LSB | 0.017 LSB |
| DAC DNL, worst of 30 mismatch samples | within ±0.7 LSB | -0.48 LSB | | |
| DAC step at the trimmed code | at most 1.5% | 0.72% | 0.43% | 1.15% |
| DAC span left at -40 and 85 C, worse end | at least 0 | 51 LSB | 92 LSB | 17.5 LSB |
| Reference current after a 1 ms ramp | at least 1 uA | 2.58 uA | 1.87 uA | 3.48 uA |
| Reference loop gain, peak | at most -3 dB | -9.3 dB | -8.8 dB | -9.6 dB |
| Output noise at 1 MHz (stretch, .noise estimate) | at most 10 pA/rtHz | 8.7 | 6.5 | 11.2, missed |
| Model agreement, logic bench, reset test, flow | | not built | | |

The stretch noise goal is missed at ff_hot, where the reference's own noise dominates.

## 4 Set-up and use

Two commands set up and run everything on a machine with the tools of Section 5:

    make cal     # builds the trim logic library and runs the calibration benches at their corners
    make test    # installs the Python test packages and runs the tests

`make build` rebuilds the co-simulation library and the unit tables from source, `make signoff` runs the whole sign-off, and `make rounding` runs the rounding case of the design review. `bash .ci/run` is the CI job: it installs its packages, builds from source, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## 5 Tools

PHARB needs the sky130A kit under $PDK_ROOT, ngspice 45 with d_cosim, Verilator, GNU make, g++ and Python 3.11 with numpy and pytest. Sign-off uses `signoff`, the project's sign-off command, which is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## 6 Simulation time

Each bench was timed at tt on one ngspice thread with `signoff sim signoff/pharb.toml BENCH --corner tt --samples 0 -j 1`, on the schematic. The times include the tool's own set-up.

The times are listed below.

| Bench | Runs at tt | Time |
|---|---|---|
| cal | 1 transient of 7.6 us with the logic | 16 s (ngspice alone) |
| dac | 256-point DC sweep | 5 s (ngspice alone) |
| settle | DC sweep and 2 us transient | 12 s |
| match | operating point (a sample) | 2 s |
| comply | DC sweeps | 7 s |
| startup | 1.2 ms and 150 us transients | 7 s |
| loop | two AC sweeps | 2 s |
| noise | two .noise sweeps | 2 s |
| comparator | 8.2 us transient | 24 s |
| headroom | three operating points | 2 s |

The whole CI job, with the unit characterisation, the 30-sample runs and the planted fault, took 1 minute 49 seconds on 8 cores.

## 7 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | block subcircuits and the top levels |
| rtl/ | trim logic and its d_cosim build |
| benches/ | ngspice benches, one a figure group |
| units/ | unit characteriser and its generated tables |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit-characteriser tests, their cases and the planted faults |
| doc/ | design review, design failures and recorded runs |
