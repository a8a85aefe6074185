# Channel run stops with "timestep too small" at a clock edge

## Failure
The search bench at 1 MOhm stopped at 1.445 ms with "Timestep too small, cause
unrecorded", at a rising clock edge, and again at 2.41 ms (a falling edge) with
rshunt = 1e12 added.

## Cause
ngspice sets trtol to 1 for the whole circuit as soon as an XSPICE device is
present. The deck had put it back to 7 (`set xtrtol=7`) to save time points.
With the looser truncation error check the step control collapsed at the
clock edges, where the comparator regenerates and the bridged sequencer
outputs switch.

## Fix
The decks leave trtol at the value ngspice forces. The same run then completed
to 3.105 ms (search, reset period and one conversion) in 10 minutes with two
other simulations on the machine.
