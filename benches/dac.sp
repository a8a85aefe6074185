* clinic-ohm dac: baseline DAC codes and feedback currents from IREF
* ---------------------------------------------------------------------------
* dac.sp    baseline DAC linearity and feedback currents
* ---------------------------------------------------------------------------
* A DC sweep of the code source steps the 500 nA range through all 256
* codes, and the output and dump currents go to dac_codes.txt. Operating
* points then add code 255 with the half cell on the 5 uA range and the
* feedback DAC's up and down currents on each range, with its output at VREF
* and 100 mV either side, to dac_points.txt.
* scripts/dnl.py turns both files into the figures.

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
* the sweep fell back to gmin stepping. vfbset moves the feedback output
* 100 mV either side of VREF for the compliance points.
vmout    vg       vrefp    0
vmdump   dumpn    vdumpp   0
vmfb     fbout    fbset    0
vfbset   fbset    vrefp    0

* ---------------------------------------------------------------------------
* Static controls, 1 kOhm each
* ---------------------------------------------------------------------------
vrng1 rng1_s 0 0
rrng1 rng1_s rng1 1k
vrng0 rng0_s 0 0
rrng0 rng0_s rng0 1k
vup   up_s   0 0
rup   up_s   up   1k
ven   en_s   0 0
ren   en_s   en   1k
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
* Bias and both DACs
* ---------------------------------------------------------------------------
xbias  irefp rng1 rng0 ib_ota ib_int1a ib_int1b ib_int2 ib_dac ib_fb vdd 0 bias_gen
xdbias ib_dac rng1 rng0 vbp vbc vdd 0 dac_bias
xarray vbp vbc d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 vdd dac_array
xsteer d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 half vg dumpn vdd 0 dac_steer
xfb    fbout dumpn up en ib_fb vdd 0 fb_dac

* ---------------------------------------------------------------------------
* Amplifier bias inputs
* ---------------------------------------------------------------------------
* Diodes of the kind that the amplifiers present on their bias pins: the
* bias OTA takes ib_ota into a PMOS diode, the integrators take theirs into
* NMOS diodes.
xlota  ib_ota   ib_ota   vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1a   ib_int1a ib_int1a 0   0   sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1b   ib_int1b ib_int1b 0   0   sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2    ib_int2  ib_int2  0   0   sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Initial guess
* ---------------------------------------------------------------------------
* Typical values on the 500 nA range, as offsets from VDD where the node
* follows it. A point that falls back to a fresh operating point starts from
* these. Without them, 2 of the 20 mismatch samples at typ fell back to a
* transient operating point.
.nodeset v(vbp)={vdd-0.33}       v(ib_dac)={vdd-0.33}    v(xdbias.nr)={vdd-0.22}
.nodeset v(vbc)={vdd-0.5}        v(xdbias.nd)={vdd-0.28} v(xdbias.nc)=0.15
.nodeset v(ib_fb)={vdd-0.37}     v(xfb.vcp)={vdd-0.43}   v(xfb.vcn)=0.32     v(xfb.a)=0.36
.nodeset v(xbias.vcp)={vdd-0.52} v(xbias.pb)={vdd-0.44}  v(xbias.n2b)=0.42   v(xbias.n1b)=0.2
.nodeset v(irefp)=0.5            v(xbias.n1)=0.235

.control
set num_threads=1
* More Newton iterations before a point falls back to a fresh operating
* point. With the drawn array, the nominal run at typ fell back to a
* transient operating point at the default limits.
option itl1=500 itl2=300
save v(vdd) i(vmout) i(vmdump) i(vmfb) i(vmiref)
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Point results, made before the first analysis so that they live in const
* ---------------------------------------------------------------------------
let supply = 0
let iref_meas = 0
let fs_5u = 0
let fb_up_r0 = 0
let fb_up_r1 = 0
let fb_up_r2 = 0
let fb_down_r0 = 0
let fb_down_r1 = 0
let fb_down_r2 = 0
foreach r 0 1 2
  let fb_up_lo_r$r = 0
  let fb_up_hi_r$r = 0
  let fb_down_lo_r$r = 0
  let fb_down_hi_r$r = 0
end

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
alter vh dc = 0
alter vcode dc = 0

* ---------------------------------------------------------------------------
* Feedback DAC, up and down on each range, out at VREF and 100 mV off
* ---------------------------------------------------------------------------
alter ven dc = $high
foreach r 0 1 2
  if $r = 0
    alter vrng1 dc = 0
    alter vrng0 dc = 0
  end
  if $r = 1
    alter vrng1 dc = 0
    alter vrng0 dc = $high
  end
  if $r = 2
    alter vrng1 dc = $high
    alter vrng0 dc = 0
  end
  alter vup dc = $high
  op
  let fb_up_r$r = i(vmfb)
  alter vfbset dc = -0.1
  op
  let fb_up_lo_r$r = i(vmfb)
  alter vfbset dc = 0.1
  op
  let fb_up_hi_r$r = i(vmfb)
  alter vup dc = 0
  op
  let fb_down_hi_r$r = -i(vmfb)
  alter vfbset dc = -0.1
  op
  let fb_down_lo_r$r = -i(vmfb)
  alter vfbset dc = 0
  op
  let fb_down_r$r = -i(vmfb)
end

print iref_meas fs_5u > dac_points.txt
print fb_up_r0 fb_down_r0 fb_up_r1 fb_down_r1 fb_up_r2 fb_down_r2 >> dac_points.txt
print fb_up_lo_r0 fb_up_hi_r0 fb_down_lo_r0 fb_down_hi_r0 >> dac_points.txt
print fb_up_lo_r1 fb_up_hi_r1 fb_down_lo_r1 fb_down_hi_r1 >> dac_points.txt
print fb_up_lo_r2 fb_up_hi_r2 fb_down_lo_r2 fb_down_hi_r2 >> dac_points.txt
.endc

.end
