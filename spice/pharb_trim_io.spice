* ============================================================================
* pharb_trim_io.spice    Trim logic bridges and switch drivers
* ============================================================================
*
* Every bridge keeps the XSPICE default delay of 1 ns. The deck supplies
* pharb_trim_logic, as the synthesised gate netlist in XSPICE flops, latches
* and gates (build/rtl/pharb_trim_gates.spice) or as the RTL in d_cosim
* (spice/pharb_trim_cosim.spice).

.subckt pharb_trim_io VDD VSS CLK RST_N CAL_EN CMP EN_LNA EN_MIX EN_VCO EN_BB
+ RATIO_LNA0 RATIO_LNA1 RATIO_MIX0 RATIO_MIX1 RATIO_VCO0 RATIO_VCO1 RATIO_BB0
+ RATIO_BB1 B0 B1 B2 B3 B4 B5 B6 B7 HALF CAP_RST REP_EN STROBE DONE HOLD S_LNA0
+ S_LNA1 S_LNA2 S_LNA3 S_MIX0 S_MIX1 S_MIX2 S_MIX3 S_VCO0 S_VCO1 S_VCO2 S_VCO3
+ S_BB0 S_BB1 S_BB2 S_BB3

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(CAL_EN VSS) %vd(CMP VSS) %vd(EN_LNA VSS)
+    %vd(EN_MIX VSS) %vd(EN_VCO VSS) %vd(EN_BB VSS) %vd(RATIO_LNA0 VSS)
+    %vd(RATIO_LNA1 VSS) %vd(RATIO_MIX0 VSS) %vd(RATIO_MIX1 VSS)
+    %vd(RATIO_VCO0 VSS) %vd(RATIO_VCO1 VSS) %vd(RATIO_BB0 VSS)
+    %vd(RATIO_BB1 VSS)]
+   [clk_d rst_n_d cal_en_d cmp_d en_lna_d en_mix_d en_vco_d en_bb_d
+    ratio_lna0_d ratio_lna1_d ratio_mix0_d ratio_mix1_d ratio_vco0_d
+    ratio_vco1_d ratio_bb0_d ratio_bb1_d] trim_in

.model trim_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* ----------------------------------------------------------------------------
* Trim logic
* ----------------------------------------------------------------------------

xlogic clk_d rst_n_d cal_en_d cmp_d en_lna_d en_mix_d en_vco_d en_bb_d
+      ratio_lna0_d ratio_lna1_d ratio_mix0_d ratio_mix1_d ratio_vco0_d
+      ratio_vco1_d ratio_bb0_d ratio_bb1_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d
+      b0_d half_d cap_rst_d rep_en_d strobe_d done_d hold_d s_lna0_d s_lna1_d
+      s_lna2_d s_lna3_d s_mix0_d s_mix1_d s_mix2_d s_mix3_d s_vco0_d s_vco1_d
+      s_vco2_d s_vco3_d s_bb0_d s_bb1_d s_bb2_d s_bb3_d pharb_trim_logic

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

aout [b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d half_d cap_rst_d rep_en_d
+     strobe_d done_d hold_d s_lna0_d s_lna1_d s_lna2_d s_lna3_d s_mix0_d
+     s_mix1_d s_mix2_d s_mix3_d s_vco0_d s_vco1_d s_vco2_d s_vco3_d s_bb0_d
+     s_bb1_d s_bb2_d s_bb3_d]
+    [b0_a b1_a b2_a b3_a b4_a b5_a b6_a b7_a half_a cap_rst_a rep_en_a
+     strobe_a done_a hold_a s_lna0_a s_lna1_a s_lna2_a s_lna3_a s_mix0_a
+     s_mix1_a s_mix2_a s_mix3_a s_vco0_a s_vco1_a s_vco2_a s_vco3_a s_bb0_a
+     s_bb1_a s_bb2_a s_bb3_a] trim_out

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
xhold    hold_a    VSS VSS VDD VDD HOLD    sky130_fd_sc_hd__buf_2
xs_lna0  s_lna0_a  VSS VSS VDD VDD S_LNA0  sky130_fd_sc_hd__buf_2
xs_lna1  s_lna1_a  VSS VSS VDD VDD S_LNA1  sky130_fd_sc_hd__buf_2
xs_lna2  s_lna2_a  VSS VSS VDD VDD S_LNA2  sky130_fd_sc_hd__buf_2
xs_lna3  s_lna3_a  VSS VSS VDD VDD S_LNA3  sky130_fd_sc_hd__buf_2
xs_mix0  s_mix0_a  VSS VSS VDD VDD S_MIX0  sky130_fd_sc_hd__buf_2
xs_mix1  s_mix1_a  VSS VSS VDD VDD S_MIX1  sky130_fd_sc_hd__buf_2
xs_mix2  s_mix2_a  VSS VSS VDD VDD S_MIX2  sky130_fd_sc_hd__buf_2
xs_mix3  s_mix3_a  VSS VSS VDD VDD S_MIX3  sky130_fd_sc_hd__buf_2
xs_vco0  s_vco0_a  VSS VSS VDD VDD S_VCO0  sky130_fd_sc_hd__buf_2
xs_vco1  s_vco1_a  VSS VSS VDD VDD S_VCO1  sky130_fd_sc_hd__buf_2
xs_vco2  s_vco2_a  VSS VSS VDD VDD S_VCO2  sky130_fd_sc_hd__buf_2
xs_vco3  s_vco3_a  VSS VSS VDD VDD S_VCO3  sky130_fd_sc_hd__buf_2
xs_bb0   s_bb0_a   VSS VSS VDD VDD S_BB0   sky130_fd_sc_hd__buf_2
xs_bb1   s_bb1_a   VSS VSS VDD VDD S_BB1   sky130_fd_sc_hd__buf_2
xs_bb2   s_bb2_a   VSS VSS VDD VDD S_BB2   sky130_fd_sc_hd__buf_2
xs_bb3   s_bb3_a   VSS VSS VDD VDD S_BB3   sky130_fd_sc_hd__buf_2

.ends pharb_trim_io
