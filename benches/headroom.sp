PHARB saturation margins of the current paths
* ============================================================================
* headroom.sp    VDS - VDSAT of every group at three codes
* ============================================================================

.include ../spice/pharb_analog.spice
.include common.spice

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VDD    vdd    0 {vdd}
VREFS  vrefs  0 {vref}
RREF   vrefs  vref 1k
XIDLE  vdd 0 rst repen strobe en bench_idle

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
VCODE  code   0 0
VHALF  halfin 0 {vdd}
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code

* ----------------------------------------------------------------------------
* PHARB with outputs at the top of the range
* ----------------------------------------------------------------------------
* The pins sit at VDD - 0.6 V, which leaves the output cascodes the least
* room. Every output runs at ratio 2, so every sub-group conducts and is
* judged. Each carries the same current at every ratio.
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half 0
+  en en en en en en en en en en en en en en en en
+  ilna imix ivco ibb pharb_analog
XCMPL cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
VLNA  ilna 0 {vdd-0.6}
VMIX  imix 0 {vdd-0.6}
VVCO  ivco 0 {vdd-0.6}
VBB   ibb  0 {vdd-0.6}

.control
* Margins at each code
* pfet margins are taken as |VDS| - |VDSAT| to be independent of the sign
* the model reports.
foreach code 0 128 255
  alter vcode dc = $code
  op
  let hr_local = 1e6

  foreach dev base b0 b1 b2 b3 b4 b5 b6 b7 half diode
    let hr_this = 1000 * (@m.xa.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xcore.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if hr_this < hr_local
      let hr_local = hr_this
    end
    let hr_{$dev}_c{$code}_mv = hr_this
    print hr_{$dev}_c{$code}_mv
  end

  foreach dev mast rep copy lna0 lna1 lna2 lna3 mix0 mix1 mix2 mix3 vco0 vco1 vco2 vco3 bb0 bb1 bb2 bb3
    let hr_this = 1000 * (abs(@m.xa.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xcore.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
    if hr_this < hr_local
      let hr_local = hr_this
    end
    let hr_{$dev}_c{$code}_mv = hr_this
    print hr_{$dev}_c{$code}_mv
  end

  foreach dev cm crep clna0 clna1 clna2 clna3 cmix0 cmix1 cmix2 cmix3 cvco0 cvco1 cvco2 cvco3 cbb0 cbb1 cbb2 cbb3
    let hr_this = 1000 * (abs(@m.xa.xout.x{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.xout.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
    if hr_this < hr_local
      let hr_local = hr_this
    end
    let hr_{$dev}_c{$code}_mv = hr_this
    print hr_{$dev}_c{$code}_mv
  end

  let hr_this = 1000 * (@m.xa.xout.xgs.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xout.xgs.msky130_fd_pr__nfet_01v8[vdsat])
  if hr_this < hr_local
    let hr_local = hr_this
  end
  let hr_gs_c{$code}_mv = hr_this
  print hr_gs_c{$code}_mv
end

* Smallest margin
* Each op leaves its own plot, op1 to op3 in code order.
let hr_min_mv = op1.hr_local
if op2.hr_local < hr_min_mv
  let hr_min_mv = op2.hr_local
end
if op3.hr_local < hr_min_mv
  let hr_min_mv = op3.hr_local
end
print hr_min_mv
.endc
.end
