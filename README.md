# clinic-ohm

clinic-ohm is a readout IP for resistive metal-oxide gas sensors on IHP SG13G2. A bias amplifier holds the sensor's far terminal
0.4 V below the first integrator's virtual ground, an 8-bit current DAC set by a successive-approximation search cancels the sensor's baseline current at the
first integrator's virtual ground, and a second-order continuous-time incremental delta-sigma loop converts the
change to a 13-bit code over 256 clock periods. Three ranges (5 uA, 500 nA and 50 nA full scale) centre baselines
of 100 kOhm, 1 MOhm and 10 MOhm. The circuit uses sg13_lv devices, rppd resistors and cap_cmim capacitors, and runs
from 1.14 to 1.26 V between 0 and 70 C with a 100 kHz clock, a 100 nA reference current and a 0.6 V reference.

## 1 Block diagram

The analog cells are hand-written SPICE subcircuits in cells/, one file each. The sequencer is SystemVerilog in
rtl/ and is co-simulated in ngspice through d_cosim with Icarus.

```
 IREF -> [bias_gen] -> [dac_bias] -> [dac_array] -> [dac_steer] ---------+ I_dac
                                                                          |
 VREF -> [vdiv] 0.2 V -> [bias_ota] -> SNS_N --[sensor]-- SNS_P = VG -----+--- [fb_dac] +/-Ifb
                          ^ VG, VREF (holds VG - SNS_N = VREF - VREF/3)
                                                                          |
                                               +---- [cap_bank] C1 -------+
                                               |                          |
                                       V1 <- [int1_ota] (-) VG, (+) VREF   |
                                       |
                                       +-> [int2_net] R2, C2+Rz -> [int2_ota] -> V2 -> [comparator] -> comp
 CLK, RST_N, SEARCH, RANGE, comp -> [sequencer] -> DAC code, half cell, integrator reset, feedback
                                                -> CODE[12:0] VALID OVER DAC_CODE[7:0]
```

## 2 Operation

Two static pins select the range. The DAC full scale, the feedback current Ifb (one eighth of full scale), the
first integrator's capacitor C1 and its bias currents scale together, so that one feedback pulse moves V1 by
Ifb T / C1 = 0.104 V on every range. The ranges are given in the table below.

| RANGE[1:0] | Full scale | DAC LSB | Ifb | Baseline at 80 % | C1 | int1 current |
|---|---|---|---|---|---|---|
| 10 | 5 uA | 19.53 nA | 625 nA | 100 kOhm | 60 pF | 10 x |
| 01 | 500 nA | 1.953 nA | 62.5 nA | 1 MOhm | 6 pF | 1 x |
| 00 | 50 nA | 0.1953 nA | 6.25 nA | 10 MOhm | 0.6 pF | 1 x |
| 11 | reserved, behaves as 01 with int1 at its 5 uA current | | | | | |

The comparator evaluates V2 against VREF on every rising edge of CLK. The sequencer samples its decision on the
falling edge, where every sequencer output changes, so a decision drives the feedback DAC over the whole period that
starts half a period later.

A search follows reset, any change of RANGE, any conversion that ends with OVER, and any conversion that ends while
SEARCH is high. Each of the 8 search steps takes six periods: the trial code is applied with both integrators in
reset for one period, the integrators are released with the feedback DAC off, and the comparator decides 4.5 periods
later. A bit is kept when the sensor still draws more than the trial code gives. The half-LSB cell is off during the
trials and on from the end of the search through every conversion, so the search truncates and the half cell then
centres the residual within +/-0.5 LSB.

A conversion holds the integrators in reset for one period and then runs 256 periods, numbered 0 to 255. Period 0
has no feedback pulse. The decision taken in period k-1 gives y_k = +1 when the sensor draws more than the DAC gives,
and the feedback DAC then sources Ifb into VG over period k. The result is

    D = sum over k = 1..255 of (511 - 2k) y_k = 2 S2 - S1,     CODE = 4096 + D/16 (rounded, 0..8191)

