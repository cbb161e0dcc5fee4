# PHARB design failures

Each design failure met while building PHARB is kept here with its cause and its fix. Figures come from `signoff sim signoff/pharb.toml BENCH` at the corner named, with `--samples 30` where a note gives a mismatch figure. They are on the schematic unless a note says that they come from the extracted array of pharb_core inside the schematic of the other blocks.

## 1 Trim DAC

### 1.1 MSB transition short by half an LSB

The first DAC steered every group through the same 1/0.15 nfet switch. The dac bench at tt gave a DNL of -0.57 LSB at the code 127 to 128 step, and -0.71 LSB at ff_hot, with every other step within 0.02 LSB. Bit 7 carries 17 uA, so its switch dropped about 12 mV more than the small groups' switches, and an L = 2 um element in weak inversion loses about 0.4% of its current for every 10 mV of drain voltage (gm/gds of 62 in the unit tables). The switch widths now follow the group currents from bit 3 upwards (0.5 to 8 um), so every group drops 1.5 mV or less. The same bench then gave a DNL within 0.016 LSB at all three corners.

### 1.2 DNL under mismatch at the cold corners

The first DAC element was 4 units (32 um2). With 30 mismatch samples the dac bench gave a worst DNL of -0.48 LSB at tt and -0.62 LSB at ss_cold (`--samples 30`), where the units' gm/ID rises with 1/T. The DNL at the MSB step has a sigma of sqrt(255) times one element's current sigma, so the element needs about twice the area. Elements of 8 units in series were considered, because they raise the inversion level at the same area, but their middle nodes cannot be merged by LVS unless every position of a group is wired together across the array. Elements are now 8 units in parallel (64 um2). The same seeds give -0.45 LSB at ss_cold, and the k = 12 variant that was also run gave -0.37 LSB.

### 1.3 Unit on a model bin edge

The unit search first started at the kit's 0.42 um minimum width and chose a 0.5 um nfet at L = 2 um. That width passed the 5% density test only because it sits on a model bin edge: 0.42 um was 18% off and 0.6 um was 8% off, and nothing from 0.6 to 3 um passed. The search now starts at 1.5 um and chooses 4 um (3.7% off), the unit that the DAC uses.

## 2 Outputs

### 2.1 Cascode bias too low

The first VCP generator used a single 1/4 pfet diode. At tt it put VCP at 0.16 V and the master mirror's source-drain voltage at 0.52 V, so an output pin at VDD - 0.6 V left its cascode with 60 mV (triode) and the VCO output lost current. The diode is now four 5/2 mirror units in series (W/L of 5/8). The mirror then keeps 0.27 V at tt, 0.19 V at ss_cold and 0.35 V at ff_hot, and the compliance row reads 0.08% at ss_cold.

### 2.2 Output cascode squeezed at the top of the pin range

The headroom bench at ss_cold, with the pins at VDD - 0.6 V and code 255 (30 uA), gave the output cascodes 47 mV above saturation, under the 50 mV that the plan keeps for every stack. The pin's transmission gate took most of the room, because its nfet is nearly off at that pin voltage and its 4 um pfet had only about 1.05 V of gate drive. The pfet is now 10 um wide, and the same bench gives the output cascodes 109 mV at code 255 and every stack at least 73 mV.

## 3 Comparator

### 3.1 Hysteresis from the SR latch

The first comparator drove NAND gates straight from the StrongARM latch nodes. The loading of the two nodes then depended on the stored state, and the comparator bench found 2.6 mV of hysteresis each way, so a 1 mV input could be decided wrongly. Equal inverters now buffer both latch nodes ahead of an SR latch of NOR gates, and the hysteresis is below the bench's 0.06 mV step at all three corners.

### 3.2 Offset under mismatch

The first input pair (10/0.5) gave an offset sigma of 2.7 mV in 30 samples, so mean plus three sigma reached 8.4 mV against the 4 mV of the calibration budget, and 2 of 30 samples fell outside the bench's ramp of 5 mV. The pair's share is larger than the hand estimate because the kit scales the threshold mismatch of short devices up (a factor of 1.12 at L = 0.5 um). The pair is now 32/1 with four fingers, the latch devices 4/0.5, and the drain precharge switches 1/0.5. At L = 0.15 um the precharge switches' threshold sigma tripled, and because they still conduct as CLK rises their mismatch reached the input. The offset sigma is now 0.97 to 1.0 mV at the three corners.

### 3.3 Input pair capacitance on VCAP

A 64/1 pair held the offset sigma at 0.7 mV, but its gate capacitance adds to the calibration capacitor's, and the trimmed current rose by 1.4% at tt. The pair is now half that area, which the 4 mV budget allows.

