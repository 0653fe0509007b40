Crossings of the ranges
=======================

The locked corners pair slow devices with slow passives and fast with fast.
Each block's shortest bench was run once more where the specification's
ranges cross: fast devices hot at the low supply, typical devices against
slow and fast passives, and slow cold devices against fast passives. The
runs are ``make crossings`` (``benches/crossings/crossings.toml``), taken on
the schematics of the working tree over commit d34ce74, which became commit
da3081a. The detector's run came last, on the detector of da3081a; the others
ran while the detector still had its first always-on cells, without the idle
crossed lower pair that each cell now adds to the taps' load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - res, cap
     - Supply
     - Temperature
   * - fast_hot_low
     - ff, hbt bcs
     - bcs
     - 2.3 V, 1.08 V
     - 95 C
   * - typ_passives_wcs
     - tt
     - wcs
     - 2.5 V, 1.2 V
     - 27 C
   * - typ_passives_bcs
     - tt
     - bcs
     - 2.5 V, 1.2 V
     - 27 C
   * - slow_cold_passives_bcs
     - ss, hbt wcs
     - bcs
     - 2.3 V, 1.08 V
     - -40 C

Results
-------

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Figure
     - fast_hot_low
     - typ_passives_wcs
     - typ_passives_bcs
     - slow_cold_passives_bcs
   * - bias, ``startup``
     - settled ratio, reference current (uA)
     - 1.000, 67.5
     - 1.000, 45.5
     - 1.000, 55.8
     - 1.000, 43.8
   * - balun, ``balun_tb``
     - S11 (dB), balance (dB), phase (deg)
     - -21.9, -0.20, 178.7
     - -19.2, 0.36, 180.4
     - -21.9, -0.22, 179.2
     - -21.9, -0.79, 177.8
   * - ppf, ``ppf_tb``
     - quadrature error over the band, AC and at 20 GHz (deg)
     - 1.46, -0.55
     - 1.10, -0.60
     - 1.61, -0.70
     - 1.71, -0.76
   * - quadrant, ``quadrant`` (schematic)
     - range a side (deg), steps (deg)
     - 6.37, 1.06 to 1.08
     - 6.03, 1.00 to 1.04
     - 5.77, 0.96 to 0.98
     - 5.03, 0.82 to 0.85
   * - lo_driver, ``lo_driver_tb``
     - last-stage swing over I*R, core-base swing (mV)
     - 1.10, 281
     - 1.07, 215
     - 1.14, 232
     - 1.10, 166
   * - lo_driver, ``lo_driver_tb``
     - smallest and largest Vce (V)
     - 0.28, 1.43
     - 0.50, 1.41
     - 0.49, 1.40
     - 0.63, 1.33
   * - rf_match, shm_core, if_buffer, ``core_tb``
     - gain of the core alone (dB), in-band S11 (dB)
     - 0.8, -9.2
     - 5.0, -15.3
     - 3.5, -13.4
     - 3.8, -12.7
   * - detector, ``detector_settling``
     - cmp right after (ns)
     - 14.0
     - 21.0
     - 13.8
     - 15.9

Every block still works at every crossing. Two figures need attention:

* At fast_hot_low a device of the LO driver reaches 0.28 V of Vce. It is
  listed in ``signoff/pending`` (``crossing_lo_driver_vce``) and is not kept
  as a row yet, because the driver is to be redrawn for current.
* At slow_cold_passives_bcs the quadrant's range is 5.03 degrees a side,
  just above the 5 degrees of the trim_range row, with steps of 0.82 to
  0.85 degree. It is not a row of its own; the trim_range row judges the
  locked corners.

The quadrant figures here are from its schematic, because the crossings
configuration lists every block as a schematic.
