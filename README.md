# lake-sizer

lake-sizer sizes SKY130 low-threshold analog cells for a supply of 1.0 to 1.2 V. A design starts as a spec dict (`designs/NAME/spec.tcl`). The tool sweeps the kit's devices in ngspice to build its own gm/ID, gm/gds and ID/W tables, sizes each device role by gm/ID from those tables, and writes SPICE netlists and Magic Tcl layout scripts. Magic turns the scripts into layouts, and `signoff` checks them and measures every row of the specification on the extracted netlists.

The first proof block is the capacitance-to-time sensor of Design of Integrated On-Chip Impedance Sensors (section 4.1). Its comparator, `capsensor_comparator`, is built and signed off. The rest of the sensor and the integrate-and-fire cell of A Low-power Low-noise IC for Electrochemical Impedance Spectroscopy of Biosensors (section 5.6) are listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | main job: tables, sizes, netlists, layouts, and `signoff run` on every configuration |
| `make test` | every test: the main job, the tcltest suite, and the pending list |

Both install nothing by themselves beyond what `.ci/run` installs from Debian (make, patch, rsync, tcl, tcllib). On a fresh machine of the `chip` kind, `bash .ci/run` does the whole set-up and then runs `make test`.

Other targets: `make tables`, `make sizes`, `make views` (rewrites the committed netlists and layout scripts from fresh sizes), `make gds`, `make signoff`, `make unit` (tcltest only), `make benchmark`.

## Tools

| tool | version | use |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | the tool itself and its tests |
| ngspice | 45 | tables, Pelgrom coefficients, SENSE charge, benches |
| Magic | 8.3 | layouts, from the generated Tcl scripts, with the kit's device generators |
| netgen, KLayout | as installed | run by `signoff` for LVS and DRC |
| `signoff` | as installed | the project's sign-off |

`signoff` is required. It runs the kit's DRC and LVS, extracts parasitics, runs the benches in `benches/` on the extracted netlists at every corner of the specification, and holds each figure against the specification in `signoff/capsensor.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which CI prints. PDK_ROOT must name the folder that holds sky130A.

## Layout of the repository

| folder | contents |
|---|---|
| `lakesizer/` | the Tcl package, one file a stage |
| `bin/lakesizer` | entry script |
| `designs/` | spec dicts |
| `cells/` | generated SPICE netlists (committed) |
| `layout/` | generated Magic Tcl scripts (committed) |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | sign-off configurations, the locked specification and the pending list |
| `tests/` | tcltest suite, `cases/` for inputs written here, `fixtures/` for files from elsewhere, `faults/` for planted faults |
| `doc/`, `reports/` | design review table, reports |
