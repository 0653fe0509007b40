RODOC datasheet
===============

RODOC is a 4x subharmonic downconverter for a 76 to 84 GHz E-band receiver in IHP SG13G2. It mixes an 81 GHz differential RF input with the fourth harmonic of a 20 GHz single-ended LO at 0 dBm and delivers a 1 GHz IF into 50 Ohm a side. The fourth harmonic is built from eight LO phases 45 degrees apart, and the precision of those phases sets the conversion gain and the LO leakage. Each 45-degree phase comes from a current-mode adder whose twelve complementary calibration cells a side steer its phase in constant-current steps of about one degree. A two-pass search at power-up sets them from a phase-balance detector.

Design
------

The LO enters an active balun (a common-base and a common-emitter npn13G2 pair) and a two-stage RC polyphase filter with emitter-follower buffers, which give four quadrature lines. Four quadrants each hold a 0-degree adder and a 45-degree adder, so eight lines leave them: line 2k from quadrant k's 0-degree adder and line 2k+1 from its 45-degree adder. One quadrant is drawn in common centroid and every LO-path simulation uses its extraction. Each line has its own driver: two RC-degenerated gain stages, a limiter whose tail current is PTAT on rppd (so the swing follows kT/q) and whose outputs carry a small capacitor that rounds the limited tops, and a line follower with an active pull-down. A square LO at the core bases would make each class-C pulse last a whole 80 GHz period, where its fourth harmonic cancels. The drivers feed the core's eight LO transistors through couplers, with a class-C bias loop a line that sets each transistor's average current from a quarter-size replica.

The core is a modified Gilbert cell: the RF pair sits on top, and two groups of four LO-driven npn13G2 below it switch at four times the LO frequency. An emitter-follower IF buffer drives the 50 Ohm loads. The RF match and the LO-swing inductors are lumped models with a Q of 10.

The detector watches every line through an always-on tap. Each quadrant has two Gilbert cells that multiply its 45-degree line with each of its 0-degree neighbours, so their difference is zero when the 45-degree line sits exactly between them. A mux picks one quadrant's product (sel), an RC filter averages it, and a continuous-time comparator gives cmp. The swap input moves each cell's tail to its crossed lower pair, which inverts the product inside the cell, so the mean of a search with swap low and one with swap high cancels the offsets of the loads, mux and comparator.

The calibration FSM (``rtl/calib_fsm.sv``) searches each quadrant twice with a binary search of four decisions over the thirteen codes, once with swap low and once with swap high and cmp read inverted. Each pass ends at the first code at which cmp falls, and the quadrant keeps floor((first + second)/2). A decision is eight 100 MHz clocks, so the search takes 2.64 us from det_en to done.

Ports
-----

.. list-table:: Analog IP (``circuits/rodoc.sp``)
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - lo_in
     - in
     - 0 dBm from 50 Ohm, 18.75 to 20.75 GHz, rising over at least 5 ns
     - LO, single-ended
   * - rf_p, rf_n
     - in
     - -30 dBm differential from 2 x 50 Ohm
     - RF, 76 to 84 GHz
   * - if_p, if_n
     - out
     - into 50 Ohm each, AC-coupled off chip
     - IF; gain counted on the differential power
   * - cal0_0 to cal3_11
     - in
     - vdd_logic CMOS
     - thermometer code of each 45-degree adder; code k sets bits 0 to k-1
   * - sel0, sel1
     - in
     - vdd_logic CMOS
     - quadrant whose product reaches the comparator (binary)
   * - swap
     - in
     - vdd_logic CMOS
     - inverts the product inside the watched quadrant's cells
   * - det_en
     - in
     - vdd_logic CMOS
     - mux, filter and comparator on; the cells and taps stay on
   * - cmp
     - out
     - vdd_logic CMOS
     - 1 while the watched quadrant's 0-to-45 spacing is the smaller (swap low)
   * - bias_ok
     - out
     - vdd_logic CMOS
     - reference current above a fixed threshold, set near half its typical value
   * - vcc, vdd_logic, gnd
     - supply
     - 2.3 to 2.7 V; 1.08 to 1.32 V
     -

