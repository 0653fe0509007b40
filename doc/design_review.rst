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
       ``calibration_yield`` (``yield``, 500 draws on the model).
   * - 8
     - serious
     - The trimmed-spacing budget summed to 2.39 degrees.
     - Twelve cells a side at about 1 degree a step, two-pass search.
     - ``trim_step``, ``trim_range``, ``spacing_error`` rows;
       ``calibration_yield`` (``yield``).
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
     - ``fsm`` bench: a start during a supply ramp, cmp stuck at 0 and 1 and
       range ends (``fsm_bench`` row); the transistor search prints
       ``adderK_range_end``.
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
     - A carrier-free bench steps the multiplier output and times cmp at
       every corner, against the 60 ns after which the FSM reads cmp.
     - ``detector_settling`` row (``benches/detector_settling.sp``).
   * - 5
     - Rounding the mean of the passes can add half a step.
     - Fixed: the code kept is floor((first + second) / 2) in the search.
     - ``tests/test_search.py``.
   * - 6
     - bias_ok can release the search before the supply or the LO is valid.
     - The FSM waits for bias_ok to stay high for 512 clocks after start,
       restarts that count when bias_ok falls, stops a search that loses
       bias_ok and runs it again, and a new start repeats the search. That
       the LO is present is still the SoC's to ensure (datasheet port table).
     - ``fsm`` bench ramp case (bias_ok up, down and up again);
       ``fsm_reset``.

Review of the revision
----------------------

The revision after the first landing (drivers that limit at every corner, node
rules for the LO path, a detector with more slope and less offset, the operating
current with the detector off, and a CPU budget for the sign-off) was reviewed by
one reviewer in the same way. Its findings, and the faults measured on the first
cut that prompted the revision, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 32 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - fatal
     - The swap cancels offsets after the multipliers, not selector or port
       delays, so a slow neighbour selector parks both passes late.
     - Uncancelled detector delay budgeted at 0.3 degree sigma; selectors
       and multipliers under the LO path's node rules.
     - ``trimmed`` prints each adder's searched code beside its code of least
       FFT error (``adderK_code``, ``adderK_best_fft_code``) for every seed;
       the detector's seeded block bench gives the uncancelled delay
       (``doc/detector.rst``).
   * - 15
     - serious
     - Rounding the mean of the two one-sided passes up adds half a step.
     - The code kept is floor((first + second) / 2).
     - ``tests/test_search.py`` (first + second odd, both orders); the
       transistor search checks every kept code against the rule.
   * - 16
     - serious
     - A PTAT swing on resistor loads cannot stay within 15% of tt in volts.
     - The criterion is the swing in units of kT/q at the core bases.
     - ``chain`` prints ``lo_swing_mv`` and ``lo_swing_vt`` at every corner;
       ``function`` row at every corner.
   * - 17
     - serious
     - A 0-degree line crosses three nodes of about 0.56 degree sigma each,
       about 0.97 degree against 0.6.
     - The 0-degree line budget is set node by node before the drivers are
       redrawn.
     - ``doc/line_budget.rst``; ``make mismatch-study``
       (``doc/mismatch_study.rst``); ``spacing_error_mismatch`` row.
   * - 18
     - serious
     - Nine searches of 32 readings on most of the chain's devices do not fit
       150 CPU-minutes at the first cut's transient speed.
     - One transient a search for all four quadrants, 1.5 ps steps at reltol
       1e-3 on the LO path (within 0.02 degree of a 0.25 ps, 1e-4 reference),
       trapezoidal 0.5 ps steps on the whole chain (within 0.05 dB), fewer
       PSP devices in the calibration cells and the detector.
     - ``.ci/run`` prints its duration; the README's bench table gives each
       bench's CPU-minutes from one whole run. The last, on commit c0e0393,
       took 372 CPU-minutes and 67 minutes, over the budget (``sim_budget``
       in ``signoff/pending``).
   * - 19
     - minor
     - The plan's unit current gave 0.93 degree steps and 5.57 degrees of
       range; four-instance pairs at 3 mV a code still left 2.6 degrees of
       detector offset at 3 sigma.
     - Unit current 0.03 of the fixed tail; detector slope of 5 mV a code or
       more.
     - ``trim_range`` and ``trim_step`` rows; ``trimmed`` prints
       ``adderK_offset_steps`` ((first - second) / 2) for every seed.
   * - M1
     - fatal
     - Measured: the drivers' last stage did not limit at the slow corners,
       and the gain fell to -10.7 dB (slow_cold) and -32.7 dB (slow_hot).
     - Drivers redesigned to limit at every corner with a PTAT swing.
     - ``function`` and ``conversion_gain`` rows at every corner; ``chain``
       prints the swing ratio of the last stage.
   * - M2
     - serious
     - Measured: per-adder sigma of 1.1 to 2.6 degrees from the drivers'
       first-stage pairs at slow_hot.
     - Node rules and the node-by-node budget.
     - ``make mismatch-study``; ``spacing_error_mismatch`` row.
   * - M3
     - serious
     - Measured: the same code read -1.73 mV and -0.61 mV at two decisions
       of one search, more than a step apart.
     - Every search ends with a repeat reading of its last code.
     - ``calibrated`` and ``trimmed`` print ``settle_steps_max``, which must
       stay under 0.2.
   * - M4
     - serious
     - Measured: the comparator threshold moved by up to 13 mV with
       mismatch against 0.7 mV a code, so both passes ran to the ends.
     - Detector with at least 5 mV a code and four-instance pairs.
     - ``trimmed`` (5 seeds at slow_hot) prints both passes and
       ``adderK_range_end``; ``spacing_error_mismatch`` row.
   * - M5
     - minor
     - Measured: the supply current was taken with det_en high.
     - ``chain`` takes ``ivcc_ma`` with det_en low, and ``calibrated``
       prints ``ivcc_calibration_ma`` over the search's reading windows.
     - ``supply_current`` row.

