# Block benches at the crossings of the supply, temperature and process ranges

CROSSINGS_MK := $(lastword $(MAKEFILE_LIST))

SIGNOFF ?= signoff
PYTHON ?= python3
CROSSINGS_CONFIG := crossings/pindra_crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_DOC := doc/crossings.rst

# The machine is shared, so at most two simulations run at once.
CROSSINGS_JOBS ?= 2

CROSSINGS_BENCHES := ac loop cmloop hd3 comp_tran trim_dc por_tran bias_op pd_current tune_search \
  bpf_tune bpf_hd3 bpf_power bpf_loop_a0 bpf_loop_a63 bpf_loop_b0 bpf_loop_b63 \
  bpf_cmloop_a0 bpf_cmloop_a63 bpf_cmloop_b0 bpf_cmloop_b63
CROSSINGS_CORNERS := slow slow_hot tt_hot_low ff_hot_low ff_cold_high ss_cold_high \
  ss_passive_low ss_hot_passive_low ff_passive_high

CROSSINGS_RUNS := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(bench).$(corner)))
CROSSINGS_OUTPUTS := $(CROSSINGS_RUNS:%=$(CROSSINGS_DIR)/%.out)
CROSSINGS_TRACKED := spice/*.spice layout/*.py mk/layout.mk scripts/merge_fingers.py benches/*.sp benches/*.inc benches/*.py \
  tests/blocks/*.sp scripts/loopgain.py scripts/tone.py scripts/wrdata.py signoff/pindra.toml \
  signoff/pindra.limits.toml $(CROSSINGS_CONFIG)

.PHONY: crossings crossings-runs crossings-table clean-crossings

# Every run starts afresh, and the table is written whatever the runs gave.
# The drawn blocks are simulated extracted, so their netlists are built first.
crossings:
	$(MAKE) -f mk/layout.mk extract
	rm -rf $(CROSSINGS_DIR)
	mkdir -p $(CROSSINGS_DIR)
	$(MAKE) -f $(CROSSINGS_MK) $(CROSSINGS_DIR)/circuit.start
	$(MAKE) -f $(CROSSINGS_MK) -j $(CROSSINGS_JOBS) crossings-runs
	$(MAKE) -f $(CROSSINGS_MK) $(CROSSINGS_DIR)/circuit.end
	$(MAKE) -f $(CROSSINGS_MK) crossings-table

crossings-runs: $(CROSSINGS_OUTPUTS)

crossings-table:
	$(PYTHON) scripts/crossings_table.py --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_DIR) \
	  --benches "$(CROSSINGS_BENCHES)" --corners "$(CROSSINGS_CORNERS)" \
	  --doc $(CROSSINGS_DOC) --summary $(CROSSINGS_DIR)/summary.txt

# circuit files before and after the runs
$(CROSSINGS_DIR)/circuit.%:
	@mkdir -p $(@D)
	{ echo "commit $$(git rev-parse HEAD)" && \
	  for file in $(CROSSINGS_TRACKED); do \
	    hash=$$(git hash-object $$file) || exit 1; \
	    if ! git ls-files --error-unmatch $$file >/dev/null 2>&1; then state=untracked; \
	    elif git diff --quiet HEAD -- $$file; then state=committed; else state=changed; fi; \
	    echo "file $$file $$hash $$state"; \
	  done; } > $@.partial
	mv $@.partial $@

# One run: its printed output, its exit status and CPU time, and its own signoff folder.
# A bench that misses a row makes signoff exit 1, which is recorded and judged in the table.
$(CROSSINGS_DIR)/%.out:
	@mkdir -p $(@D)
	echo "$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) -j 1 --out $(CROSSINGS_DIR)/runs/$*" > $(CROSSINGS_DIR)/$*.command
	/usr/bin/time -o $(CROSSINGS_DIR)/$*.time -f "exit=%x user=%U system=%S wall=%e" \
	  $$(cat $(CROSSINGS_DIR)/$*.command) > $@.partial 2>&1; true
	mv $@.partial $@

clean-crossings:
	rm -rf $(CROSSINGS_DIR)
