Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix now in the circuits. The runs named are scratch runs at tt unless a
bench is named.

Junction areas a million times too large
----------------------------------------
The first quadrant stopped every transient with "timestep too small" at a code
inverter. The MOS areas had been written as ``as=0.17u`` (square metres, so
0.17e-6 m2) where 0.17 um2 was meant. The areas are now written in ``p``
(``as=0.17p``) in every block, and the perimeters stay in ``u``.

Adder and limiter gain lost in the emitter resistance
-----------------------------------------------------
The LO driver's limiter had a small-signal gain of 4 where gm*R gave 9. An
npn13G2 with Nx=1 has about 36 Ohm of emitter resistance, which at 1 mA
degenerates the pair by a factor of two. The limiter and the adder pairs now
use Nx=2.

LO drive too small to switch the core
-------------------------------------
With one CML stage after the adders, the LO bases saw 117 mV peak against the
200 mV or so that class-C switching of the core needs (the core gives about
0 dB at 173 mV and +4.4 dB at 217 mV). The adder outputs were 30 mV per side,
a tenth of what the limiter needs to limit. The adder tails went from 0.85 to
1.1 mA, and the driver gained a CML gain stage ahead of the limiter. The LO
bases now reach about 170 mV at tt.

Line follower cut off on the falling edge
-----------------------------------------
At 0.8 mA the driver's follower lagged its input by 22 degrees and lost a
quarter of the swing: the coupler and the conducting LO base draw more than
1 mA on the falling edge. It now runs at 1.4 mA.

Class-C current set by the drive amplitude
------------------------------------------
A static replica diode gave the LO transistors a current that rose with the
fourth power of the drive, and an operating point with the LO off that was far
from the running state. The IF nodes then drifted by about 0.7 V after the LO
started, through couplers of 1.25 and 5 ns, and spoiled a 1 ns IF window. Each
driver now has a quarter-size replica of its LO transistor, driven through a
quarter-size coupler and diode-connected through a four-times bias resistor,
so the average current is held at the reference with the LO on or off.

Whole-chain transient of nine minutes
-------------------------------------
The first whole-chain transient (4 ns, 0.25 ps) took 9.4 minutes, 80% of it
in device evaluation. The 48 mid-scale calibration cells of the 0-degree
adders (240 PSP devices) cost most of it. They never switch, so each pair's
six units became one source of six units' width, with the switches' tail
capacitance kept as a wire-load estimate. The settling time went from 3 to
2 ns once the class-C loop held the current from the start.

Calibration range compressed by the emitter resistance
------------------------------------------------------
With unit currents of 0.018 of the fixed tail, ``trim_range`` at tt gave
+/-3.6 degrees where +/-5.6 was planned. The adder pairs' gain follows their
tail current only through gm/(1 + gm*RE), which leaves 0.72 of the ideal phase
slope. The units are now 0.03 of the tail, and ``trim_range`` at tt reads
5.76 degrees with steps of at most 0.99 degree.

Supply current over the limit
-----------------------------
The first whole chain drew 90.6 mA at tt (``chain``), against 80 mA. The LO
drivers had grown to 4.4 mA each. The driver's gain stage, limiter and
follower were cut to 0.7, 1.3 and 1 mA, the adder tails to 0.95 mA, the
polyphase output followers to 1.2 mA, and the driver's detector-tap follower
was removed (see below). The chain then drew 78.3 mA.

Detector tap follower slewing
-----------------------------
In the whole chain the detector's selectors gave 43 mV at 20 GHz and the
multiplier output did not follow the code at all, so the search ran both passes
to the ends of the range. The driver's tap follower, cut to 0.15 mA, slewed on
the 50 fF of the detector inputs and delivered 67 mV. The detector now taps
the line follower itself, and its output moves by about 1.45 mV a code.

Quasi-static search upset by selector settling
----------------------------------------------
The first search stepped sel through the four quadrants within each decision,
with 0.1 ns to settle. The detector's selectors take about a nanosecond to
follow sel or swap, because their idle pairs run at 10 uA, so the windows
read values of the previous selection. Each quadrant is now searched in a run
of its own with sel fixed, with 1.5 ns to settle after the operating point and
after the swap, and 0.25 ns after each code step (a code step moves the
multiplier output within that time).

Polyphase quadrature with the planned poles
-------------------------------------------
With poles at 16.5 and 24 GHz an ideal two-stage filter already gave 0.85
degree of quadrature error at tt, because the differential input drives half
of itself into the wrong rotation. The poles are at 17.8 and 22.2 GHz, with
400 and 500 Ohm resistors (250 Ohm let the follower current swing add 0.25
degree). The block testbench reads 0.35 degree over the band at tt.

Balun starved at slow_hot
-------------------------
A PTAT resistor drop under the cascode bases starved the common-emitter side
of the balun at slow_hot. The main bases now sit one diode drop below the
cascode bases, which holds the main devices near 0.8 V Vce at every corner.

Bias flag stopping the transient
--------------------------------
The first bias_ok detector was a saturating npn13G2, and it stopped the
start-up transient. It is now an sg13_lv nMOS with a 3.4 uA pull-up, with an
npn13G2 clamp that keeps its gate under 0.9 V.

IF follower Vce with resistor loads
-----------------------------------
With rppd collector resistors the IF followers' Vce spread from 0.87 to 1.30 V
over the corners and reached 1.5 V at -12 dBm RF. Their collectors now hang
from diode-connected npn13G2, which keeps them near 0.85 V (0.69 to 1.03 V at
-12 dBm). A purely PTAT base level also pushed the sinks past 1.32 V at 2.7 V,
so the level is a diode plus 500 Ohm of rppd.

LO transistors of Nx=1
----------------------
Nx=1 LO transistors gave a quarter of the 80 GHz current that Nx=4 gives: the
class-C pulses peak at about 3.5 mA, past the high-injection knee of Nx=1, and
its 28 Ohm emitter resistance degenerates them. The core uses Nx=4.
