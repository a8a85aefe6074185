# Channel and search runs stop with "timestep too small"

## 1 Failure

The channel and search benches of the first release stopped with "Timestep
too small" at a rising clock edge, once in 200 to 900 comparator decisions
(typ 1 MOhm channel at 2.025 ms, slow_cold at 2.175 ms, fast_hot at
4.205 ms, the 100 kOhm channel at 275 us). The stop was deterministic for a
deck and moved to another edge with any change of the numerics. Gear and
trapezoidal integration, reltol 1e-3 and 1e-4, maxord 1, itl4 100, vntol,
abstol, gmin, rshunt from 1e8 to 1e12, KLU and the pivot settings each only
moved it, and so did ten comparator topologies, input resistors, a delayed
bridge and slower clock edges.

## 2 Cause

With `set ngdebug` ngspice reports a NaN in the solution at every retry of
the stop. The kit's PSP 103 has no Newton limiting, so a Newton iterate from
a latch state whose nodes have collapsed onto a rail runs away to megavolts
and JUNCAP returns NaN there. The note on PSP 103 Newton limiting gives the
mechanism, a minimal reproducer (tests/cases/psp103_stop.sp, which stops at
4.565 ms at typ on the kit's build) and the project's limiting patch.

## 3 Fix

Two things were done, since the model itself cannot be changed in sign-off.

1. The comparator keeps every node on a conducting path in both clock phases
   (a tail hold device in reset, an output latch without stacked devices).
   With it the kit's build runs the comparator through 2000 decisions at
   every corner. The note on comparator transients that stop with the kit's
   model records the three attempts.
2. Every long transient also runs on the limited build (`make limited`,
   which `make test` runs beside `signoff run`). Its figures stand in for
   rows that the kit's build cannot finish, and each such row is listed in
   signoff/pending with a reason that starts with 'tool:'.

A run that finishes on the kit's build is no proof that the stop is gone,
because a netlist that differed only in junction areas ran past it. The
channel runs on the 5 uA and 50 nA ranges still stop on the kit's build (the
README gives the stop times of the last run).

## 4 Earlier measures kept

The comparator's inputs sit behind 20 kOhm rppd resistors, the decks leave
trtol as ngspice sets it for XSPICE devices (1), and the sequencer's clock
comes from the CLK pin through a two-inverter buffer cell (clk_buf), so the
bridge sees a sharp edge. These were first taken for the stop and are kept
for their own reasons: less kickback on V2, tight step control, and a clean
clock into the logic.
