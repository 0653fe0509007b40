Phase-balance detector
======================

The detector tells the calibration search on which side of the midpoint of its
two 0-degree neighbours a 45-degree line sits. It multiplies the LO drivers' taps
in eight always-on Gilbert cells, two for each quadrant, picks the watched
quadrant's product in a current-steering mux, and decides with an RC low-pass
and a continuous-time comparator. The swap input inverts the product inside the
cells, so the two passes of the search cancel every offset that does not depend
on the timing of the lines.

Quadrant products
-----------------

Quadrant k has two cells on one pair of 1.67 kOhm loads (``p_k``, ``n_k``).
Cell A multiplies z_k on its quad by f_k on its lower pair, and cell B multiplies
f_k on its quad by z_k+1 on its lower pair. B's outputs are crossed, so
``p_k - n_k`` is zero when both spacings are equal and falls as f_k moves towards
z_k. Because f_k sits on the quad of one cell and on the lower pair of the other,
a delay between the two kinds of port is common to both cells and cancels.

In each cell the later of the two lines goes to the lower pair. Its path through
the quad emitters is the slower one, so the cell works further from the fold of
the product, and the slope is about twice that of the other order.

Every tap drives one quad port and one lower port through 60 fF couplers, and
the cells never turn off. The quads' bases sit on ``qlvl``, a PTAT 0.35 V below
vcc, and the lower pairs' on ``llvl``, 0.9 Vbe lower again. 60 fF on each
product node keeps the product's 40 GHz ripple from acting back on the two
cells unequally, at the price of a product time constant of about 0.2 ns.

Chopping
--------

Each cell has a straight and a crossed lower pair (2 + 2 devices each) on the
same coupler nodes, with separate tails. Two 24 um sg13_lv switches, driven from
swap and its inverse, steer the cell's 0.3 mA tail into one of them. With swap
low the straight pair conducts and the cell is the plain Gilbert cell. With swap
high the crossed pair conducts and ``p_k - n_k`` is inverted, while the quad,
the loads and everything after the cells stay as they are. The mean of the two
passes, the second read inverted, therefore removes the load mismatch, the
quads' DC offset, and every offset in the mux, filter and comparator.

A 10 uA bleed on each lower pair keeps the idle one biased. Left to float, its
emitters would peak-detect the line to about 1.4 V at fast_cold, past the
1.32 V an idle switch may see. A rising switch gate still kicks its tail up to
1.36 V at 2.7 V before the channel forms, so each bleed sits under a cascode
with its gate on vdd_logic. The bleed adds equally to both outputs, so the
slope does not change, and since one pair conducts and one idles in either
state, a line's load hardly changes with swap. The switches are wide because
the tail mirror sits at the knee of its curve at slow_cold. Both switch gates
come from one large driver after a predriver, so they cross within one small
inverter delay. Two large drivers in series left both switches off for about
0.1 ns, and the tail mirror pulled its drain to 0.1 V in the gap.

Mux and comparator
------------------

Each quadrant has one mux pair (2 + 2 devices) behind 2 kOhm from its products.
A two-level tree of sg13_lv switches, driven from sel0, sel1 and their inverses,
steers 50 uA into the watched quadrant's pair, and swap no longer reaches the
mux. A cascode with its gate on vdd_logic keeps each switch below 0.9 V while an
idle pair's emitter floats up. A bleed of about 0.4 uA keeps every idle pair
biased. An idle pair still passes its own quadrant's product to ``mo``, so the
bleed is kept below 1 % of the watched pair's current. ``mo_p - mo_n`` on
1.8 kOhm is the watched product, and with swap high it is inverted like the
product.

``mo`` goes through 10 kOhm and 0.5 pF (about 30 MHz) to 2 + 2 followers and a
2 + 2 comparator pair, whose currents are folded onto vdd_logic by thick-oxide
mirrors and compared there. ``cmp`` is high when the 45-degree line is early with
swap low, low when it is early with swap high, and held low while det_en is low.
det_en gates the mux, the comparator and its followers, while the cells stay on.

Ports
-----

==========  =====  ==========================================================
Port        Dir.   Use
==========  =====  ==========================================================
z0 to z3    in     taps of lines 0, 2, 4, 6 (0-degree adders)
f0 to f3    in     taps of lines 1, 3, 5, 7 (45-degree adders)
sel0, sel1  in     watched quadrant k = 2 sel1 + sel0
swap        in     inverts the product in every cell
det_en      in     mux and comparator on
cmp         out    1 when f_k is early (swap low), 0 while det_en is low
ib          in     50 uA PTAT reference
==========  =====  ==========================================================

