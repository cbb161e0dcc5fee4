* ============================================================================
* calibration.spice    Calibration transient shared by the cal decks
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, clock and reference
* ----------------------------------------------------------------------------
* tsupply = 0 starts from the operating point at full supply. A power-up run
* sets tsupply to the ramp time, and CAL_EN then follows VDD valid by 8 us,
* more than t_ready after a 10 us ramp (datasheet, Section 2).
.param tsupply = 0
.param tcal    = {tsupply > 0 ? tsupply + 8.0125u : 1.0125u}
VDD    vdd    0 PWL(0 {tsupply > 0 ? 0 : vdd} {tsupply + 1n} {vdd})
RCLK   clks   clk 100

* The clock is XSPICE's square model, not a PULSE source. ngspice meets its
* edges as temporary breakpoints, with no cut of the step to a tenth after
* each corner, so an edge costs two timepoints rather than about ten. The
* model holds its low level for the first half period, so its levels are
* swapped. The clock then starts high, falls at 25 ns and rises at 50 ns, on
* the edges of a PULSE that rises at 0.
ACLK   clkctl clks   bench_clock
VCLKC  clkctl 0      0
.model bench_clock square(cntl_array=[-1 1] freq_array=[{fclk} {fclk}]
+                         out_low={vdd} out_high=0 duty_cycle=0.5
+                         rise_time=1n fall_time=1n)

VRSTN  rstns  0 PULSE(0 {vdd} {tsupply + 100n} 1n 1n 1 2)
RRSTN  rstns  rstn 1k

* With recal set, CAL_EN falls 3 us after the longest search and rises again
* 0.5 us later, so the part calibrates a second time with the same VREF.
.param recal   = 0
.param tfall   = {tcal + 100/fclk + 3u}
.param trecal  = {tfall + 0.5u}
.param calrest = {recal > 0 ? 0 : vdd}
VCAL   cals   0 PWL(0 0 {tcal} 0 {tcal + 1n} {vdd} {tfall} {vdd} {tfall + 1n} {calrest}
+                   {trecal} {calrest} {trecal + 1n} {vdd})
RCAL   cals   calen 1k
VREFS  vrefs  0 {vref}
RREF   vrefs  vref 1k
* Window length 8/fclk, clock period and run times, carried as voltages for
* the control block. A run stops 100 clock periods and 2.5 us after CAL_EN,
* which is the longest search that the specification allows and then the
* readings.
VTW    tw     0 {8/fclk}
VTC    tclk   0 {1/fclk}
VTE    tcal   0 {tcal}
VTS    tstop  0 {ratio_steps > 0 ? tstep + 7.5u : (recal > 0 ? trecal + 100/fclk + 2.5u : tstep)}
VRS    rsteps 0 {ratio_steps}
VRC    rrecal 0 {recal}
VTR    tstep  0 {tstep}

* Largest timestep, reached only while the circuit settles between clock
* edges. The cal_cosim deck sets its own.
.param max_step = 10n
VTM    tmax   0 {max_step}

* ----------------------------------------------------------------------------
* Output pins
* ----------------------------------------------------------------------------
* Every output is enabled at ratio 1 through the calibration. With
* ratio_steps set, all four step together after DONE through ratios 0.5, 1.5
* and 2, 2 us apart, and are then disabled at ratio 2.
.param tstep = {tcal + 100/fclk + 2.5u}
.param rhigh = {ratio_steps > 0 ? vdd : 0}
.param eoff  = {ratio_steps > 0 ? 0 : vdd}
VEN    ens    0 PWL(0 {vdd} {tstep + 6u} {vdd} {tstep + 6u + 1n} {eoff})
REN    ens    en 1k
VR0    r0s    0 PWL(0 0 {tstep} 0 {tstep + 1n} {rhigh} {tstep + 4u} {rhigh} {tstep + 4u + 1n} 0)
RR0    r0s    r0 1k
VR1    r1s    0 PWL(0 0 {tstep} 0 {tstep + 1n} {rhigh} {tstep + 2u} {rhigh} {tstep + 2u + 1n} 0
+                   {tstep + 4u} 0 {tstep + 4u + 1n} {rhigh})
RR1    r1s    r1 1k

* ----------------------------------------------------------------------------
* PHARB and loads
* ----------------------------------------------------------------------------
XTOP vdd 0 clk rstn calen vref en en en en r0 r1 r0 r1 r0 r1 r0 r1 done
+    t0 t1 t2 t3 t4 t5 t6 t7 ilna imix ivco ibb pharb_top
VLNA  ilna nlna 0
VMIX  imix nmix 0
VVCO  ivco nvco 0
VBB   ibb  nbb  0
XLLNA nlna 0 bench_load
XLMIX nmix 0 bench_load
XLVCO nvco 0 bench_load
XLBB  nbb  0 bench_load

