* ============================================================================
* pharb_core.spice    Matched unit array of DAC and mirrors
* ============================================================================
* Units: nfet 4.0/2.0 (DAC unit, 17 nA), pfet 5.0/2.0 (mirror unit).
* A DAC element is 8 nfet units in parallel (64 um2, 0.135 uA at typical).
* Each group is one kit device with m = mult = N, so it carries N unit
* currents and one mismatch draw scaled by 1/sqrt(N). Groups that must
* differ from each other are separate instances.
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) for each unit.

.subckt pharb_core VDD VSS VBN VBP VBPO DB D0 D1 D2 D3 D4 D5 D6 D7 DH DM DLNA0
+ DLNA1 DLNA2 DLNA3 DMIX0 DMIX1 DMIX2 DMIX3 DVCO0 DVCO1 DVCO2 DVCO3 DBB0 DBB1
+ DBB2 DBB3 DREP DC

* ----------------------------------------------------------------------------
* DAC diode and elements (nfet)
* ----------------------------------------------------------------------------
* 74 elements carry the 10 uA diode branch at the elements' density
XDIODE VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=592  mult=592
* 68 base elements set the bottom of the range, so a step is at most 1/68
XBASE  DB  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=544  mult=544
* Binary bits, 1 to 128 elements. 64 um2 an element holds the worst DNL of
* 30 mismatch samples near 0.45 LSB at the slow cold corner.
XB0    D0  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8    mult=8
XB1    D1  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16   mult=16
XB2    D2  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32   mult=32
XB3    D3  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64   mult=64
XB4    D4  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=128  mult=128
XB5    D5  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=256  mult=256
XB6    D6  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=512  mult=512
XB7    D7  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1024 mult=1024
* Half-LSB element, 4 units
XHALF  DH  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4    mult=4

* ----------------------------------------------------------------------------
* Mirror groups (pfet)
* ----------------------------------------------------------------------------
* The master and the replica keep 48 units (480 um2), which hold the output
* pair sigma near 0.7% at the slow cold corner. Series pairs matched a little
* better but slowed the master's settling after each trial step and took
* mirror headroom.
XMAST  DM   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 mult=48
XREP   DREP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 mult=48
* Each output is four sub-groups of 24 units, half the master, so every unit
* carries the same current at every ratio and each sub-group draws its own
* mismatch. Their gates are on VBPO, which is held apart from VBP while the
* search runs.
XLNA0  DLNA0  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XLNA1  DLNA1  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XLNA2  DLNA2  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XLNA3  DLNA3  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XMIX0  DMIX0  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XMIX1  DMIX1  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XMIX2  DMIX2  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XMIX3  DMIX3  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XVCO0  DVCO0  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XVCO1  DVCO1  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XVCO2  DVCO2  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XVCO3  DVCO3  VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XBB0   DBB0   VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XBB1   DBB1   VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XBB2   DBB2   VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
XBB3   DBB3   VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 mult=24
* Trimmed copy for the cascode bias, 4 units (1.7 uA)
XCOPY  DC   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4  mult=4

* ----------------------------------------------------------------------------
* Dummies
* ----------------------------------------------------------------------------
* Ring and filler units of each array, tied off
XDUMN  VSS  VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=252  mult=252
XDUMP  VDD  VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=140  mult=140

.ends pharb_core