The detector holds 106 PSP devices, 42 rppd, 121 npn13G2 and 29 cap_cmim.

Figures
-------

``benches/blocks/detector_tb.sp`` drives taps of 0.25 V peak with 20 ps edges
from 35 Ohm and moves every 45-degree line by -2 and +2 degrees. It reads each
quadrant and sense for 0.4 ns after 1.1 ns of settling. The slope is per degree
of the 45-degree line, which is about one code step. The balance is the shift at
which a reading crosses zero, and the two-pass figure is the mean of the two
senses. ``benches/blocks/detector_settle_tb.sp`` times the product after swap
rises with the line 2 degrees off balance, and after line 1 then moves by
1 degree. A reading is a one-period average, and a signal has settled once every
later reading is within a fifth of that 1-degree step of its value 1.4 to 2 ns
after the event. ``benches/detector_settling.sp`` is the signoff row. All runs
are without mismatch.

==========  ========  ========  ==============  ==============  ==========  =========
Corner      Slope at  Slope at  Balance, one    Balance, two    Current     Line load
            mo        p - n     pass (deg)      passes (deg)    on, off     spread
            (mV/deg)  (mV/deg)                                  (mA)        (deg)
==========  ========  ========  ==============  ==============  ==========  =========
tt          13.0      10.1      -0.11 to -0.06  -0.11 to -0.07  2.97, 2.89  0.07
slow_hot    14.4      12.6      0.05 to 0.08    0.06 to 0.07    3.00, 2.98  0.02
slow_cold   10.3      8.8       0.05 to 0.08    0.05 to 0.07    1.97, 1.95  0.06
fast_cold   9.9       7.0       -0.33 to -0.28  -0.32 to -0.30  2.79, 2.69  0.03
==========  ========  ========  ==============  ==============  ==========  =========

The slopes are the smallest of the eight readings, and the balances are read at
``mo``. Settling comes from ``detector_settle_tb.sp`` (a code is the change that
1 degree makes at ``p_k - n_k``) and from the signoff row ``detector_settling``
(cmp right within 80 ns).

==========  ========  ===========  ===========  ===========  ===========  ==========
Corner      Code at   p - n after  p - n after  mo after     mo after     detector
            p - n     swap (ns)    a code (ns)  swap (ns)    a code (ns)  _settling
            (mV)                                                          (ns)
==========  ========  ===========  ===========  ===========  ===========  ==========
tt          9.5       0.91         0.35         1.07         0.37         17.1
slow_hot    11.6      1.16         0.35         1.26         0.44         24.7
slow_cold   7.6       1.21         0.40         1.26         0.46         23.9
fast_cold   7.2       0.67         0.29         0.90         0.29         12.0
==========  ========  ===========  ===========  ===========  ===========  ==========

The comparator threshold at ``p_0 - n_0`` is the same in both senses at every
corner (0.22 mV at tt), as it must be now that swap stops at the cells.

The cascodes on the cell bleeds were added after the ``detector_tb.sp`` runs
above, and the settle figures come from runs with them. With and without them
the settle bench agrees within 0.01 ns and 0.05 mV at tt and slow_hot, and the
signoff row within 0.02 ns at every corner. At slow_cold the code grew from 7.25
to 7.55 mV and its settling from 0.35 to 0.40 ns, a difference not yet traced.

A scratch copy of the block bench that checks every device over 3.6 ns of
carrier and one swap change gave these extremes at 2.7 V and 1.32 V logic, with det_en high.

==========================================  ==============  ==============  ==============
Figure                                      95 C, tt        95 C, ff        -40 C, ff
==========================================  ==============  ==============  ==============
Comparator pair, smallest Vce (V)           0.60            0.64            0.86
Comparator pair, largest forward Vbc (V)    0.06            0.02            -0.06
Comparator followers, smallest Vce (V)      0.72            0.72            0.84
Mux pairs, smallest Vce (V)                 1.12            1.13            1.12
Largest Vce of any npn13G2 (V)              1.33            1.34            1.27
Largest sg13_lv terminal voltage (V)        1.37            1.36            1.37
==========================================  ==============  ==============  ==============

With det_en low, as in operation, the comparator's follower sinks and tail are
off, and their drains sit near vcc less a diode drop, past the 1.32 V of
sg13_lv.

