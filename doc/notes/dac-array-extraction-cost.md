# Extracted DAC array slows the channel

## 1 Failure

With Magic's extraction of the drawn array in place of the schematic, the
1 MOhm search at typ on the limited build took 634 s against 189 s on the
schematic (`scripts/limited_check.py search`, one thread each, same machine
load). The channel run, already above its 15 minute budget, would have grown
by the same factor.

## 2 Cause

Magic writes each of the 255 units, its cascode and the dummies as a device
of its own, 513 PSP instances where the schematic has 41 (one per cell, with
ng fingers). Every time step evaluates all of them.

## 3 Fix

scripts/merge_extracted.py merges the devices that share model, gate, bulk,
length and the pair of source and drain nets into one device of as many
fingers, with the widths, areas and perimeters summed. Shorted dummies are
left out, and the wiring capacitors are summed over each pair of nets, so the
wiring capacitance stays whole (3.653 pF). `make extracted` writes
build/extracted/dac_array_merged.spice, which the channel's configuration
names as the array's extracted netlist.

The kit draws the threshold mismatch of a device from its whole area, so a
cell of 16 merged fingers has the spread of 16 independent units. Its width
mismatch (4 nm) is drawn once for the cell, which makes the cell's spread
about 12 % smaller than that of 16 separate units. The schematic has the
same property.

The same search ran in 233 s on the merged netlist and gave a residual of
-0.346 LSB, against -0.534 LSB on Magic's netlist and -0.339 LSB on the
schematic (typ, limited build). The 0.19 LSB between the two extractions is
a difference of about 0.1 % in the DAC current at code 204.
