* ============================================================================
* pharb_outputs.spice    Master diode, cascodes and output switches
* ============================================================================
* Units: pfet 5.0/0.5 (cascode unit), pfet 5.0/2.0 (mirror unit), nfet 1.5/1.0
* (sink unit).
* The master is a wide-swing cascoded diode: the mirror gates (VBP) hang on
* the cascode drain (OUT), and VCP puts the mirror's source-drain voltage a
* little above its saturation voltage. Every mirror path has a series pfet
* between its mirror and its cascode, so the master, the replica and every
* output sub-group lose the same drop.

.subckt pharb_outputs VDD VSS VBP DM DLNA0 DLNA1 DLNA2 DLNA3 DMIX0 DMIX1 DMIX2
+ DMIX3 DVCO0 DVCO1 DVCO2 DVCO3 DBB0 DBB1 DBB2 DBB3 DREP DC OUT S_LNA0 S_LNA1
+ S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3 S_BB0
+ S_BB1 S_BB2 S_BB3 REP_EN I_LNA I_MIX I_VCO I_BB IREP

* ----------------------------------------------------------------------------
* Master diode
* ----------------------------------------------------------------------------
* Route from the DAC node to the mirror gates
RJOIN  OUT  VBP  sky130_fd_pr__res_generic_m1 w=0.5 l=10
* Two sub-group switches, always on, give the master the outputs' drop
XSM    DM   VSS  SM   VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
* 8 cascode units, 2.5 uA each, keep VSD - VDSAT above 50 mV at the cold corner
XCM    OUT  VCP  SM   VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8

* ----------------------------------------------------------------------------
* Cascode bias from the trimmed copy
* ----------------------------------------------------------------------------
* 16 sink units each put the 2.2 uA copy in weak inversion, so the sink works
* with 0.1 V across it at the cold corner
XGD    DC   DC   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16
XGS    VCP  DC   VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16
* Weak diode of 4 mirror units in series: its extra VSG over a cascode is the
* mirror's source-drain margin
XGP1   VCP  VCP  G1   VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP2   G1   VCP  G2   VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP3   G2   VCP  G3   VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XGP4   G3   VCP  VDD  VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* About 2 pF of MIM to VDD holds VCP against the charge that a sub-group's
* cascode gives up when its switch closes. The top plate is on VCP.
XDEC   VCP  VDD  sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=1

* ----------------------------------------------------------------------------
* Output sub-groups
* ----------------------------------------------------------------------------
* Each sub-group has its own switch and cascode, half the master's, and its
* cascode gate stays on VCP at every code. A 10/0.15 switch drops about
* 10 mV at 10 uA. Sub-group k of an output conducts while S_<output>k is
* high. A disabled output conducts nothing.
* When a sub-group turns on, its 24 mirror gates leave triode and give up
* channel charge to VBP, and its drain falls about 0.23 V and couples
* through the drawn drain track (27 to 174 fF to VBP in the extraction).
* VBP dips and recovers through the master in some 70 to 140 ns a time
* constant. The 4.8 by 4.8 um MIM (about 50 fF) from each S line to VBP puts
* back about that charge on the same edge; it is sized on the extracted array
* at the three corners, with all 16 sub-groups switched at once.

* lna
XILNA0P SNLNA0  S_LNA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILNA0N SNLNA0  S_LNA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSLNA0  DLNA0   SNLNA0 NLNA0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA0  I_LNA   VCP  NLNA0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKLNA0  VBP     S_LNA0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XILNA1P SNLNA1  S_LNA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILNA1N SNLNA1  S_LNA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSLNA1  DLNA1   SNLNA1 NLNA1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA1  I_LNA   VCP  NLNA1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKLNA1  VBP     S_LNA1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XILNA2P SNLNA2  S_LNA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILNA2N SNLNA2  S_LNA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSLNA2  DLNA2   SNLNA2 NLNA2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA2  I_LNA   VCP  NLNA2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKLNA2  VBP     S_LNA2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XILNA3P SNLNA3  S_LNA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILNA3N SNLNA3  S_LNA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSLNA3  DLNA3   SNLNA3 NLNA3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA3  I_LNA   VCP  NLNA3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKLNA3  VBP     S_LNA3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1

