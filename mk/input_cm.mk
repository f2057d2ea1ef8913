# ac, hd3 and cal at three input common modes and the four corners, outside CI

SIGNOFF ?= signoff
PYTHON ?= python3
INPUT_CM_CONFIG := signoff/pindra.toml
INPUT_CM_DIR := build/input_cm
INPUT_CM_LEVELS := 0.85,0.9,0.95
INPUT_CM_CORNERS := typical,slow,slow_hot,fast
INPUT_CM_BENCHES := ac hd3 cal

.PHONY: input-cm

# Each sweep runs whatever the others gave, so the table records a failed run as failed.
# A row failing at the outer levels is what the table is for, so the exit code of signoff sim
# is kept in the log and the script judges each run from its own log.
input-cm: pydeps cosim extract
	rm -rf $(INPUT_CM_DIR)
	mkdir -p $(INPUT_CM_DIR)
	for bench in $(INPUT_CM_BENCHES); do \
	  $(SIGNOFF) sim $(INPUT_CM_CONFIG) $$bench --corner $(INPUT_CM_CORNERS) --at vicm=$(INPUT_CM_LEVELS) \
	    --samples 0 -j 2 --out $(INPUT_CM_DIR)/$$bench > $(INPUT_CM_DIR)/$$bench.out 2>&1; \
	  echo "exit=$$?" >> $(INPUT_CM_DIR)/$$bench.out; \
	done
	$(PYTHON) scripts/input_cm.py $(INPUT_CM_DIR) --levels $(INPUT_CM_LEVELS) --corners $(INPUT_CM_CORNERS) \
	  --config $(INPUT_CM_CONFIG) --commit $$(git describe --always --dirty) --csv doc/input_cm.csv
