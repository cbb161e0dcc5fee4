# ============================================================================
# flow.mk    Place and route of the trim logic
# ============================================================================

FLOW_RESULTS := build/flow/results/sky130hd/pharb_trim/base
HD_SPICE     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow cells
flow:
	bash flow/run.sh

# Kit transistor-cell view of the routed logic, written from a fresh flow
# run; sign-off compares it with the committed spice/pharb_trim_io_cells.spice
cells: flow
	mkdir -p build/cells
	$(PYTHON) rtl/cells_to_spice.py --netlist $(FLOW_RESULTS)/6_final.v --cells $(HD_SPICE) \
	  --io spice/pharb_trim_io.spice --out build/cells/pharb_trim_io_cells.spice
