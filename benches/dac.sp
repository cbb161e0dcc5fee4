PHARB trim DAC linearity, step and span
* ============================================================================
* dac.sp    Trim DAC over all 256 codes
* ============================================================================

.include ../spice/pharb_analog.spice
.include common.spice
.include dc_solver.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VREFS  vrefs  0 {vref}
RREF   vrefs  vref 1k
XIDLE  vdd 0 rst repen strobe en bench_idle
* Window length 8/fclk, carried as a voltage for the control block
VTW    tw     0 {8/fclk}

* ----------------------------------------------------------------------------
* Code, one DC point a code
* ----------------------------------------------------------------------------
VCODE  code   0 0
VHALF  halfin 0 {vdd}
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code

* ----------------------------------------------------------------------------
* PHARB and loads
* ----------------------------------------------------------------------------
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half 0
+  en en 0 0 en en 0 0 en en 0 0 en en 0 0
+  ilna imix ivco ibb pharb_analog
XCMPL cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
VLNA  ilna nlna 0
XLLNA nlna 0 bench_load
XLMIX imix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

.control
dc vcode 0 255 1
let t_window = v(tw)[0]
let v_ref = v(vrefs)[0]
let c_mim = @c.xa.xrep.xcal.c1[capacitance]
let i_target = c_mim * v_ref / t_window
let iout = i(vlna)
let lsb = (iout[255] - iout[0]) / 255
let steps = (iout[1,255] - iout[0,254]) / lsb
let dnl = steps - 1

* Code at C*V/T, interpolated between the codes around it
let code_target = 255 * (i_target - iout[0]) / (iout[255] - iout[0])
let k = 0
while k < 254
  if iout[k+1] <= i_target
    let k = k + 1
  else
    break
  end
end
let step_pct = 100 * (iout[k+1] - iout[k]) / i_target
let headroom_lsb = code_target
if 255 - code_target < headroom_lsb
  let headroom_lsb = 255 - code_target
end
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)
let min_step_lsb = vecmin(steps)
let c_pf = c_mim * 1e12
let i_target_ua = i_target * 1e6
let i_code0_ua = iout[0] * 1e6
let i_code255_ua = iout[255] * 1e6
print dnl_max_lsb dnl_min_lsb min_step_lsb step_pct headroom_lsb code_target c_pf i_target_ua i_code0_ua i_code255_ua
.endc
.end
