* ---------------------------------------------------------------------------
* dac_array.spice    baseline DAC current sources with cascodes
* ---------------------------------------------------------------------------
* A unit is one 0.34u x 20u PMOS finger under one 0.2u x 0.15u cascode finger.
* The unit has four times the gate area of a 0.17u x 10u finger at the same
* W/L, which halves its weak-inversion mismatch on the 50 and 500 nA ranges
* and keeps its VSG, so the 5 uA range keeps its headroom.
* Each cell is drawn as one device of as many fingers as it has units, so
* that narrow-width effects scale exactly and the mismatch draw matches the
* units in parallel.

.subckt dac_array vbp vbc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 vdd

* ---------------------------------------------------------------------------
* Thermometer cells, 16 units each
* ---------------------------------------------------------------------------
xs0   s0   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ 16 units, W/L 1/59 for 0.55 V VSG at 19.5 nA, slow_cold
xc0   d0   vbc s0  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ 16 cascode units, wide and short for headroom
xs1   s1   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc1   d1   vbc s1  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs2   s2   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc2   d2   vbc s2  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs3   s3   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc3   d3   vbc s3  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs4   s4   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc4   d4   vbc s4  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs5   s5   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc5   d5   vbc s5  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs6   s6   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc6   d6   vbc s6  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs7   s7   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc7   d7   vbc s7  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs8   s8   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc8   d8   vbc s8  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs9   s9   vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc9   d9   vbc s9  vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs10  s10  vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc10  d10  vbc s10 vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs11  s11  vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc11  d11  vbc s11 vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs12  s12  vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc12  d12  vbc s12 vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs13  s13  vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc13  d13  vbc s13 vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0
xs14  s14  vbp vdd vdd sg13_lv_pmos w=5.44u l=20u ng=16 as=1.1356p ad=1.0336p ps=12.8u  pd=11.52u $ as cell 0
xc14  d14  vbc s14 vdd sg13_lv_pmos w=3.2u  l=0.15u ng=16 as=0.668p  ad=0.608p  ps=10.28u pd=9.28u  $ as cell 0

* ---------------------------------------------------------------------------
* Binary cells, 1, 2, 4 and 8 units
* ---------------------------------------------------------------------------
xs15  s15  vbp vdd vdd sg13_lv_pmos w=0.34u l=20u ng=1  as=0.1156p ad=0.1156p ps=1.36u  pd=1.36u  $ 1 unit
xc15  d15  vbc s15 vdd sg13_lv_pmos w=0.2u  l=0.15u ng=1  as=0.068p  ad=0.068p  ps=1.08u  pd=1.08u  $ 1 cascode unit
xs16  s16  vbp vdd vdd sg13_lv_pmos w=0.68u l=20u ng=2  as=0.2312p ad=0.1292p ps=2.72u  pd=1.44u  $ 2 units
xc16  d16  vbc s16 vdd sg13_lv_pmos w=0.4u  l=0.15u ng=2  as=0.136p  ad=0.076p  ps=2.16u  pd=1.16u  $ 2 cascode units
xs17  s17  vbp vdd vdd sg13_lv_pmos w=1.36u l=20u ng=4  as=0.3604p ad=0.2584p ps=4.16u  pd=2.88u  $ 4 units
xc17  d17  vbc s17 vdd sg13_lv_pmos w=0.8u  l=0.15u ng=4  as=0.212p  ad=0.152p  ps=3.32u  pd=2.32u  $ 4 cascode units
xs18  s18  vbp vdd vdd sg13_lv_pmos w=2.72u l=20u ng=8  as=0.6188p ad=0.5168p ps=7.04u  pd=5.76u  $ 8 units
xc18  d18  vbc s18 vdd sg13_lv_pmos w=1.6u  l=0.15u ng=8  as=0.364p  ad=0.304p  ps=5.64u  pd=4.64u  $ 8 cascode units

* ---------------------------------------------------------------------------
* Half-unit trial cell
* ---------------------------------------------------------------------------
xs19a h19  vbp vdd vdd sg13_lv_pmos w=0.34u l=20u ng=1  as=0.1156p ad=0.1156p ps=1.36u  pd=1.36u  $ unit, upper half of a 40u stack
xs19b s19  vbp h19 vdd sg13_lv_pmos w=0.34u l=20u ng=1  as=0.1156p ad=0.1156p ps=1.36u  pd=1.36u  $ unit, lower half of a 40u stack
xc19  d19  vbc s19 vdd sg13_lv_pmos w=0.15u l=0.15u ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ narrowest cascode, 3/4 unit

.ends dac_array
