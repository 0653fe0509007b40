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

Calibration range short at slow_cold without the code inverter
--------------------------------------------------------------
With one steering gate on a fixed level in place of the inverter, the quadrant's
block bench gave 4.62 to 4.83 degrees a side at slow_cold. The unit source kept
only 0.3 to 0.5 V of drain at 1.08 V and delivered about 25 uA instead of
28.5 uA, and code 0 was read before the spacing had settled. The switches are
now 2 x 4 um, the unit source 1.24 um wide, and code 0 settles for 3.25 ns in
the block bench.

Input-to-output coupling between pair rows
------------------------------------------
The first extraction of the quadrant showed 6 fF from ap to o45n and 2 fF from bp
to o0n, where one pair row's collector buses ran 1 um from the next row's base
buses over 30 um. The rows now sit 12 um apart with a vcc Metal2 line between
them, which leaves 1.7 fF on each side, matched.

pSD spacing between npn halves
------------------------------
The kit's npn13G2 cells placed 0.3 um apart broke rule pSD.b (0.31 um). The
halves now sit on a 7.2 um pitch.

Detector product slope lost to overlapping edges
------------------------------------------------
With the earlier of the two lines on a cell's lower pair, the new detector's
cells gave 3 to 4.7 mV a degree at tt, because both port edges are longer than
the 45 degrees between them. The later line now goes to the lower pair, whose
path through the quad emitters is the slower one (8.8 mV a degree in the same
scratch run).

Detector product ripple moved the balance
-----------------------------------------
With 20 fF on each product node, fast_cold balanced 0.6 degree off without
mismatch. The 40 GHz ripple of the shared, crossed loads acted back on the two
cells unequally, and the mux pairs rectified it. Each product node now carries
60 fF and feeds the mux through 2 kOhm (0.25 degree), at the price of about
0.5 ns of settling.

Comparator mirror out of saturation at 1.08 V
---------------------------------------------
The detector's comparator threshold sat 7 mV off at slow_hot, because a 1 um
nMOS diode at 25 uA left the logic-side mirror 0.27 V. The mirrors are now
wider, near 6 uA/um, which leaves about 1 mV.

Idle mux pairs fading out slowly
--------------------------------
After a change of sel or swap, the old mux pair's floating emitter kept it
conducting for nanoseconds. Every pair now has a 10 uA bleed.

Detector offset not cancelled by an inversion after the cells
-------------------------------------------------------------
The first cut of the new detector inverted the product in the mux when swap is
high, after the cells, so every offset inside a cell was the same in both passes:
1.9 degrees sigma at slow_hot (8 seeds) for the mean of two passes, against
0.5 degree. The cells now invert the product themselves, with a straight and a
crossed lower pair whose tails swap steers. That cancels the loads, the tails,
the mux and the comparator, but not the switching offsets of the cells: a Vbe
offset moves the instant at which its pair switches, which with 20 ps edges and
lines 6.25 ps apart acts like a line delay and is inverted with the product.
The mean of two passes is still 1.1 degrees sigma at slow_hot (56 readings,
block testbench). Exchanging the neighbours between the passes or a detector
offset trim is needed; neither is built.

Swap settling through the product pole
--------------------------------------
With the inversion inside the cells, a change of swap moves the whole product
through the 0.2 ns pole of the product nodes, and ``p_k - n_k`` settles in 0.7
to 1.2 ns. 30 fF product capacitors gave 0.7 ns at tt but doubled the balance
error, so the 60 fF stay and the search waits 1.3 ns after swap.

Chop switches at the knee of the tail mirror
--------------------------------------------
10 um tail switches left the cell's tail mirror at the knee of its curve at
slow_cold, where it lost 1.6% of its current. They are 24 um wide (23 mV).
Two large switch drivers in series left both switches off for about 0.1 ns and
emptied the tails; a predriver now feeds one driver per switch gate.

Idle mux pairs leaking into mo
------------------------------
With one sense per quadrant, a 10 uA bleed in each idle mux pair passed its own
quadrant's product into ``mo`` at a sixth of the watched one. The bleed is now
about 0.4 uA, under 1% of the watched pair's current.

Bleed drains kicked past 1.32 V
-------------------------------
A rising chop switch gate kicked the idle lower pair's bleed drain to 1.36 V at
2.7 V before the channel formed. Each bleed now sits under a cascode with its
gate on vdd_logic.

