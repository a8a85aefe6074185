* clinic-ohm channel: search at 1 MOhm, two conversions around a 1 % fall
* ---------------------------------------------------------------------------
* channel.sp    whole-channel transient bench
* ---------------------------------------------------------------------------

.include ../cells/clinic_ohm.spice

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param rsensor   = 1e6
.param range_sel = 1
.param fall      = 0.01
.param period    = 10u
.param tfall     = 3092u
.param tstop     = 5685u
.csparam tstop = {tstop}
.param rng1 = {range_sel > 1.5 ? vdd : 0}
.param rng0 = {abs(range_sel - 1) < 0.5 ? vdd : 0}

* Gain trim code g, -64 to 63, on seven static pins in two's complement
.param gain      = 0
.param gain_word = {gain < 0 ? gain + 128 : gain}
.param gain6 = {(floor(gain_word / 64) - 2 * floor(gain_word / 128)) * vdd}
.param gain5 = {(floor(gain_word / 32) - 2 * floor(gain_word / 64)) * vdd}
.param gain4 = {(floor(gain_word / 16) - 2 * floor(gain_word / 32)) * vdd}
.param gain3 = {(floor(gain_word / 8) - 2 * floor(gain_word / 16)) * vdd}
.param gain2 = {(floor(gain_word / 4) - 2 * floor(gain_word / 8)) * vdd}
.param gain1 = {(floor(gain_word / 2) - 2 * floor(gain_word / 4)) * vdd}
.param gain0 = {(gain_word - 2 * floor(gain_word / 2)) * vdd}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdd      vdd     0        {vdd}
* Each reference is decoupled at the pin, as a reference buffer's output is.
vrefsrc  vref_s  0        {vref}
rref     vref_s  vrefp    100
crefp    vrefp   0        20p
vdumpsrc vdump_s 0        {vref}
rdump    vdump_s vdumpp   100
cdumpp   vdumpp  0        20p
iiref    0       irefp    {iref}
riref    irefp   0        100G
cirefp   irefp   0        1p

* ---------------------------------------------------------------------------
* Digital inputs, 1 kOhm and 2 ns edges
* ---------------------------------------------------------------------------
vclk     clk_s   0  pulse(0 {vdd} 5u 2n 2n 4.998u {period})
rclk     clk_s   clkp 1k
vrst     rst_s   0  pwl(0 0 12u 0 12.002u {vdd})
rrst     rst_s   rstp 1k
vsearch  srch_s  0  0
rsearch  srch_s  srchp 1k
vrng1    rng1_s  0  {rng1}
rrng1    rng1_s  rng1p 1k
vrng0    rng0_s  0  {rng0}
rrng0    rng0_s  rng0p 1k

* Pad and routing load of each input pin
cclkp    clkp    0  0.5p
crstp    rstp    0  0.5p
csrchp   srchp   0  0.5p
crng1p   rng1p   0  0.5p
crng0p   rng0p   0  0.5p

* Static trim pins, driven directly
vgain6   gain6p  0  {gain6}
vgain5   gain5p  0  {gain5}
vgain4   gain4p  0  {gain4}
vgain3   gain3p  0  {gain3}
vgain2   gain2p  0  {gain2}
vgain1   gain1p  0  {gain1}
vgain0   gain0p  0  {gain0}

* ---------------------------------------------------------------------------
* Sensor
* ---------------------------------------------------------------------------
* A resistor that falls by fall over 1 us at tfall, with 5 pF at each end.
vsens    snsp    sensa 0
bsens    sensa   snsn  i = v(sensa, snsn) / ({rsensor} * (1 - {fall} * v(kfall)))
vkfall   kfall   0     pwl(0 0 {tfall} 0 {tfall + 1u} 1)
csnsp    snsp    0     5p
csnsn    snsn    0     5p

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
xdut vdd 0 vrefp vdumpp irefp snsp snsn clkp rstp srchp rng1p rng0p
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 valid over
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ gain6p gain5p gain4p gain3p gain2p gain1p gain0p clinic_ohm

.control
set num_threads=1
save v(clkp) v(valid) v(xdut.v1) v(xdut.v2) v(snsp) v(vrefp) v(xdut.comp) v(xdut.fb_up_a) v(xdut.fb_en_a)
+ i(vdd) i(vrefsrc) i(vdumpsrc) v(irefp) i(vsens) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
tran 1u $&tstop
let clk = v(clkp)
let v1 = v(xdut.v1)
let v2 = v(xdut.v2)
let vg = v(snsp)
let vrefp = v(vrefp)
let comp = v(xdut.comp)
let fbup = v(xdut.fb_up_a)
let fben = v(xdut.fb_en_a)
let ivdd = i(vdd)
let ivref = i(vrefsrc)
let ivdump = i(vdumpsrc)
let viref = v(irefp)
let isens = i(vsens)
set wr_singlescale
set wr_vecnames
wrdata channel.dat clk valid v1 v2 vg vrefp comp fbup fben ivdd ivref ivdump viref isens code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12
.endc
.end
