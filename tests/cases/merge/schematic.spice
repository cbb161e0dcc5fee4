* Small array for the merge tests: two nfet groups and one series pfet group
.subckt tiny VDD VSS VBN VBP DA DB DP
XA   DA  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
XB   DB  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XP   DP  VBP MP  VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XPS  MP  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
.ends tiny
