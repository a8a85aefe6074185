# ---------------------------------------------------------------------------
# limited.mk    transient benches on the limited PSP 103 build
# ---------------------------------------------------------------------------
# The long transients stop or mis-step on the kit's PSP 103 build, which has
# no Newton limiting. These targets run the same decks and post scripts on
# the limited build (models/psp103_limit) and judge the rows they stand in
# for. Each run is one ngspice process on one thread.

LIMITED_CHECK := $(PYTHON) scripts/limited_check.py
LIMITED_LOGS  := build/limited/logs

CHANNEL_ROWS  := step_typ,step_1pct_1m,power_typ,fb_timing,decisions_channel,v1_swing,v2_swing

LIMITED_RUNS  := channel step_10m search_10m
COMPARATOR    := limited-comparator_typ limited-comparator_slow_cold limited-comparator_fast_hot

.PHONY: limited $(addprefix limited-,$(LIMITED_RUNS)) limited-comparator $(COMPARATOR) reltol-check

# ---------------------------------------------------------------------------
# Own check at typ
# ---------------------------------------------------------------------------
# The runs that stop on the kit's build at typ. Every run's output is kept in
# its log and printed afterwards in a fixed order; the target fails when any
# run stopped, or missed a row that signoff/pending does not list as open.

limited: psp-limited seq extracted
	@mkdir -p $(LIMITED_LOGS)
	@status=0; $(MAKE) -s -k -j $(words $(LIMITED_RUNS)) $(addprefix limited-,$(LIMITED_RUNS)) || status=$$?; \
	for run in $(LIMITED_RUNS); do cat $(LIMITED_LOGS)/$$run.log; echo; done; \
	[ $$status -eq 0 ] && echo "limited: every run completed, each row met or listed as open" \
	    || echo "limited: a run stopped or missed a row"; \
	exit $$status

limited-channel:
	@$(LIMITED_CHECK) channel --rows $(CHANNEL_ROWS) > $(LIMITED_LOGS)/channel.log 2>&1

limited-search_10m:
	@$(LIMITED_CHECK) search --at rsensor=1e7 --at range_sel=0 --rows residual_10m > $(LIMITED_LOGS)/search_10m.log 2>&1

limited-step_10m:
	@$(LIMITED_CHECK) channel --at rsensor=1e7 --at range_sel=0 --rows step_10m > $(LIMITED_LOGS)/step_10m.log 2>&1

# The comparator alone, 2000 decisions at each corner
limited-comparator: psp-limited
	@mkdir -p $(LIMITED_LOGS)
	@status=0; $(MAKE) -s -k -j 3 $(COMPARATOR) || status=$$?; \
	cat $(LIMITED_LOGS)/comparator_*.log; exit $$status

$(COMPARATOR):
	@$(LIMITED_CHECK) comparator_run --corner $(@:limited-comparator_%=%) --rows cmp_run \
	    > $(LIMITED_LOGS)/$(@:limited-%=%).log 2>&1

# ---------------------------------------------------------------------------
# Recorded runs
# ---------------------------------------------------------------------------

# The 1 % step at 1 MOhm at the configuration's reltol and at a quarter of it
reltol-check: psp-limited seq
	@$(PYTHON) scripts/reltol_check.py
