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

## 4 Systematic error

After the mirror was resized for matching (bias-ota-mismatch), the regulated difference missed its 0.2 mV limit at typ with the 100 kOhm sensor (-0.251 mV, bench track). The sink carries the pull-up current plus the sensor current, 0.55 to 4.5 uA over the sensor range, so its gate (node o) moved from 0.236 V at 10 MOhm to 0.360 V at 100 kOhm (operating points of the track circuit at typ). The mirror balances only where o equals d (0.258 V, near the 1 MOhm point), and the first stage's gain of about 51 dB turned the 0.1 V excursion at 100 kOhm into 0.28 mV at the input. The gain was set by the mirror's output half. Its 6u/4u upper device had a gm/gds of 34 at 0.14 V and sat only 30 times denser than the lower stack, so the output resistance of the NMOS side was about 0.6 GOhm against 1.6 GOhm for the PMOS side.

Two devices were changed. The upper halves (xm9, xm11) became 16u/2u, 160 times the density of the 2u/40u stack, which keeps the middle nodes low and the output half saturated at the 100 kOhm end. This halves the error there. The sink (xm12) became 1.7u/0.8u in place of 2.8u/2u. Its gate then rests 8 to 19 mV higher, which recentres the error over the sensor range and eases the fast_hot 10 MOhm case, and its gate area on o drops to a quarter, which raises the phase margin at every corner. The upper halves carry 64 um2 of gate on d in place of 48 um2. The compensation, the pull-up and the supply current are unchanged.

The figures of the present cell are given below (benches bias and track at typ, slow_cold and fast_hot, bias_offset at typ with 20 samples, schematic). The error is given for each sensor and every other entry is the worst over the three. The figures before the change are in brackets.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Systematic error, 100 kOhm / 1 MOhm / 10 MOhm (mV) | -0.132 / -0.004 / +0.030 (-0.251 / +0.026 / +0.092) | -0.150 / -0.040 / -0.016 (-0.260 / -0.023 / +0.031) | -0.446 / +0.151 / +0.670 (-0.491 / +0.302 / +0.982) |
| Phase margin, worst sensor (deg) | 76.4 (73.6) | 81.2 (78.0) | 65.6 (64.2) |
| Tracking gain, out over vg | 0.9995 (0.9994) | 1.0014 (1.0013) | 0.9868 (0.9867) |
| Settling to 1 % of a 4 mV step (us) | 4.15 (4.13) | 5.06 (5.03) | 4.72 (4.66) |
| Supply current (uA) | 0.717 (0.717) | 0.721 (0.721) | 0.711 (0.711) |
| Offset sigma, 20 samples (mV) | 0.711 (0.675) | | |

The error limit is given at typ. At fast_hot the 10 MOhm case still leaves the output half with about 47 mV across it (o at 0.173 V against 0.126 V at the middle node), so it stays the worst point there.

## 5 Open points

The settling still misses the 0.5 us target at every corner. Its cause and the attempts made are in bias-ota-settling.

The planted compensation fault still applies to the cell and still fails the phase margin, at 2.0 deg worst (bench bias, typ and slow_cold).
