# Calibration logic as a d_cosim library, built from the project root

# Standalone, cosim is the default goal. Included, the including Makefile keeps its own.
LOGIC_STANDALONE := $(filter 1,$(words $(MAKEFILE_LIST)))
LOGIC_OUTER_GOAL := $(.DEFAULT_GOAL)

NGSPICE   ?= ngspice
VLNGGEN   ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM_TOP := pindra_ctrl_cosim
COSIM_DIR := build/cosim
COSIM_SO  := build/$(COSIM_TOP).so
COSIM_RTL := rtl/pindra_ctrl.sv rtl/$(COSIM_TOP).sv

.PHONY: cosim clean-cosim

cosim: $(COSIM_SO)

# vlnggen names its output after the first argument ending in .v and
# ignores .sv files, so the wrapper is linked in under a .v name. It also
# exits 0 when Verilator or g++ fails, so we test for the library.
$(COSIM_SO): $(COSIM_RTL) mk/logic.mk
	rm -rf $(COSIM_DIR) $@
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/$(COSIM_TOP).sv $(COSIM_DIR)/$(COSIM_TOP).v
	cd $(COSIM_DIR) && $(NGSPICE) -- $(VLNGGEN) -Wall --top-module $(COSIM_TOP) \
	  $(COSIM_TOP).v ../../rtl/pindra_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/$(COSIM_TOP).so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	cp $(COSIM_DIR)/$(COSIM_TOP).so $@

clean-cosim:
	rm -rf $(COSIM_DIR) $(COSIM_SO)

ifeq ($(LOGIC_STANDALONE),)
.DEFAULT_GOAL := $(LOGIC_OUTER_GOAL)
endif
