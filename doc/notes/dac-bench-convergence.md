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

## 4 Failure with the feedback DAC in the deck

In the clean-clone run of 1f96fd2, mismatch sample 7 of the dac bench fell back to a transient operating point at its first operating point, and scripts/dnl.py failed the row dnl_500n. Other samples converged only after hundreds of gmin steppings, up to 373 s for one sample, and the 20 samples took about 4500 s of CPU. 0.001 Ohm in place of the 100 Ohm in the reference leg shortened some samples but left others above 80 gmin steppings.

## 5 Cause

fb_dac was in the same deck, its output held at VREF through its ammeter and its dump on the DAC's dump node. With fb_dac removed, samples 7 and 11 converged at every sweep point without gmin stepping, and the sweep took 0.6 s. fb_dac's nodes therefore set the convergence of the whole matrix at each sweep point; which of its nodes does so was not analysed further.

## 6 Fix

The feedback DAC has its own bench, benches/fb.sp, with bias_gen, dac_bias and fb_dac alone; its post script scripts/fb_post.py prints the fb_err and fb_comp figures that the dac bench printed before. The dac bench keeps the sweep, the full scale on the 5 uA range and IREF, and a PMOS diode now loads ib_fb in the place of fb_dac.

`signoff sim signoff/clinic_ohm.toml dac --corner typ --samples 20 -j 3` on the extracted array then converged in all 20 samples and the nominal run, with no transient operating point; the 20 samples took about 9 minutes on three threads, and dynamic gmin stepping still ran between 4 and 181 times in a sample. The worst |DNL| was 0.363 LSB (sample 12). The fb bench at typ, slow_cold and fast_hot gave the same figures as the dac bench had given (Ifb +1.25 %, +0.25 % and -0.75 % on the three ranges at fast_hot, compliance within 0.7 %).
