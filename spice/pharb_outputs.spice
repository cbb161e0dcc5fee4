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

.subckt pharb_outputs VDD VSS VBP VBPO DM DLNA0 DLNA1 DLNA2 DLNA3 DMIX0 DMIX1
+ DMIX2 DMIX3 DVCO0 DVCO1 DVCO2 DVCO3 DBB0 DBB1 DBB2 DBB3 DREP DC OUT S_LNA0
+ S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3
+ S_BB0 S_BB1 S_BB2 S_BB3 REP_EN HOLD I_LNA I_MIX I_VCO I_BB IREP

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
* About 2 pF of MIM to VDD holds the outputs' cascode bias against the
* charge that a sub-group's cascode gives up when its switch closes. The top
* plate is on VCPO.
XDEC   VCPO VDD  sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=1

* ----------------------------------------------------------------------------
* Hold switches
* ----------------------------------------------------------------------------
* HOLD opens both while the search runs, so the outputs keep their mirror
* gates (VBPO) and cascode gates (VCPO) as the trial codes move VBP and VCP.
* No current flows through them. The logic opens them a cycle before it
* moves anything else, and the gates switch fast, so no kick reaches a held
* net through a half-open switch or a slowly driven gate.
XIHP   HOLDB HOLD  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIHN   HOLDB HOLD  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VBPO carries the outputs' share of every sub-group switch's kick, so its
* switch is wide (about 100 Ohm) to keep the master's low impedance on it
* between searches, and 5 pF of MIM spreads the kick. Together they hold the
* crosstalk as low as a single VBP, and the switch's charge moves a held
* output by about 0.3%.
XHBN   VBP   HOLDB VBPO VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHBP   VBP   HOLD  VBPO VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBO   VBPO  VDD  sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1
* VCP's own source is weak and XDEC holds VCPO, so a small switch serves. A
* 20 um nfet here moved VCPO 1.8 mV as it opened at ss_cold.
XHCN   VCP   HOLDB VCPO VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHCP   VCP   HOLD  VCPO VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output sub-groups
* ----------------------------------------------------------------------------
* Each sub-group has its own switch and cascode, half the master's. Sub-group
* k of an output conducts while S_<output>k is high, and a disabled output
* conducts nothing. A 10/0.15 switch drops about 10 mV at 10 uA.
* When a switch closes, its drain falls about 0.23 V and its cascode's source
* rises, so the sub-group's 24 mirror gates give up channel charge to VBPO and
* the cascode's gate charge lands on its cascode bias. Three measures keep
* that from the other outputs:
* - The switch gate SN is driven by a weak inverter and holds a 50 fF MIM, so
*   it ramps in about 20 ns at tt, and the kick spreads over the ramp.
* - The 4 by 4 um MIM (about 35 fF) from VBPO to SP puts back the mirror's
*   charge. SP is driven by a matched weak inverter from the complement of S,
*   so it ramps with SN and its charge arrives with the kick. It is sized on
*   the extracted array at the three corners, with every output stepped and
*   all 16 sub-groups enabled at once.
* - Each output's cascode gates sit on their own node, VCP_<output>, fed from
*   VCPO through 30 kOhm with 1 pF to VDD, so one output's cascode charge
*   stays off the others' cascodes.

