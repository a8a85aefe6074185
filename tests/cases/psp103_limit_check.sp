psp103_limit_check: sg13_lv devices, DC sweeps and admittances at tt
* ---------------------------------------------------------------------------
* psp103_limit_check.sp    deck of the limited PSP 103 check (make psp-check)
* ---------------------------------------------------------------------------
* Run twice by models/psp103_limit/check.py, once on the kit's psp103.osdi and
* once on build/psp103_limited/psp103.osdi; every figure is then compared.
* {PDK_ROOT} and {RAW} are set by the script. wscale scales every W: the
* script's negative case sets it to 1.001 and must see a difference.
*
* NMOS and PMOS are alone, every terminal on a source. The sweeps take VGS
* over the whole supply, VDS from reverse (-0.6 V, source and drain
* interchanged) to 1.2 V, and the bulk from reverse to 0.4 V forward bias of
* the bulk-source branch and both junctions. The admittances are taken at a
* saturated operating point, with the small signal on the gate and then on
* the drain. The first operating point, both devices fully on from the
* zero initial guess, gives the Newton iteration count: the limited build
* needs more (fetlim holds the first VGS step to 0.9 V), which shows that it
* is the build loaded and that it limits.

.lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param wscale=1
* Tight Newton tolerances, so that a figure does not depend on the path to
* it: with the default abstol of 1 pA a subthreshold drain current of 8 pA
* ends 11 % apart depending on the preceding analysis.
.options reltol=1e-6 vntol=1e-12 abstol=1e-15
.temp 27

vdn  dn  0 0.6
vgn  gn  0 0.6
vbn  bn  0 0
xn   dn  gn 0 bn sg13_lv_nmos w={1u*wscale} l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

vdp  dp  0 -0.6
vgp  gp  0 -0.6
vbp  bp  0 0
xp   dp  gp 0 bp sg13_lv_pmos w={2u*wscale} l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
set filetype=ascii

* Newton iterations at VGS = VDS = 1.2 V
alter vgn dc=1.2
alter vdn dc=1.2
alter vgp dc=-1.2
alter vdp dc=-1.2
op
rusage totiter

* ID over VGS at VDS = 0.05, 0.6 and 1.2 V
dc vgn 0 1.2 0.02 vdn 0.05 1.2 0.575
write {RAW}/n_vgs.raw i(vdn) i(vgn) i(vbn)
dc vgp 0 -1.2 -0.02 vdp -0.05 -1.2 -0.575
write {RAW}/p_vgs.raw i(vdp) i(vgp) i(vbp)

* ID over VDS, reverse included, at VGS = 0.3, 0.6 and 1.2 V
alter vbn dc=0
dc vdn -0.6 1.2 0.02 vgn 0.3 1.2 0.3
write {RAW}/n_vds.raw i(vdn) i(vgn) i(vbn)
dc vdp 0.6 -1.2 -0.02 vgp -0.3 -1.2 -0.3
write {RAW}/p_vds.raw i(vdp) i(vgp) i(vbp)

* bulk from -0.6 V reverse to 0.4 V forward, drain at 0.6 and at 0 V
dc vbn -0.6 0.4 0.01 vdn 0 0.6 0.6
write {RAW}/n_vbs.raw i(vdn) i(vgn) i(vbn)
dc vbp 0.6 -0.4 -0.01 vdp 0 -0.6 -0.6
write {RAW}/p_vbs.raw i(vdp) i(vgp) i(vbp)

* admittances at VGS = VDS = 0.6 V, bulk at the source
alter vbn dc=0
alter vbp dc=0
alter vdn dc=0.6
alter vgn dc=0.6
alter vdp dc=-0.6
alter vgp dc=-0.6
alter vgn ac=1
alter vgp ac=1
ac dec 5 1k 100g
write {RAW}/ac_gate.raw i(vdn) i(vgn) i(vbn) i(vdp) i(vgp) i(vbp)
alter vgn ac=0
alter vgp ac=0
alter vdn ac=1
alter vdp ac=1
ac dec 5 1k 100g
write {RAW}/ac_drain.raw i(vdn) i(vgn) i(vbn) i(vdp) i(vgp) i(vbp)
echo "psp103_limit_check: done"
.endc
.end