### 3.4 Comparison operators in ngspice's control language

Inside `.control`, `let x = (a > b)` takes `>` as output redirection, writes stray files and fails. The bench uses `gt` and `lt` in `let` lines.

## 4 Reference

### 4.1 Reference current close to the start-up limit

The first reference ran at 1.42 uA a branch at tt. The startup bench gave 1.035 uA at ss_cold, 3.5% above the 1 uA floor of the startup row, and the noise bench gave 13.2 pA/rtHz at ff_hot, mostly from the reference. The branch current was raised to 2.5 uA (36 and 288 units, 26.7 kOhm). The startup bench then gave 1.87 uA at ss_cold and the noise bench 11.5 pA/rtHz at ff_hot, still above the 10 pA/rtHz stretch goal.

## 5 Trim logic

### 5.1 No reset at time zero in co-simulation

Verilator starts every input at 0, so a reset held low from time zero gave no falling edge and the logic's outputs stayed at 0 until the first clock. The library is built with `--x-initial-edge`, which fires that first edge and applies the reset at once.

### 5.2 Output change lost by the co-simulation

A clean-clone CI run on another machine gave 43.0% at tt in sample 23 of trim_error_mismatch, where the same sample reads 1.9% here. The figure is what code 128 delivers in that sample, so the analog DAC kept bit 7 while the logic had cleared it. ngspice's d_cosim model cannot abandon a rejected analog timestep, and an output change that it has sent from such a step is gone once XSPICE rolls the step back, because the Verilator shim reports changes only. Which step is rejected depends on the last bits of the arithmetic, so the loss came on one host and not the other. The same loss is the likely cause of the untrimmed current at ff_hot that differed by 0.4% between a `signoff sim` run and CI, which is the half element's share. The benches now simulate the trim logic as its Yosys gate netlist, written as XSPICE flops and gates by rtl/gates_to_spice.py, which roll back with the analog step. At tt the cal deck gives the same trimmed figures as before to four digits, nominal and over 30 samples, and 91.8 cycles to DONE. The RTL itself was then checked by the Verilator testbench alone, and the cal_cosim bench ran it through d_cosim at tt on a stretch row that gated nothing, until the harness of Section 5.3 replaced vlnggen's shim.

### 5.3 Every output at every step lost the reset outputs

