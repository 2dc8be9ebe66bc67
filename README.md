# soleak

soleak builds Liberty views of the IHP sg13g2_stdcell sequential cells at corners that the kit does not ship, in particular below its lowest shipped supply. Every timing table is measured by soleak's own ngspice runs at the anchor corner (typ_1p20V_25C) and rescaled to each target corner: the two lightest-load columns are measured at the target, and the load-dependent increment of every heavier column is scaled by the delay ratio of the table's output device, computed by soleak's transient solver from the device's I-V curve. The kit's shipped Liberty gives the structure of each cell and the header; no table value of the kit is written.

The design is described in doc/ (reference manual) and its review in doc/design_review.rst.

## Set-up and use

On a fresh machine with the tools below, two commands run the whole job:

| command | what it does |
|---|---|
| `make` | sets up `.venv` and builds the libraries of the CI set at its corners, `build/lib/CORNER.lib` |
| `make test` | the whole check that CI runs: unit tests, the build, the own gates, liberty-parser on the built libraries, `signoff run` on both configurations and the cost account |

`make -j1 JOBS=N` sets the number of parallel ngspice runs, by default the number of cores that the process's CPU affinity allows, whatever `OMP_NUM_THREADS` says.

## Tools the project needs

| tool | use |
|---|---|
| ngspice (45, with OSDI) | every simulation |
| the ihp-sg13g2 kit in `$PDK_ROOT` | cells, SPICE, models and the reference Liberty |
| OpenSTA (`sta`) and Yosys | read the written libraries |
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Python 3.11 with lark, numpy, scipy, matplotlib and pytest | installed into `.venv` by `make` |
| liberty-parser 0.0.29 | a second Liberty reader for the tests and the parse benchmark only, installed into `.venv` by `make` |

`signoff run signoff/anchor.toml` signs off the anchor corner and `signoff run signoff/scaled.toml` the scaled corners. A run that ends in `SIGNOFF OPEN` has every open item on `signoff/pending`, and is not signed off. Nothing may be released while `signoff/pending` holds a row.

## Commands

| command | result |
|---|---|
| `soleak netlist CELL` | `build/netlists/CELL.sp`, the cell cut from the kit's SPICE file |
| `soleak skeleton CELL` | `build/skeleton/CELL.lib`, the kit's anchor Liberty cut down to the cell |
| `soleak devices CORNER CELL` | I-V tables, drain capacitance and gate-step charge of the output devices, and the solver against ngspice at the smallest, middle and largest load of every table, `build/devices/CORNER/` |
| `soleak devices CORNER` | the device report of the four flavours at 1 um and the solver checks of every cell swept at the corner, `build/reports/devices.CORNER.txt` |
| `soleak anchor CELL` | delay and transition tables and pin capacitance at the anchor, `build/anchor/CELL.json` |
| `soleak rescale CORNER CELL` | the anchor tables rescaled to a target corner, `build/scaled/CORNER/CELL.json` |
| `soleak sample CORNER CELL` | the fixed sample against direct runs of the kit's SPICE file, `build/samples/CORNER/CELL.json` |
| `soleak write CORNER CELL` | `build/lib/CORNER/CELL.lib`, or `CELL.omitted` when the fixed sample, the anchor's refinement, the solver at a ratio's load or the capacitance misses |
| `soleak merge -o build/lib/CORNER.lib build/lib/CORNER/*.lib` | `build/lib/CORNER.lib` from the cell files, which make gives in byte order of their names |
| `soleak merge -o build/lib/CORNER.lib --header CORNER` | `build/lib/CORNER.lib` with the written header alone, from the first skeleton, when every cell of the corner is left out |
| `soleak report CORNER CELL...` | the scale report, `build/reports/scale.CORNER.txt`, and the kit comparison, `build/reports/kit_comparison.CORNER.txt` with the histograms `build/reports/histograms.CORNER.REFERENCE.png`, against the direct runs and, at a validation corner, the kit's own tables; at the anchor the comparison alone |
| `soleak check --corners ... --cells ...` | the own gates over the build |
| `soleak samples --corners ... --cells ...` | copies the written cell libraries to `lib/CELL.CORNER.lib` and lists them with their commit in `lib/README.md` (`make samples`) |
| `soleak cost` | the cost account of the build, its tests and sign-off, with a projection of the CI set at four corners on two cores (`make cost`) |

