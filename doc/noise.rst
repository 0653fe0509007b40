Noise figure estimate
=====================

The RF quad of the core sits on top of the two LO groups, and with a small RF
signal each of its pairs is balanced at every instant of the LO period. The
collector shot noise of the four RF devices therefore reaches the IF at full
strength whatever the LO phase, while only the 80 GHz part of the group
currents converts the RF. That shot noise sets the noise figure of the
receiver. The specification's stretch row asks for a DSB noise figure of at
most 16 dB, estimated from .noise at the switching bias points.

ngspice has no periodic noise analysis, and its devices make no noise in a
transient. Every figure on this page is therefore an estimate from .noise at
frozen LO phases, and the bench prints a line that says so next to
``nf_dsb_db``.

How the bench works
-------------------

The noise bench (``python3 -m rodoc.noise``, bench ``noise`` of the sign-off
configuration) runs five simulations in its folder, one after the other, at the
corner that signoff gives it.

1. A resistor-only deck checks that rppd makes noise in .noise (see below).
2. A transient of the whole receiver with the RF off and mid-scale codes
   records the eight core LO bases over two LO periods after 2.0 ns. It also
   records the far ends of the elements between each base and its driver, and
   the thermal node of every npn13G2 in the core, the IF buffer and the bias
   block.
3. A deck of the core alone holds it at 32 phases of the LO period (every
   1.5625 ps) and runs .noise at each.
4. A transient of the same core deck, with the recorded LO period replayed,
   gives the conversion gain.
5. The output noise, averaged over the phases, is referred to the input
   through that gain.

The core deck is the receiver netlist without its LO path: the RF match, the
core, the IF buffer and their wire loads, the bias block (the outputs that
the core does not use are tied to vcc), the 2 x 50 Ohm RF source, and the
off-chip DC blocks and 50 Ohm loads of the receiver fixture. Each LO line
keeps the elements between its base and its driver, read from the netlists:
the 12 fF line wire, and the driver's 250 fF coupler, 8 fF wire and 600 Ohm
bias feed. Voltage sources at their far ends (the driver's follower output
``tap`` and its class-C bias node ``vb``) replay the recorded voltages, so the
drivers' own output network is the source impedance of every line.

At each frozen phase the tap source takes its recorded value and the bias
feed source the recorded base voltage. The base current of a class-C device
drops up to 1.5 mV across the 600 Ohm at its peak, so the bias feed source is
raised once by the error of a first operating point, and every base must then
sit within 1 mV of its recorded level. .noise runs at 1 GHz on
``v(ifl_p, ifl_n)``, the differential voltage across the two 50 Ohm loads, and
at 81 GHz on the differential RF base voltage, both with ``vrfp`` as the input
source. The .noise decks select the sparse solver, because KLU breaks .noise,
and the bench fails if a log names KLU or a transient operating point.

The gain transient replays the recorded period at the far-end sources, with
the RF at -30 dBm and 81 GHz. The RF bases (5 kOhm feeds), the IF couplers and
the off-chip DC blocks take several ns to settle from a step, so the transient
starts from ``.ic`` at the mean of the 32 frozen operating points, the LO
bases at phase 0. After 0.5 ns the gain is read over 1 ns from the
differential IF power, as the chain bench defines it, at 0.5 ps trapezoidal
steps. The replayed bases must reach the recorded LO amplitude
(``lo_swing_error_pct``).

Noise figure
------------

The bench counts three parts of the output noise density across the 100 Ohm
differential load:

* the RF source in both sidebands, 2 k T0 G R_L, with the conversion gain G
  from the transient, R_L = 100 Ohm and T0 = 290 K. The image at 79 GHz is
  taken to convert with the same gain as the signal.
* the RF match's loss. At 1 GHz .noise sees the match and the source only
  through the DC blocks and the shunt inductor, so their noise at 1 GHz is left
  out, and the match is weighed against the source at the RF bases at 81 GHz
  instead. Its part is (T/T0) N_match / N_source of the source's part.
