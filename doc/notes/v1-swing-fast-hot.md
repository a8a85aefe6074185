# V1 swing beyond its budget at fast_hot

## 1 Failure

The 1 MOhm channel at fast_hot on the limited build (`scripts/limited_check.py
channel --corner fast_hot`) peaked V1 at 457.7 mV from VREF against the
350 mV budget (row v1_swing), while typ gave 277.8 mV and slow_cold 237.5 mV.
Its step was -3.79 codes, inside the 4 code limit by 0.2 codes. The run ends
its search at code A 4112, so the conversion starts near balance. With VG
held by the reworked reset the peak was still 424.3 mV (24d382d), and
439.0 mV against 320.6 mV at typ on the cells of eedb948. On range 0 at
10 MOhm the same corner drove V1 to 625 mV.

## 2 Cause

The modulator loop had too little phase margin at fast_hot and ran in a slow
limit cycle. int2's input error, V1 / (gm R2), cancelled about a quarter of
the damping that Rz gives, and T / (R2 C2) is about 23 % above its typical value
there. On range 0 the lag of int1, whose feedback factor is only about 0.1,
adds about half a period to the loop delay. The note on the loop limit cycle
at fast_hot gives the measurements.

## 3 Fix

Rz in int2_net is 3.2 MOhm (was 1.5 MOhm), int2's load capacitor is 3 pF
(was 2 pF), and int1's Miller capacitor is 1.0 pF (was 1.5 pF). The note on
the loop limit cycle gives the attempts.

## 4 Results

The channel runs on the final cells are given below (limited build,
extracted array, no mismatch, cells of be20b65).

| Sensor and range | Corner | V1 peak | V2 peak | Step error |
|---|---|---|---|---|
| 1 MOhm, range 1 | typ | 221.3 mV | 146.7 mV | +0.21 codes |
| 1 MOhm, range 1 | slow_cold | 193.7 mV | 132.1 mV | +0.21 codes |
| 1 MOhm, range 1 | fast_hot | 264.7 mV | 168.0 mV | -0.79 codes |
| 10 MOhm, range 0 | typ | 232.0 mV | 170.9 mV | -0.79 codes |
| 10 MOhm, range 0 | slow_cold | 202.7 mV | 154.1 mV | -0.79 codes |
| 10 MOhm, range 0 | fast_hot | 285.3 mV | 199.2 mV | -2.79 codes |
