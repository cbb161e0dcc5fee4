PHARB output current noise and resistor noise check
* ============================================================================
* noise.sp    Output current noise estimate from .noise
* ============================================================================

.include ../spice/pharb_analog.spice
.include common.spice

* KLU breaks .noise in this ngspice build, so the sparse solver is forced.
.options sparse

* ----------------------------------------------------------------------------
* Supply, reference and controls
* ----------------------------------------------------------------------------
VSUP   supply 0      dc {vdd} ac 1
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
VLNA  ilna nlna 0
XLLNA nlna 0 bench_load
XLMIX imix 0 bench_load
XLVCO ivco 0 bench_load
XLBB  ibb  0 bench_load

* ----------------------------------------------------------------------------
* Output current sense
* ----------------------------------------------------------------------------
* 1 V at hsense is 1 uA of output current
HSENSE hsense 0 VLNA 1meg

* ----------------------------------------------------------------------------
* Lone resistor check
* ----------------------------------------------------------------------------
* One degeneration segment of pharb_bias on its own, fed 10 uA
IRES   0      rtop   dc 10u ac 1
XRES   rtop   0      0      sky130_fd_pr__res_high_po w=1.41 l=25
BTEMP  tkelvin 0     V = temper + 273.15

.control

* Resistor DC value and temperature
op
let r_dc = v(rtop) / 10u
let t_kelvin = v(tkelvin)

* Output noise
* The output figure is a .noise estimate on the schematic, because ngspice
* leaves device noise out of a transient. A summary every 10 points keeps
* each device's share on the decades from 1 Hz, so 1 MHz is point 6.
noise v(hsense) vsup dec 10 1 100meg 10
setplot noise1
let in_pa = onoise_spectrum[6] * 1e6
let in_1khz_pa = onoise_spectrum[3] * 1e6

* Share of the reference devices at 1 MHz
let bias_sq = 0
foreach dev xn1.msky130_fd_pr__nfet_01v8 xn2.msky130_fd_pr__nfet_01v8 xs3.msky130_fd_pr__nfet_01v8 xs4.msky130_fd_pr__nfet_01v8 xp1.msky130_fd_pr__pfet_01v8 xp2.msky130_fd_pr__pfet_01v8 xp3.msky130_fd_pr__pfet_01v8 xs1.msky130_fd_pr__pfet_01v8 xs2.msky130_fd_pr__pfet_01v8
  let share = "onoise.m.xa.xbias.$dev"
  let bias_sq = bias_sq + share[6] ^ 2
end
foreach part xr1.rbody xr1.rhead xr2.rbody xr2.rhead xr3.rbody xr3.rhead xr4.rbody xr4.rhead xr5.rbody xr5.rhead xr6.rbody xr6.rhead
  let share = "onoise_r.xa.xbias.$part"
  let bias_sq = bias_sq + share[6] ^ 2
end
let in_bias_pa = sqrt(bias_sq) * 1e6

* Resistor noise against 4kTR at 1 kHz
noise v(rtop) ires dec 10 100 10k
setplot noise3
let vn2 = onoise_spectrum[10] ^ 2
let res_noise_ratio = vn2 / (4 * 1.380649e-23 * op1.t_kelvin * op1.r_dc)
let r_kohm = op1.r_dc / 1k

let in_pa = noise1.in_pa
let in_1khz_pa = noise1.in_1khz_pa
let in_bias_pa = noise1.in_bias_pa
print in_pa in_bias_pa in_1khz_pa res_noise_ratio r_kohm
.endc
.end
