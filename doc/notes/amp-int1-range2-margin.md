# int1_ota phase margin on range 2

## 1 Failure

With a plain 3 pF Miller capacitor, int1 had 84 to 96 deg of margin on ranges 0 and 1 but only 51 deg on range 2 at typ, with the loop crossing at 0.93 MHz.

## 2 Cause

On range 2 every current of int1 is ten times larger and the feedback factor C1/(C1 + Cvg) rises to 0.92, so the crossing moves up by about a factor of 20. The output sink (5/4 at 7 uA) is in strong inversion there, and its pole, with about 5 pF of C1 in series with the VG capacitance, lay near 1.2 MHz. The right-half-plane zero of the Miller capacitor added to the lag.

## 3 Fix

A 100 kOhm rppd in series with the Miller capacitor moves the zero into the left half plane near the output pole of range 2, and the capacitor is reduced to 1.5 pF, so that ranges 0 and 1 cross higher (38 and 190 kHz at typ). The smallest margin is now 76 deg (range 1, ss with bcs passives) over the three corners and the three crossings that were run. The series resistance of the 10 um range switch in cap_bank costs up to 20 deg on range 2 at slow_cold and is included in that figure.

## 4 Later change

The Miller capacitor was later cut from 1.5 pF to 1.0 pF to reduce int1's lag on range 0 (note loop-limit-cycle-fast-hot). Range 2 then keeps 69.7 deg at typ and 66.7 deg at fast_hot (int1 bench, cells of be20b65), and 62.3 deg at the crossed corner ss at 0 C with the passives at their fast extreme.
