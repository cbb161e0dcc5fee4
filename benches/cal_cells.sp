PHARB calibration with the logic as transistor cells
* ============================================================================
* cal_cells.sp    Whole-circuit calibration with the routed logic's cells
* ============================================================================

.include ../spice/pharb_analog.spice
.include ../spice/pharb_trim_io_cells.spice
.include ../spice/pharb_top.spice
.include common.spice

.param ratio_steps = 0
.include calibration.spice

.end
