* ============================================================================
* pharb_top.spice    PHARB with its trim logic
* ============================================================================

.subckt pharb_top VDD VSS CLK RST_N CAL_EN VREF EN_LNA EN_MIX EN_VCO EN_BB DONE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 I_LNA I_MIX I_VCO I_BB

XA     VDD VSS VREF CAP_RST REP_EN STROBE CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+      TRIM5 TRIM6 TRIM7 HALF EN_LNA EN_MIX EN_VCO EN_BB I_LNA I_MIX I_VCO I_BB
+      pharb_analog
XL     VDD VSS CLK RST_N CAL_EN CMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+      TRIM7 HALF CAP_RST REP_EN STROBE DONE pharb_trim_io

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  CAP_RST VSS 20f
CW2  REP_EN  VSS 20f
CW3  STROBE  VSS 20f
CW4  CMP     VSS 20f
CW5  HALF    VSS 20f

.ends pharb_top