* lna
XFLNA   VCPO  VCP_LNA VSS sky130_fd_pr__res_high_po w=0.35 l=33
XFCLNA  VCP_LNA VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XILNA0P SNLNA0 S_LNA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILNA0N SNLNA0 S_LNA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLLNA0  SNLNA0 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJLNA0P SBLNA0 S_LNA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJLNA0N SBLNA0 S_LNA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA0P SPLNA0 SBLNA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA0N SPLNA0 SBLNA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKLNA0  VBPO  SPLNA0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSLNA0  DLNA0  SNLNA0 NLNA0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA0  I_LNA  VCP_LNA NLNA0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XILNA1P SNLNA1 S_LNA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILNA1N SNLNA1 S_LNA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLLNA1  SNLNA1 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJLNA1P SBLNA1 S_LNA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJLNA1N SBLNA1 S_LNA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA1P SPLNA1 SBLNA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA1N SPLNA1 SBLNA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKLNA1  VBPO  SPLNA1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSLNA1  DLNA1  SNLNA1 NLNA1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA1  I_LNA  VCP_LNA NLNA1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XILNA2P SNLNA2 S_LNA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILNA2N SNLNA2 S_LNA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLLNA2  SNLNA2 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJLNA2P SBLNA2 S_LNA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJLNA2N SBLNA2 S_LNA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA2P SPLNA2 SBLNA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA2N SPLNA2 SBLNA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKLNA2  VBPO  SPLNA2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSLNA2  DLNA2  SNLNA2 NLNA2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA2  I_LNA  VCP_LNA NLNA2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XILNA3P SNLNA3 S_LNA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XILNA3N SNLNA3 S_LNA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLLNA3  SNLNA3 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJLNA3P SBLNA3 S_LNA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJLNA3N SBLNA3 S_LNA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA3P SPLNA3 SBLNA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLNA3N SPLNA3 SBLNA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKLNA3  VBPO  SPLNA3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSLNA3  DLNA3  SNLNA3 NLNA3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLNA3  I_LNA  VCP_LNA NLNA3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* mix
XFMIX   VCPO  VCP_MIX VSS sky130_fd_pr__res_high_po w=0.35 l=33
XFCMIX  VCP_MIX VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XIMIX0P SNMIX0 S_MIX0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMIX0N SNMIX0 S_MIX0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLMIX0  SNMIX0 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJMIX0P SBMIX0 S_MIX0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJMIX0N SBMIX0 S_MIX0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX0P SPMIX0 SBMIX0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX0N SPMIX0 SBMIX0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMIX0  VBPO  SPMIX0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSMIX0  DMIX0  SNMIX0 NMIX0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX0  I_MIX  VCP_MIX NMIX0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIMIX1P SNMIX1 S_MIX1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMIX1N SNMIX1 S_MIX1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLMIX1  SNMIX1 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJMIX1P SBMIX1 S_MIX1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJMIX1N SBMIX1 S_MIX1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX1P SPMIX1 SBMIX1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX1N SPMIX1 SBMIX1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMIX1  VBPO  SPMIX1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSMIX1  DMIX1  SNMIX1 NMIX1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX1  I_MIX  VCP_MIX NMIX1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIMIX2P SNMIX2 S_MIX2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMIX2N SNMIX2 S_MIX2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLMIX2  SNMIX2 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJMIX2P SBMIX2 S_MIX2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJMIX2N SBMIX2 S_MIX2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX2P SPMIX2 SBMIX2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX2N SPMIX2 SBMIX2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMIX2  VBPO  SPMIX2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSMIX2  DMIX2  SNMIX2 NMIX2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX2  I_MIX  VCP_MIX NMIX2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIMIX3P SNMIX3 S_MIX3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMIX3N SNMIX3 S_MIX3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLMIX3  SNMIX3 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJMIX3P SBMIX3 S_MIX3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJMIX3N SBMIX3 S_MIX3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX3P SPMIX3 SBMIX3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRMIX3N SPMIX3 SBMIX3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKMIX3  VBPO  SPMIX3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSMIX3  DMIX3  SNMIX3 NMIX3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCMIX3  I_MIX  VCP_MIX NMIX3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* vco
XFVCO   VCPO  VCP_VCO VSS sky130_fd_pr__res_high_po w=0.35 l=33
XFCVCO  VCP_VCO VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XIVCO0P SNVCO0 S_VCO0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIVCO0N SNVCO0 S_VCO0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLVCO0  SNVCO0 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJVCO0P SBVCO0 S_VCO0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJVCO0N SBVCO0 S_VCO0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO0P SPVCO0 SBVCO0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO0N SPVCO0 SBVCO0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKVCO0  VBPO  SPVCO0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSVCO0  DVCO0  SNVCO0 NVCO0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO0  I_VCO  VCP_VCO NVCO0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIVCO1P SNVCO1 S_VCO1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIVCO1N SNVCO1 S_VCO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLVCO1  SNVCO1 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJVCO1P SBVCO1 S_VCO1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJVCO1N SBVCO1 S_VCO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO1P SPVCO1 SBVCO1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO1N SPVCO1 SBVCO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKVCO1  VBPO  SPVCO1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSVCO1  DVCO1  SNVCO1 NVCO1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO1  I_VCO  VCP_VCO NVCO1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIVCO2P SNVCO2 S_VCO2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIVCO2N SNVCO2 S_VCO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLVCO2  SNVCO2 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJVCO2P SBVCO2 S_VCO2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJVCO2N SBVCO2 S_VCO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO2P SPVCO2 SBVCO2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO2N SPVCO2 SBVCO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKVCO2  VBPO  SPVCO2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSVCO2  DVCO2  SNVCO2 NVCO2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO2  I_VCO  VCP_VCO NVCO2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIVCO3P SNVCO3 S_VCO3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIVCO3N SNVCO3 S_VCO3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLVCO3  SNVCO3 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJVCO3P SBVCO3 S_VCO3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJVCO3N SBVCO3 S_VCO3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO3P SPVCO3 SBVCO3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRVCO3N SPVCO3 SBVCO3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKVCO3  VBPO  SPVCO3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSVCO3  DVCO3  SNVCO3 NVCO3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCVCO3  I_VCO  VCP_VCO NVCO3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