with S1 the sum of y_k and S2 the sum of the running S1. CODE is 4096 at zero net input and moves by 4096 codes per
Ifb, so one DAC LSB is 128 codes and a 1 % fall of a 1 MOhm sensor adds 264.8 codes. VALID is high for one period
when CODE changes. OVER is asserted with VALID when the search ended at code 0 or 255, when the code clipped, or
when 32 decisions in a row had one sign.

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | input | 0.6 V reference for the integrators, the comparator and the divider |
| VDUMP | input | return of the DAC and feedback dumps, tied to VREF outside the IP |
| IREF | input | 100 nA sourced into the pin |
| SNS_P, SNS_N | analog | sensor terminals, SNS_P at the virtual ground VG = VREF |
| CLK, RST_N, SEARCH | input | 100 kHz clock, reset (active low), search request |
| RANGE1, RANGE0 | input | static range select |
| CODE[12:0], VALID, OVER, DAC_CODE[7:0] | output | conversion result, its strobe, the out-of-range flag, the search result |

## 3 Results

The figures below come from the schematic (every cell as transistors, with estimated wire loads). Each names the
bench and corner of `signoff sim signoff/clinic_ohm.toml BENCH --corner CORNER` that made it. The limits are the
specification's, held by signoff/clinic_ohm.limits.toml and the project's own rows in signoff/clinic_ohm.toml.

| Figure | Value | Limit | Run | View |
|---|---|---|---|---|
| int1 open-loop gain, ranges 0 / 1 / 2 | 76.2 / 76.2 / 78.6 dB | >= 55 dB | int1, typ | schematic |
| int1 loop phase margin, ranges 0 / 1 / 2 | 93.7 / 80.9 / 81.7 deg | >= 60 deg | int1, typ | schematic |
| int1 gain and margin, worst of slow_cold and fast_hot | 71.1 dB, 79.2 deg | as above | int1, slow_cold and fast_hot | schematic |
| int2 gain and phase margin | 67.6 dB, 68.5 deg | >= 55 dB, >= 60 deg | int2, typ | schematic |
| int2, worst of slow_cold and fast_hot | 62.7 dB, 65.5 deg | as above | int2, slow_cold and fast_hot | schematic |
| bias amplifier phase margin, 100 kOhm to 10 MOhm | 73.1 to 102.8 deg | >= 60 deg | bias, typ | schematic |
| bias amplifier, worst of slow_cold and fast_hot | 64.1 deg | >= 60 deg | bias, slow_cold and fast_hot | schematic |
| SNS_N tracking of VG (gain) | 0.9998 | 0.95 to 1.05 | track, typ | schematic |
| bias amplifier supply current | 0.717 uA | <= 0.8 uA | track, typ | schematic |
| sensor voltage error at 100 kOhm | -0.40 mV | +/-0.2 mV | track, typ | schematic, missed |
| sensor voltage settling after a 4 mV step of VG | 4.9 us | <= 0.5 us | track, typ | schematic, missed |
| DAC DNL, no mismatch | 0.004 LSB | <= 0.8 LSB | dac, typ | schematic |
| DAC DNL, worst of 20 mismatch samples | 0.714 LSB | <= 0.8 LSB (stretch 0.5) | dac, typ, 20 samples | schematic array |
| DAC full scale on the 5 uA range | -0.008 % | +/-1 % | dac, typ | schematic |
| Ifb against 0.625 IREF, ranges 0 / 1 / 2 | +0.77 / +0.32 / -0.74 % | none | dac, typ | schematic |
| residual after the search, 100 kOhm | 0.095 LSB (typ), -0.419 LSB (fast_hot) | +/-1.5 LSB | search, typ and fast_hot | schematic |
| residual after the search, 1 MOhm | 0.449 LSB (typ), 0.035 LSB (fast_hot) | +/-1.5 LSB | search, typ and fast_hot | schematic |
| residual after the search, 10 MOhm | -4.59 LSB (slow_cold), 1.21 LSB (fast_hot) | +/-1.5 LSB | search, slow_cold and fast_hot | schematic, missed |
| V2 of one LSB at the last search decision, 1 MOhm | -7.3 mV | none | search, typ | schematic |
| VG peak during the conversion, 100 kOhm | 6.9 mV | none | search, typ | schematic |

