* clinic-ohm fb: feedback DAC currents from IREF
* ---------------------------------------------------------------------------
* fb.sp    feedback DAC accuracy and compliance
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdd      vdd      0        {vdd}
vrefsrc  vrefp    0        {vref}
iiref    0        iref_s   {iref}
vmiref   iref_s   irefp    0
riref    irefp    0        100G

* ---------------------------------------------------------------------------
* Output ammeter and dump
* ---------------------------------------------------------------------------
* vfbset moves the output 100 mV either side of VREF for the compliance
* points.
vmfb     fbout    fbset    0
vfbset   fbset    vrefp    0
vmdump   dumpn    vrefp    0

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

* ---------------------------------------------------------------------------
* Bias and feedback DAC
* ---------------------------------------------------------------------------
xbias  irefp rng1 rng0 ib_ota ib_int1a ib_int1b ib_int2 ib_dac ib_fb vdd 0 bias_gen
xdbias ib_dac rng1 rng0 vbp vbc vdd 0 dac_bias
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
* follows it.
.nodeset v(ib_fb)={vdd-0.37}     v(xfb.vcp)={vdd-0.43}   v(xfb.vcn)=0.32     v(xfb.a)=0.36
.nodeset v(ib_dac)={vdd-0.33}    v(xdbias.nr)={vdd-0.22} v(xdbias.nd)={vdd-0.28}
.nodeset v(xbias.vcp)={vdd-0.52} v(xbias.pb)={vdd-0.44}  v(xbias.n2b)=0.42   v(xbias.n1b)=0.2
.nodeset v(irefp)=0.5            v(xbias.n1)=0.235

.control
set num_threads=1
option itl1=500
save v(vdd) i(vmfb) i(vmiref)

* ---------------------------------------------------------------------------
* Point results, made before the first analysis so that they live in const
* ---------------------------------------------------------------------------
let supply = 0
let iref_meas = 0
foreach r 0 1 2
  let fb_up_r$r = 0
  let fb_down_r$r = 0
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
* Up and down on each range, out at VREF and 100 mV off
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

print iref_meas > fb_points.txt
print fb_up_r0 fb_down_r0 fb_up_r1 fb_down_r1 fb_up_r2 fb_down_r2 >> fb_points.txt
print fb_up_lo_r0 fb_up_hi_r0 fb_down_lo_r0 fb_down_hi_r0 >> fb_points.txt
print fb_up_lo_r1 fb_up_hi_r1 fb_down_lo_r1 fb_down_hi_r1 >> fb_points.txt
print fb_up_lo_r2 fb_up_hi_r2 fb_down_lo_r2 fb_down_hi_r2 >> fb_points.txt
.endc

.end
