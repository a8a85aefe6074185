* ---------------------------------------------------------------------------
* bias_gen.spice    IREF mirrors and range-scaled bias currents
* ---------------------------------------------------------------------------
* NMOS mirrors are cascoded wherever accuracy counts, because the lv NMOS
* loses 5 to 20 %/V of drain current at these densities. The range scaling
* is done on the PMOS side in whole 0.15u fingers (legs A, B and C), and the
* sum is mirrored by one cascoded NMOS stack (stack B) into ib_fb and ib_dac.
* The PMOS diode and every PMOS output share a low-voltage cascode, so all
* of them run at the same drain voltage whatever their loads.
*
* Stack B never runs below 100 nA. At 10 nA its devices have under 40 mV of
* gate voltage when fast and hot, and its cascode diode leaves saturation
* (ib_fb 19 % high on the 50 nA range). The 50 nA range therefore runs stack
* B at the 500 nA range's current and takes one tenth of the output fingers.
* The other nine tenths go to VDD on that range rather than being cut off,
* because an off NMOS switch at VGS = 0 leaks nanoamperes when fast and hot.
*
* Ranges: (rng1, rng0) = (0,0) A + B into stack B, outputs 1 of 10;
* (0,1) and (1,1) A + B, all outputs; (1,0) A + C, all outputs. int1's extra
* legs follow rng1 alone, so the reserved code (1,1) runs int1 at its 5 uA
* range current.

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
xr2p1 r2m   r1b   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ NOR, r2 = rng1 and not rng0
xr2p2 r2    r0t   r2m  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ NOR
xr2n1 r2    r1b   vss  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ NOR
xr2n2 r2    r0t   vss  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ NOR
xr9p1 r9    r1b   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ NAND, r9 = rng1 or rng0
xr9p2 r9    r0b   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ NAND
xr9n1 r9    r1b   r9m  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ NAND
xr9n2 r9m   r0b   vss  vss  sg13_lv_nmos w=0.15u l=0.13u       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ NAND

* ---------------------------------------------------------------------------
* IREF stack and fixed NMOS outputs
* ---------------------------------------------------------------------------
xn0   n1    n1    vss  vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ 4 fingers of 0.3u x 10u, 25 nA each
xn0c  iref  iref  n1   vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ cascode diode, sets the cascode gates
xno   ib_ota n1   vss  vss  sg13_lv_nmos w=1.04u l=10u  ng=4  as=0.2756p ad=0.1976p ps=3.68u  pd=2.56u  $ narrow fingers offset the drain-voltage gain, 100 nA within 10%
xnp   xp    n1    vss  vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ 100 nA into the PMOS diode
xnpc  pb    iref  xp   vss  sg13_lv_nmos w=1.2u  l=10u  ng=4  as=0.318p  ad=0.228p  ps=3.92u  pd=2.72u  $ cascode, holds xp at n1
xnk   vcp   n1    vss  vss  sg13_lv_nmos w=0.3u  l=10u        as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ 25 nA into the cascode bias diode

* ---------------------------------------------------------------------------
* PMOS cascode bias
* ---------------------------------------------------------------------------
xpk   vcp   vcp   vdd  vdd  sg13_lv_pmos w=0.15u l=10u        as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ 25 times the cascodes' density, 0.1 to 0.2 V on the mirror drains

* ---------------------------------------------------------------------------
* PMOS diode and fixed PMOS outputs
* ---------------------------------------------------------------------------
xp0   p0    pb    vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 10 fingers of 0.15u x 10u, 10 nA each
xp0c  pb    vcp   p0   vdd  sg13_lv_pmos w=1.5u  l=1u   ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ cascode, closes the diode at its drain
xpi2  pi2   pb    vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 100 nA
xpi2c ib_int2  vcp pi2 vdd  sg13_lv_pmos w=1.5u  l=1u   ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ as xp0c
xp1a  p1a   pb    vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 100 nA
xp1ac ib_int1a vcp p1a vdd  sg13_lv_pmos w=1.5u  l=1u   ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ as xp0c
xp1b  p1b   pb    vdd  vdd  sg13_lv_pmos w=1.5u  l=10u  ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ 100 nA
xp1bc ib_int1b vcp p1b vdd  sg13_lv_pmos w=1.5u  l=1u   ng=10 as=0.33p   ad=0.285p  ps=6.2u   pd=5.3u   $ as xp0c

