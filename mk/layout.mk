# ---------------------------------------------------------------------------
# layout.mk    drawn DAC unit array and its picture
# ---------------------------------------------------------------------------
# gds draws the array from the kit's PCells, png renders the drawn GDS and
# rules measures LU.b and the wide-metal spacing on it against the
# schematic's devices, failing on a broken rule. The klayout module must be
# importable by PYTHON_EXE.

PYTHON_EXE  ?= python3
ARRAY_GDS   := build/gds/dac_array.gds
ARRAY_PNG   := doc/dac_array.png
ARRAY_TOP   := dac_array
ARRAY_METAL := Metal2,Metal3,Metal4,Metal5

.PHONY: gds png rules

gds: $(ARRAY_GDS)

$(ARRAY_GDS): layout/dac_array.py cells/dac_array.spice
	$(PYTHON_EXE) layout/dac_array.py --out $@

png: $(ARRAY_PNG)

$(ARRAY_PNG): $(ARRAY_GDS)
	$(PYTHON_EXE) layout/dac_array.py --out $< --png $@

rules: $(ARRAY_GDS)
	$(PYTHON_EXE) scripts/rule_check.py $< $(ARRAY_TOP) --require $(ARRAY_METAL) \
	    --netlist cells/dac_array.spice --strict
