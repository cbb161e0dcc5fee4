* Mirror array for the merge tests: a master and one output in two sub-groups
.subckt split VDD VBP DM DQ0 DQ1
XMAST DM  VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
XQ0   DQ0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XQ1   DQ1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
XDUMP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
.ends split
