PHARB output settling after enable
* ============================================================================
* settle.sp    Output current after enable, trim held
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
* LNA enable step at ratio 1, through the logic
* ----------------------------------------------------------------------------
VENS   ens    0 PULSE(0 {vdd} 200n 1n 1n 10u 20u)
RENS   ens    enlna 1k
XPINS  vdd 0 enlna en en en 0 0 0 0 0 0 0 0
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
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half 0
+  slna0 slna1 slna2 slna3 smix0 smix1 smix2 smix3 svco0 svco1 svco2 svco3
+  sbb0 sbb1 sbb2 sbb3 ilna imix ivco ibb pharb_analog
XCMPL cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
VLNA  ilna nlna 0
CLNA  nlna 0 2p
XLLNA nlna 0 bench_load
VMIX  imix nmix 0
XLMIX nmix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

.control
* Trimmed code
* The LNA output is disabled at DC, so the code search reads the MIX output.
set search_output = vmix
.endc
.include trimmed_code.spice
.control

* Enable step
* Gear integration is used because trapezoidal steps ring point to point in
* the ammeter current into the 2 pF load, by about 1% at the slow corner.
option method=gear
tran 1n 2u 0 5n
meas tran t_on when v(ens)=0.9 rise=1
let t_check = t_on + 300e-9
meas tran i_check find i(vlna) at=$&t_check
meas tran i_final avg i(vlna) from=1.5u to=2u
let error_pct = 100 * abs(i_check - i_final) / i_final
let i_final_ua = i_final * 1e6
let code = $trimmed_code
print error_pct i_final_ua code
.endc
.end
