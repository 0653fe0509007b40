# RODOC

RODOC is a 4x subharmonic downconverter IP for a 76 to 84 GHz E-band receiver in IHP SG13G2. It takes an 81 GHz differential RF signal and a 20 GHz single-ended LO at 0 dBm, and gives a 1 GHz IF into 50 Ohm per side. The core mixes the RF with the fourth LO harmonic, which it builds from eight LO phases 45 degrees apart. Those phases come from current-mode adders, and every 45-degree adder carries twelve complementary calibration cells that a two-pass search sets at power-up from a phase-balance detector.

```
lo_in --pad--balun--ppf--+--quadrant 0--+                          +--detector--cmp
                         +--quadrant 1--+--lo_driver x8--taps------+
                         +--quadrant 2--+        |
                         +--quadrant 3--+        |
rf_p/rf_n --rf_match----------------------------shm_core--if_buffer--if_p/if_n
bias --> every HBT stage, bias_ok                    codes cal0..cal3, sel, swap, det_en (pins)
```

The circuits are hand-written SPICE subcircuits in `circuits/`, one leaf block a file; `lo_path.sp` and `rodoc.sp` are the two levels above them. The HBT stages run from 2.3 to 2.7 V and the code logic from 1.2 V. One quadrant (a 0-degree and a 45-degree adder with their calibration arrays) is drawn in common centroid by `layout/quadrant.py`, and every LO-path bench simulates its extracted netlist. The calibration codes are still pins; the FSM and the phase-domain model come later.

The LO drivers limit in three stages (two RC-degenerated gain stages and a PTAT limiter on rppd), so the LO swing at the core follows kT/q rather than the linear path's gain. The detector multiplies the taps in eight always-on Gilbert cells, two a quadrant, so no line sees its load change with sel, swap or det_en. Each cell has a straight and a crossed lower pair, and swap moves the cell's tail from one to the other: the product changes sign inside the cell, and the mean of the two search passes cancels the offsets of the switching quads, the loads, the mux and the comparator.

## Results

RESULTS_TABLE

## Getting started

On a fresh machine of this kind (ngspice, KLayout, Magic, Netgen, the IHP kit under `PDK_ROOT` and `signoff` installed):

```
make setup                 # virtual environment with the project's Python package and gdstk
. .venv/bin/activate
make layout                # build/layout/quadrant.gds from layout/quadrant.py
make chain                 # whole chain at tt; prints cg_db, ivcc_ma, lo_swing_vt
make test                  # pytest, then signoff run on both configurations
```

`make test` is the project's test command, and `.ci/run` calls it. It runs the Python tests, builds the quadrant's GDS, and then `signoff run signoff/rodoc.toml` and `signoff run signoff/quadrant.toml`. The first simulates every bench at the four locked corners and judges each row of the IP; the second runs DRC, LVS and the extracted quadrant's own bench. `signoff` is a tool this project needs and does not contain (on this kind of machine it is installed as /usr/local/bin/signoff; `signoff help` describes it). Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met, a run ends SIGNOFF OPEN with every open item listed in `signoff/pending`.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (results in `doc/crossings.rst`), and `make mismatch-study` gives the per-adder spread with the mismatch draw on in one block at a time (`doc/mismatch_study.rst`).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| lo_in | in | 0 dBm from 50 Ohm, 18.75 to 20.75 GHz | LO, single-ended |
| rf_p, rf_n | in | -30 dBm differential from 2 x 50 Ohm | RF, 76 to 84 GHz |
| if_p, if_n | out | into 50 Ohm each, AC-coupled off chip | IF, gain counted on the differential power |
| cal0 to cal3 [11:0] | in | vdd_logic CMOS | thermometer code of each 45-degree adder; code k sets bits 0 to k-1 |
| sel [1:0] | in | vdd_logic CMOS | quadrant whose product reaches the comparator |
| swap | in | vdd_logic CMOS | inverts the product inside the watched quadrant's cells, which inverts the sense of cmp |
| det_en | in | vdd_logic CMOS | mux and comparator on (the cells stay on) |
| cmp | out | vdd_logic CMOS | 1 when the 0-to-45 spacing of the watched quadrant is the smaller (swap low) |
| bias_ok | out | vdd_logic CMOS | reference current above half its value |
| vcc, vdd_logic, gnd | supply | 2.3 to 2.7 V, 1.08 to 1.32 V | |

A search may start only once vcc is at least 2.3 V and the LO is present; bias_ok alone does not say that the supply or the LO is valid. A new start repeats the search.

## Benches

BENCH_TABLE

The command benches run ngspice on the sign-off tool's header and cells, one simulation at a time. The search runs the FSM's algorithm (`rodoc/search.py`) for all four quadrants in lockstep inside one transient: the control script stops after each decision, averages every quadrant's product over whole LO periods, compares it with that quadrant's threshold through the mux and comparator (found by DC sweeps at the same corner and seed), and alters the codes before it resumes. Both passes and a repeat reading of the last codes run in that transient, and the holds at the codes found follow with the detector off. LO-path runs without RF use trapezoidal steps of at most 1.5 ps at reltol 1e-3, which keep the line phases within 0.02 degree of a 0.25 ps, 1e-4 gear reference. The 81 GHz chain uses 0.5 ps trapezoidal steps, within 0.05 dB of the same reference; gear damps the 81 GHz tone and read 0.4 dB low at 0.5 ps.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the SPICE subcircuits |
| benches/ | sign-off decks, the test fixture, block testbenches in benches/blocks, the crossings configuration in benches/crossings |
| layout/ | the quadrant's gdstk script and its plot |
| rodoc/ | Python package: FFT phase extractor, figures, search, bench runners, loop gain, sizing-table generators, mismatch study |
| tests/ | pytest tests; tests/faults for the planted faults |
| doc/ | design review, design failures, line budget, detector, layout, sizing tables |
| signoff/ | sign-off configurations, the locked limits, the pending list |

The sizing tables in `doc/tables/` are generated from the kit's models by `make tables` and committed with their generator named in their first line. `benches/npn_nodes.inc` is generated from the circuits by `make generated`, and CI fails when it is stale. The quadrant's GDS is built by `make layout` and never committed; `doc/quadrant_layout.png` is drawn from it by `layout/plot.py`.
