* ============================================================================
* pharb_analog.spice    Analog blocks of PHARB wired together
* ============================================================================

.subckt pharb_analog VDD VSS VREF CAP_RST REP_EN STROBE CMP B0 B1 B2 B3 B4 B5 B6
+ B7 HALF HOLD S_LNA0 S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0
+ S_VCO1 S_VCO2 S_VCO3 S_BB0 S_BB1 S_BB2 S_BB3 I_LNA I_MIX I_VCO I_BB

* ----------------------------------------------------------------------------
* Reference and trim DAC
* ----------------------------------------------------------------------------
XBIAS  VDD VSS VBN pharb_bias
XCORE  VDD VSS VBN VBP VBPO OUT D0 D1 D2 D3 D4 D5 D6 D7 DH DM DLNA0 DLNA1
+      DLNA2 DLNA3 DMIX0 DMIX1 DMIX2 DMIX3 DVCO0 DVCO1 DVCO2 DVCO3 DBB0 DBB1
+      DBB2 DBB3 DREP DC pharb_core
XSW    VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 DH B0 B1 B2 B3 B4 B5 B6 B7 HALF OUT DUMP
+      pharb_dac_switch

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XOUT   VDD VSS VBP VBPO DM DLNA0 DLNA1 DLNA2 DLNA3 DMIX0 DMIX1 DMIX2 DMIX3 DVCO0
+      DVCO1 DVCO2 DVCO3 DBB0 DBB1 DBB2 DBB3 DREP DC OUT S_LNA0 S_LNA1 S_LNA2
+      S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3 S_BB0
+      S_BB1 S_BB2 S_BB3 REP_EN HOLD I_LNA I_MIX I_VCO I_BB IREP pharb_outputs

* ----------------------------------------------------------------------------
* Calibration replica and comparator
* ----------------------------------------------------------------------------
XREP   VSS IREP VCAP VREF CAP_RST pharb_replica
XCMP   VDD VSS VCAP VREF STROBE CMP pharb_comparator

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
CW1  VBN  VSS 100f
CW2  VBP  VSS 150f
CW6  VBPO VSS 150f
CW3  OUT  VSS 100f
CW4  VCAP VSS 20f
CW5  VREF VSS 20f

.ends pharb_analog
