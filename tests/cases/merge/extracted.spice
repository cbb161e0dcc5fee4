* tiny, extracted by Magic
.subckt tiny VDD VSS VBN VBP DA DB DP
X0 DA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.1 pd=8.6 ps=8.5
X1 VSS VBN DA VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.1 as=1.2 pd=8.5 ps=8.6
X2 DA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.2 as=1.1 pd=8.6 ps=8.5
X3 DB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
X4 a_10_20# VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
X5 DP VBP a_10_20# VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
X6 a_10_20# VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
X7 DP VBP a_10_20# VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw0 DA VSS 2f
Cw1 a_10_20# VSS 1.5f
Cw2 DB VBN 0.5f
.ends tiny
