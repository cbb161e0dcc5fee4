PHARB output settling after a ratio or enable change
* ============================================================================
* ratio_settle.sp    Ratio and enable steps through the logic, trim held
* ============================================================================

.include ../spice/pharb_analog.spice
.include ../build/rtl/pharb_trim_gates.spice
.include ../spice/pharb_trim_io.spice
.include common.spice
.include pins.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VREFS  vrefs  0 {vref}
RREF   vrefs  vref 1k
XIDLE  vdd 0 rst repen strobe en bench_idle
VTW    tw     0 {8/fclk}

* ----------------------------------------------------------------------------
* Pin sequence
* ----------------------------------------------------------------------------
* Ratio steps of the LNA output with the others at ratio 1: 0.5 to 2 at
* 1 us, back to 0.5 at 3.5 us. Enable steps: the LNA alone at ratio 0.5 at
* 7 us and at ratio 2 at 10 us, then all four at ratio 2 at once at 13 us.
VELNA  elnas  0 PWL(0 {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0
+                   10u 0 10.001u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
RELNA  elnas  elna 1k
VEOUT  eouts  0 PWL(0 {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
REOUT  eouts  eout 1k
VRL0   rl0s   0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3.5u 0 3.501u {vdd} 9.2u {vdd} 9.201u 0)
RRL0   rl0s   rl0 1k
VRL1   rl1s   0 {vdd}
RRL1   rl1s   rl1 1k
VRO1   ro1s   0 PWL(0 0 12.2u 0 12.201u {vdd})
RRO1   ro1s   ro1 1k
XPINS  vdd 0 elna eout eout eout rl0 rl1 0 ro1 0 ro1 0 ro1
+      slna0 slna1 slna2 slna3 smix0 smix1 smix2 smix3 svco0 svco1 svco2 svco3
+      sbb0 sbb1 sbb2 sbb3 bench_pins

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
VCODE  code   0 0
VHALF  halfin 0 {vdd}
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code

* ----------------------------------------------------------------------------
* PHARB and loads
* ----------------------------------------------------------------------------
* Every output drives 2 pF and a diode-connected nfet.
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half
+  slna0 slna1 slna2 slna3 smix0 smix1 smix2 smix3 svco0 svco1 svco2 svco3
+  sbb0 sbb1 sbb2 sbb3 ilna imix ivco ibb pharb_analog
XCMPL cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
VLNA  ilna nlna 0
CLNA  nlna 0 2p
XLLNA nlna 0 bench_load
VMIX  imix nmix 0
CMIX  nmix 0 2p
XLMIX nmix 0 bench_load
VVCO  ivco nvco 0
CVCO  nvco 0 2p
XLVCO nvco 0 bench_load
VBB   ibb  nbb  0
CBB   nbb  0 2p
XLBB  nbb  0 bench_load

.control
* Target code
* The LNA output starts at ratio 0.5, so the code search reads the MIX output.
dc vcode 0 255 1
let t_window = v(tw)[0]
let v_ref = v(vrefs)[0]
let c_mim = @c.xa.xrep.xcal.c1[capacitance]
let i_target = c_mim * v_ref / t_window
let iout = i(vmix)
let k = 0
while k < 254
  if iout[k+1] <= i_target
    let k = k + 1
  else
    break
  end
end
if iout[k+1] - i_target < i_target - iout[k]
  let k = k + 1
end
let code = k
alter vcode dc = code

* Steps
* Gear integration, as in the enable bench, keeps the ammeter currents into
* the 2 pF loads from ringing point to point.
option method=gear
tran 1n 15u

* Ratio steps
* Each output 300 ns after the LNA's ratio pin changes, against its mean
* over the last 0.9 us before the next step. The largest excursion of the
* other outputs after each step is printed beside it.
let step_pct = 0
let excursion_pct = 0
foreach t_pin 1e-6 3.5e-6
  let t_check = $t_pin + 300e-9
  let t_from = $t_pin + 1.6e-6
  let t_to = $t_pin + 2.5e-6
  foreach out lna mix vco bb
    meas tran i_final avg i(v{$out}) from=$&t_from to=$&t_to
    meas tran i_check find i(v{$out}) at=$&t_check
    let error = 100 * abs(i_check - i_final) / i_final
    if error > step_pct
      let step_pct = error
    end
  end
  foreach out mix vco bb
    meas tran i_final avg i(v{$out}) from=$&t_from to=$&t_to
    meas tran i_high max i(v{$out}) from=$t_pin to=$&t_from
    meas tran i_low  min i(v{$out}) from=$t_pin to=$&t_from
    let swing = 100 * (i_high - i_final) / i_final
    if 100 * (i_final - i_low) / i_final > swing
      let swing = 100 * (i_final - i_low) / i_final
    end
    if swing > excursion_pct
      let excursion_pct = swing
    end
  end
end

* Enable steps
* The LNA output alone at ratio 0.5 and at ratio 2, then all four at ratio 2
* enabled at once
let enable_pct = 0
let others_pct = 0
foreach t_pin 7e-6 10e-6 13e-6
  let t_check = $t_pin + 300e-9
  let t_from = $t_pin + 1.5e-6
  let t_to = $t_pin + 2e-6
  foreach out lna mix vco bb
    meas tran i_final avg i(v{$out}) from=$&t_from to=$&t_to
    meas tran i_check find i(v{$out}) at=$&t_check
    let error = 100 * abs(i_check - i_final) / i_final
    strcmp other $out lna
    if $t_pin > 12e-6
      set other = 0
    end
    if $other = 0
      if error > enable_pct
        let enable_pct = error
      end
    else
      if error > others_pct
        let others_pct = error
      end
    end
  end
end

let code = dc1.code
print step_pct excursion_pct enable_pct others_pct code
.endc
.end