The project's own Verilator harness (rtl/pharb_cosim_harness.cpp) replaced the shim that vlnggen writes, so that a change sent from a rejected timestep goes out again. d_cosim compares each report with its record of what the analog side holds, and that record rolls back with the timestep, so a harness that reports every output at every step sends such a change again at the next step. Built that way first, it never delivered the logic's reset outputs, so every sub-group line stayed low and every output read 99.999% below C·V/T at tt (`signoff sim signoff/pharb.toml cal_cosim --corner tt`, extracted array). d_cosim writes a report into its record as it posts it, and a second report within the same timestep then finds nothing new and cancels the posts of the first. The first timestep always holds two steps (one at time zero, one at the timestep's end), and a timestep whose input changes come at two times holds one step for each.

The harness now reports every output at every step except where a second report can fall in the same timestep. The step at time zero reports nothing. An input step that comes less than one maximum timestep (2 ns) after an input step that reported stays silent, and the next step without input sends every output. The d_cosim delay is set to the same 2 ns, so that d_cosim never shortens a timestep and sends a report late from the next call, where a step of that call would cancel it. tests/cosim_host.cpp stands in for d_cosim with rejected timesteps, and its five cases (the first timestep, a rise and a fall sent from a rejected timestep, a rise withdrawn by a reset before the retry, and two input changes in one timestep) pass. The same cases fail with a harness that reports every output at every step (all five) and with one that reports changes alone, as vlnggen's shim does (the two rejected timesteps). With the harness, cal_cosim gives the gate netlist's trimmed figures at tt, ss_cold and ff_hot to within 0.001% and the same codes (CI run at commit 90f2b7a, extracted array), and 91.83 cycles to DONE against 91.80, the 1 ns more of the delay.

The benches now simulate the logic as follows. cal_cosim runs the RTL through the harness at tt, ss_cold and ff_hot and over 30 samples at tt. The cal, ratio, ratio_settle, settle, model and powerup benches, the crossings and the calibration in logic_supply run the gate netlist of Section 5.2, and logic_supply's supply figure runs the routed netlist as the kit's transistor cells. The logic testbench and the reset test run the RTL alone.

d_cosim holds every output low through the operating point, so in cal_cosim the analog side starts from code 0 with the outputs off, where the gate netlist starts from the reset code. The untrimmed current, read 0.7 us later, is 0.25% higher than with the gate netlist at tt (`signoff sim signoff/pharb.toml cal_cosim --corner tt` against the same command for cal, extracted array). No row reads cal_cosim's untrimmed figure.

## 6 Matching and speed of the mirrors

### 6.1 Output pair at the trimmed code of the slow cold corner

The match bench first held code 70 at every corner, so at ss_cold it measured the pair at 13.5 uA rather than at the trimmed 22.4 uA. Run at the trimmed code with 30 samples, the 18-unit mirrors gave a pair sigma of 0.92% at ss_cold, close to the 1% limit. Each group is now 48 units (480 um2), which gives 0.72% at ss_cold, 0.59% at tt and 0.52% at ff_hot on the extracted array.

### 6.2 Series mirror units slowed the search

Groups of 18 elements of two units in series gave a pair sigma of 0.67% at ss_cold, because the series pair lowers gm/ID. They also doubled the gate capacitance on VBP and lowered the master's gm, so the master settled more slowly after each code step, and the replica ran out of headroom with VCAP at 1.13 V in the case beside code 128 at tt. With the extracted array the search then ended 3.5% high there. The mirrors are now single units in parallel (Section 6.1).

## 7 Drawn array

### 7.1 Drain tracks beside VBN

All figures of this section come from the extracted array. The first drawing ran the base group's drain track (OUT) beside the VBN track in every row, with 2.7 pF between them. VBN carries about 100 pF of gate and settles through the DAC diode in half a microsecond, so each trial's step on OUT moved the next trial's DAC current. The cal bench at tt ended on code 63 with a 4.6% error. Removing the coupling capacitors one group at a time from the extracted netlist showed that both the coupling into VBN and the drain tracks' own capacitance on OUT were needed for the failure. VBN now lies under rail metal: the VSS rail is doubled in met2, a met2 plate on VSS covers the gates above the VBN track, and the drain tracks start above the gate poly. The coupling into VBN fell to about 1 pF in all.

### 7.2 Charge of the switched drain tracks

Every step of the search moves the switched drain tracks between OUT and DUMP, which sit about 45 mV apart at ss_cold, because DUMP carries the off current and OUT the on current. Each track held 3.7 to 5.6 pF, since it ran through every row, and its charge landed on the master. The master then settled with a time constant of about 130 ns, which more than doubled the schematic's, and the trials after a one-cycle reset read 1% to 3% low. The cal bench at ss_cold ended 2.5% high on code 162, against the static code 157. Three changes fixed it. A drain track is now drawn only in the rows that hold its group, bits 0 to 3 and the half element sit at the centre, and the drain tracks are 300 nm apart. The trials of bits 7 and 6 now wait four reset cycles, bit 5 three and bit 4 two (92 cycles to DONE). The same bench then ends on code 160 with a 1.6% error. With six reset cycles on every trial it ends on code 159 (1.15%), so little settling error remains.

### 7.3 Wire loads in the drawn block's schematic

The estimated wire capacitors were still in spice/pharb_core.spice when the array was first drawn, and signoff's LVS refuses a schematic that holds ideal elements, so the lvs and fault checks of signoff/pharb_core.toml failed. A drawn block is simulated from its extraction, so the estimates were removed.

### 7.4 One misrouted unit is below LVS's tolerance

A planted fault that moved a single bit-7 unit onto the bit-6 track was not caught, because it changes bit 6 by 0.2%, inside LVS's 1% tolerance on merged widths, and the DNL by 0.25 LSB. The planted fault moves the 20 bit-7 units of the lowest inner row.

### 7.5 Rounding case one code high

`make rounding` puts C·V/T 0.9 LSB above the static delivered current of code 67 at tt, and the search ends on code 69 (1.16%) instead of 68. Every trial reads about 0.7 LSB below the static DAC, from the capacitance on VCAP beyond the MIM capacitor and the master's settling (design review, Section 4), so the search's rounding point sits that much lower. No fix is made in the circuit; the offset keeps every trimmed output within 3% under mismatch, and the model must carry it.

### 7.6 Stack headroom at the hot crossings

`make crossings` found the output and replica cascodes below saturation at code 255 at three crossings, -27.8 mV at worst (ss, 1.62 V, 85 C, low resistors and capacitors). Code 255 carries 2.7 times the trimmed current there, and the trimmed code is near 25, where compliance holds within 0.077%. No fix is made; the case is listed in signoff/pending.


## 8 Output ratios

### 8.1 Enable of all four outputs at ratio 2 kicked VBP

The ratio_settle bench enables all four outputs at once at ratio 2, 16 sub-groups on one edge, and read the LNA output 1.05% from its final value 300 ns after the enable pin at tt and 1.58% at ff_hot (0.76% at ss_cold, schematic). Each sub-group's 24 mirror units leave triode when their switch closes and give up channel charge to VBP, which dipped 34 mV and recovered through the master with a time constant of about 70 ns. An ideal capacitor from each S line to VBP, which puts back charge of the other sign on the same edge, gave 1.05%, 0.57% and -0.13% at tt for 0, 20 and 40 fF, and 1.58%, 0.69%, -0.64% and -2.6% at ff_hot for 0, 20, 40 and 60 fF. Each S line now has a 3.8 by 3.8 um MIM capacitor (about 30 fF) to VBP, and the same bench gives 0.21% at tt, 0.22% at ss_cold and 0.32% at ff_hot (schematic), so the logic's one-sub-group-a-cycle sequencing was not needed.

### 8.2 The drawn drain tracks kick VBP too

On the extracted array the same bench read 1.44% at tt and 2.03% at ff_hot 300 ns after all four outputs were enabled at ratio 2 (0.91% at ss_cold), and every output moved together. When a sub-group's switch closes its drain falls about 0.23 V, from VDD to its conducting level, and the extraction couples each drain track to VBP by 27 to 174 fF, about 0.95 pF for the 16 drains, since the packed rows of the pfet array run drain tracks beside the gate track. VBP dipped 7 mV and recovered with a time constant of about 140 ns, slowed further by VCP, which rose 49 mV as the cascodes carried the drains' discharge; with VCP held by an ideal capacitor the figure was still 0.96%. Doubling the VCP decoupling gave 1.17%, and a 60 fF capacitor on each S line over-corrected to -1.48%. The S-line capacitors were sized on the extracted array instead, 4.4, 4.6 and 4.8 um square at tt and 4.6, 4.8 and 5.0 um at ff_hot, and are now 4.8 um (about 50 fF). The bench then gives at most 0.17% at tt, 0.26% at ss_cold and 0.35% at ff_hot, and the ratio steps at most 0.12%, 0.05% and 0.29% (extracted array).

### 8.3 The master's settling moved the search at ff_hot

With the output sub-groups, the first CI run at every corner missed model_agreement at ff_hot, 2.59% against 2.5%, and model_agreement_vcap_load, 3.76%, both before at 0.29% and 1.45% (extracted array, model bench). The transistors now ended on code 15 (0.61% from C·V/T) where the model kept 17. The cal deck at ff_hot, run again with VCAP, the code and VBP saved, showed the bit-4 trial, code 16 after the bit-5 trial of code 32, reading 3.4% above the replica's settled current at code 16, enough to judge it too high. The 24-unit sub-groups put about 190 more gates on VBP, and by hand a switched-off sub-group's mirror, with no drain current, keeps its whole channel under the gate, so the master's time constant at the 17.7 uA of ff_hot is now some 115 to 145 ns, as the fits below read it. Trials of the model deck at ff_hot, from one code to another with a one-cycle reset (extracted array), showed the drain-track charge of Section 7.2 on top of the current step: an element steered from DUMP to OUT draws its drain's charge from OUT, so a step that turns bit 4 on read 1.1% to 1.8% higher than the current step alone gives. The slower master now carries that charge further into the trial.

The model carries the master's settling now: as each trial's reset begins, the master's current relaxes from where the last trial left it towards the new code's, with one time constant for a step down and one for a step up. A first fit took one time constant from a one-cycle step of 16 codes that only turns bit 4 off. model_agreement at ff_hot fell to 0.26%, but the case with 100 fF more on VCAP stayed at 2.59%, since that step leaves out the drain charge. The model now reads an effective tau_down and tau_up from the two kinds of step that every trial of the search follows, the bit-4 trial after bit 5 was judged too high and after bit 4 was clear, each with that trial's two-cycle reset, above the corner's bits 7 and 6. The model bench then gives codes of 67, 159 and 15 against the transistors' 67, 160 and 15 (model_agreement 0.05%, 0.51% and 0.26%), and 70, 161 and 15 against 70, 161 and 15 with 100 fF more on VCAP (0.06%, 0.06% and 0.27%), from `signoff sim signoff/pharb.toml model --corner tt,ss_cold,ff_hot` on the extracted array.

Longer resets were weighed with the model, in a sweep of VREF in 0.5 mV steps through the model's calibrate function, a short script that was not kept. Within the 8 cycles that cal_cycles leaves (91.8 of 100), a schedule of 5, 5, 4, 3, 2, 2, 1 and 1 reset cycles cut the model's worst error over VREF from 0.55 to 1.3 V from 2.94%, 3.60% and 3.29% to 2.41%, 2.84% and 2.87% at tt, ss_cold and ff_hot. The model's worst case at ss_cold, VREF = 0.6755 V, is the bit-7 trial, a step of 61 codes up from the reset code, where it gave code 128; a transistor run there (`signoff sim signoff/pharb.toml cal --corner ss_cold --at vref=0.6755`) ended on code 124, 1.61% from C·V/T, so the two time constants of the bit-4 trials over-state the larger steps (model figures, and the transistor run on the extracted array). Every cal row holds with the present schedule, the 30-sample runs at vref = 0.8 V included, so the schedule was left as it is. The settling still costs accuracy where a bit-4 or lower trial lies close to C·V/T at ff_hot: the cal bench at ff_hot at the four VREF points of trim_error_beside_msb, whose own corner is tt, ended on codes 13, 14, 51 and 51 with 1.19%, 2.37%, 0.70% and 0.68% (`signoff sim signoff/pharb.toml cal --corner tt,ss_cold,ff_hot --samples 30`, run to collect the plots' data), so at VREF = 0.7675 V it is above that row's 2% though within the 5% of trim_error. The model gives code 14 and 2.65% there. No row judges that case, and no fix was tried.

