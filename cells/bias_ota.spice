* ---------------------------------------------------------------------------
* bias_ota.spice    sensor bias amplifier, differential difference input
* ---------------------------------------------------------------------------
* Pair A compares vg with vref and pair B compares out with tap, both into one
* mirror, so the loop holds v(vg) - v(out) at v(vref) - v(tap). Pair A sits at
* 0.6 V without level shifters because its own well is tied to its source and
* it runs in deep weak inversion. Pair B's well goes to vdd instead, which
* lifts its tail node clear of the mirror at fast_hot. The lower halves of the
* mirror are long stacks sized for matching, because each carries the current
* of two input devices and its mismatch reaches the input almost in full.

.subckt bias_ota vg vref tap out ib vdd vss

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xm1   ib    ib    vdd   vdd  sg13_lv_pmos w=2u     l=4u   as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ 100 nA reference diode
xm2   sa    ib    vdd   vdd  sg13_lv_pmos w=1u     l=4u   as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ 50 nA tail, pair A
xm3   sb    ib    vdd   vdd  sg13_lv_pmos w=0.955u l=4u   as=0.3247p ad=0.3247p ps=2.59u   pd=2.59u   $ 4.5 % short, body effect raises pair B's gm/Id

* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
xm4   o     vg    sa    sa   sg13_lv_pmos w=16u    l=8u   ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 25 nA, 128 um2 for 0.19 mV sigma of VT
xm5   d     vref  sa    sa   sg13_lv_pmos w=16u    l=8u   ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ as xm4
xm6   d     out   sb    vdd  sg13_lv_pmos w=16u    l=8u   ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ as xm4, so both ports match
xm7   o     tap   sb    vdd  sg13_lv_pmos w=16u    l=8u   ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ as xm6

* ---------------------------------------------------------------------------
* Self-cascode mirror
* ---------------------------------------------------------------------------
* Each lower half is a 2u/40u device drawn as four 10 um segments, the kit's
* longest. The upper halves are wide and short, so the middle nodes sit low
* and the output half stays saturated while the sink's gate swings over the
* sensor range. The first stage's gain, and with it the systematic error at
* 100 kOhm, is set here.
xm8a  m1    d     m1a   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ lower half, 80 um2 in all for matching
xm8b  m1a   d     m1b   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm8c  m1b   d     m1c   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm8d  m1c   d     vss   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm9   d     d     m1    vss  sg13_lv_nmos w=16u    l=2u   as=5.44p   ad=5.44p   ps=32.68u  pd=32.68u  $ upper half, 160 x density of the stack
xm10a m2    d     m2a   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm10b m2a   d     m2b   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm10c m2b   d     m2c   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm10d m2c   d     vss   vss  sg13_lv_nmos w=2u     l=10u  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   $ as xm8a
xm11  o     d     m2    vss  sg13_lv_nmos w=16u    l=2u   as=5.44p   ad=5.44p   ps=32.68u  pd=32.68u  $ as xm9

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
xm12  out   o     vss   vss  sg13_lv_nmos w=1.7u   l=0.8u as=0.578p  ad=0.578p  ps=4.08u   pd=4.08u   $ short, for a small load on o and a gate near d
xm13  out   ib    vdd   vdd  sg13_lv_pmos w=10u    l=3.6u as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  $ 0.5 uA, sets the sink's gm at 10 MOhm

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------
* The zero sits below the output pole of the 10 MOhm case, the lowest one, so
* that it also covers the lag of the slower mirror.
xrz   out   cz    vss  rppd w=0.5u l=2500u                                                                 $ 1.3 MOhm
xcc   cz    o     cap_cmim w=19.15u l=19.15u                                                               $ 0.55 pF

.ends bias_ota
