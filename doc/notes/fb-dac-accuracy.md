# Feedback current accuracy and compliance

## 1 Failure

Ifb, the mean of the up and down currents against 0.0625, 0.625 and 6.25 times IREF, was 1.5 % high at fast_hot on the 500 nA range and 25 % high on the 50 nA range (dac bench, no mismatch). The step error budget allows 0.3 % for Ifb. With the output 100 mV below VREF, the down current on the 5 uA range fell by 61 % at slow_cold (a working deck of bias_gen and fb_dac at the three corners). The figures of the first design are given below, from the dac bench without mismatch.

| Corner | fb_err, 50 nA | fb_err, 500 nA | fb_err, 5 uA |
|---|---|---|---|
| typ | +0.77 % | +0.32 % | -0.74 % |
| slow_cold | +0.31 % | -0.19 % | -1.64 % |
| fast_hot | +24.9 % | +1.51 % | -0.01 % |

## 2 Cause

The long lv NMOS has a low threshold when fast and hot: at 6.25 nA a 0.3u x 10u device needs only 0.09 V of gate voltage. Stack B in bias_gen carried 10 nA in 8 fingers on the 50 nA range, so its diode and cascode diode each had about 40 mV, the cascode diode left saturation, and every output of the stack ran 15 % high. The sink in fb_dac had the same fault at 6.25 nA (9 % high). These stacked-diode cascodes also need one NMOS VGS plus a saturation voltage at the output, which the down current does not have at 0.5 V on the 5 uA range at slow_cold. Part of that collapse was the output switch, a PMOS alone, which is nearly off at 0.5 V there.

The PMOS mirrors had no cascode. In fb_dac the diode ran at its own VSG (0.17 to 0.6 V) while the up source and the copy into the sink ran at 0.5 to 1.1 V, and in bias_gen the range legs saw a different drain voltage from the diode on every range. At 1.3 %/V this gave +0.4 to +1 % on the 500 nA range. A 1 % longer xnf had been trimming that at typ.

The remaining cascode error comes from the cascode passing its drain voltage to its source. One lv NMOS cascode passes about 17 mV/V, and the sink devices lose 1 to 2 % of current per volt of drain voltage near 0.15 V, so the down current read 1 % high on the 500 nA range while its reference cascode sat 0.3 V below the output's.

## 3 Fix

fb_dac uses low-voltage cascode mirrors on both sides. Each reference device takes its gate from the drain of its own cascode, and the cascode gates come from dense diodes fed with half of Ifb, so the PMOS devices run at 0.1 to 0.3 V and the sink devices at 0.1 to 0.35 V of drain voltage on every range. The sink devices are four 0.6u x 10u devices in series, dense enough to keep 0.14 V of gate voltage at 6.25 nA when fast and hot. The sink cascode is a stack of two to hold its source still. The bias chain starts from a plain PMOS copy of ib, so a state with no current cannot hold. An NMOS beside the PMOS output switch carries the down current at low output voltage.

In bias_gen the PMOS diode and all PMOS outputs share a low-voltage cascode biased by one dense diode at 25 nA. Stack B runs at 100 nA on the 50 nA range as on the 500 nA range, and the 50 nA range takes one of ten ib_fb fingers and three of thirty ib_dac fingers. The other fingers are switched to VDD on that range, since an off NMOS switch leaked nanoamperes into 6.25 nA when fast and hot (ib_fb 45 % high). Stack B's fingers are 0.4u x 20u with cascodes in stacks of three, and the xnf trim is gone. Leg C's switches are longer, which took its leakage into stack B at fast_hot from 0.11 nA to 0.07 nA on the 500 nA range. The extra standing current is 62.5 nA on the 500 nA range in fb_dac and 25 nA in bias_gen, and the 50 nA range runs stack B at 100 nA.

The figures below come from the dac bench without mismatch. The compliance figure is the largest move of the up or the down current with out at VREF - 100 mV or VREF + 100 mV, against its value at VREF.

| Corner | fb_err, 50 nA / 500 nA / 5 uA | fb_comp, 50 nA / 500 nA / 5 uA | fs_5u |
|---|---|---|---|
| typ | +0.05 / -0.02 / -0.37 % | -0.19 / -0.15 / -0.17 % | -0.18 % |
| slow_cold | -0.01 / -0.09 / -0.36 % | -0.08 / -0.09 / -0.11 % | -0.21 % |
| fast_hot | +1.25 / +0.25 / -0.75 % | -0.69 / -0.25 / -0.25 % | -0.19 % |

