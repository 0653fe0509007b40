# RODOC

RODOC is a 4x subharmonic downconverter IP for a 76 to 84 GHz E-band receiver in IHP SG13G2. It takes an 81 GHz differential RF signal and a 20 GHz single-ended LO at 0 dBm, and gives a 1 GHz IF into 50 Ohm per side. The core mixes the RF with the fourth LO harmonic, which it builds from eight LO phases 45 degrees apart. Those phases come from current-mode adders, and every 45-degree adder carries twelve complementary calibration cells that a two-pass search sets at power-up from a phase-balance detector.

```
lo_in --pad--balun--ppf--+--quadrant 0--+                          +--detector--cmp
                         +--quadrant 1--+--lo_driver x8--taps------+
                         +--quadrant 2--+        |
                         +--quadrant 3--+        |
rf_p/rf_n --rf_match----------------------------shm_core--if_buffer--if_p/if_n
bias --> every HBT stage, bias_ok        rtl/calib_fsm.sv --> cal0..cal3, sel, swap, det_en
```

The circuits are hand-written SPICE subcircuits in `circuits/`, one leaf block a file; `lo_path.sp` and `rodoc.sp` are the two levels above them. The HBT stages run from 2.3 to 2.7 V and the code logic from 1.2 V. One quadrant (a 0-degree and a 45-degree adder with their calibration arrays) is drawn in common centroid by `layout/quadrant.py`, and every LO-path bench simulates its extracted netlist. The calibration FSM is synthesisable SystemVerilog in `rtl/`, and a phase-domain model of the whole IP without carrier is Verilog-A in `model/`, compiled by OpenVAF. `doc/datasheet.rst` describes the IP as an SoC team integrates it.

The LO drivers limit in three stages (two RC-degenerated gain stages and a PTAT limiter on rppd), so the LO swing at the core follows kT/q rather than the linear path's gain. A small capacitor on each limiter output rounds the limited tops, because a square LO at the core bases makes each class-C pulse last a whole 80 GHz period, where its fourth harmonic cancels. The detector multiplies the taps in eight always-on Gilbert cells, two a quadrant, so no line sees its load change with sel, swap or det_en. Each cell has a straight and a crossed lower pair, and swap moves the cell's tail from one to the other: the product changes sign inside the cell, and the mean of the two search passes cancels the offsets of the loads, the tails, the mux and the comparator. The cells' switching offsets act like line delays and are not cancelled, which leaves 1.1 degrees sigma at slow_hot (`doc/detector.rst`).

## Results

Figures from the whole run of `.ci/run` on commit c0e0393 in a clean clone with an empty HOME (both configurations ended SIGNOFF OPEN, exit 0), transistor schematics with the quadrant simulated from its extraction, except where the bench says model or logic. `build/signoff/rodoc/spec/table.md` holds each row and its state at every corner after a run; unmet rows are listed with their best figures in `signoff/pending`.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, mid-scale codes | 1.21 dB | -6.30 dB | -0.10 dB | 1.88 dB | at least -7 dB | chain |
| Conversion gain, searched codes | 1.21 dB | -6.29 dB | -0.09 dB | 1.88 dB | at least -7 dB | calibrated |
| Conversion gain, searched codes, ff with bcs passives | | | | -0.81 dB at 95 C and 2.3 V, 0.07 dB at 27 C and 2.5 V | at least -7 dB | calibrated |
| Spacing error, searched codes, worst adder | 0.68 deg | 0.97 deg | 0.83 deg | 1.14 deg | at most 2 deg | calibrated |
| Spacing error with mismatch, 5 seeds | | 2.13 to 4.45 deg, all 5 seeds over | | | at most 2 deg (unmet) | trimmed |
| Repeat reading of the last codes, largest change | 0.09 step | 0.13 step | 0.14 step | 0.06 step | under 0.2 step (plan) | calibrated |
| Before-trim spread, 20 seeds | | -7.9 to +7.9 deg (mean +/- 3 sigma) | | | stretch, +/-5 deg | untrimmed |
| Untrimmed sigma of adders 0 to 3, 20 seeds | | 1.52, 1.63, 1.97 and 1.73 deg | | | printed | untrimmed |
| Calibration range, worst adder and side | 5.97 deg | 5.79 deg | 5.31 deg | 6.16 deg | at least 5 deg | trim_range |
| Largest calibration step | 1.02 deg | 1.01 deg | 0.92 deg | 1.08 deg | at most 1.25 deg | trim_range |
| Calibration range, drawn quadrant alone (extracted) | 5.80 deg | 5.48 deg | 5.10 deg | 5.89 deg | at least 5 deg | quadrant |
| LO-to-IF isolation, total 20 GHz power | 49.7 dB | 50.4 dB | 49.2 dB | 53.4 dB | at least 40 dB | calibrated |
| Supply current, det_en low | 87.8 mA | | | | at most 80 mA at tt (unmet) | chain |
| Largest npn13G2 Vce at 2.7 V, -12 dBm RF, settled | 1.423 V | 1.468 V | 1.493 V | 1.445 V | at most 1.5 V | stress |
| Phase margin, worst loop | 73.6 deg | 75.7 deg | 74.4 deg | 72.0 deg | at least 45 deg | stability |
| Detector decision, filter and comparator | 17.1 ns | 24.7 ns | 23.9 ns | 12.0 ns | at most 60 ns (project row) | detector_settling |
| Bias after a 10 us ramp over forced start | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | startup |
| Model against transistors, conversion gain | 0.05 dB | 0.02 dB | 0.09 dB | 0.10 dB | at most 1 dB | model |
| Input 1 dB compression point (model) | -14.0 dBm | -10.1 dBm | -15.8 dBm | -17.4 dBm | stretch, at least -12 dBm (unmet) | model |
| Calibration yield, 500 draws (model and FSM) | 27.0% | 10.8% | 13.0% | 37.2% | at least 95% (unmet) | yield |
| DSB noise figure, an estimate from .noise at frozen LO phases | 20.9 dB | 29.1 dB | 21.3 dB | 19.1 dB | stretch, at most 16 dB (unmet) | noise |

