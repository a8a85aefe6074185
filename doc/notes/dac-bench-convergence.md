# Operating points of the dac bench

## 1 Failure

Every operating point of the first dac bench (one op per code in a control loop) fell back to gmin stepping, and the bench took 2.5 minutes a run, which is 50 minutes of CPU for the 20 mismatch samples. A DC sweep of the code took as long, because most sweep points failed as well.

Later, with the sweep in place, single mismatch samples failed. At typ with 20 samples, sample 6 fell back to a transient operating point at the first point of the sweep, and scripts/dnl.py failed the run. With the present bias_gen and fb_dac, samples 2 and 10 fell back instead, sample 10 at the first point of the sweep and sample 2 partway through it.

## 2 Cause

Two things were found. The reference in dac_bias is a diode closed through its cascode, and Newton iteration does not converge to it from zero volts, so each fresh operating point needs gmin stepping. The sweep points failed for another reason: with the dump fed through 100 Ohm, Newton iteration did not converge from the previous point either. With 0.001 Ohm in place of the 100 Ohm, most points converged.

The first point of a DC sweep starts from the junction guess, not from the operating point computed before it. For sample 10 at that point, and for sample 2 at a later point, dynamic gmin stepping, true gmin stepping and source stepping all failed. Fixed gmin and source ladders of 40 steps (options gminsteps and srcsteps) made every sample fail.

## 3 Fix

The bench sweeps a code source in one DC analysis, with the thermometer and binary bits decoded from it by behavioural sources in the bench, each through 1 kOhm. The dump is held by its source directly. About ten sweep points still take gmin stepping, and a run takes 30 s. scripts/dnl.py fails a run whose log shows a transient operating point, or whose output and dump currents do not add up to the same total at every code.

The deck sets .nodeset on the reference and cascode nodes of bias_gen, dac_bias and fb_dac, with typical values on the 500 nA range given as offsets from VDD where a node follows it. Newton iteration and the stepping then start near the solution. A deck that runs the first operating point and the whole sweep at typ with 20 samples fell back to a transient operating point in samples 2 and 10 without the nodesets, and in none with them. The dac bench itself at typ with 20 samples then converged in every sample, with a worst |DNL| of 0.33 LSB (sample 5, schematic array). With the drawn array in the configuration, the 20 samples converged again (worst |DNL| 0.36 LSB, sample 1), but the run without mismatch at typ fell back to a transient operating point partway through the sweep. The deck therefore also raises the Newton limits to itl1 = 500 and itl2 = 300, and that run then converged. The checks in scripts/dnl.py are unchanged.
