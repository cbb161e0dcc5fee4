* ============================================================================
* pharb_bias.spice    Weak-inversion beta-multiplier reference
* ============================================================================
* Units: nfet 1.5/1.0 (reference unit), pfet 5.0/2.0 (mirror unit).
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) for each unit.

.subckt pharb_bias VDD VSS VBN

* ----------------------------------------------------------------------------
* Core pair, K = 8
* ----------------------------------------------------------------------------
* 36 units keep the 2.5 uA branch near IC = 0.1, so the current stays PTAT over R
XN1  NG  NG  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=36  mult=36
* 288 units, the K = 8 side
XN2  PG  NG  NS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=288 mult=288

* ----------------------------------------------------------------------------
* Degeneration, 6 x 18 um of res_high_po
* ----------------------------------------------------------------------------
* n*Vt*ln(8)/R sets about 2.5 uA at typical. The branch current is kept well
* above 1 uA at the slow cold corner, where R is high and Vt low, and it sets
* most of the output noise.
XR1  NS  R1  VSS sky130_fd_pr__res_high_po w=1.41 l=18
XR2  R1  R2  VSS sky130_fd_pr__res_high_po w=1.41 l=18
XR3  R2  R3  VSS sky130_fd_pr__res_high_po w=1.41 l=18
XR4  R3  R4  VSS sky130_fd_pr__res_high_po w=1.41 l=18
XR5  R4  R5  VSS sky130_fd_pr__res_high_po w=1.41 l=18
XR6  R5  VSS VSS sky130_fd_pr__res_high_po w=1.41 l=18

* ----------------------------------------------------------------------------
* pfet mirror and DAC diode feed
* ----------------------------------------------------------------------------
* 2 units a branch
XP1  NG  PG  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2  mult=2
XP2  PG  PG  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2  mult=2
* 8 units give the 10 uA DAC diode branch, so VBN settles in well under a microsecond
XP3  VBN PG  VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8  mult=8

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Long weak pull-up, about 0.3 uA, sets the start-up residue
XS1  SA  VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2  SX  VSS SA  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 16 units beat the pull-up by four at the running NG, so SX sits near VSS
XS3  SX  NG  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16
* Kick: pulls PG down while the reference is off
XS4  PG  SX  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  NG  VSS 20f
CW2  PG  VSS 30f
CW3  NS  VSS 20f
CW4  VBN VSS 150f

.ends pharb_bias
