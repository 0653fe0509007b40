Quadrant layout
===============

One quadrant (a 0-degree adder, a 45-degree adder and both calibration arrays) is
drawn by ``layout/quadrant.py``, a gdstk script. The MOS devices, rppd resistors,
MIM capacitors and substrate taps are drawn with the geometry of the kit's PCells
(the same diffusion, contact and head dimensions), so the script needs no KLayout.
The npn13G2 halves are the kit's fixed cell from ``sg13g2_pr.gds``, because the
kit's npn generator gives a layout that its DRC deck refuses.

.. image:: quadrant_layout.png

Building and checking
---------------------

The GDS is never committed. It is built from the script, and then signed off::

    python3 layout/quadrant.py          # writes build/layout/quadrant.gds
    python3 layout/plot.py              # redraws doc/quadrant_layout.png
    signoff run signoff/quadrant.toml   # DRC, LVS, extraction, range row

``signoff/quadrant.toml`` lists the GDS as the quadrant's layout, so the build must
run before ``signoff run``. Its planted fault removes the gate contact of one
unit source and rebuilds the GDS with the same command, and LVS must refuse it.

Floor plan
----------

The block is mirror-symmetric about its vertical axis (x = 0). From the bottom up:

#. The calibration row: 26 cells at a 3.4 um pitch, the twelve 45-degree cells
   interleaved with the twelve 0-degree cells and a shorted dummy at each end.
   Each cell stacks its unit source over its steering pair and carries its own
   substrate tap. The thermometer bits fill the 45-degree positions from the axis
   outwards, alternating sides (c0 in the innermost 45-degree position on the
   left, c1 in the innermost on the right, and so on), so every code keeps its
   centroid near the axis. The 0-degree cells
   alternate tied high and tied low in the same mirrored way.
#. Under the row run the vdd_logic, ref, gnd and ib buses. Above it run the four
   tail buses (tq, ti, t01, t02), each reached from every cell by a Metal3 drain
   line.
#. The four fixed tails, 19 fingers each, every one centred on the axis.
#. The four pair rows (q02, qq, qi, q01 from the bottom). Each row holds the p and
   n halves of one pair as p n n p, so each device's two halves have their
   centroid on the axis. A Metal2 line on vcc separates one row's collector
   buses from the next row's base buses.
#. R45, R0, R0 and R45 under the shared 22 Ohm feed, again mirrored.

Vertical trunks on Metal4 join the rows: the p-side nets (ap, bp, o0n, o45n, t01,
ti) on the left and the n-side nets on the right. The four outputs climb their
trunks from the load taps to the top edge, so their leads are equal. The base
level cap (26 um) sits over the tails and the steering level cap over the right
end of the row. Both only carry DC nets, and their Metal5 and TopMetal1 plates
keep clear of the pair rows.

Each steering pair is a single diffusion of four 4 um fingers (q, i, i, q), with
the q fingers joined below the diffusion and the i fingers above it.

Pins
----

=============== ====== ======================================
Pin             Layer  Place
=============== ====== ======================================
o0p o0n         Metal4 top edge
o45p o45n       Metal4 top edge
ap bp           Metal2 left edge
an bn           Metal2 right edge
vcc             Metal2 left edge, top
c0 to c11       Metal3 bottom edge, under its own cell
ib gnd          Metal3 bottom edge, left end
vdd_logic       Metal3 bottom edge, right end
=============== ====== ======================================

Results
-------

The block is 94.5 by 92.8 um (8770 um2). The figures below come from the whole
run of ``.ci/run`` on commit da3081a, whose ``signoff run signoff/quadrant.toml``
simulates ``benches/quadrant.sp`` with the extracted quadrant between the
schematic bias, balun, polyphase filter and LO drivers. The spacing is measured
on the two LO lines after their drivers. DRC and LVS passed in the same run, and
the planted fault (a missing gate contact in one unit source) was refused by LVS.

=========== ============== =============== ================
Corner      Range below 6  Range above 6   Largest step
=========== ============== =============== ================
tt          5.88 deg       5.83 deg        0.99 deg
slow_hot    5.72 deg       5.53 deg        1.05 deg
slow_cold   5.25 deg       5.15 deg        0.92 deg
fast_cold   5.94 deg       5.92 deg        1.00 deg
=========== ============== =============== ================

With an earlier cut of the LO drivers the first step (code 0 to 1) came out 10 to
25% above the others while the adder outputs showed no such step, so that excess
came from the driver's response to the first edge of the run, not from the array.

The row counts as met on the schematic, because the source and load blocks of the
bench have no layout. Only the quadrant is drawn.

Known weaknesses
----------------

* The o45 output trunks run beside the a-line input trunks, which leaves about
  1.7 fF from ap to o45n and from an to o45p. Metal2 shields on vcc between the
  pair rows already removed the row-to-row part (6 fF from ap to o45n before).
  A shield trunk between the two would remove the rest.
* The tail trunks land on the drain line of one particular cell, so they are not
  mirror images of each other (t01 at -16.3 um, t02 at +15.3 um).
* The tail buses run 88 um side by side above the row, which gives 12 to 15 fF
  between neighbouring buses (ti and tq, ti and t01, t01 and t02).
