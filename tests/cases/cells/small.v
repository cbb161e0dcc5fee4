// Routed netlist of the trim logic's ports with four cells, written here as
// a test input in the form of the flow's 6_final.v
module pharb_trim (cal_en,
    cap_rst,
    clk,
    cmp,
    done,
    half,
    hold,
    rep_en,
    rst_n,
    strobe,
    code,
    en,
    ratio,
    sub);
 input cal_en;
 output cap_rst;
 input clk;
 input cmp;
 output done;
 output half;
 output hold;
 output rep_en;
 input rst_n;
 output strobe;
 output [7:0] code;
 input [3:0] en;
 input [7:0] ratio;
 output [15:0] sub;

 wire _000_;
 wire \cnt.q ;

 sky130_fd_sc_hd__inv_1 _10_ (.A(cal_en),
    .Y(_000_));
 sky130_fd_sc_hd__dfrtp_1 \busy$_DFF_PN0_  (.D(_000_),
    .Q(code[7]),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _11_ (.A(\cnt.q ),
    .Y());
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign done = _000_;
endmodule
