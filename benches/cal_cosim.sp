PHARB calibration at power-up with the RTL co-simulated
* ============================================================================
* cal_cosim.sp    Whole-circuit calibration with the logic in d_cosim
* ============================================================================

.include ../spice/pharb_analog.spice
.include ../spice/pharb_trim_cosim.spice
.include ../spice/pharb_trim_io.spice
.include ../spice/pharb_top.spice
.include common.spice

.param ratio_steps = 0
.include calibration.spice

* The harness's report window is 2 ns (spice/pharb_trim_cosim.spice), and
* no timestep may be longer. ngspice keeps the last definition of a
* parameter, so this one replaces the shared deck's.
.param max_step = 2n

.end
