PHARB output compliance at the trimmed code
* ============================================================================
* comply.sp    Output current against output voltage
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
VTW    tw     0 {8/fclk}

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
VCODE  code   0 0
VHALF  halfin 0 {vdd}
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code

* ----------------------------------------------------------------------------
* Output ratio
* ----------------------------------------------------------------------------
.param subgroups = 2
XRATIO 0 s1 s2 s3 ratio bench_ratio subgroups={subgroups}

* ----------------------------------------------------------------------------
* PHARB and loads
* ----------------------------------------------------------------------------
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half 0
+  en s1 s2 s3 en s1 s2 s3 en s1 s2 s3 en s1 s2 s3
+  ilna imix ivco ibb pharb_analog
XCMPL cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
VPIN  ilna 0 0.2
VMIX  imix nmix 0
XLMIX nmix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

.control
* Trimmed code
* The LNA pin is forced, so the code search reads the MIX output.
set search_output = vmix
.endc
.include trimmed_code.spice
.control
let v_top = v(vdd) - 0.6
set v_top = $&v_top

* Margins of the LNA path at the top of the range
alter vpin dc = v_top
op
let lna_mirror_margin_mv = 1000 * (abs(@m.xa.xcore.xlna0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xcore.xlna0.msky130_fd_pr__pfet_01v8[vdsat]))
let lna_cascode_margin_mv = 1000 * (abs(@m.xa.xout.xclna0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xout.xclna0.msky130_fd_pr__pfet_01v8[vdsat]))
print lna_mirror_margin_mv lna_cascode_margin_mv

* Output sweep
dc vpin 0.2 $v_top 0.01
let ipin = i(vpin)
let i_low = ipin[0]
let i_high = ipin[length(ipin) - 1]
let delta_pct = 100 * (vecmax(ipin) - vecmin(ipin)) / i_low
let i_low_ua = i_low * 1e6
let i_high_ua = i_high * 1e6
let code = $trimmed_code
print delta_pct i_low_ua i_high_ua code
.endc
.end
