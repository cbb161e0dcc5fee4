* ============================================================================
* pharb_dac_switch.spice    DAC steering switches and dump load
* ============================================================================
* Each group is steered to OUT or to DUMP by an nfet pair in triode. With
* Bk high the group adds to OUT. Switch widths follow the group currents
* from bit 3 up, so every group drops the same 1.5 mV or less. An element
* loses about 0.4% of its current for every 10 mV of lost drain voltage, so
* a fixed-width switch would cost the MSB half an LSB of DNL.

.subckt pharb_dac_switch VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 DH B0 B1 B2 B3 B4 B5
+ B6 B7 HALF OUT DUMP

* ----------------------------------------------------------------------------
* Steering pairs with local inverters
* ----------------------------------------------------------------------------
* bit 0
XI0P BN0  B0   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI0N BN0  B0   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0O D0   B0   OUT  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0D D0   BN0  DUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XI1P BN1  B1   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N BN1  B1   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1O D1   B1   OUT  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1D D1   BN1  DUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XI2P BN2  B2   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N BN2  B2   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2O D2   B2   OUT  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2D D2   BN2  DUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XI3P BN3  B3   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N BN3  B3   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3O D3   B3   OUT  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3D D3   BN3  DUMP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 4
XI4P BN4  B4   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N BN4  B4   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4O D4   B4   OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4D D4   BN4  DUMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 5
XI5P BN5  B5   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI5N BN5  B5   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5O D5   B5   OUT  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5D D5   BN5  DUMP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 6
XI6P BN6  B6   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI6N BN6  B6   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6O D6   B6   OUT  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6D D6   BN6  DUMP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 7
XI7P BN7  B7   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI7N BN7  B7   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS7O D7   B7   OUT  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS7D D7   BN7  DUMP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half-LSB element
XIHP BNH  HALF VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIHN BNH  HALF VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSHO DH   HALF OUT  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHD DH   BNH  DUMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ----------------------------------------------------------------------------
* Dump load
* ----------------------------------------------------------------------------
* A pfet diode like the master holds DUMP near OUT, so a group keeps its drain
* voltage when it is steered and kicks little charge onto VBN.
XLOAD  DUMP DUMP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 mult=48

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1  OUT  VSS 80f
CW2  DUMP VSS 80f

.ends pharb_dac_switch
