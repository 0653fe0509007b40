Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirements and the plan only. The first table keeps their
findings, the second the cases of a later reading of the plan. Each row names
the bench or test that covers it; a planned test is marked as such and stands
in ``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 32 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - fatal
     - Hard-switched adder pairs give the 0- and 45-degree lines third
       harmonics of opposite sign; after the output pole the crossings move
       and the crossing detector steers the search to code 0.
     - The LO path is linear up to the adder outputs (17 mV per side at the
       bases); limiting starts in the LO drivers, and the detector taps after
       them with the 45-degree line on opposite multiplier ports.
     - ``calibrated`` prints each adder's searched code beside the code of
       least FFT error (``adderK_code``, ``adderK_best_fft_code``);
       ``untrimmed`` prints ``adder_h3_pct``.
   * - 2
     - serious
     - At 0 dBm the balun cuts off, its third harmonic passes the polyphase
       filter in the wrong sequence and moves I and Q apart.
     - 10 dB rppd pad with the 50 Ohm match kept, degenerated and cascoded
       common-base and common-emitter pair.
     - ``untrimmed`` prints ``balun_h3_pct`` and ``iq_error_deg`` at 0 dBm.
   * - 3
     - fatal
     - Three Vbe in series from a balun collector to an adder tail need more
       than the supply.
     - The polyphase outputs reach the adders through cap_cmim couplers;
       the adder bases hang 0.55 V below vcc.
     - ``chain`` at every corner, with ``vce_min_v`` printed.
   * - 4
     - serious
     - The balun's common-emitter device and the PTAT core see more than
       1.5 V.
     - Pad, cascodes with bases hung from vcc; the PTAT x8 group sits below
       a 2.9 kOhm drop.
     - ``vce_max`` row (``stress`` at 2.7 V, every corner).
   * - 5
     - serious
     - Follower-driven bases near vcc give an adder's off device about
       1.7 V.
     - Coupled adder bases 0.55 V below vcc, loads through a shared
       collector resistor; the detector likewise.
     - ``vce_max`` row, ``stress`` with the detector on and off.
   * - 6
     - serious
     - npn tails mismatch by 14% sigma, 4 degrees per adder.
     - Tails, unit cells and sinks are sg13_lv nMOS; precision pairs are
       separate instances.
     - ``spread_before_trim`` (``untrimmed``, 20 seeds at slow_hot) and
       ``trim_range`` at every corner.
   * - 7
     - fatal
     - One detector with single-instance pairs has 2.2 degrees sigma of
       offset; only 38% of draws calibrate.
     - Two-pass search with the neighbour selectors swapped, code kept as
       floor((first + second) / 2).
     - ``spacing_error_mismatch`` (``trimmed``, 5 seeds at slow_hot) and
       ``calibration_yield`` (planned, model).
   * - 8
     - serious
     - The trimmed-spacing budget summed to 2.39 degrees.
     - Twelve cells a side at about 1 degree a step, two-pass search.
     - ``trim_step``, ``trim_range``, ``spacing_error`` rows;
       ``calibration_yield`` planned.
   * - 9
     - minor
     - The search had to reach 5.75 degrees against 5.66 available.
     - Twelve cells give +/-6 degrees.
     - ``trim_range`` and ``spread_before_trim`` rows.
   * - 10
     - serious
     - At the LO band edges a 1 ns window is not whole: 0.5 degree of phase
       error and 0.9 dB of power.
     - The extractor takes whole periods of every tone and refuses a window
       that is not.
     - ``tests/test_phase.py``: known phases at 18.75 and 20.75 GHz in 4 ns
       windows, and a refused non-whole window.
   * - 11
     - serious
     - With a 10 us supply ramp the search runs before the supply is up and
       every code runs to an end.
     - FSM starts on start after bias_ok and a settling count, raises det_en
       one decision early, flags range_end.
     - FSM bench cases (planned with the FSM); the transistor search already
       prints ``adderK_range_end``.
   * - 12
     - minor
     - CI time estimated at 23 minutes on 8 cores.
     - Time the whole-chain run first; record bench times.
     - ``.ci/run`` prints its duration; the README keeps the bench times.
   * - 13
     - minor
     - Single-ended LO leakage exceeds the differential figure.
     - Both are printed.
     - ``calibrated`` prints ``lo_if_isolation_se_db``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 30

   * - #
     - Case
     - Outcome
     - Covered by
   * - 1
     - A detector offset of 2.5 sigma pushes one pass off the end of the trim
       range, and the mean of the passes is then wrong.
     - Open. The passes print their results and range_end; the detector's
       offset in degrees is not yet measured over seeds.
     - ``trimmed`` (5 seeds, slow_hot) prints both passes; listed in
       ``signoff/pending``.
   * - 2
     - The watched 45-degree selector drives two multiplier ports and the
       neighbours one, a delay that the swap does not cancel.
     - Fixed in the detector: each neighbour selector drives a dummy
       multiplier port, so the three selector paths carry equal loads.
     - ``calibrated`` (searched code against the code of least FFT error).
   * - 3
     - Isolation on differential power hides common-mode LO leakage.
     - Fixed: ``lo_if_isolation_db`` counts the total 20 GHz power in both
       50 Ohm loads, common mode included.
     - ``calibrated`` and ``chain``; ``tests/test_figures.py``.
   * - 4
     - Nothing checks that the real filter and comparator decide within the
       80 ns that the FSM allows.
     - A carrier-free detector bench steps the multiplier output and times
       cmp (block bench); not yet a row at every corner.
     - ``benches/blocks/detector_settle_tb.sp``; listed in
       ``signoff/pending``.
   * - 5
     - Rounding the mean of the passes can add half a step.
     - Fixed: the code kept is floor((first + second) / 2) in the search.
     - ``tests/test_search.py``.
   * - 6
     - bias_ok can release the search before the supply or the LO is valid.
     - Not built yet (FSM): the port table states that start may rise only
       with vcc at 2.3 V or more and the LO present, and that a new start
       repeats the search.
     - README port table; FSM bench planned.
