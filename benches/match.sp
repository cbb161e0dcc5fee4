PHARB output pair matching
* ============================================================================
* match.sp    LNA against MIX output current at the trimmed code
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
VLNA  ilna nlna 0
XLLNA nlna 0 bench_load
VMIX  imix nmix 0
XLMIX nmix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

.control
* Trimmed code
set search_output = vlna
.endc
.include trimmed_code.spice
.control

* Pair at that code
op
let i_lna = i(vlna)
let i_mix = i(vmix)
let pair_pct = 200 * (i_lna - i_mix) / (i_lna + i_mix)
let gm_id_mirror = @m.xa.xcore.xlna0.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xa.xcore.xlna0.msky130_fd_pr__pfet_01v8[id])
let i_lna_ua = i_lna * 1e6
let code = $trimmed_code
print pair_pct gm_id_mirror i_lna_ua code
.endc
.end
