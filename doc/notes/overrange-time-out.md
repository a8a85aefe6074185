# Bad-sensor runs at the edge of their time-out

## 1 Failure

The clean-clone .ci/run of 6b59b63 failed with SIGNOFF FAIL: the over_open row gave no value, because the open-sensor run at typ had not finished when the over-range bench's time-out of 30 minutes ended it. The run of 4dc4848 before it, with the same cells and benches, had passed the row.

## 2 Cause

A bad-sensor run simulates the reset, the search and the first conversion, 315 clock periods, until the first VALID strobe. In the test run the sign-off keeps eight simulations going on the eight cores and `make limited` adds three, so a clock period of the channel costs about 5.3 s there (the 600 kOhm run, 28 minutes for 315 periods) against about 1.6 s with five runs at once (section 3.5 of the README). In the run of 6b59b63 the shorted and 600 kOhm runs took 27 and 28 minutes; the open one started at 05:51 and was stopped at 06:21. Whether it ends inside 30 minutes depends on what else runs beside it.

## 3 Fix

The over-range bench's time-out is 60 minutes in the channel's sign-off configuration, twice the 30 minutes that the open-sensor run went past; how long that run takes in the test run is not known. The deck and the rows are unchanged. The test run's cost stays listed as channel_budget in signoff/pending.

## 4 Not run

The clean-clone test run of the commit with the longer time-out (686cfc5) was started and was ended unfinished after 50 minutes, when the session's time ran out, before the over-range runs began. Whether the open-sensor run ends inside 60 minutes in the test run is therefore not established.