Review of the detector change
-----------------------------

The detector of the revision (selectors ahead of two multipliers) was replaced by
eight always-on Gilbert cells, two a quadrant, with a product mux, because the
selectors were slow and their delays did not cancel. A fresh reviewer worked the
changed plan through with the specification alone, by hand and with short
Python sums, before the change landed.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 32 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - fatal
     - The swap inverted the product in the mux, after the cells, so cell
       offsets were the same in both passes: 1.9 degrees sigma for the mean
       of two passes at slow_hot, and about 16% of draws within 2 degrees.
     - Each cell has a straight and a crossed lower pair, and swap steers the
       cell's tail between them; the mux no longer inverts. The cells'
       switching offsets still act like line delays and are inverted with the
       product, so 1.1 degrees sigma remains (open, ``detector_offset`` in
       ``signoff/pending``).
     - Seeded detector block bench (``doc/detector.rst``);
       ``spacing_error_mismatch`` row; ``trimmed`` prints
       ``adderK_offset_steps``.
   * - D2
     - serious
     - Both passes round the same way, so floor of the mean is off by up to
       1.5 steps for a search that returns the last code below the balance.
     - None: each pass returns the first code at which cmp falls, the
       smallest code at or above the balance, and floor of the mean then
       leaves less than one step either way (0 to 1 step without offset),
       which the budget's one step holds. The suggested floor + 1 would fit
       the other kind of search and would add a step here.
     - ``tests/test_search.py``; the ``fsm`` bench's cases of every code;
       ``yield`` compares the FSM's codes with the reference on every draw.
   * - D3
     - serious
     - The comparator's input common mode may saturate its pair at 2.7 V
       and 95 C, a combination of no locked corner.
     - Checked on the detector block bench at 2.7 V and 95 C
       (``doc/detector.rst``).
     - ``stress`` (Vce at 2.7 V at every corner) for the upper bound; the
       smallest Vce at 2.7 V and 95 C is a block bench figure only.
   * - D4
     - serious
     - Nine sequential searches of 36 readings at 0.5 ns settling need about
       100 of the 150 CPU-minutes.
     - The four quadrants are searched in lockstep in one transient, each on
       its own product nodes, with each quadrant's threshold through the mux
       and comparator from DC sweeps at the same corner and seed.
     - README bench table (CPU-minutes of each bench in one whole run).
   * - D5
     - serious
     - The quasi-static search bypasses the filter's and comparator's
       dynamics and the FSM's 80 ns decision time.
     - The carrier-free ``detector_settling`` row drives filter and
       comparator at a quarter-code overdrive at every corner; the FSM's
       timed search runs against the model through d_cosim. The FSM reads
       cmp six clocks after a code step, so the row allows 60 ns.
     - ``detector_settling`` row (60 ns); ``fsm`` bench.

