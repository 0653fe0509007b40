RODOC datasheet
===============

RODOC is a 4x subharmonic downconverter for a 76 to 84 GHz E-band receiver in IHP SG13G2. It mixes an 81 GHz differential RF input with the fourth harmonic of a 20 GHz single-ended LO at 0 dBm and delivers a 1 GHz IF into 50 Ohm a side. The fourth harmonic is built from eight LO phases 45 degrees apart, and the precision of those phases sets the conversion gain and the LO leakage. Each 45-degree phase comes from a current-mode adder whose twelve complementary calibration cells a side steer its phase in constant-current steps of about one degree. A two-pass search at power-up sets them from a phase-balance detector.

Design
------

The LO enters an active balun (a common-base and a common-emitter npn13G2 pair) and a two-stage RC polyphase filter with emitter-follower buffers, which give four quadrature lines. Four quadrants each hold a 0-degree adder and a 45-degree adder, so eight lines leave them: line 2k from quadrant k's 0-degree adder and line 2k+1 from its 45-degree adder. One quadrant is drawn in common centroid and every LO-path simulation uses its extraction. Each line has its own driver: two RC-degenerated gain stages, a limiter whose tail current is PTAT on rppd (so the swing follows kT/q), and a line follower with an active pull-down. The drivers feed the core's eight LO transistors through couplers, with a class-C bias loop a line that sets each transistor's average current from a quarter-size replica.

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
     - 0 dBm from 50 Ohm, 18.75 to 20.75 GHz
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
     - reference current above half its value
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

In operation det_en is low, the codes hold, and the detector's cells and taps stay biased, so no line's load changes between calibration and operation. At power-up the SoC raises start once vcc is at least 2.3 V and the LO is present. The FSM waits for bias_ok to have been high for 512 clocks (a fall restarts the count), sets every code to 6, raises det_en one decision early, and searches quadrants 0 to 3. A loss of bias_ok during a search stops it, returns the codes to 6 and runs the search again once bias_ok has settled. A pass that ends at code 0 or 12 sets range_end, which tells the SoC that the adder's error was beyond the trim range. The supply current is 1 mA higher during calibration (comparator and mux).

Electrical characteristics
--------------------------

SOURCE_AND_TABLE

Plots
-----

.. figure:: spacing_search.png

   Gap errors of the eight lines at mid-scale codes (the search's first reading) and at the searched codes, at each corner (``calibrated``, RUN_NAME).

.. figure:: phase_code.png

   The 0-to-45 gap against code, the mean of the four adders at each corner (``trim_range``, RUN_NAME).

.. figure:: gain_corners.png

   Conversion gain at mid-scale codes, at the searched codes and from the model, at each corner (RUN_NAME).

.. figure:: quadrant_layout.png

   The drawn quadrant: two 0-degree pair halves and the 45-degree adder's I and Q pairs in common centroid, with the calibration cells of both sides interleaved in one row.

Open items
----------

OPEN_ITEMS