.. list-table:: Calibration FSM (``rtl/calib_fsm.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - 100 MHz
   * - rst_n
     - in
     - asynchronous reset, active low; every code at 6, everything else low
   * - start
     - in
     - a rising edge asks for a search (synchronised)
   * - bias_ok, cmp
     - in
     - from the analog IP (synchronised in two stages)
   * - cal[47:0]
     - out
     - to cal{q}_{b} as cal[12q + b]
   * - sel[1:0], swap, det_en
     - out
     - to the analog IP
   * - busy, done
     - out
     - a search is asked for or running; the last search completed
   * - range_end[3:0]
     - out
     - a pass of quadrant q ended at code 0 or 12

Modes
-----

In operation det_en is low, the codes hold, and the detector's cells and taps stay biased, so no line's load changes between calibration and operation. At power-up the SoC raises start once vcc is at least 2.3 V and the LO is present. The LO must rise to full amplitude over 5 ns or more, because an LO that steps on at 2.7 V takes the IF followers past the specification's 1.5 V Vce while the class-C bias loops settle. The FSM waits for bias_ok to have been high for 512 clocks (a fall restarts the count), sets every code to 6, raises det_en one decision early, and searches quadrants 0 to 3. A loss of bias_ok during a search stops it, returns the codes to 6 and runs the search again once bias_ok has settled. A pass that ends at code 0 or 12 sets range_end, which tells the SoC that the adder's error was beyond the trim range. The supply current during calibration is within 0.2 mA of that in operation (87.9 and 87.8 mA at tt, ``calibrated`` over the search's readings and ``chain``).

Electrical characteristics
--------------------------

Every figure below comes from the whole run of ``.ci/run`` on commit c0e0393 in a clean clone (both sign-off configurations SIGNOFF OPEN). The transistor figures are from the schematics with the drawn quadrant simulated from its extraction. The model's figures use parameters that its bench fitted from transistor runs at the same corner. The noise figure is an estimate from .noise at frozen LO phases, because ngspice has no periodic noise analysis.

.. list-table:: Every row at the four corners (tt, slow_hot, slow_cold, fast_cold)
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Limit
     - Unit
     - Source
     - Bench
   * - Conversion gain, -30 dBm RF, mid-scale codes
     - 1.21
     - -6.30
     - -0.10
     - 1.88
     - at least -7 dB
     - dB
     - schematic, extracted quadrant
     - chain
   * - Conversion gain, searched codes
     - 1.21
     - -6.29
     - -0.09
     - 1.88
     - at least -7 dB
     - dB
     - schematic, extracted quadrant
     - calibrated
   * - Conversion gain, searched codes, ff with bcs passives at 95 C and 2.3 V, and at 27 C and 2.5 V
     - 
     - 
     - 
     - -0.81 and 0.07
     - at least -7 dB
     - dB
     - schematic, extracted quadrant
     - calibrated
   * - Worst-adder spacing error, searched codes
     - 0.68
     - 0.97
     - 0.83
     - 1.14
     - at most 2 deg
     - deg
     - schematic, extracted quadrant
     - calibrated
   * - Worst-adder spacing error, 5 mismatch seeds
     - 
     - 2.13 to 4.45 (5 over)
     - 
     - 
     - at most 2 deg (unmet)
     - deg
     - schematic, extracted quadrant
     - trimmed
   * - Before-trim spread, 20 seeds, mean +/- 3 sigma
     - 
     - -7.9 to +7.9
     - 
     - 
     - stretch, +/-5 deg (unmet)
     - deg
     - schematic, extracted quadrant
     - untrimmed
   * - Calibration range, worst adder and side
     - 5.97
     - 5.79
     - 5.31
     - 6.16
     - at least 5 deg
     - deg
     - schematic, extracted quadrant
     - trim_range
   * - Largest calibration step
     - 1.02
     - 1.01
     - 0.92
     - 1.08
     - at most 1.25 deg
     - deg
     - schematic, extracted quadrant
     - trim_range
   * - LO-to-IF isolation
     - 49.7
     - 50.4
     - 49.2
     - 53.4
     - at least 40 dB
     - dB
     - schematic, extracted quadrant
     - calibrated
   * - Supply current at 2.5 V, det_en low
     - 87.8
     - 
     - 
     - 
     - at most 80 mA at tt (unmet)
     - mA
     - schematic, extracted quadrant
     - chain
   * - Largest npn13G2 Vce at 2.7 V, -12 dBm RF, settled
     - 1.423
     - 1.468
     - 1.493
     - 1.445
     - at most 1.5 V
     - V
     - schematic, extracted quadrant
     - stress
   * - Phase margin, worst feedback loop
     - 73.6
     - 75.7
     - 74.4
     - 72.0
     - at least 45 deg
     - deg
     - schematic
     - stability
   * - Bias after a slow ramp over forced start
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 0.95 to 1.05
     - 
     - schematic
     - startup
   * - Detector decision time (project row)
     - 17.1
     - 24.7
     - 23.9
     - 12.0
     - at most 60 ns
     - ns
     - schematic
     - detector_settling
   * - Model less transistors, conversion gain
     - +0.05
     - -0.02
     - -0.09
     - +0.10
     - within 1 dB
     - dB
     - model against schematic
     - model
   * - Input 1 dB compression point
     - -14.0
     - -10.1
     - -15.8
     - -17.4
     - stretch, at least -12 dBm (unmet)
     - dBm
     - model
     - model
   * - Calibration yield, 500 draws
     - 27.0
     - 10.8
     - 13.0
     - 37.2
     - at least 95% (unmet)
     - %
     - model and FSM, spreads from schematic runs
     - yield
   * - DSB noise figure (estimate)
     - 20.9
     - 29.1
     - 21.3
     - 19.1
     - stretch, at most 16 dB (unmet)
     - dB
     - schematic, frozen-phase .noise
     - noise

.. list-table:: Logic, no corners
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Bench
   * - FSM failures against the model through d_cosim
     - 0
     - 0
     - fsm
   * - Output bits X or Z after reset (Icarus)
     - 0
     - 0
     - fsm_reset
   * - Worst slack at the slow corner, routed, 5% derate
     - 0.274 ns (hold; setup 4.99 ns)
     - at least 0
     - flow
   * - Worst slack at the fast corner, routed, 5% derate
     - 0.114 ns (hold; setup 7.24 ns)
     - at least 0
     - flow
   * - Detailed-route violations
     - 0
     - 0
     - flow

The LO swing at the core bases is 209, 181, 138 and 194 mV at the four corners (8.09, 5.70, 6.87 and 9.66 kT/q). Each adder's untrimmed spacing error has a sigma of 1.52, 1.63, 1.97 and 1.73 degrees over the 20 seeds at slow_hot. With ff devices and bcs passives the searched codes give -0.81 dB at 95 C and 2.3 V and 0.07 dB at 27 C and 2.5 V, with spacing errors of 1.22 and 1.16 degrees. The drawn quadrant alone, between the real polyphase outputs and the drivers' inputs, gives a calibration range of 5.80, 5.48, 5.10 and 5.89 degrees at the four corners (``quadrant`` bench of the drawn quadrant's configuration, same run). Over 20 seeds at slow_hot the trimmed spacing error was 1.20 to 5.17 degrees, with 4 seeds within 2 degrees (``make trimmed-20``, ``doc/sweeps.rst``).

Plots
-----

The plots are drawn by ``make plots`` (``rodoc/plots.py``) from the run folders of the whole run on commit c0e0393, and the layout by ``layout/plot.py`` from the quadrant's GDS.

.. figure:: spacing_search.png

   Gap errors of the eight lines at mid-scale codes (the search's first reading) and at the searched codes, at each corner (``calibrated``, whole run on commit c0e0393).

.. figure:: phase_code.png

   The 0-to-45 gap against code, the mean of the four adders at each corner (``trim_range``, whole run on commit c0e0393).

.. figure:: gain_corners.png

   Conversion gain at mid-scale codes, at the searched codes and from the model, at each corner (whole run on commit c0e0393).

.. figure:: quadrant_layout.png

   The drawn quadrant: two 0-degree pair halves and the 45-degree adder's I and Q pairs in common centroid, with the calibration cells of both sides interleaved in one row.

Open items
----------

The rows below are unmet, and ``signoff/pending`` lists each with its best figure.

- Supply current: 87.8 mA at tt against 80 mA. The LO drivers take 42 mA of it, and the polyphase followers, the quadrants and the IF buffer most of the rest.
- Spacing error with mismatch and calibration yield: the lines carry 0.7 to 0.9 degree sigma each before trim and the detector leaves 2.1 to 3.8 degrees sigma of uncancelled skew (``yield``, two seeds a corner), so 11 to 37% of the draws end within 2 degrees. The skew grew with the rounder LO that the fast-device fix gives the taps (1.3 to 3.1 degrees and 18 to 68% in the whole run on commit 130fcc5), probably because the cells' switching offsets are read against the slope of the taps' edges, which no run has yet separated (``doc/yield.rst``). Trimmable 0-degree lines and a detector whose neighbours exchange selectors between the passes are the next steps, and both change the architecture.
- Input compression point (model) and DSB noise figure (estimate), both stretch rows: the RF quad's shot noise and the core's headroom set them.
- The whole sign-off takes over 30 minutes on 8 cores and over 200 CPU-minutes.

The search assumes that the SoC raises start only with the supply and the LO present. The gain figures are read 2 to 3 ns after the LO starts, while the core's self-heating still settles, so they are probably optimistic by a few tenths of a dB (``doc/failures.rst``).
