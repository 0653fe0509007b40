Calibration logic
=================

``rtl/calib_fsm.sv`` sets the twelve-step codes of the four 45-degree adders at
power-up. It runs the two-pass binary search of ``rodoc/search.py``, one
quadrant after the other, on the detector's comparator, and then holds the codes
it kept.

Operation
---------

From reset every code sits at mid-scale 6 and the detector is off. A rising edge
on ``start`` asks for a search; the search begins once ``bias_ok`` has been high
for ``SETTLE_CLOCKS`` clocks (512, 5.12 us, a parameter). A fall of ``bias_ok``
starts that count again, so a start during a supply ramp waits.

The search puts every code back to 6, raises ``det_en`` and waits one decision
(eight clocks) before the first decision. Quadrants 0 to 3 then have two passes
each, the first with ``swap`` low and the second with ``swap`` high, and ``sel``
watches the quadrant under search. A pass starts from low = 0 and high = 12 and
has four decisions. A decision puts the middle code (low + high) / 2 on the
quadrant's pins, waits, and reads cmp through a two-stage synchroniser:
smaller_first = cmp XOR swap; if it holds, low = code + 1, else high = code. A
decision with low = high changes nothing but takes its time, so every pass has
four. The pass's result is low, the first code at which cmp falls. The quadrant
keeps floor((first + second) / 2), and ``range_end[q]`` is set when either pass
ended at code 0 or 12. After quadrant 3, ``det_en``, ``swap`` and ``sel`` go
low, the codes hold and ``done`` rises. A new start repeats the whole search.

If ``bias_ok`` falls during a search, the search stops: the detector goes off,
the codes go back to 6, ``range_end`` clears, and the search runs again once
``bias_ok`` has settled for the full count.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 60

   * - Port
     - Dir
     - Use
   * - ``clk``
     - in
     - 100 MHz
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``start``
     - in
     - a rising edge asks for a search; asynchronous, synchronised in two stages
   * - ``bias_ok``
     - in
     - from the bias block; asynchronous, synchronised in two stages
   * - ``cmp``
     - in
     - from the detector's comparator, 1 while the 0-to-45 spacing is the
       smaller (swap low); asynchronous, synchronised in two stages
   * - ``cal[47:0]``
     - out
     - thermometer codes, ``cal[12*q+b]`` (pin ``cal{q}_{b}``) high when
       code_q > b; every bit a flip-flop, so the pins do not glitch
   * - ``sel[1:0]``
     - out
     - quadrant watched by the detector (pins ``sel0``, ``sel1``)
   * - ``swap``
     - out
     - high in each quadrant's second pass
   * - ``det_en``
     - out
     - detector mux and comparator on, from one decision before the first
   * - ``busy``
     - out
     - a search is asked for or running
   * - ``done``
     - out
     - the last search completed; the codes hold
   * - ``range_end[3:0]``
     - out
     - a pass of quadrant q ended at code 0 or 12

Timing
------

A decision lasts eight clocks, 80 ns from one code step to the next. The code
changes at a clock edge; the synchroniser's first stage samples cmp at the sixth
edge after it, and the decision is taken at the eighth, so the detector has
60 ns to settle (less the pins' own delay). The ``detector_settling`` row
allows those 60 ns; the detector's worst measured figure is 24.7 ns (slow_hot).

From the rise of ``det_en`` to ``done``: one lead decision and 32 decisions,
264 clocks, 2.64 us. From ``start``: three clocks to the request, then whatever
is left of the 512-clock settling count after ``bias_ok``'s last rise (two
clocks of synchroniser on top). Synthesis gives 892 cells (11 984 um2 in
SG13G2, 94 flip-flops).

Benches
-------

``fsm``: ``python3 -m rodoc.fsm``, the FSM against the phase-domain model
(``model/rodoc_phase.va``) through d_cosim with Icarus. The harness is
``rodoc/cosim.py``: ``searches(sets, vlogic)`` takes model parameter sets
(dicts) and returns each set's kept codes, both passes, ``range_end``, the
code ports and the model's ``err`` and ``gain`` at the end. A run holds up to
seven FSM and model pairs: the FSMs in one Icarus simulation under one d_cosim
instance (``benches/fsm/fsm_pair.sv`` wraps each, and the harness writes the
top), each with its own model. Each quadrant's twelve cal pins reach the
model's code port through twelve equal 12 kOhm resistors. Bridges and d_cosim
have 10 ps delays, the pins 100 ps edges. The clock is a SPICE source through
an adc_bridge: ``clock="pulse"`` (100 ps edges) or ``clock="sine"`` (a 100 MHz
sine, at most 2 ns steps, so each edge reaches the FSM up to 2 ns late, for
about 40% of the CPU time). The bench runs every case with both clocks and judges
each against ``rodoc.search`` applied to the comparator's formula
(``rodoc.cosim.target``). Cases: a start during a supply ramp (bias_ok up,
down, up again: det_en must wait the full count from the last rise), cmp stuck
at 0 and at 1, range ends (an adder balanced past 12, one below 0, one whose
offset pushes one pass to 12), and four sets whose adders keep every code 0 to
12 with detector offsets of both signs, steps, bows, skews and 0-degree lags.
Each case checks codes, both passes, ``range_end``, the code ports, ``err``, one
rise of ``det_en`` and a search under 3 us. Every decision of the model cases
is at least 1 mV from the comparator's threshold, well past what the 10 ns
filter leaves of the last step after 60 ns.

