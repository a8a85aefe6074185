# ---------------------------------------------------------------------------
# psp.mk    Newton-limited build of the kit's PSP 103 and its check
# ---------------------------------------------------------------------------
# psp-limited copies the kit's psp103 Verilog-A folder, applies the project's
# patch (models/psp103_limit/psp103_limit.patch) and compiles it. The OSDI
# module keeps the kit's name, so the kit's model cards bind to it; load it
# instead of the kit's psp103.osdi, never beside it.
#
# psp-check runs the same DC and AC deck on the kit's build and on the
# limited one and fails on any figure out of the bound (check.py says which).

PSP_KIT_SRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103
PSP_BUILD   := build/psp103_limited
PSP_PATCH   := models/psp103_limit/psp103_limit.patch
PSP_OSDI    := $(PSP_BUILD)/psp103.osdi

.PHONY: psp-limited psp-check

# The patch must apply exactly: no fuzz and no offset, since either means the
# kit's source is not the one the patch was generated from. A failed build
# leaves no psp103.osdi behind, so that no run picks up an older one.
psp-limited:
	@rm -f $(PSP_OSDI) $(PSP_OSDI).tmp
	@test -n "$(PDK_ROOT)" || { echo "psp-limited: PDK_ROOT is not set"; exit 1; }
	@test -f "$(PSP_KIT_SRC)/psp103.va" || { echo "psp-limited: kit source missing: $(PSP_KIT_SRC)/psp103.va"; exit 1; }
	@test -f "$(PSP_PATCH)" || { echo "psp-limited: patch missing: $(PSP_PATCH)"; exit 1; }
	@command -v openvaf > /dev/null || { echo "psp-limited: openvaf not found on PATH"; exit 1; }
	@command -v patch > /dev/null || { echo "psp-limited: patch not found on PATH"; exit 1; }
	@rm -rf $(PSP_BUILD)/src && mkdir -p $(PSP_BUILD) && cp -r $(PSP_KIT_SRC) $(PSP_BUILD)/src
	@if ! patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $(PSP_BUILD)/src \
	        < $(PSP_PATCH) > $(PSP_BUILD)/patch.log 2>&1 \
	        || grep -q -E 'offset|fuzz' $(PSP_BUILD)/patch.log; then \
	    cat $(PSP_BUILD)/patch.log; \
	    echo "psp-limited: $(PSP_PATCH) does not apply cleanly to $(PSP_KIT_SRC)"; exit 1; \
	fi
	@if ! openvaf -D__NGSPICE__ --target_cpu generic -o $(PSP_OSDI).tmp $(PSP_BUILD)/src/psp103.va \
	        > $(PSP_BUILD)/openvaf.log 2>&1; then \
	    cat $(PSP_BUILD)/openvaf.log; \
	    echo "psp-limited: openvaf failed on the patched source"; exit 1; \
	fi
	@mv $(PSP_OSDI).tmp $(PSP_OSDI)
	@echo "psp-limited: built $(PSP_OSDI)"

psp-check: psp-limited
	@$(PYTHON) models/psp103_limit/check.py