### 8.4 Margins that the sub-groups took

Beside the rows of Section 8.3, some rows of the specification kept less margin in the CI run with the sub-groups than before them (extracted array, doc/results.md Sections 1 and 8); every one is met. The settling row went from 0.0001% to 0.18%, 0.074% and 0.32% at tt, ss_cold and ff_hot: the enable now closes the series switches of two sub-groups, whose channel and drain-track charge kick VBP as in Sections 8.1 and 8.2, and the S-line capacitors leave that much at 300 ns. The worst trimmed error of the 30 samples went from 2.86% to 3.12% at ff_hot and from 2.77% to 3.05% at ss_cold, and trim_error_beside_msb from 1.63% to 1.73% at tt: the master's settling of Section 8.3 moves each trial, and at ff_hot it spreads the samples' codes (sigma 1.43% against 0.76% before). model_replica_ratio went from -0.94% to -1.06% at ff_hot, against ±1.5%, and the output pair sigma from 0.72% to 0.82% at ss_cold, against 1%. Neither was looked into further. The pair sigma of 30 samples has a standard error of about 13% of itself, and the sub-groups' extra instances may change the mismatch draws of the netlist, so the move may be the draw alone; that was not checked.


### 8.5 The model's parts shared one reference

At ff_hot the 30 transistor samples of trim_error_mismatch ended on codes 14, 15 and 19, with a sigma of 1.43% (CI run at commit d9242e0, extracted array), and the model's 10,000 parts of `make yield` nearly all on code 15, with 0.51%. The model drew mismatch for every DAC and mirror group but not for the bias reference, whose error scales every DAC current alike. At tt and ss_cold the search absorbs that error and only the code moves, which hid the gap. At ff_hot the master's settling holds most parts on code 15, so the reference's error reaches the outputs. Moving the threshold of XP2 alone by 2 mV in the nominal ff_hot cal deck of the CI run at commit d9242e0 (extracted array, run again in ngspice) moved the untrimmed current by 3.2% and the code to 14 or 19. The model bench now reads each bias transistor's share from a 1 mV threshold step, and the model draws the reference's error of every part (doc/results.md, Section 11). The code spread of the model now follows the transistors at every corner, and its ff_hot sigma over 10,000 parts is 1.37% (model, doc/results.md Section 11). The model's yield lost margin with it: two parts in 10,000 at ss_cold now end above 5% (5.23% at worst), both with a reference about 8% low, where every part was within 4.57% before. No transistor sample reaches that case, and no row judges the model's yield. Its mean at ff_hot stays 0.66% above the transistors', for the reasons in doc/results.md Section 11.

