two-pole loop with a notch, smaller margin at the lower crossing
.param a0=1000 f1=1k f2=10meg fn=200k qz=10 qp=1
vinj inj 0 dc 0 ac 1
e1   a1  0  inj 0 {-a0}
r1   a1  a2 1k
c1   a2  0  {1/(6.283185307179586*1k*f1)}
e2   b1  0  a2  0 1
r2   b1  b2 1k
c2   b2  0  {1/(6.283185307179586*1k*f2)}
e3   d1  0  b2  0 1
rp1  d1  pn {sqrt(lp/1n)/qp - sqrt(lp/1n)/qz}
rps  pn  pl {sqrt(lp/1n)/qz}
lpk  pl  pc {lp}
cpk  pc  0  1n
.param lp={1/((6.283185307179586*fn)^2*1n)}
.control
set num_threads=1
ac dec 200 1m 1g
let loop_inj = v(inj)
let loop_ret = v(pn)
let loop_out = v(a2)
source benches/lib/loop.inc
.endc
.end
