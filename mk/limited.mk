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

LIMITED_RUNS  := channel search_100k search_1m search_10m step_100k step_10m \
                 comparator_typ comparator_slow_cold comparator_fast_hot

.PHONY: limited $(addprefix limited-,$(LIMITED_RUNS)) reltol-check

# ---------------------------------------------------------------------------
# Own check at typ
# ---------------------------------------------------------------------------
# Every run's output is kept in its log and printed afterwards in a fixed
# order; the target fails when any run stopped or missed a row.

limited: psp-limited seq
	@mkdir -p $(LIMITED_LOGS)
	@status=0; $(MAKE) -s -k -j $(words $(LIMITED_RUNS)) $(addprefix limited-,$(LIMITED_RUNS)) || status=$$?; \
	for run in $(LIMITED_RUNS); do cat $(LIMITED_LOGS)/$$run.log; echo; done; \
	[ $$status -eq 0 ] && echo "limited: every run completed, each row met or listed as open" \
	    || echo "limited: a run stopped or missed a row"; \
	exit $$status

limited-channel:
	@$(LIMITED_CHECK) channel --rows $(CHANNEL_ROWS) > $(LIMITED_LOGS)/channel.log 2>&1

limited-search_100k:
	@$(LIMITED_CHECK) search --at rsensor=1e5 --at range_sel=2 --rows residual_100k > $(LIMITED_LOGS)/search_100k.log 2>&1

limited-search_1m:
	@$(LIMITED_CHECK) search --at rsensor=1e6 --at range_sel=1 --rows residual_1m,decisions_search > $(LIMITED_LOGS)/search_1m.log 2>&1

limited-search_10m:
	@$(LIMITED_CHECK) search --at rsensor=1e7 --at range_sel=0 --rows residual_10m > $(LIMITED_LOGS)/search_10m.log 2>&1

limited-step_100k:
	@$(LIMITED_CHECK) channel --at rsensor=1e5 --at range_sel=2 --rows step_100k > $(LIMITED_LOGS)/step_100k.log 2>&1

limited-step_10m:
	@$(LIMITED_CHECK) channel --at rsensor=1e7 --at range_sel=0 --rows step_10m > $(LIMITED_LOGS)/step_10m.log 2>&1

limited-comparator_typ limited-comparator_slow_cold limited-comparator_fast_hot:
	@$(LIMITED_CHECK) comparator_run --corner $(@:limited-comparator_%=%) --rows cmp_run \
	    > $(LIMITED_LOGS)/$(@:limited-%=%).log 2>&1

# ---------------------------------------------------------------------------
# Recorded runs
# ---------------------------------------------------------------------------

# The 1 % step at 1 MOhm with the decks' reltol and with a quarter of it
reltol-check: psp-limited seq
	@$(PYTHON) scripts/reltol_check.py
