* ---------------------------------------------------------------------------
* cap_bank.spice    first integrator capacitor bank and reset
* ---------------------------------------------------------------------------

.subckt cap_bank vg v1 dump rst rng1 rng0 vdd vss

* control inverters
xm1  rstb rst  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ control inverter
xm2  rstb rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ control inverter
xm3  r1b  rng1 vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ control inverter
xm4  r1b  rng1 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ control inverter
xm5  r0b  rng0 vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ control inverter
xm6  r0b  rng0 vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ control inverter

* range 2 select, low only for rng1 = 1 and rng0 = 0
xm7  r1   r1b  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ rng1 restored
xm8  r1   r1b  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ rng1 restored
xm9  selb r1   vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ NAND
xm10 selb r0b  vdd  vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ NAND
xm11 selb r1   ns   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ NAND
xm12 ns   r0b  vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ NAND

* capacitors, top plates on the VG side
* 0.6 pF alone on range 0, 6 pF on ranges 1 and 3, 60 pF on range 2.
xc0  vg   v1   cap_cmim w=20u    l=20u                                                   $ 0.6 pF, always in
xca  ta   v1   cap_cmim w=60u    l=60u                                                   $ 5.4 pF with rng0
xcb1 tb   v1   cap_cmim w=140.7u l=140.7u                                                $ 29.7 pF, range 2
xcb2 tb   v1   cap_cmim w=140.7u l=140.7u                                                $ 29.7 pF, range 2

* range switches at the VG potential
* A plate that is switched out is tied to v1, so that it never floats.
xm13 ta   r0b  vg   vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ PMOS conducts better at 0.6 V on ss
xm14 ta   r0b  v1   vss sg13_lv_nmos w=0.5u l=0.5u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ tie, long for low leakage
xm15 tb   selb vg   vdd sg13_lv_pmos w=10u  l=0.13u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ 6 kOhm at slow_cold
xm16 tb   selb v1   vss sg13_lv_nmos w=0.5u l=0.5u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ tie, long for low leakage

* reset
* VG is held at the dump while C1 is shorted. A trial that rails V1 leaves VG
* hundreds of mV away, and int1 alone took 20 to 30 us to bring it back. At
* the release the two switches put about 10 fC into C1, five periods of one
* LSB on range 0, so a dummy driven one gate later takes it back.
xm19 rstd rstb vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u  pd=1.28u  $ dummy drive, delayed
xm20 rstd rstb vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ dummy drive, delayed
xm21 vg   rstd vg   vdd sg13_lv_pmos w=10u  l=0.13u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ dummy, half the channel of xm17 and xm18
xm17 vg   rstb v1   vdd sg13_lv_pmos w=10u  l=0.13u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ 0.4 us on 60 pF at slow_cold
xm18 vg   rstb dump vdd sg13_lv_pmos w=10u  l=0.13u as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ 5 uA of trial current, 30 mV at slow_cold

.ends cap_bank
