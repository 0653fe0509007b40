Calibration yield
=================

The calibration yield is the share of mismatch draws in which the FSM's search leaves every adder within 2 degrees. It is taken on the phase-domain model, because a transistor search costs minutes and the row asks for 500 draws. The `yield` bench builds the draws at each corner from transistor runs at that corner, so the model carries the spreads of the circuit as it is.

Transistor runs
---------------

Each corner starts with three kinds of receiver runs (RF off, detector on, extracted quadrant):

1. The comparator's threshold in each quadrant, from the same DC sweeps that the transistor search uses.
2. One nominal run that steps all four codes through 6, 0 and 12 with swap low, then 6 with swap high. The gaps at the three codes give each 45-degree line's lag, step and bow, and the products at the three codes give each quadrant's product slope. The two readings at code 6 give the detector's offset and the skew that the swap leaves behind.
3. Two mismatch runs (seeds 11 and 12) at code 6, one window with swap low and one with swap high. The kit's mismatch sections are switched on in a copy of the corner's header, with the seed set there.

With swap low the product is P + K (x + s), and with swap high it is P - K (x + s), where x is the 0-to-45 gap less the 45-to-0 gap as the FFT measures it at the core bases, K is the product slope, P the offset after the multiplication and s the skew. So s = (m0 - m1) / 2K - x, and P is the mean of the two readings. Because x is measured at the core bases while the detector watches the driver taps, s also holds the phase difference between the tap and the core base of every line, which the search cannot see.

Draws
-----

The gap deviations of the mismatch runs from the nominal run give the line sigma (each gap is the difference of two lines, so the gap's RMS is divided by the square root of two). The offsets and skews give their own RMS deviations. Every draw then moves each of the eight lines, each quadrant's offset and each quadrant's skew by a normal draw with those sigmas around the nominal values, from a fixed seed. Steps, bows and the detector slope stay nominal. The draws go through the FSM and the model in one ngspice run (`rodoc/cosim.py`), and each draw's residual is the model's worst adder error at the codes that the FSM kept.

The bench also runs the Python form of the search (`rodoc/search.py`) on the model's comparator equation for every draw, and prints the share of draws in which the FSM kept the same codes. A difference there points at the FSM or at its timing against the detector filter, not at the circuit.

What it leaves out
------------------

Two seeds give eight gap samples and four skew samples a corner, so each sigma is known to about 25%. The comparator's own mismatch offset is not drawn, because its threshold is taken once from the nominal sweeps. It cancels in the two passes like any offset after the multiplication, and matters only where a pass runs to the end of the range. Correlations between lines, such as a shared polyphase error, are not drawn, so every line is treated as independent.

Results
-------

.. list-table:: Whole runs on commits c0e0393 and, in brackets, 130fcc5
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Line sigma (deg)
     - 0.84 (0.97)
     - 0.70 (0.84)
     - 0.84 (0.89)
     - 0.89 (0.88)
   * - Uncancelled skew sigma (deg)
     - 2.60 (1.84)
     - 3.83 (2.71)
     - 3.48 (3.08)
     - 2.06 (1.28)
   * - Offset sigma at the comparator (mV)
     - 9.1 (11.2)
     - 15.0 (21.9)
     - 7.5 (8.7)
     - 6.1 (8.7)
   * - Detector slope (mV/deg of balance)
     - 3.76 (3.76)
     - 4.41 (4.38)
     - 2.61 (2.57)
     - 3.36 (3.38)
   * - pass_pct (within 2 deg)
     - 27.0 (47.4)
     - 10.8 (24.0)
     - 13.0 (18.0)
     - 37.2 (68.0)
   * - Draws with a pass at a range end (%)
     - 6.0 (7.8)
     - 36.0 (49.6)
     - 37.2 (39.2)
     - 1.4 (1.8)
   * - FSM kept the reference's codes (%)
     - 99.2 (99.0)
     - 99.0 (99.0)
     - 97.4 (99.4)
     - 98.2 (98.0)

Between the two runs the LO drivers' limiter went to 345 Ohm with 3 fF on each output, which rounds the LO at the taps as well as at the core bases (commit 864d0bc, ``doc/failures.rst``). The line sigma fell a little, but the uncancelled skew grew at every corner, and so the yield fell. The cells' switching offsets act like delays of the line that they read, and a rounder LO crosses more slowly, so the same offset is worth more degrees. That is the likely cause, but two seeds a corner set each sigma to about 25%, and no run has separated it.

The FSM kept the Python reference's codes in 97.4 to 99.2% of the draws; the others have a decision within 1 mV of a threshold, where the model's filter and comparator width decide. The 95th percentile of the residual is 3.6 to 5.2 degrees. At the slow corners 36 to 37% of the draws run a pass to the end of the range, because the offset sigma there is worth three to five code steps of the detector slope. The yield is far below the 95% that the specification asks, and the spreads say why: the uncancelled skew alone is worth about one to two degrees of residual per adder, and the lines add to it. The five trimmed transistor seeds at slow_hot of the same run all end above 2 degrees (2.13 to 4.45), and the 20-seed run at slow_hot (``doc/sweeps.rst``, an earlier commit) had 4 seeds of 20 within 2 degrees.

Earlier, between the runs on commits 08d3ba1 and 130fcc5, the quadrant gained one npn13G2 (its level diode). The nominal figures moved by hundredths of a degree, but every fixed seed drew different mismatch values, and the same two seeds a corner gave line sigmas a third lower and about twice the yield, which is the spread of an estimate from two seeds rather than a change of the circuit.
