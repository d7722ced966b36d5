Design review
=============

The plan was handed, with the requirements, to reviewers who had no part in it. Each worked concrete cases through the whole design, one kind of failure each (ordinary operation, limits and mode changes, budgets), and reported only faults with a failing case. The plan was fixed for all ten findings below and no requirement was eased. The last column says whether the test or run that covers a finding is built, and what it showed.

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
     - ``div_reset`` bench (divider from its operating point, ``rst_n`` only). Lane deck driven by ``rst_n`` alone. Logic bench reset case with the held clock.
     - built: ``div_reset`` starts clean at tt and ss, and the lane carries data from ``rst_n`` alone; logic bench planned
   * - R2
     - Calibration turned the summer main pair off. The front-end offset was never trimmed, the summer common mode rose by about 120 mV, and an active tap 2 let the trim land anywhere within ±h2.
     - high
     - The main pair stays on. ``cal_en`` shorts the CTLE input with a transistor switch and drives both tap-2 gates alike. The DAC has 4 mV steps over ±252 mV.
     - ``cal_cm`` bench (summer output common mode in both modes). Slicer bench with seeds, model residual offsets and the lane with the fixed seed are planned.
     - partly built: the summer common mode moves 1.3 mV at tt
   * - R3
     - The operating point carries only the CML currents, so eight lanes step about 70 mA onto the mesh when the clocks start and ring at the anti-resonance through the counted bits.
     - high
     - A bench pre-bias source at each mesh node carries the mean clocked current and is switched off as the clocks start.
     - Row ``supply_settled`` (lane, ``supply_drift_mv``). The ``pdn`` bench prints the settling time.
     - built: 0.03 mV drift at tt
   * - R4
     - No bench stepped an interpolator code. At a quadrant crossing five code bits change together and a quadrant switched first gives a 29 ps jump and a runt edge.
     - medium
     - ``rx_pi`` registers its code on its own divided clock and switches a quadrant only while the outgoing phase has zero weight.
     - PI bench stepping every code both ways across the wrap. Row ``pi_code_step``.
     - planned
   * - R5
     - The edge slicers sampled the gain stage and the data slicers the summer, so the summer delay moved the data samples off the summer-eye centre.
     - high
     - The edge slicers take a replica summer with its taps off and the same load. The CDR adds a signed skew.
     - Lane wiring (replica summer). The lane prints the data sampling instant against the summer-eye centre. Row ``model_phase_agreement``.
     - lane built: the data clock edge sits 0.07 UI before the eye centre at tt; row planned
   * - R6
     - A resolved decision was valid for only one UI after the mux, so the demux window shrank to 15 ps and tap 2 could take the wrong sign.
     - high
     - A latch per half holds each resolved decision for 2 UI and drives tap 2 and the demux. The odd demux takes the quadrature phase.
     - ``dfe_select_tt`` bench with disagreeing speculative pairs while the other half changes. PRBS rows.
     - built: no wrong decision at tt or ss
   * - R7
     - The model knew the interpolator's table but not the clock-path delay, so the transistor lane, which takes the model's codes open loop, could sample outside the slow-corner eye.
     - high
     - The model takes the data and edge clock-path delays from block simulations at the corner.
     - Row ``model_phase_agreement``. The lane reports the early/late balance of the counted edge samples.
     - planned
   * - R8
     - Votes taken on 32-bit words reached the interpolator 3 to 4 words late, and the bang-bang dither ate most of the slow-corner eye.
     - high
     - The proportional path votes on each 8-bit ``clk_2g`` chunk, so an edge sample reaches the interpolator within 3 ns.
     - Logic bench latency print. Rows ``jtol_4mhz``, ``jtol_100mhz``, ``frequency_offset_tolerance``.
     - planned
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
     - ``slicer_clkq`` and ``summer_step`` benches at ss, then again with doubled wire loads.
     - built at tt and ss (30 and 35 ps to the latch, 10 ps tap settling); doubled loads planned
