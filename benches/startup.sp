PHARB reference start-up on slow and fast supply ramps
* ============================================================================
* startup.sp    Reference start-up and output ready time
* ============================================================================

.include ../spice/pharb_analog.spice
.include common.spice

* ----------------------------------------------------------------------------
* Ramp timing
* ----------------------------------------------------------------------------
.param tramp = 1m

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VSUP   supply 0      PWL(0 0 {tramp} {vdd})
RSUP   supply vdd    1
VREFS  vrefs  0      {vref}
RREF   vrefs  vref   1k
XIDLE  vdd 0 rst repen strobe en bench_idle

* ----------------------------------------------------------------------------
* Reset code, with the half step
* ----------------------------------------------------------------------------
* The code and half levels hold full VDD from the start, and the bit
* buffers, powered from the ramping supply, follow it up.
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
VLNA  ilna nlna 0
XLLNA nlna 0 bench_load
XLMIX imix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

.save v(vdd) i(vlna) @m.xa.xbias.xn1.msky130_fd_pr__nfet_01v8[id]

.control
* Gear integration: the trapezoidal rule rings on the ammeter current by
* more than the 0.1% that t_ready resolves.
option method=gear

* Slow ramp, 1 ms then 0.2 ms held
tran 1u 1.2m 0 1u
let id_n1 = @m.xa.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
meas tran iref_avg avg id_n1 from=1.19m to=1.2m
let iref_ua = iref_avg * 1e6

* Fast ramp, 10 us then held until the output settles
alterparam tramp = 10u
reset
tran 10n 150u 0 50n
let id_n1 = @m.xa.xbias.xn1.msky130_fd_pr__nfet_01v8[id]
meas tran iref_fast avg id_n1 from=140u to=150u
meas tran ilna_final avg i(vlna) from=145u to=150u

* Ready once every later 0.5 us average of the output stays inside 0.1% of
* its final value, counted from the end of the 10 us ramp. Averages are used
* because the solver's point-to-point noise on the ammeter current, at
* reltol = 1e-4, is of the same order as the band.
let t_settled = 10u
let t_start = 10u
while t_start < 144.5u
  let t_end = t_start + 0.5u
  meas tran i_window avg i(vlna) from=$&t_start to=$&t_end
  if abs(i_window - ilna_final) > 1e-3 * abs(ilna_final)
    let t_settled = t_end
  end
  let t_start = t_end
end
let t_ready_us = (t_settled - 10u) * 1e6
let iref_fast_ua = iref_fast * 1e6
let ilna_ua = ilna_final * 1e6

let iref_ua = tran1.iref_ua
print iref_ua iref_fast_ua t_ready_us ilna_ua
.endc
.end
