# Bias amplifier settling to 1 % in 0.5 us

## 1 Failure

The specification's bias_settle row asks v(vg) - v(out) to settle to 1 % of a 4 mV step of VG within 0.5 us. The present bias_ota takes several microseconds at every corner. The figures below are the worst over the 100 kOhm, 1 MOhm and 10 MOhm sensors and both step edges (benches track and bias, typ, slow_cold and fast_hot, no samples, schematic of bias_ota and vdiv).

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Settling to 1 % (us) | 2.60 to 4.15 | 3.86 to 5.06 | 3.39 to 4.72 |
| Loop crossing (kHz) | 201 to 228 | 230 to 271 | 175 to 189 |
| Phase margin, worst sensor (deg) | 76.4 | 81.2 | 65.6 |
| Supply current (uA) | 0.717 | 0.721 | 0.711 |

## 2 Analysis

### 2.1 Bandwidth and output stage

A single-pole response reaches 1 % after ln(100) = 4.6 time constants, so 0.5 us needs a time constant of 0.109 us and a closed-loop bandwidth of 1.47 MHz. The present crossing near 200 kHz is set by the input gm over the Miller capacitor (0.83 uS over 0.55 pF gives 240 kHz) and gives a time constant of about 0.7 us, which matches the measured 3 to 5 us.

In a Miller amplifier the output pole p2 = gm2/CL is the second pole of the loop. For a loop with an integrator and p2, the closed-loop poles sum to p2, so no choice of crossing makes the response decay faster than p2/2. To fall to 1 % in 0.5 us the decay rate must be at least 9.2e6 1/s, so p2 must reach 18.4e6 rad/s (2.9 MHz) and gm2 must reach 92 uS against the 5 pF at SNS_N. The operating points of the track circuit give the sink's gm at 10 MOhm, where it carries the 0.51 uA pull-up and 0.04 uA of sensor current, in the table below.

| Corner | Sink current (uA) | gm (uS) | gm/Id (1/V) | Sink current for 92 uS (uA) | Output pole now (kHz) |
|---|---|---|---|---|---|
| typ | 0.549 | 13.4 | 24.5 | 3.8 | 427 |
| slow_cold | 0.557 | 14.8 | 26.6 | 3.5 | 471 |
| fast_hot | 0.538 | 11.7 | 21.8 | 4.2 | 372 |

The sink is already in weak inversion, where gm/Id cannot pass about 1/(n UT), near 30 1/V at room temperature. A class-AB stage that also drives the pull-up (gm/Id 20.4 1/V at typ) still needs about 2.0 uA in each device. The bias_idd limit of 0.8 uA, less the 0.1 uA reference and the two 50 nA tails, leaves about 0.6 uA for the output stage. The output stage is therefore six times short in class A and three times short in class AB, which confirms the estimate of about 3.5 uA in bias-vg-tracking.

A nulling resistor can place a left-half-plane zero on p2 and lift the decay rate past p2/2, but only up to the next pole, which is Rz against the capacitance at node o (about 30 fF from the device capacitances of the operating point). With the two stages treated as integrators the crossing is then bounded by gm1 gm2 / (2 Co CL), which gives about 0.8 MHz at typ for the present currents. That bound is an estimate and was not simulated on its own.

### 2.2 Slow parts outside the output stage

Three slower effects were found, and each costs settling time whatever the output stage does.

The mirror node d carries about 1.05 pF, almost all of it the gate of the two 80 um2 lower halves, against 1.7 uS in the diode's upper device (operating point at typ). Its pole lies at about 200 to 260 kHz, and half of the loop signal passes through it, which gives a pole-zero doublet near the crossing. To check its share, each lower half was cut to a single 2u/10u segment on the cell of attempt 3 (own transient deck of the track circuit, typ, no samples). The settling fell from 3.1 to 3.3 us to about 1.1 to 1.4 us. That cell is not a candidate, because a quarter of the area roughly doubles the mirror's share of the offset to about 1.4 mV by the kit's AVT, against the 1 mV limit.

