# Layout of pindra_amp: the GDS from its gdstk script, and the picture in doc/

LAYOUT_PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
LAYOUT_GDS := build/gds/pindra_amp.gds
LAYOUT_PNG := doc/pindra_amp_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/pindra_amp.py
	$(LAYOUT_PYTHON) layout/pindra_amp.py $@

# needs the klayout module, which $(PYTHON_EXE) has
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_GDS) $(LAYOUT_PNG)

# Extraction of the drawn core with its fingers merged, which the system benches simulate
SIGNOFF ?= signoff
EXTRACTED := build/extracted/pindra_amp.spice
MERGED := build/merged/pindra_amp.spice

.PHONY: extract

extract: $(MERGED)

$(MERGED): $(LAYOUT_GDS) spice/pindra_amp.spice scripts/merge_fingers.py signoff/pindra_amp.toml
	$(SIGNOFF) extract signoff/pindra_amp.toml pindra_amp
	python3 scripts/merge_fingers.py $(EXTRACTED) $@
