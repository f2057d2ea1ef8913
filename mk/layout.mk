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