With the 100 kOhm sensor the loop gain stays between -2.8 and -4.7 dB from 300 kHz to 1 MHz (bench bias, typ, present cell). A closed-loop pole then sits near the Rz Cc zero at about 220 kHz and leaves a tail of about 1 mV at 1 us with a time constant near 1 us, which is why 100 kOhm is the slowest sensor at typ.

Pair B's gate charge kicks the divider tap, which is filtered by 5 pF through about 270 kOhm. The tap moves by about 20 uV, peaks 0.5 to 1 us after the step and still holds 8 uV after 3 us (own transient deck, typ, present cell). This uses half of the 40 uV band. Both the 5 pF filter and the 256 um2 of gate of pair B are set by noise and matching.

## 3 Attempts

Every attempt was simulated with benches track and bias at typ, slow_cold and fast_hot, no samples, schematic of bias_ota and vdiv. Settling is the worst of the six edges at the corner, the phase margin the worst sensor, and the error and tracking gain the range over the three sensors.

### 3.1 Attempt 1, current split and nulling resistor

The first variant (1a) kept the currents, cut Cc from 0.55 to 0.2 pF and raised Rz to 1.94 MOhm, so that the zero sits on the 10 MOhm output pole (Rz = (1 + CL/Cc)/gm2). The second (1b) moved current into the input: each tail went from 50 to 100 nA and the pull-up from 0.51 to 0.45 uA, with Cc and Rz as before, which doubles the input gm and the mirror's gm. The third (1c) is 1b with Cc at 0.35 pF. The results are given in the table below.

| Variant | Corner | Settling (us) | PM (deg) | Idd (uA) | Error (mV) | Tracking gain |
|---|---|---|---|---|---|---|
| 1a | typ | 3.36 to 12.89 | 17.3 | 0.717 | -0.132 to +0.030 | 0.9994 to 1.0006 |
| 1a | slow_cold | 4.08 to 19.90 | 12.4 | 0.721 | -0.150 to -0.016 | 1.0011 to 1.0016 |
| 1a | fast_hot | 3.46 to 9.75 | 26.4 | 0.711 | -0.446 to +0.670 | 0.9868 to 0.9883 |
| 1b | typ | 2.96 to 3.26 | 52.8 | 0.751 | -0.070 to +0.112 | 1.0060 to 1.0063 |
| 1b | slow_cold | 3.65 to 3.85 | 42.7 | 0.755 | -0.120 to +0.034 | 1.0041 to 1.0046 |
| 1b | fast_hot | 2.41 to 4.16 | 50.9 | 0.744 | -0.147 to +1.758 | 0.9956 to 0.9988 |
| 1c | typ | 2.02 to 4.15 | 38.2 | 0.751 | -0.070 to +0.112 | 1.0060 to 1.0063 |
| 1c | slow_cold | 2.60 to 4.44 | 34.0 | 0.755 | -0.120 to +0.034 | 1.0041 to 1.0046 |
| 1c | fast_hot | 2.67 to 6.54 | 36.9 | 0.744 | -0.147 to +1.758 | 0.9956 to 0.9988 |

Raising the input gm moved the crossing up to 0.26 to 1.4 MHz, but the output pole and the mirror doublet stayed where they were, so the margin fell below 60 deg at every corner and the settling did not improve. A smaller Cc only made this worse.

### 3.2 Attempt 2, class-AB output

The pull-up's gate was taken off ib and coupled to node o by a 0.15 pF cap_cmim, so that the pull-up adds its gm to the sink's while o moves. The pull-up became 2.5u/0.9u, the same W/L on a sixteenth of the gate area, so that the coupling reaches about 90 % of its gate. Its DC gate voltage was held at ib through a PMOS at zero VGS used as a pseudo-resistor. Variant 2a used a 4u/0.13u pseudo-resistor with Cc at 0.55 pF, and 2b a 10u/0.13u one with Cc at 0.3 pF. The results are given in the table below.

