# int2_ota phase margin

## 1 Failure

With 0.5 pF at its output, int2 had 49 to 58 deg of margin, and adding load capacitance at first made the margin smaller.

## 2 Cause

R2 and Rz are long rppd strips (4 MOhm and 1.5 MOhm at the minimum width of 0.5 um), and their own capacitance puts about 0.5 pF on vg2. Above the C2 corner the feedback factor is R2/(R2 + Rz), with a pole near 300 kHz from that capacitance, so a crossing near 300 kHz lost about 40 deg there.

## 3 Fix

A 2 pF cap_cmim at the output sets the crossing near 155 kHz, well below the pole of the network. The margin is 65 to 72 deg over the corners and crossings that were run. The closed loop therefore settles V2 with a time constant of about 1 us, which a model of the modulator should include.

## 4 Later change

Rz was later raised to 3.2 MOhm and the load to 3 pF for the modulator's damping at fast_hot (note loop-limit-cycle-fast-hot). int2 now crosses near 75 kHz with 64.5 to 71.1 deg of margin at the three corners (int2 bench, cells of be20b65), and V2's time constant after a pulse is about 2 us.
