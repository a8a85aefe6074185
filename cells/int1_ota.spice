* ---------------------------------------------------------------------------
* int1_ota.spice    first integrator amplifier, two-stage Miller
* ---------------------------------------------------------------------------

.subckt int1_ota inp inn out rst ib1 ib2 vdd vss

* bias
* Currents are those of the 500 nA range. All of them are ten times larger on range 2.
xm1  ib1  ib1  vss  vss sg13_lv_nmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA reference diode
xm2  ib2  ib2  vss  vss sg13_lv_nmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA reference diode
xm3  vcp  ib2  vss  vss sg13_lv_nmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ 100 nA into the PMOS stack
xm4  vbp  vbp  vdd  vdd sg13_lv_pmos w=1u   l=1u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ PMOS reference diode
xm5  vcp  vcp  vbp  vdd sg13_lv_pmos w=8u   l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide, so vcp sits one low VSG below vbp

* input pair
xm6  tail ib1  vss  vss sg13_lv_nmos w=2u   l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ 200 nA tail
xm7  fa   inn  tail vss sg13_lv_nmos w=8u   l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ weak inversion, 1 mV sigma
xm8  fb   inp  tail vss sg13_lv_nmos w=8u   l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as xm7

* folded cascode
xm9  fa   vbp  vdd  vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u  pd=3.68u  $ 150 nA, 50 nA left to fold
xm10 fb   vbp  vdd  vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u  pd=3.68u  $ as xm9
xm11 na   vcp  fa   vdd sg13_lv_pmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ cascode
xm12 x    vcp  fb   vdd sg13_lv_pmos w=2u   l=1u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ as xm11
xm13 na   na   vss  vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ mirror, long for gain
xm14 x    na   vss  vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ as xm13

* class-A output stage
xm15 out  x    vss  vss sg13_lv_nmos w=5u   l=4u as=1.7p  ad=1.7p  ps=10.68u pd=10.68u $ x rests at the level of na, offset < 0.2 mV
xm16 out  vbp  vdd  vdd sg13_lv_pmos w=7u   l=1u as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 700 nA, carries Ifb and the R2 current

* reset of the gain node
* x is tied to the mirror diode during reset, so that the output stage starts
* from its resting current. From a rail it needed 18 us to slew back on Cc.
xm17 rstb rst  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ control inverter
xm18 rstb rst  vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ control inverter
xm19 rsti rstb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ control inverter
xm20 rsti rstb vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ control inverter
xm21 x    rsti na   vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, 0.3 mV of charge on Cc

* Miller compensation
* Cc is as small as range 2's margin allows (67 deg at fast_hot). Range 0
* crosses near 50 kHz with it, and its lag still adds about a third of a
* period to the modulator's loop delay there.
xrz  out  cz   vss rppd w=0.5u l=192u                                                  $ 100 kOhm, LHP zero near p2 of range 2
xcc  cz   x    cap_cmim w=25.8u l=25.8u                                                $ 1.0 pF

.ends int1_ota
