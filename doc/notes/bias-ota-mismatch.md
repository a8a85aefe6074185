# bias_ota random offset

## 1 Failure

The bias_offset bench holds VG at VREF, loads bias_ota with a 1 MOhm sensor and reads v(vg) - v(out) - (v(vref) - v(tap)) from an operating point. The amplifier as first drawn, with 8u/4u input devices and a 0.5u/8u self-cascode lower half, gave a sigma of 3.71 mV over 20 mismatch samples at typ (bench bias_offset, typ, 20 samples) and 3.68 mV over 100 (typ, 100 samples). That is about 1 % of the 0.4 V across the sensor, against a limit of 1 mV.

## 2 Cause

The kit's mismatch was switched off (mm_ok=0) on every device but one group at a time. The sigma of each group is given in the table below (bench bias_offset, typ, 20 samples each).

| Devices with mismatch | Size | Sigma (mV) |
|---|---|---|
| Pair A, xm4 and xm5 | 8u/4u | 0.54 |
| Pair B, xm6 and xm7 | 8u/4u | 0.54 |
| Mirror lower halves, xm8 and xm10 | 0.5u/8u | 3.18 |
| Mirror upper halves, xm9 and xm11 | 8u/4u | 0.04 |
| Reference, tails and output stage | | 0.004 |

Each lower half carries the 50 nA of two input devices at a similar gm/Id, so its VT mismatch reaches the input at roughly its full size. With 4 um2 of gate the kit gives 1.95 mV of VT sigma per device, and its 4 nm width spread is another 0.8 % of current at a width of 0.5 um.

## 3 Fix

The lower halves became 2u/40u, each drawn as four 10 um segments, with 6u/4u upper halves, and both input pairs became 16u/8u in two fingers. The larger gate area on the mirror node slows the mirror, which carries half of each pair's signal. With the compensation unchanged bias_pm fell to 49.7 deg at 10 MOhm (bench bias, fast_hot), and the worst settling grew to 6.2 us at typ and 7.5 us at fast_hot (bench track). Two changes recovered both. Rz went from 800 kOhm to 1.3 MOhm, which lowers the compensation zero in proportion. The sink went from 3u/4u to 2.8u/2u, which puts half the gate area on the first-stage output and gives more gm at the same current. The supply current is unchanged.

The results before and after are compared in the table below. Every figure is the worst over the three sensors (benches bias and track at typ, slow_cold and fast_hot, no samples, and bias_offset at typ).

| Figure | Run | Before | After |
|---|---|---|---|
| Offset sigma (mV) | bias_offset, typ, 20 samples | 3.71 | 0.68 |
| Offset sigma (mV) | bias_offset, typ, 100 samples | 3.68 | 0.79 |
| Phase margin (deg) | bias, typ / slow_cold / fast_hot | 73.1 / 80.2 / 64.1 | 73.6 / 78.0 / 64.2 |
| Systematic error (mV) | track, typ / slow_cold / fast_hot | -0.40 / -0.28 / -1.17 | -0.25 / -0.26 / +0.98 |
| Settling to 1 % (us) | track, typ / slow_cold / fast_hot | 4.93 / 5.31 / 4.79 | 4.13 / 5.03 / 4.66 |
| Tracking gain | track, typ / slow_cold / fast_hot | 0.9998 / 1.0021 / 0.9874 | 0.9994 / 1.0013 / 0.9867 |
| Supply current (uA) | track, typ / slow_cold / fast_hot | 0.717 / 0.721 / 0.711 | 0.717 / 0.721 / 0.711 |

At fast_hot the worst systematic error has moved from the 100 kOhm end to the 10 MOhm end. There the sink's gate, which is also the mirror output, rests at 0.163 V while the self-cascode's middle node sits at 0.126 V, so the output upper half has 37 mV across it and leaves saturation. Pair A now puts four times the gate area on VG, and the channel has not been rerun with it.

The fixed-seed draws follow the order of the devices in the netlist. The first cell read 3.71 mV in its own order and 4.56 mV with the mirror devices listed by half (bench bias_offset, typ, 20 samples), so a figure from 20 samples moves by some 20 % when the cell is reordered.
