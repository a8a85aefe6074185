# Residual at 10 MOhm misses at slow_cold

## 1 Failure

The search bench at 10 MOhm on the 50 nA range left a residual of -4.59 LSB at
slow_cold (limit +/-1.5 LSB), with the search ending at code 170 and a VG peak
of 197 mV during the following conversion periods. At fast_hot it left
1.21 LSB (code 168), and the typical run stopped with "timestep too small" at
165 us before the search ended. The 1 MOhm channel at slow_cold ended its
search about 13 LSB off (code A 5802).

## 2 Cause

Two effects of the reset, one after the other.

In each early trial V1 reaches a rail. The reset shorted C1 into VG, so VG
jumped by up to 340 mV and took 20 to 30 us to come back, longer than the
one-period reset. The next trial started with VG away from VREF, and the
sensor and DAC currents were not compared at VREF. On the limited build the
conversion after such a search stayed stuck with V1 railed and only 6.3 nA
through the feedback switch.

Once VG was held, the residual was still 2.87 LSB (search bench, limited
build, slow_cold). The two 10 um reset switches on VG put about 10 fC into C1
at every release (V1 stepped by -16 mV on 0.6 pF). On range 0 one LSB is
0.195 nA, which integrates 10 fC in five periods, so every trial was read
about three LSB off.

## 3 Fix

Attempts, each on the search bench at 10 MOhm, range 0, slow_cold, limited
build:

| Attempt | Change | Residual | VG peak |
|---|---|---|---|
| 1 | VG held at the dump during reset, int1's gain node shorted | 2.865 LSB | 5.7 mV |
| 2 | 1 um reset switches on ranges 0 and 1, 10 um only on range 2 | -2.729 LSB | 7.6 mV |
| 3 | dump only in the first half of the reset, int1 as a follower in the second | 26.64 LSB | 28.5 mV |
| 4 | attempt 1 with a 10 um dummy on VG, driven one gate after the switches | 0.874 LSB | 5.4 mV |

In attempt 2 the 1 um switches could not hold VG at slow_cold, where they see
0.6 V of gate drive, and in attempt 3 the narrow short left V1 far from VG at
the end of the first half. Attempt 4 is kept (cap_bank, devices xm18 to xm21).
The search bench then gave these residuals on the limited build, with the
comparator's input pair at 8u/0.52u:

| Sensor | typ | slow_cold | fast_hot |
|---|---|---|---|
| 100 kOhm, range 2 | -0.776 LSB | -0.625 LSB | -0.141 LSB |
| 1 MOhm, range 1 | -0.382 LSB | 0.389 LSB | -0.590 LSB |
| 10 MOhm, range 0 | -0.127 LSB | 0.876 LSB | -0.344 LSB |

Every run made 0 wrong decisions.
