# ---------------------------------------------------------------------------
# seq.mk    sequencer build and Icarus tests
# ---------------------------------------------------------------------------

SEQ_BUILD    := build/seq
SEQ_RTL      := rtl/sequencer.sv
SEQ_COSIM    := rtl/sequencer_cosim.sv
SEQ_RESET    := tests/seq/reset_test.sv
SEQ_TESTS    := reset timing decimation search over range gain
SEQ_IVERILOG := iverilog -g2012

.PHONY: seq seq-test seq-reset

# ---------------------------------------------------------------------------
# Co-simulation image
# ---------------------------------------------------------------------------
seq: $(SEQ_BUILD)/sequencer_cosim.vvp

$(SEQ_BUILD)/sequencer_cosim.vvp: $(SEQ_RTL) $(SEQ_COSIM)
	@mkdir -p $(@D)
	@$(SEQ_IVERILOG) -s sequencer_cosim -o $@ $(SEQ_RTL) $(SEQ_COSIM)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
# A test counts as passed only when it compiled, ran, printed its summary
# line and reported no failure.
seq-test:
	@mkdir -p $(SEQ_BUILD); \
	passed=0; failed=0; \
	for name in $(SEQ_TESTS); do \
	    image=$(SEQ_BUILD)/$${name}_test.vvp; \
	    log=$(SEQ_BUILD)/$${name}_test.log; \
	    if ! $(SEQ_IVERILOG) -I tests/seq -s test -o $$image \
	            tests/seq/$${name}_test.sv $(SEQ_RTL) > $$log 2>&1; then \
	        cat $$log; echo "FAIL $$name: does not compile"; failed=$$((failed + 1)); \
	        continue; \
	    fi; \
	    vvp -n $$image >> $$log 2>&1; \
	    grep -E '^(PASS|FAIL|  first failure)' $$log; \
	    summary=$$(grep -E "^$$name: [0-9]+ passed, [0-9]+ failed$$" $$log); \
	    if [ -z "$$summary" ]; then \
	        tail -n 20 $$log; echo "FAIL $$name: no summary line"; failed=$$((failed + 1)); \
	    elif echo "$$summary" | grep -q ', 0 failed$$'; then \
	        echo "$$summary"; passed=$$((passed + 1)); \
	    else \
	        echo "$$summary"; failed=$$((failed + 1)); \
	    fi; \
	done; \
	echo "seq tests: $$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

# Prints only the figure line, and fails only when the test cannot run
seq-reset:
	@mkdir -p $(SEQ_BUILD)
	@$(SEQ_IVERILOG) -I tests/seq -s test -o $(SEQ_BUILD)/reset_test.vvp \
	    $(SEQ_RESET) $(SEQ_RTL) > $(SEQ_BUILD)/reset_build.log 2>&1 \
	    || { cat $(SEQ_BUILD)/reset_build.log >&2; echo "error: reset test does not compile" >&2; exit 1; }
	@vvp -n $(SEQ_BUILD)/reset_test.vvp > $(SEQ_BUILD)/reset_test.log 2>&1; \
	line=$$(grep -E '^reset_unknowns = [0-9]+$$' $(SEQ_BUILD)/reset_test.log); \
	if [ -z "$$line" ]; then \
	    cat $(SEQ_BUILD)/reset_test.log >&2; \
	    echo "error: reset test printed no reset_unknowns line" >&2; exit 1; \
	fi; \
	echo "$$line"
