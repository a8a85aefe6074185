# PSP 103 in the SG13G2 PDK has no Newton limiting

## 1 Summary

The PSP 103 model that the IHP SG13G2 PDK ships for ngspice
(libs.tech/ngspice/osdi/psp103.osdi, compiled with OpenVAF from
libs.tech/verilog-a/psp103) contains no `$limit` call. ngspice therefore
applies no Newton voltage limiting to any sg13_lv or sg13_hv MOS device. In a
transient with a clocked StrongARM latch a Newton iterate can run away to
megavolts, JUNCAP's junction currents become NaN, the NaN returns at every
step size, and the run ends with "timestep too small". No solver option
removes the stop. The same source with SPICE-style limiting added runs the
same decks to their end and gives the same DC and AC results.

## 2 Reproducer

The deck tests/cases/psp103_stop.sp is a StrongARM latch with an NMOS input
pair, clocked at 100 kHz with 2 ns edges through 1 kOhm, with VREF on one
input and a 3 mV sine at 1.234 kHz on the other. It is run with the kit's
typical corner (mos_tt, res_typ, cap_typ), 1.2 V and 27 C, method gear,
reltol 1e-4, one thread.

```
make psp-limited seq
python3 scripts/limited_check.py tests/cases/psp103_stop.sp \
    --model $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi --tag stop_kit
python3 scripts/limited_check.py tests/cases/psp103_stop.sp --tag stop_limited
```

The results of these two commands are given below.

| Build | Outcome |
|---|---|
| PDK's psp103.osdi | stop at 4.565 ms (decision 456): "Timestep too small; time = 0.004565, timestep = 6.25e-20: trouble with node inn" |
| limited build | runs to 6 ms |

With `set ngdebug` ngspice prints "non-convergence, node ... is nan" at every
retry. The node it names is only the first node in matrix order that holds a
NaN, so it says nothing about the cause.

## 3 Cause

At the stop the latch is at the end of its reset phase. Its output and
internal nodes sit within 2e-7 V of the supply (drain and source of the reset
devices nearly equal), and the tail node floats near the input common mode
with every device on it off, so its Jacobian entry is little more than
junction leakage. The first Newton iterate of the clock edge moves these
nodes by a large step, the model is evaluated there without limiting, and
the junction currents of JUNCAP 200 overflow to NaN.

SPICE3 limits each MOS device's branch voltages between Newton iterations
(fetlim on VGS and VGD, pnjlim on the junctions). An OSDI model gets the same
only through `$limit` calls in its Verilog-A, and the kit's source has none.

## 4 Limiting patch

models/psp103_limit holds the patch, its generator and the check. The patch
adds pnjlim to the bulk-source branch and to both junction branches and
fetlim to VGS and VGD, each through an unconditional `$limit` call to an
analog function of the model, before the source-drain interchange. A
function that limits raises `$discontinuity(-1)`, so a limited iterate is
never taken as converged. Two details of OpenVAF matter:

1. `$limit` is refused inside a condition, so the calls are unconditional and
   the polarity enters as an argument.
2. The function must be named as an identifier. A quoted name is taken as a
   function that the simulator provides, which ngspice does not, and the
   model then calls a null pointer.

`make psp-check` runs one DC and AC deck (drain current over VGS, VDS with
reverse VDS and bulk bias up to 0.4 V forward, terminal admittances from
1 kHz to 100 GHz, sg13_lv_nmos and sg13_lv_pmos at mos_tt) on both builds.
Every figure agrees within 1e-6 relative plus 1 fA, and a run with every W
scaled by 1.001 is reported as different. In the first diagnosis of the stop,
junction limiting alone or gate limiting alone did not remove it. That was
not run again with this patch.

## 5 Use in this project

The sign-off command loads the kit's build, so the project's long transients
are also run on the limited build by `make limited`, which gives their
figures (signoff/pending names each row that stands on it). A comparator
netlist that keeps every node on a conducting path in both clock phases (a
tail hold device) runs 2000 decisions on the kit's build at every corner,
but the stop is fragile, as a netlist differing only in junction areas showed.
