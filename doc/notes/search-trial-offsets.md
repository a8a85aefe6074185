# Offsets of the search trial path

## 1 Failure

Each search trial releases int1 and int2 from reset with the trial current
into VG, and the comparator takes the sign of V2 - VREF 4.5 periods later.
Offsets of int1, int2 and the comparator move every decision by the same
current, so they shift the residual after the search. The mismatch testbench
measures that shift on range 1 with a 1 MOhm sensor. Its run at typ with 20
samples, before this fix, gave the figures below.

| Figure | Standard deviation | Value |
|---|---|---|
| v2_offset_mv | 7.9 mV | |
| v2_per_lsb_mv | | 7.6 mV |
| cmp_threshold_mv | 4.3 mV | |
| residual_shift_lsb | 1.3 LSB | |
| residual_worst_lsb | | -2.8 to +3.1 LSB over the samples |

The specification limits mm_residual to plus or minus 1.5 LSB in every
sample. Since mm_residual adds half an LSB of rounding to the shift, the
shift must stay within 1 LSB, which needs a standard deviation near 0.3 to
0.4 LSB.

## 2 Cause

The share of each device was found without sampling. In a copy of each cell,
a voltage source was placed in series with every gate and stepped on its own.
The change of the input-referred offset (int1 and int2, each in DC feedback
with the bias generator, the capacitor bank and int2_net, range 1) or of the
comparator threshold (a slow ramp, 0.1 mV a decision) was divided by the step.
Each sensitivity was then multiplied by the kit's threshold mismatch of the
device (AVT of 3.9 mV um for NMOS and 2.2 mV um for PMOS, over the square root
of W L). All runs were made at typ with the nominal models.

The largest shares before the fix are listed in the following table. Each
share is one device's standard deviation, referred to the amplifier's input.

| Block | Devices | Size W/L (um) | Sensitivity | Share (mV) |
|---|---|---|---|---|
| int1 | xm9, xm10, folded-cascode sources | 1.5/1 | 0.96, 0.98 | 1.72, 1.77 |
| int1 | xm7, xm8, input pair | 8/2 | 1.0 | 0.97 each |
| int1 | xm13, xm14, mirror | 0.5/4 | 0.28 | 0.76, 0.78 |
| int2 | xm5, xm6, input pair | 4/1 | 0.94 | 1.83 each |
| int2 | xm7, xm8, folded-cascode sources | 1.5/2 | 0.82 | 1.05, 1.04 |
| int2 | xm13, xm14, mirror | 1/4 | 0.39 | 0.76 each |

In total, int1 had 3.03 mV and int2 3.16 mV of input offset. The PMOS current
sources of int1 run near weak inversion at 150 nA, so their gm equals that of
the input pair, and their small area made them the largest source.

A step of 1 mV at the non-inverting input of each amplifier in the trial
path moved V2 at the decision by -1.53 mV (int1) and +1.81 mV (int2), against
7.67 mV for one LSB (trial path of the mismatch testbench, typ, nominal
models). The two offsets therefore give 7.4 mV at V2, close to the 7.9 mV of
the mismatch testbench. The reset switches of int2_net add no significant
part, as V2 settled within 0.5 mV of VREF at zero input with the nominal
models.

In the comparator, the input pair (8/0.52) has a sensitivity of 1 and the
NMOS cross-coupled pair (2/0.26) one of 0.30. The PMOS pair (0.06) and the
reset devices (0) hardly count. The two NMOS pairs give 2.7 and 2.3 mV,
3.6 mV in total.

## 3 Fix

Every device with a share above 0.1 mV got a larger area at the same W/L, so
that its inversion level, and hence its sensitivity, stays as it was. The
bias diodes that set the gates of the resized current sources were given the
same length. The new sizes are listed in the following table.

| Block | Devices | Size W/L (um), before | Size W/L (um), after |
|---|---|---|---|
| int1 | xm7, xm8, input pair | 8/2 | 16/6, 2 fingers |
| int1 | xm9, xm10, current sources | 1.5/1 | 7.5/6 |
| int1 | xm4, reference diode | 1/1 | 5/6 |
| int1 | xm13, xm14, mirror | 0.5/4 | 1.25/10 |
| int2 | xm5, xm6, input pair | 4/1 | 20/5, 2 fingers |
| int2 | xm7, xm8, current sources | 1.5/2 | 6/8 |
| int2 | xm3, reference diode | 1/2 | 4/8 |
| int2 | xm13, xm14, mirror | 1/4 | 2/8 |
| int2 | xcl, load capacitor | 2 pF | 1 pF |
| comparator | xm6, xm7, input pair | 8/0.52 | 24/1.5, 4 fingers |
| comparator | xm8, xm9, NMOS latch | 2/0.26 | 6/0.78 |
| comparator | xm10, xm11, PMOS latch | 2/0.26 | 4/0.52 |
| comparator | xc1, xc2, gate capacitors | 0.29 pF | 1.2 pF |

