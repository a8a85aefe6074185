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
Ifb, so one DAC LSB is 128 codes and a 1 % fall of a 1 MOhm sensor adds 264.8 codes.

The conversion gain is set by Ifb against the sensor voltage, and Ifb's mismatch against IREF has a sigma of 2.5 % on
the 500 nA range, about 6.6 codes on the 1 % step. The static pins GAIN[6:0] therefore carry a gain trim g in two's
complement (-64 to 63), and the result is

    CODE = 4096 + D (512 + g) / 8192     (rounded, 0..8191)

which is 4096 + D/16 at g = 0. One step of g is 0.195 % of gain, and the range is -12.5 % to +12.3 %. A calibration
converts a known step on each range and keeps that range's g, which is applied with RANGE. The pins pass through two
flip-flops and act on the next result. VALID is high for one period at the end of every conversion, when CODE
takes the new result, also when its value is unchanged. OVER is asserted with VALID when the search ended at code
0 or 255, when the code clipped, or when 32 decisions in a row had one sign.

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VREF | input | 0.6 V reference for the integrators, the comparator and the divider |
| VDUMP | input | return of the DAC and feedback dumps, tied to VREF outside the IP |
| IREF | input | 100 nA sourced into the pin |
| SNS_P, SNS_N | analog | sensor terminals, SNS_P at the virtual ground VG = VREF; the loop figures of section 3.3 are taken with 5 pF at each pin |
| CLK, RST_N, SEARCH | input | 100 kHz clock, reset (active low), search request |
| RANGE1, RANGE0 | input | static range select |
| GAIN6 to GAIN0 | input | static gain trim g, two's complement, GAIN6 the sign |
| CODE[12:0], VALID, OVER, DAC_CODE[7:0] | output | conversion result, its strobe, the out-of-range flag, the search result |

## 3 Results

The DAC unit array is drawn (layout/dac_array.py) and every channel bench simulates its extracted netlist, with
the parallel fingers of each cell merged and the wiring capacitance kept whole (doc/notes, dac-array-extraction-cost).
The other cells are simulated as schematics with estimated wire loads. Two builds of the kit's PSP 103 MOS model are
used. The sign-off figures come from `signoff run` and `signoff sim`, which load the kit's compiled model. That model
has no Newton limiting, so some long transients stop with "timestep too small" at a comparator decision (section
3.2). Those runs are repeated on the project's limited build of the same source (models/psp103_limit), whose DC and
AC results match the kit's within 1e-6 (`make psp-check`), by `make limited` and `scripts/limited_check.py`. The
limits are the specification's, held by signoff/clinic_ohm.limits.toml, and the project's own rows in
signoff/clinic_ohm.toml.

### 3.1 Main function and loop

The figures of the whole channel and of the search are given below. "kit" names a `signoff sim` run on the kit's
build, "limited" a `scripts/limited_check.py` run on the limited build, at the corner given. The view is the DAC
array's: "extracted" for the merged extraction of the drawn array, "schematic" for cells/dac_array.spice. The cells
are those of the commit named, where a later commit has changed a cell that the run depends on. The channel converts
at 1 MOhm on the 500 nA range unless stated. These figures come from transients, which carry no device noise. The
test run (`make test`) repeats the typ channel, the 10 MOhm step and the 10 MOhm search on the limited build, and
every kit run, at each commit.