.save v(vdd) v(clk) v(calen) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+     i(vdd) i(vlna) i(vmix) i(vvco) i(vbb) v(tw) v(tclk) v(vrefs) v(tcal) v(tstop)
+     v(xtop.xa.vcap) v(vref) v(xtop.strobe) v(xtop.cap_rst) v(xtop.rep_en)
+     v(rsteps) v(tstep) v(en) v(r0) v(r1) v(tmax) v(rrecal) v(xtop.hold)

.control
* ngspice cuts trtol to 1 in any deck that holds XSPICE devices. Here those
* are the logic's gates and bridges, which hold no analog state, so
* ngspice's usual 7 is restored. A trtol of 14 moved the trimmed code of a
* mismatch sample whose last trial lies at the comparator's threshold.
set xtrtol=7

* KLU factors faster than the default solver. It stays out of the project's
* options because it breaks .noise.
option klu

op
let t_stop = v(tstop)
let t_max = v(tmax)
tran 0.5n $&t_stop 0 $&t_max
let t_from = v(tcal)[0] - 0.3u
let t_to = v(tcal)[0] - 0.05u

* Untrimmed: reset code with the half element on, before calibration
meas tran i0_lna avg i(vlna) from=$&t_from to=$&t_to
meas tran i0_mix avg i(vmix) from=$&t_from to=$&t_to
meas tran i0_vco avg i(vvco) from=$&t_from to=$&t_to
meas tran i0_bb  avg i(vbb)  from=$&t_from to=$&t_to
let half_vdd = vecmax(v(vdd)) / 2
meas tran t_enable when v(calen)=$&half_vdd rise=1
meas tran t_done   when v(done)=$&half_vdd rise=1

let t_window = v(tw)[0]
let t_clock = v(tclk)[0]
let v_ref = v(vrefs)[0]
let c_mim = @c.xtop.xa.xrep.xcal.c1[capacitance]
let i_target = c_mim * v_ref / t_window

* Trimmed: from 1 us after DONE, once the half element and VBP have settled
let t_from = t_done + 1u
let t_to = t_done + 1.5u
meas tran i1_lna avg i(vlna) from=$&t_from to=$&t_to
meas tran i1_mix avg i(vmix) from=$&t_from to=$&t_to
meas tran i1_vco avg i(vvco) from=$&t_from to=$&t_to
meas tran i1_bb  avg i(vbb)  from=$&t_from to=$&t_to
* Supply less the outputs, after the replica has starved on the capacitor
let t_from = t_done + 2u
let t_to = t_done + 2.4u
meas tran idd avg i(vdd) from=$&t_from to=$&t_to
let i_outputs = i(vlna) + i(vmix) + i(vvco) + i(vbb)
meas tran iout avg i_outputs from=$&t_from to=$&t_to
let idd_ua = (-idd - iout) * 1e6

let cycles = (t_done - t_enable) / t_clock
let c_pf = c_mim * 1e12
let target_ua = i_target * 1e6
let code = 0
let weight = 1
foreach bit t0 t1 t2 t3 t4 t5 t6 t7
  meas tran level_$bit find v($bit) at=$&t_to
  if level_$bit > half_vdd
    let code = code + weight
  end
  let weight = 2 * weight
end

* One figure for each output
let err_lna_pct = 100 * (i1_lna - i_target) / i_target
let err_mix_pct = 100 * (i1_mix - i_target) / i_target
let err_vco_pct = 100 * (i1_vco - i_target) / i_target
let err_bb_pct  = 100 * (i1_bb  - i_target) / i_target
let error_pct = abs(err_lna_pct)
print error_pct
let error_pct = abs(err_mix_pct)
print error_pct
let error_pct = abs(err_vco_pct)
print error_pct
let error_pct = abs(err_bb_pct)
print error_pct
let untrimmed_pct = 100 * abs(i0_lna - i_target) / i_target
print untrimmed_pct
let untrimmed_pct = 100 * abs(i0_mix - i_target) / i_target
print untrimmed_pct
let untrimmed_pct = 100 * abs(i0_vco - i_target) / i_target
print untrimmed_pct
let untrimmed_pct = 100 * abs(i0_bb - i_target) / i_target
print untrimmed_pct
print cycles code c_pf target_ua idd_ua err_lna_pct err_mix_pct err_vco_pct err_bb_pct