int1's output sink xm15 keeps 5/4. At 10/8 it loaded the gain node enough to
cut the phase margin on range 2 to 49 deg at typ (int1 testbench). The int1
input device on VG now has 96 um2 of gate, against 16 um2 before. Its
capacitance was not measured on its own, but the int1 testbench includes it
on every range.

With a 16/1 input pair and the old gate capacitors, the kickback at the inn
pin reached 63 mV (comparator testbench, typ), so the capacitors were
raised. At 2.7 pF they lowered int2's crossing from 150 to 86 kHz at typ
(int2 testbench, which loads V2 with the comparator). At 1.2 pF the
comparator loads V2 with about 1.3 pF, and int2's own load capacitor was
reduced from 2 to 1 pF, which brings the crossing back to 154 kHz.

The sensitivity runs above, repeated on the new netlists, give 0.84 mV for
int1 and 0.82 mV for int2, and -1.58 and +1.83 mV at V2 for 1 mV at their
inputs, against 7.89 mV per LSB. The comparator's NMOS latch now has a
sensitivity of 0.32 and its PMOS latch 0.10, for 1.25 mV in total. The
expected standard deviation of the shift is therefore 0.30 LSB.

The block testbenches at typ, slow_cold and fast_hot gave the figures below
for the new netlists.

| Figure | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| int1 gain_db, worst range | 76.9 | 85.7 | 71.9 | 55 min |
| int1 pm_deg, worst range | 68.4 | 68.7 | 70.2 | 60 min |
| int2 gain_db | 69.2 | 73.4 | 62.3 | 55 min |
| int2 pm_deg | 67.0 | 63.9 | 70.6 | 60 min |
| int2 crossing (kHz) | 154 | 154 | 151 | |
| comparator wrong_decisions | 0 | 0 | 0 | 0 max |
| comparator regen_ns | 2.24 | 2.93 | 2.04 | 5 max |
| comparator power_uw | 0.069 | 0.051 | 0.160 | 0.3 max at typ |
| comparator kickback_mv | 38.5 | 27.8 | 53.7 | |

The supply currents of int1 and int2 on range 1 at typ, from an operating
point of both amplifiers in DC feedback, rose from 1225 to 1327 nA (int1) and
from 524 to 538 nA (int2). int1's output stage draws more because its mirror
diode xm4 is now longer than xm16.

The comparator_run testbench was not run on the new comparator.

The mismatch testbench was run at typ with 20 samples on two netlists. The
first was stopped after 6 samples, since one of them was already outside
the limit. Its results are listed in the following table with those of the
netlist of this section.

| Run | int1 | int2 | comparator | residual_worst_lsb |
|---|---|---|---|---|
| 1 | pair 16/4, sources 6/4, mirror 1/8 | pair 16/4, mirror 2/8, xcl 2 pF | pair 16/1, latches 4/0.52 | -1.88 LSB at sample 6 of 6 |
| 2 | as in the table above | as in the table above | as in the table above | -1.19 to +0.73 LSB over 20 samples |

Run 2 gave the figures below, to be compared with those of section 1.

| Figure | Standard deviation | Mean | Range over the samples |
|---|---|---|---|
| v2_offset_mv | 2.13 mV | -1.48 mV | -7.34 to +1.54 mV |
| v2_per_lsb_mv | 0.11 mV | | 7.62 to 8.05 mV |
| cmp_threshold_mv | 1.49 mV | +0.63 mV | -2.25 to +3.25 mV |
| residual_shift_lsb | 0.27 LSB | -0.27 LSB | -0.69 to +0.23 LSB |
| residual_worst_lsb | | | -1.19 to +0.73 LSB |

Every sample is within the limit of plus or minus 1.5 LSB. The shift has a
mean of -0.27 LSB, about as large as its standard deviation. Part of it is
systematic, since with the nominal models V2 lies 0.87 mV below VREF at the
decision for zero input.

A longer trial would reduce the shift further. For one LSB, the part of V2
that C2 integrates grows with the square of the trial time. The offsets of
int1 and int2 grow only in proportion to it, and the comparator's threshold
does not grow. From the equations of ideal integrators with R2, C2 and Rz as
they are, a trial of 9.5 periods instead of 4.5 would shrink the shift in
LSB by about a factor of 1.9 for int1, 2.4 for int2 and 3.1 for the
comparator, at the cost of 5 more periods for each of the 8 steps. This was
not simulated.

## 4 Withdrawn

Run 2's cells were taken back out of the channel. With them and the extracted
array, the search bench on the kit's build left -1.617 LSB at 100 kOhm and
+1.861 LSB at 10 MOhm at slow_cold, outside the specification's residual
limit, and the 1 MOhm channel at typ on the limited build took 1770 s against
1076 s. The cells before this work give -0.619 LSB and +0.856 LSB there
(search bench, slow_cold, limited build, extracted array). The sizes above are
kept here for the next attempt, which is likely to need the longer trial, so
mm_residual stays open after three attempts (comparator pair 8u/0.52u, then
runs 1 and 2).
