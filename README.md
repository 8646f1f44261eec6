# lake-sizer

lake-sizer sizes SKY130 low-threshold analog cells for a supply of 1.0 to 1.2 V. A design starts as a spec dict (`designs/NAME/spec.tcl`). The tool sweeps the kit's devices in ngspice to build its own gm/ID, gm/gds and ID/W tables, sizes each device role by gm/ID from those tables, and writes SPICE netlists and Magic Tcl layout scripts. It predicts the comparator's bias points and figures from the same tables and holds every prediction against an ngspice measurement. Magic turns the scripts into layouts, and `signoff` checks them and measures every row of the specification on the extracted netlists.

The first proof block is the capacitance-to-time sensor of Design of Integrated On-Chip Impedance Sensors (section 4.1). Its comparator, `capsensor_comparator`, has a native nMOS input pair into a pMOS mirror. It is built, DRC and LVS clean, and meets every comparator row after extraction (offset, delay, current, SENSE charge, power-up and area, see `reports/capsensor_comparator.md`). The capacitor pair, `capsensor_capacitors`, holds C1 and C2 in a common-centroid MIM array with dummies, the trim beside C2, the reset switch and a p-tap guard ring, and meets its project rows after extraction (see `reports/capsensor_capacitors.md`). The ramp buffer, `capsensor_buffer`, has a native nMOS pair folded into pMOS cascodes and holds its slope at the crossing within 1 % at every corner and in every mismatch sample (see `reports/capsensor_buffer.md`). The rows that a landed sign-off run has met are listed in `signoff/met`, and `make test` fails when one of them is missed. The rest of the sensor and the integrate-and-fire cell of A Low-power Low-noise IC for Electrochemical Impedance Spectroscopy of Biosensors (section 5.6) are listed in `signoff/pending`, so the sign-off run ends `SIGNOFF OPEN` for now.

## Setup

A fresh machine needs, before `make`:

- the Debian packages make, patch, diffutils, rsync, tcl, tcllib, coreutils and util-linux (`bash .ci/run` installs them);
- ngspice 45, Magic 8.3, netgen, KLayout and `signoff` on PATH;
- the SKY130 kit, with PDK_ROOT set to the folder that holds sky130A.

Machines of the `chip` kind come with the tools and have the kit at `/opt/pdk`. Elsewhere PDK_ROOT must be set by hand, because the tool stops with a message when it is not set, and only `.ci/run` falls back to `/opt/pdk` on its own.

## Commands

| command | what it does |
|---|---|
| `make` | main job: tables, Pelgrom coefficients, sizes, netlists, layouts, the divider equations, the SENSE charge, the offset split, the comparator's operating states, and `signoff run` on every configuration |
| `make test` | every test: the tcltest suite, the main job, the own layout checks, the check of the rows once met, the trim from the extracted SENSE charge, the extracted fringe and wiring of the capacitor pair, the buffer's predicted operating point, the predicted-against-measured check, and the pending list printed before and after |

On a fresh machine of the `chip` kind, `bash .ci/run` installs the Debian packages above and then runs `make test` with an empty HOME.

A successful `make` or `make test` ends with `SIGNOFF OPEN` and exit status 0 while `signoff/pending` holds rows: the run failed only on listed items. Any other failure stops `make` with a non-zero status.

Every stage that runs ngspice or `signoff` takes at most `JOBS` cores, one a core by default. To share the machine, give a smaller count, which reaches the nested runs of the planted faults as well:

    make JOBS=2 test

On the command line, `lakesizer sense`, `split`, `state` and `compare` take `-jobs N` with the same default. `tables`, `pelgrom` and `benchmark` run one ngspice process at a time, and `make tables` runs JOBS of them side by side.

On this machine (8 cores), `make` took 11 min 45 s (22 min 17 s of user time) in a clean clone of commit 88b59e4, before the capacitor pair and the buffer. `.ci/run`, which runs `make test`, took 35 min 32 s (52 min 34 s of user time) in a clean clone of commit 83bbbc3, 27 minutes of it in the planted faults, because the threshold-sign fault rebuilds the tables and runs the whole spec again (`lakesizer:check:ci_time`).

