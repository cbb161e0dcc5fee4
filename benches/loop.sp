PHARB reference positive-feedback loop gain
* ============================================================================
* loop.sp    Beta-multiplier loop gain by Blackman's formula
* ============================================================================

.include ../spice/pharb_analog.spice
.include common.spice

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* The loop is broken at PG by an AC short to VDD. A capacitor leaves the
* operating point alone, and every path from NG back to NG passes through
* PG (the pfet mirror, and the start-up kick XS4), so a large cbrk opens the
* loop for small signals only. A test current into NG sees Zcl with cbrk
* tiny and Zol with cbrk large, and T = 1 - Zol/Zcl (Blackman).
.param cbrk = 1e-18

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VSUP   supply 0      {vdd}
RSUP   supply vdd    1
VREFS  vrefs  0      {vref}
RREF   vrefs  vref   1k
XIDLE  vdd 0 rst repen strobe en bench_idle

* ----------------------------------------------------------------------------
* Reset code, with the half step
* ----------------------------------------------------------------------------
VCODE  codes  0      {code_typical}
RCODE  codes  code   1k
VHALF  halfs  0      {vdd}
RHALF  halfs  halfin 1k
XCODE  vdd 0 code halfin b0 b1 b2 b3 b4 b5 b6 b7 half bench_code

* ----------------------------------------------------------------------------
* PHARB and loads
* ----------------------------------------------------------------------------
XA vdd 0 vref rst repen strobe cmp b0 b1 b2 b3 b4 b5 b6 b7 half 0
+  en en 0 0 en en 0 0 en en 0 0 en en 0 0
+  ilna imix ivco ibb pharb_analog
XCMPL cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_1
XLLNA ilna 0 bench_load
XLMIX imix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

* ----------------------------------------------------------------------------
* Test current and break capacitor
* ----------------------------------------------------------------------------
IIN    0          xa.xbias.ng  dc 0 ac 1
CBRK   xa.xbias.pg vdd         {cbrk}

.control

* Closed loop
ac dec 20 1 1g
let zcl = v(xa.xbias.ng)

* Open loop, PG shorted to VDD
alterparam cbrk = 1
reset
ac dec 20 1 1g
let zol = v(xa.xbias.ng)

let loop_gain = 1 - zol / ac1.zcl
let loop_db = db(loop_gain)
let gain_db = vecmax(loop_db)
let gain_dc_db = loop_db[0]
let peak_hz = 0
let k = 0
while k < length(loop_db)
  if loop_db[k] >= gain_db
    let peak_hz = real(frequency[k])
  end
  let k = k + 1
end
print gain_db gain_dc_db peak_hz
.endc
.end