`make` runs these steps in order for each cell and corner. For example, the steps of sg13g2_dfrbp_2 at the anchor and at sensor_standby, with two parallel ngspice runs in each step that simulates, are below. The validation corners typ_1p50V_25C and slow_1p08V_125C take the same steps as sensor_standby, and the last two commands name all four corners.

```
soleak netlist sg13g2_dfrbp_2
soleak skeleton sg13g2_dfrbp_2
soleak devices typ_1p20V_25C sg13g2_dfrbp_2 -j 2
soleak devices sensor_standby sg13g2_dfrbp_2 -j 2
soleak anchor sg13g2_dfrbp_2 -j 2
soleak rescale sensor_standby sg13g2_dfrbp_2 -j 2
soleak sample typ_1p20V_25C sg13g2_dfrbp_2 -j 2
soleak sample sensor_standby sg13g2_dfrbp_2 -j 2
soleak write typ_1p20V_25C sg13g2_dfrbp_2
soleak write sensor_standby sg13g2_dfrbp_2
soleak merge -o build/lib/typ_1p20V_25C.lib build/lib/typ_1p20V_25C/sg13g2_dfrbp_2.lib
soleak merge -o build/lib/sensor_standby.lib build/lib/sensor_standby/sg13g2_dfrbp_2.lib
soleak report sensor_standby sg13g2_dfrbp_2
soleak report typ_1p20V_25C sg13g2_dfrbp_2
soleak devices typ_1p20V_25C -j 2
soleak devices sensor_standby -j 2
soleak check --corners typ_1p20V_25C sensor_standby --cells sg13g2_dfrbp_2
soleak samples --corners typ_1p20V_25C sensor_standby --cells sg13g2_dfrbp_2
```

The rescale step, for instance, rescales the anchor tables of sg13g2_dfrbp_2 to sensor_standby. `soleak devices CORNER` prints a line as it starts each of the four flavours, then the report. The skeleton step also writes `build/reports/kit_findings.txt`, the kit's leakage convention at each shipped corner and the cells that take no part in it.

## Editing Liberty

The edit commands work on any Liberty file that soleak parses, the kit's included. Each reads its inputs, edits a copy and writes it only when every difference from the first input is one that the edit declares and the printed text reads back to the same library. On a refusal nothing is written, an existing output is left as it was, and the message names the first difference by its cell, group path and attribute. A missing or garbled input fails with the file's name and line, and a folder given as input with its name and that it is a folder. The output keeps the comments before the input's library group, such as the kit's licence notice. A name that the input gets wrong where OpenSTA reads it without a word, such as a related_power_pin of no pg_pin, is written as read, with a warning on standard error that says so, and one that OpenSTA warns on, such as a function of no pin, refuses the input at its line. Each command prints the file it wrote, its cells and the number of tables whose values or indices changed.

An output that is one of the inputs, the corner file or the factor table is refused, whether it is named the same way, as `./X`, through a symbolic link or as a hard link, and the message names both paths. An output that is a folder or no regular file is refused too. Any other file-system error ends in one line, `soleak COMMAND: PATH: reason`, with exit status 1, and no partial or temporary file is left. `soleak --version` prints the version, and `soleak COMMAND --help` describes every argument.

| command | result |
|---|---|
| `soleak subset INPUT -o OUTPUT --cells CELL...` | the named cells in the input's order, with the whole header |
| `soleak merge -o OUTPUT INPUT...` | the cells of all inputs in the order given, under the first input's header; a cell in two inputs or headers that differ (table templates apart) refuse |
| `soleak rename-corner INPUT -o OUTPUT --corner NAME [--library LIBRARY]` | the library at the name, supply and temperature of the corner NAME, called LIBRARY, by default the input's name with the corner at its end (a kit corner or the default operating conditions) replaced by NAME, or NAME added |
| `soleak scale INPUT -o OUTPUT [CHOICES] --factor X` | the values of the chosen tables times X |
| `soleak scale INPUT -o OUTPUT [CHOICES] --factors FILE` | the values of the chosen tables times the factor table FILE, point by point |