| Figure | Value | Limit | Run | View, cells | Row |
|---|---|---|---|---|---|
| 1 % step at 1 MOhm, less 264.79 codes | +0.21 codes (codes 4053 and 4318) | +/-4 codes | channel, typ, limited | extracted, be20b65 | step_typ |
| the same at slow_cold and fast_hot | +0.21 codes (4053 and 4318), -0.79 codes (4079 and 4343) | +/-4 codes | channel, slow_cold and fast_hot, limited | extracted, be20b65 | step_1pct_1m |
| 1 % step at 10 MOhm, 50 nA range | -0.79 / -0.79 / -2.79 codes (codes A 4052, 4173, 4082) | +/-4 codes | channel, typ / slow_cold / fast_hot, limited | extracted, be20b65 | step_10m |
| 1 % step at 100 kOhm, 5 uA range | +0.21 codes at slow_cold (codes 4047 and 4312), +2.21 codes at fast_hot (4014 and 4281), V1 181.5 and 251.8 mV | +/-4 codes | channel, slow_cold and fast_hot, limited | extracted, be20b65 | step_100k |
| power over conversion B, 500 nA range | 4.674 uW | <= 12 uW | channel, typ, limited | extracted, be20b65 | power_typ |
| V1 and V2 peaks against VREF, 1 MOhm | 221.3 / 193.7 / 264.7 mV and 146.7 / 132.1 / 168.0 mV | 350 mV and 300 mV | channel, typ / slow_cold / fast_hot, limited | extracted, be20b65 | v1_swing, v2_swing |
| the same at 10 MOhm | 232.0 / 202.7 / 285.3 mV and 170.9 / 154.1 / 199.2 mV | as above | as above | as above | v1_swing, v2_swing |
| VG peak in the conversions | 4.8 / 5.9 / 5.1 mV at 1 MOhm, 7.7 / 6.7 / 4.7 mV at 10 MOhm | none | as above | as above | |
| feedback pulses off their decision | 0 (each 5.003 us after its edge) | 0 | channel, six runs above, limited | extracted, be20b65 | fb_timing |
| decisions against V2 beyond 2 mV | 0 of 496 to 505 in each of the six runs | 0 | channel, six runs above, limited | extracted, be20b65 | decisions_channel |
| residual after the search, 100 kOhm | -0.424 / -0.364 / -0.508 LSB | +/-1.5 LSB | search, typ / slow_cold / fast_hot, kit (`signoff run`) | extracted, be20b65 | residual_100k |
| residual after the search, 1 MOhm | -0.400 / -0.369 / -0.202 LSB | +/-1.5 LSB | as above | as above | residual_1m |
| residual after the search, 10 MOhm | -0.502 / 0.547 / -0.368 LSB | +/-1.5 LSB | as above | as above | residual_10m |
| search decisions against V2 beyond 2 mV | 0 in each of the runs above | 0 | as above | as above | decisions_search |
| residual with mismatch, 20 samples | -2.45 to +2.03 LSB | +/-1.5 LSB | mismatch, typ, 20 samples, kit (`signoff run`) | schematic, be20b65 | mm_residual, missed |
| 1 % step with mismatch, 20 samples, after the gain trim | -0.22 to +0.25 codes (-19.1 to +6.7 before it) | +/-4 codes | as above | as above | mm_step |
| open, shorted and 600 kOhm sensor | OVER with DAC codes 0, 255 and 255 | OVER | overrange, typ, kit (`signoff run`) | extracted, be20b65 | over_open, over_short, over_large |
| the same at slow_cold and fast_hot | OVER with DAC codes 0, 255 and 255, no decision against V2 beyond 2 mV | OVER | overrange, slow_cold and fast_hot, limited | extracted, 0288898 (open, short at slow_cold) and a553455 | over_open, over_short, over_large |

On the kit's build (`signoff run`, cells of be20b65) the 1 MOhm channel stops at typ (5.545 ms), slow_cold
(2.345 ms) and fast_hot (4.505 ms), and the 100 kOhm and 10 MOhm channels stop at typ and fast_hot, so those rows stand in signoff/pending
with reasons that start with 'tool:'. The open sensor at slow_cold did not finish within 30 minutes on the kit's
build, nor within 24 minutes on the limited one. The runs at slow_cold and fast_hot were then made once on the
limited build, each in about 14 minutes. They stay out of the test run, which judges the bad sensors at typ only
(signoff/pending).

The search at slow_cold is held by its reset. A trial that rails V1 used to dump C1 onto VG, and the reset
switches put about 10 fC into C1 at each release. VG is now held at the dump through the reset, and a dummy takes
the switches' charge back (doc/notes, residual-10m-slow-cold). The offsets of int1, int2 and the comparator moved
each decision by up to 3.6 LSB between mismatch samples. Sizing them down met the mismatch row but moved the
slow_cold residuals past their limit and slowed the channel, so it was withdrawn (doc/notes, search-trial-offsets).

### 3.2 Comparator and model build

The comparator is a StrongARM latch with a held output, redesigned after it followed the sign of a 3 mV input only
half the time (doc/notes, comparator-regeneration). Its figures, from the comparator and comparator_run benches of
`signoff run` on the kit's build, are given below.

| Figure | typ | slow_cold | fast_hot | Limit | Row |
|---|---|---|---|---|---|
| wrong decisions of 16 at +/-1 mV and +/-0.5 mV | 0 | 0 | 0 | 0 | cmp_decide |
| clock edge to output | 1.37 ns | 1.93 ns | 1.09 ns | <= 5 ns | cmp_regen |
| offset, threshold step 0.05 mV | -0.025 mV | 0.0 mV | 0.0 mV | none | |
| kickback at the V2 pin | 7.4 mV | 5.7 mV | 9.6 mV | none | |
| power at 100 kHz | 0.011 uW | | | <= 0.3 uW | cmp_power |
| decisions completed of 2000, 3 mV sine | 2000 | 2000 | 2000 | 2000 | cmp_run |

