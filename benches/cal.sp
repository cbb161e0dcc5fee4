PHARB calibration at power-up with the trim logic acting
* ============================================================================
* cal.sp    Whole-circuit calibration with the logic's gate netlist
* ============================================================================

.include ../spice/pharb_analog.spice
.include ../build/rtl/pharb_trim_gates.spice
.include ../spice/pharb_trim_io.spice
.include ../spice/pharb_top.spice
.include common.spice

.param ratio_steps = 0
.include calibration.spice

.end
