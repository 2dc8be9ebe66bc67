soleak reference manual
================

soleak writes Liberty for the IHP sg13g2_stdcell sequential cells at corners that the kit does not ship. This manual describes the design as built. The parts that are not built yet are listed at the end and stand on ``signoff/pending``.

Design
------

Each cell is characterised once at the anchor corner, typ_1p20V_25C, by soleak's own ngspice runs. Its delay and transition tables are then rescaled to each target corner in two parts. The two lightest-load columns are measured at the target by direct transients. Every heavier column takes the target's second column plus the anchor's increment over its own second column, multiplied by the delay ratio of the table's output device. The ratio comes from soleak's transient solver on the device's I-V curve. Pin capacitance is measured at every corner. The kit's shipped Liberty gives each cell's structure and the library header. No table value of the kit is written.

The build runs these steps for each cell. Each reads and writes files under ``build/``.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - reads
     - writes
   * - netlist
     - ``soleak netlist CELL``
     - the kit's sg13g2_stdcell.spice
     - ``build/netlists/CELL.sp``
   * - skeleton
     - ``soleak skeleton CELL``
     - the kit's Liberty of the six shipped corners
     - ``build/skeleton/CELL.lib``, ``build/reports/kit_findings.txt``
   * - devices
     - ``soleak devices CORNER CELL``
     - netlist, skeleton
     - ``build/devices/CORNER/CELL.PIN.EDGE.iv`` and ``CELL.json``
   * - anchor
     - ``soleak anchor CELL``
     - netlist, skeleton, devices
     - ``build/anchor/CELL.json``
   * - rescale
     - ``soleak rescale CORNER CELL``
     - anchor tables, devices at both corners, the kit's SPICE file
     - ``build/scaled/CORNER/CELL.json`` with the solver checks
   * - sample
     - ``soleak sample CORNER CELL``
     - tables, the kit's SPICE file
     - ``build/samples/CORNER/CELL.json``
   * - write
     - ``soleak write CORNER CELL``
     - skeleton, anchor, tables, sample
     - ``build/lib/CORNER/CELL.lib`` or ``CELL.omitted``
   * - merge
     - ``soleak merge -o build/lib/CORNER.lib build/lib/CORNER/*.lib``, or ``--header CORNER`` in place of the inputs when every cell is left out
     - the cell libraries in byte order of their names, or the first skeleton
     - ``build/lib/CORNER.lib``
   * - report
     - ``soleak report CORNER CELL...``
     - skeleton, anchor, scaled tables, samples, and the kit's Liberty where it ships the corner
     - ``build/reports/scale.CORNER.txt`` (not at the anchor), ``build/reports/kit_comparison.CORNER.txt`` and the histograms ``build/reports/histograms.CORNER.REFERENCE.png``
   * - check
     - ``soleak check``
     - all of the above, ``signoff/pending``, ``budget.toml``
     - the own gates' verdicts
   * - samples
     - ``soleak samples``
     - the cell libraries
     - ``lib/CELL.CORNER.lib`` and ``lib/README.md``, committed
   * - cost
     - ``soleak cost``
     - ``build/counts/``, ``build/tests.xml``, ``build/signoff/NAME/report.json``, the kit's anchor Liberty
     - the cost account on standard output, and with ``-o FILE`` in FILE as well, ``build/reports/cost.txt`` under make

Each ngspice run has its own folder under ``build/runs/CORNER/CELL/STEP/``, where STEP is devices, flavours, anchor, capacitance, scale (the light columns of the rescale step), solver or sample, with the deck, a copy of the kit's ``.spiceinit``, the cell's netlist where the deck reads it, the log, and ``result.json`` with the measured values and ngspice's analysis time. A folder is reused when its deck, its files, the kit's SPICE, model, OSDI and ``.spiceinit`` files and the ngspice version are all unchanged. Runs are single-threaded and are started by a pool of ``-j`` workers, by default as many as the cores that the process's CPU affinity allows (sign-off sets OMP_NUM_THREADS=1, which must not reduce them). Each finished run prints one line with its step, cell and corner and how many of its batch are done. A non-zero exit, an ngspice error line, a failed, missing or non-finite measure, or an output off its expected rail raises an error that names the folder. The runner prefix ``SOLEAK_RUNNER`` sends each run through a site's batch system.

The package holds one module a build step, and measurement, verdicts and reports stand apart. A step's module reads the records of earlier steps through ``soleak/records.py``, measures with ``soleak/characterise/`` and ``soleak/devices/`` on a runner that ``soleak/steps/runs.py`` makes, and writes its own record.

.. list-table::
   :header-rows: 1

   * - module
     - holds
   * - ``soleak/steps/``
     - one module a build step of the table above, each with its ``make_*`` function: ``netlist``, ``skeleton``, ``devices`` (also the flavours of ``soleak devices CORNER``), ``anchor``, ``rescale``, ``sample``, ``write`` and ``samples``, and ``runs``, which makes each step's runner and writes its counts
   * - ``soleak/records.py``
     - the build folder, the path of every record under it, JSON reading and writing, the skeleton as every step reads it, the budget's category of each step, and the source's commit
   * - ``soleak/verdicts.py``
     - the verdicts of the build's records: the fixed sample and its capacitance, the refinement, the solver at the ratios' loads, the write step's verdict and the comparison with the kit's tables and the direct runs, used by the sample and write steps, the reports and ``soleak check``
   * - ``soleak/gates.py``
     - the own gates of ``soleak check``
   * - ``soleak/characterise/``
     - the state planner, benches, timing groups, refinement, capacitance and its second method, and the fixed sample's points and direct runs
   * - ``soleak/devices/``
     - I-V sweeps, R_switch, the solver and its check records, the device flavours and their playback
   * - ``soleak/spice/``
     - netlist cutting, deck templates and the ngspice runner
   * - ``soleak/liberty/``
     - the Liberty model, reader, conformance check, writer and edits
   * - ``soleak/scale.py``
     - the two-part and single-ratio tables and the loads of their ratios
   * - ``soleak/reports/``
     - the kit findings, the device report, the scale report, the kit comparison with its histograms, and the cost account, formatted from built records
   * - ``soleak/edit.py``, ``soleak/cli.py``
     - the Liberty edit commands and the soleak command

No module imports one that imports it back, directly or through others. A module under ``soleak/reports/`` imports nothing of ``soleak.spice`` and reaches no module of ``soleak/steps/``, directly or through others, so that a report only reads and formats. A module under ``soleak/liberty/`` imports nothing of soleak outside it but the package root. Measurement, under ``soleak/characterise/``, ``soleak/devices/`` and ``soleak/spice/``, imports nothing of the steps, reports, verdicts, gates, records, edit commands or the command line. The package's ``__init__`` imports nothing of soleak, and another package's ``__init__`` only its own modules. Only ``soleak/steps/runs.py`` makes a runner, and no module binds the build folder ``BUILD`` by name, so that a changed build folder reaches every step. ``make check-imports`` runs ``tests/import_graph.py``, which reads every import statement of the package with ast, one inside a function too, and prints each breach. An import of a module counts as one of each package above it, since Python runs that package's ``__init__`` first, but for the importer's own packages. ``tests/test_imports.py`` holds soleak to these rules, imports each module alone in a fresh interpreter, tries each rule on small made-up packages, and applies the fault ``import_loop`` to a copy of soleak, where the check finds the planted loop. A report still reaches ``soleak/spice/runner.py`` through modules that it may import, such as ``soleak/devices/flavours.py`` for the flavours' names, but it makes no runner and reaches no module that holds one.

Corners
-------

A corner is a TOML file in ``corners/`` with ``name``, ``role`` (anchor, validation or target), ``process`` (tt, ss, ff, sf or fs, which selects ``mos_PROCESS`` of the kit's model library), ``vdd`` in volts and ``temp`` in degrees C. A temperature outside -40 to 125 C is flagged as extrapolated in the written library's comment and in every report. The kit's shipped corners are recognised by their conditions.

.. list-table::
   :header-rows: 1

   * - corner
     - role
     - process
     - vdd (V)
     - temp (C)
   * - typ_1p20V_25C
     - anchor
     - tt
     - 1.20
     - 25
   * - typ_1p50V_25C
     - validation
     - tt
     - 1.50
     - 25
   * - slow_1p08V_125C
     - validation
     - ss
     - 1.08
     - 125
   * - sensor_standby
     - target
     - tt
     - 0.90
     - 25

A validation corner is one that the kit ships. It is scaled from the anchor as a target corner is, with the same steps, checks and fixed sample, and its written tables can also be held to the kit's own tables there. typ_1p50V_25C changes only the supply, and slow_1p08V_125C changes process, temperature and supply together (design review R2).

The corner files have one copy, in ``corners/`` at the repository's root, where the Makefile and the build steps name them. The package installs the same files as ``soleak/corner_files`` through a package-dir mapping in ``pyproject.toml``, and ``corners/__init__.py`` makes the folder a package that an editable install can map too. Every command takes a corner the same way, ``soleak rename-corner``, ``soleak merge --header`` and the build steps alike.

.. list-table::
   :header-rows: 1

   * - the corner given
     - the file read
   * - a path, a name that ends in ``.toml`` or holds a path separator
     - that file, as given
   * - a name NAME
     - ``corners/NAME.toml`` of the current folder where it exists, else ``NAME.toml`` of the shipped corners

In the checkout the two folders are one and it is searched once. A name that neither folder holds fails with ``no corner file NAME.toml in FOLDER or in FOLDER (shipped with soleak)``, naming every folder searched. The anchor is the one corner of role anchor among the corner files of both folders, where a file of the current folder stands in for a shipped file of the same name. When ``soleak check`` reads the written libraries, it takes the anchor and the corner names that the pending list may name from ``corners/`` of the current folder alone, since it judges a build made there. ``tests/test_corners.py`` shows the order and the message, and ``tests/test_package.py`` builds a wheel from a copy of the checkout with ``pip wheel --no-deps --no-build-isolation``, finds every corner file in it, and renames a library by a corner name from a folder without ``corners/``, with the unpacked wheel alone on the Python path.

Liberty
-------

The Liberty package, ``soleak/liberty/``, reads, edits and writes any sg13g2 Liberty file of the kit: the six sg13g2_stdcell corners, sg13g2_io and sg13g2_sram. A library is a tree of groups (type, names and ordered statements), simple attributes, complex attributes and define statements. Each value keeps its source text, but for a number list that OpenSTA splits at blanks or empty items (below), and a number is read from the text where it is used. A number that soleak measures is rounded to five significant digits as it enters the model, and a scaled value keeps the significant digits of the value it multiplies, at least five. Either way the model holds exactly what is printed.

The grammar, ``soleak/liberty/liberty.lark``, is lark's LALR form of Liberty: groups, simple and complex attributes, define statements, comments, quoted strings with line continuations, and bus ranges such as ``A_ADDR[7:0]`` as group names. statetable tables and test_cell groups need no rule of their own. The semicolon that ends a simple or complex attribute may be left out or repeated, and any number may follow the closing brace of a group, as OpenSTA 3.1.0 reads them, so ``area : 12.5;;`` reads. A semicolon right after the brace that opens a group is refused, as OpenSTA stops there with a syntax error. The kit's sg13g2_io_dummy and every sg13g2_sram file leave some semicolons out, and the writer puts them back and prints one a statement. Outside comments and strings the grammar reads blanks, tabs and line ends as OpenSTA's lexer does. A line ends with a line feed, which a carriage return may precede, and a backslash right before a line end continues the line. A carriage return that no line feed follows, and a backslash that blanks or tabs part from its line end, are refused, as OpenSTA stops with a syntax error on each. A bare value holds letters, digits and ``_ . + - [ ]``, the characters that the kit uses and that OpenSTA reads. Another character, as in ``cell (inv#1)``, must stand in quotes, and OpenSTA stops with a syntax error on it. A statement name is a letter and then letters, digits and ``_``, up to a blank or a punctuation character, as OpenSTA's lexer reads a name. OpenSTA stops with a syntax error on ``fanout._length``, ``area[0]``, ``_area`` and ``area/* a */ :``, and the reader refuses them. The grammar's first version let a name hold ``.``, ``[`` and ``]`` and gave no reason. These characters belong to pin and bus names, which stand as values, and no Liberty file of the kit or of the other kits on this machine has them in a statement name (the sweep below).

