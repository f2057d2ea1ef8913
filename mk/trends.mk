# Gain and bandwidth at typical over temperature and supply, outside CI

SIGNOFF ?= signoff
PYTHON ?= python3
TRENDS_CONFIG := signoff/pindra.toml
TRENDS_DIR := build/trends
TRENDS_TEMPS := -40,27,85
TRENDS_VDDS := 1.62,1.8,1.98

.PHONY: trends

# Both sweeps run whatever the other gave, and the table records a failed point as failed.
trends:
	rm -rf $(TRENDS_DIR)
	mkdir -p $(TRENDS_DIR)
	$(SIGNOFF) sim $(TRENDS_CONFIG) ac --corner typical --at temp=$(TRENDS_TEMPS) -j 1 \
	  --out $(TRENDS_DIR)/temp > $(TRENDS_DIR)/temp.out 2>&1; echo "exit=$$?" >> $(TRENDS_DIR)/temp.out
	$(SIGNOFF) sim $(TRENDS_CONFIG) ac --corner typical --at vdd=$(TRENDS_VDDS) -j 1 \
	  --out $(TRENDS_DIR)/vdd > $(TRENDS_DIR)/vdd.out 2>&1; echo "exit=$$?" >> $(TRENDS_DIR)/vdd.out
	$(PYTHON) scripts/trends.py $(TRENDS_DIR) --temps=$(TRENDS_TEMPS) --vdds=$(TRENDS_VDDS) \
	  --config $(TRENDS_CONFIG) --csv doc/trends.csv --png doc/trends.png
