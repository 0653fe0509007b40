Phase-domain model
==================

``model/rodoc_phase.va`` describes RODOC without a carrier. Its inputs are the
four calibration codes, the detector controls, the RF level in dBm and the LO
swing at the core bases in units of kT/q. Its outputs are the comparator
decision, the worst spacing error and the conversion gain in dB. It is meant
for the calibration FSM's bench, through d_cosim, and for the yield bench,
which draws its parameters. ``make model`` compiles it with OpenVAF into
``build/model/rodoc_phase.osdi``, which every simulation loads.

The model bench (``python3 -m rodoc.model``, the ``model`` bench of
``signoff/rodoc.toml``) fits the parameters from transistor runs of single
blocks at the corner in hand, runs the fitted model in ngspice, and holds its
conversion gain against one whole-chain run at the same corner.

Ports
-----

=========  ====  ===================================================================
Port       Dir.  Use
=========  ====  ===================================================================
code0..3   in    code of adder k as a voltage, code/12 of vlogic
sel0, sel1 in    watched quadrant k = sel0 + 2 sel1 (logic levels)
swap       in    inverts the detector's slope
det_en     in    detector on, its target held at zero while low
prf        in    RF available power in dBm (a voltage of -30 means -30 dBm)
lo_swing   in    LO swing at the core bases in kT/q
cmp        out   comparator, 0 to vlogic
err        out   worst gap error of any adder in degrees, with its sign
gain       out   conversion gain in dB
=========  ====  ===================================================================

Equations
---------

Every phase is a lag in degrees behind the line's nominal place, with line
n nominally 45 n degrees behind line 0. The 0-degree lines 0, 2, 4 and 6 lag
by ``zero0`` to ``zero6``, and the 45-degree line of adder k by

.. code-block:: text

   lag_k = lag<k> + step<k> (c_k - 6) + bow<k> (c_k - 6)^2

where c_k is its code. Adder k owns two gaps, from line 2k to line 2k+1 and
from there to line 2k+2 (``octet_spacing`` in ``rodoc/figures.py`` reads the
transistor runs the same way):

.. code-block:: text

   gap_low_k  = lag_k - zero<2k>
   gap_high_k = zero<2k+2> - lag_k          (zero8 is zero0)

``err`` is the larger of the two gap errors of the worse adder. For example,
with every lag at zero except lag0 = 1 degree, gap_low_0 = +1 and
gap_high_0 = -1, and err reads +1.

The detector watches quadrant k. With sigma = +1 for swap low and -1 for swap
high, its comparator input settles to

.. code-block:: text

   v = det_en (sigma det_gain (gap_high_k - gap_low_k + skew<k>) + offset<k>)

through one pole of time constant ``det_tau``, and
``cmp = vlogic/2 (1 + tanh(v/cmp_width))``. det_gain is per degree of gap
difference, so a 45-degree line that moves 1 degree moves v by twice
det_gain. The offset does not change sign with swap, so the mean of the two
search passes cancels it. The skew is the selector and port delay that the
swap leaves, in the same degrees.

The conversion gain is

.. code-block:: text

   gain = cg0 + drive(x) + 20 log10(coherence compression)
   coherence   = mean over the eight gaps of cos(4 e)
   drive(x)    = swing_slope L + swing_curvature L^2 + 80 log10(min(x/swing_knee, 1))
   L           = ln(max(x, swing_knee)/swing_ref)
   compression = (1 + a^(2p))^(-1/(2p)),  a = 10^((prf - psat_dbm)/20),  p = psat_sharpness

with x the LO swing in kT/q. The octet builds the fourth LO harmonic, so a
spacing error e turns each line's contribution by 4e. Around the swing of the
fit the drive is a quadratic in ln x. Below ``swing_knee``, the smallest
swing that the fit covers, it falls as the fourth power of the swing, as a
class-C fourth harmonic does for a small drive. The compression is Rapp's
law, which runs from soft (p = 1) to a hard limit (large p). The swing and the
product are clamped above zero, because Newton's first iterate has every node
at 0 V.

Changes from the first model
----------------------------

