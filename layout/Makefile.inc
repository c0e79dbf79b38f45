ARRAY_GDS := build/layout/npn_array.gds
ARRAY_EXTRACTED := build/layout/npn_array.extracted.spice

.PHONY: layout

all: $(ARRAY_EXTRACTED)

layout: venv
	$(PYTHON) layout/npn_array.py $(ARRAY_GDS)

$(ARRAY_GDS): layout/npn_array.py $(VENV)/installed
	$(PYTHON) layout/npn_array.py $@

# Magic's netlist comes back only while the configuration names no own extraction.
$(ARRAY_EXTRACTED): $(ARRAY_GDS) cells/npn_array.spice layout/extracted_array.py
	$(SIGNOFF) extract signoff/npn_array.toml npn_array -D own_extraction= --out build/layout/extract
	$(PYTHON) layout/extracted_array.py build/extracted/npn_array.spice $@