* N_dut, every other device at 1 GHz, averaged over the 32 phases in V^2/Hz.
  The 50 Ohm loads are not counted.

The estimate is then ::

    F_DSB = 1 + (T/T0) N_match / N_source + N_dut / (2 k T0 G R_L)

and ``nf_dsb_db`` is 10 log10 F_DSB. A phase average of the noise density is
what a white source gives when it is modulated by the LO, summed over all the
LO harmonics that fold it to the IF, so the frozen phases stand in for the
switching of the core.

============================  ===================================================
Printed figure                Meaning
============================  ===================================================
``nf_dsb_db``                 the estimate
``nf_dsb_half_grid_db``       the same from every second phase (16 phases)
``cg_db``                     conversion gain of the core deck, -30 dBm at 81 GHz
``output_noise_nv``           sqrt(N_dut) in nV/sqrt(Hz)
``source_noise_nv``           the source's part, sqrt(2 k T0 G R_L)
``match_noise_ratio``         (T/T0) N_match / N_source
``share_<group>_pct``         share of F_DSB: source, match, core, if_buffer,
                              bias, lo_drive, wiring and other
``* contributor``             the five largest instances
``rppd_noise_ratio``          rppd noise against 4kTR, the size further from 1
``lo_step_max_ps``            largest step in the recorded LO periods
``lo_level_drift_mv``         largest change of a line's mean over one period
``lo_level_correction_mv``    largest level correction of a line (see below)
``rise_max_k``                largest held temperature rise
``frozen_base_error_mv``      largest frozen base error after the correction
``lo_swing_error_pct``        replayed against recorded LO amplitude, worst line
``cpu_<run>_s``, ``cpu_s``    CPU seconds of each ngspice run and of all of them
============================  ===================================================

Three details of the LO recording
---------------------------------

The core converts with the fourth harmonic of the LO. The 1.5 ps steps that the
LO-path benches use resolve the phases of the 20 GHz lines, but they leave the
fourth harmonic at the core bases visibly low, and the conversion gain of a
replayed recording with it. The bench keeps 1.5 ps steps for the settling and
holds the steps near 0.45 ps over the recorded periods with a 300 GHz tone on
a separate RC node, faded in two periods before them (0.64 ps at most,
printed as ``lo_step_max_ps``). The tone's truncation error sets the step, and it
touches no circuit node.