Quadrant searches with a shared selector
----------------------------------------
Searching the quadrants one after another in one transient left the first
reading after each change of sel unsettled: the old selectors swung the
multiplier output by 30 mV and rang for over a nanosecond, and one quadrant's
first pass went the wrong way. The search now reads every quadrant's own
product nodes in lockstep and runs both passes of all four in one transient.

LO driver offsets turned into phase by DC gain
----------------------------------------------
A three-stage driver without degeneration moved each line by 3.2 degrees sigma
at slow_hot, 2.26 degrees from the first pair alone. Its DC gain of about 20
carried the pair's offset to the limiter as a duty-cycle shift, and the unequal
edges of the follower and the class-C base turned that into phase. Both gain
stages are now degenerated by an emitter resistor that a 300 fF cap_cmim
shorts above about 1 GHz, so their DC gain is about 1, and the driver gives
0.81 degree sigma (32 seeds, block testbench).

Line follower slewing
---------------------
A plain 1.5 mA sink under the line follower lost 28% of the core-base swing
and delayed the falling edge into about 90 fF of line load (core, detector and
replica couplers). Two npn13G2 pull-down sinks driven from the opposite
limiter collector now pull hardest while the line falls.

Pull-down sinks over 1.5 V
--------------------------
With their emitters grounded, the pull-down sinks saw 1.66 V of Vce at the tap
peak at tt. Their emitters now return to a node that 1 pF holds and an nMOS
source feeds, about 0.4 V above ground.

sg13_lv drains near vcc
-----------------------
The driver's input-level sink had its drain at 2.23 V at fast_cold. A 26 kOhm
rppd now holds it at 1.20 V, and a 6 kOhm rppd holds the pMOS-mirror leg at
1.18 V. The quadrant's level sink (``xmlvl``) had the same fault, with its
drain 0.55 V below vcc. A series rppd alone cannot hold both limits there,
because the PTAT current and the sink's Vdsat are both largest at slow_hot. The
12.3 kOhm that held the drain at 1.19 V at fast_cold left the sink 0.31 V
against 0.41 V of Vdsat at slow_hot, and a resistor small enough to keep it in
saturation leaves about 1.4 V on the drain at fast_cold.

The drain now returns to ``lvl`` through a diode-connected npn13G2 (Nx=1) and a
2.4 kOhm rppd (1 by 9 um) in series. The diode's Vbe falls with temperature
while Vdsat rises, so the leg drops less where the sink needs more headroom.
The drain sits at 1.185 V at fast_cold 2.7 V (1.158 V at slow_cold 2.7 V), and
at slow_hot 2.3 V the sink has 0.529 V across it, 0.117 V above its Vdsat
(operating points of the quadrant bench on commit c53e8a0). Note that the sink
still loses current as its drain falls. It takes 108 uA at slow_hot, where it
took 120 uA with its drain on ``lvl``, so the level sits 71 mV higher there
(46 to 56 mV at the other corners). The calibration range at slow_hot is 5.49
degrees (signoff run signoff/quadrant.toml on commit c53e8a0).

Adder swing lost to the quadrant's wiring
-----------------------------------------
The extracted quadrant gives about 30% less swing at the adder outputs than its
schematic (31.6 against 45.7 mV a side at tt, ``untrimmed``), because the
outputs carry 14 to 25 fF of wiring where the schematic estimated 4 fF, and the
inputs 12 to 28 fF. The p and n sides of each output also differ by 5 to 8 fF.
At slow_hot the drivers then see about 40 mV and limit to 0.81 of I*R. The
output trunks must be shortened and balanced when the quadrant is redrawn.

Two Icarus engines in one ngspice run
-------------------------------------
A second d_cosim instance running Icarus crashed ngspice, because ngspice runs
one libvvp engine at a time. Every FSM of a co-simulation run now sits in one
Icarus top that ``rodoc/cosim.py`` writes, under one d_cosim instance.

Ports and connections that ivlng does not take
----------------------------------------------
An Icarus port wider than 32 bits hung ivlng in its step, an instance with
more than about 400 digital connections stopped ngspice while it read the
deck, and one bridge carrying every pin stopped it with a floating-point
exception. The wrapper splits the pins into ports of at most 32 bits, a run
holds at most seven FSMs, and each FSM has its own bridges.

