# Cascode bias of the baseline DAC

## 1 Failure

The first cascode gate came from one PMOS finger of the source's size at twice the unit density. The array sources then sat at 0.07 to 0.11 V on the 500 nA and 50 nA ranges, in the knee of their output curve, and the reference was 2 to 5 % off the array. A longer diode (two fingers in series at eight times the density) put the cascodes into triode on the 5 uA range, with 15 mV across them.

## 2 Cause

A diode of source fingers moves with the source's overdrive, which grows from weak inversion (0.195 nA a unit) to moderate inversion (19.5 nA a unit) by far more than the margin that the cascode needs.

## 3 Fix

The reference now has a cascode of its own at the array's density, closed as a diode at the cascode drain, so that it runs at the array's drain voltage. The cascode gate sits one NMOS VGS (xcl, 0.3u x 4u) below a diode of two cascode fingers, and the sources see that VGS. The figures of the DAC core with an ideal reference current are given below.

| Corner | Source drain voltage, ranges 2 / 1 / 0 | Cascode drain voltage, range 2 | Full scale, range 2 |
|---|---|---|---|
| typ | 0.26 / 0.21 / 0.17 V | 0.33 V | -0.003 % |
| slow_cold | 0.30 / 0.25 / 0.21 V | 0.21 V | -0.010 % |
| fast_hot | 0.21 / 0.16 / 0.17 V | 0.44 V | +0.08 % |
