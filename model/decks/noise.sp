PHARB model parameters: comparator input noise
* ============================================================================
* noise.sp    Input-referred noise of the comparator while it decides
* ============================================================================

.include ${header}
.include ${netlist}

* ----------------------------------------------------------------------------
* Comparator held in its decision phase
* ----------------------------------------------------------------------------
* With the strobe high and both inputs at VREF the operating point is the
* latch's balanced point, where the small-signal gain from the inputs to
* the latch nodes is that of the first moments of a decision.
VDD    vdd  0 {vdd}
VINP   inp  0 DC {vref} AC 1
VINN   inn  0 {vref}
VCLK   clk  0 {vdd}
XCMP   vdd 0 inp inn clk out pharb_comparator

.control
op
let v_p = v(xcmp.latch_p)
let v_n = v(xcmp.latch_n)
echo "latch_p_v = $&v_p"
echo "latch_n_v = $&v_n"
noise v(xcmp.latch_p, xcmp.latch_n) vinp dec 10 1k 10g
setplot noise2
print inoise_total onoise_total
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
