# Channel and search runs stop with "timestep too small" at a clock edge

## 1 Failure

The channel and search benches stopped with "Timestep too small" at a rising
clock edge, at 135 us (search step 2) on the 1 MOhm typical run, at 275 us,
315 us, 1.095 ms, 2.025 ms and other edges in variants of the same deck. The
stop was deterministic for a given deck and moved to another edge with any
change of the numerics (trtol, reltol, rshunt, integration method, maximum
step, bridge edge times), so none of those options was a fix. Twice the log
named the node VREF.

## 2 Cause

Three causes were separated with short runs of the first 100 to 400 us.

1. The comparator's input gates sat directly on VREF (100 Ohm source) and V2,
   and the kickback of the tail edge made VREF a very stiff node.
2. `set xtrtol=7` in the decks loosened the step control that ngspice
   tightens when XSPICE devices are present.
3. The sequencer's clock was bridged from the CLK pin, whose 2 ns edge
   through the bench's 1 kOhm crosses the bridge threshold slowly at the same
   moment as the comparator regenerates. With the co-simulation replaced by
   fixed control levels, or with a clean edge at the bridge, the same deck ran
   past the stop.

## 3 Fix

The comparator's inputs are behind 20 kOhm rppd resistors, the decks leave
trtol as ngspice sets it, and the sequencer's clock comes from the CLK pin
through a two-inverter buffer cell (clk_buf), so the bridge sees a sharp
edge. The 1 MOhm channel deck then ran 400 us without a stop where it had
stopped at 135 us. The outcome of the whole runs is given in the README with
the run that made it; a run that still stops is listed in signoff/pending.
