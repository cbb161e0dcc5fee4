PHARB model parameters: DAC current against the bias reference's devices
* ============================================================================
* reference.sp    DAC current for a threshold step of each bias device
* ============================================================================

.include ${header}
.include ${netlist}
.include ${root}/benches/common.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VREFS  vref   0 {vref}
VCAPH  vcap   0 {vref/2}
VCODE  code   0 128
VHALF  halfin 0 0
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code
VEN    en     0 {vdd}
VREPEN repen  0 {vdd}
VRST   rst    0 0

* ----------------------------------------------------------------------------
* Blocks, with a probe on the DAC node
* ----------------------------------------------------------------------------
XBIAS  vdd 0 vbn pharb_bias
XCORE  vdd 0 vbn vbp vbpo out d0 d1 d2 d3 d4 d5 d6 d7 dh dm dlna0 dlna1 dlna2
+      dlna3 dmix0 dmix1 dmix2 dmix3 dvco0 dvco1 dvco2 dvco3 dbb0 dbb1 dbb2 dbb3
+      drep dc pharb_core
XSW    vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 dh b0 b1 b2 b3 b4 b5 b6 b7 half out dump
+      pharb_dac_switch
XOUT   vdd 0 vbp vbpo dm dlna0 dlna1 dlna2 dlna3 dmix0 dmix1 dmix2 dmix3 dvco0
+      dvco1 dvco2 dvco3 dbb0 dbb1 dbb2 dbb3 drep dc master en en 0 0 en en 0 0 en
+      en 0 0 en en 0 0 repen 0 ilna imix ivco ibb irep pharb_outputs
VDAC   master out 0
VREP   irep   repin 0
XREP   0 repin vcap vref rst pharb_replica

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
XLLNA  ilna 0 bench_load
XLMIX  imix 0 bench_load
XLVCO  ivco 0 bench_load
XLBB   ibb  0 bench_load

.control
op
let i_dac = i(vdac)
print i_dac

* One device at a time. Each step is undone from the device's own value,
* because a vector of the previous operating point is gone after op.
foreach device ${devices}
let shifted = @m.xbias.{$device}[delvto] + ${step}
alter @m.xbias.{$device}[delvto] = $&shifted
op
let i_shifted = i(vdac)
print i_shifted
let restored = @m.xbias.{$device}[delvto] - ${step}
alter @m.xbias.{$device}[delvto] = $&restored
end

op
let i_restored = i(vdac)
print i_restored
.endc
.end
