# ============================================================================
# rtl.mk    Build of the trim logic co-simulation library
# ============================================================================

NGSPICE     ?= ngspice
RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/pharb_trim.sv rtl/pharb_trim_cosim.v
COSIM_LIB   := $(RTL_BUILD)/pharb_trim_cosim.so

# Verilator starts every input at 0, so a reset held low from time 0 gives
# no negedge and the outputs stay 0 until the first clock. --x-initial-edge
# fires that first edge and applies the reset at once.
VERILATOR_ARGS := --top-module pharb_trim_cosim --x-initial-edge \
                  --build-jobs 2 $(addprefix $(CURDIR)/,$(RTL_SOURCES))

.PHONY: cosim
cosim: $(COSIM_LIB)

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
