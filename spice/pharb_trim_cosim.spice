* ============================================================================
* pharb_trim_cosim.spice    Trim logic RTL in a d_cosim instance
* ============================================================================
*
* Verilator code built by make cosim. Its vector ports are wired MSB first
* (rtl/pharb_trim_cosim.v). d_cosim cannot abandon a rejected analog
* timestep, so an output change sent from one can be lost; the gate netlist
* has no such hazard and runs every corner and mismatch bench.

.subckt pharb_trim_logic CLK RST_N CAL_EN CMP B7 B6 B5 B4 B3 B2 B1 B0
+ HALF CAP_RST REP_EN STROBE DONE

alogic [CLK RST_N CAL_EN CMP]
+      [B7 B6 B5 B4 B3 B2 B1 B0 HALF CAP_RST REP_EN STROBE DONE] trim_logic

.model trim_logic d_cosim simulation="$ROOT/build/rtl/pharb_trim_cosim.so"

.ends pharb_trim_logic
