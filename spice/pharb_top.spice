* ============================================================================
* pharb_top.spice    PHARB with its trim logic
* ============================================================================

.subckt pharb_top VDD VSS CLK RST_N CAL_EN VREF EN_LNA EN_MIX EN_VCO EN_BB
+ RATIO_LNA0 RATIO_LNA1 RATIO_MIX0 RATIO_MIX1 RATIO_VCO0 RATIO_VCO1 RATIO_BB0
+ RATIO_BB1 DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 I_LNA I_MIX
+ I_VCO I_BB

XA     VDD VSS VREF CAP_RST REP_EN STROBE CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+      TRIM5 TRIM6 TRIM7 HALF HOLD S_LNA0 S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1
+      S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3 S_BB0 S_BB1 S_BB2 S_BB3 I_LNA
+      I_MIX I_VCO I_BB pharb_analog
XL     VDD VSS CLK RST_N CAL_EN CMP EN_LNA EN_MIX EN_VCO EN_BB RATIO_LNA0
+      RATIO_LNA1 RATIO_MIX0 RATIO_MIX1 RATIO_VCO0 RATIO_VCO1 RATIO_BB0
+      RATIO_BB1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 HALF CAP_RST
+      REP_EN STROBE DONE HOLD S_LNA0 S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2
+      S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3 S_BB0 S_BB1 S_BB2 S_BB3 pharb_trim_io

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  CAP_RST VSS 20f
CW2  REP_EN  VSS 20f
CW3  STROBE  VSS 20f
CW4  CMP     VSS 20f
CW5  HALF    VSS 20f
CW6  HOLD    VSS 20f

.ends pharb_top
