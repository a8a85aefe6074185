# cap_bank floating plates

## 1 Failure

The int1 bench failed its operating point at slow_cold on range 0 (gmin and source stepping both failed). Ranges 1 and 2 converged.

## 2 Cause

A capacitor that is switched out left its top plate connected only to the off switch, so the node had no DC path. On range 0 both switched groups floated. On silicon such a plate would also drift with leakage until a junction clamps it.

## 3 Fix

Each switched plate has a small NMOS tie to v1 that conducts whenever its PMOS range switch is off, so the plate then carries no charge and follows v1. The groups were rearranged at the same time (5.4 pF with rng0, 59.4 pF on range 2 alone), so that the 5.4 pF group needs a single control. The cell has 17 MOS devices, one over its budget of 16, because the range 2 select needs rng1 restored behind its input inverter.
