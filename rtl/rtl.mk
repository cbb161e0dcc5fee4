# ============================================================================
# rtl.mk    Trim logic views for the SPICE benches
# ============================================================================

YOSYS       ?= yosys
NGSPICE     ?= ngspice
RTL_BUILD   := build/rtl
GATES       := $(RTL_BUILD)/pharb_trim_gates.spice
COSIM_LIB   := $(RTL_BUILD)/pharb_trim_cosim.so
RTL_SOURCES := rtl/pharb_clock_gate.sv rtl/pharb_trim.sv rtl/pharb_trim_cosim.sv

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
# The RTL and the project's harness (rtl/pharb_cosim_harness.cpp) in one
# shared library. The harness takes d_cosim's interface from the headers
# that ngspice installs beside its vlnggen script.
VERILATOR       ?= verilator
CXX             ?= g++
NGSPICE_HEADERS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
VERILATOR_ROOT  ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
COSIM_OBJ       := $(RTL_BUILD)/cosim_obj

# Verilator starts every input at 0, so a reset held low from time 0 gives
# no negedge and the outputs stay 0 until the first clock. --x-initial-edge
# fires that first edge and applies the reset at once.
$(COSIM_LIB): $(RTL_SOURCES) rtl/pharb_cosim_harness.cpp rtl/rtl.mk
	test -f $(NGSPICE_HEADERS)/ngspice/cosim.h
	rm -rf $(COSIM_OBJ) $@
	mkdir -p $(RTL_BUILD)
	$(VERILATOR) --cc --build --no-timing --x-initial-edge --top-module pharb_trim_cosim \
	  --Mdir $(COSIM_OBJ) -CFLAGS -fPIC --build-jobs $(JOBS) $(RTL_SOURCES) > $(RTL_BUILD)/cosim_build.log
	$(CXX) -O2 -fPIC -std=c++17 -I$(COSIM_OBJ) -I$(VERILATOR_ROOT)/include \
	  -I$(VERILATOR_ROOT)/include/vltstd -I$(NGSPICE_HEADERS) \
	  -c rtl/pharb_cosim_harness.cpp -o $(COSIM_OBJ)/pharb_cosim_harness.o
	$(CXX) -shared -pthread -o $@ $(COSIM_OBJ)/pharb_cosim_harness.o \
	  $(COSIM_OBJ)/Vpharb_trim_cosim__ALL.a $(COSIM_OBJ)/libverilated.a
