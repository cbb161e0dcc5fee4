* ============================================================================
* pharb_trim_io.spice    Trim logic bridges and switch drivers
* ============================================================================
*
* Every bridge keeps the XSPICE default delay of 1 ns. The deck supplies
* pharb_trim_logic, as the synthesised gate netlist in XSPICE flops and gates
* (build/rtl/pharb_trim_gates.spice) or as the RTL in d_cosim
* (spice/pharb_trim_cosim.spice).

.subckt pharb_trim_io VDD VSS CLK RST_N CAL_EN CMP B0 B1 B2 B3 B4 B5 B6 B7
+ HALF CAP_RST REP_EN STROBE DONE

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL_EN VSS) %vd(CMP VSS)]
+   [clk_d rst_n_d cal_en_d cmp_d] trim_in

.model trim_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------

xlogic clk_d rst_n_d cal_en_d cmp_d
+      b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+      half_d cap_rst_d rep_en_d strobe_d done_d pharb_trim_logic

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

aout [b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d
+     half_d cap_rst_d rep_en_d strobe_d done_d]
+    [b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a
+     half_a cap_rst_a rep_en_a strobe_a done_a] trim_out

.model trim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------

xb0      b0_a      VSS VSS VDD VDD B0      sky130_fd_sc_hd__buf_2
xb1      b1_a      VSS VSS VDD VDD B1      sky130_fd_sc_hd__buf_2
xb2      b2_a      VSS VSS VDD VDD B2      sky130_fd_sc_hd__buf_2
xb3      b3_a      VSS VSS VDD VDD B3      sky130_fd_sc_hd__buf_2
xb4      b4_a      VSS VSS VDD VDD B4      sky130_fd_sc_hd__buf_2
xb5      b5_a      VSS VSS VDD VDD B5      sky130_fd_sc_hd__buf_2
xb6      b6_a      VSS VSS VDD VDD B6      sky130_fd_sc_hd__buf_2
xb7      b7_a      VSS VSS VDD VDD B7      sky130_fd_sc_hd__buf_2
xhalf    half_a    VSS VSS VDD VDD HALF    sky130_fd_sc_hd__buf_2
xcap_rst cap_rst_a VSS VSS VDD VDD CAP_RST sky130_fd_sc_hd__buf_2
xrep_en  rep_en_a  VSS VSS VDD VDD REP_EN  sky130_fd_sc_hd__buf_2
xstrobe  strobe_a  VSS VSS VDD VDD STROBE  sky130_fd_sc_hd__buf_2
xdone    done_a    VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_2

.ends pharb_trim_io
