# ---------------------------------------------------------------------------
# Makefile    build, benches and tests of clinic-ohm
# ---------------------------------------------------------------------------

CONFIG  := signoff/clinic_ohm.toml
SIGNOFF := signoff
PYTHON  := python3

.PHONY: all test unit channel power search-sweep step-100k clean psp-limited psp-check extracted crossings

all: seq

include mk/seq.mk
include mk/psp.mk
include mk/limited.mk
include mk/layout.mk

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
# The drawn array's own sign-off comes first. The channel's verdict is
# printed whole, then the runs on the limited PSP build, which go on beside
# it, then the open items. A FAIL or ERROR verdict, or a limited run that
# stopped or missed a row not listed as open, fails the target.

test: seq extracted
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s seq-test
	$(MAKE) -s psp-check
	$(SIGNOFF) run signoff/dac_array.toml
	@mkdir -p build
	status=0; \
	$(MAKE) -s limited > build/limited.log 2>&1 & limited=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	wait $$limited || status=1; \
	cat build/limited.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# The channel's benches simulate the extracted DAC array, its fingers merged.
# Magic's netlist comes from the array's own configuration, because the
# channel's names the merged file, which does not exist yet.
extracted: gds
	$(SIGNOFF) extract signoff/dac_array.toml dac_array
	$(PYTHON) scripts/merge_extracted.py build/extracted/dac_array.spice dac_array \
	    --out build/extracted/dac_array_merged.spice

unit:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

channel: seq
	$(SIGNOFF) sim $(CONFIG) channel --corner typ

power: seq
	$(SIGNOFF) sim $(CONFIG) power --corner typ

# Search alone on the limited build, the 1 MOhm sensor moved over 2 LSB in
# 32 steps, three runs at a time
search-sweep: psp-limited seq
	$(PYTHON) scripts/search_sweep.py --jobs 3

# 1 % step at 100 kOhm on the 5 uA range
step-100k: seq
	$(SIGNOFF) sim $(CONFIG) channel --corner typ --at rsensor=1e5 --at range_sel=2

# Each block's shortest bench at the crossed corners, once and outside the
# test run
CROSSING_BENCHES := bias track int1 int2 dac fb comparator

crossings: seq extracted
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) \
	    --corner ss_cold_passive_fast,ff_hot_low_supply --samples 0 --out build/crossings

clean:
	rm -rf build
