# DRC of the drawn DAC array at the half-LSB cascode

## 1 Failure

The first GDS from layout/dac_array.py had two violations in the kit's decks, both at the cascode of cell 19, the one 0.15u x 0.15u finger: Gat.e (GatPoly area under 0.09 um2) at (185.815, -13.35) and Gat.b (GatPoly space or notch under 0.18 um) at (185.819, -13.618). Every other rule of the main and the maximal deck was met. The command was `signoff run signoff/dac_array.toml --only drc --out build/h_layout/drc1 -j 1`.

## 2 Cause

The gate bar that joins the cascode fingers below their Activ was drawn up to 0.13 um under the device origin, where the 0.2 um fingers end. The PCell centres a finger narrower than 0.3 um on its contact pads, so the 0.15 um finger ends 25 nm higher, at 0.105 um under the origin. A 25 nm gap was left between that finger and the bar, so the finger's stub below the Activ became a poly piece of its own.

## 3 Fix

The bar now reaches 0.10 um under the origin and overlaps the fingers of both widths. It keeps 0.10 um from the contact pads (Gat.d asks for 0.07 um). The second run, `signoff run signoff/dac_array.toml --only drc,lvs,pex --out build/h_layout/run2 -j 1`, gave no DRC violation and an LVS match of 41 devices and 23 ports, with 3653 fF of wiring capacitance extracted. LVS matched at the first attempt.