The reader does not run the LALR parser over a whole file. It takes one statement a regular-expression match, with patterns composed from the grammar's terminals, and keeps the open groups on a stack. Where no statement matches, the grammar's parser reads on from that statement to place the error, so a refusal carries the grammar's own message. ``soleak.liberty.parse.reference`` reads a text with the LALR parser alone, and the tests compare the two. Where Liberty wants a number, the reader requires one: in the simple attributes of Liberty's float type that the kit uses (``NUMERIC`` in ``parse.py``, among them area, capacitance, the thresholds and nom_voltage) and in every item of index_1, index_2, index_3 and values. The simple attributes are those named in ``NUMERIC`` of ``parse.py`` and the scaling factors ``k_process_*``, ``k_temp_*`` and ``k_volt_*``. Elsewhere a value such as ``revision : 1.0.0`` or the wire load name ``0_1k`` stays text.

The reader takes a file as bytes and decodes it as UTF-8. A byte that is not UTF-8 is kept as Python's surrogateescape decoding keeps it, and the writer prints it back as the same byte, so a Latin-1 byte in a quoted string or in the notice survives a round trip. Such a byte, and a control character other than tab, line feed and carriage return, a form feed among them, may stand only inside a comment or a quoted string. Elsewhere it refuses the file at its line and column with ``not Liberty text: byte 0xe9``. The summary line of an edit command shows such a byte as ``\xe9``, since a standard output may refuse it. A NUL byte refuses the file wherever it stands. The message names the first NUL or, where such a byte stands before it outside comments and strings, that byte. A gzip-compressed library is refused at line 1, column 1 with ``byte 0x1f``. OpenSTA 3.1.0 reads some of these files, as ``tests/test_liberty_bytes.py`` shows when it runs OpenSTA on each.

.. list-table::
   :header-rows: 1

   * - input
     - OpenSTA 3.1.0
     - soleak
   * - a Latin-1 byte in the notice, in a comment inside the library or in a quoted string
     - reads it without a warning
     - reads it and writes it back as the same byte, but for a comment inside the library, which is not written
   * - a NUL byte in a comment or a quoted string
     - reads it without a warning
     - refuses the file at the NUL
   * - a Latin-1 byte, a NUL or another control character outside comments and strings, a form feed among them
     - a syntax error at its line
     - refuses the file at its line and column
   * - a form feed in a comment or in a quoted string that is no expression
     - reads it without a warning
     - reads it
   * - a gzip-compressed library
     - reads it
     - refuses it at line 1, column 1

A quoted number list of index_1, index_2, index_3 or values holds its numbers apart by commas or blanks, as OpenSTA splits it, and OpenSTA skips an empty item. So ``"0.685115 1.01808"`` holds two numbers, and ``"1, 2, 3,"`` and ``"1,, 2, 3"`` hold three. The reader keeps such a list as its items joined by commas, so that the printed text gives OpenSTA the numbers it read from the input and every operation of soleak, a scale among them, splits the list as OpenSTA does. A list whose items stand apart by commas alone keeps its text. An item is a number without a plus sign, and OpenSTA reads ``+0.5`` and an item with a tab in it as a number that is not one, so the reader refuses both. A bare number in a list, outside quotes, may carry its sign. OpenSTA also splits a list at braces, which the reader refuses, and it reads a quoted list without a number, which the reader refuses as well.

A refusal names the file, line and column.

.. list-table::
   :header-rows: 1

   * - input
     - place
     - message
   * - a group that is not closed
     - the end of the input
     - ``unexpected end of input``, then where the brace is missing. Where a group opens inside an open group of its own type, as a cell inside a cell, the brace is missing between the two lines. Otherwise the message names the innermost open group and the first group closed at another indentation, which is only a clue, since the kit's sg13g2_sram files are not indented consistently.
   * - an unterminated string
     - the opening quote
     - ``unterminated string``
   * - a number that is not one
     - the attribute, or the item of a table
     - ``capacitance : 0.0O2 is not a number``, ``values: '4y' is not a number``
   * - a top-level group other than library
     - the group
     - ``the input must hold one library group, found cell first``
   * - an empty file, or comments only
     - the end of the input
     - ``empty input, no library group``
   * - a NUL byte anywhere, or a control character or a byte that is not UTF-8 outside comments and strings
     - the byte
     - ``not Liberty text: byte 0x8b``
   * - any other statement the grammar refuses
     - the token
     - ``unexpected 'TOKEN', expected ...``
   * - a statement name that OpenSTA's lexer does not read
     - the name
     - ``unexpected 'fanout._length', expected '}' or a name``
   * - a carriage return that no line feed follows, a backslash that blanks part from its line end, outside comments and strings
     - the character
     - ``unexpected character '\r'``, ``unexpected character '\\'``
   * - a semicolon right after the brace that opens a group
     - the semicolon
     - ``unexpected ';', expected '}' or a name``
   * - a tab or a plus sign in a quoted number list
     - the item
     - ``values: '+0.04125' is not a number``

After the grammar, the reader checks the library as OpenSTA 3.1.0 reads it, with ``soleak/liberty/conformance.py``, and refuses it at the first statement in the text on which OpenSTA warns or stops. The message gives the line and column, the reason and the group path. OpenSTA reads a library's templates, wire loads, selection and operating conditions again before each cell, so a name is known to the cells that follow its definition and to the library's statements up to the next cell. Only the first wire_load_selection group of those statements is read. The tables checked are those that OpenSTA reads. These are the delay, transition and constraint tables of a timing group in a pin, bus or bundle, when the delay_model is table_lookup, with their sigma, receiver capacitance and output current tables, the power tables of internal_power, and at library level the transition degradation and driver waveform tables and ocv_derate_factors. A table takes the template of its name among those of its kind, lu_table_template for delay, transition and constraint tables and power_lut_template for power tables, or the predefined template scalar, which has no index. The template's variables give the table its dimensions, and each index is the table's own or else the template's. A table of two indices holds a row for each entry of index_1 and a value in a row for each entry of index_2. A table of one index holds one row, and a table without indices one value. OpenSTA compares the entries of an index in single precision, and so does the check, so ``0.02, 0.020000000001`` does not rise. A table group without a template name is read by OpenSTA as no table, without a warning, and is not checked. Of a simple attribute stated twice in a group OpenSTA takes the last, and of a complex attribute or a table group the first, so ``timing_type : rising_edgee; timing_type : rising_edge;`` reads and the reverse is refused. The check reads the same statements, but for the sigma tables of ``ocv_sigma_*``, which OpenSTA reads each, early and late. A library's attributes are read as OpenSTA reads them before each cell, the last of each name among those that stand since the cell before. The tables are checked under the delay_model read last before the cell.

.. list-table::
   :header-rows: 1

   * - input
     - place
     - message
   * - a table whose rows or values in a row differ in number from the entries of its indices, its own or its template's
     - the values
     - ``cell_rise has 3 rows of values, and index_1 of template delay_2x3 has 2 entries``, ``row 1 of cell_rise holds 4 values, and index_2 of template delay_2x3 has 3 entries``, ``row 1 of rise_constraint holds 2 values, and a table without indices holds one value``
   * - an index whose entry is not above the one before it, or an index without entries
     - the index
     - ``index_1 does not rise strictly: 0.02 follows 0.02``, ``index_1 () holds no number``
   * - a table's own index_2 or index_3 where its template has no such variable, on which OpenSTA stops with a segmentation fault
     - the index
     - ``index_2 in a table whose template constraint_3 has no variable_2``
   * - a table that names no template of its kind defined before its cell
     - the table
     - ``cell_fall names table template delay_2x4, which no lu_table_template defined before its cell names``
   * - a table without values, a leakage_power group without value
     - the group
     - ``cell_fall has no values``, ``leakage_power group without value``
   * - a timing group without related_pin or related_bus_pins, or with an empty one, unless its timing_type is min_pulse_width, minimum_period, min_clock_tree_path or max_clock_tree_path, which OpenSTA reads without one
     - the timing group
     - ``timing group of timing_type rising_edge without related_pin or related_bus_pins``
   * - a template variable that OpenSTA does not support, on which it stops with a segmentation fault
     - the variable
     - ``variable_1 : fanout_number is no table variable that OpenSTA supports``
   * - default_wire_load, wire_load_from_area, default_wire_load_selection or default_operating_conditions naming no group defined before the next cell
     - the attribute
     - ``default_wire_load : "smal" names no wire_load group defined before the next cell``
   * - a timing_type or timing_sense that OpenSTA does not know
     - the attribute
     - ``timing_type : rising_edgee is no timing type that OpenSTA knows``
   * - a unit of time, voltage, current, leakage power, pulling resistance or distance other than 1, 10 or 100 times the unit after one of k, m, u, n, p or f or alone, in either case, and a capacitive_load_unit other than a number and ff or pf
     - the attribute
     - ``time_unit : "2ns" has the multiplier 2, not 1, 10 or 100``
   * - a delay_model other than table_lookup or generic_cmos, the two that OpenSTA supports
     - the attribute
     - ``delay_model : table_lookp is not table_lookup or generic_cmos, the delay models that OpenSTA supports``
   * - a timing group that OpenSTA reads as a gate, of timing_type combinational, combinational_rise or combinational_fall, rising_edge, falling_edge, preset, clear or one of the three_state types, with cell_rise and without rise_transition, or the reverse, and likewise for fall
     - the timing group
     - ``timing group of timing_type rising_edge with cell_rise and without rise_transition``
   * - a timing group of any timing_type with none of cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint and fall_constraint
     - the timing group
     - ``timing group of timing_type rising_edge without cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint or fall_constraint``
   * - a delay or transition table, or its sigma table, whose template has a variable other than input_net_transition, input_transition_time, total_output_net_capacitance and related_out_total_output_net_capacitance, and a constraint table, or its sigma table, with one other than constrained_pin_transition, related_pin_transition and related_out_total_output_net_capacitance, so a constraint table indexed by load
     - the table
     - ``rise_constraint (constraint_3) is indexed by total_output_net_capacitance, which OpenSTA does not take for a constraint table``
   * - a timing group of timing_type combinational, or of none, in a pin whose direction is input, its own or its bus's or bundle's
     - the timing group
     - ``timing group of timing_type combinational to the input pin D``
   * - a related_pin or related_bus_pins that names a pin of direction output, unless a three_state of that pin was read before, as OpenSTA reads the pins in order, or a related bus of a bus or bundle
     - the attribute
     - ``related_pin : "Q" names Q, an output, which OpenSTA does not take as the start of a timing arc``
   * - a direction other than input, output, inout or internal
     - the attribute
     - ``direction : inpt is not input, output, inout or internal``
   * - a bus without bus_type, on which OpenSTA stops with a segmentation fault, a bus_type naming no type group defined before its cell or in it, and a type group without a number in bit_from or bit_to
     - the bus, the attribute or the type group
     - ``bus_type : word3 names no type group defined before its cell or in it``
   * - a scaling_factors of a cell naming no scaling_factors group defined before the cell
     - the attribute
     - ``scaling_factors : slow names no scaling_factors group defined before its cell``
   * - a name that is no port of its cell in an attribute where OpenSTA looks names up (the table below), an input of a statetable that is no port of its cell or its test_cell, and an expression there that does not read
     - the attribute or the statetable
     - ``function : "IQX" names IQX, which is no port of its cell``, ``statetable input X is no port of its cell``, ``function : "IQ &" does not read as an expression: ...``

``tests/cases/liberty/small.lib``, ``pad.lib`` and ``bus.lib`` hold a transition table beside each delay table and a table in each timing group, so that OpenSTA reads them without a word. OpenSTA warns on more than the check refuses. The check does not read the axes of a receiver capacitance table, on which OpenSTA warns where they are not an input transition and a load, nor those of the transition degradation tables, and it does not refuse default_fanout_load : 0.0, on which OpenSTA warns. The first stands as a listed miss in ``tests/test_liberty_conformance.py``. OpenSTA 3.1.0 holds further warnings, among them on ocv_derate groups and on a pg_type it does not know, that no case here has tried, and the check does not read them. In the other direction, OpenSTA splits a quoted number list at braces as at commas, so that ``"{0.05, 0.07}"`` holds two numbers, and the reader refuses a brace in a list, which stands as a listed miss too.

