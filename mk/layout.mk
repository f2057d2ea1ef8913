# Layout of the drawn blocks: each GDS from its gdstk script, the pictures in doc/

LAYOUT_PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
DRAWN := pindra_amp pindra_fbnet pindra_trim pindra_comp pindra_rser
DRAWN_BUILT := $(filter $(DRAWN),$(basename $(notdir $(wildcard layout/pindra_*.py))))
LAYOUT_GDS := $(DRAWN_BUILT:%=build/gds/%.gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# each script takes its device sizes from the block's schematic
build/gds/%.gds: layout/%.py layout/draw.py spice/%.spice | $(PYDEPS)
	$(LAYOUT_PYTHON) layout/$*.py $@

# needs the klayout module, which $(PYTHON_EXE) has
layout-png: $(LAYOUT_GDS)
	for cell in $(DRAWN_BUILT); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Extraction of the drawn blocks, which the system benches simulate. The fingers of a
# device drawn as one multi-finger transistor are merged back into it. The trim DAC's unit
# sources are separate instances in the schematic, with a mismatch draw each, and the series
# resistors have no transistor, so those two extractions are taken as they are.
SIGNOFF ?= signoff
UNMERGED := pindra_trim pindra_rser
EXTRACTED_NETLISTS := $(DRAWN_BUILT:%=build/merged/%.spice)

.PHONY: extract

extract: $(EXTRACTED_NETLISTS)

.SECONDARY: $(DRAWN_BUILT:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds spice/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*

$(UNMERGED:%=build/merged/%.spice): build/merged/%.spice: build/extracted/%.spice
	mkdir -p $(dir $@)
	cp $< $@

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@
