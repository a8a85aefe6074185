* ---------------------------------------------------------------------------
* bias_gen.spice    IREF mirrors and range-scaled bias currents
* ---------------------------------------------------------------------------
* NMOS mirrors are cascoded wherever accuracy counts, because the lv NMOS
* loses 5 to 20 %/V of drain current at these densities. The range scaling
* is done on the PMOS side in whole 0.15u fingers (legs A, B and C), and the
* sum is mirrored by one cascoded NMOS stack into ib_fb and ib_dac, so both
* outputs run at the stack's own density on every range.
*
* Ranges: (rng1, rng0) = (0,0) leg A alone, (0,1) and (1,1) A + B,
* (1,0) A + C. int1's extra legs follow rng1 alone, so the reserved code
* (1,1) runs int1 at its 5 uA range current.

.subckt bias_gen iref rng1 rng0 ib_ota ib_int1a ib_int1b ib_int2 ib_dac ib_fb
+ vdd vss

* ---------------------------------------------------------------------------
* Range decoding
* ---------------------------------------------------------------------------
xi1p  r1b   rng1  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ minimum inverter, static
xi1n  r1b   rng1  vss  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ minimum inverter
xi0p  r0b   rng0  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ minimum inverter
xi0n  r0b   rng0  vss  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ minimum inverter
xi2p  r0t   r0b   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ minimum inverter
xi2n  r0t   r0b   vss  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ minimum inverter

* ---------------------------------------------------------------------------
* IREF stack and fixed NMOS outputs
* ---------------------------------------------------------------------------
xn0   n1    n1    vss  vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ 4 fingers of 0.3u x 10u, 25 nA each
xn0c  iref  iref  n1   vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ cascode diode, sets the cascode gates
xno   ib_ota n1   vss  vss  sg13_lv_nmos w=1.04u l=10u  ng=4  as=0.2756p ad=0.1976p ps=3.68u  pd=2.56u  $ narrow fingers offset the drain-voltage gain, 100 nA within 10%
xnp   xp    n1    vss  vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ 100 nA into the PMOS diode
xnpc  pb    iref  xp   vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ cascode, holds xp at n1

* ---------------------------------------------------------------------------
* PMOS diode and fixed PMOS outputs
* ---------------------------------------------------------------------------
xp0   pb    pb    vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 10 fingers of 0.15u x 10u, 10 nA each
xpi2  ib_int2  pb vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 100 nA
xp1a  ib_int1a pb vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 100 nA
xp1b  ib_int1b pb vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 100 nA

* ---------------------------------------------------------------------------
* int1 extra current on rng1
* ---------------------------------------------------------------------------
xpx   vx    r1b   vdd  vdd  sg13_lv_pmos w=4u    l=0.5u        as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u  $ switch, long enough not to leak when hot
xp1ax ib_int1a pb vx   vdd  sg13_lv_pmos w=1.8u  l=1u   ng=12 as=0.387p  ad=0.342p  ps=7.26u  pd=6.36u  $ short legs, about 0.9 uA
xp1bx ib_int1b pb vx   vdd  sg13_lv_pmos w=1.8u  l=1u   ng=12 as=0.387p  ad=0.342p  ps=7.26u  pd=6.36u  $ as xp1ax

* ---------------------------------------------------------------------------
* Range legs into stack B
* ---------------------------------------------------------------------------
xla   n2b   pb    vdd  vdd  sg13_lv_pmos w=0.15u l=10u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ leg A, 1 finger, always on
xlb   xb    pb    vdd  vdd  sg13_lv_pmos w=1.35u l=10u  ng=9  as=0.279p  ad=0.279p  ps=5.22u  pd=5.22u  $ leg B, 9 fingers
xsb   n2b   r0b   xb   vdd  sg13_lv_pmos w=1u    l=1u          as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ on with rng0
xlc1  xc    pb    vdd  vdd  sg13_lv_pmos w=7.5u  l=10u  ng=50 as=1.47p   ad=1.425p  ps=27.4u  pd=26.5u  $ leg C, 50 fingers
xlc2  xc    pb    vdd  vdd  sg13_lv_pmos w=7.35u l=10u  ng=49 as=1.419p  ad=1.419p  ps=26.42u pd=26.42u $ leg C, 49 more
xsc1  xc2   r1b   xc   vdd  sg13_lv_pmos w=2u    l=1u          as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ on with rng1
xsc2  n2b   r0t   xc2  vdd  sg13_lv_pmos w=2u    l=1u          as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ and without rng0

* ---------------------------------------------------------------------------
* Stack B and the scaled outputs
* ---------------------------------------------------------------------------
xnb   n1b   n1b   vss  vss  sg13_lv_nmos w=2.4u  l=10u   ng=8  as=0.546p  ad=0.456p  ps=6.64u  pd=5.44u  $ 8 fingers of 0.3u x 10u
xnbc  n2b   n2b   n1b  vss  sg13_lv_nmos w=2.4u  l=10u   ng=8  as=0.546p  ad=0.456p  ps=6.64u  pd=5.44u  $ cascode diode
xnf   yf    n1b   vss  vss  sg13_lv_nmos w=1.5u  l=10.1u ng=5  as=0.33p   ad=0.33p   ps=4u     pd=4u     $ Ifb, 5 of 8 fingers, 1% long to trim
xnfc  ib_fb n2b   yf   vss  sg13_lv_nmos w=1.5u  l=10.1u ng=5  as=0.33p   ad=0.33p   ps=4u     pd=4u     $ cascode at xnf's density
xnd   yd    n1b   vss  vss  sg13_lv_nmos w=4.5u  l=10u   ng=15 as=0.9p    ad=0.9p    ps=10.8u  pd=10.8u  $ 96 DAC units, 15 of 8 fingers
xndc  ib_dac n2b  yd   vss  sg13_lv_nmos w=4.5u  l=10u   ng=15 as=0.9p    ad=0.9p    ps=10.8u  pd=10.8u  $ cascode, holds yd at n1b

.ends bias_gen
