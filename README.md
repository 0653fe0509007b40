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

The LO drivers limit in three stages (two RC-degenerated gain stages and a PTAT limiter on rppd), so the LO swing at the core follows kT/q rather than the linear path's gain. The detector multiplies the taps in eight always-on Gilbert cells, two a quadrant, so no line sees its load change with sel, swap or det_en. Each cell has a straight and a crossed lower pair, and swap moves the cell's tail from one to the other: the product changes sign inside the cell, and the mean of the two search passes cancels the offsets of the loads, the tails, the mux and the comparator. The cells' switching offsets act like line delays and are not cancelled, which leaves 1.1 degrees sigma at slow_hot (`doc/detector.rst`).

## Results

Figures from the transistor schematics, with the quadrant simulated from its extraction, in the whole run of `.ci/run` on commit da3081a in a clean clone (both configurations ended SIGNOFF OPEN). Each row and its state at every corner are written to `build/signoff/rodoc/spec/table.md` by a run; unmet rows are listed with their best figures in `signoff/pending`.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, mid-scale codes | -2.96 dB | -6.90 dB | -1.76 dB | -4.82 dB | at least -7 dB | chain |
| Conversion gain, searched codes | -2.96 dB | -6.89 dB | -1.76 dB | -4.82 dB | at least -7 dB | calibrated |
| Spacing error, searched codes, worst adder | 0.76 deg | 0.99 deg | 0.73 deg | 1.15 deg | at most 2 deg | calibrated |
| Spacing error with mismatch, 5 seeds | | 1.74 to 3.46 deg, 3 seeds over | | | at most 2 deg (unmet) | trimmed |
| Repeat reading of the last codes, largest change | 0.10 step | 0.13 step | 0.17 step | 0.06 step | under 0.2 step (plan) | calibrated |
| Repeat reading with mismatch, 5 seeds | | 0.11 to 0.16 step | | | under 0.2 step (plan) | trimmed |
| Before-trim spread, 20 seeds | | -8.6 to +9.0 deg (mean +/- 3 sigma); per-adder sigma 1.35 to 1.76 deg | | | stretch, +/-5 deg | untrimmed |
| Calibration range, worst adder and side | 5.95 deg | 5.79 deg | 5.33 deg | 6.18 deg | at least 5 deg | trim_range |
| Largest calibration step | 1.14 deg | 1.21 deg | 1.07 deg | 1.11 deg | at most 1.25 deg | trim_range |
| Calibration range, drawn quadrant alone (extracted) | 5.92 deg | | 5.15 deg (worst) | | at least 5 deg | quadrant |
| LO-to-IF isolation, total 20 GHz power | 49.9 dB | 50.7 dB | 48.3 dB | 52.8 dB | at least 40 dB | calibrated |
| Supply current, det_en low (high) | 87.9 (86.9) mA | 92.1 mA | 62.0 mA | 79.2 mA | at most 80 mA at tt (unmet) | chain |
| LO swing at the core bases, worst line | 208 mV, 8.06 kT/q | 183 mV, 5.78 kT/q | 139 mV, 6.92 kT/q | 190 mV, 9.48 kT/q | within 15% of tt in kT/q (plan, unmet) | chain |
| Limiter swing over its I*R, worst driver | 1.06 | 0.80 | 0.98 | 1.15 | at least 0.9 (plan, unmet) | chain |
| Largest npn13G2 Vce at 2.7 V, -12 dBm RF | 1.436 V | 1.465 V | 1.489 V | 1.456 V | at most 1.5 V | stress |
| Phase margin, worst loop | 73.6 deg | 75.7 deg | 74.4 deg | 72.0 deg | at least 45 deg | stability |
| Class-C loop, settling of a 10% reference step with the LO on | 0.80 ns | 1.05 ns | 1.00 ns | 0.55 ns | printed | stability |
| Detector decision, filter and comparator | 17.1 ns | 24.7 ns | 23.9 ns | 12.0 ns | at most 80 ns (project row) | detector_settling |
| Bias after a 10 us ramp over forced start | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | startup |

The bias core's loop has no unity crossing (its loop gain peaks at -8.6 to -8.7 dB over the corners), so the phase margin is that of the eight class-C loops, two of which (a 0-degree and a 45-degree line) the bench measures. The extracted quadrant's row holds at every corner, but `signoff` counts it as met on the schematic because the bench's source and load blocks are not drawn; that is a `tool:` row in `signoff/pending`. Before and after extraction, the spacing error at mid-scale codes at tt is 0.84 and 0.77 degree on the worst adder (0.77 to 0.84 and 0.69 to 0.77 over the four), from `signoff sim signoff/rodoc.toml untrimmed --corner tt` with and without `--schematic` on commit da3081a. The schematic quadrant has no wire loads of its own since it was drawn, so the "before" figure leaves out its wiring, which costs about 30% of the adder swing (`doc/failures.rst`).

The whole run took 35.7 minutes on 8 cores and 223 CPU-minutes (user time of `.ci/run`), against the 30 minutes and 150 CPU-minutes aimed at. Its longest job was `calibrated` at fast_cold, 17.4 minutes with all eight cores busy. A second whole run in a fresh clone, on commit e65c22f (a refactor of how the search benches read vdd_logic, and two tests), gave every row the same figure, both configurations SIGNOFF OPEN again, in 38.9 minutes and 223 CPU-minutes.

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

CPU-minutes per bench from the whole run on commit da3081a, summed over its corners and seeds (each simulation ran on one core while all eight were busy, which stretches every run about twice against a quiet machine).

| Bench | Kind | Figures | Runs | CPU-min | Longest run |
|---|---|---|---|---|---|
| chain | deck, `rodoc.post chain` | cg_db, ivcc_ma (det_en low), ivcc_calibration_ma, lo_swing_mv, lo_swing_vt, limiter_swing_ratio, vce_min_v, lo_if_isolation_db | 4 | 22.8 | 7.6 min |
| calibrated | command, `rodoc.lopath calibrated` | threshold sweeps, the two-pass search of all four quadrants in one transient, holds at the codes found, then the chain at those codes | 4 | 55.3 | 17.4 min |
| trimmed | command, `rodoc.lopath trimmed` | the search and holds only, 5 seeds at slow_hot; each adder's searched code, code of least FFT error and (first - second)/2 | 5 | 39.2 | 8.4 min |
| untrimmed | command, `rodoc.lopath untrimmed` | error_deg at mid-scale codes, third harmonics, I/Q error, 20 seeds at slow_hot | 20 | 23.0 | 1.5 min |
| trim_range | command, `rodoc.lopath trim_range` | range_deg, step_max_deg, step_min_deg, all thirteen codes in one transient | 4 | 15.2 | 4.3 min |
| stress | deck, `rodoc.post stress` | vce_max_v over every npn13G2, detector on and off, at 2.7 V | 4 | 29.0 | 8.6 min |
| stability | deck, `rodoc.post stability` | loop gain of each loop from two AC injections, phase_margin_deg; reference step with the LO on | 4 | 13.5 | 3.8 min |
| detector_settling | deck | settle_ns, filter and comparator without carrier | 4 | 0.8 | 0.2 min |
| startup | deck | settled_ratio | 4 | 0.3 | 0.1 min |
| fault exchanged_cell | trim_range on a patched copy | the range rows must fail | 4 | 13.5 | 4.0 min |
| quadrant (quadrant.toml) | deck, `rodoc.quadrant_post` | range_deg, step_max_deg of the extracted quadrant | 4 | 10.3 | 3.0 min |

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