Clock made inside Icarus
------------------------
A clock made in the Icarus top (``always #5``) gave time reversals whenever
ngspice rejected a step, since the simulator cannot go back. The clock is a
SPICE source through an adc_bridge.

Co-simulation runs that shared one compiled top
-----------------------------------------------
Runs side by side shared one compiled Icarus file and raced, and a top that
failed to load left ngspice exiting 0 with only a port-count warning. Each run
now compiles its own top, and that warning fails the run.

Start without a synchroniser
----------------------------
The FSM's ``start`` input was first sampled without a synchroniser, unlike
``bias_ok`` and ``cmp``. It now passes two flip-flops like them.

Detector settling row longer than the FSM waits
-----------------------------------------------
The project's ``detector_settling`` row allowed 80 ns, the decision time, but
the FSM's synchroniser samples cmp six clocks after a code step. The row now
allows 60 ns. The worst figure before the change was 24.7 ns (slow_hot).

Chain gain read before the core settles
---------------------------------------
An npn13G2 of Nx=1 has a self-heating time constant of about 4.7 ns in the
kit's model, and the core's bias nodes (the RF pair's base level and the group
nodes) drift for more than 5 ns after the LO starts. At tt the chain read
-2.69 dB over 1.5 to 2.5 ns and -2.96 dB over 2 to 3 ns, and the core alone
lost another 0.3 dB from 2 to 4 ns (scratch runs of the model's core bench).
The ``chain`` and ``calibrated`` gains are taken 2 to 3 ns after the LO starts
and are probably optimistic by a few tenths of a dB. The model's fit uses the
same timing, so the agreement row compares like with like. Not fixed: a
settled reading needs a transient about twice as long.

Core gain that depends on the LO waveform
-----------------------------------------
The first model took the conversion gain against the LO swing alone, and the
core bench driven from a 35 Ohm tap source read 1.75 dB above the chain at the
same swing. Raising the fourth harmonic at the core bases from 1.8 to 2.3 mV
raised the gain by 0.56 dB, and the LO-path runs at 1.5 ps steps give the taps'
fourth harmonic about 9% low. The core bench now replays the LO path's tap
waveform, corrected harmonic by harmonic until the taps carry it within 0.3%,
and the gain law is a quadratic in the log of the swing. At fast_cold the
model read 0.9 dB under the chain until the limiter change of commit 864d0bc,
and 0.10 dB above it in the whole run on commit c0e0393.

Compression and swing laws too soft
-----------------------------------
The model's first gain law (tanh of the swing) could rise at most 8.7 dB a
neper, while the core rises about 21 dB a neper at tt and falls 7 dB a neper at
fast_cold, where the LO overdrives it. Its first compression law (tanh of the
RF amplitude) was also too soft: the core compresses 1 dB at -14 dBm and 6 dB
at -8 dBm at tt. The model now has a quadratic swing law and Rapp's
compression law.

ngspice crashing while it read a co-simulation deck
---------------------------------------------------
The yield bench stopped at slow_hot, slow_cold and fast_cold in the whole run
on commit 4263349: ngspice crashed (signal 11) while it read the first batch of
draws, before the simulation started. The same decks ran when started again by
hand with the usual environment, and crashed with an empty HOME. Under valgrind
the digital code models read uninitialised heap memory, so the crash depends
only on the memory layout. The co-simulation runs now get a small fixed
environment (PATH alone), and a run killed by a signal is started again with
one environment variable longer, three times at most; any other failure, and a
third crash, still fail the bench.

KLU solver losing operating points at the slow corners
------------------------------------------------------
With KLU in place of Sparse 1.3 for every simulation, the LO-path transient at
tt took 0.8 of the time (same steps and Newton iterations, less time in
factorisation) and the chain, calibrated, model, noise and stability figures at
tt came out unchanged. The whole run on commit d8f18bb then failed: at slow_hot
the comparator's DC sweep lost its operating point (singular-matrix warnings,
gmin and source stepping failed), the threshold sweeps at the cold corners took
ten times as long, and the stress deck at slow_hot, one untrimmed seed and two
trimmed seeds fell back to a transient operating point. A 1 TOhm shunt on
every node did not help, nor did an operating point solved with Sparse 1.3
first: the transient under KLU solves its own again from the start, and with
uic it starts from zero instead. Every bench is back on Sparse 1.3.

Coarser steps outside the measurement windows
---------------------------------------------
Two ways to spend fewer steps on settling were tried at tt and dropped. The
chain at 1 ps and 0.75 ps steps read 0.19 and 0.07 dB low against 0.5 ps,
where slow_hot has 0.1 dB to spare. Holding a large maximum step and forcing
small ones only in the windows, through breakpoints of a repeating PWL source,
took more steps than before, because ngspice cuts the step and restarts at
first order after every breakpoint (an untrimmed run went from 997 to 1893
points). Merging the extracted quadrant's parallel fingers into single devices,
in a copy of its extracted netlist, took 9% off the device load of an LO-path
transient, too little to redraw the quadrant for.

Conversion gain lost with fast devices away from the cold end
--------------------------------------------------------------
With ff devices and bcs passives the chain read -11.1 dB at 27 C and 2.5 V and
-12.4 dB at 95 C and 2.3 V (mid-scale codes), against -3.0 dB at tt and
-4.8 dB at fast_cold. The locked corners pair fast devices with -40 C only, and
the core's block bench drives the LO bases with sines, so neither showed it.
The limiter's outputs were nearly square with fast devices, the line follower
passed the flat tops and its active pull-down sharpened the troughs, so the
core bases carried a second harmonic of 17% in the phase that flattens the
peak (lo0 at ff 27 C: 237, 41 and 19 mV at 20, 40 and 60 GHz). Each class-C
pulse then lasted nearly one 80 GHz period, where its fourth harmonic cancels.
In a single-driver testbench replaying the chain's adder swing, the 80 GHz
collector current of one LO transistor was 0.054 mA at tt, 0.034 mA at ff
27 C and 0.017 mA at ff 95 C, at the same average current.

Four changes were tried on that testbench and dropped. A plain sink in place
of the active pull-down, and 10 to 30 fF on the limiter outputs alone, each
helped the fast cases but cost slow_hot about 3 dB of the 80 GHz current,
where the chain had 0.1 dB to spare. A 0.3 to 0.7 nH inductor in series with
the class-C coupler raised the swing, but the replica no longer saw the same
drive, so the average current rose threefold. Driving the pull-down earlier
through a lower base resistance changed little. A larger limiter swing with
3 fF on each output rounds the tops and narrows the pulses at every corner.

The first cut of that fix (390 Ohm loads) gave 3.2, -5.3, 1.1 and 5.0 dB at
tt, slow_hot, slow_cold and fast_cold and 3.5 and 2.5 dB at the two fast
crossings (chain). The stronger pulses dip the group nodes, and at -12 dBm the
RF quad then reached 1.57 V of Vce at 2.7 V (``stress``, slow_cold), so the RF
base level was raised by 0.17 V, which held it at 1.47 V. The whole run on
commit 7d1f828 then failed three benches. One mismatch draw at fast_cold
(seed 11 of ``yield``) found no operating point, with gmin and source
stepping both failing, and a raise of about 0.12 V did the same.
``trim_range`` read a largest step of 1.39 degrees at slow_hot. And the noise
bench found an LO line's level still moving by 2.3 mV a period at 1.4 ns at
slow_hot, against its own 2 mV check, because the class-C loops now settle
from further away. The limiter is now on 345 Ohm and the level is raised by
about 0.06 V, which gave 0.1 and -0.8 dB at the fast crossings and -6.3 dB at
slow_hot (-6.9 dB before), with 1.49 V at slow_cold in ``stress`` (1.49 V
before), and the mismatch draw converges. The noise bench records from
2.0 ns, where slow_hot is 3.4 mV from its settled level.

The 1.39 degrees was a settling error of the bench, not of the circuit.
With every code held for 3 ns the steps at slow_hot were 0.98 to 1.01
degrees before and after the driver change. The bench stepped a code every
0.25 ns, and the first step after its settled start carried the transient of
the code step (0.2 degree with the old driver, 0.4 degree with the new). Each
code now settles for 0.35 ns, which read 1.01 degrees at most.

The rounder LO reaches the detector taps too. In the whole run on commit
c0e0393 the yield bench's uncancelled detector skew grew from 1.3 to 3.1 to
2.1 to 3.8 degrees sigma and the calibration yield fell from 18 to 68% to 11
to 37% (two seeds a corner, ``doc/yield.rst``). A slower edge turns the same
switching offset of a cell into more degrees, which is the likely cause. Not
fixed: a class-C drive rounded after the tap would keep the taps' edges, but
a filter there adds a phase that the search cannot see, and the replica must
see the same drive.
