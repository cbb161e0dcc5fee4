PHARB comparator testbench
* ============================================================================
* comparator.sp    Comparator trip offset and decision time
* ============================================================================

.include ../spice/pharb_comparator.spice
.include ../spice/pharb_replica.spice

* ----------------------------------------------------------------------------
* Stimulus timing
* ----------------------------------------------------------------------------
* The comparator clock rises half a period after each cycle start. Input
* steps land 10 ns after a strobe so the 10 ns source time constant has
* settled by the next one. The ramp moves 0.125 mV per strobe.

.param period   = {1/fclk}
.param tstep    = 10n
.param tedge    = 0.5n
.param span     = 5m
.param strobes  = 80
.param tramp    = {4*period}
.param tturn    = {tramp + strobes*period}
.param tstop    = {tramp + 2*strobes*period}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

Vsupply  supply     0  {vdd}
Rsupply  supply     vdd  1

Vclock   clk_source 0  PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclock   clk_source clk_in  100
Xbuffer  clk_in 0 0 vdd vdd clk  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Both comparator inputs see a 1 kohm source into their own 10 pF, so the
* kickback returns through real impedances. The reset switch is held off.
* The first three strobes check the decision time at +1 mV and -1 mV, then
* VCAP ramps up across VREF and back down.

Vref     ref_source 0  {vref}
Rref     ref_source vref_node  1k

Vramp    ramp_source 0  PWL(
+ 0                               {vref-1m}
+ {0.5*period+tstep}              {vref-1m}
+ {0.5*period+tstep+tedge}        {vref+1m}
+ {1.5*period+tstep}              {vref+1m}
+ {1.5*period+tstep+tedge}        {vref-1m}
+ {2.5*period+tstep}              {vref-1m}
+ {2.5*period+tstep+tedge}        {vref-span}
+ {tramp}                         {vref-span}
+ {tturn}                         {vref+span}
+ {tstop}                         {vref-span} )
Rramp    ramp_source irep  1k

Xreplica 0 irep vcap vref_node 0  pharb_replica

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------

Xdut     vdd 0 vcap vref_node clk out  pharb_comparator
Xload    out 0 0 vdd vdd out_b  sky130_fd_sc_hd__inv_1

* The ramp's span and turning points, for the checks below
Vpar_span    par_span    0  {span}
Vpar_turn    par_turn    0  {tturn}
Vpar_stop    par_stop    0  {tstop}

* Without a largest step ngspice holds every step to the 0.1 ns print step,
* which cost about 90,000 timepoints on the slow ramps between strobes. The
* strobes themselves are resolved by the truncation error.
.tran 0.1n {tstop} 0 2n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Strobe 1 sees +1 mV and sets OUT, strobe 2 sees -1 mV and clears it. The
* trip point on each ramp is the midpoint of the input at the strobe that
* flips OUT and at the strobe before it, which resolves it to 0.07 mV.

.control
run

let vhalf = v(supply)[0]/2
let span_mv = v(par_span)[0]*1e3
let tturn_s = v(par_turn)[0]
let tstop_s = v(par_stop)[0]
* a failed measure leaves a name as it was, so the checks start failed
let bracket_up = 0
let bracket_down = 0
let bracket_ok = 0
let vdiff = v(vcap) - v(vref_node)

meas tran clk_set   when v(clk)=$&vhalf rise=2
meas tran clk_clear when v(clk)=$&vhalf rise=3
let strobe_period = clk_clear - clk_set
meas tran out_set   when v(out)=$&vhalf rise=1 td=$&clk_set
meas tran out_clear when v(out)=$&vhalf fall=1 td=$&clk_clear
let tdec_rise_ns = (out_set - clk_set)*1e9
let tdec_fall_ns = (out_clear - clk_clear)*1e9
let tdec_ns = tdec_rise_ns
if tdec_fall_ns > tdec_ns
  let tdec_ns = tdec_fall_ns
end

* up ramp
let ramp_start = clk_clear + 1.5*strobe_period
meas tran flip_up when v(out)=$&vhalf rise=1 td=$&ramp_start
let search_up = clk_set + (floor((flip_up - clk_set)/strobe_period) - 0.25)*strobe_period
meas tran strobe_up when v(clk)=$&vhalf rise=1 td=$&search_up
let before_up = strobe_up - strobe_period
meas tran diff_up_after  find vdiff at=$&strobe_up
meas tran diff_up_before find vdiff at=$&before_up
let trip_up_mv = (diff_up_after + diff_up_before)/2*1e3

* down ramp
meas tran flip_down when v(out)=$&vhalf fall=1 td=$&flip_up
let search_down = clk_set + (floor((flip_down - clk_set)/strobe_period) - 0.25)*strobe_period
meas tran strobe_down when v(clk)=$&vhalf rise=1 td=$&search_down
let before_down = strobe_down - strobe_period
meas tran diff_down_after  find vdiff at=$&strobe_down
meas tran diff_down_before find vdiff at=$&before_down
let trip_down_mv = (diff_down_after + diff_down_before)/2*1e3

let offset_mv = (trip_up_mv + trip_down_mv)/2
let hysteresis_mv = trip_up_mv - trip_down_mv

* A trip point counts only where the flip came on its own ramp and the input
* moved across it by one strobe step. Outside the span, or with a measure
* that found nothing, offset_mv prints as failed, never as a stale or
* partial value, and signoff voids the run.
let bracket_up = (before_up gt ramp_start - strobe_period) * (strobe_up lt tturn_s)
let bracket_up = bracket_up * (diff_up_after gt diff_up_before)
let bracket_down = (before_down gt tturn_s - strobe_period) * (strobe_down lt tstop_s)
let bracket_down = bracket_down * (diff_down_after lt diff_down_before)
let bracket_ok = bracket_up * bracket_down
if bracket_ok > 0.5
  echo "offset_mv = $&offset_mv"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "Error: no trip point found within the ramps of +-$&span_mv mV"
  echo "offset_mv = failed"
  echo "hysteresis_mv = failed"
end

* Under mismatch an offset beyond 1 mV leaves strobes 1 and 2 undecided, and
* the edges found are those of the ramps, tens of strobes later, so tdec_ns
* then reads far above 25 ns; it is judged only at the nominal corners.
echo "tdec_ns = $&tdec_ns"
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
.endc

.end
