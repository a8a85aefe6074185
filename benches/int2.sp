int2 loop gain with its network and the comparator
* ---------------------------------------------------------------------------
* int2.sp    second integrator loop gain
* ---------------------------------------------------------------------------

vdd  vdd   0 {vdd}
vref vrefs 0 {vref}
rref vrefs vref 100
vrst rst   0 0
vclk clk   0 0
vinj inj   0 dc 0 ac 1

* bias from IREF, on the 500 nA range
* The sinking outputs of bias_gen that this bench does not use are held at 0.8 V.
iref  vdd   iref {iref}
riref vdd   iref 1g
vrng1 rng1  0    0
vrng0 rng0  0    {vdd}
xbias iref  rng1 rng0 sink ia ib1 ib sink sink vdd 0 bias_gen
vsink sink  0    0.8
via   ia    0    0.3
vib1  ib1   0    0.3

* ---------------------------------------------------------------------------
* Loop broken at the inverting input
* ---------------------------------------------------------------------------
* lbrk closes the loop for the operating point, ldc gives the integrator
* its DC feedback. Both are open for AC.

xnet vref  vg2 v2  rst vdd 0 int2_net
xota vref  inn v2  ib  vdd 0 int2_ota
lbrk vg2   inn 1e18
ldc  v2    vg2 1e18
cinj inj   inn 1

* comparator input and wiring
xcmp vref  v2  clk q   vdd 0 comparator
cwire v2   0   50f

.control
set num_threads=1
ac dec 20 1m 1g
let loop_inj = v(inn)
let loop_ret = v(vg2)
let loop_out = v(v2)
source benches/lib/loop.inc
.endc
.end