* Ratio steps
* Each ratio is read from 1 us after its step, and the supply at ratio 2
* with the outputs enabled and then disabled.
if v(rsteps)[0] > 0.5
  let t_step = v(tstep)[0]
  let ratio_error_pct = 0
  foreach out lna mix vco bb
    let error = abs(err_{$out}_pct)
    if error > ratio_error_pct
      let ratio_error_pct = error
    end
  end
  foreach step 0 2 4
    let t_from = t_step + $step * 1e-6 + 1u
    let t_to = t_from + 0.5u
    meas tran r_lna avg i(vlna) from=$&t_from to=$&t_to
    meas tran r_mix avg i(vmix) from=$&t_from to=$&t_to
    meas tran r_vco avg i(vvco) from=$&t_from to=$&t_to
    meas tran r_bb  avg i(vbb)  from=$&t_from to=$&t_to
    let ratio = 0.5
    if $step = 2
      let ratio = 1.5
    end
    if $step = 4
      let ratio = 2
    end
    let err_lna_x{$step} = 100 * (r_lna - ratio * i_target) / (ratio * i_target)
    let err_mix_x{$step} = 100 * (r_mix - ratio * i_target) / (ratio * i_target)
    let err_vco_x{$step} = 100 * (r_vco - ratio * i_target) / (ratio * i_target)
    let err_bb_x{$step}  = 100 * (r_bb  - ratio * i_target) / (ratio * i_target)
    print ratio err_lna_x{$step} err_mix_x{$step} err_vco_x{$step} err_bb_x{$step}
    foreach out lna mix vco bb
      let error = abs(err_{$out}_x{$step})
      if error > ratio_error_pct
        let ratio_error_pct = error
      end
    end
  end
  print ratio_error_pct

  let t_from = t_step + 5.5u
  let t_to = t_step + 5.9u
  meas tran idd_on avg i(vdd) from=$&t_from to=$&t_to
  meas tran iout_on avg i_outputs from=$&t_from to=$&t_to
  let t_from = t_step + 7u
  let t_to = t_step + 7.4u
  meas tran idd_off avg i(vdd) from=$&t_from to=$&t_to
  meas tran iout_off avg i_outputs from=$&t_from to=$&t_to
  let idd_ratio_ua = (-idd_on - iout_on) * 1e6
  let off_signed_ua = (-idd_off - (-idd_on - iout_on)) * 1e6
  let off_ua = abs(off_signed_ua)
  let iout_off_na = iout_off * 1e9
  print idd_ratio_ua off_ua off_signed_ua iout_off_na
end

* Recalibration
* The value before the second CAL_EN, 3.7 us after the first DONE, is each
* output's final value. done_settling compares each output 1 us after the
* first DONE with it, and cal_hold every point from the second CAL_EN to
* its DONE.
if v(rrecal)[0] > 0.5
  meas tran t_enable2 when v(calen)=$&half_vdd rise=2
  meas tran t_done2   when v(done)=$&half_vdd rise=2
  let t_from = t_enable2 - 0.4u
  let t_to = t_enable2 - 0.05u
  let t_settled = t_done + 1u
  let done_settling_pct = 0
  let cal_hold_pct = 0
  foreach out lna mix vco bb
    meas tran before_$out avg i(v$out) from=$&t_from to=$&t_to
    meas tran settled_$out find i(v$out) at=$&t_settled
    meas tran high_$out max i(v$out) from=$&t_enable2 to=$&t_done2
    meas tran low_$out  min i(v$out) from=$&t_enable2 to=$&t_done2
    let settling = 100 * abs(settled_$out - before_$out) / before_$out
    let hold_high = 100 * abs(high_$out - before_$out) / before_$out
    let hold_low = 100 * abs(low_$out - before_$out) / before_$out
    print settling hold_high hold_low
    if settling > done_settling_pct
      let done_settling_pct = settling
    end
    if hold_high > cal_hold_pct
      let cal_hold_pct = hold_high
    end
    if hold_low > cal_hold_pct
      let cal_hold_pct = hold_low
    end
  end

  let recal_cycles = (t_done2 - t_enable2) / t_clock
  let t_from = t_done2 + 1u
  let t_to = t_done2 + 1.5u
  let recal_code = 0
  let weight = 1
  foreach bit t0 t1 t2 t3 t4 t5 t6 t7
    meas tran level2_$bit find v($bit) at=$&t_to
    if level2_$bit > half_vdd
      let recal_code = recal_code + weight
    end
    let weight = 2 * weight
  end
  let recal_error_pct = 0
  foreach out lna mix vco bb
    meas tran after_$out avg i(v$out) from=$&t_from to=$&t_to
    let error = 100 * abs(after_$out - i_target) / i_target
    if error > recal_error_pct
      let recal_error_pct = error
    end
  end
  print done_settling_pct cal_hold_pct recal_cycles recal_code recal_error_pct
end
.endc
