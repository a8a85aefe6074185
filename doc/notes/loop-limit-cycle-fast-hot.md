# Loop limit cycle at fast_hot on the 50 nA range

## 1 Failure

The 10 MOhm channel on range 0 at fast_hot (`scripts/limited_check.py channel
--corner fast_hot --at rsensor=1e7 --at range_sel=0`, limited build, extracted
array, cells of 763b218) gave a step of -63.8 codes against the ideal
264.8 codes (codes 4091 and 4292). V1 peaked 625 mV from VREF and V2 366 mV.
fb_up changed only about every 10 periods, so the loop ran in a limit cycle of
about 20 periods. The same run gave +1.2 codes at slow_cold, and the step was
met at typ. The 1 MOhm channel on range 1 at fast_hot met its step
(-3.8 codes) but peaked V1 at 424 mV, beyond the 350 mV of row v1_swing.

## 2 Cause

The modulator's loop had too little phase margin at fast_hot, for two reasons
that add. Both were found with a loop-only deck, which holds the channel's
analog cells and wire loads as clinic_ohm wires them, the DAC at code 205 on
static pins, the reset and feedback enable from sources, and a behavioural
flop in place of the sequencer that latches comp on each falling edge. One
conversion of 256 periods took about 8 minutes on the limited build. The deck
is a diagnostic and is not kept in the repository.

**int1 lags on range 0.** C1 is 0.6 pF against about 6 pF on VG, so int1's
feedback factor there is about 0.1 and its loop crossed at 34 kHz at fast_hot
(int1 bench). While V1 ramps, the input pair must drive the Miller capacitor
at the ramp rate, which holds VG about 5 mV from VREF. Each reversal of the
feedback current therefore first carries VG across about 10 mV, roughly one
Ifb T of charge on the VG capacitance. In the loop-only run V1 kept ramping
the old way for 4 to 5 us after each reversal, which adds about half a period
to the designed half-period loop delay.

**int2's own error cancels part of the Rz damping.** int2 is a single stage,
and it must sink V1 / R2 through C2, so vg2 sits at V1 / (gm R2) from VREF.
The loop-only run read vg2 at about 0.095 V1 at fast_hot (44 mV at
V1 = 464 mV). That term reaches V2 with the sign opposite to the Rz term, so
the damping Rz / R2 of 0.375 was about 0.27 in effect. At the same corner the
rppd and cap_cmim extremes raise T / (R2 C2) from 0.125 to 0.154. The loop
zero thus moved from 0.33/T to about 0.57/T.

With the extra delay and the weaker damping the oscillation grew over the
conversion until V1 clipped at about 0.6 V from VREF, and the charge lost in
clipping moved the code. In the loop-only runs every trial that kept V1 out
of clipping gave 3884 to 3885 at this input, and the original cells gave
3799. The output stage of int1 stayed linear until V1 clipped (its gate node
x moved between 0.14 and 0.20 V).

## 3 Fix

Rz in int2_net is 3.2 MOhm (0.8 R2, was 1.5 MOhm), int2's load capacitor is
3 pF (was 2 pF), and int1's Miller capacitor is 1.0 pF (was 1.5 pF). No
current is added. The longer Rz strip lowers the pole of its own capacitance
on vg2, so int2's crossing is moved down to about 75 kHz with the larger load
capacitor to keep its margin. The smaller Miller capacitor makes range 0 cross
near 51 kHz at fast_hot. It cannot be made smaller, because range 2 lost its
margin first (0.75 pF left 57 to 62 deg there).

The attempts are listed below. Each is one loop-only run at 10 MOhm on
range 0 at fast_hot, limited build, extracted array, no mismatch.

| Attempt | Change | V1 peak | V2 peak | Code |
|---|---|---|---|---|
| 0 | original cells | 606.2 mV | 288.7 mV | 3799.2 |
| A | Rz 2.2 MOhm | 336.2 mV | 167.5 mV | 3884.9 |
| AB | A, Miller capacitor 1.0 pF with 150 kOhm | 340.9 mV | 165.4 mV | 3884.6 |
| C | Rz 2.4 MOhm | 362.6 mV | 196.9 mV | 3884.6 |
| C3 | C, load capacitor 3 pF | 348.4 mV | 183.1 mV | 3885.2 |
| D | Rz 2.6 MOhm | 348.6 mV | 200.2 mV | 3884.6 |
| E | C1 1.2 pF on range 0, Rz 1.5 MOhm | 244.7 mV | 113.5 mV | 3885.2 |
| G3 | Rz 3.2 MOhm, load capacitor 3 pF | 318.6 mV | 224.1 mV | 3884.7 |
| H3 | Rz 4 MOhm, load capacitor 3 pF | 285.9 mV | 253.5 mV | 3884.3 |
| G3F | G3, Miller capacitor 1.0 pF | 282.3 mV | 189.1 mV | 3885.1 |