* bb
XFBB    VCPO  VCP_BB VSS sky130_fd_pr__res_high_po w=0.35 l=33
XFCBB   VCP_BB VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XIBB0P  SNBB0 S_BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBB0N  SNBB0 S_BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLBB0   SNBB0 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJBB0P  SBBB0 S_BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJBB0N  SBBB0 S_BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB0P  SPBB0 SBBB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB0N  SPBB0 SBBB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKBB0   VBPO  SPBB0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSBB0   DBB0  SNBB0 NBB0 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB0   I_BB  VCP_BB NBB0 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIBB1P  SNBB1 S_BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBB1N  SNBB1 S_BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLBB1   SNBB1 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJBB1P  SBBB1 S_BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJBB1N  SBBB1 S_BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB1P  SPBB1 SBBB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB1N  SPBB1 SBBB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKBB1   VBPO  SPBB1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSBB1   DBB1  SNBB1 NBB1 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB1   I_BB  VCP_BB NBB1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIBB2P  SNBB2 S_BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBB2N  SNBB2 S_BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLBB2   SNBB2 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJBB2P  SBBB2 S_BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJBB2N  SBBB2 S_BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB2P  SPBB2 SBBB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB2N  SPBB2 SBBB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKBB2   VBPO  SPBB2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSBB2   DBB2  SNBB2 NBB2 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB2   I_BB  VCP_BB NBB2 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XIBB3P  SNBB3 S_BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBB3N  SNBB3 S_BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XLBB3   SNBB3 VDD  sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 m=1
XJBB3P  SBBB3 S_BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XJBB3N  SBBB3 S_BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB3P  SPBB3 SBBB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRBB3N  SPBB3 SBBB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42
XKBB3   VBPO  SPBB3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1
XSBB3   DBB3  SNBB3 NBB3 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBB3   I_BB  VCP_BB NBB3 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4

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
CW9  VCPO  VSS 60f
CW2  OUT   VSS 40f
CW3  I_LNA VSS 20f
CW4  I_MIX VSS 20f
CW5  I_VCO VSS 20f
CW6  I_BB  VSS 20f
CW7  NREP  VSS 20f
CW8  ODUMP VSS 30f

.ends pharb_outputs