The comparator keeps every node on a conducting path in both clock phases, so the kit's build runs it alone through
2000 decisions at every corner, and so does the limited build (`make limited-comparator`, no sign error). The
reproducer tests/cases/psp103_stop.sp, the same latch without its tail hold, stops at 4.565 ms on the kit's build and
runs to its end on the limited one (doc/notes, psp103-newton-limiting).

The solver runs at reltol 1e-4. At 1e-3 and 3e-4 the step control strides over the comparator's first nanosecond,
and the latch resolves against inputs of tens of millivolts (doc/notes, channel-reltol-decisions). `make reltol-check` ran
the 1 MOhm channel at typ on the limited build at reltol 1e-4 and 2.5e-5: both gave a step of 264 codes (codes 4159
and 4423), so the step moved by 0 codes.

### 3.3 Amplifiers and DAC

The loop figures are taken with 5 pF at each sensor pin, for the pad, its protection and the sensor's leads: the
int1 bench places it at SNS_P, the bias and track benches at SNS_N, and the channel bench at both, and none runs
another load. The margins depend strongly on it. With no capacitance at SNS_P, int1's margin on the 5 uA range falls
below the specification's 60 deg at typ and slow_cold. With 10 pF at each pin, int1's margin on that range falls
below it at fast_hot, and the bias amplifier's at 10 MOhm at typ and fast_hot. These two loads were run with the
whole analog channel, each loop broken at its amplifier's input, outside the project's benches.

