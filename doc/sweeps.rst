Long sweeps
===========

These runs take too long for CI, so each is a make target that is run by hand and recorded here, failures included. Every LO-path run simulates the extracted quadrant.

LO band edges
-------------

``make band-edges`` runs the LO path with mid-scale codes and the RF off at 18.75 and 20.75 GHz, with a 1.25 ns settling time and a 4 ns window, which holds whole periods at both frequencies. It ran on commit ddfd741 (1916 CPU-seconds, 17 minutes on two cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - Spacing error, 18.75 GHz
     - Spacing error, 20.75 GHz
     - Smallest core-base swing, 18.75 GHz
     - Smallest core-base swing, 20.75 GHz
   * - tt
     - 0.87 deg
     - 0.64 deg
     - 219 mV
     - 201 mV
   * - slow_hot
     - 0.29 deg
     - 1.51 deg
     - 205 mV
     - 168 mV
   * - slow_cold
     - 0.17 deg
     - 0.91 deg
     - 148 mV
     - 133 mV
   * - fast_cold
     - 1.69 deg
     - 0.90 deg
     - 198 mV
     - 186 mV

The untrimmed spacing stays within 1.7 degrees at both edges, so the trim range (at least 5 degrees at every corner) covers the whole band. The swing falls by 8 to 18% from 18.75 to 20.75 GHz, which is the drivers' and the polyphase filter's roll-off. The swing at 20 GHz in the same corners is given by ``chain`` (``lo_swing_mv``).

Trimmed spacing over 20 seeds
-----------------------------

``make trimmed-20`` runs the ``trimmed`` bench (the two-pass search on transistors, then the spacing at the searched codes) at slow_hot for seeds 1 to 20. It ran on commit 984be78, whose circuits and benches are those of the later commits (8731 CPU-seconds, 51 minutes on three cores).

.. list-table::
   :header-rows: 1

   * - Seeds
     - Worst-adder spacing error (deg)
   * - 1 to 5
     - 2.21, 3.46, 1.77, 1.74, 2.75
   * - 6 to 10
     - 2.23, 1.82, 2.69, 3.30, 3.06
   * - 11 to 15
     - 2.18, 2.05, 2.78, 1.20, 2.77
   * - 16 to 20
     - 3.14, 3.12, 5.17, 2.45, 2.42

Four of the twenty seeds meet the 2 degree limit, so the row ``spacing_error_mismatch`` fails here as it does on its five CI seeds. The share (20%) lies between the model's yields at slow_hot in two whole runs (10.8% on commit 08d3ba1 and 24.0% on commit 130fcc5, ``doc/yield.rst``). The repeat reading of the last codes changed by 0.11 to 0.23 step, and two seeds (6 and 13) went over the fifth of a step that the search allows. The first run of this target stopped after nine seeds when its processes were ended from outside, and its nine figures match seeds 1 to 9 above.
