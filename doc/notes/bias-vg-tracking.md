# Bias amplifier: sensor voltage moved with every feedback pulse

## 1 What failed

In the first channel runs the first integrator's virtual ground VG moved by about 4 mV with the sign of each feedback pulse while V1 ramped. The bias amplifier held SNS_N at VREF/3 against ground, so the sensor saw 0.4 V plus or minus 4 mV in step with the feedback. On the 500 nA range (1 MOhm) the sensor then took 4 nA of each 62.5 nA pulse back, which shrank the effective feedback current by 6.6% and moved the 1% step far outside its 1.5% limit.

## 2 Cause

An OTA's input error for a ramp of slope Ifb/C1 is the slope over 2 pi GBW, so a finite int1 always leaves a ramp-dependent step on VG. A bias amplifier referred to ground passes that step straight onto the sensor. The specification asks for the far terminal to be held 0.4 V below the virtual ground, not at a fixed voltage.

## 3 Fix

bias_ota is now a differential difference amplifier with the ports vg, vref, tap, out, ib, vdd and vss. It holds v(vg) - v(out) at v(vref) - v(tap), so SNS_N follows VG. Pair A (vg, vref) runs at 0.6 V in deep weak inversion with its well tied to its source, which leaves 0.19 V across its tail at slow_cold and needs no level shifters. NMOS source followers were rejected because their substrate-bound body effect gives a gain of about 0.75, which would leave a quarter of the VG step on the sensor. Pair B (out, tap) has its well on vdd to keep its tail node above the mirror at fast_hot, and its tail is 4.5% smaller to equalise the two ports' gm. The results below were simulated on the schematic (benches bias and track) with the cell of the first release. The figures of the present cell, after its mirror was resized for matching (bias-ota-mismatch), are in section 4.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Phase margin, 100 kOhm / 1 MOhm / 10 MOhm (deg) | 102.8 / 84.6 / 73.1 | 109.2 / 91.5 / 80.3 | 96.1 / 76.3 / 64.1 |
| Tracking gain, out over vg | 0.9998 | 1.002 | 0.987 |
| Settling to 1% of a 4 mV step (us), worst sensor | 4.9 | 5.3 | 4.8 |
| Supply current (uA) | 0.717 | 0.721 | 0.711 |

By estimate, and not yet checked in a channel run, a lag in the tracking does not change the conversion gain to first order. The charge that the lag leaves on the sensor at each pulse edge is proportional to the change of the decision, so its weighted sum over a conversion reduces to a boundary term of well under a code, common to both conversions of the step.

## 4 Open points

The present cell gives the figures below (benches bias and track, schematic).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Phase margin, worst sensor (deg) | 73.6 | 78.0 | 64.2 |
| Tracking gain, out over vg | 0.9994 | 1.0013 | 0.9867 |
| Settling to 1% of a 4 mV step (us), worst sensor | 4.13 | 5.03 | 4.66 |
| Systematic error of the regulated difference, worst sensor (mV) | -0.251 | -0.260 | +0.98 |

The settling misses the 0.5 us target. The output pole at 10 MOhm, where the sink carries 0.59 uA into 5 pF, is near 450 kHz, so the loop crossover stays near 200 kHz at 60 degrees or more. Settling in 0.5 us would take about 3.5 uA in the output stage.

The systematic error at typ misses 0.2 mV at 100 kOhm because the sink's gate moves by about 125 mV across the sensor range against a first-stage gain of about 50 dB. At fast_hot the worst case is the 10 MOhm sensor, where the mirror's output upper half keeps only 37 mV across it and leaves saturation.

The random offset, 3.9 mV sigma in the first release, is 0.675 mV over 20 samples at typ (bias-ota-mismatch).
