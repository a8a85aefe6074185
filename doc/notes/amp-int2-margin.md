# int2_ota phase margin

## 1 Failure

With 0.5 pF at its output, int2 had 49 to 58 deg of margin, and adding load capacitance at first made the margin smaller.

## 2 Cause

R2 and Rz are long rppd strips (4 MOhm and 1.5 MOhm at the minimum width of 0.5 um), and their own capacitance puts about 0.5 pF on vg2. Above the C2 corner the feedback factor is R2/(R2 + Rz), with a pole near 300 kHz from that capacitance, so a crossing near 300 kHz lost about 40 deg there.

## 3 Fix

A 2 pF cap_cmim at the output sets the crossing near 155 kHz, well below the pole of the network. The margin is 65 to 72 deg over the corners and crossings that were run. The closed loop therefore settles V2 with a time constant of about 1 us, which a model of the modulator should include.
