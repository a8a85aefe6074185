.. ---------------------------------------------------------------------------
.. design_review.rst    findings of the plan's review and their cover
.. ---------------------------------------------------------------------------

========================
clinic-ohm design review
========================

1 Findings
==========

The plan was reviewed before any design work by independent readings of the
specification and the plan, which worked concrete cases by arithmetic and small
behavioural models and ran no circuit simulation. A second reading of the plan
added cases R1 to R3, and R4 came from the first channel simulation and changed the
bias amplifier, so it is entered here with the same columns. Rows 14, 15 and 19 come
from the review of the first release's runs, R5 from the runs that followed, and A1 to A5 from the review of
the first release at the three corners and with mismatch. The table gives each finding with its failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With C1 = 4 pF on the 500 nA range V1 peaks at VREF +/- 0.45 V and clips,
       which moves the 1 % step by 6 to 49 codes.
     - serious
     - C1 is 0.6, 6 or 60 pF (0.104 V for Ifb T / C1), loop coefficients
       b = 0.125 and c = 0.375 keep V1 within VREF +/- 0.26 V in the behavioural
       model.
     - channel bench prints ``v1_peak_mv`` and ``v2_peak_mv``; rows ``v1_swing``
       and ``v2_swing``.
   * - 2
     - Two cascaded accumulators place each pulse's weight 1.5 periods off,
       a gain error of about 3.2 codes on the step.
     - serious
     - D = sum of (511 - 2k) y_k over k = 1..255 (2 S2 - S1), pulse 0 off, the
       last decision unused.
     - Icarus test ``decimation_test`` (single +1 at k = 1, 128, 255 in an all -1
       stream, and an all +1 stream).
   * - 3
     - A comparator clocked on the falling edge doubles the loop delay to T.
     - serious
     - The comparator is clocked by CLK and evaluates on the rising edge, the
       sequencer samples it on the falling edge.
     - channel bench prints ``fb_follow_errors`` and the fb_up delay after each
       evaluation; row ``fb_timing``.
   * - 4
     - A single folded-cascode stage driving R2 reaches only 24 to 43 dB.
     - serious
     - int1_ota is a folded cascode with a class-A output stage, Miller
       compensated.
     - int1 bench with int2_net and int2's input as load on every range (rows
       ``int1_gain``, ``int1_pm``).
   * - 5
     - On the 5 uA range int1's gm equals the sensor's conductance, so each
       feedback pulse moves VG by 30 to 40 mV and the code gain falls 6 to 12 %.
     - serious
     - Both of int1's stages run at ten times their current on the 5 uA range.
     - search bench at 100 kOhm prints ``vg_peak_mv``; ``make step-100k`` (a 1 %
       step at 100 kOhm on the 5 uA range), and row ``step_100k``.
   * - 6
     - A truncating search leaves 0 to 1 LSB before errors, 1.6 LSB with them.
     - serious
     - The search rounds through the half-LSB cell (see R1 for its timing), and
       the residual is read from currents.
     - search bench at all three points (rows ``residual_100k``, ``residual_1m``,
       ``residual_10m``); ``make search-sweep``; Icarus test ``search_test``.
   * - 7
     - Units sized at the 500 nA range's current need 0.5 to 0.6 V of overdrive
       on the 5 uA range, so the full scale falls below the 100 kOhm baseline.
     - serious
     - Units sized for about 0.2 V of overdrive at 19.5 nA (W/L about 1/60).
     - dac bench prints ``fs_error_5u_pct`` (row ``fs_5u``), and
       ``residual_100k`` at slow_cold.
   * - 8
     - Quantization of two rounded conversions is 1.2 codes, not 0.8.
     - minor
     - The error budget carries 1.2 codes.
     - none needed
   * - 9
     - The search budget was given in V1 terms, but the comparator sees V2.
     - minor
     - The search budget is referred to V2.
     - search bench prints ``v2_per_lsb_mv`` at the last decision.
   * - 10
     - Power omitted the dump current and the logic.
     - minor
     - The dumps return through VDUMP and every bench source is counted. The
       logic's power is given apart.
     - channel bench ``power_uw`` (row ``power_typ``).
   * - 11
     - An out-of-range sensor or a RANGE change rails int1 with no flag.
     - minor
     - OVER at a search end of 0 or 255, on a clipped code or 32 decisions of
       one sign; a RANGE change starts a search.
     - Icarus tests ``over_test`` and ``range_test``; overrange bench with an
       open, a shorted and a 600 kOhm sensor (rows ``over_open``,
       ``over_short``, ``over_large``).
   * - 12
     - V2 peaks of 0.28 to 0.36 V at half scale.
     - minor
     - V2 budgeted at VREF +/- 0.3 V at slow_cold, coefficients chosen for it.
     - channel bench ``v2_peak_mv`` (row ``v2_swing``).
   * - 13
     - The DAC reference's noise gain multiplies the array's current noise
       by 17.
     - minor
     - Noise budget of 1.5 codes rms on the step, DAC noise within twice its
       shot noise. The present DAC and its bias miss that budget. Flicker
       noise of bias_gen's IREF mirror chain leads, as the 400 nA
       cancellation current carries the noise of the 100 nA chain that it is
       mirrored from.
     - .noise of the DAC at code 204 on the 50 nA range, not built yet and
       listed as open.
   * - R1
     - The half cell added during the trials makes the search keep a bit only
       when I > c + 0.5, so 204.4 LSB ends at 203 and leaves 1.4 LSB. Baselines
       of exactly 204.8 LSB hide it.
     - serious
     - The half cell is off during the trials and on from the end of the search
       through every conversion. The search truncates and the half cell then
       centres the residual within +/- 0.5 LSB. The residual counts it.
     - Icarus test ``search_test`` with sensors at 204.4 and 204.6 LSB;
       ``make search-sweep`` crosses code thresholds.
   * - R2
     - fb_dac had no range input, so Ifb stayed at 62.5 nA on the 5 uA and
       50 nA ranges, and no row converted on those ranges.
     - serious
     - bias_gen scales the feedback current 100:10:1 with RANGE.
     - rows ``step_100k`` and ``step_10m`` (1 % step with the search code held,
       at typical); the fb bench prints ``fb_err`` on each range.
   * - R3
     - Offsets and mirror errors are simulated only for DNL, though 4 mV of
       combined offset and a 1 % Ifb error break the step row.
     - serious
     - Fixed-seed mismatch of int1, int2, bias_ota, the comparator and
       Ifb / IREF, combined per seed against the step and residual limits.
     - not built yet, listed as open.
   * - R4
     - While V1 ramps at Ifb / C1, int1's input error moves VG by about
       +/-4 mV with the sign of every feedback pulse. A sensor held between VG
       and a fixed 0.2 V then changes its current in step with the feedback,
       which shrank the effective Ifb by 6.6 % at 1 MOhm in the first search
       run.
     - serious
     - The bias amplifier is a differential difference amplifier that holds
       SNS_N at VG - (VREF - VREF/3), so the sensor keeps 0.4 V while VG moves.
     - track bench (rows ``bias_track``, ``bias_settle``, ``bias_err``), bias
       bench (``bias_pm``), and the channel's ``step_typ``.
   * - 14
     - No channel or search run finishes: each stops with "timestep too
       small" at a comparator decision, once in 200 to 900 decisions. The
       kit's PSP 103 has no Newton limiting, an iterate runs away from a
       latch state with nodes on a rail, and JUNCAP returns NaN.
     - serious
     - The comparator keeps every node on a conducting path in both clock
       phases (tail hold, output latch without stacked devices), which runs
       2000 decisions on the kit's build at every corner. Every long
       transient also runs on a build of the kit's PSP source with SPICE
       limiting added (models/psp103_limit), whose DC and AC results match
       the kit's, and rows the kit's build cannot finish are listed with
       'tool:' reasons.
     - comparator_run bench (row ``cmp_run``); ``make psp-check``;
       ``make limited``, run by ``make test`` beside ``signoff run``; the
       reproducer tests/cases/psp103_stop.sp.
   * - 15
     - The comparator follows the sign of a 3 mV input only about half the
       time. The cause was kickback, not the 0.3/2 tail: V2 restores its gate
       through 10 kOhm and 50 fF, VREF from a stiff source, so the threshold
       sat at +12 to +13 mV at every corner.
     - serious
     - Each gate holds 0.29 pF behind its 20 kOhm, so both gates move alike
       during the decision, and the tail is 2/0.13 for a decision in under
       2 ns. The threshold is within 0.05 mV of zero at every corner.
     - comparator bench (rows ``cmp_decide``, ``cmp_regen``, ``cmp_power``)
       at every corner.
   * - 19
     - reltol 1e-4 makes a period 2.7 times slower than 1e-3.
     - minor
     - reltol stays at 1e-4, because looser settings turn comparator
       decisions around (R5). The step does not move when reltol is made
       four times tighter.
     - ``make reltol-check`` (step of 264 codes at reltol 1e-4 and 2.5e-5).
   * - R5
     - With reltol 1e-3 or 3e-4 a time step of about 1 ns strides over the
       comparator's first nanosecond, the latch resolves against inputs of
       38 and 91 mV, and the 1 MOhm search ends 12 LSB off.
     - serious
     - reltol 1e-4 in every deck, with its reason in the configuration.
     - channel and search benches print ``decision_errors`` (rows
       ``decisions_channel``, ``decisions_search``).
   * - A1
     - bias_ota's offset has a sigma of 3.9 mV in 10 samples, 1 % of the
       sensor voltage and about 2.6 codes of sigma on the 1 % step. The
       weakly inverted 0.5u/8u lower halves of the mirror gave 3.2 mV of it.
     - serious
     - Mirror lower halves of 2u/40u (four 10 um segments) and input pairs of
       16u/8u, then wider output halves for the systematic error. The offset
       sigma is 0.711 mV over 20 samples, and bias_pm is 65.6 deg or more at
       every corner (notes bias-ota-mismatch, bias-vg-tracking).
     - bias_offset bench (row ``bias_offset``, 20 samples); bias bench (row
       ``bias_pm``) at every corner; mismatch bench (row ``mm_step``).
   * - A2
     - Ifb was +1.49 % of 0.625 IREF at fast_hot on the 500 nA range (3.9
       codes of step error) and +25 % on the 50 nA range, where the long lv
       NMOS stacks left saturation at a few tens of mV of gate drive.
     - serious
     - Low-voltage cascode mirrors in fb_dac and bias_gen, a sink dense
       enough to keep 0.14 V of gate drive at 6.25 nA, and an NMOS beside the
       PMOS output switch. Ifb is within 0.25 % on the 500 nA range and
       1.25 % on the others at every corner, and within 0.7 % for the output
       100 mV either side of VREF (note fb-dac-accuracy). Its mismatch sigma
       is 2.5 % on the 500 nA range (6.6 codes), more than area can bring to
       0.4 %, so the sequencer scales the result by (512 + g)/512 with a
       static trim code g on the new pins GAIN[6:0]. After the trim the step
       error is -0.22 to +0.25 codes over 20 samples, against -19.1 to +6.7
       codes before it. Two analog trims in the DAC were tried first and
       failed fb_50n at fast_hot.
     - fb bench (``fb_err`` and ``fb_comp`` figures, rows ``fb_50n`` to
       ``fb_comp_r2``) at every corner;
       mismatch bench (row ``mm_step``, 20 samples); the sequencer's gain
       test in Icarus (``make seq-test``).
   * - A3
     - At slow_cold the 10 MOhm search ended 4.6 LSB off. Railed trials
       dumped C1 onto VG at each reset (VG up to 340 mV away for 20 to
       30 us), and once VG was held, the reset switches still put 10 fC into
       C1 at each release, five periods of one LSB on range 0.
     - serious
     - VG is held at the dump through a reset that also shorts int1's gain
       node, and a dummy on VG driven one gate later takes back the switches'
       charge. On the present cells every search at every corner is within
       0.55 LSB on the kit's build (be20b65), 0.547 LSB at 10 MOhm at slow_cold (note
       residual-10m-slow-cold).
     - search bench at 100 kOhm, 1 MOhm and 10 MOhm at every corner (rows
       ``residual_100k``, ``residual_1m``, ``residual_10m``), on the limited
       build where the kit's build stops.
   * - A4
     - The 1 % step at 1 MOhm came out 5.8 codes short at fast_hot on the
       limited build, with V1 peaking at 0.43 V against 0.35 V.
     - serious
     - Ifb's +1.49 % at fast_hot is fixed under A2, and VG is held through the
       resets under A3. The loop itself lacked phase margin at fast_hot:
       int1 lagged on the 50 nA range, and int2's input error cancelled part
       of the Rz damping, so the 10 MOhm channel fell into a limit cycle
       (-63.8 codes, V1 625 mV). Rz is now 0.8 R2 (3.2 MOhm), int2's load
       3 pF and int1's Miller capacitor 1.0 pF. The step at fast_hot is
       -0.79 codes at 1 MOhm and -2.79 codes at 10 MOhm, with V1 at 265 and
       285 mV (notes loop-limit-cycle-fast-hot, v1-swing-fast-hot).
     - channel bench at every corner on the limited build at 1 MOhm and
       10 MOhm (rows ``step_1pct_1m``, ``step_10m``, ``v1_swing``); int1 and
       int2 benches at every corner (rows ``int1_pm``, ``int2_pm``).
   * - A5
     - dnl_500n was 0.714 LSB worst of 20 samples on the schematic array,
       0.09 LSB from its limit before any layout gradient, and dnl_stretch
       missed.
     - moderate
     - The unit is 0.34u/20u, four times the area at the same W/L, which
       keeps the 5 uA range's headroom. The array was then drawn and its
       extraction is simulated in every bench.
     - dac bench (rows ``dnl_500n``, ``dnl_stretch``, 20 samples) on the
       extracted array; dac_array's own cell_error row.
