Design review
=============

The plan was handed, with the requirements, to reviewers who had no part in it. Each worked concrete cases through the whole design, one kind of failure each (ordinary operation, limits and mode changes, budgets), and reported only faults with a failing case. A second reading of the first transistor lane gave R11 to R17, and a second reading of the plan gave the cases S1 to S3, which were worked out on paper and then each simulated here at the shortest bench that shows it. A reading of the trained lane gave R18 to R25, found on the sign-off run's raw files with a reader and an eye fold written apart from the project's code. The plan was fixed for every finding below and no requirement was eased. The last column says whether the test or run that covers a finding is built, and what it showed. Figures name their bench; unless a row names another run, a figure is from the sign-off run in CI on 9b5b1c5 of 22 December 2026, which the release run of the same day on the same sources repeated figure for figure; "model" marks a figure of the link model, every other figure is from the transistor schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The logic held the divider in reset, so ``clk_2g`` and ``clk_word`` stopped and the synchronous reset release and every time-out waited for edges that never came.
     - high
     - ``rx_div`` is reset by ``rst_n`` alone, through a synchroniser on its own input clock. Nothing in the logic can stop ``clk_2g``.
     - ``div_reset`` bench (divider from its operating point, ``rst_n`` only). Lane deck driven by ``rst_n`` alone. Logic bench reset case, with ``clk_2g`` held while ``rst_n`` is low.
     - built: ``div_reset`` starts clean at every corner, the lane carries data from ``rst_n`` alone, and the logic bench's reset case passes with no unknown output
   * - R2
     - Calibration turned the summer main pair off. The front-end offset was never trimmed, the summer common mode rose by about 120 mV, and an active tap 2 let the trim land anywhere within ±h2.
     - high
     - The main pair stays on. ``cal_en`` shorts the CTLE input with a transistor switch and steers tap 2 by ``cal_sign`` (R11). The DAC has 4 mV steps over ±252 mV, and the front end has its own trim (R12).
     - ``cal_cm`` bench (summer output common mode in both modes). Slicer bench with 20 seeds, the model's seeded offsets, and the lane with the fixed seed at every corner.
     - built: the summer common mode moves 1.3 mV at tt; slicer bench and seeded lane as in R11 and R12
   * - R3
     - The operating point carries only the CML currents, so eight lanes step about 70 mA onto the mesh when the clocks start and ring at the anti-resonance through the counted bits.
     - high
     - A bench pre-bias source at each mesh node carries the mean clocked current and is switched off as the clocks start.
     - Row ``supply_settled`` (lane, ``supply_drift_mv``). The ``pdn`` bench prints the settling time.
     - built: met at every corner with the seed (0.039 mV at tt, 0.060 mV at ss and 0.027 mV at ff in the sign-off ``lane`` bench)
   * - R4
     - No bench stepped an interpolator code. At a quadrant crossing five code bits change together and a quadrant switched first gives a 29 ps jump and a runt edge.
     - medium
     - ``rx_pi`` takes a Gray code through two flip-flops on its own divided clock, and the quadrant polarity and the unit slice switch on the same registered edge (R16, S1).
     - ``pi`` bench stepping every code both ways across the wrap with an unrelated update clock. Row ``pi_code_step``.
     - built: met at every corner on the thermometer interpolator, as R23 (3.20, 3.63 and 3.80 ps at tt, ss and ff, sign-off ``pi``). The binary interpolator had given 3.31, 3.33 and 5.38 ps, over the limit at ff (interpolator fast-corner failure note)
   * - R5
     - The edge slicers sampled the gain stage and the data slicers the summer, so the summer delay moved the data samples off the summer-eye centre.
     - high
     - The edge slicers take a replica summer with its taps off and the same load. The CDR adds a signed skew.
     - Lane wiring (replica summer). The lane prints the data sampling instant against the summer-eye centre beside the model's. Row ``model_phase_agreement``.
     - built: the lane's sampling instant, against the eye centre at the slicers' thresholds, lies within 0.031, 0.014 and 0.057 UI of the model's at tt, ss and ff (sign-off ``lane`` bench)
   * - R6
     - A resolved decision was valid for only one UI after the mux, so the demux window shrank to 15 ps and tap 2 could take the wrong sign.
     - high
     - A latch per half holds each resolved decision for 2 UI and drives tap 2 and the demux. The odd demux takes the quadrature phase.
     - ``dfe_select`` bench with disagreeing speculative pairs while the other half changes. PRBS rows.
     - built: no wrong decision at tt, ss, ff or the four crossed corners, on the doubled loads at the slicer's own delay (sign-off ``dfe_timing``). At ss on the doubled loads the deck's fixed 48 ps run reads 4 complement outputs 0.5 ps before they settle
   * - R7
     - The model knew the interpolator's table but not the clock-path delay, so the transistor lane, which takes the model's codes open loop, could sample outside the slow-corner eye.
     - high
     - The model takes the data and edge clock-path delays from block simulations at the corner, inside the same bench.
     - Row ``model_phase_agreement``. The lane reports the early/late balance of the counted edge samples.
     - built: the lane's sampling instant, against the eye centre at the slicers' thresholds, lies within 0.031, 0.014 and 0.057 UI of the model's at tt, ss and ff (sign-off ``lane`` bench)
   * - R8
     - Votes taken on 32-bit words reached the interpolator 3 to 4 words late, and the bang-bang dither ate most of the slow-corner eye.
     - high
     - The proportional path votes on each 8-bit ``clk_2g`` chunk, so an edge sample reaches the interpolator within 3 ns.
     - Logic bench latency print. Rows ``jtol_4mhz``, ``jtol_100mhz``, ``frequency_offset_tolerance``.
     - built: sample-to-code latency 1.20 to 2.73 ns in the logic bench; tolerance rows met on the model at every corner (1.5 UIpp at 4 MHz at every corner, 0.6, 0.45 and 0.6 UIpp at 100 MHz at tt, ss and ff, and 600 ppm, sign-off ``model`` bench)
   * - R9
     - With the package decap beyond L1, a 1 % match to the analytic anti-resonance and a 50 % peak reduction could not both be met.
     - high
     - Ck, Lk and ESR hang on the die side of L1, as in the equivalent circuit of "Design procedure of 25.8 Gbps/lane re-timer IC regarding power integrity" (section 4), with Lk·Ck resonating at the anti-resonance.
     - Rows ``pdn_antiresonance`` and ``pdn_peak_reduction``.
     - built: met at tt, ss and ff
   * - R10
     - StrongARM and SR latch at the slow corner take 41 to 48 ps, which left the h2 loop 7 to 14 ps before the DFE loads double.
     - medium
     - Budget 48 ps to the latch output and 20 ps for the mux. The summer settles to 90 % within 35 ps.
     - ``slicer_clkq`` and ``summer_step`` benches at ss, then again with doubled wire loads, and rx_dfe_select at the slicer's own delay.
     - built on the doubled loads in the sign-off ``dfe_timing`` bench (rows ``slicer_clock_to_latch``, ``summer_tap_settling``, ``dfe_unrolled_margin``, ``dfe_tap2_margin``): at ss 43.7 ps to the latch (34.4 ps on the 1× loads), 10.2 ps tap settling, 70 ps of unrolled-loop and 25.8 ps of tap-2 margin. The doubled loads first gave 48.6 ps to the latch, because the slicer kept a memory of its last decision; a clocked equalising device between the latch nodes mended it (slicer precharge failure note)
   * - R11
     - Under ``cal_en`` both tap-2 gates sat high, so the h2 current split across the tap pair and its mismatch put up to 8 mV on every slicer of a half, which mission mode does not have.
     - high
     - Under ``cal_en`` the tap-2 gates follow a static ``cal_sign``. rx_offset_cal finds each slicer's trim at both signs at the mission h2 code and keeps the mean.
     - ``slicer`` bench: the summer drives the slicers, every device seeded, trims found under ``cal_en`` and the residual measured in mission mode with d[n−2] toggling. Row ``slicer_offset_trimmed``.
     - built: 6.0, 4.0 and 5.0 mV at tt, ss and ff on the doubled loads, worst over 20 seeds and 80 slicers (dp0, dn0, e0 and the monitor; sign-off ``slicer`` bench of 22 December 2026)
   * - R12
     - The chain ahead of the summer has about 46 mV σ of offset, which with the slicer's own offset and h1 passes the ±252 mV slicer DAC on about 2 % of lanes.
     - high
     - A signed offset DAC in ``rx_gain`` (current into the loads of the stage ahead), trimmed first under ``cal_en``; each slicer trims the rest.
     - Row ``offset_range``. The seeded lane prints the front-end offset before and after its trim.
     - built: 5.11, 4.62 and 5.59 σ at tt, ss and ff on the doubled loads, the smallest of the data, edge and front-end parts (sign-off ``slicer`` bench of 22 December 2026), after the gain-stage DAC was enlarged twice, the range was read at the summer's balance and the edge slicers took a coarser step; the seeded lane trims the front end from −60, −38 and −70 mV to within 5.6 mV (sign-off ``lane``)
   * - R13
     - The threshold DAC's aux nodes settle with τ of 2.3 to 3.3 ns, so a search that moves one code a word stops late, and a model that treats the DAC as static passes at any dwell.
     - medium
     - Smaller resistances in the threshold DAC, a dwell of 12 words after each code change, and a model DAC that settles with the simulated time constant.
     - ``slicer`` bench prints full-scale settling to 1 mV. Logic bench case with a dwell shorter than the settling.
     - built: a full-scale step settles to 1 mV in 1.56, 2.31 and 1.06 ns at tt, ss and ff against a dwell of 12 words (24 ns); the short-dwell case leaves 35 mV where the default dwell leaves 1 mV
   * - R14
     - The lane's eye was measured against nominal thresholds, so the seeded front-end offset would cut the reported eye while the slicers see it whole.
     - high
     - The conditioned eye is taken free of thresholds. Each slicer's effective threshold is printed against its condition's eye centre.
     - Unit tests in ``tests/test_measure.py`` that shift a synthetic eye and its thresholds together. Lane figures with the seed.
     - built: the tests pass; the lane prints every threshold against its centre at every corner
   * - R15
     - The trained lane took the strongest CTLE code with h1 = h2 = 0, so no speculative pair or tap-2 loop ever carried data on transistors.
     - high
     - ``lane_dfe`` at ss sets the CTLE lower and takes h1 and h2 from the model.
     - Rows ``prbs_bits_dfe``, ``prbs_errors_dfe``, ``dfe_h1``, ``eye_height_dfe_ss``.
     - built: at ss on the doubled loads, 128 bits with 0 errors, h1 26.3 mV at the summer output and a 67.3 mV eye at the slicers' thresholds, at CTLE code 0 with h1 code 7 and h2 code 3 (sign-off ``lane_dfe``). The CTLE's weakest code first left only 15.7 mV on the model, so its fixed boost capacitor was removed (CTLE floor failure note)
   * - R16
     - In ``rx_pi`` the I unit slice turned on one or two gates after the code register at codes 15↔16 and 47↔48, but the polarity flipped later, so for about 20 ps the output took a wrong code's phase.
     - medium
     - The polarity and the unit slice switch on the same registered edge of the interpolator's own clock.
     - Row ``pi_code_step``, stepping every code both ways across the wrap with the update clock unrelated to the interpolator's.
     - built: as R4
   * - R17
     - A lane-length run costs 17 to 19 CPU minutes, so five of them and a second reference run would pass the 30 minute aim.
     - medium
     - The supply-jitter bench carries its ideal-supply replica inside its one lane run. No lane-length run passes 20 CPU minutes.
     - CI wall time recorded in the datasheet.
     - built: the ``psij`` bench carries the ideal-supply copy of rx_pi and rx_clkbuf with the lane's loads, and two copies on supply models with the aggressors off and in phase, inside its one lane run; 0.30 ps peak to peak on rising ``clk`` (the even half; the bench does not time ``clkb``) at ss against 3 ps (0.16 ps with the aggressors off and in phase; sign-off ``psij``). In one sign-off run in CI the lane-length runs took 18.0, 16.2 and 18.4 CPU minutes at tt, ss and ff and 16.3 for ``lane_dfe``, within 20, and in the last, with the flow added, 21.3, 19.8, 21.7 and 19.8; the ``psij`` run took 22.2, 25.0 and 25.0, and CI took 40.2 and 47.5 minutes and, with the flow, 79.3 against 30; these budgets are listed as open (CI wall time failure note). In the sign-off run in CI on 9b5b1c5, on a quiet machine with the thermometer interpolators, the lane-length runs took 14.5, 13.4 and 20.2 CPU minutes at tt, ss and ff (1.5 ps largest step at ff), 14.4 for ``lane_dfe`` and 19.3 for ``psij``, against 12, and CI took 39.7 minutes; these budgets stand in ``signoff/pending`` with their attempts
   * - R18
     - The conditioned summer eye let its level follow the phase, opening from the highest zero to the lowest one at each phase. Conditioned on the previous bit those stay apart before the crossing, so the width read 1.27, 1.24 and 1.25 UI at tt, ss and ff, the centre leaned early, and a slicer far off its condition's centre cost the eye nothing.
     - high
     - The eye is taken at each slicer's own threshold (trained code times its DAC step plus its own offset), one level for every phase, each half at its own dn and dp slicers, in the lane and the model by the same function. The threshold-free eye is printed beside it.
     - Unit tests in ``tests/test_measure.py``: a plateau eye that must read at most 1 UI, a threshold 20 mV off its centre that must cost 40 mV, each half at its own thresholds. Rows ``eye_height_ss``, ``eye_width_ss`` and the agreement rows.
     - built: the tests pass. The eye at the thresholds reads 201.5, 155.5 and 230.0 mV and 0.883, 0.816 and 0.892 UI at tt, ss and ff, against 208.1, 159.5 and 226.6 mV and 1.260, 1.238 and 1.230 UI free of thresholds, and the model agrees within 5.0 % on height, 0.8 % on width and 0.057 UI in phase (sign-off ``lane``)
   * - R19
     - The mission residual search spanned ±8 mV around the expected flip point in 5 halvings, so no slicer could read more than 7.75 mV whatever its trim did, and window hits were held to nothing. Only dp0 and the monitor were simulated.
     - high
     - The search spans ±32 mV in 7 halvings, to 0.5 mV, and a search that ends at its window's edge counts as a hit. dn0 and one edge slicer on a replica summer join dp0 and the monitor, each trimmed as rx_offset_cal trims it.
     - Rows ``slicer_residual_window`` (hits, 0) and ``slicer_offset_trimmed`` over dp0, dn0, e0 and the monitor and 20 seeds. Unit tests that plant a 20 mV residual, which the old window could not read, and residuals beyond the new window, which must count as hits.
     - built: 6.0, 4.0 and 5.0 mV at tt, ss and ff over 80 slicers, no window hit (sign-off ``slicer``). The wider window first showed residuals up to 16.75 mV at ff, which a 2 ps time step had made (bench time step failure note). The edge slicer trims the replica summer's offset as well, and its range over σ read 3.99 at ss, so the edge slicers now take a DAC step 1.15 times the data slicers' (edge trim range failure note)
   * - R20
     - The interpolator's codes, monotonicity and INL were taken on rising ``clk`` alone, where the odd half samples on rising ``clkb``, and the model took the complement skew of code 0 at every code.
     - medium
     - The ``pi`` bench takes every row figure on rising ``clk`` and on rising ``clkb`` and prints the worse. The characterisation sweeps each clock copy through eight codes and carries the complement skew at every code.
     - Rows ``pi_codes``, ``pi_monotonic``, ``pi_inl`` and ``pi_code_step`` on both edges. Unit tests in ``tests/test_pi.py`` with a worse ``clkb``, a worse ``clk``, a swapped and a missing ``clkb``.
     - built: the worse edge gives 64 codes, no backward step and INL 5.25°, 5.10° and 9.45° at tt, ss and ff (``clkb`` at tt and ss, ``clk`` at ff), and code steps as R4 (sign-off ``pi``). The complement's skew settles only five periods after a code change, so the sweep now holds each code twelve periods (complement skew failure note); it runs from −2.0 to −1.2 ps on the data copy at tt (sign-off ``pi``)
   * - R21
     - The model was held to the transistors only where both taps were zero, and the lane's edge samples took the new bit on 9 % of transitions at tt and 66 % at ff, so where a bang-bang loop on these transistors would lock was not where the model locked it.
     - medium
     - The lane prints the median data crossing at the replica summer output, at each edge slicer's threshold, against the edge clock, and it is held within 0.1 UI. ``lane_dfe`` is held to the three agreement rows. The model's edge clocks take the edge copy's own code table and complement skew, and the data clock path carries rx_div and rx_dfe_select.
     - Rows ``cdr_lock_agreement``, ``model_eye_height_agreement_dfe``, ``model_eye_width_agreement_dfe`` and ``model_phase_agreement_dfe``. Unit tests of ``measure.crossing_phase`` with known offsets, a level off the middle, swapped directions and an edge clock on the bit centres.
     - built: before the mend the crossing lay 0.086 UI after the edge clock at tt (``make lane``); after it the median crossing lies −0.017, +0.034 and +0.017 UI from the edge clock at tt, ss and ff (sign-off ``lane``; edge clock path failure note). ``lane_dfe`` agrees with the model within 0.7 % on height, 10.4 % on width and 0.064 UI in phase
   * - R22
     - The margin at 1e-12 assumed every slicer within half a DAC step of its centre, where 8 mV is allowed, and was read around the bathtub's own optimum, not where rx_core locks.
     - medium
     - The CTLE, h1 and h2 are chosen with every data slicer 8 mV off its centre. After training the margin is read left and right of the phases where rx_core locked, each half's, with each data slicer's residual from its trim and the model's slicer characterisation, and it is twice the smaller side.
     - Stretch row ``margin_1e12``. Unit tests of ``link.lock_margin`` with the lock centred, late, early and outside the bathtub, and one slicer off its centre. The bathtub plots mark the locked phases.
     - built: 0.646, 0.514 and 0.510 UI at tt, ss and ff, the right side the smaller (0.323, 0.257 and 0.255 UI), with residuals of −0.2 to +3.8 mV (sign-off ``model``); 0.698, 0.674 and 0.700 UI around the optimum with 8 mV on every slicer
   * - R23
     - At ff the interpolator's code step was 5.38 ps against 4, and 6.06 ps at ff_rc_high. Where all four binary weight bits changed (7 to 8 within a quadrant), a falling edge first moved the wrong way while the old slices turned off and the new ones turned on.
     - high
     - Each bank is 16 unit slices. Fifteen follow a thermometer decode of the folded weight and the sixteenth moves at the quadrant boundaries, so every code step moves one slice. Each slice has its own slave latch and an enable pair that switches together and crosses at mid-rail, so each half makes the new slice before it breaks the old one.
     - Row ``pi_code_step`` at every corner on both clock edges. The ``pi`` bench at ff_rc_high and ff_hot_low (``python3 benches/pi.py --corner <crossing>``), outside CI.
     - built: 3.20, 3.63 and 3.80 ps at tt, ss and ff, worse edge, with INL 5.25°, 5.10° and 9.45° (sign-off ``pi``), and 3.21 ps at ff_rc_high and 3.54 ps at ff_hot_low (``pi`` bench outside CI). What is left at ff is the bow of the phase curve, and at ss a 1.1 ps overshoot of the first falling edge after a step. Four variants tried on the thermometer interpolator are recorded in the interpolator fast-corner failure note. The interpolator grew from 448 to 728 devices, and the ``psij`` deck, which holds six of them, now runs without KLU (supply-jitter solver failure note)
   * - R24
     - The budget rows reported CI at 79 minutes and the flow at 141 CPU minutes, figures taken beside other heavy jobs, and the flow was the largest bench.
     - medium
     - Budgets are read from the sign-off run in CI on a clean clone with an empty HOME and nothing else running, and the run is named. The flow takes RVT and SLVT cells only, reuses the pin access of global routing, skips its metrics reports and lets idle threads sleep.
     - CPU seconds printed by every bench, CI wall time in the datasheet, the project's budget rows in ``signoff/pending``.
     - built: the sign-off run in CI of 22 December 2026 on a clean clone with nothing else running took 39.7 minutes; the flow took 2299 CPU s against 3366 before its cuts and still misses 25 minutes, as do the lane-length, psij, slicer and ff interpolator runs, each listed with its figure in ``signoff/pending``
   * - R25
     - The lane bench and the characterisation assumed the 14 dB channel's delay and tail: the pad pulse ran a fixed 8 ns, counting began at a fixed instant, the pad-peak search was fixed, and a closed eye ended in a division by zero.
     - medium
     - The pad pulse runs until it has died out, doubling up to 64 ns. The lane counts from the summer pulse's arrival plus a lead-in of at least its tail down to 1 % of the peak, and searches the pad peak around the arrival. A channel beyond the stated bounds or a closed eye stops the bench with a message.
     - Unit tests in ``tests/test_channel.py`` and ``tests/test_lane.py`` on synthetic pulses with a late peak and a slow tail, and on pulses that never die out.
     - built: the tests pass. Our own channel's echo near 7.8 ns, which the fixed 8 ns had cut, is now part of the summer pulse (116 UI against 75), and the first counted word holds bits sent 19 UI after the first at tt and ss and 15 UI at ff, captured within 1.1 ns of their pad peak (pad pulse span failure note)
   * - S1
     - Interpolator codes crossed from ``clk_word`` into each interpolator's divided clock as 6-bit binary buses, so a step from 31 to 32 could be captured torn and jump the phase by about 62 ps.
     - high
     - rx_core sends all three codes Gray-coded from registers, and every change (CDR step, skew, scan move) is one code step per update. ``rx_pi`` passes the code through two flip-flops on its own divided clock before the decode.
     - Logic bench figure ``pi_code_step_max`` over every case (row ``pi_code_single_step``). ``pi`` bench through the Gray-code path with an unrelated update clock (row ``pi_code_step``).
     - fixed: one code step at most over every logic case; the ``pi`` bench as R4
   * - S2
     - The input short leaves about a sixth of the far end's signal at the slicers, so a search on the share of ones could stop anywhere in a ±15 mV band.
     - high
     - Each trim is set midway between the codes that give 75 % and 25 % ones over the counted decisions. The model carries the simulated signal left by the input short in its calibration case.
     - Logic bench calibration with the far end transmitting, against the model's true offsets (row ``cal_with_line_signal``).
     - fixed: 1.0 mV worst residual in the logic bench
   * - S3
     - The demux data had no agreed launch edge against ``clk_2g``, so rx_core's rising-edge capture could take bits of the next chunk.
     - high
     - ``rx_demux`` changes its outputs on the fall of ``clk_2g``, half a period before rx_core's rising capture. rx_core's inputs are constrained in the flow with the smallest and largest fall-to-output delays simulated at ss and ff.
     - ``demux`` bench (rows ``demux_launch_on_fall`` and ``demux_word_errors``), which prints the fall-to-output delays at every corner. Input delays of the flow's constraints, rows ``flow_setup_slack`` and ``flow_hold_slack``.
     - fixed: no output change off a fall and no word error at any corner, 18.5 to 49 ps from the fall (``demux`` bench); the flow constrains rx_core's inputs with that window, and the routed rx_core holds +17.2 and +144.7 ps of setup and +12.5 and +2.2 ps of hold slack at the slow and fast corners with 5 % derate (``flow`` bench of ``.ci/run`` on 1e9d12c, 23 December 2026)