| target | output |
|---|---|
| `make tables` | `build/tables/SECTION_27.tsv` for every transistor section of the kit's library (tt, sf, ff, ss, fs, ll, hh, hl and lh), and `ff_85.tsv`, `ss_-40.tsv` and `ss_85.tsv` for the crossings, one ngspice process a table, JOBS side by side. Sizing reads tt, and the headroom check tt, ss, ff and the crossings. |
| `make pelgrom` | `build/tables/pelgrom_tt.tsv`, 200 mismatch samples a device and length, the native included |
| `make sizes` | `build/capsensor/sizes.tcl`, the comparator and the ramp buffer with its compensation capacitor. It is not written when the pair share of the comparator's offset predicted from the Pelgrom table is below 0.85. |
| `make headroom` | `build/capsensor/headroom.tsv`, the saturation margin of every device of the comparator at the six binding corners and the four crossings, at the trip point and with SENSE at 0 V, from node voltages solved on the tables. At SENSE = 0 V the tail and MN2 are in their decided state and are named, not gated. It fails when a gated margin is below zero, and the netlists and layouts are not written until it passes. Beside it, `build/capsensor/comparator_state.tsv` gives TAIL, the tail current and the capacitance of the mirror node A at both states of every corner. |
| `make state` | `build/capsensor/comparator_state_op.tsv`, the same three figures and the saturation of MNT and MN2 from an ngspice `.op` of the schematic at every corner |
| `make views` | rewrites the committed `cells/` and `layout/` from fresh sizes and trim, built in `build/views/` first so that a failure leaves them as they were, and the W/4 and C2-halved fault patches made from them |
| `make gds` | `build/layout/CELL.gds` and `.mag` from the committed layout scripts |
| `make equations` | `build/capsensor/equations.tsv`, equations 4.5 and 4.6 solved, with the steps of each capacitor unit at the kit's passive corners, and `build/capsensor/trim.tsv`, the trim beside C2 that centres the two binding combinations (the highest SENSE charge with cap-low, the lowest with cap-high) in the window of pulse_step_5ff, with the step and margin of every charge point at every passive corner. The capacitance that extraction adds to every unit (FRINGE) and to SENSE (WIRING) are Makefile figures from the capacitors bench. It fails when no trim leaves a margin at both, or when `signoff/capsensor.toml` does not hold both as crossing corners. |
| `lakesizer capacitors` | run by the views: sizes the reset switch on the ss table, reads the trim from `build/capsensor/trim.tsv`, and writes the netlist and Magic Tcl layout of `capsensor_capacitors` |
| `make sense` | `build/capsensor/sense_charge.tsv`, the charge that the comparator takes on SENSE at 18 points (tt, ss and ff, 1.0 and 1.2 V, -40, 27 and 85 C) and at every sign-off corner, one ngspice process a point |
| `make split` | `build/capsensor/offset_split.tsv`, the pair's share of the offset variance (40 samples, seed 1); fails below 0.85. The share from seed 2 is printed beside it and gates nothing. |
| `make signoff` | `signoff run` on every configuration |
| `make predict` | `build/capsensor/predicted.tsv` and `reports/capsensor_predicted.md`: every device's current, VGS, VDS, signed threshold and VGS minus threshold and the node voltages at the trip point of the six binding corners, the offset and pair share, the delay at ss 1.0 V, the supply current and the SENSE charge, each with its equation or table and its tolerance from the spec |
| `make check-predicted` | `lakesizer compare`: each predicted figure against its measurement (an `.op` of the schematic at the trip point, `make split`, the sign-off run's `report.json`, or for the delay also the schematic overdrive run of `signoff sim` at ss 1.0 V), written to `reports/capsensor_measured_vs_predicted.md`. It fails on a figure outside its tolerance unless `signoff/pending` lists it, on a missing or garbled measurement, and on a sign-off report made from other inputs than the tree's. |
| `make check-met` | `lakesizer met`: every row of `signoff/met` must pass in the sign-off run's `report.json` and must not stand in `signoff/pending` |
| `make check-trim` | `lakesizer equations -extracted`: the trim sized again from the extracted SENSE charge of the sign-off run at the same binding combinations, written to `build/capsensor/trim_extracted.tsv`. It fails when no trim leaves a margin at both. |
| `make check-layout` | the own layout checks of `capsensor_capacitors` in KLayout Python (`lakesizer/layout_check.py`): the centroids of C1 and C2 coincide and every active unit has a neighbour on each side, and the guard ring is closed, on VSS and around every device |
| `make check-buffer` | `lakesizer buffer`: the ramp buffer's operating point at RAMP_IN = 0.52 VDD predicted from the tables against an ngspice `.op` at the ten corners, its headroom at 0.1, 0.52 and 0.9 VDD, and its slew and fall against a transient; misses fail unless `signoff/pending` lists them under `lakesizer:buffer:` |
| `make check-capacitors` | `lakesizer capacitors-check`: the fringe a unit and the wiring on SENSE of the sign-off run at tt 1.0 V must be within 0.1 fF and 1 fF of FRINGE and WIRING, which sized the trim |
| `make check-sense` | `lakesizer sense-check` after `make signoff`, which fails unless the extracted SENSE charge at tt 1.0 V lies within 0.8 to 1.6 times the schematic one of `make sense` |
| `make unit` | the tcltest suite alone |
| `make benchmark` | `build/tables/benchmark.txt`, a table built in one deck against one run per bias point |

The committed views in `cells/` and `layout/` are generated. `make signoff` rebuilds them into `build/views/`, and the sign-off run fails when they differ from the committed ones.

## Tools

| tool | version | use |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | the tool itself and its tests |
| ngspice | 45 | tables, Pelgrom coefficients, SENSE charge, benches |
| Magic | 8.3 | layouts, from the generated Tcl scripts, with the kit's device generators |
| netgen, KLayout | as installed | run by `signoff` for LVS and DRC |
| `signoff` | as installed | the project's sign-off |

`signoff` is required. It runs the kit's DRC and LVS, extracts parasitics, runs the benches in `benches/` on the extracted netlists at every corner of the specification, and holds each figure against the specification in `signoff/capsensor.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints.

Every sign-off run empties `build/signoff/NAME/` first and then keeps there its `report.json` and each tool's script, command line and log:

| folder | contents |
|---|---|
| `cells/CELL/` | extraction and LVS of one cell (Magic and Netgen) |
| `drc/` | KLayout and Magic DRC |
| `faults/FAULT/` | the logs and runs of one planted fault. The patched copy itself is built in a temporary folder outside the project (`/var/tmp/signoff-*`), which `signoff` removes when the run ends. |
| `spec/` | `values.csv` with every measured figure, `table.md`, and under `BENCH/CORNER/` (or `BENCH/CORNER_sample_N/`) the deck and log of each bench run |

## Layout of the repository

| folder | contents |
|---|---|
| `lakesizer/` | the Tcl package, one file a stage |
| `bin/lakesizer` | entry script |
| `designs/` | spec dicts |
| `cells/` | generated SPICE netlists (committed) |
| `layout/` | generated Magic Tcl scripts (committed) |
| `benches/` | ngspice decks that `signoff` runs (offset, overdrive, comparator supply, SENSE charge, power-up, capacitors, reset, ramp and ramp step, the last two with `benches/ramp_post.py`) |
| `signoff/` | sign-off configurations, the locked specification and the pending list |
| `tests/` | tcltest suite, `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for planted faults |
| `doc/`, `reports/` | design review table, reports |

The tool uses the tcllib packages cmdline, csv, json, math::statistics, sha256 and tcltest as tcllib 2.0 ships them. The layout checks use the klayout module of `$PYTHON_EXE` (python3 when it is not set).
