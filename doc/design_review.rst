Review findings and what covers them
====================================

The plan of capfe was read twice before any circuit existed. The first review found the eight cases below, and the plan was changed for each. The second review added one more case. Later reviews of the sizing and of the changed plan, and a probe of simulation accuracy, added findings 9 to 16, numbered as in the plan's review table. Each row names the test or run that covers the finding in this repository, or says plainly that it is not built yet. The signoff/pending list carries every part that is still missing.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - LSB_fF follows the MIM density, so an untrimmed reading of a 3 % difference is off by -0.25 fF at ss_cold (wcs) and +0.3 fF at ff_hot (bcs).
     - blocker
     - A gain trim of each part against a known C_T at X, run at each corner and sample before the readings. C_T differs from every planted value, and LSB_fF is never fitted to the bench's truth.
     - The input check that C_T fits the dC range and differs from the planted values (tests/test_inputs.py::test_relations), the sizing's trim share (tests/test_sizing.py::test_review_1_trim_reference_inside_the_range) and the trim arithmetic against worked cases (tests/test_thesis.py::test_trim_and_reading_of_a_worked_case, test_trim_at_its_limit). The measure bench runs the trim at every corner before the readings and fixes LSB_fF from it (0.01122, 0.01227 and 0.01015 fF at tt, ss_cold and ff_hot on capfe90), and its dC error rows hold at ss_cold and ff_hot on the extracted capfe90 (doc/capfe.md, section Full measure bench).
   * - 2
     - S3 eight times wider cannot fail the offset row, because its charge cancels in the merged sequence and no range limit separates one S3 from eight.
     - blocker
     - The closed-loop topology takes the offset out of the calibration code, and the sequencer flags a calibration code outside an explicit window of twice the worst S3 charge plus kT/C and the residual offset.
     - The sizing's window and bound, with S3 eight times wider outside the bound (tests/test_sizing.py::test_review_2_eight_times_s3_leaves_the_window), and equation 4.1 at its worst corner set against a simulated discharge at every corner (tests/test_switch.py::test_worst_equation_charge_covers_every_corner). The sequencer's window flag one code inside and outside each end of the window (tests/test_sequencer.py::test_window_flag_at_each_edge). The fault s3_eight_wide (tests/faults/s3_eight_wide.patch) on the offset row of capfe90. On the first form of the bench S3 eight times wider read calibration codes of 599 at tt and 621 at ff_hot, outside the window of 442 to 582, and 580 at ss_cold, just inside it, In the CI run of commit 565870f signoff counts the fault as caught: at ff_hot the calibration code is 612, outside the window, and no offset is printed. At tt and ss_cold the truth twin of the patched copy stopped with a time step too small, so those corners give no figure of their own (signoff/pending, capfe:review:truth_twin_timestep).
   * - 3
     - A planted residual charge drawn as series R-C branches beside Cr and Cs cancels, because PHI_R and PHI_S are complementary.
     - serious
     - The pair bench plants q as a known current pulse into X at each falling edge of PHI_R and PHI_S, with the same sign in both sequences.
     - Not built yet: the pair bench and its qr_error row with q of each sign.
   * - 4
     - The residual-charge formula had the wrong sign, units and factor for merged readings.
     - serious
     - dC = (R+ - R-)/2 and q/VDD = (R+ + R-)/2, both in fF.
     - The pair arithmetic with a worked case of each sign of q and in both orders (tests/test_thesis.py::test_pair_with_positive_charge, test_pair_with_negative_charge, test_pair_in_both_orders), and the closed forms of the merged reading, the pair and the trim set against a sympy derivation from charge conservation on X, with equation A.1 and every sequence of table A.1 (tests/test_derivation.py). The dual sequence as the sequencer's mode 1, with its phases in every clock and codes of both signs (tests/test_sequencer.py::test_measurement_clock_by_clock, test_codes_of_both_signs). Not built yet: the pair bench that uses it (signoff/pending, capfe:sequence:pair).
   * - 5
     - The range budget started at mid code with typical values, so a 4 % difference with 500 fF added could end at code 0 or 1023 and read 0.5 fF wrong without a flag.
     - serious
     - Every share at its worst corner, the span divided by 0.9, the Cr - Cs mismatch and kT/C added, the reset code offset by the S3 share, and an end-code flag in the sequencer.
     - The sizing tests of the budget: every share added and divided by 0.9 (tests/test_sizing.py::test_span_adds_every_share), the mismatch share against a hand calculation (test_mismatch_share_by_hand), the worst corner of each share named and following the facts in either order (test_worst_corners_are_named, test_worst_corner_follows_the_facts_in_either_order), the offset reset code with its window inside the codes (test_review_5_reset_code_and_window_fit_the_codes), and the sequencer's end-code flag on codes 0 and 1023 and the codes next to them, in either conversion (tests/test_sequencer.py::test_end_code_flag). Not built yet: the crossing run at the range edge.
   * - 6
     - One DAC MSB unit removed cannot fail the 0.1 fF dC error row, because it moves a reading by 1 LSB only where the two codes straddle code 512.
     - serious
     - The required entry is kept as a listed miss with this arithmetic, and an own check of the DAC step from code 511 to 512 at D catches the same patch.
     - The DAC step bench's own row dac_msb_step (the step from code 511 to 512 at D, 0.5 to 1.5 mean steps at the three corners and in 40 samples, doc/capfe_dac.md) and the fault msb_unit_step, which removes one b9 unit from schematic and layout and fails that row in signoff's run of capfe90. The entry msb_unit_dc_error plants the same patch on the dC error row of 3 %. On capfe90 the calibration codes lie near 500 and the measurement codes of the planted cases above 512 (536 to 752 at the three corners), so those readings straddle code 512 and the missing unit moves each by about 1 LSB (0.011 fF), well inside the 0.1 fF row. The entry is therefore expected to miss and is listed in signoff/pending, as the plan foresaw. In the CI run of commit 565870f it missed: dc_error_3 read 0.029, 0.017 and 0.031 fF at tt, ss_cold and ff_hot with the unit removed.
   * - 7
     - VCM noise was missing: with 5 uA and 1 pF it is about 64 uV rms, 0.066 fF at 3 sigma with 500 fF added.
     - serious
     - A budget of 15 uV rms at the reference input, met by about 20 pF of decoupling or by sampling VCM on a matched node when S3 opens.
     - The sizing's VCM line, 24.4 pF for 15 uV at 125 C against the review's 64 uV for 1 pF (tests/test_sizing.py::test_review_7_vcm_decoupling), and the kT/C study, which sets a seeded transient and .noise against sqrt(kT/C) (tests/test_ktc.py::test_noise_study, test_transient_study). capfe_switch samples VCM onto a hold capacitor as S3 opens, instead of decoupling it, so VCM's noise freezes and cancels; the VREF noise of that cell is set against kT/C_H at three corners (make switch-benches, doc/capfe_switch.md). Not built yet: the comparator's .noise run with VREF.
   * - 8
     - The CI budget did not fit 2 cores.
     - serious
     - Spec faults run on the three corner rows only, RC extraction only while one extraction takes at most 3 minutes, and a make target that times one measure run and one extraction.
     - The measure bench and make measure-study time one run of each form, and doc/capfe.md gives the extraction times of capfe (4 s with resistance). The fresh-clone run of commit 565870f, with the whole capfe, the measure bench at every corner and sample and its two faults, took 38 min 6 s on 8 cores with 169 core minutes of CPU, over the 30-minute target (signoff/pending, capfe:budget:ci_timing); it was not held to 2 cores. Earlier whole runs of .ci/run so far, each from a fresh clone of main with the command ``env -i PATH="$PATH" PDK_ROOT=/opt/pdk HOME= CI=true bash .ci/run`` on this machine's 8 cores, on 2026-12-23: commit 3112f7a (capfe_caps and capfe_switch) 1 min 27 s, commit 7190b41 (with capfe_dac) 4 min 0 s, and commit 3c78045 (with capfe_cmp and its benches) 16 min 50 s, of which capfe90's signoff run took about 11 min, most of it the three runs of cmp_step at 370 to 470 s each. Other simulations shared the machine during the first two. None of these was held to 2 cores; an earlier run of capfe_caps and capfe_switch only took 1 min 58 s with taskset to 2 cores. The RC extraction of every cell, capfe_dac and capfe_cmp included, takes under 5 s.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Rule taken
     - State
   * - 1
     - C_T of about 3.6 fF joined between the X pin and an outside driver steps with any stray capacitance from the driver's lead to X. 1 fF of stray makes LSB_fF 22 % low, and 0.14 fF already uses the whole 0.1 fF row. An ideal C_T in the bench hides this.
     - The trim bench will carry the worst driver-to-X stray, and the error budget will give it a line. A larger known capacitor with a proportionally smaller known step is the first fix to try.
     - The case holds for the plan: with the 3.4 fF C_T of capfe90, 1 fF of stray reads the 3 % difference 0.61 fF low (tests/test_review.py::test_second_review_1_the_case_holds_for_the_plan), and 0.14 fF already moves it past 0.1 fF, a listed miss kept as an expected failure (test_trim_tolerates_the_driver_stray). The trim bench is not built yet. Listed in signoff/pending as capfe:review:trim_stray.

