# Newton-limited PSP 103

The kit's PSP 103 (compiled from its Verilog-A source into psp103.osdi) has no `$limit` call, so ngspice applies no
Newton voltage limiting to the MOS devices. In transients of the clocked StrongARM comparator a Newton iterate can run
away to megavolts from a state where latch nodes sit on a rail; JUNCAP's junction currents then become NaN and the
run stops with "timestep too small". This folder holds the project's patch that adds SPICE-style limiting to a copy
of the kit's source: pnjlim on the bulk-source branch and on both junction branches (Vjun_s, Vjun_d), fetlim on VGS
and VGD (VDS follows from the two), all before the source-drain interchange. Each limiting function raises
`$discontinuity(-1)` when it limits, so a limited iterate is never taken as converged; converged DC and AC results
are those of the kit's model. The OSDI module keeps the kit's name, so the kit's model cards bind to it: load the
limited build instead of the kit's psp103.osdi, never beside it (ngspice keeps the first module of a name).

- `make_patch.py` reads the kit's source from `$PDK_ROOT`, writes the limited copy to `build/psp103_limit_gen/` and
  writes `psp103_limit.patch`, which is its generated output, committed beside it.
- `make psp-limited` copies the kit's psp103 folder to `build/psp103_limited/src`, applies the patch (no fuzz, no
  offset) and compiles `build/psp103_limited/psp103.osdi` with `openvaf -D__NGSPICE__ --target_cpu generic`.
- `make psp-check` runs `check.py`: the deck `tests/cases/psp103_limit_check.sp` (sg13_lv_nmos and sg13_lv_pmos at
  mos_tt: ID over VGS, over VDS with reverse VDS, over a bulk bias up to 0.4 V forward, and the terminal admittances
  from 1 kHz to 100 GHz) runs on the kit's build and on the limited one, and every figure must agree within
  1e-6 relative plus 1 fA. It also checks that the committed patch is the generator's output, that the limited
  build takes a different Newton path (iteration count of the first operating point), and that a run with every W
  scaled by 1.001 is reported different.

Limits of the check: it covers one corner (mos_tt, 27 C) and the two sg13_lv devices; the figures agree to
rounding, not bit for bit. A circuit with more than one DC solution can converge to another of them on the limited
build: the comparator's set-reset latch starts at its metastable point on the kit's build and in a stable state on
the limited one. The `$limit` calls name the functions by identifier; OpenVAF takes a quoted name as a function the
simulator provides, and a build with quoted names crashed ngspice (segmentation fault in the model's evaluation).
