=======================
PHARB design review
=======================

Two reviews of the plan found the cases below by reading the specification, the locked limits and the plan, with no simulation. Each case below gives its failing case, its severity, the fix now in the design or the reason for none, the test or run that covers it and its result now. Figures are from the schematic. Each names the ``signoff sim`` or ``signoff run`` call that made it, at the corner given.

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
     - ``dac`` bench, row dac_span at -40 and 85 C at every corner.
     - Met. The nearer end of the code range is at least 17.5 LSB away (ff_hot at 85 C), ``signoff sim signoff/pharb.toml dac``.
   * - R2
     - Calibration enabled before VBN settles ends near code 255.
     - High
     - 10 uA DAC diode branch. CAL_EN must follow VDD valid by at least t_ready.
     - ``startup`` bench prints t_ready after a 10 us ramp. ``make powerup`` calibrates right after a 10 us ramp at ss_cold and ff_hot, with CAL_EN 3 us after VDD valid.
     - t_ready is 1.0 us at tt, 2.0 us at ss_cold and 1.0 us at ff_hot, ``signoff sim signoff/pharb.toml startup --corner CORNER``. The power-up runs end on the same codes and errors as the runs from an operating point (code 162, 0.61% at ss_cold and code 18, 0.82% at ff_hot).
   * - R3
     - Kickback on a lone VREF node gives about 8 mV of offset.
     - Medium
     - VREF is held on a MIM capacitor equal to the calibration capacitor.
     - ``comparator`` bench with a 1 kOhm VREF source and real clock edges, kept as the project row comparator_offset (within 4 mV).
     - Trip offset 0.0003 mV at tt, 0.0002 mV at ss_cold and 0.0004 mV at ff_hot, within 4 mV.
   * - R4
     - The search truncates, so the error runs from 0 to -1 LSB.
     - High
     - Rounding with the half-LSB element, applied as corrected in case 1 of Section 2.
     - ``make rounding``: C·V/T 0.9 LSB above the delivered current of code 70 at tt (VREF = 0.8067 V).
     - The search ends on code 71, the upper code. The output is 0.75% above C·V/T, of which about 0.68% is the systematic offset of Section 3.
   * - R5
     - No headroom under the pfet master at 1.62 V and -40 C, and a standard-VT latch needs more than VDD.
     - High
     - No DAC cascode, switches in triode, low-VT latch.
     - ``headroom`` bench at ss_cold, codes 0, 128 and 255, pins at VDD - 0.6 V, kept as the project row stack_headroom (at least 50 mV). ``comparator`` bench decision time at 1 mV, kept as the project row comparator_decision (at most 25 ns).
     - Smallest VDS - VDSAT at ss_cold is 73 mV (replica cascode, code 255). DAC groups at least 330 mV, mirrors at least 97 mV, output cascodes at least 109 mV, VCP sink at least 84 mV (table in the recorded runs, Section 3). Decision time 1.05 ns at ss_cold. At ff_hot the output cascodes leave saturation at code 255, which carries 63 uA there and is never the trimmed code.
   * - R6
     - Outputs sized for 0.7% give a pair sigma at the 1% limit.
     - Medium
     - 18 units of 5/2 pfet (180 um2) an output.
     - ``match`` bench, 30 samples at tt, prints the mirror's gm/ID.
     - Pair sigma 0.80% at tt. gm/ID of the mirror is 13.4 at tt and 17.7 at ss_cold, where no samples are run.
   * - R7
     - An extracted core of over 3,000 devices makes CI too slow.
     - Medium
     - Each group is one kit device with m = mult = N on the schematic.
     - Bench run times at tt in the README. The cal deck on a flat 800-device netlist is not built yet.
     - Run times recorded. The extracted-core timing waits for the layout.
   * - R8
     - VCP from the untrimmed reference lets the cascodes leave saturation.
     - High
     - VCP is generated from a trimmed copy (DC) of the master.
     - ``comply`` bench at ss_cold at the trimmed code.
     - Compliance 0.072% at ss_cold. The crossing run with high and low passives has not been run.
   * - R9
     - A model with the kit's C misses agreement at ff_hot.
     - Medium
     - The model takes an effective capacitance and window from a replica bench.
     - Model bench at ff_hot, with and without 100 fF on VCAP.
     - Not built yet. Section 3 measures the offset that it must carry.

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
     - Held, and fixed as suggested. The rounding case ends on the upper code, and the trimmed error is 0.87% at tt, 0.60% at ss_cold and 0.82% at ff_hot (``signoff sim signoff/pharb.toml cal --corner CORNER``).
   * - 2
     - Steering disturbs VBN after a large code step, so the bit-6 trial reads high and the search ends one code low.
     - High
     - DUMP ends in a pfet diode of 18 mirror units, so it tracks OUT and a steered group keeps its drain voltage.
     - Cal runs at tt with C·V/T just beside the trial currents of codes 64 and 128, kept as the project row trim_error_beside_msb (at most 2%).
     - Held in part. The 63 to 64 transition needs 0.37% more C·V/T, and the 127 to 128 transition 0.29% less, than the static DAC (from ``dac`` at tt with the half element off) predicts, about 0.5 LSB each. The error stays between -0.04% and +1.21% on both sides of both transitions.
   * - 3
     - One multi-finger device a group can't be common-centroid with every source on one side.
     - Medium
     - The layout will draw interleaved units in their own diffusions with one source side, and merge parallel units after the C-only extraction.
     - Layout, not built yet. The rule stands in the layout row of signoff/pending.
     - Not built yet.

3 Systematic offset of the trim
===============================

Every cal run at tt delivers 0.3% to 1.2% more than C·V/T. The transitions of the search show why. The search moves from code 70 to code 71 at VREF = 0.80439 V, where C·V/T is 20.10 uA, while the ``dac`` bench at tt gives 20.24 uA for code 71 with the half element off. The replica's trial therefore reads 0.68% below the current that the outputs deliver at the same code, and every calibrated output sits about 0.68% above C·V/T, on top of the rounding error of ±0.35%. About 0.3% of it is the capacitance on VCAP beyond the MIM (the replica's wiring, reset switch and comparator input). The rest is the charge window and the replica's switching, which the model's replica bench must measure.
