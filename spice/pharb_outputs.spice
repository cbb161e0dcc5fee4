* ============================================================================
* pharb_outputs.spice    Master diode, cascodes and output steering
* ============================================================================
* Units: pfet 5.0/0.5 (cascode unit), pfet 5.0/2.0 (mirror unit), nfet 1.5/1.0
* (sink unit).
* The master is a wide-swing cascoded diode: the mirror gates (VBP) hang on
* the cascode drain (OUT), and VCP puts the mirror's source-drain voltage a
* little above its saturation voltage.

.subckt pharb_outputs VDD VSS VBP DM DLNA DMIX DVCO DBB DREP DC OUT EN_LNA
+ EN_MIX EN_VCO EN_BB REP_EN I_LNA I_MIX I_VCO I_BB IREP

* ----------------------------------------------------------------------------
* Master diode
* ----------------------------------------------------------------------------
* Route from the DAC node to the mirror gates
RJOIN  OUT  VBP  sky130_fd_pr__res_generic_m1 w=0.5 l=10
* 8 cascode units, 2.5 uA each, keep VSD - VDSAT above 50 mV at the cold corner
XCM    OUT  VCP  DM   VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8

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

* ----------------------------------------------------------------------------
* Outputs and replica
* ----------------------------------------------------------------------------
* Each output steers between its pin and ODUMP through transmission gates,
* so the mirror stays biased while the output is disabled. The pin gate's
* pfet is 10 um wide because its nfet is nearly off with the pin at
* VDD - 0.6 V, and it must still drop well under 50 mV at 30 uA there at the
* slow cold corner.
* lna
XCLNA  NLNA  VCP  DLNA  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XILNAP EN_LNAB EN_LNA VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILNAN EN_LNAB EN_LNA VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTLNAN NLNA  EN_LNA  I_LNA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTLNAP NLNA  EN_LNAB I_LNA VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XULNAN NLNA  EN_LNAB ODUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XULNAP NLNA  EN_LNA  ODUMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mix
XCMIX  NMIX  VCP  DMIX  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XIMIXP EN_MIXB EN_MIX VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMIXN EN_MIXB EN_MIX VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTMIXN NMIX  EN_MIX  I_MIX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTMIXP NMIX  EN_MIXB I_MIX VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUMIXN NMIX  EN_MIXB ODUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUMIXP NMIX  EN_MIX  ODUMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vco
XCVCO  NVCO  VCP  DVCO  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XIVCOP EN_VCOB EN_VCO VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIVCON EN_VCOB EN_VCO VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTVCON NVCO  EN_VCO  I_VCO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTVCOP NVCO  EN_VCOB I_VCO VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUVCON NVCO  EN_VCOB ODUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUVCOP NVCO  EN_VCO  ODUMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bb
XCBB   NBB   VCP  DBB   VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XIBBP EN_BBB  EN_BB  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBBN EN_BBB  EN_BB  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBBN NBB   EN_BB   I_BB  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTBBP NBB   EN_BBB  I_BB  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUBBN NBB   EN_BBB  ODUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUBBP NBB   EN_BB   ODUMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica
XCREP  NREP  VCP  DREP  VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 mult=8
XIREPP REP_ENB REP_EN VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIREPN REP_ENB REP_EN VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTREPN NREP  REP_EN  IREP  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTREPP NREP  REP_ENB IREP  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XUREPN NREP  REP_ENB ODUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUREPP NREP  REP_EN  ODUMP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ----------------------------------------------------------------------------
* Output dump
* ----------------------------------------------------------------------------
* Holds ODUMP near the load voltage, 0.6 to 0.8 V for 20 to 100 uA
XOD    ODUMP ODUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 mult=6

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  VCP   VSS 60f
CW2  OUT   VSS 40f
CW3  NLNA  VSS 20f
CW4  NMIX  VSS 20f
CW5  NVCO  VSS 20f
CW6  NBB   VSS 20f
CW7  NREP  VSS 20f
CW8  ODUMP VSS 60f

.ends pharb_outputs
