* ---------------------------------------------------------------------------
* int2_ota.spice    second integrator amplifier, folded cascode
* ---------------------------------------------------------------------------

.subckt int2_ota inp inn out ib vdd vss

* NMOS bias
* The cascode gate is the ib pin itself, one resistor drop above the diode.
xrn  ib   vbn  vss rppd w=0.5u l=1923u                                                 $ 1 MOhm, 0.1 V cascode headroom
xm1  vbn  vbn  vss  vss sg13_lv_nmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA reference diode

* PMOS bias
xm2  vcp  vbn  vss  vss sg13_lv_nmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA, as xm1
xrp  vbp  vcp  vss rppd w=0.5u l=1538u                                                 $ 0.8 MOhm, 0.08 V cascode headroom
xm3  vbp  vbp  vdd  vdd sg13_lv_pmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ PMOS reference diode

* input pair
xm4  tail vbn  vss  vss sg13_lv_nmos w=2u   l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 200 nA tail
xm5  fa   inp  tail vss sg13_lv_nmos w=4u   l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ weak inversion, 2 mV sigma is harmless after int1
xm6  fb   inn  tail vss sg13_lv_nmos w=4u   l=1u as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ as xm5

* folded cascode
xm7  fa   vbp  vdd  vdd sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u  pd=3.68u  $ 150 nA, 50 nA left to fold
xm8  fb   vbp  vdd  vdd sg13_lv_pmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u  pd=3.68u  $ as xm7
xm9  na   vcp  fa   vdd sg13_lv_pmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ cascode
xm10 out  vcp  fb   vdd sg13_lv_pmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ as xm9
xm11 na   ib   ma   vss sg13_lv_nmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ cascode
xm12 out  ib   mb   vss sg13_lv_nmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ as xm11
xm13 ma   na   vss  vss sg13_lv_nmos w=1u   l=4u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ wide-swing mirror
xm14 mb   na   vss  vss sg13_lv_nmos w=1u   l=4u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ as xm13

* load compensation
xcl  out  vss  cap_cmim w=44.7u l=44.7u                                                 $ 3 pF, crossing near 75 kHz, below the pole of Rz's own capacitance

.ends int2_ota
