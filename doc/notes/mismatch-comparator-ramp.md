# Comparator threshold outside the mismatch ramp

## 1 Failure

The mismatch bench at typ with 20 samples gave no figure for samples 9 and 16. Their post stopped with "the decision turned 0 times on the rising ramp and 0 times on the falling one", so neither mm_step nor mm_residual was measured there.

## 2 Cause

The bench finds the comparator's threshold with a ramp of 0.5 mV a decision over +/-12 mV. The thresholds of the two samples were 12.25 mV and 12.75 mV, just outside it. A ramp of 0.5 mV over +/-24 mV, twice as many decisions, then stopped samples 2 and 18 with "timestep too small" at a decision on the kit's build (note psp103-newton-limiting).

## 3 Fix

The ramp steps by 1 mV over +/-24 mV, with the same 96 decisions as before. Every one of the 20 samples then gave its figures, with thresholds from -7.5 to +12.5 mV. The threshold is read to within 0.5 mV, about 0.07 LSB at the 7.6 mV that one LSB gives at V2.