* mix
XIMIX0P SNMIX0  S_MIX0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMIX0N SNMIX0  S_MIX0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSMIX0  DMIX0   SNMIX0 NMIX0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX0  I_MIX   VCP  NMIX0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKMIX0  VBP     S_MIX0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIMIX1P SNMIX1  S_MIX1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMIX1N SNMIX1  S_MIX1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSMIX1  DMIX1   SNMIX1 NMIX1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX1  I_MIX   VCP  NMIX1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKMIX1  VBP     S_MIX1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIMIX2P SNMIX2  S_MIX2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMIX2N SNMIX2  S_MIX2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSMIX2  DMIX2   SNMIX2 NMIX2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX2  I_MIX   VCP  NMIX2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKMIX2  VBP     S_MIX2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIMIX3P SNMIX3  S_MIX3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMIX3N SNMIX3  S_MIX3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSMIX3  DMIX3   SNMIX3 NMIX3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX3  I_MIX   VCP  NMIX3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKMIX3  VBP     S_MIX3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1

* vco
XIVCO0P SNVCO0  S_VCO0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIVCO0N SNVCO0  S_VCO0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSVCO0  DVCO0   SNVCO0 NVCO0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO0  I_VCO   VCP  NVCO0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKVCO0  VBP     S_VCO0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIVCO1P SNVCO1  S_VCO1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIVCO1N SNVCO1  S_VCO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSVCO1  DVCO1   SNVCO1 NVCO1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO1  I_VCO   VCP  NVCO1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKVCO1  VBP     S_VCO1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIVCO2P SNVCO2  S_VCO2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIVCO2N SNVCO2  S_VCO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSVCO2  DVCO2   SNVCO2 NVCO2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO2  I_VCO   VCP  NVCO2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKVCO2  VBP     S_VCO2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIVCO3P SNVCO3  S_VCO3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIVCO3N SNVCO3  S_VCO3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSVCO3  DVCO3   SNVCO3 NVCO3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO3  I_VCO   VCP  NVCO3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKVCO3  VBP     S_VCO3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1

* bb
XIBB0P SNBB0   S_BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBB0N SNBB0   S_BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBB0  DBB0    SNBB0 NBB0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB0  I_BB    VCP  NBB0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKBB0   VBP     S_BB0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIBB1P SNBB1   S_BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBB1N SNBB1   S_BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBB1  DBB1    SNBB1 NBB1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB1  I_BB    VCP  NBB1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKBB1   VBP     S_BB1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIBB2P SNBB2   S_BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBB2N SNBB2   S_BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBB2  DBB2    SNBB2 NBB2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB2  I_BB    VCP  NBB2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKBB2   VBP     S_BB2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XIBB3P SNBB3   S_BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBB3N SNBB3   S_BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSBB3  DBB3    SNBB3 NBB3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB3  I_BB    VCP  NBB3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XKBB3   VBP     S_BB3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* Steered between the capacitor and ODUMP through transmission gates, so it
* stays biased while the capacitor is reset. The gate to IREP has a 10 um
* pfet because its nfet is nearly off near the top of VCAP.
XSREP  DREP  VSS  SREP  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2
XCREP  NREP  VCP  SREP  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XIREPP REP_ENB REP_EN VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIREPN REP_ENB REP_EN VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTREPN NREP  REP_EN  IREP  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTREPP NREP  REP_ENB IREP  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUREPN NREP  REP_ENB ODUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUREPP NREP  REP_EN  ODUMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Holds ODUMP near the capacitor's final voltage for the replica's current
XOD    ODUMP ODUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 mult=6

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  VCP   VSS 120f
CW2  OUT   VSS 40f
CW3  I_LNA VSS 20f
CW4  I_MIX VSS 20f
CW5  I_VCO VSS 20f
CW6  I_BB  VSS 20f
CW7  NREP  VSS 20f
CW8  ODUMP VSS 30f

.ends pharb_outputs
