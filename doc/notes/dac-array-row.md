# Measured row of the drawn DAC array

## 1 Failure

1. With the area of the array (dac_array.area_um2, at most 25,000 um2) as its only row, the array's own configuration ended in SIGNOFF FAIL although DRC, LVS and extraction passed. The spec check reported "no binding row is measured by a bench". The command was `signoff run signoff/dac_array.toml --out build/h_layout/full1 -j 2`.
2. The row was then put on the DNL of the DAC testbench (dac.dnl_lsb, at most 0.8 LSB), with bias_gen, dac_bias, dac_steer and fb_dac listed without a layout. The worst figure was 0.0069 LSB at fast_hot, but the row failed with "bias_gen, dac_bias, dac_steer, fb_dac has no layout yet; met on the schematic", and the three corners took 318 s. The command was `signoff run signoff/dac_array.toml --out build/h_layout/full2 -j 2`.

## 2 Cause

A configuration of kind analog needs at least one binding row that a bench measures, and a size figure does not count as one. A row in such a configuration is judged on extracted netlists only, so a testbench that also holds cells without a layout cannot meet it.

## 3 Fix

The one row is now measured on the extracted array alone. The array bench biases it near its 500 nA range unit current and reads the largest difference of a cell's current from its unit count, in mean unit currents, over 20 mismatch samples at typ. The area bound became a goal. `signoff run signoff/dac_array.toml --out build/h_layout/full3 -j 2` gave 0.232 LSB at most (0.109 to 0.232 LSB over the samples, bound 0.4 LSB), 20,669 um2 against the 25,000 um2 goal, and SIGNOFF PASS in 33 s.
