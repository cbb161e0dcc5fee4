* ============================================================================
* pharb_core.spice    Matched unit array of DAC and mirrors
* ============================================================================
* Units: nfet 4.0/2.0 (DAC unit, 34 nA), pfet 5.0/2.0 (mirror unit, 1.1 uA).
* One DAC element is 4 nfet units (32 um2, 0.135 uA at typical).
* Each group is one kit device with m = mult = N, so it carries N unit
* currents and one mismatch draw scaled by 1/sqrt(N). Groups that must
* differ from each other are separate instances.
* Junctions: ad = as = 0.29*w, pd = ps = 2*(w + 0.29) for each unit.

.subckt pharb_core VDD VSS VBN VBP DB D0 D1 D2 D3 D4 D5 D6 D7 DH DM DLNA DMIX
+ DVCO DBB DREP DC

* ----------------------------------------------------------------------------
* DAC diode and elements (nfet)
* ----------------------------------------------------------------------------
* 74 elements carry the 10 uA diode branch at the elements' density
XDIODE VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=296  mult=296
* 68 base elements set the bottom of the range, so a step is at most 1/68
XBASE  DB  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=272  mult=272
* Binary bits, 1 to 128 elements
XB0    D0  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4    mult=4
XB1    D1  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8    mult=8
XB2    D2  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16   mult=16
XB3    D3  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32   mult=32
XB4    D4  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64   mult=64
XB5    D5  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=128  mult=128
XB6    D6  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=256  mult=256
XB7    D7  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=512  mult=512
* Half-LSB element, 2 units
XHALF  DH  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2    mult=2

* ----------------------------------------------------------------------------
* Mirror groups (pfet)
* ----------------------------------------------------------------------------
* 18 units (180 um2) hold each output to 0.53% sigma at the cold corner
XMAST  DM   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18   mult=18
XLNA   DLNA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18   mult=18
XMIX   DMIX VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18   mult=18
XVCO   DVCO VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18   mult=18
XBB    DBB  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18   mult=18
XREP   DREP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=18   mult=18
* Trimmed copy for the cascode bias, 2 units (2.2 uA)
XCOPY  DC   VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2    mult=2

* ----------------------------------------------------------------------------
* Dummies
* ----------------------------------------------------------------------------
* Ring units of each array, tied off
XDUMN  VSS  VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32   mult=32
XDUMP  VDD  VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16   mult=16

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  VBN  VSS 400f
CW2  VBP  VSS 150f
CW3  DB   VSS 60f
CW4  D0   VSS 20f
CW5  D1   VSS 20f
CW6  D2   VSS 25f
CW7  D3   VSS 30f
CW8  D4   VSS 40f
CW9  D5   VSS 50f
CW10 D6   VSS 60f
CW11 D7   VSS 80f
CW12 DH   VSS 20f
CW13 DM   VSS 30f
CW14 DLNA VSS 30f
CW15 DMIX VSS 30f
CW16 DVCO VSS 30f
CW17 DBB  VSS 30f
CW18 DREP VSS 30f
CW19 DC   VSS 20f

.ends pharb_core
