* ============================================================================
* pharb_replica.spice    Calibration and hold MIM capacitors with reset
* ============================================================================

.subckt pharb_replica VSS IREP VCAP VREF RST

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------
* Four 35.2 um squares per capacitor give 10.0 pF at the typical corner
* once the kit's edge growth is added. The hold capacitor on VREF matches
* the calibration capacitor so comparator kickback stays common mode.

Xcal   VCAP  VSS  sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=4 mult=4
Xhold  VREF  VSS  sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=4 mult=4

* ----------------------------------------------------------------------------
* Reset switch
* ----------------------------------------------------------------------------
* About 200 ohm on-resistance at ss, 1.62 V and -40 C gives a 2.2 ns time
* constant, so 1 V on VCAP falls below 1 uV within the 50 ns reset cycle.
* On release the channel charge and the gate overlap step leave -0.3 mV to
* -0.5 mV on VCAP across the corners, well inside the 2.4 mV budget. The
* drain is the shared middle stripe to keep junction capacitance off VCAP.

Xreset VCAP  RST  VSS  VSS  sky130_fd_pr__nfet_01v8
+ w=4    l=0.15 nf=2 ad=0.58   as=1.16   pd=4.58  ps=9.16

* ----------------------------------------------------------------------------
* Replica current strap
* ----------------------------------------------------------------------------
* A 20-square metal 3 strap (about 1 ohm) models the route from the replica
* mirror to the capacitor. The replica is parked while the comparator
* decides, so the strap drops nothing at the moment of comparison.

Rstrap IREP  VCAP sky130_fd_pr__res_generic_m3 w=2 l=40

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_irep  IREP  VSS  5f
Cw_vcap  VCAP  VSS  15f
Cw_vref  VREF  VSS  15f
Cw_rst   RST   VSS  3f

.ends pharb_replica
