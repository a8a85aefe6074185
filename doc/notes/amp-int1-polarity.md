# int1_ota input polarity

## 1 Failure

The first operating point of the int1 bench put V1 near 0 V and the first-stage output x at the supply, and no loop crossing was found.

## 2 Cause

The inputs were connected as in int2_ota, with inp on the branch that feeds the mirror diode. In int2 the folded cascode is the whole amplifier, but int1 adds an inverting output stage, so that connection made inn the non-inverting input and the DC loop through the bench inductor latched.

## 3 Fix

In int1_ota, inn drives the pair device on the mirror diode side (xm7) and inp the device on the output side (xm8). The bench then settles with VG within 0.15 mV of VREF on every range.
