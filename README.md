# soleak

soleak builds Liberty views of the IHP sg13g2_stdcell sequential cells at corners that the kit does not ship, in particular below its lowest shipped supply. Every timing table is measured by soleak's own ngspice runs at the anchor corner (typ_1p20V_25C) and rescaled to each target corner: the two lightest-load columns are measured at the target, and the load-dependent increment of every heavier column is scaled by the delay ratio of the table's output device, computed by soleak's transient solver from the device's I-V curve. The kit's shipped Liberty gives the structure of each cell and the header; no table value of the kit is written.

The design is described in doc/ (reference manual) and its review in doc/design_review.rst.

## Set-up and use

On a fresh machine with the tools below, two commands run the whole job:

| command | what it does |
|---|---|
| `make` | sets up `.venv` and builds the libraries of the CI set at its corners, `build/lib/CORNER.lib` |
| `make test` | the whole check that CI runs: unit tests, the build, the own gates and `signoff run` on both configurations |

`make -j1 JOBS=N` sets the number of parallel ngspice runs, by default the number of cores that the process's CPU affinity allows, whatever `OMP_NUM_THREADS` says.

## Tools the project needs

| tool | use |
|---|---|
| ngspice (45, with OSDI) | every simulation |
| the ihp-sg13g2 kit in `$PDK_ROOT` | cells, SPICE, models and the reference Liberty |
| OpenSTA (`sta`) and Yosys | read the written libraries |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 with lark, numpy, scipy, matplotlib and pytest | installed into `.venv` by `make` |

`signoff run signoff/anchor.toml` signs off the anchor corner and `signoff run signoff/scaled.toml` the scaled corners. A run that ends in `SIGNOFF OPEN` has every open item on `signoff/pending`, and is not signed off. Nothing may be released while `signoff/pending` holds a row.

## Commands

| command | result |
|---|---|
| `soleak netlist CELL` | `build/netlists/CELL.sp`, the cell cut from the kit's SPICE file |
| `soleak skeleton CELL` | `build/skeleton/CELL.lib`, the kit's anchor Liberty cut down to the cell |
| `soleak devices CORNER CELL` | I-V tables of the output devices and the solver check, `build/devices/CORNER/` |
| `soleak anchor CELL` | delay and transition tables and pin capacitance at the anchor, `build/anchor/CELL.json` |
| `soleak scale CORNER CELL` | scaled tables at a target corner, `build/scaled/CORNER/CELL.json` |
| `soleak sample CORNER CELL` | the fixed sample against direct runs of the kit's SPICE file, `build/samples/CORNER/CELL.json` |
| `soleak write CORNER CELL` | `build/lib/CORNER/CELL.lib`, or `CELL.omitted` when the sample misses |
| `soleak merge CORNER` | `build/lib/CORNER.lib` from the cell files |
| `soleak report CORNER CELL...` | the scale report, `build/reports/scale.CORNER.txt` |
| `soleak check --corners ... --cells ...` | the own gates over the build |
| `soleak samples --corners ... --cells ...` | copies the written cell libraries to `lib/CELL.CORNER.lib` and lists them with their commit in `lib/README.md` (`make samples`) |

For example, `soleak scale sensor_standby sg13g2_dfrbp_2 -j 2` scales the anchor tables of sg13g2_dfrbp_2 to sensor_standby with two parallel ngspice runs.

## Layout

| path | contents |
|---|---|
| soleak/liberty/ | Liberty grammar, parser, writer, expressions and edits |
| soleak/spice/ | netlist cutting, deck templates, the ngspice runner |
| soleak/devices/ | I-V sweeps, R_switch, the solver |
| soleak/characterise/ | state planner, transient benches, arcs, capacitance |
| soleak/scale.py | ratios and scaled tables |
| soleak/reports/ | fixed sample and scale report |
| corners/ | one TOML file a corner |
| signoff/ | sign-off configurations, locked limits, the pending list |
| lib/ | committed samples of the written libraries and their list, made by `make samples` |
| tests/ | unit tests; tests/cases own inputs, tests/faults deliberate test bugs |
| doc/ | reference manual, design review, short reports |
