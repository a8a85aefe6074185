* ---------------------------------------------------------------------------
* bias_ota.spice    sensor bias amplifier, differential difference input
* ---------------------------------------------------------------------------
* Pair A compares vg with vref and pair B compares out with tap, both into one
* mirror, so the loop holds v(vg) - v(out) at v(vref) - v(tap). Pair A sits at
* 0.6 V without level shifters because its own well is tied to its source and
* it runs in deep weak inversion. Pair B's well goes to vdd instead, which
* lifts its tail node clear of the mirror at fast_hot.

.subckt bias_ota vg vref tap out ib vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xm1  ib   ib   vdd  vdd  sg13_lv_pmos w=2u     l=4u   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ 100 nA reference diode
xm2  sa   ib   vdd  vdd  sg13_lv_pmos w=1u     l=4u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ 50 nA tail, pair A
xm3  sb   ib   vdd  vdd  sg13_lv_pmos w=0.955u l=4u   as=0.3247p ad=0.3247p ps=2.59u   pd=2.59u   $ 4.5 % short, body effect raises pair B's gm/Id

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
xm4  o    vg   sa   sa   sg13_lv_pmos w=8u     l=4u   as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  $ 25 nA, VSG 0.35 V at slow_cold
xm5  d    vref sa   sa   sg13_lv_pmos w=8u     l=4u   as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  $ as xm4
xm6  d    out  sb   vdd  sg13_lv_pmos w=8u     l=4u   as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  $ as xm4, so both ports match
xm7  o    tap  sb   vdd  sg13_lv_pmos w=8u     l=4u   as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  $ as xm6

* ---------------------------------------------------------------------------
* Self-cascode mirror
* ---------------------------------------------------------------------------
xm8  m1   d    vss  vss  sg13_lv_nmos w=0.5u   l=8u   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ lower half, long for gain
xm9  d    d    m1   vss  sg13_lv_nmos w=8u     l=4u   as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  $ upper half, 32 x density of xm8
xm10 m2   d    vss  vss  sg13_lv_nmos w=0.5u   l=8u   as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   $ as xm8
xm11 o    d    m2   vss  sg13_lv_nmos w=8u     l=4u   as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  $ as xm9

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
xm12 out  o    vss  vss  sg13_lv_nmos w=3u     l=4u   as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u   $ gate stays inside the mirror's range, 0.5 to 4.6 uA
xm13 out  ib   vdd  vdd  sg13_lv_pmos w=10u    l=3.6u as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  $ 550 nA, sets the sink's gm at 10 MOhm

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------
* The zero is placed on the output pole of the 10 MOhm case, the lowest one.
xrz  out  cz   vss  rppd w=0.5u l=1538u                                                             $ 800 kOhm
xcc  cz   o    cap_cmim w=19.15u l=19.15u                                                           $ 0.55 pF

.ends bias_ota
