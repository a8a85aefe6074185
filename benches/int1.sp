int1 loop gain with the capacitor bank, int2 and the sensor on every range
* ---------------------------------------------------------------------------
* int1.sp    first integrator loop gain, three ranges
* ---------------------------------------------------------------------------

vdd  vdd   0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 100
vsn  sns   0 {vref/3}
vlo  lo    0 0
vhi  hi    0 {vdd}
vinj inj   0 dc 0 ac 1

* ---------------------------------------------------------------------------
* One range, loop broken at the inverting input
* ---------------------------------------------------------------------------
* lbrk closes the loop for the operating point, ldc and ldc2 give the two
* integrators their DC feedback. All three are open for AC. idac stands in
* for the baseline DAC at the balancing code. The sinking outputs of bias_gen
* that this bench does not use are held at 0.8 V.

.subckt int1_loop vref sns inj rng1 rng0 lo vdd rsensor=1meg
rsns  vg    sns   {rsensor}
idac  0     vg    {(vref - vref/3)/rsensor}
rdac  vg    0     1g
cvg   vg    0     5p
cdac  vg    0     0.5p

xbank vg    v1    vref  lo    rng1 rng0 vdd 0 cap_bank
xota  vref  inn   v1    lo    ib1  ib2  vdd 0 int1_ota
lbrk  vg    inn   1e18
ldc   v1    vg    1e18
cinj  inj   inn   1

* bias from IREF
iref  vdd   iref  {iref}
riref vdd   iref  1g
xbias iref  rng1  rng0 sink ib1 ib2 ib3 sink sink vdd 0 bias_gen
vsink sink  0     0.8

* int2 as the load
xnet  v1    vg2   v2    lo   vdd 0 int2_net
xota2 vref  vg2   v2    ib3  vdd 0 int2_ota
ldc2  v2    vg2   1e18
cv2   v2    0     50f
.ends int1_loop

xr0 vref sns inj lo lo lo vdd int1_loop rsensor=10meg
xr1 vref sns inj lo hi lo vdd int1_loop rsensor=1meg
xr2 vref sns inj hi lo lo vdd int1_loop rsensor=100k

.control
set num_threads=1
op
let offset_r0 = (v(xr0.vg) - v(vref))*1e3
let offset_r1 = (v(xr1.vg) - v(vref))*1e3
let offset_r2 = (v(xr2.vg) - v(vref))*1e3
echo offset_mv = $&offset_r0
echo offset_mv = $&offset_r1
echo offset_mv = $&offset_r2

ac dec 20 1m 1g

let loop_inj = v(xr0.inn)
let loop_ret = v(xr0.vg)
let loop_out = v(xr0.v1)
source benches/lib/loop.inc

let loop_inj = v(xr1.inn)
let loop_ret = v(xr1.vg)
let loop_out = v(xr1.v1)
source benches/lib/loop.inc

let loop_inj = v(xr2.inn)
let loop_ret = v(xr2.vg)
let loop_out = v(xr2.v1)
source benches/lib/loop.inc
.endc
.end
