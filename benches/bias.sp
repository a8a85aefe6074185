bias amplifier loop gain with the divider, the sensor and VG
* ---------------------------------------------------------------------------
* bias.sp    bias amplifier loop gain, three sensors
* ---------------------------------------------------------------------------

vdd  vdd   0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 100
vinj inj   0 dc 0 ac 1

* ---------------------------------------------------------------------------
* One sensor, three injections
* ---------------------------------------------------------------------------
* VG is modelled as VREF through 1 kOhm with 6 pF. A quiet input takes the DC
* of its node through 1 GOhm and is held at AC ground by 1 F, so the three
* copies share one operating point. Injection at tap gives the loop through
* pair B, injection at vg and vref gives the mirror's share, and the sensor's
* return to vg is read from vgq in the tap copy.

.subckt bias_loop vref inj vdd rsensor=1meg
vgs   vgs  0    {vref}

* tap injected
xdt   vref tapt 0 vdiv
rgt   vgs  vgqt 1k
cgt   vgqt 0    6p
rqt   vgqt vgxt 1g
cqt   vgxt 0    1
cit   inj  tapt 1
iibt  ibt  0    100n
xott  vgxt vref tapt outt ibt vdd 0 bias_ota
rst   outt vgqt {rsensor}
cst   outt 0    5p

* vg injected
xdg   vref tapg 0 vdiv
rgg   vgs  vgqg 1k
cgg   vgqg 0    6p
rqg   vgqg vgxg 1g
cig   inj  vgxg 1
iibg  ibg  0    100n
xotg  vgxg vref tapg outg ibg vdd 0 bias_ota
rsg   outg vgqg {rsensor}
csg   outg 0    5p

* vref injected
xdr   vref tapr 0 vdiv
rgr   vgs  vgqr 1k
cgr   vgqr 0    6p
rqr   vgqr vgxr 1g
cqr   vgxr 0    1
rqv   vref vrxr 1g
civ   inj  vrxr 1
iibr  ibr  0    100n
xotr  vgxr vrxr tapr outr ibr vdd 0 bias_ota
rsr   outr vgqr {rsensor}
csr   outr 0    5p
.ends bias_loop

x100k vref inj vdd bias_loop rsensor=100k
x1m   vref inj vdd bias_loop rsensor=1meg
x10m  vref inj vdd bias_loop rsensor=10meg

.control
set num_threads=1
save x100k.outt x100k.tapt x100k.vgqt x100k.outg x100k.vgxg x100k.outr x100k.vrxr
save x1m.outt   x1m.tapt   x1m.vgqt   x1m.outg   x1m.vgxg   x1m.outr   x1m.vrxr
save x10m.outt  x10m.tapt  x10m.vgqt  x10m.outg  x10m.vgxg  x10m.outr  x10m.vrxr
ac dec 20 1m 1g

let dda_ht   = v(x100k.outt)/v(x100k.tapt)
let dda_hg   = v(x100k.outg)/v(x100k.vgxg)
let dda_hr   = v(x100k.outr)/v(x100k.vrxr)
let dda_beta = v(x100k.vgqt)/v(x100k.outt)
source benches/lib/dda_loop.inc

let dda_ht   = v(x1m.outt)/v(x1m.tapt)
let dda_hg   = v(x1m.outg)/v(x1m.vgxg)
let dda_hr   = v(x1m.outr)/v(x1m.vrxr)
let dda_beta = v(x1m.vgqt)/v(x1m.outt)
source benches/lib/dda_loop.inc

let dda_ht   = v(x10m.outt)/v(x10m.tapt)
let dda_hg   = v(x10m.outg)/v(x10m.vgxg)
let dda_hr   = v(x10m.outr)/v(x10m.vrxr)
let dda_beta = v(x10m.vgqt)/v(x10m.outt)
source benches/lib/dda_loop.inc
.endc
.end