The port list and every first parameter name are kept. Three things changed,
all in the conversion gain, because the core runs did not fit the first
equations.

* The drive against swing was tanh(x/swing_knee), whose slope can never
  exceed 8.7 dB a neper. The core and IF buffer alone rise by about 21 dB a
  neper at the tt swing, and fall by 7 dB a neper at fast_cold, where the LO
  overdrives the core. The drive is now the quadratic in ln x above, with two
  new parameters, ``swing_slope`` and ``swing_curvature``, and
  ``swing_knee`` is the lower edge of the fit.
* The compression was tanh(a)/a. At tt the core compresses by 1 dB at
  -14 dBm and by 6 dB at -8 dBm, much harder than tanh, and at slow_hot it
  first expands by 0.2 dB. Rapp's law with the new parameter
  ``psat_sharpness`` follows both.
* The logarithm of the gain is clamped at 1e-9 for spacing errors past
  22.5 degrees, where the octet no longer adds.

Parameters and how they are fitted
----------------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Fitted from
   * - lag0..3
     - deg
     - lag of the 45-degree line of adder k at code 6
     - LO-path run, quadratic through codes 0, 6 and 12
   * - step0..3
     - deg
     - lag added by one code
     - the same
   * - bow0..3
     - deg
     - curvature of the lag against code, per code squared
     - the same
   * - zero0, 2, 4, 6
     - deg
     - lags of the 0-degree lines, with a mean of zero
     - LO-path run at code 6
   * - det_gain
     - V/deg
     - comparator-input slope per degree of gap_high - gap_low, mean of the four quadrants
     - detector run
   * - offset0..3
     - V
     - comparator-input offset that swap leaves in place
     - detector run
   * - skew0..3
     - deg
     - gap difference at which both swap states read the same
     - detector run
   * - det_tau
     - s
     - time constant of filter and product
     - detector step without carrier
   * - cmp_width
     - V
     - width of the comparator's transition
     - not fitted (0.2 mV)
   * - cg0
     - dB
     - small-signal gain at swing_ref with ideal spacing
     - core runs
   * - swing_ref
     - kT/q
     - LO swing at the core bases, mean of the eight lines
     - LO-path run at code 6
   * - swing_knee
     - kT/q
     - lowest swing of the fit, below which the drive falls as x^4
     - smallest swing of the core runs
   * - swing_slope, swing_curvature
     - dB, dB
     - drive against ln(x/swing_ref)
     - core runs at three LO swings
   * - psat_dbm, psat_sharpness
     - dBm, 1
     - Rapp's limit and sharpness of the input compression
     - core runs at three RF levels
   * - vlogic, codes
     - V, 1
     - logic supply of the pins, codes in the range
     - the corner's vdd_logic, 12

How the bench fits them
-----------------------

Every run is ngspice on the sign-off header and cells, so the quadrant is its
extraction. The runs follow each other, one at a time.

LO path. The whole receiver without RF steps its codes from 6 (1.25 ns of
settling) to 0 and to 12 (0.35 and 0.45 ns), with 0.1 ns windows and the
1.5 ps steps of the LO-path benches. The FFT phases of the eight core bases
give the lags, referred to the mean of the 0-degree lines, and a quadratic
in code gives lag, step and bow. The mean fundamental at the bases over kT/q
is ``swing_ref``. The eight tap waveforms of the code-6 window, each moved back
by its own phase, are averaged into one period with five harmonics, the tap
template for the other benches.

Detector. The detector alone, on the bias block, gets its taps from the
template behind 35 Ohm (the line follower's output resistance), with the
45-degree lines 2 degrees late or early and swap through 1 kOhm with 20 ps
edges. A DC sweep of a differential current into each quadrant's product,
with the taps still, finds the product at which cmp switches, the slope of the
comparator input (lp_p - lp_n) against the product, and the comparator's
sense. The carrier run reads every quadrant's product in four states (late and
swap low for 3.5 ns, then late and swap high, early and swap high, early and
swap low, 1.5 ns each), averaged over the last 0.4 ns of each. Referred to the
comparator input, the four readings give det_gain, skew and offset by least
squares. det_tau is the time that the comparator input takes to cover 1 - 1/e
of a step of the product across the switching point, without carrier.

