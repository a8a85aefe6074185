# V1 swing beyond its budget at fast_hot

## 1 Failure

The 1 MOhm channel at fast_hot on the limited build (`scripts/limited_check.py
channel --corner fast_hot`) peaked V1 at 457.7 mV from VREF against the
350 mV budget (row v1_swing), while typ gave 277.8 mV and slow_cold 237.5 mV.
Its step was -3.79 codes, inside the 4 code limit by 0.2 codes. The run ends
its search at code A 4112, so the conversion starts near balance.

## 2 Cause

Not analysed yet. VG peaked at 124 mV from VREF in the same run against
63.5 mV at typ, so int1 holds the virtual ground less well at 70 C, and the
release-2 corner work on the step at fast_hot (Ifb, leakage into VG and
int1's swing) is where it will be taken up.

## 3 Fix

None yet. The row stands in signoff/pending with this figure.
