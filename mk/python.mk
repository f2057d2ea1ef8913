# Python packages: installed from requirements.txt when one of them is missing

PYDEPS := build/.pydeps

.PHONY: pydeps

pydeps: $(PYDEPS)

# pip runs only where an import fails, so a machine that has the packages is left alone
$(PYDEPS): requirements.txt mk/python.mk
	mkdir -p $(dir $@)
	python3 -c "import numpy, pytest, gdstk, matplotlib" 2>/dev/null \
	  || python3 -m pip install --quiet -r requirements.txt
	touch $@
