Crossings of the ranges
=======================

The locked corners pair slow devices with slow passives and fast with fast.
Each block's shortest bench was run once more where the specification's
ranges cross: fast devices hot at the low supply, typical devices against
slow and fast passives, and slow cold devices against fast passives. The
runs are ``make crossings`` (``benches/crossings/crossings.toml``), taken on
the circuits of commit 864d0bc.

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
     - 6.34, 1.05 to 1.08
     - 5.99, 1.00 to 1.06
     - 5.74, 0.95 to 0.97
     - 4.99, 0.83 to 0.85
   * - lo_driver, ``lo_driver_tb``
     - last-stage swing over I*R, core-base swing (mV)
     - 1.00, 286
     - 0.94, 213
     - 1.03, 236
     - 1.00, 169
   * - lo_driver, ``lo_driver_tb``
     - smallest and largest Vce (V)
     - 0.25, 1.43
     - 0.50, 1.40
     - 0.49, 1.40
     - 0.60, 1.32
   * - rf_match, shm_core, if_buffer, ``core_tb``
     - gain of the core alone (dB), in-band S11 (dB)
     - 0.5, -8.0
     - 4.9, -15.7
     - 3.5, -13.7
     - 3.8, -12.8
   * - detector, ``detector_settling``
     - cmp right after (ns)
     - 14.0
     - 21.0
     - 13.8
     - 15.9

Three figures need attention, and each is listed in ``signoff/pending``:

* At fast_hot_low the LO driver's pull-down sink reaches 0.25 V of Vce at
  the line's trough (``crossing_lo_driver_vce``). Its level cannot simply
  move down, because the same sink sees 1.44 V at fast_cold and 2.7 V.
* At fast_hot_low the core's block bench reads 0.5 dB, with 0.40 V on the
  RF quad and an in-band S11 of -8.0 dB. Its LO stand-in sets the groups'
  bias from a fixed level, which at fast devices and 95 C makes the bench
  draw 16.5 mA against 8.6 to 11.5 mA at the other crossings and nearly
  saturates the RF quad. In the whole chain the drivers' replica loops set
  that current, and the chain at the same conditions reads -0.8 dB at
  mid-scale codes with at least 0.86 V on the RF quad (``signoff sim`` of
  ``chain`` at fast_cold with 95 C and 2.3 V on the same circuits). The gain there is held by the row
  ``conversion_gain_fast_hot_low``.
* At slow_cold_passives_bcs the quadrant's range is 4.99 degrees on its
  short side, under the 5 degrees of the trim_range row, with steps of 0.83
  to 0.85 degree (``crossing_trim_range``). The trim_range row judges the
  locked corners.

The quadrant figures here are from its schematic, because the crossings
configuration lists every block as a schematic.