Core and IF buffer. rf_match, shm_core and if_buffer with rodoc's wire loads
sit on the bias block, with 2 x 50 Ohm at the RF input and 100 pF into 50 Ohm
at each IF output, as in the chain's fixture. Each LO line is a tap source of
the template behind 35 Ohm, which drives a copy of the lo_driver's class-C
network (``benches/lo_standin.inc``: coupler, bias feed and replica loop). A
first 1.2 ns run measures how each harmonic of the template reaches the taps,
and the sources are divided by that ratio, so that the taps carry the LO
path's waveform (within 0.2 to 0.3% of the fundamental). Five runs follow at
0.5 ps with the chain's timing (2 ns of settling, a 1 ns window): the template
scaled by 1, 0.85 and 1.15 at -30 dBm, and by 1 at -14 and -8 dBm. For each
psat_dbm and psat_sharpness of a grid, cg0, swing_slope and swing_curvature
follow by linear least squares, and the grid is refined around its best
point.

Chain and model. The whole receiver at code 6, detector off, 81 GHz at
-30 dBm, runs 2 ns and is read over the next 1 ns at 0.5 ps, as the chain bench
does. The model then runs at code 6, at the chain's own swing and at -30 dBm,
and a DC sweep of prf from -40 to 10 dBm gives its 1 dB compression point. The
bench writes the fitted card as ``rodoc_phase_fit.model`` in its run folder.

The fitting functions are in ``rodoc/modelfit.py``, and ``fit_lo_path``,
``fit_detector`` and ``fit_core`` in ``rodoc/model.py`` each run one block and
return its parameters, so that the yield bench can call the LO-path and
detector parts alone for each mismatch draw.

Results
-------

Each column is one run of ``signoff sim signoff/rodoc.toml model --corner X
--samples 0`` on commit ebdf289, with the schematics and the extracted
quadrant. cg_error_db is the locked row (at most 1 dB), p1db_dbm the stretch
row (at least -12 dBm). CPU is the user time of the bench's ngspice runs,
taken while other simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - cg_error_db (dB)
     - 0.414
     - 0.065
     - 0.067
     - 0.901
   * - model less chain (dB)
     - +0.414
     - -0.065
     - -0.067
     - -0.901
   * - chain gain (dB)
     - -2.958
     - -6.899
     - -1.758
     - -4.816
   * - model gain (dB)
     - -2.545
     - -6.964
     - -1.825
     - -5.717
   * - p1db_dbm (dBm)
     - -14.00
     - -10.30
     - -15.88
     - -17.91
   * - swing_ref, chain swing (kT/q)
     - 8.074, 8.076
     - 5.830, 5.855
     - 6.935, 6.939
     - 9.514, 9.498
   * - cg0 (dB)
     - -2.542
     - -7.045
     - -1.833
     - -5.714
   * - swing_knee (kT/q)
     - 6.858
     - 4.953
     - 5.893
     - 8.082
   * - swing_slope, swing_curvature (dB)
     - 21.47, -11.06
     - 21.73, -15.48
     - 18.71, -8.36
     - -6.98, 29.75
   * - psat_dbm (dBm), psat_sharpness
     - -14.06, 3.11
     - -10.67, 3.78
     - -15.56, 2.61
     - -17.99, 3.14
   * - step0..3 (deg)
     - 1.003 to 1.021
     - 0.972 to 0.998
     - 0.894 to 0.907
     - 1.038 to 1.067
   * - lag0..3 (deg)
     - 0.475 to 0.569
     - -0.721 to -0.365
     - -0.335 to -0.137
     - 0.732 to 0.850
   * - bow0..3 (deg)
     - -0.0027 to -0.0008
     - -0.0025 to -0.0014
     - -0.0026 to -0.0007
     - -0.0013 to -0.0003
   * - zero0..6 (deg)
     - -0.253 to 0.220
     - -0.445 to 0.421
     - -0.255 to 0.190
     - -0.398 to 0.347
   * - det_gain (mV/deg)
     - 6.68
     - 7.42
     - 4.25
     - 5.49
   * - offset0..3 (mV)
     - 0.23 to 0.77
     - -0.20 to 1.45
     - 0.18 to 1.47
     - 0.21 to 0.24
   * - skew0..3 (deg)
     - -0.37 to -0.27
     - -0.09 to 0.21
     - -0.24 to 0.11
     - -0.44 to -0.42
   * - det_tau (ns)
     - 6.18
     - 7.47
     - 7.32
     - 5.01
   * - CPU (minutes)
     - 7.15
     - 7.03
     - 7.69
     - 10.66

