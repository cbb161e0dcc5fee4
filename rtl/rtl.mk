# ============================================================================
# rtl.mk    Trim logic views for the SPICE benches
# ============================================================================

YOSYS       ?= yosys
NGSPICE     ?= ngspice
RTL_BUILD   := build/rtl
GATES       := $(RTL_BUILD)/pharb_trim_gates.spice
COSIM_LIB   := $(RTL_BUILD)/pharb_trim_cosim.so
RTL_SOURCES := rtl/pharb_clock_gate.sv rtl/pharb_trim.sv rtl/pharb_trim_cosim.v

.PHONY: gates cosim
gates: $(GATES)
cosim: $(COSIM_LIB)

# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------
$(GATES): rtl/pharb_clock_gate.sv rtl/pharb_trim.sv rtl/synth_gates.ys rtl/gates_to_spice.py rtl/rtl.mk
	mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth_gates.log rtl/synth_gates.ys
	$(PYTHON) rtl/gates_to_spice.py --netlist $(RTL_BUILD)/pharb_trim_gates.json --out $@

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------
# Verilator starts every input at 0, so a reset held low from time 0 gives
# no negedge and the outputs stay 0 until the first clock. --x-initial-edge
# fires that first edge and applies the reset at once.
VERILATOR_ARGS := --top-module pharb_trim_cosim --x-initial-edge \
                  --build-jobs 2 $(addprefix $(CURDIR)/,$(RTL_SOURCES))

# vlnggen names the library after the first .v file and writes it, with its
# object folder, into the working directory. It refuses to run beside stray
# header files, so the old object folder is removed first. ngspice reads its
# own options up to the "--" and exits 0 even when the build fails, hence
# the final check.
$(COSIM_LIB): $(RTL_SOURCES) rtl/rtl.mk
	rm -rf $(RTL_BUILD)/pharb_trim_cosim_obj_dir $@
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && $(NGSPICE) -n -- vlnggen $(VERILATOR_ARGS) </dev/null
	test -f $@