| Logic figure | Value | Limit | Bench |
|---|---|---|---|
| Failures of the FSM against the model (d_cosim) | 0 | 0 | fsm |
| Output bits unknown after reset (Icarus) | 0 | 0 | fsm_reset |
| Worst slack, slow corner, routed, 5% derate | 0.274 ns (hold) | at least 0 | flow |
| Worst slack, fast corner, routed, 5% derate | 0.114 ns (hold) | at least 0 | flow |
| Detailed-route violations | 0 | 0 | flow |

The supply current in calibration (det_en high, RF off, averaged over the search's readings in `calibrated`) is 87.9 mA at tt. The LO swing at the core bases is 209, 181, 138 and 194 mV (8.09, 5.70, 6.87 and 9.66 kT/q), and the limiter reaches 0.95, 0.69, 0.86 and 1.07 of its I*R at tt, slow_hot, slow_cold and fast_cold (`chain`); the plan's 15% band and 0.9 are missed at slow_hot and fast_cold. The three planted faults (a calibration cell with its steering drains exchanged, the kept code rounded up, the class-C replica's coupler drawn at the core coupler's size) were each caught by their rows in the same run. Outside CI, the 20-seed trimmed run, the LO band edges and the compression sweep are recorded in `doc/sweeps.rst` and `doc/model.rst`, from earlier commits.

The limiter's larger, rounded swing (commit 864d0bc) took the conversion gain with fast devices from -11.1 and -12.4 dB to 0.1 and -0.8 dB, and raised it by 0.6 to 6.7 dB at the locked corners. It also slowed the taps' edges, which the detector's cells read. Their uncancelled skew in the yield bench's two seeds a corner grew from 1.3 to 3.1 degrees sigma to 2.1 to 3.8 degrees, and the yield fell from 18 to 68% to 11 to 37% (`doc/yield.rst`). The slower edges are the likely cause, but no run has separated it from the spread of two seeds.

The bias core's loop has no unity crossing, so the phase margin is that of the eight class-C loops, two of which (a 0-degree and a 45-degree line) the bench measures. The extracted quadrant's row holds at every corner, but `signoff` counts it as met on the schematic because the bench's source and load blocks are not drawn; that is a `tool:` row in `signoff/pending`. Before and after extraction, the spacing error at mid-scale codes at tt is 0.84 and 0.77 degree on the worst adder, from `signoff sim signoff/rodoc.toml untrimmed --corner tt` with and without `--schematic` on commit da3081a.

The last whole run (commit c0e0393) took 66.6 minutes on 8 cores and 372 CPU-minutes (user time of `.ci/run`), against the 30 minutes and 200 CPU-minutes aimed at, so neither is met: 45.4 minutes for the IP's rows, 16.8 for its three planted faults, and the quadrant's configuration after them. Its longest jobs were `calibrated` at fast_cold (17.5 minutes) and `yield` at fast_cold (14.1 minutes). The run on commit b12a65d, before the fast-device fix, took 48.3 minutes and 272 CPU-minutes. The two rows at the fast crossings added two runs of `calibrated` (19 minutes), `trim_range` settles each code for 0.35 ns in place of 0.15 ns, and most benches took a fifth to a half longer, probably because the sharper class-C pulses cut the time steps. The earlier whole runs took 64.5 minutes and 347 CPU-minutes (commit 4263349) and 54.5 minutes and 308 CPU-minutes (commit 08d3ba1). Scratch trials of the KLU solver (and a whole run with it on commit d8f18bb, which lost operating points at slow_hot), of coarser steps and of merged quadrant fingers did not bring it down (`doc/failures.rst`).

## Getting started

On a fresh machine of this kind (ngspice with its Icarus bridge, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the flow scripts under `FLOW_HOME`, KLayout, Magic, Netgen, the IHP kit under `PDK_ROOT` and `signoff` installed):

```
make setup                 # virtual environment with the project's Python package and gdstk
. .venv/bin/activate
make layout                # build/layout/quadrant.gds from layout/quadrant.py
make model                 # build/model/rodoc_phase.osdi from model/rodoc_phase.va (OpenVAF)
make chain                 # whole chain at tt; prints cg_db, ivcc_ma, lo_swing_vt
make test                  # pytest, then signoff run on both configurations
```

`make test` is the project's test command, and `.ci/run` calls it. It runs the Python tests, builds the quadrant's GDS, and then `signoff run signoff/rodoc.toml` and `signoff run signoff/quadrant.toml`. The first simulates every bench at the four locked corners and judges each row of the IP; the second runs DRC, LVS and the extracted quadrant's own bench. `signoff` is a tool this project needs and does not contain (on this kind of machine it is installed as /usr/local/bin/signoff; `signoff help` describes it). Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met, a run ends SIGNOFF OPEN with every open item listed in `signoff/pending`.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (results in `doc/crossings.rst`), `make mismatch-study` gives the per-adder spread with the mismatch draw on in one block at a time (`doc/mismatch_study.rst`), `make band-edges` and `make trimmed-20` run the LO path at 18.75 and 20.75 GHz and the search over 20 seeds (`doc/sweeps.rst`), and `make compression` runs the chain at several RF levels against the model's compression point (`doc/model.rst`). `make fsm`, `make fsm-reset` and `make flow` run the logic benches outside `signoff`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| lo_in | in | 0 dBm from 50 Ohm, 18.75 to 20.75 GHz, rising over at least 5 ns | LO, single-ended |
| rf_p, rf_n | in | -30 dBm differential from 2 x 50 Ohm | RF, 76 to 84 GHz |
| if_p, if_n | out | into 50 Ohm each, AC-coupled off chip | IF, gain counted on the differential power |
| cal0 to cal3 [11:0] | in | vdd_logic CMOS | thermometer code of each 45-degree adder; code k sets bits 0 to k-1 |
| sel [1:0] | in | vdd_logic CMOS | quadrant whose product reaches the comparator |
| swap | in | vdd_logic CMOS | inverts the product inside the watched quadrant's cells, which inverts the sense of cmp |
| det_en | in | vdd_logic CMOS | mux and comparator on (the cells stay on) |
| cmp | out | vdd_logic CMOS | 1 when the 0-to-45 spacing of the watched quadrant is the smaller (swap low) |
| bias_ok | out | vdd_logic CMOS | reference current above a fixed threshold, set near half its typical value |
| vcc, vdd_logic, gnd | supply | 2.3 to 2.7 V, 1.08 to 1.32 V | |

A search may start only once vcc is at least 2.3 V and the LO is present, having risen to full amplitude over at least 5 ns; bias_ok alone does not say that the supply or the LO is valid. A new start repeats the search. The calibration FSM that drives these pins, and its own ports, are described in `doc/logic.rst` and `doc/datasheet.rst`.

## Benches

CPU-minutes per bench from the whole run on commit c0e0393, summed over its corners and seeds, taken from the span of each run's files (each simulation ran on one core while all eight were busy, which stretches every run against a quiet machine).

| Bench | Kind | Figures | Runs | CPU-min | Longest run |
|---|---|---|---|---|---|
| chain | deck, `rodoc.post chain` | cg_db, ivcc_ma (det_en low), lo_swing_mv, lo_swing_vt, limiter_swing_ratio, vce_min_v, lo_if_isolation_db | 4 | 18.7 | 6.1 min |
| calibrated | command, `rodoc.lopath calibrated` | threshold sweeps, the two-pass search of all four quadrants in one transient, ivcc_calibration_ma over its readings, holds at the codes found, then the chain at those codes | 6 (the four corners, and ff at 95 C and 2.3 V and at 27 C and 2.5 V) | 74.7 | 17.5 min |
| trimmed | command, `rodoc.lopath trimmed` | the search and holds only, 5 seeds at slow_hot | 5 | 38.7 | 8.3 min |
| untrimmed | command, `rodoc.lopath untrimmed` | error_deg and each adder's error at mid-scale codes, third harmonics, I/Q error, 20 seeds at slow_hot | 20 | 23.3 | 1.4 min |
| trim_range | command, `rodoc.lopath trim_range` | range_deg, step_max_deg, all thirteen codes in one transient, 0.35 ns a code | 4 | 20.9 | 6.2 min |
| stress | deck, `rodoc.post stress` | vce_max_v over every npn13G2, detector on and off, at 2.7 V | 4 | 28.1 | 8.6 min |
| stability | deck, `rodoc.post stability` | loop gain of each loop from two AC injections, phase_margin_deg; reference step with the LO on | 4 | 14.2 | 3.9 min |
| detector_settling | deck | settle_ns, filter and comparator without carrier | 4 | 0.7 | 0.2 min |
| startup | deck | settled_ratio | 4 | 0.3 | 0.1 min |
| model | command, `rodoc.model` | block runs (LO path, detector, core), the fit, the chain at mid-scale codes, the model: cg_error_db, p1db_dbm | 4 | 32.9 | 10.1 min |
| yield | command, `rodoc.calibration_yield` | threshold sweeps, a nominal and two mismatch receiver runs, 500 draws through the FSM and the model: pass_pct | 4 | 46.3 | 14.1 min |
| noise | command, `rodoc.noise` | frozen-phase .noise of the core at 32 LO phases and its own conversion gain: nf_dsb_db (estimate) | 4 | 8.8 | 2.3 min |
| fsm | command, `rodoc.fsm`, no corners | failures of the FSM against the model through d_cosim | 1 | 0.3 | 0.3 min |
| fsm_reset | command, `rodoc.fsm_reset`, no corners | unknown_outputs in Icarus | 1 | 0.0 | 0.0 min |
| flow | command, `rodoc.flow`, no corners | slack_slow_ns, slack_fast_ns, route_violations (OpenROAD on two threads) | 1 | 2.9 (wall) | 2.9 min |
| fault exchanged_cell | trim_range on a patched copy | the range rows must fail | 4 | 17.9 | 5.3 min |
| fault replica_coupler | model on a patched copy | model_agreement must fail | 4 | 30.4 | 10.0 min |
| fault kept_code_round_up | fsm on a patched copy | fsm_bench must fail | 1 | 0.3 | 0.3 min |
| quadrant (quadrant.toml) | deck, `rodoc.quadrant_post` | range_deg, step_max_deg of the extracted quadrant | 4 | 13.2 | 3.8 min |

The command benches run ngspice on the sign-off tool's header and cells, one simulation at a time. The search runs the FSM's algorithm (`rodoc/search.py`) for all four quadrants in lockstep inside one transient: the control script stops after each decision, averages every quadrant's product over whole LO periods, compares it with that quadrant's threshold through the mux and comparator (found by DC sweeps at the same corner and seed), and alters the codes before it resumes. Both passes and a repeat reading of the last codes run in that transient, and the holds at the codes found follow with the detector off. LO-path runs without RF use trapezoidal steps of at most 1.5 ps at reltol 1e-3, which keep the line phases within 0.02 degree of a 0.25 ps, 1e-4 gear reference. The 81 GHz chain uses 0.5 ps trapezoidal steps, within 0.05 dB of the same reference; gear damps the 81 GHz tone and read 0.4 dB low at 0.5 ps.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the SPICE subcircuits |
| benches/ | sign-off decks, the test fixture, block testbenches in benches/blocks, the FSM's wrappers in benches/fsm, configurations of the runs outside CI (crossings, sweeps, compression) |
| layout/ | the quadrant's gdstk script and its plot |
| rtl/ | the calibration FSM in SystemVerilog |
| model/ | the phase-domain model in Verilog-A |
| rodoc/ | Python package: FFT phase extractor, figures, search, bench runners, loop gain, model fit, yield, noise estimate, d_cosim harness, flow script, datasheet plots, sizing-table generators, mismatch study |
| tests/ | pytest tests; tests/faults for the planted faults |
| doc/ | datasheet and its plots, design review, design failures, model, logic, yield, noise, long sweeps, line budget, detector, layout, sizing tables |
| signoff/ | sign-off configurations, the locked limits, the pending list |

The sizing tables in `doc/tables/` are generated from the kit's models by `make tables` and committed with their generator named in their first line. `benches/npn_nodes.inc` is generated from the circuits by `make generated`, and CI fails when it is stale. The quadrant's GDS is built by `make layout` and never committed; `doc/quadrant_layout.png` is drawn from it by `layout/plot.py`.