* ---------------------------------------------------------------------------
* int1 extra current on rng1
* ---------------------------------------------------------------------------
xpx   vx    r1b   vdd  vdd  sg13_lv_pmos w=4u    l=0.5u        as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u  $ switch, long enough not to leak when hot
xp1ax ib_int1a pb vx   vdd  sg13_lv_pmos w=1.8u  l=1u   ng=12 as=0.387p  ad=0.342p  ps=7.26u  pd=6.36u  $ short legs, about 0.9 uA
xp1bx ib_int1b pb vx   vdd  sg13_lv_pmos w=1.8u  l=1u   ng=12 as=0.387p  ad=0.342p  ps=7.26u  pd=6.36u  $ as xp1ax

* ---------------------------------------------------------------------------
* Range legs into stack B
* ---------------------------------------------------------------------------
xla   xa    pb    vdd  vdd  sg13_lv_pmos w=0.15u l=10u  ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ leg A, 1 finger, always on
xlac  n2b   vcp   xa   vdd  sg13_lv_pmos w=0.15u l=1u   ng=1  as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u  $ cascode, 1 finger of xp0c
xlb   xb    pb    vdd  vdd  sg13_lv_pmos w=1.35u l=10u  ng=9  as=0.279p  ad=0.279p  ps=5.22u  pd=5.22u  $ leg B, 9 fingers
xlbc  xbc   vcp   xb   vdd  sg13_lv_pmos w=1.35u l=1u   ng=9  as=0.279p  ad=0.279p  ps=5.22u  pd=5.22u  $ cascode, 9 fingers
xsb   n2b   r2    xbc  vdd  sg13_lv_pmos w=1u    l=1u          as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ on except on the 5 uA range
xlc1  xc    pb    vdd  vdd  sg13_lv_pmos w=7.5u  l=10u  ng=50 as=1.47p   ad=1.425p  ps=27.4u  pd=26.5u  $ leg C, 50 fingers
xlc2  xc    pb    vdd  vdd  sg13_lv_pmos w=7.35u l=10u  ng=49 as=1.419p  ad=1.419p  ps=26.42u pd=26.42u $ leg C, 49 more
xlcc  xcc   vcp   xc   vdd  sg13_lv_pmos w=14.85u l=1u  ng=99 as=2.844p  ad=2.844p  ps=52.92u pd=52.92u $ cascode, 99 fingers
xsc1  xc2   r1b   xcc  vdd  sg13_lv_pmos w=4u    l=4u          as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u  $ on with rng1, long against leakage when hot
xsc2  n2b   r0t   xc2  vdd  sg13_lv_pmos w=2u    l=2u          as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u  $ and without rng0, 0.1 nA of leg C when hot at 1u

* ---------------------------------------------------------------------------
* Stack B
* ---------------------------------------------------------------------------
* 16 fingers of 0.4u x 20u, each a series pair of 10u devices: 6.25 nA a
* finger on the 50 nA and 500 nA ranges, 62.5 nA on the 5 uA range. The
* cascodes are stacks of three, because a single cascode passes 7 mV/V of
* its drain voltage to its source, which put ib_fb 0.5 % high when fast and
* hot (ib_fb sits 0.75 V above the diode).
xnb1  n1b   n1b   nb2  vss  sg13_lv_nmos w=6.4u  l=10u  ng=16 as=1.336p  ad=1.216p  ps=13.88u pd=12.48u $ diode, upper half
xnb2  nb2   n1b   vss  vss  sg13_lv_nmos w=6.4u  l=10u  ng=16 as=1.336p  ad=1.216p  ps=13.88u pd=12.48u $ diode, lower half
xnbc1 n2b   n2b   nbc  vss  sg13_lv_nmos w=9.6u  l=10u  ng=16 as=2.004p  ad=1.824p  ps=16.28u pd=15.68u $ cascode diode, 16 fingers of 0.6u x 30u, top third
xnbc2 nbc   n2b   nbd  vss  sg13_lv_nmos w=9.6u  l=10u  ng=16 as=2.004p  ad=1.824p  ps=16.28u pd=15.68u $ middle third
xnbc3 nbd   n2b   n1b  vss  sg13_lv_nmos w=9.6u  l=10u  ng=16 as=2.004p  ad=1.824p  ps=16.28u pd=15.68u $ bottom third