The Liberty files of the other kits on this machine were swept with ``tests/cases/probes/liberty_sweep.py``, which reads each file with soleak, writes it as a subset of all its cells, reads the written file again and compares it with the library, and with ``--opensta`` gives OpenSTA's first complaint on each. The command

.. code-block:: text

   find "$PDK_ROOT" "$FLOW_HOME" -name '*.lib' -size -10M -type f -not -path "$PDK_ROOT/ihp-sg13g2/*" \
       | sort | .venv/bin/python tests/cases/probes/liberty_sweep.py --opensta

with ``FLOW_HOME`` set to the OpenROAD flow folder reads 744 files. On commit 4d2cebb, without ``--opensta`` and in four parts of the list, 700 files were written and read back to the same library, 3 were written with warnings for a related_power_pin that names no pg_pin (the rule of names that a source gets wrong, below), and 41 were refused on read. OpenSTA stops with a syntax error on each of the 41 too: 40 sky130_fd_io files close the comment of their notice before its last lines, and asap7's ``cds.lib`` is no Liberty. With ``--opensta``, on commit 74b47e4, where the probe still wrote without warnings, the sweep gave the same verdict and reason for each file as with soleak of commit 41ed3bd, before the checks of design review U24 to U30, so those checks refuse none of the files that were written. OpenSTA's first complaint on 586 of the 700 is that default_fanout_load is 0.0, which no check refuses. A separate run of OpenSTA's ``read_liberty`` alone on each of the 744 files, keeping every line that it printed, found no other warning in the 703 files that it reads.

Boolean expressions of function, when, next_state, clear, preset, enable, data_in, state_function, clocked_on and three_state parse into a small tree that can be evaluated on an assignment and printed. Blanks and tabs stand between their tokens, as in OpenSTA's expression lexer, which stops with a syntax error on another space such as a form feed. ! and the postfix ' are not, ^ is xor, & and * are and, | and + are or, in that order of binding. The kit's mixed forms, such as ``!CLK&!D&RESET_B&!Q*Q_N``, read as written. Two operands side by side are Liberty's space for and, as OpenSTA reads them, so that ``!(A B)`` is !(A&B). This and binds as & does and prints as &. The kit's sdf_cond strings are SDF's syntax and stay text.

The writer prints two spaces an indent level and one table row a line. It writes to a temporary file, reads that file again and compares it with the model. Given the source the model was made from, it also requires every difference between the two to lie under the path of an edit that the operation declared. On any other difference nothing is written, an existing file is left as it was, and the message names the first difference by cell, group path and attribute. Where the printed text does not read back, the message names the line and the statement it was printed from. Before printing, the writer checks that every name in a cell's expressions and in related_pin and related_bus_pins is a pin, bus, bundle or state variable of the cell (ff, latch and statetable names, a bundle's members, and a bit such as ``D[3]`` of a bus, within its bus_type's bits where the type is defined), and that related_power_pin, related_ground_pin and related_pg_pin name a pg_pin. A test_cell group names its own pins. An edit that removes a pin still named elsewhere is refused. On such a made-up library OpenSTA 3.1.0 warned and then stopped with a segmentation fault when it was run here, while liberty-parser read it. Every Liberty file of the kit passes the check.

A name that the source gets wrong is refused on read, with its place, where OpenSTA warns on it or stops, and kept as read with a warning where OpenSTA reads it without a word. OpenSTA looks the names of some attributes up among the ports of the cell, which are its pins, buses and bundles with their bits and members, its pg_pins and its state variables, and warns on a name that is no port. The reader refuses such a name at the attribute with the check above, as in ``function : "IQX" names IQX, which is no port of its cell``. The other names that the writer's check finds are kept as read.

.. list-table::
   :header-rows: 1

   * - attribute
     - groups where OpenSTA reads it
     - OpenSTA 3.1.0 on a name that the cell lacks
     - soleak
   * - function, three_state
     - pin, bus, bundle
     - warns ``function references unknown port IQX`` and stops with a segmentation fault
     - refuses the file on read
   * - when
     - timing, internal_power, leakage_power, mode_value
     - warns ``when references unknown port X``
     - refuses the file on read
   * - clocked_on, next_state, clear, preset
     - ff, ff_bank
     - warns ``next_state references unknown port X``
     - refuses the file on read
   * - enable, data_in, clear, preset
     - latch, latch_bank
     - warns ``enable references unknown port X``
     - refuses the file on read
   * - related_pin, related_bus_pins, related_pg_pin
     - timing, internal_power, leakage_power
     - warns ``port X not found``
     - refuses the file on read
   * - the inputs of a statetable
     - statetable
     - warns ``statetable input port X not found``
     - refuses the file on read
   * - x_function, state_function, clocked_on_also, enable_also
     - pin, ff, latch
     - reads it without a word
     - keeps it as read, with a warning
   * - related_power_pin, related_ground_pin
     - pin, bus, bundle
     - reads it without a word
     - keeps it as read, with a warning
   * - a pg_pin in an expression, related_pin or related_bus_pins, a pin that is no pg_pin in related_pg_pin
     - as above
     - reads it without a word, since it is a port
     - keeps it as read, with a warning
   * - any of these in a group where OpenSTA does not read it, such as when in a min_pulse_width group
     - none
     - reads it without a word
     - keeps it as read, with a warning

The rule was decided by running OpenSTA 3.1.0 on one case of each kind, the tests marked sta in ``tests/test_liberty_names.py`` and, for the statetable, ``statetable_input_undefined`` in ``tests/test_liberty_conformance.py``: it warned on or stopped at every case of the first six rows and read every case of the last four without a word when ``.venv/bin/pytest -q -p no:cacheprovider -m "sta and not ngspice"`` ran on commit 4f5fac8. Of a repeated attribute OpenSTA looks up the last, and so does the reader. An expression of the first rows that does not read, on which OpenSTA stops with a syntax error, is refused on read too.

Where a name that the writer's check refuses stands in a source too, in the same attribute of the group at the same path, the writer writes it as read and gives a warning that names the source file, the group path with its cell, the attribute and the name, and says that the source holds it. The sources are the library that the edit started from and, for a merge, every input. A wrong name that no source holds, such as one that an edit leaves by removing a pin or pg_pin that is still named (design review L5), refuses the write. The edit commands print each warning to standard error after ``warning:``, and the write goes on.

.. code-block:: text

   warning: tests/cases/liberty/power_pins_held.lib: cell(pad_wrapped)/bus(DM): related_power_pin names vccd, which is no pg_pin of cell pad_wrapped; the source holds it, and out.lib keeps it as read

``write_library`` appends the warnings to the list given as its ``warnings`` argument. A call without one refuses such a name, saying that the source holds it and that the call takes no warnings, so that no caller drops a warning. The build's steps pass no list, so that a wrong name in the kit would still stop them. Every Liberty file of the kit passes the check. Three files of the other kits on this machine hold such names, and OpenSTA 3.1.0 reads each without a warning. In sky130A's ``sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib`` bus DM names the power pins vccd and vssd, while the cell's pg_pins are VCCD and VSSD. In the two ``sky130_dummy_io.lib`` files of the OpenROAD flow's platforms sky130hd and sky130io, 27 related_power_pin attributes name VDDC, which no pg_pin has.

The sweep of the other kits above reads and writes each of the three with these warnings.

