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

.end
