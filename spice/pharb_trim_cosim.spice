* ============================================================================
* pharb_trim_cosim.spice    Trim logic RTL in a d_cosim instance
* ============================================================================
*
* The RTL and the harness, built by make cosim into one library. Node i of
* each list is bit i of its vector in rtl/pharb_trim_cosim.sv.
*
* The benches' maximum timestep is 2 ns. The harness takes it as its first
* lib_args entry, and delay must not be shorter (rtl/pharb_cosim_harness.cpp).

.subckt pharb_trim_logic CLK RST_N CAL_EN CMP EN0 EN1 EN2 EN3
+ RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 RATIO5 RATIO6 RATIO7
+ B7 B6 B5 B4 B3 B2 B1 B0 HALF CAP_RST REP_EN STROBE DONE HOLD
+ SUB0 SUB1 SUB2 SUB3 SUB4 SUB5 SUB6 SUB7 SUB8 SUB9 SUB10 SUB11 SUB12 SUB13
+ SUB14 SUB15

alogic [CLK RST_N CAL_EN CMP EN0 EN1 EN2 EN3
+       RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 RATIO5 RATIO6 RATIO7]
+      [B0 B1 B2 B3 B4 B5 B6 B7 HALF CAP_RST REP_EN STROBE DONE
+       SUB0 SUB1 SUB2 SUB3 SUB4 SUB5 SUB6 SUB7 SUB8 SUB9 SUB10 SUB11 SUB12
+       SUB13 SUB14 SUB15 HOLD] trim_logic

.model trim_logic d_cosim simulation="$ROOT/build/rtl/pharb_trim_cosim.so"
+                        delay=2n lib_args=["2e-9"]

.ends pharb_trim_logic
