* ---------------------------------------------------------------------------
* dac_bias.spice    baseline DAC reference units and cascode bias
* ---------------------------------------------------------------------------
* The reference is 96 array units under 96 array cascode fingers, closed as
* a diode at the cascode drain, so its sources sit at the array's own drain
* voltage. The range is set by the current that bias_gen pulls out of ib,
* so rng1 and rng0 are not used in this cell.
*
* The cascode gate sits one NMOS VGS below a diode of cascode fingers. That
* offset is the source drain voltage, and it follows the source overdrive
* from weak inversion (50 nA range) to moderate inversion (5 uA range).

.subckt dac_bias ib rng1 rng0 vbp vbc vdd vss

* ---------------------------------------------------------------------------
* Reference, 96 units
* ---------------------------------------------------------------------------
xra   nr   vbp vdd vdd sg13_lv_pmos w=16.32u l=20u  ng=48 as=3.2028p ad=3.1008p ps=35.84u pd=34.56u $ 48 array units
xrb   nr   vbp vdd vdd sg13_lv_pmos w=16.32u l=20u  ng=48 as=3.2028p ad=3.1008p ps=35.84u pd=34.56u $ 48 more, noise gain 2.1 at code 204
xrc   ib   vbc nr  vdd sg13_lv_pmos w=9.6u  l=0.15u ng=48 as=1.884p  ad=1.824p  ps=28.84u pd=27.84u $ 48 array cascode fingers
xrd   ib   vbc nr  vdd sg13_lv_pmos w=9.6u  l=0.15u ng=48 as=1.884p  ad=1.824p  ps=28.84u pd=27.84u $ 48 more
xrg   vbp  vss ib  vdd sg13_lv_pmos w=1u    l=0.13u       as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ always on, carries no current, ties the gate line to the diode

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
xcp   nc   vbp vdd vdd sg13_lv_pmos w=0.68u l=20u   ng=2  as=0.2312p ad=0.1292p ps=2.72u  pd=1.44u  $ copy of 2 units
xcn   nc   nc  vss vss sg13_lv_nmos w=0.3u  l=10u   ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ plain mirror, 10% is enough
xcs   vbc  nc  vss vss sg13_lv_nmos w=0.3u  l=10u   ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ as xcn
xcd   nd   nd  vdd vdd sg13_lv_pmos w=0.4u  l=0.15u ng=2  as=0.136p  ad=0.076p  ps=2.16u  pd=1.16u  $ 2 cascode fingers at the array's density
xcl   nd   nd  vbc vss sg13_lv_nmos w=0.3u  l=4u    ng=1  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ sets 0.16 to 0.3 V on the sources

.ends dac_bias
