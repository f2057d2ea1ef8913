# Pindra: the driver at the typical corner by default, and everything CI runs with `make test`

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pindra.toml

.DEFAULT_GOAL := typical
include mk/logic.mk

.PHONY: typical test pytest signoff gmid plots clean

typical: cosim
	$(SIGNOFF) sim $(CONFIG) cal --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner typical
	$(SIGNOFF) sim $(CONFIG) hd3 --corner typical

test: cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

gmid:
	$(PYTHON) scripts/gmid.py

# needs matplotlib, and the runs that `make` leaves in build/
plots:
	$(PYTHON) scripts/plots.py

clean: clean-cosim
	rm -rf build
