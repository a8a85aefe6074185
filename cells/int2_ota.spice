* ---------------------------------------------------------------------------
* int2_ota.spice    second integrator amplifier, folded cascode
* ---------------------------------------------------------------------------

.subckt int2_ota inp inn out ib vdd vss

* NMOS bias
* The cascode gate is the ib pin itself, one resistor drop above the diode.
xrn  ib   vbn  vss rppd w=0.5u l=1923u                                                    $ 1 MOhm, 0.1 V cascode headroom
xm1  vbn  vbn vss  vss sg13_lv_nmos w=1u  l=2u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA reference diode

* PMOS bias
xm2  vcp  vbn vss  vss sg13_lv_nmos w=1u  l=2u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA, as xm1
xrp  vbp  vcp  vss rppd w=0.5u l=1538u                                                    $ 0.8 MOhm, 0.08 V cascode headroom
xm3  vbp  vbp vdd  vdd sg13_lv_pmos w=4u  l=8u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ PMOS reference diode, as long as xm7

* input pair
xm4  tail vbn vss  vss sg13_lv_nmos w=2u  l=2u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 200 nA tail
xm5  fa   inp tail vss sg13_lv_nmos w=20u l=5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u $ weak inversion, 100 um2 for 0.4 mV sigma
xm6  fb   inn tail vss sg13_lv_nmos w=20u l=5u ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u $ as xm5

* folded cascode
xm7  fa   vbp vdd  vdd sg13_lv_pmos w=6u  l=8u      as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 150 nA, 50 nA left to fold, 48 um2 for matching
xm8  fb   vbp vdd  vdd sg13_lv_pmos w=6u  l=8u      as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xm7
xm9  na   vcp fa   vdd sg13_lv_pmos w=2u  l=1u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ cascode
xm10 out  vcp fb   vdd sg13_lv_pmos w=2u  l=1u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ as xm9
xm11 na   ib  ma   vss sg13_lv_nmos w=2u  l=1u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ cascode
xm12 out  ib  mb   vss sg13_lv_nmos w=2u  l=1u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ as xm11
xm13 ma   na  vss  vss sg13_lv_nmos w=2u  l=8u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ wide-swing mirror, 16 um2 for matching
xm14 mb   na  vss  vss sg13_lv_nmos w=2u  l=8u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ as xm13

* load compensation
xcl  out  vss  cap_cmim w=25.8u l=25.8u                                                   $ 1 pF, with the comparator's 1.3 pF sets the crossing

.ends int2_ota