The block benches give the figures below (`signoff sim`, kit's build). The bias amplifier's figures come from the cells
of a553455, the DAC and feedback DAC figures from the cells of 0288898 with the extracted array, and the integrators'
from the cells of be20b65.

| Figure | Value | Limit | Run |
|---|---|---|---|
| int1 open-loop gain, ranges 0 / 1 / 2 | 76.2 / 76.2 / 78.6 dB, worst 71.1 dB | >= 55 dB | int1, typ; worst at fast_hot |
| int1 loop phase margin, ranges 0 / 1 / 2 | 91.9 / 72.1 / 69.7 deg, worst 66.7 deg | >= 60 deg | int1, typ; worst at fast_hot, range 2 |
| int2 gain and phase margin | 67.6 dB and 67.4 deg, worst 62.6 dB and 64.5 deg | >= 55 dB, >= 60 deg | int2, typ; worst at fast_hot and slow_cold |
| bias amplifier phase margin, 100 kOhm to 10 MOhm | 76.4 deg worst at typ, 81.2 deg at slow_cold, 65.6 deg at fast_hot | >= 60 deg | bias, three corners |
| SNS_N tracking of VG | 0.9995, worst 0.9868 | 0.95 to 1.05 | track, typ; worst at fast_hot |
| bias amplifier supply current | 0.717 uA, worst 0.721 uA | <= 0.8 uA | track, typ; worst at slow_cold |
| sensor voltage error, 100 kOhm / 1 MOhm / 10 MOhm | -0.132 / -0.004 / +0.030 mV | +/-0.2 mV at typ | track, typ |
| the same at fast_hot | -0.446 / +0.151 / +0.670 mV | none | track, fast_hot |
| bias amplifier offset, sigma of 20 samples | 0.711 mV | <= 1 mV | bias_offset, typ, 20 samples |
| sensor voltage settling after a 4 mV step of VG | 4.15 us, worst 5.06 us | <= 0.5 us | track, typ; worst at slow_cold, missed (doc/notes, bias-ota-settling) |
| DAC DNL, worst of 20 mismatch samples | 0.363 LSB (sample 12) | <= 0.8 LSB (stretch 0.5) | dac, typ, 20 samples (doc/notes, dac-bench-convergence) |
| Ifb against its ideal, 50 nA / 500 nA / 5 uA | within +1.25 / +0.25 / -0.75 % at every corner | +/-2 / +/-0.4 / +/-2 % | fb, three corners (doc/notes, fb-dac-accuracy) |
| Ifb compliance, output 100 mV either side of VREF | within -0.69 / -0.25 / -0.25 % | +/-1 % | fb, three corners |
| Ifb sigma of 20 samples, 50 nA / 500 nA / 5 uA | 6.26 / 2.51 / 2.34 % | none | fb, typ, 20 samples |
| DAC full scale on the 5 uA range | -0.176 %, -0.209 %, -0.187 % | +/-1 % | dac, typ, slow_cold, fast_hot, no samples |

The sequencer passes its seven Icarus tests (`make seq-test`), the gain trim's among them, and its reset test leaves no unknown output
(row seq_reset).

The crossed corners (ss at 0 C with the passives at their fast extreme, ff at 70 C and 1.14 V with the passives
at their slow extreme) were run once, outside the test run, with the benches of `make crossings` (`signoff sim
signoff/crossings.toml`, kit's build). bias, track, comparator, dac and fb ran on the cells of 994f0d7, and int1 and
int2 on those of be20b65, which changed only the integrators. Every row was met there except bias_settle (5.31 us),
which is open at every corner. bias_pm was 73.1 deg or more, the tracking gain 0.988 or more, int1's margin 62.3 deg
or more (range 2, ss at 0 C) with 71.7 dB of gain, int2's margin 66.4 deg with 65.0 dB, the comparator made no wrong
decision and regenerated within 1.92 ns, Ifb stayed within +1.09 / +0.13 / -0.84 % on the three ranges, and the
5 uA full scale within -0.27 %. The sensor voltage error, which is held to 0.2 mV at typ only, reached +0.67 mV at
10 MOhm at ff at 70 C.

### 3.4 Power

The power bench (`signoff sim signoff/clinic_ohm.toml power --corner typ`, kit's build) ran the first 30 conversion
periods at 1 MOhm on the 500 nA range with an ammeter in each block's supply. The mean power of each block over
those periods is given below, against the plan's allocation. It is not the power_typ row, which is taken over a whole
conversion.

| Block | Power (uW) | Allocation (uW) |
|---|---|---|
| bias_gen, dac_bias, fb_dac | 1.064 | 1.6 |
| DAC dump (dac_array less the sensor current) | 0.121 | 0.2 |
| vdiv (from VREF) | 0.300 | 0.3 |
| bias_ota | 0.879 | 0.6 |
| int1_ota | 1.466 | 2.2 |
| int2_ota | 0.627 | 1.0 |
| comparator, clk_buf and cell inverters | 0.016 | 0.3 |
| VDUMP and IREF pins | 0.114 | |
| total, less the sensor's share | 4.587 | 12 |

On the 5 uA range int1 runs at ten times its current, and the channel draws 23.86 uW there (section 3.1). The plan
has no allocation for that range.

### 3.5 Simulation cost

At reltol 1e-4 one clock period of the channel costs about 1.6 s of one core when three channel runs share the
machine: three 1 MOhm channel runs (568 periods) at once on the limited build (eedb948) took 916 s at typ, 914 s at
slow_cold and 935 s at fast_hot, above the 15 minutes budgeted for a channel run. In the clean-clone .ci/run of
4dc4848 on 8 cores, with about ten simulations at once, the 1 MOhm channel at typ took 61 minutes on the limited
build (6.4 s a period), and on the kit's build the 1 MOhm channel at typ and fast_hot, the 100 kOhm one at
slow_cold and the 10 MOhm ones at slow_cold and fast_hot reached the sign-off's 40 minute time-out. That .ci/run
took 96 minutes in all, 5723 s of it in the sign-off's spec check with `make limited` beside it, against the 30
minutes budgeted. Both budgets are listed in signoff/pending.

## 4 Tools

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of
this repository. It runs the benches of signoff/clinic_ohm.toml at the corners and holds each figure to the
specification's limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item
stands in signoff/pending. The other tools are ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, OpenVAF for
the limited PSP build, Icarus Verilog 13, GNU Make, patch and Python 3 with pytest and NumPy.

Two commands cover normal use. The first runs the whole channel at typical, and the second runs every test, as
.ci/run does.

```
make channel
make test
```

`make test` runs the measurement tests (pytest), the sequencer's Icarus tests and `make psp-check`, then
`signoff run` on signoff/clinic_ohm.toml with `make limited` beside it, and prints the open items of
signoff/pending. `make limited` builds the limited PSP model (`make psp-limited`) and runs, on it, the channel at
1 MOhm and at 10 MOhm and the 10 MOhm search at typ, which stop on the kit's build. It fails when a run stops or
misses a row that signoff/pending does not list as a design miss.

The recorded runs are make targets: `make search-sweep` (the 1 MOhm search over 2 LSB in 32 steps, limited build),
`make step-100k` (the 1 % step at 100 kOhm on the 5 uA range, kit's build), `make reltol-check`, `make power` and
`make limited-comparator`.

## 5 Open items

Every row not yet met and every part not yet built is listed in signoff/pending, which `make test` prints. A row
whose reason starts with 'tool:' stops on the kit's build, and `make limited` gives its figure at typ. The design
review's findings and the runs that cover them are in doc/design_review.rst, and each design failure met so far has
a note in doc/notes/. The planted fault tests/faults/bias_ota_compensation.patch is applied by signoff to a copy of
the project and must make the bias_pm row fail.
