# Operating points of the dac bench

## 1 Failure

Every operating point of the first dac bench (one op per code in a control loop) fell back to gmin stepping, and the bench took 2.5 minutes a run, which is 50 minutes of CPU for the 20 mismatch samples. A DC sweep of the code took as long, because most sweep points failed as well.

## 2 Cause

Two things were found. The reference in dac_bias is a diode closed through its cascode, and Newton iteration does not converge to it from zero volts, so each fresh operating point needs gmin stepping. The sweep points failed for another reason: with the dump fed through 100 Ohm, Newton iteration did not converge from the previous point either. With 0.001 Ohm in place of the 100 Ohm, most points converged.

## 3 Fix

The bench sweeps a code source in one DC analysis, with the thermometer and binary bits decoded from it by behavioural sources in the bench, each through 1 kOhm. The dump is held by its source directly. About ten sweep points still take gmin stepping, and a run takes 30 s. scripts/dnl.py fails a run whose log shows a transient operating point, or whose output and dump currents do not add up to the same total at every code.
