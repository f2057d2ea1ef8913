# Pindra: the driver at the typical corner by default, and everything CI runs with `make test`

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pindra.toml

.DEFAULT_GOAL := typical
include mk/python.mk mk/logic.mk mk/layout.mk mk/crossings.mk mk/verify.mk mk/trends.mk mk/input_cm.mk

.PHONY: typical test pytest signoff gmid plots datasheet clean

typical: pydeps cosim extract
	$(SIGNOFF) sim $(CONFIG) cal --corner typical --samples 0
	$(SIGNOFF) sim $(CONFIG) ac --corner typical
	$(SIGNOFF) sim $(CONFIG) hd3 --corner typical

test: pydeps cosim layout pytest signoff

pytest: pydeps
	$(PYTHON) -m pytest -q tests

# each drawn block on its own, then the whole driver with those blocks extracted
signoff: pydeps cosim extract
	status=0; \
	for config in $(DRAWN_BUILT:%=signoff/%.toml) $(CONFIG); do $(SIGNOFF) run $$config || status=1; done; \
	exit $$status

gmid:
	$(PYTHON) scripts/gmid.py

# needs matplotlib; the calibration and offset plots read the whole run that `make signoff` leaves
plots: pydeps cosim extract
	$(SIGNOFF) sim $(CONFIG) ac --corner typical,slow,slow_hot,fast
	$(SIGNOFF) sim $(CONFIG) loop --corner typical,slow,slow_hot,fast
	$(SIGNOFF) sim $(CONFIG) hd3 --corner typical,slow,slow_hot,fast
	$(SIGNOFF) sim $(CONFIG) noise --corner typical,slow,slow_hot,fast
	$(PYTHON) scripts/plots.py ac build/signoff/pindra.sim.ac
	$(PYTHON) scripts/plots.py cal build/signoff/pindra
	$(PYTHON) scripts/plots.py loop build/signoff/pindra.sim.loop
	$(PYTHON) scripts/plots.py hd3 build/signoff/pindra.sim.hd3
	$(PYTHON) scripts/plots.py noise build/signoff/pindra.sim.noise
	$(PYTHON) scripts/plots.py offset build/signoff/pindra
	$(PYTHON) scripts/zout_plot.py build/signoff/pindra

# the results tables of doc/datasheet.rst and README.md, from the whole run that `make signoff` leaves
datasheet:
	$(PYTHON) scripts/datasheet_table.py build/signoff/pindra/spec/values.csv --config $(CONFIG) --out doc/datasheet.rst
	$(PYTHON) scripts/datasheet_table.py build/signoff/pindra/spec/values.csv --config $(CONFIG) --format markdown --out README.md
	$(PYTHON) scripts/op_table.py build/signoff/pindra/spec/op --out doc/datasheet.rst

clean: clean-cosim clean-crossings
	rm -rf build
