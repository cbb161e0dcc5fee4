PHARB outputs held through a recalibration
* ============================================================================
* hold.sp    Calibration, then a second one with the same VREF
* ============================================================================

.include ../spice/pharb_analog.spice
.include ../build/rtl/pharb_trim_gates.spice
.include ../spice/pharb_trim_io.spice
.include ../spice/pharb_top.spice
.include common.spice

.param ratio_steps = 0
.include calibration.spice

* ngspice keeps the last definition of a parameter
.param recal = 1

.end
