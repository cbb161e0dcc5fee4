PHARB model parameters: effective capacitance and window of the replica
* ============================================================================
* replica.sp    One calibration trial with every load on VCAP
* ============================================================================
* The code steps from code_prev, where the operating point is taken, to code
* as the reset begins, so a trial from code_prev = code reads the settled
* replica and one from another code the master's settling.

.include ${header}
.include ${netlist}
.include ${root}/benches/common.spice
.param cvcap_extra = ${cvcap_extra}

* ----------------------------------------------------------------------------
* Supply, reference and code
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VREFS  vrefs  0 {vref}
RREF   vrefs  vref 1k
VCODE  code   0 PWL(0 ${code_prev} 0.1n ${code_prev} 0.2n ${code})
VHALF  halfin 0 0
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code
VEN    en     0 {vdd}
* The outputs are held from just before the code step, as in the search
VHOLD  hold   0 PWL(0 0 0.02n 0 0.05n {vdd})

* ----------------------------------------------------------------------------
* Trial sequence
* ----------------------------------------------------------------------------
* The logic's timing of a trial: reset for reset_cycles cycles (four for
* bit 7), charge for eight and strobe at the falling edge of the compare
* cycle. Each control comes through a kit buffer, as from the logic.
.param tclk = {1/fclk}
.param tfirst = {${reset_cycles}*tclk}
.param tlast = {(${reset_cycles}+8)*tclk}
VRSTS   rsts   0 PWL(0 {vdd} {tfirst} {vdd} {tfirst+0.1n} 0)
VREPS   reps   0 PWL(0 0 {tfirst} 0 {tfirst+0.1n} {vdd} {tlast} {vdd} {tlast+0.1n} 0)
VSTBS   stbs   0 PWL(0 0 {tlast+tclk/2} 0 {tlast+tclk/2+0.1n} {vdd})
XBRST   rsts   0 0 vdd vdd rst    sky130_fd_sc_hd__buf_2
XBREP   reps   0 0 vdd vdd repen  sky130_fd_sc_hd__buf_2
XBSTB   stbs   0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
VTF    tf     0 {tfirst}
VTL    tl     0 {tlast}
VTC    tc     0 {tclk}

* ----------------------------------------------------------------------------
* Blocks, with a probe on the replica
* ----------------------------------------------------------------------------
XBIAS  vdd 0 vbn pharb_bias
XCORE  vdd 0 vbn vbp vbpo out d0 d1 d2 d3 d4 d5 d6 d7 dh dm dlna0 dlna1 dlna2
+      dlna3 dmix0 dmix1 dmix2 dmix3 dvco0 dvco1 dvco2 dvco3 dbb0 dbb1 dbb2 dbb3
+      drep dc pharb_core
XSW    vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 dh b0 b1 b2 b3 b4 b5 b6 b7 half out dump
+      pharb_dac_switch
XOUT   vdd 0 vbp vbpo dm dlna0 dlna1 dlna2 dlna3 dmix0 dmix1 dmix2 dmix3 dvco0
+      dvco1 dvco2 dvco3 dbb0 dbb1 dbb2 dbb3 drep dc out en en 0 0 en en 0 0 en
+      en 0 0 en en 0 0 repen hold ilna imix ivco ibb irep pharb_outputs
VREP   irep   repin 0
XREP   0 repin vcap vref rst pharb_replica
XCMP   vdd 0 vcap vref strobe cmp pharb_comparator
XCMPL  cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
XLLNA  ilna 0 bench_load
XLMIX  imix 0 bench_load
XLVCO  ivco 0 bench_load
XLBB   ibb  0 bench_load

* ----------------------------------------------------------------------------
* Wire loads as in pharb_analog, and the load under test
* ----------------------------------------------------------------------------
CW1  vbn  0 100f
CW2  vbp  0 150f
CW6  vbpo 0 150f
CW3  out  0 100f
CW4  vcap 0 20f
CW5  vref 0 20f
CX   vcap 0 {cvcap_extra + 1e-18}

.save v(vdd) v(vcap) v(vref) v(strobe) v(rst) v(repen) i(vrep) v(tf) v(tl) v(tc)

.control
op
let t_end = v(tl) + v(tc)
tran 0.2n $&t_end 0 1n
let tc = v(tc)[0]
let t_from = v(tf)[0] + 2 * tc
let t_to = v(tl)[0] - tc
meas tran i_rep  avg i(vrep) from=$&t_from to=$&t_to
meas tran v_from find v(vcap) at=$&t_from
meas tran v_to   find v(vcap) at=$&t_to
let v_half = v(vdd)[0] / 2
meas tran t_strobe when v(strobe)=$&v_half rise=1
meas tran v_strobe find v(vcap) at=$&t_strobe
meas tran v_ref    find v(vref) at=$&t_strobe
let c_eff = i_rep * (t_to - t_from) / (v_to - v_from)
let t_window = v_strobe * c_eff / i_rep
echo "c_eff = $&c_eff"
echo "t_window = $&t_window"
echo "i_rep = $&i_rep"
let c_mim = @c.xrep.xcal.c1[capacitance]
echo "c_mim = $&c_mim"
echo "v_strobe = $&v_strobe"
.endc
.end
