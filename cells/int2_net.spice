* ---------------------------------------------------------------------------
* int2_net.spice    second integrator input and loop filter network
* ---------------------------------------------------------------------------

.subckt int2_net v1 vg2 v2 rst vdd vss

* R2 and C2 in series with Rz
* Rz is 0.8 R2. int2's input error, V1 / (gm R2) or about 0.1 V1 when hot,
* subtracts from the Rz term, and range 0 needs the extra damping against
* int1's lag. With 0.375 R2 the loop fell into a slow limit cycle at
* fast_hot and clipped V1.
xr2  v1   vg2  vss rppd w=0.5u l=7692u                                                  $ 4 MOhm
xc2  vg2  mid  cap_cmim w=115.5u l=115.5u                                                $ 20 pF
xrz  mid  v2   vss rppd w=0.5u l=6154u                                                  $ 3.2 MOhm

* reset
* C2 is shorted on its own, because discharging it through Rz would take 60 us.
xm1  rstb rst  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ control inverter
xm2  rstb rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ control inverter
xm3  vg2  rstb mid  vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 15 kOhm at slow_cold, 0.3 us on C2
xm4  mid  rstb v2   vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xm3

.ends int2_net
