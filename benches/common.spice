* ============================================================================
* common.spice    Bench drivers and output loads
* ============================================================================

* ----------------------------------------------------------------------------
* Typical code
* ----------------------------------------------------------------------------
* The typical corner's trimmed code, also RESET_CODE of rtl/pharb_trim.sv
.param code_typical = 67

* ----------------------------------------------------------------------------
* Code drivers
* ----------------------------------------------------------------------------
* The code arrives as a level on CODE (volts = code), so one DC sweep steps
* through every code. Each bit reaches its switch gate through a kit buffer,
* as the logic's do in the full circuit.
.subckt bench_code VDD VSS CODE HALFIN B0 B1 B2 B3 B4 B5 B6 B7 HALF
BC0 C0 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/1)   - 2*floor((v(CODE,VSS)+0.25)/2))
BC1 C1 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/2)   - 2*floor((v(CODE,VSS)+0.25)/4))
BC2 C2 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/4)   - 2*floor((v(CODE,VSS)+0.25)/8))
BC3 C3 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/8)   - 2*floor((v(CODE,VSS)+0.25)/16))
BC4 C4 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/16)  - 2*floor((v(CODE,VSS)+0.25)/32))
BC5 C5 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/32)  - 2*floor((v(CODE,VSS)+0.25)/64))
BC6 C6 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/64)  - 2*floor((v(CODE,VSS)+0.25)/128))
BC7 C7 VSS V = {vdd}*(floor((v(CODE,VSS)+0.25)/128) - 2*floor((v(CODE,VSS)+0.25)/256))
XD0 C0     VSS VSS VDD VDD B0   sky130_fd_sc_hd__buf_2
XD1 C1     VSS VSS VDD VDD B1   sky130_fd_sc_hd__buf_2
XD2 C2     VSS VSS VDD VDD B2   sky130_fd_sc_hd__buf_2
XD3 C3     VSS VSS VDD VDD B3   sky130_fd_sc_hd__buf_2
XD4 C4     VSS VSS VDD VDD B4   sky130_fd_sc_hd__buf_2
XD5 C5     VSS VSS VDD VDD B5   sky130_fd_sc_hd__buf_2
XD6 C6     VSS VSS VDD VDD B6   sky130_fd_sc_hd__buf_2
XD7 C7     VSS VSS VDD VDD B7   sky130_fd_sc_hd__buf_2
XDH HALFIN VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2
.ends bench_code

* ----------------------------------------------------------------------------
* Static controls
* ----------------------------------------------------------------------------
* Reset switch open, replica and comparator idle, all outputs enabled, each
* through 1 kOhm
.subckt bench_idle VDD VSS RST REPEN STROBE EN
RRST   VSS RST    1k
RREP   VSS REPEN  1k
RSTB   VSS STROBE 1k
REN    VDD EN     1k
.ends bench_idle

* ----------------------------------------------------------------------------
* Static output ratio
* ----------------------------------------------------------------------------
* Sub-group lines 1 to 3 of every output for 1, 2 or 4 sub-groups (ratio 0.5,
* 1 or 2), with sub-group 0 on the enable. RATIO carries the ratio as a
* level for the control block.
.subckt bench_ratio VSS S1 S2 S3 RATIO subgroups=2
VS1    S1    VSS {subgroups > 1 ? vdd : 0}
VS2    S2    VSS {subgroups > 2 ? vdd : 0}
VS3    S3    VSS {subgroups > 3 ? vdd : 0}
VRATIO RATIO VSS {subgroups / 2}
.ends bench_ratio

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------
* A diode-connected nfet as the next stage's bias input, about 0.65 V at 20 uA
.subckt bench_load IN VSS
XL IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
.ends bench_load
