PHARB model parameters: DAC transfer, mirror ratios and supply
* ============================================================================
* blocks.sp    DAC, output and replica currents for the model
* ============================================================================

.include ${header}
.include ${netlist}
.include ${root}/benches/common.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
* The replica is steered to the capacitor, whose node is held at half of
* VREF, its mean voltage while a trial charges it.
VDD    vdd    0 {vdd}
VREFS  vref   0 {vref}
VCAPH  vcap   0 {vref/2}
VCODE  code   0 0
VHALF  halfin 0 0
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code
VEN    en     0 {vdd}
VREPEN repen  0 {vdd}
VRST   rst    0 0

* ----------------------------------------------------------------------------
* Blocks, with probes on the DAC node and the replica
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
VLNA   ilna nlna 0
VMIX   imix nmix 0
VVCO   ivco nvco 0
VBB    ibb  nbb  0
XLLNA  nlna 0 bench_load
XLMIX  nmix 0 bench_load
XLVCO  nvco 0 bench_load
XLBB   nbb  0 bench_load

.control
dc vcode 0 255 1
wrdata transfer.txt i(vdac) i(vlna) i(vmix) i(vvco) i(vbb) i(vrep)

* Half element at code 0
alter vhalf dc = ${vdd}
op
print i(vdac)
let i_half_on = i(vdac)
echo "half_on_a = $&i_half_on"
alter vhalf dc = 0

* Unit gm/ID at the middle code
alter vcode dc = 128
op
let i_mid = i(vdac)
let gm_id_dac = @m.xcore.xbase.msky130_fd_pr__nfet_01v8[gm] / @m.xcore.xbase.msky130_fd_pr__nfet_01v8[id]
let gm_id_mirror = @m.xcore.xmast.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xcore.xmast.msky130_fd_pr__pfet_01v8[id])
let c_mim = @c.xrep.xcal.c1[capacitance]
echo "mid_a = $&i_mid"
echo "c_mim = $&c_mim"
echo "gm_id_dac = $&gm_id_dac"
echo "gm_id_mirror = $&gm_id_mirror"

* Supply step at the middle code
alter vdd dc = ${vdd_high}
op
let i_high = i(vdac)
echo "mid_high_a = $&i_high"
.endc
.end
