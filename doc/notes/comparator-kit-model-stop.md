# Comparator transients stop with the kit's PSP model

## 1 Failure

The comparator_run testbench clocks the comparator 2000 times (20 ms) with
its inn input a 3 mV sine at 1.234 kHz around VREF, behind 10 kOhm and 50 fF.
With the PDK's compiled PSP 103 model, the comparator as first rebuilt
(attempt 1 below) stopped with "Timestep too small" at every corner. Each stop
fell on a rising clock edge, exactly at the clock source's breakpoint, after 415 to
746 correct decisions.

The reproducer is the comparator_run testbench at the typ corner with the
attempt 1 netlist, which is the present comparator without the tail hold
device xm28:

    signoff sim CONFIG comparator_run --corner typ

where CONFIG is the channel's sign-off configuration with the comparator_run
testbench added.

It stops at 4.565 ms, after 456 decisions, with "trouble with node inn". With
`set ngdebug`, ngspice reports a NaN at node inp, which is only the first node
in matrix order that holds one.

## 2 State at the stop

The last accepted point of the typ run lies in the reset phase, just before
the edge. The values were printed from a rerun of the same deck to 4.566 ms.

| Node | Voltage (V) | Note |
|---|---|---|
| op, on, xp, xn | 1.2 less 1.6e-7 | drain and source of each reset device within 2e-7 V |
| tail | 0.609 | every device on the node off |
| gp, gn | 0.600, 0.598 | input pair at VGS near -0.01 V |
| clki | 9e-8 | tail device at VGS = 0 |
| dp, dn, qb | below 6e-7 | held by on devices |

In reset, the tail is reached only by the off tail device and the input pair
in deep subthreshold, so its Jacobian entry is little more than leakage. It
charges up to the gate voltage over each reset phase. The Newton iterates of
the edge were not printed. The likely sequence is a large first update of
this node, which carries the collapsed reset nodes with it, after which the
model returns a NaN down to a step of 6.25e-20 s.

## 3 Cause

The kit's PSP 103 Verilog-A has no `$limit`, so ngspice applies no Newton
voltage limiting to the MOS devices. An iterate can run away from a node with
almost no conductance, and the junction model goes NaN on it. The netlist can
only avoid the states from which this starts. A netlist that runs through is
no proof of a cure, because the stop is fragile. A scratch copy of the
attempt 1 netlist, which differed only in the junction areas and perimeters
of seven devices and left out model libraries that the cell does not use,
ran all 2000 decisions at typ and slow_cold, while the attempt 1 netlist of section 4 stopped.

## 4 Attempts

Solver options were not tried again, because they only move the stop. Each
run below is comparator_run with the kit's model, at the three corners. The
figures for attempt 1 are from `signoff sim`. Attempts 2 and 3 were first run
from the sign-off tool's own deck and header, with the cell swapped in. The
adopted attempt 2 was then run again through `signoff sim`, as given in
section 5.

| Attempt | Change | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| 1 | strong tail (2/0.13), output latch with no stacked devices | stop at 4.565 ms, 456 decisions, node inn | stop at 4.155 ms, 415 decisions, node inp | stop at 7.465 ms, 746 decisions, node inp |
| 2 | attempt 1 with the tail held at vdd in reset (xm28, 0.3/0.13 PMOS) | 2000 decisions | 2000 decisions | 2000 decisions |
| 3 | attempt 2 with a clock buffer of a third of the width, for slower internal edges | stop at 7.805 ms, 780 decisions, node inp | stop at 4.215 ms, 421 decisions, node inp | stop at 11.725 ms, 1172 decisions, node inp |

1. Attempt 1 makes the latch regenerate in under 2 ns (against 2.4 ns for
   the earlier 0.3/2 tail at typ), so it spends less time in the metastable
   states. The NAND set-reset latch is replaced by set devices and a weak
   keeper, which removes the inner nodes of the NAND stacks, since those
   float when both of their devices are off. It still stopped at every
   corner. Every stop came at a rising edge, at the end of a reset phase,
   and at typ the tail was found floating there (section 2).
2. Attempt 2 gives the tail a conducting path in reset. A 0.3/0.13 PMOS,
   driven by the internal clock like the other reset devices, holds it at
   vdd, so the input pair is off with its source on a defined node. In
   evaluation the PMOS is off and the tail device pulls the node down as
   before. Every node of the comparator now has an on device to a rail or to
   a driven node in both phases. In the comparator testbench at typ, the
   kickback rose from 6.0 to 7.4 mV, and the decisions, threshold and
   regeneration time did not change beyond its resolution.
3. Attempt 3 keeps the tail hold and tests whether gentler internal edges
   help further. The clock inverters were cut to 0.3/0.15 and 0.6/0.3, which
   slows the internal clock edge. The runs stopped at every corner, each at a
   rising edge, so slower internal edges did not help. It was not adopted.

## 5 Outcome

Attempt 2 is the comparator as it stands. Run through `signoff sim ...
comparator_run --corner CORNER`, with the testbench added to the channel's
configuration, it gave the figures below.

| Corner | decisions_done | sign_errors | Decisions judged |
|---|---|---|---|
| typ | 2000 | 0 | 1915 |
| slow_cold | 2000 | 0 | 1915 |
| fast_hot | 2000 | 0 | 1915 |

With the sine moved to 0.987 kHz, which changes every state at the clock
edges, the typ run also completed 2000 decisions. No other frequency or
corner was tried.

Because a run that completes can be luck, as section 3 shows, these results
show that the stop moved past 20 ms at each corner. They do not show that the
model cannot stop. A build of PSP with SPICE-style limiting (pnjlim on the
junction branches, fetlim on VGS and VGD) remains the cure for the model
itself. It was not run with this comparator.