## 4 Mismatch

Mismatch dominates Ifb. Over 20 mismatch samples of the fb bench at typ (`signoff sim signoff/clinic_ohm.toml fb --corner typ --samples 20`), Ifb has a sigma of 6.26 % on the 50 nA range, 2.51 % on the 500 nA range and 2.34 % on the 5 uA range. The first design gave 4.8 %, 3.7 % and 2.7 % over the 20 samples of the dac bench, when that bench still held the feedback DAC. The full scale of the baseline DAC moves with it (2.5 % sigma on the 5 uA range), because both come from the same IREF mirror, PMOS diode and range legs. By estimate from the kit's threshold mismatch, the largest terms are the IREF mirror (xn0 against xnp, 12 um2 each, about 3 %) and the PMOS diode against legs A and B (15 um2, about 2 %), and the 50 nA range adds stack B's single ib_fb finger (8 um2, about 3 %). A sigma of 0.4 % would take several thousand square micrometres in each of these pairs, so it needs a trim rather than area.

## 5 Analog gain trims

Ifb needs a static gain trim of about 0.3 % a step over at least +/-8.8 % (3.5 sigma on the 500 nA range). Two analog trims were tried first and neither was kept. A trim by binary PMOS legs beside the diode is not practical, because the LSB leg would need a W/L of about 0.001 (0.15u x 150u) and narrow devices do not track the 0.8u fingers across corners. At the diode's bias, a 0.15u x 10u device carries 0.97, 0.64 and 1.59 times the current per W/L of a 0.8u x 20u finger at typ, slow_cold and fast_hot. A 0.3u device gives 1.09, 0.96 and 1.30 times, while 0.725u stays within 2 %.

Two current-splitting trims were simulated on working decks (fb bench circuit with a sweep of the trim code, build/h_trim/dev). Both split a cascode into identical units, with each bit's units steered to the used node or to the dump.

| Trim | Nominal code, 50 nA / 500 nA / 5 uA, typ | fast_hot | 500 nA range at typ |
|---|---|---|---|
| 2-finger copy of a 7-finger diode, copy cascode in 76 units, used units into ib | +0.83 / -0.04 / -0.39 % | +5.07 / +0.18 / -0.80 % | -9.5 to +11.2 %, 0.32 to 0.37 % a step |
| 9-finger outputs, each output cascode in 342 units, used units into the output | -0.02 / -0.07 / -0.38 % | +2.74 / +0.29 / -0.78 % | -10.6 to +10.1 %, 0.33 to 0.35 % a step |

Both meet the 500 nA and 5 uA limits at every corner simulated (the second only at typ and fast_hot, and neither was run for compliance), but both fail fb_50n at fast_hot. With the units feeding ib, the diode has only 0.19 V of gate voltage on the 50 nA range when fast and hot, so the used units have 0.08 V of drain voltage against 0.58 V for the dumped ones and carry about 10 % less. That range is also non-monotonic there (+3.4 % from code 31 to 32, -0.4 % from 32 to 33). The cause of the second trim's error at fast_hot was not found. Note that the sign-off option rshunt = 1e12 takes about 1.6 pA from every instance of a stack (without the option a single 0.15u unit and a 32-finger group carry the same current a finger), which is 8 % of a 0.15u unit's current on the 50 nA range.

## 6 Digital gain trim

The trim is made in the sequencer instead. Seven static pins carry a code g in two's complement, and the decimated value is scaled by (512 + g)/512 before the rounding, so that one step of g is 0.195 % of gain over -12.5 % to +12.3 %, about five sigma of Ifb on the 500 nA range. The product of D and 512 + g is never halfway between two codes, because D is odd, so the rounding stays to nearest. At g = 0 the result is exactly the untrimmed one. A calibration converts a known step on each range and keeps that range's code.

The mismatch bench sets each sample's code from its own sensor voltage and Ifb, as such a calibration would, and gives the step error after the trim. Over the same 20 samples at typ (`signoff sim signoff/clinic_ohm.toml mismatch --corner typ --samples 20`, cells of a553455) the codes ran from -13 to +40. The step error was -19.1 to +6.7 codes before the trim and -0.22 to +0.25 codes after it, against +/-4 codes. The trim is applied at typ only, so Ifb's drift over the corners (+0.25 % on the 500 nA range at fast_hot, section 3) stays in the corner rows of the step.
