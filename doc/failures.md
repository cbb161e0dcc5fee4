# PHARB design failures

Each design failure met while building PHARB is kept here with its cause and its fix. Figures come from the schematic, run with `signoff sim signoff/pharb.toml BENCH` at the corner named.

## 1 Trim DAC

### 1.1 MSB transition short by half an LSB

The first DAC steered every group through the same 1/0.15 nfet switch. The dac bench at tt gave a DNL of -0.57 LSB at the code 127 to 128 step, and -0.71 LSB at ff_hot, with every other step within 0.02 LSB. Bit 7 carries 17 uA, so its switch dropped about 12 mV more than the small groups' switches, and an L = 2 um element in weak inversion loses about 0.4% of its current for every 10 mV of drain voltage (gm/gds of 62 in the unit tables). The switch widths now follow the group currents from bit 3 upwards (0.5 to 8 um), so every group drops 1.5 mV or less. The same bench then gave a DNL within 0.016 LSB at all three corners.

### 1.2 Unit on a model bin edge

The unit search first started at the kit's 0.42 um minimum width and chose a 0.5 um nfet at L = 2 um. That width passed the 5% density test only because it sits on a model bin edge: 0.42 um was 18% off and 0.6 um was 8% off, and nothing from 0.6 to 3 um passed. The search now starts at 1.5 um and chooses 4 um (3.7% off), the unit that the DAC uses.

## 2 Outputs

### 2.1 Cascode bias too low

The first VCP generator used a single 1/4 pfet diode. At tt it put VCP at 0.16 V and the master mirror's source-drain voltage at 0.52 V, so an output pin at VDD - 0.6 V left its cascode with 60 mV (triode) and the VCO output lost current. The diode is now four 5/2 mirror units in series (W/L of 5/8). The mirror then keeps 0.27 V at tt, 0.19 V at ss_cold and 0.35 V at ff_hot, and the compliance row reads 0.08% at ss_cold.

### 2.2 Output cascode squeezed at the top of the pin range

The headroom bench at ss_cold, with the pins at VDD - 0.6 V and code 255 (30 uA), gave the output cascodes 47 mV above saturation, under the 50 mV that the plan keeps for every stack. The pin's transmission gate took most of the room, because its nfet is nearly off at that pin voltage and its 4 um pfet had only about 1.05 V of gate drive. The pfet is now 10 um wide, and the same bench gives the output cascodes 109 mV at code 255 and every stack at least 73 mV.

## 3 Comparator

### 3.1 Hysteresis from the SR latch

The first comparator drove NAND gates straight from the StrongARM latch nodes. The loading of the two nodes then depended on the stored state, and the comparator bench found 2.6 mV of hysteresis each way, so a 1 mV input could be decided wrongly. Equal inverters now buffer both latch nodes ahead of an SR latch of NOR gates, and the hysteresis is below the bench's 0.06 mV step at all three corners.

## 4 Reference

### 4.1 Reference current close to the start-up limit

The first reference ran at 1.42 uA a branch at tt. The startup bench gave 1.035 uA at ss_cold, 3.5% above the 1 uA floor of the startup row, and the noise bench gave 13.2 pA/rtHz at ff_hot, mostly from the reference. The branch current was raised to 2.5 uA (36 and 288 units, 26.7 kOhm). The startup bench then gave 1.87 uA at ss_cold and the noise bench 11.5 pA/rtHz at ff_hot, still above the 10 pA/rtHz stretch goal.

## 5 Trim logic

### 5.1 No reset at time zero in co-simulation

Verilator starts every input at 0, so a reset held low from time zero gave no falling edge and the logic's outputs stayed at 0 until the first clock. The library is built with `--x-initial-edge`, which fires that first edge and applies the reset at once.