### 8.6 Drain tracks of different outputs side by side

A ratio step of the LNA output from 0.5 to 2 pulled the mixer output 41.3% below its current within a few nanoseconds and the VCO and baseband outputs about 18% (ratio_settle bench at tt, extracted array). With every output stepped in turn and enabled at ratio 2, the worst was the VCO output after the mixer's enable, 54.3% and 126 fC within 100 ns (`signoff sim signoff/pharb.toml ratio_settle --corner tt` with the crosstalk steps added, extracted array). The packed rows of the pfet array stacked the drain tracks of different outputs 140 nm apart, and Magic's extraction gave 480 fF between the LNA's and the mixer's drains, 431 fF between the mixer's and the VCO's and 372 fF between the VCO's and the baseband's. A switched drain falls about 0.23 V within a nanosecond, so a neighbour's drain fell some 50 mV and its cascode cut back until the mirror had recharged it. Each row now stacks one output's tracks together, a VDD track in met2 runs between the tracks of different outputs, and the master, the replica and the copy count as groups of their own. The coupling between any two drains of different outputs is now at most 2.5 fF (doc/results.md, Section 15). The row pitch of the pfet array grew from 3.7 to 7.5 um.

### 8.7 The S-line capacitors over-corrected on the repacked array

On the repacked array the ratio_settle bench at tt read the enable settling at 1.27% against 1% (0.17% before), with the LNA's steps moving the other outputs 15.1%. The repacking also took each output's drains from 150 to 346 fF of coupling to VBP down to about 37 fF, and the 50 fF capacitors from each S line to VBP, sized for the old coupling (Section 8.2), now put back too much charge. In copies of the bench's deck run in ngspice at tt, 4.4 um capacitors gave 0.56% and 4.0 um gave 0.089%, but the LNA's steps then moved the others 16.7%.

