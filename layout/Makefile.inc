LAYOUT_CONFIG := signoff/npn_array.toml
ARRAY_GDS := build/layout/npn_array.gds
ARRAY_EXTRACTED := build/layout/npn_array.extracted.spice

.PHONY: layout array-extracted

all: array-extracted

layout: venv
	$(PYTHON) layout/npn_array.py $(ARRAY_GDS)

# Magic's netlist comes back only while the configuration names no own extraction.
array-extracted: layout generated
	$(SIGNOFF) extract $(LAYOUT_CONFIG) npn_array -D own_extraction= --out build/layout/extract
	$(PYTHON) layout/extracted_array.py build/extracted/npn_array.spice $(ARRAY_EXTRACTED)
