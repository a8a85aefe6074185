* ---------------------------------------------------------------------------
* dac_steer.spice    baseline DAC steering to VG or the dump
* ---------------------------------------------------------------------------
* Each cell has its control inverter and one complementary pair on the
* inverted control: the PMOS passes the cell to VG, the NMOS to the dump.
* Both sides sit at VREF, so the pair needs no second control phase.

.subckt dac_steer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
+ half out dump vdd vss

* ---------------------------------------------------------------------------
* Thermometer cells
* ---------------------------------------------------------------------------
xip0   cb0   t0    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static during a conversion
xin0   cb0   t0    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter
xo0    out   cb0   d0   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ off by 0.6 V to VG, small charge injection
xu0    d0    cb0   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ passes 312 nA at VGS 0.54 V, slow_cold
xip1   cb1   t1    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin1   cb1   t1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo1    out   cb1   d1   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu1    d1    cb1   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip2   cb2   t2    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin2   cb2   t2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo2    out   cb2   d2   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu2    d2    cb2   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip3   cb3   t3    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin3   cb3   t3    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo3    out   cb3   d3   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu3    d3    cb3   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip4   cb4   t4    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin4   cb4   t4    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo4    out   cb4   d4   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu4    d4    cb4   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip5   cb5   t5    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin5   cb5   t5    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo5    out   cb5   d5   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu5    d5    cb5   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip6   cb6   t6    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin6   cb6   t6    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo6    out   cb6   d6   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu6    d6    cb6   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip7   cb7   t7    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin7   cb7   t7    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo7    out   cb7   d7   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu7    d7    cb7   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip8   cb8   t8    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin8   cb8   t8    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo8    out   cb8   d8   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu8    d8    cb8   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip9   cb9   t9    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin9   cb9   t9    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo9    out   cb9   d9   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu9    d9    cb9   dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip10  cb10  t10   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin10  cb10  t10   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo10   out   cb10  d10  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu10   d10   cb10  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip11  cb11  t11   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin11  cb11  t11   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo11   out   cb11  d11  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu11   d11   cb11  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip12  cb12  t12   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin12  cb12  t12   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo12   out   cb12  d12  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu12   d12   cb12  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip13  cb13  t13   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin13  cb13  t13   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo13   out   cb13  d13  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu13   d13   cb13  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip14  cb14  t14   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin14  cb14  t14   vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo14   out   cb14  d14  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu14   d14   cb14  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0

* ---------------------------------------------------------------------------
* Binary cells
* ---------------------------------------------------------------------------
xip15  cb15  b0    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin15  cb15  b0    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo15   out   cb15  d15  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu15   d15   cb15  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip16  cb16  b1    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin16  cb16  b1    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo16   out   cb16  d16  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu16   d16   cb16  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip17  cb17  b2    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin17  cb17  b2    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo17   out   cb17  d17  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu17   d17   cb17  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0
xip18  cb18  b3    vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin18  cb18  b3    vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo18   out   cb18  d18  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu18   d18   cb18  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0

* ---------------------------------------------------------------------------
* Half-unit trial cell
* ---------------------------------------------------------------------------
xip19  cb19  half  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as cell 0
xin19  cb19  half  vss  vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as cell 0
xo19   out   cb19  d19  vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u $ as cell 0
xu19   d19   cb19  dump vss  sg13_lv_nmos w=1.5u  l=0.13u as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as cell 0

.ends dac_steer
