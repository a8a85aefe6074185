bias amplifier tracking of VG steps
* ---------------------------------------------------------------------------
* track.sp    bias amplifier following +/-4 mV steps of VG
* ---------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 100
vstep vgs   0 pwl(0 {vref} 20u {vref} 20.02u {vref+4m} 40u {vref+4m} 40.02u {vref})

* ---------------------------------------------------------------------------
* One sensor
* ---------------------------------------------------------------------------
* VG is the first integrator's virtual ground, modelled as the stepped source
* through 1 kOhm with 6 pF. Each copy has its own supply ammeter.

.subckt bias_track vref vgs vdd rsensor=1meg
vamp  vdd  vdda 0
xdiv  vref tap  0 vdiv
rvg   vgs  vg   1k
cvg   vg   0    6p
iib   ib   0    100n
rib   ib   0    1g
xota  vg   vref tap out ib vdda 0 bias_ota
rsns  out  vg   {rsensor}
csns  out  0    5p
.ends bias_track

x100k vref vgs vdd bias_track rsensor=100k
x1m   vref vgs vdd bias_track rsensor=1meg
x10m  vref vgs vdd bias_track rsensor=10meg

.control
set num_threads=1
save v(vref)
save v(x100k.vg) v(x100k.out) v(x100k.tap) i(v.x100k.vamp)
save v(x1m.vg)   v(x1m.out)   v(x1m.tap)   i(v.x1m.vamp)
save v(x10m.vg)  v(x10m.out)  v(x10m.tap)  i(v.x10m.vamp)
tran 5n 60u 0 5n

* ---------------------------------------------------------------------------
* Figures per sensor
* ---------------------------------------------------------------------------
* The band is 1 % of the 4 mV step.

let trk_up   = 20u
let trk_down = 40u
let trk_tol  = 40u

let trk_vg  = v(x100k.vg)
let trk_out = v(x100k.out)
let trk_ref = v(vref) - v(x100k.tap)
let trk_idd = i(v.x100k.vamp)
source benches/lib/track.inc

let trk_vg  = v(x1m.vg)
let trk_out = v(x1m.out)
let trk_ref = v(vref) - v(x1m.tap)
let trk_idd = i(v.x1m.vamp)
source benches/lib/track.inc

let trk_vg  = v(x10m.vg)
let trk_out = v(x10m.out)
let trk_ref = v(vref) - v(x10m.tap)
let trk_idd = i(v.x10m.vamp)
source benches/lib/track.inc
.endc
.end
