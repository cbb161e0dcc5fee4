PHARB output ratios after calibration
* ============================================================================
* ratio.sp    Calibration, then every output through its four ratios
* ============================================================================

.include ../spice/pharb_analog.spice
.include ../build/rtl/pharb_trim_gates.spice
.include ../spice/pharb_trim_io.spice
.include ../spice/pharb_top.spice
.include common.spice

.param ratio_steps = 1
.include calibration.spice

.end