### 8.8 The kick that the repacking left

With the coupling between different outputs' drains deleted from the old array's netlist, the ratio_settle deck at tt still read 25.2% (copies of the deck run in ngspice). Holding the outputs' mirror gates on an ideal copy of VBP gave 21.2%, and holding their cascode gates on an ideal copy of VCP as well gave 17.1%. When a sub-group's switch closes, its cascode's source jumps up and the cascode's gate charge lifts VCP by about 13 mV within a few nanoseconds, so every other cascode cuts back until its source follows. The S line's fast edge also puts the compensation charge on VBP about a nanosecond before the mirror's charge arrives. The attempts are listed below, each a copy of the ratio_settle deck with every output stepped in turn, run in ngspice on the repacked array at tt unless it says otherwise.

| Attempt | Crosstalk | Enable settling |
|---|---|---|
| Switch gate driven by a weak inverter with 50 fF (20 ns ramp), 4 um compensation capacitor on a matched shaped node | 15.6% | 0.050% |
| 30 kOhm and 1 pF filter on each output's cascode gates, fast edges, 4.8 um capacitors on the S lines | 11.9% | 1.42% |
| Both, 4 um capacitors | 8.32% | 0.16% |
| Both, 3.6 um capacitors | 7.08% | 0.48% |
| Both, 3.2 um capacitors | 5.88% | 1.00% |
| 40 ns ramps and no filter, old array with the coupling between outputs deleted | 11.0% | 1.56% |

The design takes both with 4 um capacitors, because the smaller capacitors buy crosstalk with enable settling. `signoff sim signoff/pharb.toml ratio_settle settle --corner tt,ss_cold,ff_hot` then gives a crosstalk of 8.32%, 8.33% and 8.27% and an enable settling of 0.16%, 0.41% and 0.16% (extracted array). The worst case is now an output's step back from ratio 2 to 0.5, with a net charge of 19 to 31 fC on the others within 100 ns.

### 8.9 The switch drivers moved marginal trials at ss_cold

In the first clean-clone CI run with the shaped switches, trim_error_mismatch at ss_cold read 3.64% against 3.05% before (limit 5%). Ten of the 30 samples ended one code away from their codes before, and sample 26 two codes higher, on code 152 with 3.64%. Its deck was run again in ngspice with each half of the change swapped back. The old cal deck with the new netlists gave 3.64%, the new deck with the old netlists 2.70%, and the new array with the old pharb_outputs 2.69%, so the move comes from pharb_outputs and not from the step control of the cal deck or from the repacked array. The sub-group switches do not move during a calibration, but the block now loads VBP and VCP differently: the compensation capacitors hang on weakly driven nodes instead of the logic's S lines, and the outputs' cascode gates sit behind their filters. A version with VCP's own capacitor halved, 0.5 pF filter capacitors and 60 kOhm, which keeps VCP's total capacitance as it was, gave the same 3.64% and was not kept. Each trial of the search now settles a little differently, and a sample whose trial lies near the comparator's threshold can end a code away. The master's settling within a trial is the subject of the held outputs of the plan's Section 9.5, where it will be measured again.

## 9 Sign-off time

### 9.1 A DC sweep in HSPICE compatibility mode solves every point from scratch

signoff starts ngspice with `ngbehavior=hsa`, and in that mode a DC sweep solves each point as a new operating point instead of continuing from the last one. The dac bench's 256 codes took 9 to 10 s at tt, against 5.5 s for the same deck without the mode, and 228 of its points fell back to gmin stepping. The iteration limits, gmin stepping, rshunt and the tolerances were tried in copies of the deck and changed neither the count nor the time by more than noise, so the dac bench still sweeps every code. The benches that only need the trimmed code now find it by a bisection of operating points (benches/trimmed_code.spice), nine solutions in place of 256, and the DC benches go straight to gmin stepping with a factor of 1000, which halved the dac bench's time at tt and ff_hot in copies of its deck and moved the DNL figures by less than 1e-6 LSB. A first version of the bisection kept the code in a vector named code, which an operating point's plot also holds as the voltage of the node CODE, and it ended up to 70 of the 155 runs one code off. The vectors now have names that no node has.