* ---------------------------------------------------------------------------
* Feedback output, 10 fingers
* ---------------------------------------------------------------------------
xnf1  yf    n1b   yf2  vss  sg13_lv_nmos w=0.4u  l=10u        as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  $ 1 finger on every range, upper half
xnf2  yf2   n1b   vss  vss  sg13_lv_nmos w=0.4u  l=10u        as=0.136p  ad=0.136p  ps=1.48u  pd=1.48u  $ lower half
xnfc1 ib_fb n2b   yfc  vss  sg13_lv_nmos w=0.6u  l=10u        as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ cascode, 1 finger of xnbc
xnfc2 yfc   n2b   yfd  vss  sg13_lv_nmos w=0.6u  l=10u        as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ middle third
xnfc3 yfd   n2b   yf   vss  sg13_lv_nmos w=0.6u  l=10u        as=0.204p  ad=0.204p  ps=1.88u  pd=1.88u  $ bottom third
xng1  yg    n1b   yg2  vss  sg13_lv_nmos w=3.6u  l=10u  ng=9  as=0.744p  ad=0.744p  ps=7.72u  pd=7.72u  $ 9 fingers off on the 50 nA range
xng2  yg2   n1b   vss  vss  sg13_lv_nmos w=3.6u  l=10u  ng=9  as=0.744p  ad=0.744p  ps=7.72u  pd=7.72u  $ lower half
xngc1 gf    n2b   ygc  vss  sg13_lv_nmos w=5.4u  l=10u  ng=9  as=1.116p  ad=1.116p  ps=9.72u  pd=9.72u  $ cascode, 9 fingers of xnbc
xngc2 ygc   n2b   ygd  vss  sg13_lv_nmos w=5.4u  l=10u  ng=9  as=1.116p  ad=1.116p  ps=9.72u  pd=9.72u  $ middle third
xngc3 ygd   n2b   yg   vss  sg13_lv_nmos w=5.4u  l=10u  ng=9  as=1.116p  ad=1.116p  ps=9.72u  pd=9.72u  $ bottom third
xsf   ib_fb r9    gf   vss  sg13_lv_nmos w=0.3u  l=1u         as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ on except on the 50 nA range
xsfv  gf    r9    vdd  vdd  sg13_lv_pmos w=0.3u  l=1u         as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ the 9 fingers to VDD on the 50 nA range, so xsf is off by 1 V

* ---------------------------------------------------------------------------
* DAC output, 30 fingers (96 DAC units)
* ---------------------------------------------------------------------------
xnd1  yd    n1b   yd2  vss  sg13_lv_nmos w=1.2u  l=10u  ng=3  as=0.288p  ad=0.288p  ps=3.04u  pd=3.04u  $ 3 fingers on every range, upper half
xnd2  yd2   n1b   vss  vss  sg13_lv_nmos w=1.2u  l=10u  ng=3  as=0.288p  ad=0.288p  ps=3.04u  pd=3.04u  $ lower half
xndc1 ib_dac n2b  ydc  vss  sg13_lv_nmos w=1.8u  l=10u  ng=3  as=0.432p  ad=0.432p  ps=3.84u  pd=3.84u  $ cascode, 3 fingers of xnbc
xndc2 ydc   n2b   ydd  vss  sg13_lv_nmos w=1.8u  l=10u  ng=3  as=0.432p  ad=0.432p  ps=3.84u  pd=3.84u  $ middle third
xndc3 ydd   n2b   yd   vss  sg13_lv_nmos w=1.8u  l=10u  ng=3  as=0.432p  ad=0.432p  ps=3.84u  pd=3.84u  $ bottom third
xne1  ye    n1b   ye2  vss  sg13_lv_nmos w=10.8u l=10u  ng=27 as=2.112p  ad=2.112p  ps=21.76u pd=21.76u $ 27 fingers off on the 50 nA range
xne2  ye2   n1b   vss  vss  sg13_lv_nmos w=10.8u l=10u  ng=27 as=2.112p  ad=2.112p  ps=21.76u pd=21.76u $ lower half
xnec1 ge    n2b   yec  vss  sg13_lv_nmos w=16.2u l=10u  ng=27 as=3.168p  ad=3.168p  ps=26.56u pd=26.56u $ cascode, 27 fingers of xnbc
xnec2 yec   n2b   yed  vss  sg13_lv_nmos w=16.2u l=10u  ng=27 as=3.168p  ad=3.168p  ps=26.56u pd=26.56u $ middle third
xnec3 yed   n2b   ye   vss  sg13_lv_nmos w=16.2u l=10u  ng=27 as=3.168p  ad=3.168p  ps=26.56u pd=26.56u $ bottom third
xse   ib_dac r9   ge   vss  sg13_lv_nmos w=1u    l=1u         as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  $ passes 1.7 uA on the 5 uA range
xsev  ge    r9    vdd  vdd  sg13_lv_pmos w=0.3u  l=1u         as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  $ as xsfv

.ends bias_gen