A corner NAME is `corners/NAME.toml` of the current folder where that file exists, else the corner of that name shipped with soleak, so that sensor_standby and typ_1p20V_25C work in any folder. A path to a corner file, one that ends in `.toml` or holds a `/`, is read as given. An unknown corner fails and names every folder searched. `merge --header` looks its corner up the same way.

The choices of `soleak scale` are `--cell`, `--pin`, `--related-pin`, `--timing-type` and `--table` (cell_rise, rise_transition and the like), each taking one or more names. The names of these and of `--cells` stand apart or in comma lists, as in `--cells sg13g2_dfrbp_2,sg13g2_dlhq_1`. A list ends at the next option or at the name of an existing file, which is then the input, so `soleak subset --cells sg13g2_dlhq_1 typ.lib -o latch.lib` works. A name that is also a file of the current folder can be given as `--cells=NAME`. A table is chosen when it matches every choice given, and a timing group without timing_type is combinational. Every name given must choose a table, or the command refuses and names the selection. A factor must be finite and positive, and each product must be a number that OpenSTA reads as a single-precision float, from about 7.0e-46 to 3.4e38 in magnitude, or zero where the value is zero. Otherwise the command refuses and names the first table entry by its path, row and column. A factor table is a TOML file with `index_1`, `index_2` and `values`, one row a slew as in Liberty, such as `tests/cases/liberty/factors_2x3.toml`. It applies only to tables whose index_1 and index_2 equal its own, and a chosen table of other indices refuses the command, since nothing is interpolated. Each product keeps the significant digits of the value it multiplies, and at least five, so a factor of 1 changes nothing. Only the values of each chosen table are declared, so an edit that moved an index would be refused.

For example, with `KIT=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`:

```
soleak subset $KIT/sg13g2_stdcell_typ_1p20V_25C.lib -o typ.lib --cells sg13g2_dfrbp_2 sg13g2_dlhq_1
soleak subset $KIT/sg13g2_stdcell_typ_1p20V_25C.lib -o lgcp.lib --cells sg13g2_lgcp_1
soleak merge -o three.lib typ.lib lgcp.lib
soleak rename-corner typ.lib -o standby.lib --corner sensor_standby
soleak scale typ.lib -o slower.lib --cell sg13g2_dfrbp_2 --table cell_rise cell_fall --factor 1.1
```

The first two write cells of the kit's typical corner, and the merge joins them. The rename names its library sg13g2_stdcell_sensor_standby. The last prints `wrote slower.lib: 2 cells (sg13g2_dfrbp_2, sg13g2_dlhq_1), 6 tables changed`, the delay tables of Q and Q_N from CLK, RESET_B's clear of Q and its preset of Q_N (run on commit c9a0a9d). A merge of typ.lib with a cell of the fast corner refuses at `library`, where the two headers first differ.

## Layout

| path | contents |
|---|---|
| soleak/steps/ | one module a build step (netlist, skeleton, devices, anchor, rescale, sample, write, samples) and the runner of a step |
| soleak/records.py | the build folder, the paths of its records, JSON and the skeleton |
| soleak/verdicts.py | the verdicts of the build's records, for the steps, the scale report and `soleak check` |
| soleak/gates.py | the own gates of `soleak check` |
| soleak/liberty/ | Liberty grammar, parser, writer, expressions and edits |
| soleak/edit.py | the Liberty edit commands |
| soleak/spice/ | netlist cutting, deck templates, the ngspice runner |
| soleak/devices/ | I-V sweeps, R_switch, the solver, device flavours and their RC playback |
| soleak/characterise/ | state planner, transient benches, arcs, capacitance, the fixed sample's direct runs |
| soleak/scale.py | ratios and scaled tables |
| soleak/reports/ | kit findings, device report, scale report and kit comparison, formatted from built records |
| corners/ | one TOML file a corner |
| signoff/ | sign-off configurations, locked limits, the pending list |
| lib/ | committed samples of the written libraries and their list, made by `make samples` |
| tests/ | unit tests; tests/cases own inputs, tests/faults deliberate test bugs |
| benchmarks/ | the parse benchmark against liberty-parser, `make benchmark` |
| doc/ | reference manual, design review, short reports |