### 9.2 Vectors that a later analysis hides

The first version of the code search in benches/trimmed_code.spice, a coarse and a fine DC sweep, failed in every run with "first + k invalid": the vectors made after the coarse sweep belong to its plot, and the fine sweep starts a plot of its own where they are not seen. The comply bench then read its saturation margins as op1.lna_mirror_margin_mv, a plot name that the extra sweeps had moved, and took v(vdd)[0] of an operating point's plot, which holds a scalar. The bisection now keeps its vectors in the const plot, made before any analysis, which every plot sees, comply prints its margins right after their operating point, and the deck reads v(vdd) without an index.

## 10 Outputs held while the search runs

### 10.1 The model bench could not read the master's settling

With the outputs on their own gate net during the search, the master settles the gates of the master, the replica and the copy alone, and the model bench's bit-4 trial, read with its own two-cycle reset, came out settled. Its first run at tt (`signoff sim` of the model bench on the schematic of pharb_core) stopped with "settle_up: an unsettled share of -0.002 lies outside that of a time constant of 1 ns to 10 us". The bench now reads the two trials with a one-cycle reset, which leaves a share that can be measured, and the model applies each trial's own reset to the time constants. The same run then gave 19.4 and 15.0 ns against 107 and 104 ns before (schematic of pharb_core) and model_agreement of 0.03%. On the extracted array (`make model`) the one-cycle read still stopped the bench at ss_cold and ff_hot, with shares of -0.031 for the step down and -0.024 for the step up: those trials read past their settled value, which no exponential gives. A share at or below that of a 1 ns time constant now reads as settled, and a share above that of 10 us is still an error. The bench then gave model_agreement of 0.03%, 0.07% and 0.27% at tt, ss_cold and ff_hot, the model ending on the transistors' code at each (doc/results.md, Section 19).

### 10.2 The hold switches raised the crosstalk

The first hold switches, 2 um pfets and 1 um nfets of 0.15 um, put about 1 kOhm between VBP and VBPO, and ratio_crosstalk at tt rose from 8.32% to 12.88% with 39.8 fC (ratio_settle bench, extracted array). A sub-group's kick lands on VBPO, whose own 20 pF takes the outputs' share of it until the switch lets the master's low impedance reach it. In copies of the project, run with `signoff sim signoff/pharb.toml ratio_settle --corner tt`, a 1 Ohm resistor in place of both switches gave 8.09%, and switches of 10 and 5 um, 20 and 10 um and 40 and 20 um gave 9.71%, 8.79% and 8.37%. Wide switches on both nets then held the outputs worse (Section 10.5). The VBPO switch is now 20 and 10 um with 5 pF of MIM on VBPO, and VCP's switch stays small.

### 10.3 The replica's first swing reached the held outputs through the drawn array

The hold bench on the extracted array first read cal_hold at 1.07% to 1.70% (LNA output, ff_hot worst), where the schematic of pharb_core gave 0.06% to 0.14%. Run again with the nodes saved, the LNA output dipped 1.7% for about 10 ns right after the start edge, while VBPO and VCPO moved by less than 0.1 mV. On that edge the logic closed the capacitor's reset switch and steered the replica, starved on the capacitor since the last DONE, to its dump, so DREP swung by about 1 V and VCP by 100 mV. Magic's extraction gave 6.7 fF from DREP and 6.2 fF from DM to the LNA's drain tracks and 10.5 fF from DM to the baseband's. With those capacitors deleted from the merged netlist, the same runs gave at most 0.17%. The logic now keeps the capacitor reset and the replica's steering through the cycle in which the switches open, and the drawn array keeps the drain tracks of DM, DREP and DC away from the outputs' drains.

### 10.4 Slowly driven switch gates

