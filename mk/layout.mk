# ---------------------------------------------------------------------------
# layout.mk    drawn DAC unit array and its picture
# ---------------------------------------------------------------------------
# gds draws the array from the kit's PCells, png renders the drawn GDS. The
# klayout module must be importable by PYTHON_EXE.

PYTHON_EXE ?= python3
ARRAY_GDS  := build/gds/dac_array.gds
ARRAY_PNG  := doc/dac_array.png

.PHONY: gds png

gds: $(ARRAY_GDS)

$(ARRAY_GDS): layout/dac_array.py cells/dac_array.spice
	$(PYTHON_EXE) layout/dac_array.py --out $@

png: $(ARRAY_PNG)

$(ARRAY_PNG): $(ARRAY_GDS)
	$(PYTHON_EXE) layout/dac_array.py --out $< --png $@
