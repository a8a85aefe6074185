# Loose reltol turns comparator decisions around

## 1 Failure

To cut the channel's run time, the channel and search decks were given
reltol 1e-3 in place of the configuration's 1e-4. The 1 MOhm channel at typ
then ended its search 12 LSB off (code A 5696 against 4159), V1 reached
0.40 V from VREF on the limited build and 0.60 V on the kit's. The search
at 100 kOhm ended 13.1 LSB off on both builds, and the one at 10 MOhm
11.6 LSB off on the limited build and 5.6 LSB off on the kit's. The comparator had decided against inputs of 38 mV and 91 mV.

## 2 Cause

The state just before a wrong decision at 135 us (search at 1 MOhm, limited
build) showed one time step of 1.05 ns across the clock edge, inside which
the internal clock rose from 0 to 1.18 V and both op and on fell to 0.62 V.
The differential that the input pair builds in the first few hundred
picoseconds was stepped over, so the latch started from near balance and
resolved on numerical residue. Truncation-error control does not see this,
because the latch's instability amplifies an error that is small when the
step is taken. The comparator alone showed it too (comparator_run at typ,
3 mV sine, limited build):

| reltol | trtol | sign errors of 1915 decisions |
|---|---|---|
| 1e-3 | 7 (no XSPICE device) | 1740 |
| 1e-3 | 1 | 0 |
| 3e-4 | 7 | 0 |

The channel has XSPICE devices, so ngspice runs it with trtol 1, and still
needed a tighter reltol. The 1 MOhm channel at typ on the limited build gave
the figures below (runs of `scripts/limited_check.py channel --options
reltol=R`, eight simulations sharing the machine).

| reltol | code A | code B | step | wrong decisions | run time |
|---|---|---|---|---|---|
| 3e-4 | 3519 | 3782 | 263 | 12 of 494 | 827 s |
| 1e-4 | 4159 | 4423 | 264 | 0 of 493 | 1064 s |
| 7.5e-5 | 4159 | 4423 | 264 | 0 of 493 | 1131 s |

## 3 Fix

The decks run at the configuration's reltol of 1e-4, whose reason is given
beside it. The channel and search benches print `decision_errors`, the
decisions whose sign disagrees with V2 - VREF beyond 2 mV, and rows
decisions_channel and decisions_search hold them at zero, so that a solver
setting that spoils decisions fails. `make reltol-check` ran the channel at
reltol 1e-4 and 2.5e-5 and gave a step of 264 codes at both.
