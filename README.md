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

The circuits are hand-written SPICE subcircuits in `circuits/`, one leaf block a file; `lo_path.sp` and `rodoc.sp` are the two levels above them. The HBT stages run from 2.3 to 2.7 V and the code logic from 1.2 V. In this first cut the calibration codes are pins; the FSM, the phase-domain model and the layout come later.

## Results

Figures from the transistor schematics at tt (2.5 V, 27 C) unless a corner is named, from the whole sign-off run (`.ci/run`) on commit 1fc8f2b. Since then the LO drivers tap the detector from the line follower and the search runs one quadrant a transient; the searched codes below come from a second whole run on commit b780215, which had that change. Every row and its state at every corner are written to `build/signoff/rodoc/spec/table.md` by a run; unmet rows are listed with their best figures in `signoff/pending`.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Conversion gain, mid-scale codes, -30 dBm | -3.6 dB (fast_cold +4.4, slow_cold -9.2, slow_hot -32.2) | at least -7 dB | chain |
| Spacing error at mid-scale codes, worst adder | 1.79 deg (code 5: 0.82 deg) | printed | trim_range, code 6 |
| Spacing error with the searched codes, worst adder | 2.61 deg in that run, whose detector did not follow the code. In the run on commit b780215 the search found codes 5 and 4 (tt), 5 (slow_hot, slow_cold) and 3 (fast_cold) for quadrants 0 and 1; on the trim_range data those codes give 0.31 to 0.82 deg. A scratch run of the search and LO path at tt on the final commit found 5, 4, 4, 4 and measured 0.96 deg | at most 2 deg | calibrated |
| Before-trim spread, 20 seeds at slow_hot | -13.3 to +11.1 deg (mean +/- 3 sigma) | stretch, +/-5 deg | untrimmed |
| LO-to-IF isolation, total 20 GHz power | 53.1 dB (47.2 to 62.6 over the corners) | at least 40 dB | calibrated |
| Calibration range, worst adder and side | 5.74 deg (5.16 to 6.02 over the corners) | at least 5 deg | trim_range |
| Largest calibration step | 0.99 deg (at most 1.05 over the corners) | at most 1.25 deg | trim_range |
| Supply current at 2.5 V | 78.3 mA | at most 80 mA | chain |
| Largest npn13G2 Vce at 2.7 V, -12 dBm RF | 1.34 V (slow_hot) | at most 1.5 V | stress |
| Bias after a 10 us ramp over forced start | 1.000 at every corner | 0.95 to 1.05 | startup |
| Whole-chain transient, 3 ns at 0.25 ps | 9 minutes alone, 12 under a full run | about 2 minutes planned | chain |

The whole-chain run is far over the 2 minutes planned: 80% of its time is device evaluation, and the receiver has about 580 PSP MOS devices, 200 self-heating npn13G2 and 230 rppd. The whole sign-off run took 82 minutes on 8 cores, against the 30 minutes aimed at.

## Getting started

On a fresh machine of this kind (ngspice, the IHP kit under `PDK_ROOT` and `signoff` installed):

```
make setup                 # virtual environment with the project's Python package
. .venv/bin/activate
make chain                 # whole chain at tt; prints cg_db, ivcc_ma, vce_min_v
make test                  # pytest, then signoff run signoff/rodoc.toml
```

`make test` is the project's test command, and `.ci/run` calls it. It runs the Python tests and then `signoff run signoff/rodoc.toml`, which simulates every bench at the four locked corners and judges each row. `signoff` is a tool this project needs and does not contain (on this kind of machine it is installed as /usr/local/bin/signoff; `signoff help` describes it). Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met, a run ends SIGNOFF OPEN with every open item listed in `signoff/pending`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| lo_in | in | 0 dBm from 50 Ohm, 18.75 to 20.75 GHz | LO, single-ended |
| rf_p, rf_n | in | -30 dBm differential from 2 x 50 Ohm | RF, 76 to 84 GHz |
| if_p, if_n | out | into 50 Ohm each, AC-coupled off chip | IF, gain counted on the differential power |
| cal0 to cal3 [11:0] | in | vdd_logic CMOS | thermometer code of each 45-degree adder; code k sets bits 0 to k-1 |
| sel [1:0] | in | vdd_logic CMOS | quadrant that the detector watches |
| swap | in | vdd_logic CMOS | exchanges the two neighbour selectors, which inverts the sense of cmp |
| det_en | in | vdd_logic CMOS | detector multipliers and comparator on |
| cmp | out | vdd_logic CMOS | 1 when the 0-to-45 spacing of the watched quadrant is the smaller (swap low) |
| bias_ok | out | vdd_logic CMOS | reference current above half its value |
| vcc, vdd_logic, gnd | supply | 2.3 to 2.7 V, 1.08 to 1.32 V | |

A search may start only once vcc is at least 2.3 V and the LO is present; bias_ok alone does not say that the supply or the LO is valid. A new start repeats the search.

## Benches

Times are those at tt (the seeds at slow_hot) in the whole run on commit 1fc8f2b, where eight runs shared the 8 cores.


| Bench | Kind | Figures | Time at tt |
|---|---|---|---|
| chain | deck, `rodoc.post chain` | cg_db, ivcc_ma, vce_min_v, lo_if_isolation_db | 12 min |
| calibrated | command, `rodoc.lopath calibrated` | two-pass search, one transient a quadrant, then the LO path and the chain at the codes found | 35 min |
| trimmed | command, `rodoc.lopath trimmed` | the search and the LO path only, 5 seeds at slow_hot | 23 min a seed |
| untrimmed | command, `rodoc.lopath untrimmed` | error_deg at mid-scale codes, third harmonics, I/Q error, 20 seeds at slow_hot | 4 min a seed |
| trim_range | command, `rodoc.lopath trim_range` | range_deg, step_max_deg, all thirteen codes in one transient | 11 min |
| stress | deck, `rodoc.post stress` | vce_max_v over every npn13G2, detector on and off | 21 min |
| startup | deck | settled_ratio | under 1 min |

The command benches run ngspice on the sign-off tool's header and cells. The search runs the FSM's algorithm (`rodoc/search.py`) inside one transient for each quadrant, with sel fixed: the control script stops after each decision, averages the multiplier output over whole LO periods, compares it with the comparator threshold found by a DC sweep at the same corner and seed, and alters the code before it resumes. LO-path runs without RF use reltol 1e-3, which halves their time; the 81 GHz chain keeps 1e-4 and 0.25 ps steps, because 0.5 ps steps read the gain 0.4 dB low.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | the SPICE subcircuits |
| benches/ | sign-off decks, the test fixture, and block testbenches in benches/blocks |
| rodoc/ | Python package: FFT phase extractor, figures, search, bench runners, sizing-table generators |
| tests/ | pytest tests; tests/cases for inputs the project writes |
| doc/ | design review, design failures, sizing tables |
| signoff/ | sign-off configuration, the locked limits, the pending list |

The sizing tables in `doc/tables/` are generated from the kit's models by `make tables` and committed with their generator named in their first line. `benches/npn_nodes.inc` is generated from the circuits by `make generated`, and CI fails when it is stale.
