# Width scaling of the DAC and mirror devices

## 1 Failure

A single-finger PMOS of 16 unit widths (2.72u x 10u) carried 0.81 to 0.87 of 16 unit currents at the same gate voltage, and a 48-unit reference 0.76 to 0.81 of its share. A DAC drawn that way has systematic DNL of several LSB between the binary and the thermometer cells, and a full-scale error of about 20 %.

## 2 Cause

The kit's narrow-width effect is strong at 0.17 um. A wide finger is not a sum of narrow ones.

## 3 Fix

Every device whose current ratio counts has one finger per unit (ng equal to the unit count), so each finger has the unit's width. The kit then scales exactly (1.000005 for 16 fingers against one), and the mismatch draw of a cell still follows its whole area. Junction areas and perimeters are written for the multi-finger layout, as the kit computes them.