G3F is kept. Attempt E also worked, but it halves the swing per period and the
search signal on range 0, which the plan fixes at 0.104 V and 14.6 mV on every
range, so it was not taken. H3 gains little on V1 and brings V2 close to its
300 mV budget. The same deck with G3F gave V1 peaks of 223.6 mV at typ and
202.8 mV at slow_cold on range 0, and 271.3 mV at 1 MOhm on range 1 at
fast_hot (367.9 mV with the original cells).

## 4 Results

The channel runs on the final cells are given below (`scripts/limited_check.py
channel`, limited build, extracted array, no mismatch, cells of be20b65).
Each took 17 to 19 minutes on one thread.

| Sensor and range | Corner | Codes A and B | Step error | V1 peak | V2 peak | VG peak | Power |
|---|---|---|---|---|---|---|---|
| 1 MOhm, range 1 | typ | 4053, 4318 | +0.21 codes | 221.3 mV | 146.7 mV | 4.82 mV | 4.674 uW |
| 1 MOhm, range 1 | slow_cold | 4053, 4318 | +0.21 codes | 193.7 mV | 132.1 mV | 5.93 mV | 4.115 uW |
| 1 MOhm, range 1 | fast_hot | 4079, 4343 | -0.79 codes | 264.7 mV | 168.0 mV | 5.08 mV | 5.311 uW |
| 10 MOhm, range 0 | typ | 4052, 4316 | -0.79 codes | 232.0 mV | 170.9 mV | 7.73 mV | 4.306 uW |
| 10 MOhm, range 0 | slow_cold | 4173, 4437 | -0.79 codes | 202.7 mV | 154.1 mV | 6.67 mV | 3.765 uW |
| 10 MOhm, range 0 | fast_hot | 4082, 4344 | -2.79 codes | 285.3 mV | 199.2 mV | 4.70 mV | 4.927 uW |

Each run made 0 decisions against V2 beyond 2 mV and had every feedback pulse
5.003 us after its edge. The loop gains and margins from the int1 and int2
benches (`signoff sim signoff/clinic_ohm.toml int1 --corner
typ,slow_cold,fast_hot`, and int2 alike, schematic, kit's build) are given
next.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| int1 gain, ranges 0 / 1 / 2 | 76.2 / 76.2 / 78.6 dB | 83.7 / 83.7 / 84.0 dB | 71.1 / 71.1 / 75.8 dB |
| int1 margin, ranges 0 / 1 / 2 | 91.9 / 72.1 / 69.7 deg | 91.8 / 69.5 / 71.0 deg | 92.2 / 72.8 / 66.7 deg |
| int1 crossing, ranges 0 / 1 / 2 | 56 / 270 / 2965 kHz | 55 / 248 / 2600 kHz | 51 / 258 / 2623 kHz |
| int2 gain | 67.6 dB | 70.8 dB | 62.6 dB |
| int2 margin | 67.4 deg | 64.5 deg | 71.1 deg |
| int2 crossing | 75.7 kHz | 74.8 kHz | 75.1 kHz |

At the crossed corners (`signoff sim signoff/crossings.toml int1 --corner
ss_cold_passive_fast,ff_hot_low_supply`, and int2 alike) the smallest margins
were 62.3 deg for int1 on range 2 at ss_cold_passive_fast and 66.4 deg for
int2 at the same corner, and the smallest gains 71.7 dB and 65.0 dB at
ff_hot_low_supply.

The search bench at 10 MOhm on range 0 (`scripts/limited_check.py search`,
limited build) left a residual of
-0.366 LSB at fast_hot and 0.548 LSB at slow_cold, with 0 wrong decisions.

## 5 Open points

Range 0 still carries most of int1's lag, since its crossing is set by
range 2's margin. A smaller Miller capacitor switched in on range 0 alone
would remove it, but int1_ota has no range input, and adding one changes the
top level and every bench that instantiates the cell.

int1's margin on range 2 at ss_cold_passive_fast (62.3 deg) is now the
closest to its limit, because the Miller capacitor was cut for range 0.
