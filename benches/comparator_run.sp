comparator over 2000 decisions of a 3 mV sine
* ---------------------------------------------------------------------------
* comparator_run.sp    2000 decisions of a slow sine around VREF
* ---------------------------------------------------------------------------

.include ../cells/comparator.spice

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------
* The sine's frequency is incommensurate with the clock, so the decisions
* sample it at ever new phases.

vdd    vdd    0      {vdd}
vrefs  vrefs  0      {vref}
rref   vrefs  inp    100
cref   inp    0      20p
vsine  insrc  vrefs  sin(0 3m 1.234k)
rin    insrc  inn    10k
cin    inn    0      50f

* Clock, 100 kHz, 2 ns edges through the pin's 1 kOhm and pad load
vclk   clks   0      pulse(0 {vdd} 5u 2n 2n 4.998u 10u)
rclk   clks   clkp   1k
cclkp  clkp   0      0.5p

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------

xdut   inp    inn    clkp  out  vdd  0 comparator
cwire  out    0      20f
xlp    outb   out    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xln    outb   out    0     0    sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
save v(clkp) v(out) v(inn) v(insrc) v(inp)

* The data are written even when the transient stops, so that the decisions
* completed are counted.
tran 50n 20.005m

let clk = v(clkp)
let cmp_out = v(out)
let inn = v(inn)
let src = v(insrc)
let ref = v(inp)
set wr_singlescale
set wr_vecnames
wrdata comparator_run.dat clk cmp_out inn src ref
.endc
.end