The model follows the chain within 0.07 dB at the slow corners, 0.41 dB at tt
and 0.90 dB at fast_cold, where the model reads low. The input compression point misses the stretch
row of -12 dBm at tt, slow_cold and fast_cold. The four runs took 32.5
CPU-minutes, over the 25 set for them. The chain run alone takes about 4 of
the 7 to 10.7 minutes of a corner.

These runs predate the LO driver's larger limiter swing (commit 864d0bc). In
the whole run on commit c0e0393 the model follows the chain within 0.05,
0.02, 0.09 and 0.10 dB at tt, slow_hot, slow_cold and fast_cold, and its
compression point is -14.0, -10.1, -15.8 and -17.4 dBm.

The planted fault ``tests/faults/replica_coupler.patch`` draws the class-C
replica's coupler at the size of the core coupler. The same command at tt, in
a copy of commit ebdf289 with the patch applied, gave a chain gain of
-4.21 dB against the model's -1.56 dB, so cg_error_db was 2.65 dB and
model_agreement failed. The other corners were not run with the fault.

Compression of the chain
------------------------

``make compression`` (outside CI) fits the model at tt as the bench does and
then runs the whole chain at six RF levels. One run on commit 74e6476 gave
the figures below, in 30.1 CPU-minutes. The chain's P1dB, referred to its
gain at -30 dBm, is -14.17 dBm against the model's -14.00 dBm. The chain
first rises by 0.30 dB from -30 to -20 dBm, which Rapp's law cannot follow,
and the model stays 0.10 to 0.41 dB above the chain at every level.

.. list-table::
   :header-rows: 1

   * - RF level (dBm)
     - Chain (dB)
     - Model (dB)
     - Model less chain (dB)
   * - -30
     - -2.958
     - -2.545
     - +0.414
   * - -20
     - -2.661
     - -2.564
     - +0.097
   * - -16
     - -3.032
     - -2.854
     - +0.178
   * - -13
     - -4.548
     - -4.136
     - +0.412
   * - -10
     - -7.072
     - -6.668
     - +0.404
   * - -7
     - -9.963
     - -9.595
     - +0.368

Known limits
------------

The chain's conversion gain is still moving when the chain bench reads it.
npn13G2 of Nx=1 has a thermal time constant of about 4.7 ns (cth times rth
in the kit's model), and the core's bias nodes (the RF pair's base level and
the group nodes) drift for more than 5 ns after the LO starts. At tt the
chain read -2.69 dB over 1.5 to 2.5 ns and -2.96 dB over 2 to 3 ns, and the
core alone lost another 0.3 dB between 2 and 4 ns. The core runs therefore use
the chain's timing, and cg0 is the gain 2 to 3 ns after the LO starts, not a
settled one.

The core's conversion depends on the LO waveform as well as its swing. At tt
the core with a tap source of 35 Ohm and the unpredistorted template read
1.75 dB above the chain at the same swing, and raising the fourth harmonic at
the bases from 1.8 to 2.3 mV raised it by 0.56 dB. The 1.5 ps steps of the LO
path give the taps' fourth harmonic about 9% low against the chain's 0.5 ps.
One run at tt with the eight real LO drivers in place of the copies, fed from
the LO path's adder outputs, read -3.27 dB against the chain's -2.96 dB, so a
bench with the real drivers is the next step where the agreement must be
tighter than it is now.
