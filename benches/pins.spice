* ============================================================================
* pins.spice    Output pins through the trim logic
* ============================================================================

* The enable and ratio pins reach the sub-group switches through the logic's
* gate netlist and its buffers, as in the full circuit. The logic is held in
* reset with its clock stopped, where it passes the pins straight through as
* it does after DONE. Its code and control outputs are left open.
.subckt bench_pins VDD VSS EN_LNA EN_MIX EN_VCO EN_BB RATIO_LNA0 RATIO_LNA1
+ RATIO_MIX0 RATIO_MIX1 RATIO_VCO0 RATIO_VCO1 RATIO_BB0 RATIO_BB1 S_LNA0 S_LNA1
+ S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3 S_BB0
+ S_BB1 S_BB2 S_BB3
XL VDD VSS VSS VSS VSS VSS EN_LNA EN_MIX EN_VCO EN_BB RATIO_LNA0 RATIO_LNA1
+  RATIO_MIX0 RATIO_MIX1 RATIO_VCO0 RATIO_VCO1 RATIO_BB0 RATIO_BB1
+  B0 B1 B2 B3 B4 B5 B6 B7 HALF CAP_RST REP_EN STROBE DONE HOLD
+  S_LNA0 S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2
+  S_VCO3 S_BB0 S_BB1 S_BB2 S_BB3 pharb_trim_io
.ends bench_pins
