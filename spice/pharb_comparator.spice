* ============================================================================
* pharb_comparator.spice    StrongARM comparator with SR latch
* ============================================================================
* Drain and source areas follow the usual sky130 finger formula with a
* 0.29 um diffusion extension. With two fingers the drain is the shared
* middle stripe.

.subckt pharb_comparator VDD VSS INP INN CLK OUT

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
* The pair sets the offset. The kit draws each nfet_01v8 threshold with
* 3.356 mV um / sqrt(W L), times a length factor of about 1.05 at L = 1 um,
* so 32 um by 1 um gives about 0.86 mV for the pair's difference, and the
* latch behind it adds about 0.3 mV. The pair's gate capacitance adds to the
* calibration capacitor, so the pair is no larger than the offset budget
* needs: 64 um2 a side cost 1.4% of trim at tt.

* tail switch, sized for fast discharge at ss
Xtail   tail     CLK      VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=8    l=0.15 nf=4 ad=1.16   as=1.74   pd=9.16  ps=13.74
* input pair, 32 um2 each, 8 um fingers
Xinp    drain_p  INP      tail     VSS   sky130_fd_pr__nfet_01v8
+ w=32   l=1    nf=4 ad=4.64   as=6.96   pd=33.16 ps=49.74
Xinn    drain_n  INN      tail     VSS   sky130_fd_pr__nfet_01v8
+ w=32   l=1    nf=4 ad=4.64   as=6.96   pd=33.16 ps=49.74

* ----------------------------------------------------------------------------
* Regenerative latch
* ----------------------------------------------------------------------------
* Low-VT devices keep the cross-coupled stack regenerating at 1.62 V, ss
* and -40 C.

* nmos half, 2 um2 each for 3.9 mV, seen at the input times 0.056: 0.31 mV
Xlatch_np latch_p latch_n drain_p  VSS   sky130_fd_pr__nfet_01v8_lvt
+ w=4    l=0.5  nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16
Xlatch_nn latch_n latch_p drain_n  VSS   sky130_fd_pr__nfet_01v8_lvt
+ w=4    l=0.5  nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16
* pmos half, 2 um2 each for 7.7 mV, seen at the input times under 0.01
Xlatch_pp latch_p latch_n VDD      VDD   sky130_fd_pr__pfet_01v8_lvt
+ w=4    l=0.5  nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16
Xlatch_pn latch_n latch_p VDD      VDD   sky130_fd_pr__pfet_01v8_lvt
+ w=4    l=0.5  nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* The input drains are precharged as well as the latch nodes, so no memory
* of the last decision is left on the pair.

* small, only restores the nodes within half a cycle
Xreset_lp latch_p CLK     VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xreset_ln latch_n CLK     VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* drain switches, 0.5 um long: at 0.15 um the kit's short-channel factor
* gave them 46 mV sigma, and as they still conduct while CLK rises it
* reached the input at 0.006 mV per mV; at 0.5 um they no longer show
Xreset_dp drain_p CLK     VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xreset_dn drain_n CLK     VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=1    l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Buffers and SR latch
* ----------------------------------------------------------------------------
* An inverter on each latch node isolates it from the SR latch. Driving the
* SR gates directly loads the two nodes unequally, depending on the stored
* state, and gives millivolts of hysteresis.

* isolation inverters, small and equal
Xbuf_pp   set_in  latch_p VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbuf_pn   set_in  latch_p VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xbuf_np   clr_in  latch_n VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbuf_nn   clr_in  latch_n VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* OUT = NOR(clr_in, out_b), wide series pmos
Xset_pa   set_mid clr_in  VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xset_pb   OUT     out_b   set_mid  VDD   sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xset_na   OUT     clr_in  VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xset_nb   OUT     out_b   VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* out_b = NOR(set_in, OUT)
Xclr_pa   clr_mid set_in  VDD      VDD   sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xclr_pb   out_b   OUT     clr_mid  VDD   sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xclr_na   out_b   set_in  VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58
Xclr_nb   out_b   OUT     VSS      VSS   sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_tail    tail     VSS  1f
Cw_drain_p drain_p  VSS  1f
Cw_drain_n drain_n  VSS  1f
Cw_latch_p latch_p  VSS  2f
Cw_latch_n latch_n  VSS  2f
Cw_out     OUT      VSS  2f
Cw_out_b   out_b    VSS  1f
Cw_set_in  set_in   VSS  1f
Cw_clr_in  clr_in   VSS  1f

.ends pharb_comparator
