# Pindra: the driver at the typical corner by default, and everything CI runs with `make test`

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pindra.toml

.DEFAULT_GOAL := typical
include mk/logic.mk mk/layout.mk mk/crossings.mk

.PHONY: typical test pytest signoff gmid plots clean

typical: cosim extract
	$(SIGNOFF) sim $(CONFIG) cal --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner typical
	$(SIGNOFF) sim $(CONFIG) hd3 --corner typical

test: cosim layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn core on its own, then the whole driver with that core extracted
signoff: cosim extract
	$(SIGNOFF) run signoff/pindra_amp.toml
	$(SIGNOFF) run $(CONFIG)

gmid:
	$(PYTHON) scripts/gmid.py

# needs matplotlib, and the cal run that `make` leaves in build/
plots: cosim extract
	$(SIGNOFF) sim $(CONFIG) ac --corner typical,slow,slow_hot,fast
	$(PYTHON) scripts/plots.py

clean: clean-cosim clean-crossings
	rm -rf build