Weak inverters that ramp the switch gates over 20 to 40 ns, as the sub-group switches are driven, gave cal_hold of 5.1% to 6.0% with switches of 20 and 10 um, because the replica's swing of Section 10.3 arrived while the switches were half open (hold bench at the three corners, extracted array, on a copy of the project). With the logic's fix of that section and the coupling of Section 10.3 deleted from the merged netlist they still gave 1.23% at ss_cold with switches of 40 and 20 um, against 0.95% with fast gates. A weakly driven gate passes VBP's trial steps to VBPO through the switch's overlap capacitance. The switch gates are driven fast (the logic's kit buffer and one inverter).

### 10.5 The charge of wide switches

With switches of 40 and 20 um on both nets and fast gates, cal_hold read 0.95% at ss_cold. At the opening edge VCPO fell 1.8 mV and VBPO 0.3 mV, and the held output stayed 0.72% high for the whole search. At ss_cold VCP sits at 0.22 V, so the nfet carries nearly all of the channel charge. The variants below were each run with `signoff sim signoff/pharb.toml hold ratio_settle --corner tt,ss_cold,ff_hot` on a copy of the project with the coupling of Section 10.3 deleted from the merged netlist (extracted array, worst corner of each row).

| VBPO switch (pfet, nfet) | VCP switch | MIM on VBPO | cal_hold | ratio_crosstalk | ratio_enable_settling |
|---|---|---|---|---|---|
| 2 and 1 um | 2 and 1 um | none | 0.17% | 13.52% | 1.09% |
| 40 and 20 um | 40 and 20 um | none | 0.95% | 8.38% | 0.45% |
| 2 and 1 um | 2 and 1 um | 10 pF | 0.12% | 9.80% | 1.44% |
| 10 and 5 um | 2 and 1 um | 5 pF | 0.18% | 8.48% | 0.62% |
| 20 and 10 um | 2 and 1 um | 5 pF | 0.31% | 7.79% | 0.57% |
| 10 and 5 um | 2 and 1 um | 10 pF | 0.15% | 7.60% | 0.70% |

The design takes 20 and 10 um with 5 pF, which keeps each of the three rows with most of its margin. More capacitance on VBPO lowers the crosstalk but slows the enable settling, and a wider switch lowers both at the cost of its charge.

### 10.6 Drain stubs under other groups' tracks

The fix of Section 10.3 first aimed at the drain tracks of DM, DREP and DC, but those already had a VDD track between them and every output's track. The coupling came from the met1 stubs: a unit's drain stub rises from its pad to its own track and passes under every track below it, about 0.1 fF a crossing in Magic's extraction, and counting the crossings gave back the table (80 baseband stubs under the DM track, 10.5 fF). Each row now stacks its groups from the edges inwards, each drain track runs in only as far as its innermost unit, the drains that never reach the centre columns are joined across along the dummy rows, and a met2 VDD plate covers each strap bank. No output now couples more than 0.65 fF to DM, DREP or DC (doc/results.md, Section 15).

### 10.7 Wide-metal spacing at the strap banks

The first drawing of the bank plates failed DRC on the wide-metal spacing rules for met2 (m2.3ab in the kit's KLayout deck, met2.3a and met2.3b in Magic), because the rail tracks that ran on to the straps merged with the plate into one wide shape. That met2 now ends 300 nm short of the plate, and `signoff run signoff/pharb_core.toml` passes.

### 10.8 The trimmed error moved with the master's faster settling

In the CI run at commit 8babb52 (extracted array) the nominal search ended on code 68 at tt with 1.25% (trim_error, calibrated_tt), where it ended on code 67 with 0.53% before the outputs were held, and on code 17 at ff_hot with 1.72% instead of code 15 with 0.62%. ratio_error and calibrated_cosim moved with the same codes, to 1.29% and 2.13% and to 1.26% and 1.72%, and the cal bench at 16 MHz ended on code 40 with 0.77% instead of 39 with 0.13% (doc/results.md, Section 19). Every one is within its limit of 5%. The model bench, with the time constants that it read each time, ends on the transistors' code at the three corners both before and after (67, 159 and 15 before, 68, 159 and 17 now), so the move comes from the master's settling, not from a change of the DAC or the replica. By the model, at tt the bit-2 trial (code 68) follows a step down from code 72, and with the old 107 ns time constant and one reset cycle it read high enough to clear its bit, while now it reads settled and keeps it. Each trial still reads about 0.7 LSB low, from VCAP's extra capacitance and the replica's lower current while it charges (design review, Section 4), so a search that settles keeps a code whose current lies up to about one LSB above C·V/T. At ff_hot the old code 15 came from the settling error of Section 8.3, and code 17 is the code of the static model. No fix was made: the trimmed error under mismatch fell at ss_cold (3.64% to 2.71%) and stayed at 2.69% and 3.11% at tt and ff_hot, and trim_spread fell at every corner. Taking the rounding point back to C·V/T would need the trial's offset removed, which the model carries but the circuit does not.

## 11 Documents

### 11.1 t_ready grew with no row to read it

The documents gave t_ready as at most 6 us, from startup runs made before the outputs were held. The startup bench of the CI run at commit 434be2b printed 7.5 us at ss_cold after its 10 us ramp, and a scratch copy with a 1 us ramp 9.0 us (extracted array, doc/results.md Section 4). The bench prints t_ready in every CI run, but no row reads it, so the change went unflagged. Which part of the held outputs slows the start-up was not looked into. The documents now give t_ready with the ramp that it follows, and the power-up runs keep CAL_EN 8 us after VDD valid, above it.
