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
VRATIO ratio  0 1

* ----------------------------------------------------------------------------
* Pin sequence
* ----------------------------------------------------------------------------
* Ratio steps of the LNA output with the others at ratio 1: 0.5 to 2 at
* 1 us, back to 0.5 at 3.5 us. Enable steps: the LNA alone at ratio 0.5 at
* 7 us and at ratio 2 at 10 us, then all four at ratio 2 at once at 13 us.
* From 15 us all four sit at ratio 1, and the mixer, the VCO buffer and the
* baseband output take their turns 3 us apart (16, 19 and 22 us): 0.6 us
* before its turn an output goes to ratio 0.5, steps to 2 at its turn and
* back to 0.5 0.6 us later, is disabled at 1.2 us, set to ratio 2 and
* enabled at 1.8 us, and returns to ratio 1 at 2.4 us.
VELNA  elnas  0 PWL(0 {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0
+                   10u 0 10.001u {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd})
RELNA  elnas  elna 1k
VRL0   rl0s   0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3.5u 0 3.501u {vdd} 9.2u {vdd} 9.201u 0)
RRL0   rl0s   rl0 1k
VRL1   rl1s   0 PWL(0 {vdd} 15u {vdd} 15.001u 0)
RRL1   rl1s   rl1 1k
VEMIX  emixs  0 PWL(0 {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd}
+                   17.2u {vdd} 17.201u 0 17.8u 0 17.801u {vdd})
REMIX  emixs  emix 1k
VRM0   rm0s   0 PWL(0 0 15.4u 0 15.401u {vdd} 16u {vdd} 16.001u 0 16.6u 0 16.601u {vdd}
+                   17.3u {vdd} 17.301u 0)
RRM0   rm0s   rm0 1k
VRM1   rm1s   0 PWL(0 0 12.2u 0 12.201u {vdd} 15u {vdd} 15.001u 0 15.4u 0 15.401u {vdd}
+                   18.4u {vdd} 18.401u 0)
RRM1   rm1s   rm1 1k
VEVCO  evcos  0 PWL(0 {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd}
+                   20.2u {vdd} 20.201u 0 20.8u 0 20.801u {vdd})
REVCO  evcos  evco 1k
VRV0   rv0s   0 PWL(0 0 18.4u 0 18.401u {vdd} 19u {vdd} 19.001u 0 19.6u 0 19.601u {vdd}
+                   20.3u {vdd} 20.301u 0)
RRV0   rv0s   rv0 1k
VRV1   rv1s   0 PWL(0 0 12.2u 0 12.201u {vdd} 15u {vdd} 15.001u 0 18.4u 0 18.401u {vdd}
+                   21.4u {vdd} 21.401u 0)
RRV1   rv1s   rv1 1k
VEBB   ebbs   0 PWL(0 {vdd} 12u {vdd} 12.001u 0 13u 0 13.001u {vdd}
+                   23.2u {vdd} 23.201u 0 23.8u 0 23.801u {vdd})
REBB   ebbs   ebb 1k
VRB0   rb0s   0 PWL(0 0 21.4u 0 21.401u {vdd} 22u {vdd} 22.001u 0 22.6u 0 22.601u {vdd}
+                   23.3u {vdd} 23.301u 0)
RRB0   rb0s   rb0 1k
VRB1   rb1s   0 PWL(0 0 12.2u 0 12.201u {vdd} 15u {vdd} 15.001u 0 21.4u 0 21.401u {vdd})
RRB1   rb1s   rb1 1k
XPINS  vdd 0 elna emix evco ebb rl0 rl1 rm0 rm1 rv0 rv1 rb0 rb1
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
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half 0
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
* Trimmed code
* The LNA output starts at ratio 0.5, so the code search reads the MIX output.
set search_output = vmix
.endc
.include trimmed_code.spice
.control

* Steps
* Gear integration, as in the enable bench, keeps the ammeter currents into
* the 2 pF loads from ringing point to point.
option method=gear
tran 1n 24.4u 0 10n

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

* Crosstalk
* The largest excursion of every output that was not switched, within
* 0.4 us of each ratio step up, step back and enable of another output,
* against its mean over the 0.25 us before the pin. The charge is the
* largest net charge of such an output in the 0.1 us after the pin.
* Disabling an output is judged by no row, and its excursion is printed
* apart.
compose t_lna values 1e-6 3.5e-6 10e-6 9e-6
compose t_mix values 16e-6 16.6e-6 17.8e-6 17.2e-6
compose t_vco values 19e-6 19.6e-6 20.8e-6 20.2e-6
compose t_bb  values 22e-6 22.6e-6 23.8e-6 23.2e-6
let crosstalk_pct = 0
let crosstalk_fc = 0
let crosstalk_off_pct = 0
foreach out lna mix vco bb
  let n = 0
  while n < 4
    let t_pin = t_{$out}[n]
    let t_base = t_pin - 0.25e-6
    let t_kick = t_pin + 0.1e-6
    let t_end = t_pin + 0.4e-6
    foreach victim lna mix vco bb
      strcmp same $victim $out
      if $same <> 0
        meas tran x_base avg i(v{$victim}) from=$&t_base to=$&t_pin
        meas tran x_high max i(v{$victim}) from=$&t_pin to=$&t_end
        meas tran x_low  min i(v{$victim}) from=$&t_pin to=$&t_end
        let swing = 100 * (x_high - x_base) / x_base
        if 100 * (x_base - x_low) / x_base > swing
          let swing = 100 * (x_base - x_low) / x_base
        end
        let deviation = i(v{$victim}) - x_base
        meas tran x_charge integ deviation from=$&t_pin to=$&t_kick
        let charge_fc = abs(x_charge) * 1e15
        if n < 3
          if swing > crosstalk_pct
            let crosstalk_pct = swing
          end
          if charge_fc > crosstalk_fc
            let crosstalk_fc = charge_fc
          end
        else
          if swing > crosstalk_off_pct
            let crosstalk_off_pct = swing
          end
        end
      end
    end
    let n = n + 1
  end
end

let code = $trimmed_code
print step_pct excursion_pct enable_pct others_pct crosstalk_pct crosstalk_fc crosstalk_off_pct code
.endc
.end