Limits of d_cosim with Icarus met here: a second ivlng
instance in one run crashes ngspice; a port wider than 32 bits hangs ivlng; one
instance with more than about 400 digital connections (eight pairs) stops
ngspice while it reads the deck, and so does one bridge with every pin; a
clock made inside Icarus (``always #5``) gives time reversals when ngspice
rejects a step.

``fsm_reset``: ``python3 -m rodoc.fsm_reset`` runs
``benches/fsm/fsm_reset_tb.sv`` in Icarus and counts the output bits seen X or
Z: reset with the clock stopped (asynchronous) then clocked, inputs defined;
cmp X during reset and 40 clocks after; start and bias_ok X as well during
reset; a whole search and a reset in the middle of a second. It also checks
the reset values (mid-scale codes, everything else low).

``flow``: ``python3 -m rodoc.flow`` writes a configuration, an SDC (100 MHz,
``set_timing_derate`` 0.95 early and 1.05 late, 2 ns on every input and
output) and three Tcl hooks into a run-time folder under ``build/``, runs the
stock flow in ``$FLOW_HOME`` for ihp-sg13g2 to the routed and extracted
design, then times ``6_final.odb`` with ``6_final.spef`` in OpenROAD with one
Liberty corner loaded at a time. Settings after ``signoff help closing``:
``CORNERS = slow fast``, a 0.1 ns hold margin, ``CTS_CLUSTER_SIZE`` 8 and
``CTS_BUF_DISTANCE`` 100, repair after the tree through ``POST_CTS_TCL`` with
``SKIP_CTS_REPAIR_TIMING``, tracks of 0.48 um in x and 0.42 um in y on Metal1
to Metal5, a layer adjustment of 0.3, fillers without decaps, the slang front
end, ``NUM_CORES = 2``. It prints the worst setup or hold slack of each corner
and the violations left in ``5_route_drc.rpt``.

The planted fault ``tests/faults/kept_code_round_up.patch`` keeps
(first + second + 1) / 2; its ``[[fault]]`` must fail ``spec:fsm_bench``.

Results
-------

The benches on commit 040b561, each through ``signoff sim signoff/rodoc.toml
BENCH`` (no corners; the logic supply is tt's 1.2 V), one after the other on 8
cores shared with other work; times from ``/usr/bin/time`` (CPU is user plus
system, children included). ``make fsm``, ``make fsm-reset`` and ``make flow``
run the same commands outside signoff.

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 14

   * - Bench
     - Figures
     - Wall
     - CPU
   * - fsm
     - ``failures = 0``: 8 cases with each clock; every search 2.64 us from
       det_en to done; the ramp case's det_en at 7.645 us, 25 ns after the
       count from bias_ok's last rise (2.5 us) ends
     - 17 s
     - 19 s
   * - fsm_reset
     - ``unknown_outputs = 0`` in all four phases; reset values right
     - 0.8 s
     - 1.4 s
   * - flow
     - ``slack_slow_ns = 0.274`` (hold; setup 4.99), ``slack_fast_ns = 0.114``
       (hold; setup 7.24), ``route_violations = 0``
     - 3.4 min
     - 5.0 min
   * - fault
     - ``kept_code_round_up`` caught: fsm_bench reads 12 failures.
       ``signoff run CONFIG --only faults`` on a configuration (not
       committed) with the fsm bench and this fault alone
     - 32 s
     - 38 s

The cost of 500 searches is ``python3 -m rodoc.cosim 500 --clock sine``
(random model parameters, settling count 16 clocks, seven pairs a run) on commit
0612d4f: 94.5 CPU-s and 97 s wall one run at a time, 92 CPU-s and 24 s wall
with ``--jobs 4``. The same draw with the pulse clock took 219 to 229 CPU-s
(commit 040b561). ``cosim.search_many(sets, vlogic, folder)``, which
``rodoc/calibration_yield.py`` calls, runs with these settings. In every run, 10 of the 500 searches kept a code other than
the formula's, each a set with a decision within 1 mV of the threshold, where
the model's filter and comparator width decide. With the RTL's settling count
of 512 clocks a run simulates 8.2 us instead of 2.9 us and costs about three times
as much, which the fsm bench pays and a yield run need not.