At 95 C the comparator pair's base-collector junction is within 0.07 V of zero
bias, at the edge of saturation but not in it. Without the mux bleeds ``mo``
sits about 50 mV higher than in the cut before, and the comparator's emitters
rise with it, which took 50 mV from this margin. The largest sg13_lv figure is
the swap predriver's output overshooting its supply on the bench's 20 ps edge.

Mismatch
--------

With mismatch at slow_hot (``detector_tb.sp``) the balance has the sigmas
below. Seeds 1 to 8 ran before the bleed cascodes were added, and seeds 1, 2, 3,
5, 6 and 7 with them. The added devices take their own draws, so a seed gives
other samples, but with the draws lined up (dummy devices in the earlier
netlist) seed 1 agrees within 0.03 degree, and the two sets are pooled. The cut
before this one, which inverted the product in the mux, gave 1.9 degrees for
both passes.

======================  =========  ========  ==========  ============
Reading                 Readings   One pass  Two passes  Largest, two
                        (one,two)  (deg)     (deg)       passes (deg)
======================  =========  ========  ==========  ============
``mo``, seeds 1-8       64, 32     2.0       1.2         2.6
``mo``, six seeds       48, 24     1.3       1.0         2.4
``mo``, pooled          112, 56    1.8       1.1         2.6
``p_k - n_k``, pooled   112, 56    1.5       1.1         2.4
======================  =========  ========  ==========  ============

The target of 0.5 degree for the mean of two passes is missed by a factor of
about 2.2. To see what the swap leaves, a scratch copy of the block bench that
reads ``p_k - n_k`` of all four quadrants was run at slow_hot, seed 1, with the
mismatch of every device outside one group switched off (mm_ok=0).

========================================  ===============  ===============
Mismatch in                               One pass (deg)   Two passes (deg)
========================================  ===============  ===============
every device                              -3.8 to 1.2      -2.3 to 0.1
quads only                                -1.3 to 1.4      -1.0 to 1.0
lower pairs only                          -0.8 to 2.1      -0.2 to 0.8
all other devices                         -0.1 to 0.3      0.1 to 0.2
========================================  ===============  ===============

The loads, the tails and everything after the cells cancel as intended. The
quads and lower pairs do not. A Vbe offset moves the instant at which its pair
switches, and since the edges take 20 ps of the 50 ps period and the two lines
of a cell are 6.25 ps apart, the transitions overlap and the offset acts on the
product like a delay of the line. The swap inverts that part together with the
product, so it stays in both passes. The quads are the same devices in both
passes and keep their whole share. The lower pairs change with swap, so their
share is averaged over two independent pairs and falls by about the square root
of two. Lower-pair mismatch therefore enters at first order here, not at second.

In seeds 1 to 8 the mean of two passes is 1.2 degrees at ``mo`` against
1.1 degrees at ``p_k - n_k``. The difference, about 0.5 degree in quadrature,
arises between the two, in the mux pairs, whose gain on the rippled product also varies with
the seed (9.5 to 12.8 mV a degree at ``mo`` against 12.2 to 12.8 at
``p_k - n_k``). It has not been traced further.

Limits of this cut
------------------

* The offset target is not met. What the swap leaves is the cells' switching
  offset, which acts like a line delay. Exchanging the neighbours between the
  passes (the architecture's 8:1 selectors) would cancel it, more quad and lower
  instances reduce it only as the square root of their number, and a detector
  offset trim before the search would take it out at its source.
* After a swap change ``p_k - n_k`` takes 0.9 ns at tt and 1.2 ns at the slow
  corners, because the whole inversion passes the product pole (60 fF on
  1.67 kOhm, about 0.2 ns). The transistor search therefore waits 1.3 ns after
  swap.
  30 fF brings tt to 0.7 ns but about doubles the systematic balance (two
  passes -0.14 to -0.20 degree at ``mo`` at tt, against -0.07 to -0.11).
* About 15 % of a step at ``mo`` follows the filter, because its 10 kOhm loads
  the 1.8 kOhm mux loads, with a time constant near 6 ns. The ``mo`` settling
  figures are taken against the value 1.4 to 2 ns after the event.
* The sel inverters' outputs overshoot to 1.42 V for a few picoseconds when the
  bench's sel edge arrives (2.7 V, 1.32 V logic), and an idle mux pair's emitter
  puts 1.6 V on its cascode's drain junction. Both were there before this cut.
