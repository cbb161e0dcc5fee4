PHARB trim logic as the kit's transistor cells
* ============================================================================
* logic_cells.sp    Supply current of the routed logic, gated and searching
* ============================================================================
* benches/logic_supply.py puts the corner's models and the kit's cell library
* ahead of this deck. The routed logic runs from reset with CLK running and
* CAL_EN low, the state in which its clock gate is closed as it is after
* DONE: only the CAL_EN synchroniser, the clock gate cell and the clock tree
* ahead of it see the clock. That state differs from the one after DONE in
* the values that the flops hold, not in what is clocked. CAL_EN then rises
* and the search runs with the gate open, for comparison.

.include ../spice/pharb_trim_io_cells.spice

.param period = {1/fclk}
.param edge   = 0.5n
.param t_cal  = {4.5*period}

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
* Every output enabled at ratio 1. CMP toggles each cycle, so the search
* takes both branches.
VDD    VDD    0 {vdd}
VCLK   CLK    0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
VRST   RST_N  0 PWL(0 0 {period*0.8} 0 {period*0.8+edge} {vdd})
VCAL   CAL_EN 0 PWL(0 0 {t_cal} 0 {t_cal+edge} {vdd})
VCMP   CMP    0 PULSE(0 {vdd} {period/4} {edge} {edge} {period-edge} {2*period})
VPER   per    0 {period}
XL VDD 0 CLK RST_N CAL_EN CMP VDD VDD VDD VDD 0 0 0 0 0 0 0 0
+  B0 B1 B2 B3 B4 B5 B6 B7 HALF CAP_RST REP_EN STROBE DONE HOLD
+  S_LNA0 S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3
+  S_VCO0 S_VCO1 S_VCO2 S_VCO3 S_BB0 S_BB1 S_BB2 S_BB3 pharb_trim_io

* 20 fF on each output for the switch gates and wiring it drives
CB0 B0 0 20f
CB1 B1 0 20f
CB2 B2 0 20f
CB3 B3 0 20f
CB4 B4 0 20f
CB5 B5 0 20f
CB6 B6 0 20f
CB7 B7 0 20f
CH  HALF    0 20f
CR  CAP_RST 0 20f
CE  REP_EN  0 20f
CS  STROBE  0 20f
CD  DONE    0 20f
CO  HOLD    0 20f

.save i(VDD) v(B7) v(B6) v(HOLD) v(per)

.control
set num_threads=1

* KLU factors this matrix of some 14,000 equations in a fifth of the default
* solver's time. It stays out of the project's options because it breaks
* .noise.
option klu

op
let t_stop = 11 * v(per)
tran 0.5n $&t_stop 0 2n

* Gated for two cycles after reset, one whole period of CMP, and searching
* for four from two cycles after the synchroniser has passed CAL_EN. The
* first of those edges takes the start and opens the hold switches, and the
* second applies the first trial's code.
let period = v(per)[0]
let t_gated = 2 * period
let t_gated_end = 4 * period
let t_search = 7 * period
let t_search_end = 11 * period
meas tran i_gated  avg i(VDD) from=$&t_gated to=$&t_gated_end
meas tran i_search avg i(VDD) from=$&t_search to=$&t_search_end
let gated_ua = -i_gated * 1e6
let search_ua = -i_search * 1e6

* The code is the reset code 67 with HOLD low while gated and the first
* trial's 128 with HOLD high once the search runs, read a quarter cycle
* before each end
let t_gated_read = t_gated_end - period / 4
let t_search_read = t_search_end - period / 4
meas tran gated_b7  find v(B7) at=$&t_gated_read
meas tran gated_b6  find v(B6) at=$&t_gated_read
meas tran search_b7 find v(B7) at=$&t_search_read
meas tran search_b6 find v(B6) at=$&t_search_read
meas tran gated_hold  find v(HOLD) at=$&t_gated_read
meas tran search_hold find v(HOLD) at=$&t_search_read
print gated_ua search_ua gated_b7 gated_b6 search_b7 search_b6 gated_hold search_hold
.endc

.end
