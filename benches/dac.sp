* clinic-ohm dac: baseline DAC codes from IREF
* ---------------------------------------------------------------------------
* dac.sp    baseline DAC linearity and full scale
* ---------------------------------------------------------------------------
* The feedback DAC is measured by its own bench. With it in this deck, a
* third of the sweep's points fell back to gmin stepping, and some runs to a
* transient operating point (doc/notes/dac-bench-convergence.md).

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vrefsrc  vref_s   0        {vref}
rref     vref_s   vrefp    100
vdumpsrc vdumpp   0        {vref}
iiref    0        iref_s   {iref}
vmiref   iref_s   irefp    0
riref    irefp    0        100G

* ---------------------------------------------------------------------------
* Output ammeters, both sides held at VREF
* ---------------------------------------------------------------------------
* The dump is held by its source directly. Through 100 Ohm, every point of
* the sweep fell back to gmin stepping.
vmout    vg       vrefp    0
vmdump   dumpn    vdumpp   0

* ---------------------------------------------------------------------------
* Static controls, 1 kOhm each
* ---------------------------------------------------------------------------
vrng1 rng1_s 0 0
rrng1 rng1_s rng1 1k
vrng0 rng0_s 0 0
rrng0 rng0_s rng0 1k
vh    h_s    0 0
rh    h_s    half 1k

* ---------------------------------------------------------------------------
* Code bits, decoded from the swept code source
* ---------------------------------------------------------------------------
vcode code 0 0
bt0   t0_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 0.5)
bt1   t1_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 1.5)
bt2   t2_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 2.5)
bt3   t3_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 3.5)
bt4   t4_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 4.5)
bt5   t5_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 5.5)
bt6   t6_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 6.5)
bt7   t7_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 7.5)
bt8   t8_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 8.5)
bt9   t9_s   0 v = {vdd}*u(floor((v(code)+0.25)/16) - 9.5)
bt10  t10_s  0 v = {vdd}*u(floor((v(code)+0.25)/16) - 10.5)
bt11  t11_s  0 v = {vdd}*u(floor((v(code)+0.25)/16) - 11.5)
bt12  t12_s  0 v = {vdd}*u(floor((v(code)+0.25)/16) - 12.5)
bt13  t13_s  0 v = {vdd}*u(floor((v(code)+0.25)/16) - 13.5)
bt14  t14_s  0 v = {vdd}*u(floor((v(code)+0.25)/16) - 14.5)
bb0   b0_s   0 v = {vdd}*u(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2) - 0.5)
bb1   b1_s   0 v = {vdd}*u(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4) - 0.5)
bb2   b2_s   0 v = {vdd}*u(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8) - 0.5)
bb3   b3_s   0 v = {vdd}*u(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16) - 0.5)

rt0   t0_s   t0    1k
rt1   t1_s   t1    1k
rt2   t2_s   t2    1k
rt3   t3_s   t3    1k
rt4   t4_s   t4    1k
rt5   t5_s   t5    1k
rt6   t6_s   t6    1k
rt7   t7_s   t7    1k
rt8   t8_s   t8    1k
rt9   t9_s   t9    1k
rt10  t10_s  t10   1k
rt11  t11_s  t11   1k
rt12  t12_s  t12   1k
rt13  t13_s  t13   1k
rt14  t14_s  t14   1k
rb0   b0_s   b0    1k
rb1   b1_s   b1    1k
rb2   b2_s   b2    1k
rb3   b3_s   b3    1k

* ---------------------------------------------------------------------------
* Bias and DAC
* ---------------------------------------------------------------------------
xbias  irefp rng1 rng0 ib_ota ib_int1a ib_int1b ib_int2 ib_dac ib_fb vdd 0 bias_gen
xdbias ib_dac rng1 rng0 vbp vbc vdd 0 dac_bias
xarray vbp vbc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 vdd dac_array
xsteer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 half vg dumpn vdd 0 dac_steer

* ---------------------------------------------------------------------------
* Amplifier bias inputs
* ---------------------------------------------------------------------------
* Diodes of the kind that the amplifiers present on their bias pins: the
* bias OTA takes ib_ota into a PMOS diode, the integrators take theirs into
* NMOS diodes, and the feedback DAC takes ib_fb into a PMOS diode.
xlota  ib_ota   ib_ota   vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1a   ib_int1a ib_int1a 0   0   sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1b   ib_int1b ib_int1b 0   0   sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2    ib_int2  ib_int2  0   0   sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlfb   ib_fb    ib_fb    vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Initial guess
* ---------------------------------------------------------------------------
* Typical values on the 500 nA range, as offsets from VDD where the node
* follows it. A point that falls back to a fresh operating point starts from
* these. Without them, 2 of the 20 mismatch samples at typ fell back to a
* transient operating point.
.nodeset v(vbp)={vdd-0.33}       v(ib_dac)={vdd-0.33}    v(xdbias.nr)={vdd-0.22}
.nodeset v(vbc)={vdd-0.5}        v(xdbias.nd)={vdd-0.28} v(xdbias.nc)=0.15
.nodeset v(xbias.vcp)={vdd-0.52} v(xbias.pb)={vdd-0.44}  v(xbias.n2b)=0.42   v(xbias.n1b)=0.2
.nodeset v(irefp)=0.5            v(xbias.n1)=0.235

.control
set num_threads=1
* More Newton iterations before a point falls back to a fresh operating
* point. With the drawn array, the nominal run at typ fell back to a
* transient operating point at the default limits.
option itl1=500 itl2=300
save v(vdd) i(vmout) i(vmdump) i(vmiref)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Point results, made before the first analysis so that they live in const
* ---------------------------------------------------------------------------
let supply = 0
let iref_meas = 0
let fs_5u = 0

op
let supply = v(vdd)
set high = "$&supply"
let iref_meas = i(vmiref)

* ---------------------------------------------------------------------------
* 500 nA range, all 256 codes, half cell off
* ---------------------------------------------------------------------------
alter vrng0 dc = $high
dc vcode 0 255 1
wrdata dac_codes.txt i(vmout) i(vmdump)

* ---------------------------------------------------------------------------
* 5 uA range, code 255 with the half cell on
* ---------------------------------------------------------------------------
alter vcode dc = 255
alter vrng1 dc = $high
alter vrng0 dc = 0
alter vh dc = $high
op
let fs_5u = i(vmout)
print iref_meas fs_5u > dac_points.txt
.endc

.end
