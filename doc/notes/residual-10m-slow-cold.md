# Residual at 10 MOhm misses at slow_cold

## 1 Failure

The search bench at 10 MOhm on the 50 nA range left a residual of -4.59 LSB at
slow_cold (limit +/-1.5 LSB), with the search ending at code 170 and a VG peak
of 197 mV during the following conversion periods. At fast_hot it left
1.21 LSB (code 168), and the typical run stopped with "timestep too small" at
165 us before the search ended.

## 2 Cause

Not found yet. The VG peak of 197 mV shows that int1 did not hold the virtual
ground after the search at slow_cold, so the DAC and sensor currents were not
compared at VREF. The dac bench also shows the 50 nA range's reference and
feedback currents 20 % high at fast_hot, where the NMOS stacks run with about
35 mV of gate drive.

## 3 Fix

None yet. The row stays in signoff/pending with these figures. No attempt at a
fix has been recorded.