The comments that stand before ``library (`` in a source, such as the kit's Apache License 2.0 notice, are the library's notice. The reader keeps each of them exactly as written, and the writer prints them at the head of the file, each after the one before on a new line, with a blank line before the library group. The read-back comparison includes them, so a notice that does not print back to the same comments refuses the write. A difference of the notice has the path ``(notice)``, which no Liberty name can spell. Every operation keeps the notice of its source, so that every library that soleak writes from the kit's structure holds the kit's notice, the skeleton, the cell libraries and their merge among them. A merge keeps the notice of its first input and adds that of each later input, in input order, unless the notices before it already hold it, and declares what it adds. Given a source, the writer refuses an output that does not hold the notice of each source as a row of its comments in their order, whatever the edits declare. Comments inside the library group are not kept.

.. list-table::
   :header-rows: 1

   * - test
     - what it shows
   * - ``tests/test_liberty_kit.py``
     - Every Liberty file of the kit (6 sg13g2_stdcell, 7 sg13g2_io and 84 sg13g2_sram) reads, and written and read again gives the same tree. The written text equals the input apart from whitespace and comments, and for sg13g2_io and sg13g2_sram apart from the semicolons put back, and it begins with the input's notice, which holds the Apache License. The reader and the LALR parser give the same tree for the six corners, the seven sg13g2_io files and three sg13g2_sram files. Every distinct expression of those attributes in the sg13g2_stdcell, sg13g2_io and typical sg13g2_sram files prints and reads back to the same tree and evaluates the same on every assignment.
   * - ``tests/test_liberty_mutants.py``
     - 240 mutants of the shipped corners, 40 a corner from a fixed seed, each with one change (a character deleted, inserted, replaced or swapped, a line deleted or repeated, or the text cut), half of them on a syntax character. Each is read whole or refused with a place inside the text; one that reads prints back to the mutant apart from layout, semicolons and the separators of a number list that the reader joins by commas. 150 mutants each of ``tests/cases/liberty/small.lib`` and the kit's sg13g2_io_dummy are read to the same tree by both readers, or refused by both at the same place with the same reason. The lists of expected tokens may differ, since the grammar's parser starts where the reader stopped.
   * - ``tests/test_liberty_parse.py``
     - The refusals of the table above, on files in ``tests/cases/liberty/`` and on short texts, and a folder and a pipe given as input, each named as such. In 20 braces deleted at random from each of the typical corner, sg13g2_io_dummy and the first sg13g2_sram file, the brace lies between the two lines that the message names, or inside the group that it names (``tests/test_liberty_mutants.py``).
   * - ``tests/test_liberty_conformance.py``
     - Each refusal of the check above on ``tests/cases/liberty/conforming.lib``, or on ``bus.lib`` for buses, with one change, just past each limit: a row one too many and one too few, a value in a row one too many and one too few, an index equal to the entry before it and one equal in single precision, a delay table without its transition table and the reverse, a timing group without tables, each axis that a model does not take, a combinational timing group to an input pin and to a bit of an input bus, a related pin that is an output, a repeated attribute whose last is wrong, a form feed, a lone carriage return and a backslash before a blank. Each case just inside is read and written back: the case itself, an index just rising, a scalar table of one value, related_bus_pins, a unit in capitals, values apart by blanks, a trailing comma and empty items, a delay table alone in a setup group, combinational_rise to an input and combinational to an inout pin, a related pin that is an inout, the axes that each model takes, a repeated attribute whose first is wrong, semicolons repeated, a form feed in a comment, a tab in an expression and line ends of a carriage return and a line feed. The first finding in the text is named, whether the checks find it first or last. OpenSTA warns on or stops at every refused case, reads every case that is read without a word, and writes the same tables from a list with blanks or a trailing comma as from soleak's written file (marked sta). 300 one-character or one-line mutants of the two-cell subset sg13g2_dfrbp_2 and sg13g2_dlhq_1 of the typical corner, from a fixed seed, are read by OpenSTA and by soleak, and every mutant that OpenSTA warns on or stops at is refused on read or on write (marked sta). Braces in a number list and the axes of a receiver capacitance table stand as listed misses.
   * - ``tests/test_liberty_names.py``
     - A name of each kind that OpenSTA warns on or stops at is refused on read at its attribute, and one of each kind that OpenSTA reads without a word is written as a subset with one warning and read back (the table above). OpenSTA's word on every case (marked sta).
   * - ``tests/test_liberty_references.py``
     - Each kind of reference to a name the cell lacks is found, state variables, bus bits, power pins and test_cell pins are known, a bit outside its bus is not, a write that removed a named pin is refused, and all six corners, one sg13g2_io and one sg13g2_sram file pass.
   * - ``tests/test_liberty_bytes.py``
     - A Latin-1 byte in the notice and in a quoted string is written back as the same byte, one in a comment inside the library is read, and both readers read the three. A byte that is not text outside comments and strings, a NUL in a comment, in a string or outside both, and a gzip-compressed copy of ``tests/cases/liberty/small.lib`` are refused at their line and column. An edit command prints a cell name of a Latin-1 byte on a standard output that refuses surrogates. The tests marked sta hold what OpenSTA does with each (the table above).
   * - ``tests/test_liberty_held_names.py``
     - On ``tests/cases/liberty/power_pins_held.lib``, whose cell names vccd beside its pg_pin VCCD and a related_ground_pin VSSC of no pg_pin, the subset is written with one warning each on standard error and read back, a merge names the input that holds the name, and a write without a list of warnings refuses. A pg_pin removed while still named, and a wrong name at another place, refuse. sky130A's sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib is read, written as a subset of all its cells with its two warnings and read back. The two sky130_dummy_io.lib files lie in the OpenROAD flow's platforms, outside ``$PDK_ROOT``, the only kit folder that CI is given, and only the sweep above reads them.
   * - ``tests/test_liberty_notice.py``
     - The kit's notice is read as written, printed at the head and read back. Every operation keeps it, a merge keeps each distinct notice once in input order, and a subset of the typical corner, a rename, a scale, the written header, the skeleton, a cell library of the write step and its merge, and the header alone that ``soleak merge --header`` writes hold it. The writer refuses an output that lacks a source's notice or splits it, an undeclared added comment, and a notice that does not print back. One test greps the committed samples ``lib/*.lib`` for it, and fails until the samples are rebuilt from a build that keeps the notice.
   * - ``tests/test_peer.py``
     - liberty-parser reads every file soleak writes and agrees on the counts, described below.

liberty-parser, version 0.0.29 in the test extra of ``pyproject.toml``, serves as a peer in the tests and the benchmark only. soleak itself never imports it. ``tests/test_peer.py`` has both parsers read every Liberty file that soleak writes. These are the committed samples in ``lib/``, the writer's cut of each of the six cells of the CI set from the kit's typ_1p20V_25C library, and the libraries under ``build/lib/`` where a build has left them. In each file both must find the same cells in the same order, and in each cell the same numbers of pin, bus, bundle, pg_pin and timing groups at any depth. A sample that ``lib/README.md`` lists and that is missing fails, as does a file that either parser cannot read. A missing ``build/`` folder leaves only its files unchecked in the unit tests. ``make test`` reads them after the build with ``make peer``, which sets ``SOLEAK_PEER_BUILD`` so that a build without libraries fails. A separate test compares the same counts on each of the kit's six shipped sg13g2_stdcell corners. A written file that liberty-parser cannot read while OpenSTA's ``read_liberty`` reads it would stand as a listed miss with its reason. None of the committed samples and cuts needs one.

``benchmarks/parse_speed.py`` times the two parsers on the same text in one process. It reads the file once, then parses the text with soleak's ``parse_text`` and liberty-parser's ``parse_liberty`` in turn, each parse after a garbage collection. It prints every time, the median of each parser, and the ratio of soleak's median to liberty-parser's beside the goal of at most 0.5, with the commit and both versions. The ratio is a figure, not a gate. The exit status is 0 whatever the ratio, and 1 when the file cannot be read or either parser fails on it. ``make benchmark`` runs it on the kit's typical corner with 5 parses of each, and ``.venv/bin/python benchmarks/parse_speed.py --repeat N FILE`` on another file. On commit 1c2cae1, ``taskset -c 5 .venv/bin/python benchmarks/parse_speed.py --repeat 7`` gave medians of 0.197 s for soleak and 1.281 s for liberty-parser, a ratio of 0.15. On commit cf1fc97, before the reader took statements without semicolons, the same command gave 0.221 s against 1.565 s, 0.14. The same command with soleak of commit 18bdca9 on the Python path, whose reader ran the LALR parser over the whole text, gave 1.639 s against 2.480 s, a ratio of 0.66. During the runs on commit cf1fc97 other cores of the machine ran a CI build, and the times of one parser varied by up to a factor of 1.6 within a run. On commit 6c07eca, with the check of ``conformance.py`` in the reader and other work on the machine, the same command gave 0.392 s against 1.918 s, a ratio of 0.20. On commit 4f5fac8, with the checks of design review U24 to U30, it gave 0.295 s against 1.198 s, a ratio of 0.25. The check keeps the numbers of each distinct index text and the names of each distinct expression for the rest of the process, which speeds the later parses of a run. The ratio compares the two parsers within the same run.

Kit findings
------------

The skeleton step reads the kit's Liberty of the six shipped corners and writes what it finds to ``build/reports/kit_findings.txt``. Its one finding so far is the leakage convention, the rule by which the kit's cell_leakage_power follows from the cell's leakage_power values. For every cell with two or more leakage_power groups, cell_leakage_power is compared with the mean and with the maximum of the values, within 1e-5 relative. The kit prints six significant digits, so a printed mean may differ from the printed cell_leakage_power by up to 5e-6 relative. A corner's convention is the one that every compared cell follows, and where both fit every cell the report says so. A cell with cell_leakage_power and fewer than two leakage_power groups takes no part and is listed as a finding, as is a cell with leakage_power groups and no cell_leakage_power.

The build follows the convention of the anchor corner. Where none fits every compared cell of the anchor, or no cell can be compared, the skeleton step stops and names the first cell that fits neither, with its cell_leakage_power, mean and maximum and the tolerance. A shipped corner other than the anchor that follows no convention stands in the report with the same message. A kit library that cannot be read, or a leakage value that is not a number, stops the step with its file, line and column, and no report is left.

.. list-table::
   :header-rows: 1

   * - corner
     - convention
     - cells compared
     - farthest from the mean
     - findings
   * - typ_1p20V_25C
     - mean
     - 76
     - sg13g2_buf_1, -4.53e-6 (110.317 against 110.3175)
     - 8
   * - typ_1p50V_25C
     - mean
     - 76
     - sg13g2_slgcp_1, +4.17e-6
     - 8
   * - fast_1p32V_m40C
     - mean
     - 76
     - sg13g2_dlhr_1, +4.36e-6
     - 8
   * - fast_1p65V_m40C
     - mean
     - 76
     - sg13g2_nor2b_1, +4.05e-6
     - 8
   * - slow_1p08V_125C
     - mean
     - 76
     - sg13g2_and4_2, -3.55e-6
     - 8
   * - slow_1p35V_125C
     - mean
     - 76
     - sg13g2_einvn_2, -4.35e-6
     - 8

The eight findings are the same cells at every corner, sg13g2_decap_4, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8, sg13g2_tiehi and sg13g2_tielo, each with a cell_leakage_power and no leakage_power group. No cell has leakage_power groups without a cell_leakage_power. These figures come from ``soleak skeleton sg13g2_dfrbp_2`` on commit of this change, and tests/test_leakage_convention.py holds them for every corner. The step took 10.8 s there, about 9 s of it reading the five other corners. No leakage is written yet, so nothing else reads the convention.

Characterisation at the anchor
------------------------------

Every timing group of the cell whose timing_type is combinational (or absent), rising_edge, falling_edge, clear or preset gets own tables for each of cell_rise, cell_fall, rise_transition and fall_transition that the kit's group holds. Delay runs from the input crossing input_threshold_pct to the output crossing output_threshold_pct. Transition runs between slew_lower_threshold_pct and slew_upper_threshold_pct and is divided by slew_derate_from_library. The input is a straight ramp whose threshold-to-threshold time is the index value times slew_derate_from_library. All thresholds and units are read from the kit's header.

Every cell deck runs with trtol=0.1 and a time step of at most 100 ps. Run again with a 5 ps step, two anchor decks of sg13g2_dfrbp_2 at typ_1p20V_25C (the rows CLK.0.row0 and RESET_B.1.row6 of ``soleak anchor sg13g2_dfrbp_2`` on commit ea0c327, 104 measures each) moved no measure by more than 1.19 ps, the delay of Q_N from RESET_B at 0.3294 ns and 1 fF. The largest transition change was 1.12 ps, the fall of Q_N from CLK at 0.0186 ns and 1 fF. Both lie under the 2 ps floor of the accuracy bound and just over the 1 ps floor of the refinement limit. The decks keep ngspice's default chgtol of 1e-14 C, which is more than the charge of an output at 1 fF. Run again with chgtol 1e-18 C and a 1 ps step, the fastest CLK row of sg13g2_dfrbp_2 at typ_1p20V_25C moved the fall transition of Q_N at 1 fF from 31.34 to 32.69 ps, 1.35 ps or 4.3%, and Q's at 1 fF by 0.44 ps, while no delay moved by more than 0.19 ps (``tests/cases/probes/timing_numerics.sh`` on commit ce96933). The fixed sample's direct runs share these options, so this bias does not show there. It stands on ``signoff/pending`` as a weakness, since the tighter options take about twice as long.

States and sequences
  A state is an assignment of the input pins and the stored variables of the cell's ff or latch group. The planner reads the group (clocked_on, next_state, enable, data_in, clear, preset, clear_preset_var) and searches, one input change a step, for the shortest sequence that reaches the wanted state from whatever stored value power-up leaves. Each step lasts a settle time of six solver t50 of the slowest output device at its largest load, counted from the end of its input ramp. Before and after each measured edge every output must lie within 2% of the rail that the function gives, or the run fails. No state is set by ``.ic``.

Timing groups and side states
  For each edge of a timing group the planner lists every state from which one change of the related pin moves the output that way. For clear and preset groups the timing type names the output's change: the preset group of Q_N comes from the ff's clear. Where a group allows several such states, one screening transient holds one instance for every state at each of the four corners of the grid. Every state that is slowest at one or more of the four corners is characterised over the grid, and each point of the table takes the slowest of them. On sg13g2_dfrbp_2 the clear of Q is slowest with CLK low at the fastest slew and with CLK high at the slowest slew, so both are characterised (design review R10).

Loads and stimuli
  Every output of an instance carries the table's load. The timing groups that share a related pin and a grid are measured together: each instance visits every slowest state of every such group in turn, and at each edge the delay and transition of every output that the edge moves are measured. On sg13g2_dfrbp_2 one stimulus serves the rising_edge groups of Q and Q_N, and another the clear group of Q and the preset group of Q_N (design review R11).

Grid and refinement
  The grid starts from the kit's index_1 and index_2 for the group. One deck a slew holds one instance a load and gives a whole row. The rows cover the grid and the midpoint of every interval in both axes, which gives every midpoint and every centre. Where bilinear interpolation of the grid misses a simulated midpoint by more than 2.5% or 1 ps, that midpoint is added to its axis, up to two added points an axis. A line is chosen first by its misses on the other axis's grid lines, which only it can mend, and a line whose only misses are centres is not added. When a point is added, the midpoints of the two intervals it makes are simulated too, at every simulated point of the other axis, so that every interval of the written grid has its midpoint checked (design review R13). A table is left out with its cell where a midpoint of the kit's grid still misses the refinement limit, or where any other simulated point misses the accuracy bound of 5% or 2 ps.

Pin capacitance
  The capacitance of an input pin is the charge drawn from its source over the swing, for a rising and a falling ramp at the middle slew of the kit's grid. The held states are those in which the pin's rise and fall change no stored value and no output. rise_capacitance and fall_capacitance are the largest over the held states, rise_capacitance_range and fall_capacitance_range run from the least to the largest, and capacitance is the larger of the two edges. They replace the kit's figures as declared edits. Capacitance is measured at every corner and written to that corner's library.

  The own check measures one input a cell again by a second method of its own, the input with the most held states and the first in Liberty order on a tie, which is D on sg13g2_dfrbp_2. Its deck, ``pin_charge.sp``, includes the kit's SPICE file and holds one instance a held state, reached by the planner's sequence. The pin rises and falls over 4 ns, and ngspice writes the pin, its source current and the outputs to a file. The current is integrated over a window from 1 ns before each ramp to 4 ns after it and divided by the pin's swing across the window. Every output must lie within 2% of its rail at both ends of each window, or the check fails. Both methods set chgtol to 1e-18 C, since ngspice's default of 1e-14 C exceeds a pin's whole charge and leaves it out of the step control. Both also cycle the pin once, unmeasured, before the measured rise and fall: in D's held states with RESET_B low a node of the input stage floats, and the first rise after power-up draws less charge than later ones (design review G3). At D of sg13g2_dfrbp_2 the second method's figures change by less than 0.05% over ramps of the grid's slews from 0.3294 to 2.5074 ns at both corners (``tests/cases/probes/capacitance_ramps.py`` at commit c5453f2). The written figures at D lie within 0.07% of the second method at typ_1p20V_25C and 0.14% at sensor_standby, both on the least values of the ranges (the fixed samples of ``make`` on commit ce96933).

Switching resistance and the solver
-----------------------------------

For each output pin and edge the output device is the transistor between the pin and the rail: the pull-down for falling tables, the pull-up for rising tables. It must be the only device of its polarity that touches the pin, and an internal node must drive its gate, since the ratio comes from a gate step and a slow input ramp on that gate would give another slope (design review D1 and D2). A cell that breaks either rule, as every nand, nor and inverter of the kit does, stops the devices step with a message that names the pin and the devices. Every cell of the CI set drives each output from an internal node through one device a rail. ``soleak devices CORNER CELL`` sweeps its instance line from the project's copy of the cell in three ngspice runs at the corner. The first sweeps Ids over Vds from 0 to Vdd in 5 mV steps at Vgs = Vdd. The second ramps Vds up and down at 10 V/ns with the gate on, and the difference of the two currents gives the drain capacitance. The third holds |Vds| at Vdd and ramps the gate drive from off to on and back at the same rate, and the difference gives the charge that the gate's turn-on couples into the drain through the gate-drain capacitance. A pmos is swept with its source and bulk at VDD and its table holds magnitudes, so both polarities share one form. The table is written to ``build/devices/CORNER/CELL.PIN.EDGE.iv``.

R_switch is the voltage-weighted mean of |Vds|/|Ids| over the output's switching range, Vdd to Vdd/2 falling and 0 to Vdd/2 rising, by the trapezoidal rule on the sweep. For a rising output the pull-up's |Vds| is Vdd minus the output, so both ranges cover |Vds| from Vdd/2 to Vdd (design review R8). A mirrored curve therefore gives equal rising and falling R_switch, and the tests put the range ends just inside and just past Vdd/2.

The solver integrates C(V) dV/dt = -I(V) from the starting rail to the output threshold, with C the load plus the drain capacitance, in closed form on each interval of the table. Before that it removes the gate step's charge at the current of |Vds| = Vdd, where the output lies at or beyond its starting rail. This time does not depend on the load and cancels from a transition. Without it the solver fell 2.1 ps short at 1 fF on sg13g2_dfrbp_2 at typ_1p20V_25C (design review R12). The solver reports t50 and, beside it, R_switch C ln 2 with C the load plus the mean drain capacitance over the range.

The solver is checked against an ngspice transient of the same instance line, taken from the kit's SPICE file, driving the same load, with the gate stepped on in 1 ps. t50 runs from the gate's midpoint to the output threshold. The bound is 5% or 2 ps, whichever is larger, for t50 and for the time between the slew thresholds. Each measure must be a positive time, so a transition measured between its thresholds in the wrong order, which ngspice gives as a negative time, stops the check, as does a batch that returns fewer results than it ran decks. ``tests/test_solver_check.py`` runs ``check_tables`` and ``check_figures`` against a stand-in for ngspice whose output is an exponential of 1.3 times the solver's R C, 3 ps after the gate step, for both edges and with slew thresholds of 10% and 70%, so that each figure of a record must come from its own source. The checks run at these points.

.. list-table::
   :header-rows: 1

   * - loads
     - corners and devices
     - run by
   * - the smallest, middle and largest load of every table of the pin
     - every corner of the build, every output device and both edges
     - ``soleak devices CORNER CELL``
   * - exactly the load of every ratio written
     - the anchor and the target, the ratio's device
     - ``soleak rescale CORNER CELL``
   * - 1, 10 and 100 fF (t50 only)
     - every corner, the four flavours at 1 um
     - ``soleak devices CORNER``

``soleak check`` fails on any miss, and on a missing check: every output device and edge of every cell and corner it is given needs a check at the smallest, middle and largest load of its tables. At each ratio's load it also holds the solver's ratio, target over anchor, to the ratio of the two ngspice transients within 5%, for t50 and for transition, since two opposite misses within the bound could move the ratio by twice as much (design review D7). A miss at a ratio's load leaves the cell out at that target, as a miss of the fixed sample does. R_switch C ln 2 must lie within 10% of the ngspice t50 at each table's middle load and, for the flavours, at 100 fF. A rising range read on the wrong side of Vdd/2 gives about half the resistance, and that fails this check.

Device flavours and the device report
  ``soleak devices CORNER`` measures the four flavours sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos, each as one instance line at W = 1 um and the flavour's minimum length, with ng=1, m=1 and no as, ad, ps or pd, so that the model computes them. The lv flavours load cornerMOSlv.lib and the hv flavours cornerMOShv.lib, both at mos_PROCESS of the corner (design review R4). The minimum length and the width range come from the comment block "Valid range for model:" of that library and from nowhere else. An entry reads ``L = (a - b)um`` or ``W = (a - b)um``, followed by nmos or pmos where it holds for one polarity only. The reader refuses a library without the block or with two, an entry of another form, a range whose first size is not smaller than its second, two entries of one size for one polarity, and a flavour that the block gives no length for, naming the file and line. A width outside the range refuses the device. The kit gives these ranges.

  .. list-table::
     :header-rows: 1

     * - flavour
       - corner library
       - minimum length
       - width range
     * - sg13_lv_nmos, sg13_lv_pmos
       - cornerMOSlv.lib
       - 0.13 um
       - 0.15 to 10 um
     * - sg13_hv_nmos
       - cornerMOShv.lib
       - 0.45 um
       - 0.30 to 10 um
     * - sg13_hv_pmos
       - cornerMOShv.lib
       - 0.40 um
       - 0.30 to 10 um

  Each flavour is swept as an output device is, at the corner's supply, as the pull-down of a falling output for nmos and the pull-up of a rising one for pmos. On one curve the two ranges give the same R_switch, so each flavour gives that of the edge it drives (design review D9). The hv flavours, rated for 3.3 V, thus show their figures on the core supply near their threshold, and not at their rating (design review D4). The deck ``gate_cap.sp`` holds it with drain, source and bulk at its rail and ramps |Vgs| up and down at 10 V/ns, and the difference of the gate currents gives C(|Vgs|), which must be positive at every point of the grid. The command prints a line as it starts each flavour, then writes the flavours' figures to ``build/devices/CORNER/flavours.json`` and, from them and the cells' records, the report ``build/reports/devices.CORNER.txt``. A cell record without solver checks stops the command before it measures a flavour. The report gives the figures of the following table, the playback, and the solver checks of the flavours and of every cell whose devices step has run at the corner. ``doc/reports/`` holds the reports of all four corners, those of the validation corners from ``make`` on commit 4b76423.

  .. list-table::
     :header-rows: 1

     * - figure
       - unit
       - definition
     * - R_switch
       - ohm
       - at 1 um, over the range of the edge that the flavour drives
     * - R
       - kohm um
       - R_switch times the width, the unit resistance of the MOS Transistor Theory slides (RC Values)
     * - Cg
       - fF/um
       - the gate charge from |Vgs| = 0 to Vdd over Vdd, a um of width
     * - Cd
       - fF/um
       - the mean drain capacitance over the switching range, a um of width
     * - Qg
       - fC/um
       - the charge that the gate step couples into the drain, a um of width

  The R and C model is what neither OpenSTA nor Yosys reads, so ngspice plays it back against the transistor. In the deck ``playback.sp`` a driver of the flavour at 2 um, its gate stepped on in 1 ps, drives 16 gates of its own flavour at 2 um, one instance with m=16 whose drain, source and bulk lie at the flavour's rail. Its t50 is compared with (R / W) (16 Cg W + Cd W) ln 2. The bound is 25% either way. It catches a factor of 2 in R or in Cg, or the resistance of the other polarity, and it is no accuracy gate of a written library. It cannot see an error in Cd or Qg, which the tests hold to second methods of their own (design review D5). The model runs faster than the transistor at every flavour and corner, most for sg13_hv_pmos (the reports in ``doc/reports/``), since Cg is averaged over the whole swing while the loads' gates stay in inversion until the output crosses Vdd/2.

  Two second methods stand in the tests. ``tests/test_flavours_ngspice.py`` integrates the small-signal gate capacitance of an AC analysis at 25 values of |Vgs| and holds the effective Cg to it within 2%. ``tests/test_devices_ngspice.py`` integrates the small-signal gate-drain coupling over the gate drive in the same way and holds the gate-step charge of XN16 and XP16 of sg13g2_dfrbp_2 to it within 2%.

``soleak/devices/rswitch.py`` also holds the closed forms of Design and Analysis of VLSI Subsystems, Lecture 23: Switching Resistance (IIIT Bangalore), slide times 05:41 to 15:06, as long_channel_rswitch and short_channel_rswitch at Vgs = Vdd, velocity_saturation_voltage, step_delay (R C ln 2) and width_scaled_resistance. short_channel_rswitch refuses a Vdsat above Vdd/2, below which the lecture gives no current. ``tests/test_rswitch.py`` recomputes the lecture's figures in the table below and holds each closed form to the tabulated path within 1e-4 relative. The lecture cuts its long-channel figures to the printed digits and multiplies rounded resistances by 0.693, so the tests give the unrounded figures beside the printed ones (``.venv/bin/pytest -q tests/test_rswitch.py`` on commit d7deaa9).

.. list-table::
   :header-rows: 1

   * - case (slide time)
     - printed
     - unrounded
   * - long channel, Vdd 1 V, Vt 0.3 V (07:56)
     - 3.0868/beta
     - 3.08689/beta
   * - long channel at beta 5.26e-3 A/V^2 (07:56)
     - 0.586 kohm
     - 586.86 ohm
   * - its R C ln 2 at 20 fF (07:56)
     - 8.12 ps
     - 8.136 ps
   * - short channel, Vdsat rounded to 0.41 V (10:44 to 13:01)
     - 786.4 ohm
     - 786.41 ohm
   * - its R C ln 2 at 20 fF (13:01)
     - 10.89 ps
     - 10.90 ps
   * - short channel, exact Vdsat 0.418 V
     - not printed
     - 809.8 ohm and 11.23 ps
   * - short channel at 100 nm width (15:06)
     - 7.864 kohm
     - 7.864 kohm
   * - long channel at 100 nm width (15:06)
     - 5.86 kohm
     - 5868.6 ohm

Scaling to a target corner
--------------------------

The ratio of a delay table is t50 at the target over t50 at the anchor of the table's output device at the table's middle load. The ratio of a transition table is the solver's time between the slew thresholds at the target over that at the anchor, since the output device's transition and its t50 scale differently (design review H7). At the target, a screening transient picks the slowest states as at the anchor, and one transient a timing group measures the two lightest-load columns for every slew of the anchor's grid and every edge. Each heavier column is

    target[i][j] = target[i][1] + ratio * (anchor[i][j] - anchor[i][1])

with column 1 the second lightest. The single-ratio table, the anchor table times the ratio, is computed too and reported beside the written one.

Validation at shipped corners
-----------------------------

The kit ships Liberty at typ_1p50V_25C and slow_1p08V_125C, so these two corners are validation corners, of role validation in their corner files. typ_1p50V_25C is tt at 1.50 V and 25 C, a change of supply alone, and slow_1p08V_125C is ss at 1.08 V and 125 C, a change of process, temperature and supply. Both are scaled from the anchor as a target is, and their written and single-ratio tables are then held to the kit's own tables of the corner as well as to the direct runs of the fixed sample. The kit's values serve only as a reference and enter no written library. The kit's Liberty of a corner is the one whose conditions the corner has (``Corner.shipped``), and each file is parsed once in a process, since each is about 1.7 MB.

``kit_errors`` and ``direct_errors`` in ``soleak/verdicts.py`` give one row a compared point. Against the kit, the points are every point of the kit's grid of every arc and kind of the cell. Where such a point is no point of the written grid, the written and the single-ratio values are the bilinear interpolation of their tables, and the row's ``written_from`` says bilinear in place of grid. The kit's grids at both validation corners are the anchor's, so every point lies on the written grid today. Against the direct runs, the points are the seven points of every table of the fixed sample, with its written, single-ratio and direct values. Where the kit ships the corner, each of these rows also holds the kit's table, interpolated bilinearly on the kit's own grid, against the direct run. That figure is a finding about the kit and judges nothing of soleak.

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - arc
     - the timing group as pin, related pin and timing type, as in ``Q/CLK/rising_edge``, with its when condition where it has one
   * - arc class
     - edge for rising_edge and falling_edge, clear_preset for clear and preset, latch for combinational, and gate for every timing group of a clock gate, a cell with clock_gating_integrated_cell, whatever its timing type
   * - kind class
     - delay for cell_rise and cell_fall, transition for rise_transition and fall_transition
   * - column
     - measured where the load lies within the two lightest loads of the written grid (``LIGHT_COLUMNS``), whose columns are measured at the target, so that the value comes from measured columns alone, as at the fixed sample's first midpoint. Any heavier load is scaled.
   * - errors
     - the written and the single-ratio value less the reference, in percent of the reference, the kit's value or the direct one

The comparison fails with a message that names the arc, kind or point on a kit arc or kind that the scale step's record lacks, a record arc or kind that the kit lacks, a kit value of 0 or a direct value of 0, a figure that is not a number, a record table that does not fit its grid, and a kit point outside the written grid. The records hold their tables in the units of the cell's skeleton, so a kit library whose time_unit or capacitive_load_unit differs from the skeleton's fails too (design review K3). A corner whose conditions the kit does not ship has no kit tables, and comparing it with them fails.

The single-ratio gate
  ``kit_median`` takes the median of the absolute single-ratio errors against the kit's tables over every row of every cell at the corner. The mean of the two middle values is the median of an even count. The limit is the specification's 25% (``KIT_MEDIAN_PCT``), and a median of at most 25% passes. The median of the written tables stands beside it without a verdict, since sign-off's reference check judges the written library. ``soleak check`` gives one line a corner of role validation that it is given, such as ``PASS  single-ratio tables against the kit's at typ_1p50V_25C: median 2.04% (limit 25%) over 588 points``, followed by the written tables' median. A corner of another role gives no line. The gate fails CI when missed, and so does a comparison that cannot be made, such as a validation corner whose conditions the kit does not ship. It leaves no cell out, since it judges the tables that are not written. It is the own gate median, and any row of ``signoff/pending`` that names median fails ``soleak check`` and ``.ci/run`` (design review K1).

The kit comparison report
  ``soleak report CORNER CELL...`` writes the scale report and then ``build/reports/kit_comparison.CORNER.txt`` and ``.json`` with ``soleak/reports/kit_comparison.py``. For each cell they give the comparison against the kit's tables at a validation corner, the comparison against the direct runs at every corner, and the kit's tables against the direct runs where the kit ships the corner. At the anchor, which is characterised and not scaled, the command writes no scale report, and the comparison gives the written tables alone, since they take no ratio, each point of a measured column. Each comparison gives, for every pair of arc class and kind class that holds a row and for all rows together, the count, the median of the absolute error and the worst error, signed, with its place, of the written and of the single-ratio tables. It gives them over all columns, and over the measured and the scaled columns apart. At a validation corner the gate's line heads the text, and the scale report ends with a table of the validation result, the median and the worst of the written and of the single-ratio tables against the kit and against the direct runs, with the same line. The text names the command and the commit that made it.

Histograms
  The same command writes ``build/reports/histograms.CORNER.REFERENCE.png``, where REFERENCE is kit at a validation corner and direct at every corner. Each file holds two panels side by side, the written and the single-ratio tables, or at the anchor the written tables alone, of the signed error in percent over every cell of the report. The bins are one percent wide from -10% to +10%, with one bin beyond each end, drawn in red. A value on a bin's edge counts in the bin above it, so +10% counts beyond the upper end, as ``histogram`` in ``soleak/verdicts.py`` counts. The figure is 8 by 3.4 inches at 80 dpi, 640 by 272 pixels, drawn by matplotlib's Agg renderer without pyplot, and its title names the command and the commit. Its metadata holds no Software entry, and matplotlib 3.11.2 writes no time or version into a PNG, so a rebuild on the same commit gives the same bytes. ``soleak report typ_1p50V_25C sg13g2_dfrbp_2`` run twice on commit f86c84e wrote the same bytes, compared with cmp, and each file of that commit is about 20 kB. ``tests/test_kit_comparison.py`` holds both.

.. list-table::
   :header-rows: 1

   * - corner
     - reference, points
     - written median
     - written worst
     - single-ratio median
     - single-ratio worst
   * - typ_1p50V_25C
     - kit, 588
     - 2.88%
     - +33.64%, Q_N preset rise_transition at 0.0186 ns and 0.001 pF
     - 2.04%
     - +46.63%, Q_N preset rise_transition at 0.0966 ns and 0.001 pF
   * - typ_1p50V_25C
     - direct, 84
     - 0.16%
     - +2.84%, Q_N from CLK fall_transition at 0.0186 ns and 0.001 pF
     - 1.77%
     - +26.29%, Q_N from CLK cell_rise at 2.5074 ns and 0.001 pF
   * - slow_1p08V_125C
     - kit, 588
     - 2.64%
     - +43.99%, Q_N preset rise_transition at 0.0186 ns and 0.001 pF
     - 1.77%
     - +37.09%, Q_N preset rise_transition at 0.0966 ns and 0.001 pF
   * - slow_1p08V_125C
     - direct, 84
     - 0.17%
     - -2.55%, Q_N preset rise_transition at 2.5074 ns and 0.006725 pF
     - 3.29%
     - +20.61%, Q_N from CLK fall_transition at 2.5074 ns and 0.001 pF
   * - sensor_standby
     - direct, 84
     - 0.20%
     - +3.15%, Q from CLK fall_transition at 2.5074 ns and 0.001 pF
     - 2.89%
     - +23.78%, Q_N from CLK fall_transition at 2.5074 ns and 0.001 pF

These figures of sg13g2_dfrbp_2 come from ``soleak report CORNER sg13g2_dfrbp_2`` for each corner on commit 067b03e, over the records that ``make`` built on commit dc1f664. At the anchor the written tables lie within a median of 0.08% of the direct runs, and within +3.17% at worst, and the kit's tables within a median of 2.67%, and -26.92% at worst, on the same rise transition of Q_N as at the validation corners. ``doc/reports/`` holds the reports and histograms of that run. Both validation corners pass the single-ratio gate, with medians of 2.04% and 1.77%. The largest errors against the kit lie at the lightest load, where the kit's own tables lie farthest from the direct runs. The kit's tables against the direct runs give a median of 2.52% at typ_1p50V_25C and 2.21% at slow_1p08V_125C, and of 5.71% and 6.95% at the measured columns. Their worst is the rise transition of Q_N from RESET_B's preset at the fastest slew and lightest load, where the kit's value lies 24.55% and 30.03% below the direct run. The written tables lie within 2.84% and 2.55% of the direct runs at every sample point of the two corners, so the comparison with the kit measures the kit's distance from soleak's runs as much as the scaling. Whether the kit or soleak's runs are off at the lightest load was not examined.

Checks and gates
----------------

The own checks simulate the kit's SPICE file directly, never the project's copies, so that a fault in the netlist step shows as a miss (design review R9). Each check reads a fixed sample of points, never a random draw. Every accuracy gate fails CI when missed and never stands on ``signoff/pending``. A cell whose model misses a gate is left out of the written library and stands on ``signoff/pending`` by name with its measured error.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - where it is judged
   * - every written delay and transition table at the fixed sample, against direct runs of every side state (slowest taken), at every corner
     - 5% or 2 ps, whichever is larger
     - ``soleak check`` (the scale report at targets)
   * - the solver's t50 and transition against an ngspice transient of the kit's instance line at the device, load and corner of every written ratio, anchor and target
     - 5% or 2 ps
     - ``soleak rescale``, ``soleak check``
   * - the same at the smallest, middle and largest load of every table, every output device and edge, every corner
     - 5% or 2 ps
     - ``soleak devices CORNER CELL``, ``soleak check``
   * - the solver's ratio of t50 and of transition at each ratio's load, against the ratio of the two ngspice transients
     - 5%
     - ``soleak check``
   * - R_switch C ln 2 against the ngspice t50 at each table's middle load
     - 10%
     - ``soleak devices CORNER CELL``, ``soleak check``
   * - the flavours' solver t50 at 1, 10 and 100 fF, and the playback of their R and C model, at every corner
     - 5% or 2 ps, and 25%
     - ``soleak devices CORNER``, ``soleak check``
   * - capacitance, rise and fall capacitance and both ends of both ranges of one input a cell at every corner, against the second method on the kit's SPICE file
     - 5% each
     - ``soleak check``
   * - each written cell library
     - under 50 KB
     - ``soleak write``, ``soleak check``
   * - the single-ratio tables against the kit's tables at every point of the kit's grid, over every cell at each validation corner
     - a median of the absolute error of at most 25%
     - ``soleak check``, the scale report and the kit comparison
   * - transients and instance-microseconds (instances times simulated time) of each kind of work at each corner
     - ``budget.toml``
     - ``soleak check``
   * - delays, transitions, capacitance against fresh ngspice runs
     - 5% or 2 ps
     - ``signoff run``, check arcs
   * - OpenSTA and Yosys read every written library
     - no error or warning
     - ``signoff run``, check liberty

``make signoff`` runs ``signoff run`` on both configurations. Each run prints as it goes and is kept in ``build/signoff.NAME.out``, and make fails unless sign-off exits with status 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN.

The fixed sample of a table is its four grid corners, its centre and the two slowest-slew midpoints (the middle of the first and of the last load interval at the slowest slew). Every class of timing group is held to 5% or 2 ps at every corner, the scaled ones included; no bound is widened where a model misses.

``soleak check`` judges the fixed sample, the anchor's refinement and the solver, capacitance and playback records from their measured figures, never from the verdict or the list of misses that the judged step wrote beside them. ``soleak write`` leaves a cell out on the verdicts of the fixed sample, the refinement, the solver at each ratio's load and the capacitance, computed by the same functions, and the scale report says whether a cell is written from the same verdict, ``write_verdict`` in ``soleak/verdicts.py``. The 2 ps of a bound is taken in the time unit of the cell's skeleton.

.. list-table::
   :header-rows: 1

   * - record
     - figures judged
     - verdict, in ``soleak/``
   * - a row of the fixed sample
     - the written and the direct value
     - the error is the written value less the direct one, the bound 5% of the direct value or 2 ps, whichever is larger, and a share of the bound over 1 is a miss, ``verdicts.py``, ``judged_rows``
   * - the refinement of an arc at the anchor
     - the simulated value of every simulated point and the written grid
     - bilinear interpolation of the grid at each simulated point off it, against 2.5% of the simulated value or 1 ps at a midpoint of the kit's grid and 5% or 2 ps at any other point, ``verdicts.py``, ``judged_refinement``
   * - a solver check
     - the solver's and ngspice's t50 or transition
     - the error is the solver's figure less ngspice's, the bound 5% of ngspice's figure or 2 ps, whichever is larger, ``devices/solver.py``, ``judged``
   * - the solver's ratio at a ratio's load
     - the solver's and ngspice's t50 or transition at the anchor and at the target
     - the solver's ratio, target over anchor, over ngspice's ratio less 1, against 5%, ``verdicts.py``, ``solver_verdicts``
   * - the capacitance of the fixed sample
     - the written and the second method's value of each of the seven compared figures
     - each error as a percentage of the second method's value, against 5%, ``verdicts.py``, ``judged_capacitance``
   * - the playback of a flavour
     - the model's and ngspice's t50
     - the model's t50 less ngspice's over ngspice's, against 25%, ``devices/flavours.py``, ``playback_error``

A record whose written error, bound or verdict differs from what its figures give contradicts itself and is trusted neither way. So does a fixed sample whose list of misses or worst row differs from its rows, and an arc of the anchor whose misses, or whose tables at the grid, differ from its simulated points. ``soleak check`` fails it with a line that names the fields, and ``soleak write`` and ``soleak report`` refuse it, and the write step writes neither the library nor ``CELL.omitted``. A missing or garbled figure, a sample without rows, an arc of the anchor without its simulated points, or a capacitance record that lacks one of the seven figures, stops all three. A ratio without its check at the anchor or the target fails the check and stops the write step.

A cell that is left out stands on ``signoff/pending`` under sign-off's key ``NAME:liberty:CELL/CORNER/present``, and its row must give the measured error that ``soleak check`` finds. A row for a cell that no longer misses fails the check.

``soleak check`` and ``.ci/run`` fail on any row of ``signoff/pending`` that stands for an accuracy gate of what a written library carries. Every sign-off row under arcs or reference is such a row, whatever its name, wildcard or variant (``*:arcs``, ``scaled-base:arcs``, ``anchor*:reference``). An own row that names median is such a row whatever the written libraries carry, since the single-ratio tables that the median gate judges stand in no library. Another own row is such a row when a field of its key names an own accuracy gate (sample, unseen, arcs, reference, solver, capacitance, leakage, pad_leakage or paths) and the written cell libraries under ``build/lib/`` carry what that gate judges, for the cells and corners that the key names, or for all where it names none. Timing gates judge the delay and transition tables, capacitance the pins' capacitance attributes, and leakage the leakage_power groups and cell_leakage_power. A pad_leakage row judges the same of a pad cell, a cell of any of the kit's sg13g2_io Liberty files, in any written library. A solver row judges the timing tables, since the solver is checked at every load of every table and at every corner. A paths row judges any design under ``designs/``. A row for a part that no written library carries, such as leakage while it is removed as a declared edit, may stand, and the check confirms by reading the libraries that none carries it.

A row of a part that is not built yet and judges no written library stands until the build writes the part. ``soleak report`` writes the error histograms of each corner as ``build/reports/histograms.CORNER.REFERENCE.png`` (``HISTOGRAMS`` in ``soleak/gates.py``), the anchor's with the written tables alone. ``soleak check`` fails a histograms row as stale once the build has written a histogram of a corner and reference that the row names, or of any where it names none (design review K2).

The write step starts from the skeleton and refuses any difference from it that no edit declares. The library is named soleak_sg13g2_stdcell_CORNER, and its default operating conditions, nom_voltage and nom_temperature take the corner's name, supply and temperature. The kit's default_cell_leakage_power and default_leakage_power_density are removed, so that no cell carries a leakage figure while leakage is not written, and the comment says that no constraint, internal power or leakage is written, so that STA checks no setup or hold on these cells. The written revision names soleak's version and the kit revision read from the skeleton, as in ``soleak 0.1.0 from sg13g2_stdcell 0.1.4``. The written date is the date of soleak's version, ``__date__`` beside ``__version__`` in ``soleak/__init__.py``, so that a rebuild of the same source writes the same header. The comment names the kit's date and revision, and a kit library without them stops the write. A table whose grid differs in size from its template's takes a template named for its size, such as ``TIMING_DELAY_7x9`` for 7 slews by 9 loads, with the kit template's variables and the grid of the first such table as its indices. Every table carries its own indices. ``soleak merge`` adds a template that only some cell libraries hold, and where the inputs give one template different indices it keeps the first input's only if every table that uses it carries its own.

The build counts its transients and instance-microseconds, reused folders included, and ``soleak check`` compares the sums of each category of work at each corner with ``budget.toml``: the anchor step, the scaled work (the rescale step, and the fixed sample at a target or validation corner) and the checks (devices, flavours, solver, capacitance, and the fixed sample at the anchor). A limit holds at every corner alone, so that a new corner brings its own budget and no corner's work can grow into another's. Each limit is the largest count of its category at any corner of the built cells in the cost account below, plus 10% rounded up, so that any growth of the work fails. A cell added to the build raises the limits by its own account. The limits stay counts, since core-seconds vary from machine to machine, and the account gives what each count costs in core-seconds. There is no reduced CI set: a cell that CI cannot build and sign off within 60 minutes is left out of the release and stands on ``signoff/pending`` by name.

Cost of a build
---------------

The runner reaps each ngspice process with wait4, which gives the processor time of that process alone, whatever else the pool runs, and it reads ngspice's own analysis time from the log. A cell deck holds its ``.tran`` line and its measures, and ``ngspice -b`` runs that line after the control block and prints the time at the end. The other templates run their analysis in the control block and end it with ``rusage time tranpoints``. Each time that ngspice prints is the sum since it started, so the last one counts. The runner also counts the analyses that the log shows, one line of data rows each, against those that the deck asks for, its ``.tran``, ``.dc``, ``.ac`` and ``.op`` lines and the same commands in its control block. It writes the three figures, with the transient timepoints where the log gives them, into the run's ``result.json``. A reused folder gives the figures of its first run, so that the account of a build does not depend on what it reused. A run without a processor or analysis time is untimed, and one whose log shows more analyses than its deck asks for is repeated.

Each step writes ``build/counts/STEP.CORNER.CELL.json``. It holds the step's decks, transients, instance-microseconds (instances times simulated time), core-seconds (the processor time of its ngspice processes) and analysis-seconds, reused folders included, the same figures for each part of the step, its reused, untimed and repeated runs, its wall time from the making of its runner to its record, and the parallel runs it had. STEP is named as the run folders are. Each part grows with one unit of the cell.

.. list-table::
   :header-rows: 1

   * - part
     - in the counts of
     - unit
   * - screening
     - anchor, scale
     - states
   * - rows
     - anchor
     - stimuli
   * - refinement
     - anchor
     - arcs
   * - light columns
     - scale
     - stimuli
   * - sample
     - sample
     - arc states
   * - second capacitance
     - sample
     - cells
   * - capacitance
     - capacitance
     - inputs
   * - sweeps, solver checks
     - devices, solver
     - outputs
   * - sweeps, playback
     - flavours
     - none, a fixed cost at each corner

A stimulus serves the timing groups of a cell that share a related pin and a grid. Its states are the distinct side states of its groups and edges, as one screening transient holds them, and its arc states the side states of every group and edge, as the fixed sample runs them. The planner counts them from the kit's anchor Liberty. Where it cannot read a cell or a group, the statetable of sg13g2_lgcp_1 and the preset group of sg13g2_dllrq_1 today, the group counts at the bound of 2 to the power of the cell's inputs, every level of the other inputs with either stored value, and the account lists it.

.. list-table::
   :header-rows: 1

   * - cell
     - stimuli
     - states
     - arc states
     - arcs
     - inputs
     - outputs
   * - sg13g2_dfrbp_2
     - 2
     - 6
     - 12
     - 4
     - 3
     - 2
   * - sg13g2_dlhq_1
     - 2
     - 4
     - 4
     - 2
     - 2
     - 1
   * - sg13g2_dllrq_1
     - 3
     - 12 (one group at the bound)
     - 15
     - 4
     - 3
     - 1
   * - sg13g2_lgcp_1
     - 1
     - 4 (at the bound)
     - 8
     - 1
     - 2
     - 1
   * - sg13g2_sdfrbpq_1
     - 2
     - 24
     - 32
     - 4
     - 5
     - 1
   * - sg13g2_sdfbbp_1
     - 3
     - 56
     - 120
     - 8
     - 6
     - 2

``soleak cost``, which ``make cost`` runs as the last step of ``make test`` and keeps in ``build/reports/cost.txt``, prints the account. It gives the figures by corner, step and cell and by part of each step with its core-seconds a unit, the units of the CI set with the transistors of each cell in the kit's SPICE file, and a projection of the CI set at the build's corners on two cores, by corner and by part. A deck's time grows with the size of its cell as well as with its instances, so the projection takes each part's core-seconds a unit and a transistor of the built cells at the same corner, times the units and transistors of the CI set, and each count a unit. It divides the core-seconds between two cores with no idle core and adds each step's overhead a cell, the step's wall time beyond its core-seconds over its parallel runs, which holds Python's own time and the cores that a stage of few decks leaves idle. Each configuration of sign-off counts its wall time, which ``make signoff-run`` writes to ``build/signoff.NAME.seconds``, since the seconds of its checks overlap and add up to more. Its fault entries count as measured in ``build/signoff/NAME/report.json``, and the rest of its time grows in proportion to the cells. The tests count as measured, from the JUnit file ``build/tests.xml`` that ``make test`` has pytest write. The rest of the run, from the start that ``make test`` writes to ``build/test.start`` to the account, is the other steps of the build, the own gates and the peer parser, and grows with the cells too. The projection also gives the counts of the CI set in each category of ``budget.toml``. A build without four corners, a count without these figures, an untimed or repeated run, a step that reused a run, a missing sign-off report, sign-off time, JUnit file or start, faults longer than their sign-off run, and parts that add up to more than the run took, each stop the command. ``tests/test_cost.py`` holds the projection to a hand sum and each input to its refusals.

``doc/reports/cost.txt`` is ``build/reports/cost.txt`` of the clean-clone CI run of commit ec3f6ab on two cores (``taskset -c 0,1 bash .ci/run`` with an empty HOME), which took 33.1 minutes, 32 of them after the install. Its build of sg13g2_dfrbp_2 at four corners took 1598 core-seconds of ngspice, 1408 of them in ngspice's own analyses and the rest before them, in reading and setting up the decks. The anchor step took 488 of them, its 26 row decks 364, and the fixed samples 60 to 89 a corner. The same decks took 1870 core-seconds in the clean-clone CI run of commit 277be2d, so core-seconds vary by some 15% from run to run on this machine, and ``budget.toml`` holds counts. The tests took 483 s, sign-off 368 s for the anchor, 340 of them its fault entries, and 96 s for the scaled corners. Projected to the six cells of the CI set at the four corners, the run takes 170 minutes on two cores after the install: 142 for the build, 15 for sign-off, 8 for the tests and 4 for the rest. It misses the goal of 45 minutes by 125 minutes and stands on ``signoff/pending`` as ``weakness:ci_projection``. By part, over the four corners, the fixed samples take 50 minutes of the projected build, since they run every side state of every arc at every corner and sg13g2_sdfbbp_1 alone has 120 arc states of 48 transistors. The screening takes 23, the rows 18, the light columns of the three scaled corners 18, the capacitance 9, the refinement 6 and the second capacitance 4.

The first account of a build showed that every cell deck simulated its transient twice (design review C1). The template held its ``.tran`` line, its ``.meas`` lines and a ``run`` command, and ``ngspice -b`` ran the command and then the ``.tran`` line once more for the measures. The template now holds no ``run`` command. Against the clean-clone CI run of commit 099eafc, the builds of the clean-clone CI runs of commits 57d79f0, 277be2d and ec3f6ab give every value of all 422 run folders the same (``.venv/bin/python tests/cases/probes/compare_runs.py OLD/build NEW/build``). The cut halves the time of every deck that the bench writes, the rows, refinement, screening, light columns, capacitance and fixed sample. The clean-clone CI run of 099eafc took 49.6 minutes on two cores, and those of 277be2d and ec3f6ab 37.5 and 33.1 minutes, the account included.

A cut of the simulation's cost must leave every delay and transition of the decks it changes within 0.25 ps or 0.5% of the old figure, whichever is larger, and every fixed sample within its bound. The instances of a deck share one time step, and at the lightest load the step control moves a transition by a few tenths of a picosecond with whatever else the deck holds. So every cut below moved some figures past that limit and none is taken (design review C4).

.. list-table::
   :header-rows: 1

   * - change
     - saving
     - largest change of a figure
   * - a step limit of 1 ns in place of 100 ps, on the rows CLK.0.row0 and RESET_B.1.row6 of sg13g2_dfrbp_2 at typ_1p20V_25C
     - 19% of the analysis time
     - 0.63 ps (2.6%), the fall transition of Q_N at 1 fF
   * - the load midpoints left out of the same two rows, 7 instances of 13
     - 6 of 13 instances
     - 0.30 ps (0.9%) and 0.31 ps (1.8%), transitions at 1 fF
   * - one instance a deck in place of 13, on CLK.0.row0
     - 15% of the analysis time
     - 0.40 ps (1.2%), the fall transition of Q_N at 1 fF
   * - settle times of 4 solver t50 in place of 6, a whole build of four corners
     - 11% of the analysis time, 28% of the instance-microseconds
     - 171 of 6880 figures past the limit, up to 1.19 ps (3.1%), the fall transition of Q_N at 1 fF and the fastest slew at slow_1p08V_125C
   * - settle times of 3 solver t50
     - none
     - the anchor's screening failed, with Q at 1.14 V before an edge
   * - the screening decks, with the kit's SPICE file, in place of the fixed sample's decks at the grid corners
     - 4 of the 7 points of a table
     - 0.80 ps (1.9%) between the two decks for the same state and point, a transition at the slowest slew and 1 fF
   * - an extra slowest state characterised only where it competes
     - the segments of that state
     - not measured; the extra states are segments of the same row decks as the slowest state, so leaving one out changes the deck that every other figure of its rows comes from

The first three were the row decks of ``soleak anchor sg13g2_dfrbp_2`` as commit 099eafc writes them, each run by hand with ``ngspice -b`` before and after the change, the first two with the ``run`` command of that commit on both sides and the third without it on both sides. The settle times were changed in a copy of commit 0503e8c and built with ``make libraries reports``, and the figures compared with ``compare_runs.py`` against a build of 0503e8c. The screening and sample figures were compared by a script kept outside the repository, on the same build of 0503e8c, over 256 delays and transitions of the RESET_B arcs at the four corners.


Editing Liberty
---------------

The edit commands work on any Liberty file that soleak parses, the kit's included, and the build's merge is one of them. Each reads its inputs, makes its edit on a copy with the operation of the same name in ``soleak/liberty/operations.py``, and writes the copy through the writer. The writer compares the copy with the first input and refuses any difference that the edit does not declare, then prints the copy, parses the text and refuses any difference from the copy. On a refusal nothing is written, an existing output is left as it was, and the message names the first difference by its cell, group path and attribute, as in ``cell(sg13g2_dfrbp_2)/pin(Q)/timing(CLK,rising_edge)/cell_rise/index_1``. A missing or garbled input fails with the file's name and line, and a folder given as input with its name and that it is a folder. The output keeps the comments before the input's library group, such as the kit's licence notice. A name that the input gets wrong where OpenSTA reads it without a word, such as a related_power_pin of no pg_pin, is written as read, with a warning on standard error that says so, and one that OpenSTA warns on, such as a function of no pin, refuses the input at its line. Each command prints the file it wrote, its cells and the number of tables whose values or indices differ from the first input.

Every edit command writes through one function, ``write`` in ``soleak/edit.py``, which is given the files that the command read: the Liberty inputs, the corner file of rename-corner and merge ``--header``, the skeleton of merge ``--header`` and the factor table of scale. Before the writer runs, an output that is one of these files is refused, and the message names both paths, as in ``soleak subset: in.lib: not written, it is the same file as the input ./in.lib``. Two paths are the same file when their resolved paths are equal, which covers a relative path, ``./X`` and a symbolic link, or when both exist and have the same device and inode, which covers a hard link. The writer then refuses an output that is a folder or that exists and is no regular file, such as a pipe or a device, which the final rename would replace. It writes a temporary file beside the output and renames it onto the output, and removes the temporary file on any failure. A file-system error of the writer, such as a name too long, becomes a refusal that names the output and the system's reason. Any other file-system error of any command ends in one line, ``soleak COMMAND: PATH: reason``, with exit status 1 and no traceback.

.. list-table::
   :header-rows: 1

   * - command
     - writes
     - refuses
   * - ``soleak subset INPUT -o OUTPUT --cells CELL...``
     - the named cells in the input's order, with the whole header
     - a cell that the input lacks
   * - ``soleak merge -o OUTPUT INPUT...``
     - the cells of all inputs in the order given, under the first input's header, with the table templates that only later inputs hold
     - a cell in two inputs, headers that differ apart from their templates, a template of one name with another type or variables
   * - ``soleak merge -o OUTPUT --header CORNER``
     - the written header of CORNER from the first skeleton under ``build/skeleton/``, with no cell
     - no skeleton, a skeleton without date or revision
   * - ``soleak rename-corner INPUT -o OUTPUT --corner NAME [--library LIBRARY]``
     - the input at the name, supply and temperature of the corner NAME, looked up as section Corners says, in its default operating conditions, nom_voltage, nom_temperature and voltage_map, called LIBRARY
     - an unknown corner, a library without default operating conditions, a library with input_voltage or output_voltage groups
   * - ``soleak scale INPUT -o OUTPUT [CHOICES] (--factor X | --factors FILE)``
     - the values of the chosen tables times the factor or the factor table
     - a choice of no table, a factor that is not finite and positive, a chosen table of other indices than the factor table, a product that OpenSTA would not read

Every command refuses an output that is one of its inputs, a folder or no regular file.

``soleak --version`` prints soleak's version, and ``soleak COMMAND --help`` gives a line of help for every argument and option. The options that take names, ``--cells``, ``--corners``, ``--cell``, ``--pin``, ``--related-pin``, ``--timing-type`` and ``--table``, take them blank-separated, in comma lists or both, and a repeated option adds its names. A list ends at the next option or at an argument that names an existing file, which is then the command's input, so that ``soleak subset --cells sg13g2_dlhq_1 typ.lib -o latch.lib`` and ``soleak scale --cell sg13g2_dfrbp_2 --table cell_rise typ.lib -o slower.lib --factor 1.1`` read as they are meant. A name that is not a file stays in the list, so that an input that does not exist is taken for a name and the command then lacks its input. A name that is also the name of a file in the current folder can be given in the form ``--cells=NAME``, which ends the list at once. An empty list or an empty name between commas fails. ``tests/test_cli.py`` shows these forms.

The library name that rename-corner writes is by default the input's name with the corner at its end, a kit corner or the input's default operating conditions, replaced by NAME, so that sg13g2_stdcell_typ_1p20V_25C becomes sg13g2_stdcell_sensor_standby. A name that ends in no corner takes NAME after an underscore. nom_process and the process of the operating conditions are kept. The kit writes 1 in both at every corner, and a corner's process names a section of the kit's model library, not a Liberty number.

rename-corner is for core cell libraries of one supply. A library that holds input_voltage or output_voltage groups, as each of the kit's sg13g2_io files does, has supply levels that follow one of several supplies, and a corner of one supply cannot tell which. The command refuses it and names the first such group.

The choices of ``soleak scale`` are ``--cell``, ``--pin``, ``--related-pin``, ``--timing-type`` and ``--table`` (cell_rise, rise_transition and the like). Each takes one or more names and may be left out. The tables are those of the timing groups of the cells' pins. A table is chosen when it matches every choice given, and a timing group without timing_type is combinational, as Liberty reads it. Every name given must choose a table with the rest of the selection, or the command refuses and names the selection. A factor table is a TOML file with ``index_1``, ``index_2`` and ``values``, one row a slew as in Liberty, whose factors are finite and positive; ``tests/cases/liberty/factors_2x3.toml`` is one. It applies point by point to each chosen table whose index_1 and index_2, its own or its template's, equal the file's, and a chosen table of other indices refuses the command by its path, since nothing is interpolated. A table takes each index it lacks from the lu_table_template or power_lut_template of its template's name, as the four tables of pin pad of the kit's sg13g2_IOPadAnalog do, and a table whose values do not fit its indices refuses the command by its path. Each product keeps as many significant digits as the value it multiplies has in the input, trailing zeros included, and never fewer than five or more than the seventeen that spell any float. It enters the library as the number that its printed text reads back to, so that the library holds exactly what is printed. A table whose products all equal its values keeps its text, so that a scale by 1 changes no table. The edit declares only the values attribute of each chosen table, so that a change of any index is an undeclared difference and the write refuses.

OpenSTA reads a table value as the nearest single-precision float, and where that is infinite, or zero for a number that is not, it warns ``is not a float`` and drops the entry from its row. A product is refused, with its table's path, row and column, where it is not finite, where its printed text is at least 2^128 - 2^103 (3.40282357e38, halfway past the largest float) or at most 2^-150 (7.0064923e-46, halfway below the smallest) in magnitude and not zero, or where it is zero and its value is not. The first entry in the order of the library, row by row, is named, as in ``cell(dff_cell)/pin(Q)/timing(CK,rising_edge)/cell_rise/values row 1, column 2: 41.25 times 1e+37 is 4.125e+38, beyond the largest float that OpenSTA reads``. The text is compared exactly, since a printed number can lie between the limit and the double nearest it. The limits come from ``bash tests/cases/probes/opensta_float_range.sh``, which reads ``tests/cases/liberty/small.lib`` with its first cell_rise value replaced by each number with ``read_liberty`` of OpenSTA 3.1.0. On commit 8839254 it printed

.. code-block:: text

   340282356779733661637539395458142568447.999: read without a word on it
   340282356779733661637539395458142568448: Warning 1310: value.lib line 76, 340282356779733661637539395458142568448 is not a float.
   3.4028235677973366e+38: read without a word on it
   3.402823567797337e+38: Warning 1310: value.lib line 76, 3.402823567797337e+38 is not a float.
   7.0064923216240854e-46: read without a word on it
   7.0064923216240846e-46: Warning 1310: value.lib line 76, 7.0064923216240846e-46 is not a float.
   1e-39: read without a word on it
   0: read without a word on it

so a value just below the smallest normal float, 1e-39, is read, and only the two halfway points bound what OpenSTA takes. ``tests/test_liberty_operations.py`` holds the limits just inside and just past each end, in both signs, and runs OpenSTA on the same texts and on libraries scaled to the products just inside (marked sta). OpenSTA multiplies each value by the library's unit after reading it. Whether a value near the lower end survives that product was not tried, and soleak does not judge it.

Faults
------

Each fault is a patch under ``tests/faults/`` whose first lines say that it is a deliberate test bug. It is listed as a ``[[fault]]`` in the sign-off configuration whose own check catches it. The command of a fault of the build builds and checks only the cells that its patch touches, and reuses the run folders that sign-off copies with ``build/`` wherever a deck and its files are unchanged. The command of a fault of the layout reads the source and builds nothing.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - scale ratio inverted
     - ``ratio_inverted.patch``: the ratio is t50 at the anchor over t50 at the target
     - ``make check-scale``, the fixed sample at sensor_standby
   * - scale ratio stuck at 1
     - ``ratio_stuck.patch``: every table takes the ratio 1
     - ``make check-scale``, the single-ratio tables against the kit's at the validation corners
   * - pull-down length doubled in the output stage of sg13g2_dfrbp_2
     - ``pull_down_doubled.patch``: the netlist step doubles l of XN16 in the project's copy
     - ``make check-anchor CELLS=sg13g2_dfrbp_2``, the anchor's fixed sample, whose decks include the kit's SPICE file
   * - a loop of imports between the fixed sample's direct runs and the sample step
     - ``import_loop.patch``: DirectRuns takes the name of the kit's SPICE file from the sample step when it is given none
     - ``make check-imports``, the layout rules of the package's imports

Not built yet
-------------

These parts of the design stand on ``signoff/pending`` under the project's own ``unbuilt:`` keys: the other five cells of the CI set, leakage, constraints, internal power, the timed path and its formats, the three leakage faults, and the leakage of the kit's sg13g2_io pad cells, planned for the next release.

Leakage, when built, writes cell_leakage_power by the anchor's convention that the skeleton step reads, and follows one more rule (design review P1 and H4). In the session and in each direct run the node voltages reached by the sequence are taken as nodesets for a DC operating point, the run confirms that the state held, and leakage is read at that operating point. The transient only reaches and confirms the state. A transient window of tens of nanoseconds is not a settled state: on sg13g2_dfrbp_2 at typ_1p20V_25C the state !CLK&!D&RESET_B with IQ low drew 805 pW averaged from 25 to 36 ns and 563 pW from 15 to 20 us (``ngspice -b tests/cases/probes/leakage_settling.sp`` on commit 84d7d8e). The deck asks for 25 to 35 ns, and ngspice ends that average at 35.86 ns, its first time point past 35 ns.
