two-pole loop that never reaches unity gain
.param a0=0.5 f1=1k f2=1meg
vinj inj 0 dc 0 ac 1
e1   a1  0  inj 0 {-a0}
r1   a1  a2 1k
c1   a2  0  {1/(6.283185307179586*1k*f1)}
e2   b1  0  a2  0 1
r2   b1  b2 1k
c2   b2  0  {1/(6.283185307179586*1k*f2)}
.control
set num_threads=1
ac dec 20 1m 1g
let loop_inj = v(inj)
let loop_ret = v(b2)
let loop_out = v(a2)
source benches/lib/loop.inc
.endc
.end