The class-C bias loops of the drivers settle slowly from the operating point
with the LO off. At 2.0 ns a line is still up to 3.4 mV below its settled
level (slow_hot, whole run on commit c0e0393; the bench recorded from 1.4 ns
before the limiter change, after which 1.4 ns left 13 mV there), and each
millivolt moves the class-C current by about 4%. The bench extrapolates each
loop's ``vb`` to its settled level from its means over three periods 0.2 ns
apart (Aitken's method) and moves the line and its bias feed by what is left.
It fails if a level does not settle geometrically or is more than 10 mV away.

A frozen operating point would heat each class-C device to its peak power,
while the kit's thermal resistance and capacitance give the npn13G2 a thermal
time constant of about 5 ns, a hundred LO periods. The core deck therefore
switches self-heating off (``selft=0``) and holds every npn13G2 at the
temperature rise (``dtemp``) that the receiver's transient gave it over the
recorded period.

Resistor check
--------------

The kit's rppd is an OSDI r3_cmc model, and a model compiled without noise
would be silent in .noise. The bench's first deck feeds two rppd, the size of
the core's IF loads (w=4u l=5.31u, about 360 Ohm) and of its RF base feeds
(w=1u l=19.1u, about 5 kOhm), from AC current sources and compares the noise
density across each with 4kTR, R taken from an operating point at a small DC
current. r3_cmc reports the thermal noise of its body and of its two end
resistances, and at every corner their sum is 4kTR within 0.3% for the worse
of the two (``rppd_noise_ratio`` in the results). rppd is therefore counted by
.noise itself, and the bench fails if the ratio leaves 1 +/- 0.05.
The cap_cmim series resistance and the inductors' Q = 10 resistors make noise
as plain resistors.

Results
-------

``signoff sim signoff/rodoc.toml noise --corner X --samples 0`` on commit
1019f5c, once per corner, schematic netlists, no mismatch. Every figure is an
estimate from .noise at 32 frozen LO phases. CPU time is the user time of the
whole command.

===========  ========  ======  ==========  ==========  ======  ========  ==========  =========
Corner       nf_dsb    cg      output      source      match   RF quad   rppd noise  CPU (s)
             (dB)      (dB)    noise       noise       ratio   share     ratio
                               (nV/rtHz)   (nV/rtHz)           (%)
===========  ========  ======  ==========  ==========  ======  ========  ==========  =========
tt           25.2      -3.13   11.37       0.62        0.41    93.7      0.998       100
slow_hot     29.8      -7.09   12.21       0.40        0.51    93.5      0.998       107
slow_cold    23.3      -2.28   10.01       0.69        0.32    94.0      0.998       114
fast_cold    25.6      -4.50   10.13       0.53        0.32    93.8      0.999       121
===========  ========  ======  ==========  ==========  ======  ========  ==========  =========

The runs above predate the LO driver's larger limiter swing (commit 864d0bc).
In the whole run on commit c0e0393 the estimate is 20.9, 29.1, 21.3 and
19.1 dB at tt, slow_hot, slow_cold and fast_cold, with the bench's own gain at
1.28, -6.39, -0.27 and 2.11 dB, and the core's devices give 96 to 97% of the
output noise.

The four runs took 442 CPU seconds. The 16-phase figure agrees with the
32-phase one within 0.004 dB at every corner. The level corrections were 3.5,
7.1, 4.1 and 0.7 mV and the level drift over the last period 0.7, 1.0, 0.6 and
0.4 mV (tt, slow_hot, slow_cold, fast_cold).

The four RF quad devices give 93.5 to 94% of the output noise, the IF load
resistors 3.3 to 3.4%, and the IF buffer 2.1 to 3%. The bias block and the
drivers' output networks give under 0.01%. The estimate misses the stretch row by 7 to
14 dB. The quad's shot noise follows its mean current, while the gain follows
the 80 GHz part of it, so the row would need about 9 dB more conversion gain
for the same quad current at tt, or a much smaller quad current for the same
gain.

The core deck's conversion gain is the bench's own and is not the chain's
figure. It reads 0.17 dB below the chain at tt, 0.19 dB below at slow_hot,
0.52 dB below at slow_cold and 0.32 dB above at fast_cold, with the chain's
figures from the whole run on commit da3081a. The chain reads its gain from
2 to 3 ns. In ``signoff sim signoff/rodoc.toml chain --corner fast_cold
--samples 0`` (circuits as on commit da3081a and unchanged since, again
-4.82 dB) the RF quad's emitter node ``xr.xcore.ga`` was still rising, from
1.05 to 1.13 V, over that window, while the frozen phases put its mean at
1.31 V.

What the estimate leaves out
----------------------------

* Each phase is an operating point. Charge storage and transit time are not in
  the noise part, and every noise source sees the network at 1 GHz, including
  the group inductor that is tuned to 80 GHz and the RF match. The gain part
  is a full transient and sees them.
* Noise of the LO path is not counted: the adders, drivers and their
  followers are replayed as noiseless sources at the driver outputs, and the
  followers' own output resistance is left out. LO amplitude noise would
  reach the IF mostly in common mode.
* The source's and the match's noise that folds from LO harmonics other than
  the fourth is left out, with their noise at 1 GHz.
* The image converts with the signal's gain.
* The runs are without mismatch. With ``--samples``, the core deck would draw
  its devices' mismatch apart from the receiver's draw, so no seed was run.
* 1/f noise is in the models but small at 1 GHz.
