two-pole loop with a resonant peak, smaller margin at the upper crossing
.param a0=1000 f1=1k f2=10meg fn=5meg qz=0.333333 qp=2
vinj inj 0 dc 0 ac 1
e1   a1  0  inj 0 {-a0}
r1   a1  a2 1k
c1   a2  0  {1/(6.283185307179586*1k*f1)}
e2   b1  0  a2  0 1
r2   b1  b2 1k
c2   b2  0  {1/(6.283185307179586*1k*f2)}
* y = b2 divided by a notch whose zeros are the poles of the peak
e3   y   0  b2  pn 1e9
rp1  y   pn {sqrt(lp/1n)/qz - sqrt(lp/1n)/qp}
rps  pn  pl {sqrt(lp/1n)/qp}
lpk  pl  pc {lp}
cpk  pc  0  1n
.param lp={1/((6.283185307179586*fn)^2*1n)}
.control
set num_threads=1
ac dec 200 1m 1g
let loop_inj = v(inj)
let loop_ret = v(y)
let loop_out = v(a2)
source benches/lib/loop.inc
.endc
.end