Review of the LO waveform change
--------------------------------

The plan reviewed here raised the LO driver's limiter loads from 300 to
390 Ohm with 3 fF on each output, which departs from the plan's node poles
and its 90% of I*R. A fresh reviewer worked it through with the specification
alone, by hand, before the change landed. The loads that landed are 345 Ohm,
with the core's RF base level about 0.06 V higher (row W4). Row W0 is the
fault that prompted the change.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 32 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W0
     - fatal
     - With ff devices at 27 C, and at 95 C and 2.3 V, the core bases see a
       nearly square LO and each class-C pulse lasts an 80 GHz period
       (-11.1 and -12.4 dB).
     - Larger, rounded limiter swing (``doc/failures.rst``).
     - ``conversion_gain_fast_hot_low``, ``conversion_gain_fast_typical``.
   * - W1
     - fatal
     - The supply current at tt is 87.4 mA against 80 mA.
     - None in this change, which adds no current. The row was unmet before
       and stays open.
     - ``supply_current`` row, ``signoff/pending``.
   * - W2
     - serious
     - The limiter reaches 0.64 of its new I*R at slow_hot, so the linear
       path's spread reaches the core, and the LO band edge at 20.75 GHz
       with slow passives could take slow_hot below -7 dB.
     - None to the circuit. With 345 Ohm the gain at slow_hot rose from
       -6.9 to -6.3 dB, and copies of the chain deck at slow_hot read -8.9 dB
       at 20.75 GHz and -3.5 dB at 18.75 GHz, against -9.1 and -4.8 dB before
       the change. The upper edge misses -7 dB before and after, outside the
       rows, which are at 81 GHz.
     - ``conversion_gain`` row at slow_hot; ``band_edge_gain`` in
       ``signoff/pending``.
   * - W3
     - serious
     - The smallest Vce in the chain at ff, 95 C and 2.3 V is 0.19 V.
     - None in this change. The device is a detector cell's quad device,
       which is idle in operation; the driver's pull-down sink reaches 0.25 V
       at that crossing.
     - ``chain`` prints ``vce_min_v``; ``crossing_lo_driver_vce`` in
       ``signoff/pending``; ``doc/crossings.rst``.
   * - W4
     - serious
     - A larger swing may take an npn13G2 past 1.5 V at 2.7 V.
     - The stress bench found the RF quad at 1.57 V at slow_cold with
       390 Ohm, from the deeper dips of the group nodes and the larger IF
       swing at -12 dBm. A 0.17 V higher RF base level held it, but cost a
       mismatch draw its operating point at fast_cold, so the loads are
       345 Ohm and the level is about 0.06 V higher, which gives 1.42 to
       1.49 V at the four corners and 1.47 V with ff devices at 95 C and
       2.7 V (``signoff sim`` of ``stress`` on commit c0e0393).
     - ``vce_max`` row.
   * - W5
     - serious
     - The two new rows each run the search and the chain once more.
     - None. They run ``calibrated`` at two more conditions, which the
       README's bench table counts.
     - ``sim_budget`` in ``signoff/pending``.