Review of the sizing, after capfe_caps and capfe_switch
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The gate-drain capacitance of a 93.86/2 um pair feeds PRE back onto the floating X, so the charge gain dV(PRE)/dQ(X) was 1/(29 fF) instead of 1/(2.7 fF), and the noise referred to X over two decisions used all of the error budget.
     - serious
     - The pair is sized for charge gain and noise, its X-side drain is cascoded, and the noise budget refers the preamplifier and the latch through the charge gain.
     - capfe_cmp's cascode (MC) and the sizing's charge-gain and noise model with a hand-calculated case each (tests/test_cmp_cell.py); the own rows cmp_pre_move (PRE's move for 0.5 LSB at X over the latch's rms noise, with C_X and C_X + 500 fF) and cmp_noise (.noise, referred to X per decision) at the three corners on the extracted cell, in both signoff configurations (doc/capfe_cmp.md).
   * - 10
     - A single-ended PRE has no usable latch threshold, so a latch against a fixed level ends every conversion at a code limit.
     - serious
     - The latch compares PRE with PRE's own level held on HOLD when RST falls, and the latch's residual offset, referred to X, is a share of the calibration window.
     - capfe_cmp's HOLD switch and capacitor, the sizing's window share of the latch and HOLD with its test (tests/test_cmp_cell.py), and the own row cmp_step (the smallest step at X resolved in both directions after a reset, at most 0.5 LSB) at the three corners. Not run yet: the same row in mismatch samples.
   * - 11
     - The reset loop had 44.6 and 46.6 degrees of phase margin, and below 0.4 V on PRE S3 leaks from X.
     - serious
     - At least 60 degrees with C_X and C_X + 500 fF, from the stage's own compensation, and PRE kept above 0.4 V.
     - The own row cmp_phase_margin (loop gain of capfe_cmp with capfe_switch's S3 onto C_X and C_X + 500 fF) at the three corners on the extracted cells, set against a step response's overshoot in tests/test_cmp_bench.py. Not run yet: the reset-settling transient of X to 0.1 LSB, which waits for the whole block.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The CI budget does not close at 140 s per measure run.
     - blocker
     - The Monte Carlo samples run a short form of the measure bench at a faster clock, and a make target compares both forms on five samples.
     - The measure bench's corners run the full form and its mismatch samples a sample form of the trim and the 0 % case, with the truth instance in a twin deck (doc/capfe.md). A faster clock was studied and set aside: at 500 kHz the codes moved by up to 10 codes, and a run cost 15 s against 18 s, because the cost follows the switching events (make measure-study). The CI timing on 8 and 2 cores is in row 8 and signoff/pending (capfe:budget:ci_timing).
   * - 13
     - A floor of half of A/C_X rejects a good cascoded stage and passes a stage with a gain of 20.
     - serious
     - An absolute floor: PRE moves at least three times the latch's rms noise for 0.5 LSB at the largest C_X.
     - The own row cmp_pre_move at the three corners, with the latch's rms noise taken from the comparator study and named in the sizing report (doc/capfe_cmp.md).
   * - 14
     - The trim source swung from VSS to VDD on 340 fF, about 32 000 LSB.
     - serious
     - The trim source steps by exactly VDD times the ratio, and a truth run checks C_T within 0.1 %.
     - The measure bench steps C_trim (340 fF on capfe90) by exactly {vdd} times trim_ratio (1 %) from the same parameters, with a 1 fF stray from the trim lead to X, and its truth run of the trim checks C_T within 0.1 % in every run (trim_truth_error_pct, -0.013 %, -0.014 % and -0.009 % at tt, ss_cold and ff_hot on capfe90). The trim measurement stays clear of the end codes on the mended comparator.

Probe of simulation accuracy
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Integrating the holding source's current with meas INTEG lost about 300 aC across a switching edge.
     - serious
     - The truth is measured in a way that conserves charge by construction and checked against C times the supply step.
     - The measure bench's truth meter, an ideal charge amplifier (gain 1e6, 10 fF feedback) holding X of a twin instance of the extracted capfe, set against C times the supply step on an ideal 2.7 fF plant within 0.1 % (tests/test_measure_bench.py). The truth of the 0 % case, 0.033 fF, equals the extracted imbalance of X to BR and BS (0.031 fF).
   * - 16
     - A floating node on 1024 cap_cmim units drifted by 0.5 to 1.9 LSB over 230 us, depending on the step options.
     - serious
     - The drift is measured on the block, the step options are chosen where it is least, and it gets a line in the error budget.
     - The dac bench prints D's drift with nothing switching (dac_drift_lsb, within 0.002 LSB over 2.8 us on the extracted capfe_dac), and make dac-steps and make dac-timing compare step options on it (doc/capfe_dac.md). On the whole block, make measure-study runs capfe with RST low and nothing switching over one merged measurement at two steps and two step options: about +1 LSB at the chosen options (trapezoidal rule, reltol 1e-4) at both a 100 ns and a 10 ns step, and +0.81 and -0.76 LSB with Gear (doc/capfe.md). The error budget has no line for it yet.
