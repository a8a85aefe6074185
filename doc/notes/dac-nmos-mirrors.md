# NMOS mirrors in bias_gen and fb_dac

## 1 Failure

Plain NMOS mirrors from the IREF diode missed their ratios by several percent. At 100 nA the sg13_lv_nmos loses 5 to 25 % of its drain current per volt of drain voltage, even at L = 10 um, where a PMOS of the same length loses 1 to 3 %/V. A mirror output at 0.6 to 0.9 V against a diode at 0.2 to 0.35 V was therefore off by 2 to 6 %, and Ifb, the DAC reference and the feedback sink with it.

## 2 Cause

The lv NMOS has a strong drain dependence in weak inversion, where these mirrors run. It does not fall much with length or with narrower fingers.

## 3 Fix

Every NMOS mirror that sets Ifb, the feedback sink or the DAC reference is a cascoded stack (diode stack and cascoded output at one density). The range scaling is done on the PMOS side in whole fingers and mirrored once by the cascoded stack B, so that stack B and its outputs share a density on every range. Only ib_ota is a plain mirror, within 10 % of 100 nA.

## 4 What remains

The PMOS mirrors still see 0.2 to 0.4 V between diode and output, and the average of the up and down currents sits about 1 % above ideal at typical before the trim of xnf and xnfc (L = 10.1 um). The values after the trim, from the dac bench, are listed below.

| Corner | fb_err_r0_pct | fb_err_r1_pct | fb_err_r2_pct |
|---|---|---|---|
| typ | +0.73 | +0.31 | -0.75 |
| slow_cold | +0.29 | -0.19 | -1.64 |
| fast_hot | +24.9 | +1.49 | -0.02 |

The 0.3 % goal on the 500 nA range is met at typical and slow_cold, not at fast_hot. PMOS cascodes on xp0, the range legs and fb_dac's PMOS mirror would remove most of the spread and cost about six devices beyond the budgets.

On the 50 nA range at fast_hot the NMOS stacks run at VGS near 35 mV, where the drain dependence is steepest, and Ifb and the DAC reference are about 20 % high. No fix is in place.
