# bias_ota systematic offset

## 1 Failure

The first bias_ota was a two-stage follower with a simple NMOS mirror (W/L = 0.5/2) under its PMOS pair and a wide output sink. In the bias bench its output sat 1.7 mV above the divider tap with a 100 kOhm sensor and 1.4 mV below it with 10 MOhm at typ, and 2.2 mV below it with 10 MOhm at fast_hot. The sensor voltage sets the converter's gain, so these offsets were gain errors of 0.35 to 0.55 %.

## 2 Cause

The sink carries the pull-up current plus the sensor current, 0.34 to 4.3 uA over the three sensors, so its gate voltage moves by about 0.1 V. The first stage must supply that swing, and its gain was only about 40 dB because the NMOS devices of SG13G2 have a low output resistance (gm/gds of 27 to 50 at VDS = 0.3 V, against 200 to 470 for PMOS). At fast_hot the wide sink also pulled the mirror output down to 0.1 V, where the mirror left saturation and the gain fell to about 20 dB.

## 3 Fix

The mirror became a self-cascode (0.5/8 under a wide upper device), which raised the first-stage gain to about 52 dB, and the sink was narrowed so that its gate rests near the mirror's own level at 1 MOhm. The offsets then stayed within 0.3 mV at typ and slow_cold and within 0.65 mV at fast_hot. The amplifier has since become a differential difference amplifier (see bias-vg-tracking), which keeps the self-cascode mirror.