The search runs at slow_cold on 100 kOhm and 1 MOhm, the search run at typical on 10 MOhm and the channel runs at
typical (stop at 2.025 ms), slow_cold (2.175 ms) and fast_hot (4.205 ms), and the channel run at 100 kOhm on the 5 uA
range (275 us), end with "timestep too small" at a clock edge, so the
1 % step (step_typ and step_1pct_1m), the channel's power and swings, and those residuals have no figure yet. The
cause found so far and the fixes made are in doc/notes/channel-timestep.md. Every such row stands in
signoff/pending. An earlier channel variant with reltol = 1e-3 (a scratch run, not the project's deck) converted
conversion A at 1 MOhm with 4.58 uW over the conversion, V1 within 0.278 V and V2 within 0.090 V of VREF. That
figure is not a sign-off figure, because the deck's own settings were changed for it.

The sequencer passes its six Icarus tests (168 checks, `make seq-test`) and its reset test leaves no unknown output
(`make seq-reset`, row seq_reset).

### 3.1 Simulation cost

The channel costs about 2 s of one core per clock period at typical while seven other simulations share the
machine (a 1.5 ms scratch run of the channel deck took 4 min 52 s with reltol = 1e-3, and 8 min 57 s with a 0.2 us
step limit). The whole channel run (566 periods) therefore takes 12 to 20 minutes on one thread, above the 15
minutes budgeted, and the search bench is cut to the search and 40 conversion periods. The first whole `signoff
run` on a clean clone spent 2230 s in its spec check on 8 cores with the longer search bench, and the last one
1310 s with the present benches (SIGNOFF OPEN, every failing item in signoff/pending).

### 3.2 Recorded runs

The two longer sweeps are make targets and have not been run yet: `make search-sweep` (the 1 MOhm sensor over
2 LSB in 32 steps, search alone) and `make step-100k` (a 1 % step at 100 kOhm on the 5 uA range). `make power`
runs the channel's first 30 conversion periods with an ammeter in each block's supply and prints each block's
share.


### 3.3 Power

The power bench (`make power`, typ, schematic) ran the first 30 conversion periods at 1 MOhm on the 500 nA range
with an ammeter in each block's supply. The mean power of each block over those periods is given below, against the
plan's allocation. It is not the power_typ row, which is taken over a whole conversion in the channel run.

| Block | Power (uW) | Allocation (uW) |
|---|---|---|
| bias_gen, dac_bias, fb_dac | 1.064 | 1.6 |
| DAC dump (dac_array less the sensor current) | 0.121 | 0.2 |
| vdiv (from VREF) | 0.300 | 0.3 |
| bias_ota | 0.879 | 0.6 |
| int1_ota | 1.466 | 2.2 |
| int2_ota | 0.627 | 1.0 |
| comparator, clk_buf and cell inverters | 0.015 | 0.3 |
| VDUMP and IREF pins | 0.111 | |
| total, less the sensor's share | 4.584 | 12 |

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of
this repository. It runs the benches of signoff/clinic_ohm.toml at the corners and holds each figure to the
specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
stands in signoff/pending. The other tools are ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, Icarus Verilog
13, GNU Make and Python 3 with pytest and NumPy.

Two commands cover normal use. The first runs the whole channel at typical, and the second runs every test, as
.ci/run does.

```
make channel
make test
```

`make test` runs the measurement tests (pytest), the sequencer's Icarus tests, then `signoff run` on
signoff/clinic_ohm.toml, and prints the open items of signoff/pending.

## 5 Open items

Every row not yet met and every part not yet built is listed in signoff/pending, which `make test` prints. The
design review's findings and the runs that cover them are in doc/design_review.rst, and each design failure met so
far has a note in doc/notes/. The planted fault tests/faults/bias_ota_compensation.patch is applied by signoff to a
copy of the project and must make the bias_pm row fail.

