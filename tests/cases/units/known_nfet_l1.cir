* Known-answer sweep, sky130_fd_pr__nfet_01v8 L=1 um
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vg g 0 0
vd d 0 0.5

va0 d d0 0
x0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
va1 d d1 0
x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

.control
set num_threads=1
save i(va0) @m.x0.msky130_fd_pr__nfet_01v8[gm] @m.x0.msky130_fd_pr__nfet_01v8[gds] i(va1) @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[gds]
dc vg 0.3 0.7 0.05
set wr_singlescale
set wr_vecnames
wrdata known_nfet_l1.dat i(va0) @m.x0.msky130_fd_pr__nfet_01v8[gm] @m.x0.msky130_fd_pr__nfet_01v8[gds] i(va1) @m.x1.msky130_fd_pr__nfet_01v8[gm] @m.x1.msky130_fd_pr__nfet_01v8[gds]
quit
.endc
.end
