# ============================================================================
# rtl.mk    Gate netlist of the trim logic for the SPICE benches
# ============================================================================

YOSYS      ?= yosys
RTL_BUILD  := build/rtl
GATES      := $(RTL_BUILD)/pharb_trim_gates.spice

.PHONY: gates
gates: $(GATES)

$(GATES): rtl/pharb_trim.sv rtl/synth_gates.ys rtl/gates_to_spice.py rtl/rtl.mk
	mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth_gates.log rtl/synth_gates.ys
	$(PYTHON) rtl/gates_to_spice.py --netlist $(RTL_BUILD)/pharb_trim_gates.json --out $@
