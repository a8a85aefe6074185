comparator decisions at +/-1 mV and +/-0.5 mV, threshold and kickback
* ---------------------------------------------------------------------------
* comparator.sp    small-input decisions, threshold and kickback
* ---------------------------------------------------------------------------

.include ../cells/comparator.spice
.csparam supply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* The comparator has a supply of its own, so that its current is measured
* without the load inverter's.

vdd    vdd    0      {vdd}
vddc   vddc   0      {vdd}
vrefs  vrefs  0      {vref}
rref   vrefs  inp    100
cref   inp    0      20p

* Input against the reference, in steps at 2.5 us after each falling edge.
* Each small input follows a 20 mV input of the opposite sign. A slow ramp
* over +/-1.2 mV, up and then down, follows the set.
vstep  insrc  vrefs  pwl(
+ 0 20m
+ 12.49u 20m 12.5u -20m
+ 22.49u -20m 22.5u 1m
+ 32.49u 1m 32.5u 20m
+ 42.49u 20m 42.5u -1m
+ 52.49u -1m 52.5u -20m
+ 62.49u -20m 62.5u 0.5m
+ 72.49u 0.5m 72.5u 20m
+ 82.49u 20m 82.5u -0.5m
+ 92.49u -0.5m 92.5u 20m
+ 102.49u 20m 102.5u -1m
+ 112.49u -1m 112.5u -20m
+ 122.49u -20m 122.5u 1m
+ 132.49u 1m 132.5u 20m
+ 142.49u 20m 142.5u -0.5m
+ 152.49u -0.5m 152.5u -20m
+ 162.49u -20m 162.5u 0.5m
+ 172.49u 0.5m 172.5u -20m
+ 182.49u -20m 182.5u 1m
+ 192.49u 1m 192.5u 20m
+ 202.49u 20m 202.5u -1m
+ 212.49u -1m 212.5u -20m
+ 222.49u -20m 222.5u 0.5m
+ 232.49u 0.5m 232.5u 20m
+ 242.49u 20m 242.5u -0.5m
+ 252.49u -0.5m 252.5u 20m
+ 262.49u 20m 262.5u -1m
+ 272.49u -1m 272.5u -20m
+ 282.49u -20m 282.5u 1m
+ 292.49u 1m 292.5u 20m
+ 302.49u 20m 302.5u -0.5m
+ 312.49u -0.5m 312.5u -20m
+ 322.49u -20m 322.5u 0.5m
+ 332.49u 0.5m 332.5u -1.2m
+ 812.5u 1.2m
+ 1292.5u -1.2m)
rin    insrc  inn    10k
cin    inn    0      50f

* Clock, 100 kHz, 2 ns edges through the pin's 1 kOhm and pad load
vclk   clks   0      pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclk   clks   clkp   1k
cclkp  clkp   0      0.5p

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------

xdut   inp    inn    clkp  out  vddc 0 comparator
cwire  out    0      20f
xlp    outb   out    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln    outb   out    0     0    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
save v(clkp) v(out) v(inn) v(insrc) v(inp) i(vddc)
tran 20n 1305u

* ---------------------------------------------------------------------------
* Supply current
* ---------------------------------------------------------------------------
* Power over 32 whole periods. Idle current is taken well inside each
* clock phase, away from the input steps.

meas tran cmp_iavg  avg i(vddc) from=5u   to=325u
meas tran cmp_ihigh avg i(vddc) from=7u   to=9.9u
meas tran cmp_ilow  avg i(vddc) from=10.5u to=12.4u
let power_uw     = -cmp_iavg * supply * 1e6
let idle_high_na = -cmp_ihigh * 1e9
let idle_low_na  = -cmp_ilow * 1e9
print power_uw idle_high_na idle_low_na

* ---------------------------------------------------------------------------
* Waveforms for the decisions
* ---------------------------------------------------------------------------

let clk = v(clkp)
let cmp_out = v(out)
let inn = v(inn)
let src = v(insrc)
let ref = v(inp)
set wr_singlescale
set wr_vecnames
wrdata comparator.dat clk cmp_out inn src ref
.endc
.end