| Variant | Corner | Settling (us) | PM (deg) | Idd (uA) | Error (mV) | Tracking gain |
|---|---|---|---|---|---|---|
| 2a | typ | 3.20 to 4.11 | 90.3 | 0.739 | -0.133 to +0.027 | 0.9995 to 0.9996 |
| 2a | slow_cold | 4.74 to 4.99 | 50.9 | 3.361 | -0.209 to -0.123 | 1.0013 to 1.0014 |
| 2a | fast_hot | 3.40 to 4.78 | 77.4 | 0.686 | -0.445 to +0.734 | 0.9866 to 0.9882 |
| 2b | typ | 3.17 to 3.65 | 67.1 | 0.700 | -0.132 to +0.032 | 0.9995 to 0.9996 |
| 2b | slow_cold | 1.97 to 3.98 | 39.8 | 3.046 | -0.202 to -0.114 | 1.0013 to 1.0014 |
| 2b | fast_hot | 3.70 to 4.00 | 60.1 | 0.685 | -0.445 to +0.737 | 0.9867 to 0.9883 |

At slow_cold the pseudo-resistor's off-state conductance falls below the leakage at the gate node and the simulator's 1 TOhm shunt, so the gate sinks and the pull-up carries about 3 uA. A diode-connected pseudo-resistor, tried first, already left the gate 90 mV low at typ (2.3 uA). At typ and fast_hot the doubled output gm bought little, because the crossing is still held by the input gm over Cc and by the mirror doublet. A well-defined DC path for the floating gate would need a resistance of some hundred MOhm, far beyond what rppd can give in a sensible area.

### 3.3 Attempt 3, indirect compensation

Cc (0.25 pF) was moved from node o to m2, the self-cascode midpoint of the mirror's output half, and Rz was removed. The compensation current then reaches o through xm11, which separates the output pole from the parasitics at o. The results are given in the table below.

| Corner | Settling (us) | PM (deg) | Idd (uA) | Error (mV) | Tracking gain |
|---|---|---|---|---|---|
| typ | 3.07 to 3.25 | 70.2 | 0.717 | -0.132 to +0.030 | 0.9995 to 0.9996 |
| slow_cold | 3.15 to 3.28 | 75.0 | 0.721 | -0.150 to -0.016 | 1.0011 to 1.0014 |
| fast_hot | 3.34 to 8.60 | 33.4 | 0.711 | -0.446 to +0.670 | 0.9867 to 0.9883 |

This gave the most even response at typ and slow_cold, with the crossing at 325 to 340 kHz, but m2 is not a low-impedance node. xm11 carries 54 nA with a gm of 1.7 uS, so the cascode adds its own pole near the crossing, and at fast_hot the 10 MOhm case falls to 33 deg. At typ the response still undershoots by 0.2 to 0.36 mV at 1.5 to 2 us and recovers with the mirror doublet's time constant.

## 4 Status

None of the attempts met bias_settle at any corner, and none kept every other row. The cell is left exactly as it was before the attempts, and the row stays open. Its best figure is that of the present cell, 5.06 us worst at slow_cold (2.60 to 5.06 us over the corners).

The row conflicts with the current budget on two counts. The output pole alone needs 92 uS on 5 pF, which takes 3.5 to 4.2 uA in a class-A sink or about 2 uA per device in class AB, against about 0.6 uA left under bias_idd. The mirror doublet needs either a quarter of the present mirror area, which breaks bias_offset, or four times its current, which again exceeds bias_idd.

The other rows of the present cell were rerun alongside the attempts. bias_offset gives a sigma of 0.711 mV (bench bias_offset, typ, 20 samples). The planted compensation fault still applies to the cell and, applied to a copy, fails bias_pm at 2.04 deg worst (bench bias, typ, slow_cold and fast_hot).
