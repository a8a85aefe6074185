* clinic-ohm mismatch: random errors of the step and of the search residual
* ---------------------------------------------------------------------------
* mismatch.sp    block errors that set the step and the residual
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param rsensor   = 1e6
.param range_sel = 1
.param period    = 10u
.param rng1 = {range_sel > 1.5 ? vdd : 0}
.param rng0 = {abs(range_sel - 1) < 0.5 ? vdd : 0}
.csparam period = {period}

* ---------------------------------------------------------------------------
* Supplies, references and controls
* ---------------------------------------------------------------------------
vdd      vdd     0        {vdd}
vrefsrc  vrefp   0        {vref}
iiref    0       irefp    {iref}
vmiref   irefp   iref_in  0
vrng1    rng1    0        {rng1}
vrng0    rng0    0        {rng0}
vlo      lo      0        0
vhi      hi      0        {vdd}

* ---------------------------------------------------------------------------
* Bias and sensor voltage
* ---------------------------------------------------------------------------
* VG is held at VREF, as int1 holds it. The sensor voltage is v(vg) - v(sn).
xbias    iref_in rng1 rng0 ib_ota ib_int1a ib_int1b ib_int2 ib_dac ib_fb vdd 0 bias_gen
xdiv     vrefp   tap  0    vdiv
xbota    vg      vrefp tap sn ib_ota vdd 0 bias_ota
vmvg     vg      vrefp    0
rsens    vg      sn       {rsensor}
csn      sn      0        5p

* DAC at full scale, every cell and the half cell into VREF
xdbias   ib_dac  rng1 rng0 vbp vbc vdd 0 dac_bias
xarray   vbp vbc dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs dfs vdd dac_array
vmdac    dfs     vrefp    0

* ---------------------------------------------------------------------------
* Feedback current
* ---------------------------------------------------------------------------
* Up and down in two operating points, with the output held at VREF.
vup      up      0        {vdd}
xfb      fbo     vrefp    up   hi   ib_fb vdd 0 fb_dac
vmfb     fbo     vrefp    0

* ---------------------------------------------------------------------------
* Trial path
* ---------------------------------------------------------------------------
* Both integrators in reset for one period, then released with the feedback
* off. V2 is read 4.5 periods after the release, where the comparator
* decides. The trial current is zero, then one LSB into VG. The sensor and
* the DAC are left out: the bias amplifier holds the sensor's voltage as VG
* moves, so their currents cancel whatever int1's offset.
.param lsb = {iref * 5 * pwr(10, range_sel - 1) / 256}
vtrial   trial   0        0
btrial   0       tvg      i = v(trial) * {lsb}
ctvg     tvg     0        5.4p
vtrst    trst    0        pwl(0 {vdd} {period} {vdd} {period + 2n} 0)
xtbank   tvg     tv1      vrefp trst rng1 rng0 vdd 0 cap_bank
xtint1   vrefp   tvg      tv1   trst ib_int1a ib_int1b vdd 0 int1_ota
xtnet    tv1     tvg2     tv2   trst vdd 0 int2_net
xtint2   vrefp   tvg2     tv2   ib_int2 vdd 0 int2_ota
ctv2     tv2     0        50f

* ---------------------------------------------------------------------------
* Comparator threshold
* ---------------------------------------------------------------------------
* The input steps by 1 mV a decision over +/-24 mV, up and then down. The
* clock starts after the trial path's runs, which it would slow down.
.param cperiod = 1u
.param cstart  = 60u
.param csteps  = 48
vcclk    cclk_s  0        pulse(0 {vdd} {cstart + cperiod/2} 2n 2n {cperiod/2 - 2n} {cperiod})
rcclk    cclk_s  cclk     1k
ccclk    cclk    0        0.5p
bcin     cin_s   0        v = {vref} - 24m + 1m * max(0, min(floor((time - {cstart}) / {cperiod}), 2 * {csteps} - floor((time - {cstart}) / {cperiod})))
rcin     cin_s   cin      10k
ccin     cin     0        50f
xcmp     vrefp   cin      cclk  cout vdd 0 comparator
ccout    cout    0        20f

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating points
* ---------------------------------------------------------------------------
* Results are made before the first analysis, so that they live in const.
let vsens = 0
let ifb_up = 0
let ifb_down = 0
let iref_meas = 0
let idac_fs = 0
let v2_zero = 0
let v2_one = 0
op
let vsens = v(vg) - v(sn)
let ifb_up = i(vmfb)
let iref_meas = i(vmiref)
let idac_fs = i(vmdac)
alter vup dc = 0
op
let ifb_down = i(vmfb)
echo "vsens_v = $&vsens"
echo "ifb_up_a = $&ifb_up"
echo "ifb_down_a = $&ifb_down"
echo "iref_a = $&iref_meas"
echo "idac_fs_a = $&idac_fs"

* ---------------------------------------------------------------------------
* Trial path, zero and one LSB
* ---------------------------------------------------------------------------
save v(tv2) v(vrefp) v(cclk) v(cout) v(cin)
tran 20n 56u
meas tran v2_zero_m find v(tv2) at=55u
let v2_zero = v2_zero_m - v(vrefp)[0]
echo "v2_zero_v = $&v2_zero"
alter vtrial dc = 1
tran 20n 56u
meas tran v2_one_m find v(tv2) at=55u
let v2_one = v2_one_m - v(vrefp)[0]
echo "v2_one_v = $&v2_one"

* ---------------------------------------------------------------------------
* Comparator ramp
* ---------------------------------------------------------------------------
tran 50n 160u
set wr_singlescale
set wr_vecnames
let clk = v(cclk)
let out = v(cout)
let inn = v(cin) - v(vrefp)
wrdata mismatch_cmp.dat clk out inn
.endc
.end
