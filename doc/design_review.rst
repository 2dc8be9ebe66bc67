Design review
=============

This is the project's table of failing cases found in the plan, with the fix each got and the test or run that covers it. R1 to R9 come from the first review of the architecture. R10 to R13 were found while the first slice was built. P1 to P4 are the cases of a second review of the plan, each shown by the shortest simulation named in its row. H1 to H9 come from a review of the plan as built, by a reviewer who had only the requirements and the plan. F1 to F13 come from the review of the first slice, rebuilt on a clean clone with an empty HOME and read as a new user would. G1 to G17 come from a review of the plan after those repairs, by a reviewer who had only the requirements and the plan; it worked G1, G2, G3 and G11 in simulation or OpenSTA and the rest by reasoning. B1 to B4 were found while the Liberty package was completed. L1 to L15 come from a review of the Liberty package, by a reviewer who had only the requirements of that part and the manual's sections on it. It ran each case but L9 in part, where the kit's cell sizes were reasoned from cuts. D1 to D11 come from a review of the switching-resistance engine, the solver and the device report, by a reviewer who had only the requirements of that part and the manual's sections on the solver and on scaling. It ran D1 to D7 in ngspice and reasoned D8 to D11. The figures of D1, D2 and D4 come from its runs on a clone of commit 53dd19b. U1 to U20 come from a review of the landed toolkit and its own checks. The toolkit was rebuilt on a clean clone with an empty HOME and tried as a new user would on the kit's Liberty and on the other kits' Liberty on this machine, and the own checks were changed one line at a time in a copy while the fast tests ran on each change. U21 to U31 were found while those were repaired. S1 is the defect of the landed layout that the split of the build steps repairs. S2 to S14 come from a review of the plan of that split, by a reviewer who had only its requirements and the plan. It showed S3, S4 and S5 by small experiments in copies of the source (a wheel of a stand-in tree, the reach of the planned reports, the import graph read three ways) and reasoned the rest. K1 to K4 were found while the validation corners and the kit comparison were built. C1 was found by the first cost account of a build. C2 to C12 come from a review of the plan of the cost account, by a reviewer who had only its requirements and the plan. It showed C2 to C5 and C11 by short ngspice runs of decks of its own and reasoned the rest, and it did not read the project's source. C13 was found by the first clean-clone CI run of the account.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - One solver ratio a table misses the bounds. At sensor_standby the single-ratio tables of sg13g2_dfrbp_2 put Q rising from CLK 11.98% fast at the slowest slew and lightest load, and its transitions at the lightest load from 12.83% low to 23.78% high (the fixed sample of ``make`` on commit 86c4e69, in the scale report).
     - high
     - Two-part scaling: the two lightest-load columns are measured at the target, heavier loads take the anchor's increment times the solver ratio. The single-ratio tables are reported beside.
     - The fixed sample at sensor_standby (``soleak check``); the scale report; sign-off scaled, check arcs.
   * - R2
     - typ_1p20V_25C to slow_1p08V_125C hides the supply-dependent spread that a supply-only step shows.
     - high
     - typ_1p50V_25C as a supply-only validation corner, beside slow_1p08V_125C, which changes process, temperature and supply together.
     - The fixed sample at both validation corners (``soleak check``); sign-off scaled, checks arcs and reference.
   * - R3
     - Every side state over the full grid costs about four hours of transients for the CI set.
     - high
     - One screening transient a stimulus, full grids for the slowest states only, counted transients against ``budget.toml``.
     - ``soleak check``, budget lines; the CI wall time.
   * - R4
     - The hv flavours cannot be swept from cornerMOSlv.lib, and their minimum lengths are 0.45 and 0.40 um.
     - high
     - hv flavours load cornerMOShv.lib. The minimum lengths are read from the comment "Valid range for model" of each corner library, and no length is typed into code.
     - tests/test_flavours.py reads the kit's two libraries and gets 0.13, 0.13, 0.45 and 0.40 um; ``soleak devices CORNER`` sweeps all four flavours at every corner.
   * - R5
     - A scaled corner that loses sg13g2_lgcp_1 cannot map the timed design.
     - high
     - The path check runs where the design's cells are present and lists the others.
     - not built yet (``unbuilt:review:R5``)
   * - R6
     - The leakage convention rule stops every build on the eight cells without states and on printed rounding.
     - medium
     - Only cells with two or more states take part, at 1e-5 relative. The cells without states, and those with states and no cell_leakage_power, are kit findings. The skeleton step stops only when no convention fits every compared cell of the anchor.
     - tests/test_leakage_convention.py covers a mean, a max and an equal-state library, cells just inside and just past 1e-5 above and below, states in both orders, a cell that fits neither, cells of both conventions, the findings, garbled and missing values with their place, the skeleton step's report and stop, and all six shipped corners (the mean, 76 cells compared, 8 findings each). ``soleak skeleton`` writes ``build/reports/kit_findings.txt``.
   * - R7
     - Pending rows under sign-off's keys for removed constraint and internal_power groups have no failing item.
     - medium
     - Unbuilt parts stand under the project's own ``unbuilt:`` keys.
     - ``signoff run`` on both configurations with ``signoff/pending``.
   * - R8
     - The rising R_switch range read as the pull-up's \|Vds\| from 0 to Vdd/2 gives about half the resistance.
     - medium
     - The range is stated on the output voltage; a mirrored curve gives equal rising and falling R_switch.
     - tests/test_rswitch.py; the rising R_switch C ln 2 against the ngspice t50 in tests/test_devices_ngspice.py.
   * - R9
     - The doubled pull-down on sg13g2_dfrbp_2 could pass every own check that simulates the project's netlist copy.
     - medium
     - The own checks include the kit's SPICE file directly.
     - The ``[[fault]]`` entry pull_down_doubled of signoff/anchor.toml.
   * - R10
     - The slowest side state of a clear arc changes across the grid. At typ_1p20V_25C the clear of Q at the lightest load takes 283.9 ps with CLK low and 257.2 ps with CLK high at the fastest slew, but 650.8 ps and 772.1 ps at the slowest slew (the screening of ``soleak anchor sg13g2_dfrbp_2`` on commit 34557dd), so a table of one state misses sign-off's slowest-state check by 10% at one end.
     - high
     - Every state that is slowest at one or more screening corners is characterised over the grid, and each point takes the slowest. The fixed sample runs every side state.
     - The anchor's fixed sample; sign-off anchor, check arcs.
   * - R11
     - The load on Q_N moves the delay of Q. Sign-off's benches load both outputs alike: a table measured with Q_N open gave 283.9 ps for Q falling at 18.6 ps and 78 fF, where sign-off's ngspice gave 272.5 ps, 4.2% apart (``signoff run signoff/anchor.toml`` on the build of commit 00c7914).
     - high
     - Every output carries the table's load. One stimulus serves every timing group of a related pin, which also halves the anchor's transients. A design that leaves Q_N open sees Q up to 6% slower than the table (H1).
     - Sign-off anchor and scaled, check arcs; the weakness stands as ``weakness:other_output_load``.
   * - R12
     - The solver started with the gate fully on and left out the charge that the gate step couples through the gate-drain capacitance. At 1 fF and typ_1p20V_25C it gave 2.37 ps where ngspice gave 4.49 ps for XN16, and 3.32 ps against 6.17 ps for XP16. At the middle loads the same offset made it 1.50% to 2.64% short (the solver checks of ``make`` on commit 86c4e69).
     - medium
     - The devices step measures the charge by ramping the gate drive up and down with |Vds| held at Vdd, 1.098 fC for XN16 and 1.287 fC for XP16 at typ_1p20V_25C, and the solver removes it at the current of |Vds| = Vdd. The worst t50 error at 1 fF became 0.23 ps for XN16 and 0.14 ps for XP16 (``soleak devices typ_1p20V_25C sg13g2_dfrbp_2`` in ``make`` on commit 61a9e06, doc/reports/devices.typ_1p20V_25C.txt). A second method, the small-signal gate-drain coupling integrated over the gate drive, agrees within 0.01% (``pytest -s tests/test_devices_ngspice.py -k small_signal`` on commit 960e2c5).
     - The solver checks at the smallest, middle and largest load of every table at every corner, in ``soleak check``; tests/test_devices_ngspice.py at 1 fF and 0.6 pF and against the small-signal charge.
   * - R13
     - Refinement checks the midpoints of the kit's intervals only. After 0.0239 pF is added, the midpoint 0.01245 pF of the new first interval was 4.3% off at the anchor and 4.7% at sensor_standby, unchecked (the fixed sample of the build of commit 00c7914).
     - medium
     - When a point is added, the midpoints of the two intervals it makes are simulated too. Points beyond the kit grid's midpoints are held to the accuracy bound, 5% or 2 ps.
     - The anchor step's misses, which leave the cell out; the fixed sample.
   * - P1
     - Leakage read before internal nodes settle. On sg13g2_dfrbp_2 at typ_1p20V_25C, !CLK&!D&RESET_B with IQ low drew 805 pW averaged from 25 to 36 ns and 563 pW from 15 to 20 us (``ngspice -b tests/cases/probes/leakage_settling.sp`` on commit 84d7d8e); a direct run with a longer window shares the error.
     - high
     - Session and direct runs take the reached node voltages as nodesets for a DC operating point, confirm the state held, and compare leakage at that point.
     - not built yet (``unbuilt:leakage:settling``)
   * - P2
     - ``[models] wider`` would double the scaled clock-to-output limit whenever the model misses 5%.
     - high
     - No ``wider``. Every class at every corner is held to 5% or 2 ps, in the fixed sample and in sign-off; a cell that misses is left out and listed with its error.
     - ``soleak check``; signoff/scaled.toml has no ``[models]`` section.
   * - P3
     - A CI fallback to three cells would drop the other cells from every gate without listing them.
     - high
     - No fallback. A cell that CI cannot build and sign off within 60 minutes is left out and listed by name.
     - The manual, section Checks and gates; signoff/pending.
   * - P4
     - Scaled libraries carried pin capacitance measured at the anchor supply. On sg13g2_dfrbp_2 CLK takes 3.753 fF at typ_1p20V_25C and 3.610 fF at sensor_standby, RESET_B 4.480 fF and 4.215 fF (the build of commit 34557dd).
     - medium
     - Capacitance is measured at every corner and written to that corner's library; one pin a cell and corner is compared with the second method of F1.
     - The fixed sample's capacitance line (``soleak check``); sign-off, check arcs.
   * - H1
     - Q is measured with Q_N carrying the same load (R11). A design that leaves Q_N open sees Q slower than the table: at 18.6 ps and 46.8 fF Q rises after 274.3 ps with Q_N at 46.8 fF and after 291.8 ps with Q_N at 1 fF, 6.4% apart, and at 0.6 pF after 1033.5 ps and 1053.9 ps, 2.0% apart (tests/test_loading.py, run on commit 7590d0b). The fixed sample shares the convention and cannot see it.
     - high
     - Not fixed. A table of one output's load cannot hold the other's, and sign-off's benches load both alike, so measuring with Q_N light would miss sign-off by up to 6%. The spread is stated here and stands on the list.
     - tests/test_loading.py; ``weakness:other_output_load`` on ``signoff/pending``.
   * - H2
     - The kit's rise_capacitance, fall_capacitance and their ranges would have stood beside the measured capacitance, with the kit's 1.2 V figures at sensor_standby, and one largest value hides the state spread (D: 0.92 to 1.72 fF at typ_1p20V_25C, the build of commit 34557dd).
     - high
     - rise_capacitance and fall_capacitance are the largest over the held states and their ranges run from least to largest, all measured at each corner. Every figure of one pin a cell and corner is compared with the second method of F1.
     - The fixed sample's capacitance lines (``soleak check``); sign-off, check arcs.
   * - H3
     - A settle time counted from the start of a slow input ramp would end before Q at 0.6 pF reaches its rail, and the rail check would fail the run.
     - medium
     - Not handled for planned steps until F10: they counted their settle time from the start of their ramp. Now every step's settle time runs from the end of its input ramp, and the rail check stays.
     - Every anchor and target run's rail check; tests/test_bench.py, test_each_settle_time_runs_from_the_end_of_its_ramp.
   * - H4
     - P1's rule moved only the direct run to a DC operating point; a session averaging a transient window would still read 43% high.
     - medium
     - The session too reads leakage at a DC operating point from the reached node voltages.
     - not built yet (``unbuilt:leakage:settling``)
   * - H5
     - Transient counts cannot see how long each transient is: settle times of 5 ns at typ_1p20V_25C and 9.5 ns at sensor_standby (the settle of build/anchor/sg13g2_dfrbp_2.json and build/scaled/sensor_standby/sg13g2_dfrbp_2.json from ``make`` on commit 86c4e69) make a counted transient several times the architecture's 16 ns.
     - medium
     - The steps also count instance-microseconds, instances times simulated time, against ``budget.toml``.
     - ``soleak check``, budget lines.
   * - H6
     - A cell left out by a miss leaves nothing for a gate to fail unless the omission is compared with the list.
     - medium
     - Already handled in part: ``soleak check`` fails a miss that is not listed and a listed row that no longer misses. Now the row must also give the measured error.
     - ``soleak check``; tests/test_gate_check.py.
   * - H7
     - Transition tables scaled by the t50 ratio: XP16's 20 to 80% time scales by 1.819 from typ_1p20V_25C to sensor_standby and its t50 by 1.881 (the scale report), so the written Q rise_transition came out 3.2% high at the fixed sample (scale report of the build of commit b83885b); with the transition ratio it is 1.5% (commit 34557dd).
     - low
     - Transition tables take the ratio of the solver's times between the slew thresholds.
     - The fixed sample at sensor_standby; the scale report prints both ratios' figures.
   * - H8
     - The pull-down fault characterises the anchor again in sign-off's copy, which no count sees.
     - low
     - The fault's cost is stated in the manual and is part of CI's measured wall time; the copy's own ``soleak check`` judges its counts.
     - The CI wall time in the closing note of each issue.
   * - H9
     - Reused run folders keyed on deck text alone would survive a kit update.
     - low
     - The folder key includes the kit's SPICE, model, OSDI and ``.spiceinit`` files and the ngspice version.
     - soleak/spice/runner.py, environment_digest.
   * - F1
     - The capacitance gate compared a value with itself. Its second simulation called the same ``capacitance.measure()`` with the same bench, states, slew and choice of least and largest, so only the netlist include differed, and changing ``max`` to ``min`` for capacitance and rise_capacitance left every unit test green and the gate passing. Small-signal AC capacitance is not charge over swing and cannot stand in (design review N4 of the plan).
     - high
     - A second method of its own measures one input a cell and corner, the one with the most held states: its own deck with the kit's SPICE file, a 4 ns ramp in each held state, its own window, reading of the charge and choice of least and largest, compared at 5% a figure. It showed the first method's step control too loose for a pin's charge (the manual, Pin capacitance), and both methods now set chgtol to 1e-18 C.
     - tests/test_capacitance.py and tests/test_capacitance_second.py (stand-in benches whose edges and states differ, in every order; least and largest swapped and a factor of 2 fail); tests/test_capacitance_ngspice.py (a 2 fF linear capacitor raises every figure of each method by 2 fF within 1%); the capacitance lines of ``soleak check``.
   * - F2
     - The solver check ran at another load than the ratio. The devices step checked t50 at the middle of the kit grid of the pin's first arc (0.1296 pF), while each table's ratio is taken at the middle of its refined grid (0.078 pF for Q_N). There the solver's t50 is 2.46% and 2.64% short at typ_1p20V_25C and 2.13% and 2.51% at sensor_standby, against 1.50% and 1.62% at 0.1296 pF (the solver checks of ``make`` on commit 86c4e69).
     - medium
     - The scale step checks the solver at exactly the device, load and corner of every ratio it writes, at the anchor and at the target, and a check that misses leaves the cell out at that target. The devices step only sweeps. R12 gives the measured errors.
     - tests/test_gate_check.py; the solver lines of ``soleak check``.
   * - F3
     - ``gates.check()`` had no unit test: replacing the pending-row verdicts or the solver verdict with ``True`` left every unit test green.
     - high
     - Tests on a made-up build: a miss without its row, a row without the measured error or with another one, a stale row, a miss still written, and the solver just past and just inside its bound, at either corner, with a check missing or at another load.
     - tests/test_gate_check.py.
   * - F4
     - The strict expected failure of the solver at 1 fF had no ``raises=AssertionError``, so a crash counted as the listed miss: with every ngspice run failing (SOLEAK_RUNNER=false) it still reported two expected failures.
     - medium
     - Every expected failure names AssertionError, so a run that cannot happen fails.
     - tests/test_listed_misses.py, which requires every expected failure to be strict and to name AssertionError. Since the solver's miss at 1 fF is mended (R12), it runs a planted listed miss, ``tests/cases/listed/listed_miss.py``, with SOLEAK_RUNNER=false and requires one failure.
   * - F5
     - The picks of the slowest state in ``Rows.read`` and of the reference in ``DirectRuns.read`` had no test with unequal values in both orders; turning either ``max`` into ``min`` left every unit test green.
     - medium
     - Tests with a stand-in bench whose two states differ at every point, in both orders, for delay and transition.
     - tests/test_slowest_state.py.
   * - F6
     - The check of the pending list flagged own rows only under the prefix ``soleak:``, which nothing used, and missed sign-off's wildcard and variant forms (``*:arcs:...``, ``scaled-base:arcs``, ``anchor*:reference``).
     - high
     - Every sign-off row under arcs or reference fails, whatever its name. An own row fails where a field of its key names an accuracy gate and a written library carries what that gate judges for the cells and corners it names, which the check reads from the written libraries. The solver row of the unbuilt loads became one row a load end.
     - tests/test_accuracy_rows.py; ``.ci/run`` and ``soleak check``.
   * - F7
     - Under ``signoff run`` the Makefile's ``JOBS ?= $(shell nproc)`` became 1, because sign-off sets OMP_NUM_THREADS=1 and GNU nproc honours it, so the fault copy characterised the anchor one run at a time.
     - high
     - The Makefile passes no ``-j`` unless JOBS is set, and soleak counts the cores of the process's CPU affinity.
     - tests/test_runner.py, tests/test_make.py.
   * - F8
     - A fault's command rebuilt every cell of its configuration in its copy: with six cells, ``make check-anchor`` for pull_down_doubled would characterise all six.
     - medium
     - A fault's command builds and checks only the cells its patch names (``make check-anchor CELLS=sg13g2_dfrbp_2``); a patch that names none builds the configuration's cells. Run folders copied with ``build/`` are reused where deck and files are unchanged.
     - tests/test_faults.py, tests/test_runner.py; the fault copy's wall time in the closing note of the repair issue.
   * - F9
     - Long steps printed nothing for minutes, and make held each sign-off run's output in a file until it ended.
     - low
     - The runner prints a line as each deck of a batch finishes, with its step, cell and corner. ``make signoff-run`` streams each sign-off run and still judges its status and last line.
     - tests/test_runner.py, tests/test_make.py with a stand-in signoff.
   * - F10
     - The pending rows misstated the probe's window (30 ns where it averages 25 to 36 ns) and the documents' figures (not built, where some are tested), and planned steps counted their settle time from the start of the ramp, where the manual says its end.
     - low
     - The rows give the probe's window and name the figures still missing. Planned steps wait a settle time after the end of their ramp.
     - tests/test_bench.py, test_each_settle_time_runs_from_the_end_of_its_ramp; signoff/pending.
   * - F11
     - Figures without the run that made them: R1's 12% and 24 to 35%, R12's 1.6%, H1's 2.0% at 0.6 pF, H5's 5 ns and 9.5 ns, the manual's 30 to 50 s of one core an instance-microsecond, the deck template's "within 1 ps of a 5 ps step run".
     - low
     - Each was run again on this project and is given with its command and commit. Three of them changed: R1's transitions at the lightest load were 12.83% low to 23.78% high, an instance-microsecond took 57 to 66 s of one core, and a 5 ps step moved measures by up to 1.19 ps. ``make samples`` writes lib/README.md, which lists each committed library with its command and commit.
     - The rows above, the manual, lib/README.md; tests/test_samples.py.
   * - F12
     - The written header kept the kit's ``date`` and ``revision``, so a library written by soleak claimed the kit's date (4 November 2025) and revision 0.1.4.
     - medium
     - The revision names soleak's version and the kit revision it read, the date is that of soleak's version, and the comment names the kit's date and revision. A kit library without them stops the write.
     - tests/test_liberty_revision.py, tests/test_liberty_written.py.
   * - F13
     - Refined tables with up to 9 points overrode the indices of the kit's template TIMING_DELAY_7x7ds1.
     - low
     - A table whose size differs from its template's takes a template named for its size, such as TIMING_DELAY_7x9. ``soleak merge`` joins libraries whose templates differ, keeping the first input's indices only where every table carries its own.
     - tests/test_liberty_templates.py, tests/test_liberty_written.py (OpenSTA reads a written 7x9 table with no warning).
   * - G1
     - The plan named no edit of the library's name, operating conditions, nom_voltage or nom_temperature, so a target library would keep the anchor's 1.2 V and OpenSTA's power would scale by (1.2/0.9)². The kit's default_cell_leakage_power of 0 stayed in the header and gave every cell a leakage figure, which the pending-row rule did not read.
     - high
     - The renaming was built (``rename_corner``) and is now in the manual. The write step removes default_cell_leakage_power and default_leakage_power_density, and the pending-row rule counts them as leakage.
     - tests/test_liberty_written.py, tests/test_liberty_operations.py, tests/test_accuracy_rows.py.
   * - G2
     - No setup, hold, recovery, removal or min_pulse_width group is written, so OpenSTA checks nothing at a flip-flop's D: a register-to-register path that misses by 0.05 ns with the kit's library reports no path.
     - high
     - Not fixed: constraints are not built and stand on the list. The library's comment says that STA checks no setup or hold on these cells, and nothing is released while the list holds a row.
     - ``unbuilt:constraints:sg13g2_dfrbp_2``; sign-off's liberty check notes the missing setup and hold.
   * - G3
     - In D's held states with RESET_B low a node of the input stage floats, and the first rise after power-up draws less charge than later ones (0.951 against 1.033 fF at typ_1p20V_25C in the reviewer's run). Both methods reached the state by the same sequence and agreed by sharing that history, and the written least value of rise_capacitance_range was that first rise.
     - medium
     - Both methods cycle the pin once, unmeasured, before the measured rise and fall.
     - tests/test_capacitance.py, test_probes_cycle_once_then_rise_and_fall; tests/test_capacitance_second.py, test_sources_reach_each_held_state_before_the_window; the capacitance lines of ``soleak check``.
   * - G4
     - The two capacitance methods share the held states, so a state that the enumeration misses escapes both.
     - medium
     - Not fixed: the second method has its own selection, and the held states of both come from the cell's description, which the rail checks confirm in simulation for every state used. A missing state stands as a weakness.
     - ``weakness:capacitance_held_states``; tests/test_capacitance.py, test_held_states_of_dfrbp.
   * - G5
     - A pending row in other words than the gates' (``unbuilt:pin_charge:D``, ``unbuilt:t50:Q``) would stand whatever the libraries carry.
     - medium
     - Own rows take the prefix unbuilt or weakness, and an unbuilt row names a part from a closed list; any other row fails. A row whose cell is misspelt names no cell and is judged for every cell, so it fails too.
     - tests/test_accuracy_rows.py.
   * - G6
     - ``smallest_load`` or ``largest_load`` on a row could exempt any gate.
     - low
     - Already handled: the load ends act only on solver rows.
     - tests/test_accuracy_rows.py, test_load_end_on_a_row_of_another_gate_does_not_exempt_it.
   * - G7
     - ngspice sets two threads unless num_threads is set, and the kit's .spiceinit does not set it.
     - medium
     - Already handled: every deck template sets num_threads=1 before its analysis, and a running cell deck showed one thread in /proc.
     - The deck templates under soleak/spice/decks/.
   * - G8
     - A pool a process under ``make -j``, or a CPU quota that the affinity does not show, would put more ngspice runs than cores.
     - medium
     - Partly handled: the Makefile passes no job count unless JOBS is set, and the README runs make with -j1. A CPU quota is not read.
     - tests/test_make.py, tests/test_runner.py.
   * - G9
     - The fault copy's cost is counted by no budget of the main build: pull_down_doubled characterises the anchor of sg13g2_dfrbp_2 again.
     - medium
     - Not changed: the copy's own ``soleak check`` judges its counts against ``budget.toml``, and its wall time is measured on two cores in the closing note of each issue (H8).
     - The CI wall time.
   * - G10
     - A committed library in lib/ could outlive its cell being left out.
     - medium
     - Already handled: ``soleak samples`` removes the sample of a cell that is left out and lists it so, and sign-off's rebuilt check compares every committed library with the build.
     - tests/test_samples.py; sign-off, check rebuilt.
   * - G11
     - The cell decks keep ngspice's default chgtol of 1e-14 C, above the charge of a light-load output, and the fixed sample's direct runs share the options, so a bias of the light-load transitions cannot show there.
     - low
     - Not fixed: a tighter chgtol doubles the cost of every cell deck. The bias is measured by a probe and stands as a weakness within the 2 ps floor.
     - ``weakness:light_load_numerics``; tests/cases/probes/timing_numerics.sh.
   * - G12
     - Merge keeps the first input's template indices, so the input order could change the file.
     - low
     - Already handled: ``soleak merge`` takes its inputs in the order given, and the build's rule gives the cell libraries in byte order of their names.
     - The Makefile's rule for ``build/lib/CORNER.lib``; tests/test_make.py.
   * - G13
     - A sign-off liberty row other than a cell's presence could stand for an OpenSTA or Yosys warning.
     - low
     - Not changed: sign-off requires a failing item under such a row, and nothing is released while the list holds one.
     - Sign-off's pending rules.
   * - G14
     - A changed model file reached through an include, or a folder of a killed run, could be reused.
     - low
     - Already handled: the key digests every file of the kit's model and OSDI folders, and a folder is reused only with its result stamp, written after the run succeeded.
     - soleak/spice/runner.py, environment_digest and the result stamp; tests/test_runner.py for a changed deck, file or output.
   * - G15
     - A corner whose cells are all left out could write a library with no cells.
     - low
     - Already handled: sign-off's liberty check fails each absent cell unless it stands on the list with its measured error.
     - Sign-off, check liberty.
   * - G16
     - The leakage probe's 805 and 563 pW named no commit.
     - low
     - The probe was run again and its command and commit are given.
     - P1; signoff/pending.
   * - G17
     - The plan did not say that sign-off prints as it goes.
     - low
     - Built in F9 and now in the manual.
     - tests/test_make.py.
   * - B1
     - The grammar refused the kit's sg13g2_sram Liberty, whose bus pins are named with a range such as ``A_ADDR[7:0]``, and the sg13g2_io_dummy and sg13g2_sram files, which leave out semicolons.
     - high
     - A bus range terminal, and the semicolon of a statement may be left out, as OpenSTA reads it.
     - tests/test_liberty_kit.py reads all 97 Liberty files of the kit.
   * - B2
     - The LALR parser over the whole text of the typical corner took 0.66 of liberty-parser's time, against a goal of at most 0.5 (``benchmarks/parse_speed.py`` with soleak of commit 18bdca9).
     - medium
     - The reader takes a statement a match with patterns from the grammar's terminals and runs the LALR parser only to place an error. 0.15 of liberty-parser's time on commit 1c2cae1.
     - The benchmark; the two readers compared in tests/test_liberty_kit.py and tests/test_liberty_mutants.py.
   * - B3
     - A number that is not one, such as ``capacitance : 0.0O2``, was read as text and failed only where a step used it, without a place.
     - medium
     - The reader requires a number in Liberty's float attributes and in table lists, and names the item's place.
     - tests/test_liberty_parse.py.
   * - B4
     - ``soleak scale`` named the build step that rescales a cell to a target corner, so no command could scale chosen tables of a Liberty file.
     - medium
     - The build step is ``soleak rescale``; ``soleak scale`` edits tables chosen by cell, pin, related_pin, timing_type and table name.
     - tests/test_liberty_commands.py, tests/test_make.py.
   * - L1
     - subset, rename-corner and a selector scale were missing as commands, and no test ran each operation on the six CI cells of every corner.
     - high
     - Built in another branch while the review ran: the commands and the preservation test over the six shipped corners.
     - tests/test_liberty_commands.py.
   * - L2
     - Merge compares the header's date, so libraries written on different days would refuse to merge.
     - high
     - No change. The written date is the date of soleak's version, not of the write, so one build writes one date. Libraries of two soleak versions are refused on purpose.
     - tests/test_liberty_revision.py.
   * - L3
     - ``set_table`` declares a whole table, so a changed index passes as declared.
     - high
     - No change to set_table, which writes a measured table with its own indices on purpose. The scale operation declares only values, so an index it changed is refused.
     - tests/test_liberty_commands.py and tests/test_liberty_operations.py, the index changed after a scale.
   * - L4
     - Five significant digits lost a digit of the kit's six: a scale by 1 changed 0.530652 to 0.53065.
     - medium
     - A scaled value keeps the significant digits of the value it multiplies, at least five. The precision of written leakage against the convention's 1e-5 is decided with leakage (``unbuilt:leakage:sg13g2_dfrbp_2``).
     - tests/test_liberty_operations.py, tests/test_liberty_commands.py.
   * - L5
     - An edit that removes a pin still named by a function or related_pin wrote a library on which OpenSTA 3.1.0 stopped with a segmentation fault.
     - high
     - The writer refuses a name that is no pin, bus, bundle or state variable of its cell.
     - tests/test_liberty_references.py.
   * - L6
     - A table that takes its indices from its template, as the four tables of pin pad of sg13g2_IOPadAnalog do, could not be read.
     - medium
     - read_table takes the missing indices from the template and checks the shape.
     - tests/test_liberty_tables.py.
   * - L7
     - The place of a missing brace came from indentation, which the kit's sg13g2_sram files do not keep, so it named the wrong group.
     - medium
     - A group that opens inside an open group of its own type gives the two lines between which the brace is missing. The indentation remains as a named clue.
     - tests/test_liberty_mutants.py, 60 deleted braces.
   * - L8
     - A bad number inside a table of several lines was placed at ``values (``.
     - low
     - The item's own line and column.
     - tests/test_liberty_parse.py.
   * - L9
     - ``soleak merge`` merges a file of 50 KB or more, and 7 of the kit's cells cut alone exceed 50 KB.
     - medium
     - No change. The limit is the build's, on each cell library that the write step makes. The one cell written so far, sg13g2_dfrbp_2, takes about 19 KB (the samples in ``lib/``). Merge is a general command without a limit.
     - tests/test_liberty_written.py.
   * - L10
     - Header.read refuses a library without thresholds or slew_derate_from_library, which Liberty defaults.
     - low
     - No change. The characteriser takes its thresholds from the kit's header and types none in, so a library without them is refused by name.
     - tests/test_liberty_header.py.
   * - L11
     - rename-corner left the input_voltage and output_voltage groups of an sg13g2_io library at the old supply.
     - low
     - rename-corner refuses a library with such groups. nom_process stays, since the kit writes 1 at every corner.
     - tests/test_liberty_operations.py, tests/test_liberty_commands.py.
   * - L12
     - default_max_capacitance, the k factors of sg13g2_sram and the pad levels of sg13g2_io were not checked as numbers.
     - low
     - Added to the float attributes.
     - tests/test_liberty_kit.py reads every kit file with them.
   * - L13
     - OpenSTA reads a complex attribute without its semicolon, ``};`` and ``!(A B)``, which soleak refused. It also reads a trailing comma in a table row.
     - low
     - The first three are read. A trailing comma is still refused as an empty item.
     - tests/test_liberty_parse.py, tests/test_expressions.py. The trailing comma stands on ``signoff/pending`` (``weakness:trailing_comma``).
   * - L14
     - ``cell (inv#1)`` was read and written bare, and OpenSTA stops with a syntax error on the written file.
     - medium
     - A bare value holds only the characters that OpenSTA reads, so the reader refuses it with its place.
     - tests/test_liberty_parse.py.
   * - L15
     - Where the printed text did not parse, the message named a deleted temporary file.
     - low
     - The message names the line and the statement it was printed from.
     - tests/test_liberty_write.py.
   * - D1
     - The ratio comes from a gate step on the output device. Where an input pin drives the output device directly, the slope of delay over load follows the input ramp. On sg13g2_inv_1 at sensor_standby with an input transition of 2.507 ns the slope ratio was 1.29 to 1.33 against the 2.011 used, and the scaled delay at 300 fF came out 34% high.
     - high
     - The output device is modelled only where an internal stage drives it, and a cell whose output device has an input pin on its gate is refused with that reason. Every cell of the CI set drives its outputs from an internal node.
     - tests/test_netlist.py.
   * - D2
     - The output device was chosen by output pin and edge alone. On sg13g2_a21oi_1 the fall of Y from A1 runs through the stack of XN1 and XN2, but was scaled with XN0, the single device of B1, which put the delay at 300 fF 7.3% low at sensor_standby.
     - high
     - A pin that more than one device of the edge's polarity touches is refused, naming the devices.
     - tests/test_netlist.py.
   * - D3
     - 28 of the kit's 84 cells have an output edge with no single device to the rail or with several, among them every nand, nor, einvn and ebufn, and the plan did not say what becomes of them.
     - medium
     - The devices step stops with the netlist's message, which names the pin, the rail and the devices. These cells lie outside the sequential cells that the project characterises.
     - tests/test_netlist.py, with made cells and the kit's sg13g2_a21oi_1 and sg13g2_inv_1.
   * - D4
     - The hv flavours are swept at the corner's supply, near their threshold. sg13_hv_nmos gave 17.6 kohm um at 1.2 V and 49.5 kohm um at 0.9 V, against 4.76 kohm um at 3.3 V.
     - medium
     - The manual says that every flavour is swept at the corner's supply, the supply of the core cells, so that the hv figures are those of an hv device on that supply and not at its rating. No corner of the project names an IO supply.
     - The manual, section Switching resistance and the solver.
   * - D5
     - The 25% playback cannot catch an error in Cd or Qg, and since Cg averages the gate charge over the whole swing while the loads stay in inversion, the model runs 6% to 23% fast, so at sg13_hv_pmos an R or Cg up to 1.6 times too high would pass.
     - medium
     - The playback is stated to catch a factor of 2 in R or Cg and the other polarity's R, and no more. Cd and Qg each have a second method in the tests, and the solver at 1 fF carries Qg. The limit stands as ``weakness:playback_reach``.
     - tests/test_devices_ngspice.py (Cd at three bias points, Qg against the small-signal coupling), tests/test_flavours_ngspice.py.
   * - D6
     - The 2 ps floor of the solver bound is about 45% of t50 at 1 fF. With the drain capacitance of XN16 deleted the solver misses by 1.50 to 1.56 ps at the three loads of its tables at typ_1p20V_25C and passes, and a halved drain capacitance passes at both corners.
     - low
     - The floor is the specification's bound and stays. The drain capacitance has its own second method, small-signal within 1% at three bias points, but only for XN16 and XP16 at typ_1p20V_25C, and the limit stands as ``weakness:light_load_floor``.
     - tests/test_devices_ngspice.py, test_sweep_one_device.
   * - D7
     - The gate held the anchor's and the target's t50 each to 5%, while the figure written is their ratio, so two opposite misses of 4.9% would pass with a ratio 10% off.
     - low
     - ``soleak check`` also holds the solver's ratio of t50 and of transition at each ratio's load to the ratio of the two ngspice transients within 5%, and a miss leaves the cell out at that target. The fixed sample judges the written tables, where the t50 ratio and the slope ratio part.
     - tests/test_gate_check.py.
   * - D8
     - A check record that was never written could pass, since the report lists only the cells whose devices step has run.
     - medium
     - ``soleak check`` reads the devices file of every cell and corner it is given, and every output device and edge needs a check at the smallest, middle and largest load of its tables. A missing file or record fails.
     - tests/test_gate_check.py.
   * - D9
     - The requirement asks for R_switch rising and falling of each flavour, and the report gives one edge a flavour.
     - low
     - On one curve the rising and the falling range cover the same |Vds| from Vdd/2 to Vdd and give the same R_switch (R8), so each flavour gives that of the edge it drives, falling for nmos and rising for pmos. The manual says so.
     - tests/test_rswitch.py, the mirrored curve.
   * - D10
     - The plan did not name the tests that put the range ends just inside and just past Vdd/2.
     - low
     - The manual names them.
     - tests/test_rswitch.py and tests/test_solver.py, the range-end tests.
   * - D11
     - The 10% check of R_switch C ln 2 ran only at the cells' middle loads, so the flavours' R, the figure the report gives per um, was tested only by the 25% playback. The wrong-side reading gives 0.39 to 0.56 times the resistance across the flavours.
     - low
     - ``soleak check`` holds R_switch C ln 2 of every flavour at 100 fF, where the gate step's charge matters least, to 10% of the ngspice t50.
     - tests/test_gate_check.py, ``soleak check``.
   * - U1
     - An output that is one of the inputs destroyed the input. ``soleak subset in.lib -o in.lib --cells sg13g2_dlhq_1`` printed ``wrote in.lib: 1 cell``, exited 0 and left one cell, and ``scale X -o X``, ``merge -o X Y X``, ``./X`` and a symbolic link to X did the same.
     - high
     - Every edit command writes through ``write`` in ``soleak/edit.py`` with the files it read, the corner file, skeleton and factor table included. An output with the resolved path of an input, or with its device and inode where both exist, is refused before the writer runs, and the message names both paths.
     - tests/test_liberty_commands.py, test_an_output_that_is_an_input_is_refused (same name, ``./X`` either side, a symbolic link either side, a hard link, an absolute path, merge, rename-corner onto its corner file, scale onto its factor table), test_a_header_onto_its_skeleton_is_refused and test_an_output_beside_its_input_is_written.
   * - U2
     - Every output dropped every comment, the kit's Apache License 2.0 notice included, which the licence requires a derived work to keep. A subset of the kit's typical corner and the written cell libraries of ``lib/`` held no notice.
     - high
     - The library group keeps the comments before ``library (`` exactly as written as its notice, and the writer prints them at the head of the file and compares them on reading back. Every operation keeps the notice of its source, a merge keeps each distinct notice once in input order, and the writer refuses an output that lacks a source's notice. Comments inside the library are still not kept.
     - tests/test_liberty_notice.py, among them test_a_subset_of_the_kit_holds_its_notice and test_the_written_cell_library_and_its_merge_hold_the_kit_notice on the write step from made-up tables. test_every_committed_sample_holds_the_kit_notice fails until ``lib/`` is rebuilt by a build of this change.
   * - U3
     - ``soleak rename-corner a.lib -o s.lib --corner sensor_standby`` failed outside the checkout with ``no corner file corners/sensor_standby.toml``, while the README shows this form, and merge ``--header`` looked its corner up the same way.
     - medium
     - The corner files stay in ``corners/`` and are installed as ``soleak.corner_files`` by a package-dir mapping. A name ending in ``.toml`` or holding a path separator is read as given, else NAME is ``corners/NAME.toml`` of the current folder and then the shipped corner, for load_corner, anchor_corner and merge ``--header`` alike. The error names every folder searched, and ``--help`` and the README say where a corner is found.
     - tests/test_corners.py, the lookup tests; tests/test_liberty_commands.py, test_rename_corner_finds_a_shipped_corner_outside_the_checkout, test_the_installed_command_renames_outside_the_checkout, test_the_header_alone_outside_the_checkout and test_an_unknown_corner_fails_and_names_the_folders_searched; tests/test_package.py, the wheel from ``pip wheel --no-deps --no-build-isolation`` holds the corner files and renames by a corner name outside the checkout.
   * - U4
     - A Latin-1 byte in a comment refused the whole file with "'utf-8' codec can't decode byte ... in position N", while OpenSTA reads it, and a binary file got the same message with a byte position.
     - medium
     - The reader decodes the bytes with surrogateescape and takes a byte that is not UTF-8 in comments and strings, and the writer prints it back as the same byte. A NUL byte anywhere, or such a byte or a control character elsewhere, refuses the file with its line and column, ``not Liberty text: byte 0x1f`` for a gzip file. The manual gives what OpenSTA does with each.
     - tests/test_liberty_bytes.py, the Latin-1 cases, the NUL cases and the gzip copy of small.lib, and its sta tests of OpenSTA.
   * - U5
     - ``-o`` onto an existing folder ended in a Python traceback (IsADirectoryError), and an output in a folder that cannot hold a file, such as ``/proc``, in another (FileNotFoundError).
     - medium
     - The writer refuses an output that is a folder or no regular file and turns its own file-system errors into refusals naming the output, with the temporary file removed. The command line turns any other OSError into ``soleak COMMAND: PATH: reason`` with exit status 1.
     - tests/test_liberty_commands.py, test_an_output_that_cannot_be_written_fails_in_one_line (a folder, a parent that is a file, a pipe, a name too long, each with the folder listed before and after), test_a_failed_replace_leaves_no_file and test_a_file_system_error_is_one_line.
   * - U6
     - ``soleak scale --factor 1e308`` wrote values that OpenSTA refuses with ``is not a float``, since a product was only held finite as a double while OpenSTA reads single precision.
     - medium
     - A product whose printed text OpenSTA would read as infinite or, not being zero, as zero is refused, and so is a product that is zero where its value is not. The limits are the halfway points 2^128 - 2^103 and 2^-150 that ``tests/cases/probes/opensta_float_range.sh`` found with OpenSTA 3.1.0. The message names the first table entry by its path, row and column.
     - tests/test_liberty_operations.py, test_the_limits_of_what_opensta_reads, the tests of products just inside and just past each limit, test_scale_refuses_a_product_that_underflows_to_zero, test_scale_refuses_a_product_that_is_not_finite, test_scale_names_the_first_entry_that_opensta_would_not_read (both orders) and the sta tests test_opensta_reads_what_the_limits_let_through and test_opensta_reads_the_products_just_inside_the_limits; tests/test_liberty_commands.py, test_scale_refuses_a_factor_whose_products_opensta_cannot_read and test_scale_of_a_kit_library_by_1e308_is_refused.
   * - U7
     - The inputs and the options ``--cells``, ``--cell``, ``--pin``, ``--related-pin``, ``--timing-type``, ``--table`` and ``--factor`` had no help text and there was no ``--version``. ``soleak subset --cells X a.lib -o o.lib`` took a.lib for a cell and then asked for the input.
     - low
     - Every argument and option has help text, ``soleak --version`` prints the version, and every option of names takes blank-separated or comma lists that end at the next option or at an argument naming an existing file, which then serves as the input.
     - tests/test_cli.py, test_every_argument_and_option_has_help, test_version, test_subset_with_the_cells_before_the_input, test_scale_with_the_choices_before_the_input and the tests of lists.
   * - U8
     - Three sky130 io libraries on this machine read and OpenSTA reads them without a warning, but their write was refused. In sky130_ef_io__gpiov2_pad_tt_tt_025C_1v80_3v30.lib bus DM names vccd and vssd beside the pg_pins VCCD and VSSD, and the two sky130_dummy_io.lib files name a VDDC that no pg_pin has.
     - low
     - A wrong name that a source holds at the same group path and attribute is written as read, with a warning on standard error that names the file, the group path with its cell and the attribute and says that the source holds it. A wrong name that the edit leaves is still refused, and a write without a list of warnings refuses.
     - tests/test_liberty_held_names.py on tests/cases/liberty/power_pins_held.lib and on the sky130A file, and the sweep of all three by ``tests/cases/probes/liberty_sweep.py`` in the manual.
   * - U9
     - OpenSTA 3.1.0 warned on or stopped at 202 of the 300 one-character or one-line mutants of a two-cell subset of the typical corner (sg13g2_dfrbp_2 and sg13g2_dlhq_1, the draw of tests/test_liberty_conformance.py, seed 20261221), and soleak of commit 9f53291 read and wrote 56 of them. 41 held a table whose rows or values in a row did not fit its axes (``cell_fall has 8 rows but axis has 7``), 4 a ``values ()`` left by a deleted last row, on which OpenSTA stopped with a segmentation fault, 3 an index that did not rise, 3 a template that was not defined, and one each an unsupported axis variable, a table without values, a leakage_power group without value, an unknown timing_type and a delay table without its transition table. On ``tests/cases/liberty/conforming.lib`` with one change each, soleak also wrote a timing group without related_pin, a wire load named but not defined, a unit OpenSTA does not read and statement names such as ``fanout._length`` and ``default_wire_load_m.de``, since the grammar's NAME allowed ``.``, ``[`` and ``]``. In the other direction soleak refused values apart by blanks, ``"0.685115 1.01808"``, which OpenSTA reads as two numbers, and a trailing comma (L13).
     - medium
     - ``soleak/liberty/conformance.py`` checks the library as OpenSTA reads it, called by the reader, and refuses the first finding in the text with its line, column and group path: tables against their own or their template's indices, indices rising strictly in single precision, templates of the table's kind defined before its cell, related_pin except for the four timing types that OpenSTA reads without one, template variables, timing types and senses, units, and the wire loads, selection and operating conditions named in the header. NAME is a letter and then letters, digits and ``_`` up to a blank or a punctuation character, as OpenSTA's lexer reads it. A quoted number list is split at commas and blanks with empty items skipped, as OpenSTA splits it, and kept as its items joined by commas, so a scale splits it the same way. This reads L13's trailing comma, and ``weakness:trailing_comma`` goes from ``signoff/pending``. A tab or a plus sign in a list, on which OpenSTA warns, is refused. The mutant draw now leaves one of its 202 mutants written, the delay table without its transition table. That kind, and a form feed, a lone carriage return and a backslash that blanks part from its newline, on which OpenSTA stops and which the grammar's SPACE and CONTINUATION terminals read, stand as listed misses. The 744 Liberty files of the other kits read as before.
     - tests/test_liberty_conformance.py, the cases past and inside each limit, test_every_mutant_that_opensta_warns_on_is_refused and the listed misses in test_what_opensta_refuses_is_refused; tests/test_liberty_parse.py; the sweep of ``tests/cases/probes/liberty_sweep.py`` in the manual's section Liberty.
   * - U10
     - ``check_tables`` had no test with figures of its own. With the ngspice t50 replaced by the solver's in a copy, every fast test passed, and so did the ngspice tests ``test_solver_check_middle_load[Q-fall-XN16-typ_1p20V_25C]`` and ``test_solver_check_load_ends[Q-fall-1e-15-typ_1p20V_25C]``, which printed "solver 4.26 ps, ngspice 4.26 ps" where the unchanged copy prints 4.49 ps for ngspice (both run on commit 4aa671f). Every solver check would have compared the solver with itself.
     - high
     - ``tests/test_solver_check.py`` runs ``check_tables`` against a stand-in for ngspice that measures each meas line of the deck on a known output, an exponential of 1.3 times the solver's R C starting 3 ps after the gate step, and holds every figure to its own source. A measure that is not a positive time, and a batch with fewer results than decks, stop the check.
     - tests/test_solver_check.py, test_check_tables_takes_the_transient_measures and test_check_figures_with_a_slew, both edges.
   * - U11
     - No test passed a slew to ``check_tables`` or ``check_figures``. The ngspice transition set from the solver's own, or the slew thresholds taken in one order for both edges, passed every test.
     - high
     - The stand-in tests pass slew thresholds of 10% and 70%, which give different transitions on the two edges, and hold the transition of each edge to the stand-in's. A transition measured in the wrong order comes out negative and stops the check.
     - tests/test_solver_check.py, test_check_tables_takes_the_transient_measures and test_check_figures_with_a_slew, both edges.
   * - U12
     - ``check_record`` had no test, so its bound times 10 or its error times 0 passed every test, and ``gates.solver_line`` judged the error and bound written in the record.
     - high
     - One function, ``solver.compared``, writes a record's error, bound and verdict from the solver's and ngspice's figures, and ``solver.judged`` recomputes them for ``soleak check`` and for the write step's decision to leave a cell out. A record whose written error, bound or verdict differs from its figures fails the gate with a line that says so, and the write step refuses it. The playback's error is recomputed from the model's and ngspice's t50 in the same way.
     - tests/test_solver_check.py, test_check_record and test_check_record_at_its_bound; tests/test_gate_check.py, test_solver_record_that_disagrees_with_its_figures_fails, test_device_record_that_disagrees_with_its_figures_fails and test_flavour_playback_record_that_disagrees_with_its_figures_fails; tests/test_write_step.py, test_solver_at_its_bound and test_solver_record_that_disagrees_with_its_figures_is_refused.
   * - U13
     - R_switch C ln 2 held to the solver's t50 instead of ngspice's passed the tests of ``device_lines`` and ``flavour_lines``, since every fixture set the two equal.
     - medium
     - The fixtures give the solver's t50 an error of 1.5 ps against ngspice's, within the bound.
     - tests/test_gate_check.py, test_rc_ln2_at_the_middle_load and test_flavour_rc_ln2_at_the_largest_load.
   * - U14
     - The gate took the capacitance verdict from the pass flag of the sample, and the fixture always wrote a pass, so a gate that never saw a capacitance miss passed.
     - high
     - ``sample.judged_capacitance`` recomputes each of the seven compared figures' error from its written and direct values against 5%, for ``soleak check`` and for the write step. A miss leaves the cell out and must be listed with its error, and a record that contradicts itself fails.
     - tests/test_gate_check.py, test_capacitance_just_past_its_bound_leaves_the_cell_out, test_capacitance_just_inside_its_bound_passes and test_capacitance_record_that_disagrees_with_its_figures_fails; tests/test_write_step.py, test_capacitance_at_its_bound.
   * - U15
     - The listed error, the largest miss by magnitude, was tested only with misses of +5.2% and -3.0%, so the largest signed miss passed.
     - low
     - Misses of -6.0% and +5.2%, in both orders, must be listed as -6.0%.
     - tests/test_gate_check.py, test_worst_miss_by_magnitude.
   * - U16
     - ``sample.check`` had no test, so its miss condition loosened from a share of 1 to 1.5 passed.
     - high
     - ``sample.check`` runs with stand-ins for the direct runs and the second capacitance method, with a written value just past and just inside its bound, both signs, at 1 ns and at the 2 ps floor. A direct point that is missing or a figure that is not a number fails.
     - tests/test_sample.py, test_check_at_the_bound.
   * - U17
     - ``read_valid_range`` took a repeated ``L ... nmos`` entry in place of the first when the refusal was taken out, and a range of two equal sizes or a gate capacitance of zero passed with the refusal loosened, since no case had one.
     - medium
     - Cases of a repeated nmos length, of a length range from 0.5 to 0.5 um and of a gate capacitance of zero over half the ramp, each refused with its file and line or its point.
     - tests/test_flavours.py, test_conflicting_block_fails (twice_nmos.lib and equal.lib) and test_zero_gate_capacitance_fails.
   * - U18
     - Three gate-charge tests compared charges of about 1e-15 C with pytest's default absolute tolerance of 1e-12, so a charge returned as 0 or doubled passed.
     - medium
     - Each comparison takes an absolute tolerance of 1e-21 C.
     - tests/test_gate_charge.py, test_constant_coupling, test_coupling_that_grows_with_the_drive and test_coupling_with_the_conducting_current_is_negative.
   * - U19
     - The budget verdict held to twice its limit passed, since no test counted past a limit through ``soleak check``.
     - medium
     - Cases one transient past each limit of transients, instance-microseconds a millionth past each of theirs, and counts at each limit.
     - tests/test_gate_check.py, test_budget_just_past_its_limit_fails and test_budget_at_its_limit_passes.
   * - U20
     - ``signoff/pending`` had no row for two parts of the specification that are not built, the error histograms of each corner and the sg13g2_io pad leakage of the next release.
     - medium
     - Rows ``unbuilt:histograms`` and ``unbuilt:pad_leakage:sg13g2_io``. A pad_leakage row fails where a written library carries leakage of a cell of the kit's sg13g2_io Liberty, and a histograms row fails as stale once the build has written ``build/reports/histograms.CORNER.png``.
     - tests/test_accuracy_rows.py, the pad_leakage and histograms tests and test_project_pending_list_stands_beside_a_written_timing_library; tests/test_gate_check.py, the histograms tests.
   * - U21
     - ``soleak check``, the write step and the scale report took the fixed sample's misses from the list that the sample step wrote and did not judge its rows again. A sample whose rows held a miss of 6% beside an empty list passed the gate and was written (the listed miss ``test_sample_miss_written_in_the_rows_alone_fails``).
     - high
     - ``sample.judged_rows`` recomputes each row's error, bound and share from its written and direct values, with the 2 ps of the bound in the time unit of the cell's skeleton, and takes the misses and the worst row from them. ``steps.judged_sample`` reads the time unit and serves the gate, the write step and the scale report. A sample whose list of misses, worst row or a row's error, bound or share differs from its rows fails the gate and stops the write step and the report, and a sample without rows or with a row figure that is not a number stops all three.
     - tests/test_gate_check.py, test_sample_miss_written_in_the_rows_alone_fails, test_sample_row_just_past_its_bound_leaves_the_cell_out, test_sample_row_just_inside_its_bound_passes, test_sample_misses_that_disagree_with_the_rows_fail, test_sample_floor_is_in_the_skeletons_time_unit and test_garbled_sample_row_fails; tests/test_write_step.py, test_sample_at_its_bound and test_sample_misses_that_disagree_with_the_rows_are_refused; tests/test_scale_report.py.
   * - U22
     - ``soleak check`` counted a miss of the solver's t50 or transition ratio against the ngspice ratio (design review D7) as a miss of the cell, while the write step did not leave the cell out for it, so such a build wrote the cell and then failed the check.
     - medium
     - ``steps.solver_verdicts`` judges every check at each ratio's load and each ratio, and both the gate and the write step take their misses from it. A ratio miss leaves the cell out at that target, and a ratio without its check at the anchor or the target stops the write step.
     - tests/test_write_step.py, test_ratio_at_its_bound and test_ratio_without_its_check_is_refused; tests/test_gate_check.py, test_ratio_just_past_its_bound_leaves_the_cell_out and test_ratio_just_inside_its_bound_passes; each with the ratio just past and just inside 5%, both signs and both orders of the anchor's and the target's checks.
   * - U23
     - The gate and the write step took the refinement misses from the list that the anchor step wrote in ``build/anchor/CELL.json``, although the file holds the simulated value of every simulated point and the written grid.
     - medium
     - ``steps.judged_refinement`` interpolates the written grid at every simulated point off it and holds a midpoint of the kit's grid, read from the skeleton, to 2.5% or 1 ps and any other point to 5% or 2 ps. An arc whose misses, or whose tables at the grid, differ from its simulated points fails the gate and stops the write step, and an arc without readable simulated points stops both.
     - tests/test_gate_check.py, test_refinement_just_past_its_limit_leaves_the_cell_out, test_refinement_just_inside_its_limit_passes, test_refinement_misses_that_disagree_with_the_simulated_points_fail, test_refinement_floor_is_in_the_skeletons_time_unit, test_written_table_that_differs_from_the_simulated_points_fails and test_garbled_anchor_record_fails; tests/test_write_step.py, test_refinement_at_its_limit, test_refinement_misses_that_disagree_with_the_simulated_points_are_refused and test_refiner_record_is_judged_alike.
   * - U24
     - After the kit's notice led the subset of tests/test_liberty_conformance.py, its fixed draw of 300 mutants held two that OpenSTA 3.1.0 warns on and soleak wrote, "combinational timing to an input port": mutant 83 deletes ``timing_type : min_pulse_width;`` and mutant 149 ``timing_type : hold_rising;``, each leaving a timing group of no timing_type, which is combinational, under an input pin. A direction that OpenSTA does not know, such as ``inpt``, on which it warns too, was also read.
     - medium
     - The check reads each pin's direction as OpenSTA does, the last direction of the pin or else that of its bus or bundle, and refuses a timing group of timing_type combinational, or of none, in an input pin, and a direction other than input, output, inout or internal. combinational_rise to an input and combinational to an inout pin are read, as OpenSTA reads them.
     - tests/test_liberty_conformance.py, combinational_to_an_input, combinational_named, direction_unknown, combinational_to_a_bit_of_an_input_bus, combinational_rise_to_an_input and combinational_to_an_inout, with OpenSTA's word on each (marked sta); test_every_mutant_that_opensta_warns_on_is_refused.
   * - U25
     - A related_pin that names an output, such as ``related_pin : "Q"`` in the setup group of pin D, was read, and OpenSTA warns "timing group from output port" (found while probing the direction rule of U24).
     - low
     - The check refuses a related_pin or related_bus_pins that names a pin of direction output, unless a three_state of that pin stands in a pin read before the timing group or in its own pin, as OpenSTA reads the pins in order, or a related bus of a bus or bundle, which OpenSTA takes bit by bit without the check.
     - tests/test_liberty_conformance.py, related_pin_an_output and related_pin_an_inout, with OpenSTA's word on each (marked sta).
   * - U26
     - Of a simple attribute stated twice in a group OpenSTA 3.1.0 takes the last, and the check took the first, so ``timing_type : rising_edge; timing_type : rising_edgee;``, a last related_pin that is empty and a last variable_1 that OpenSTA does not support were written, while the reverse orders were refused although OpenSTA reads them. The check also read every table of a name, and a unit or default wire load at every place, where OpenSTA reads the first table and the last attribute before each cell (found by probing OpenSTA with repeated statements).
     - medium
     - The check reads the last of a repeated simple attribute and the first of a repeated complex attribute or table group, but every ocv_sigma table, and of the library's attributes the last of each name among those that stand since the cell before, with the delay model read last before each cell.
     - tests/test_liberty_conformance.py, timing_type_repeated, related_pin_repeated_empty, variable_repeated, timing_type_repeated_after_an_unknown, unit_repeated_after_an_unknown and table_repeated_with_a_wrong_one; tests/test_liberty_names.py, test_the_last_of_a_repeated_name_is_checked.
   * - U27
     - The held-name rule of U8 kept every wrong name that a source holds, with a warning, and the rule of U9 refuses what OpenSTA warns on. A source whose function named no pin, ``function : "IQX"``, was written by ``soleak subset`` with a warning, and OpenSTA 3.1.0 warns "function references unknown port IQX" and stops with a segmentation fault. A bit outside its bus, ``function : "D[5]"`` of a bus of bits 1 to 0, was taken as a pin, an input of a statetable that names no port was not checked, and a garbled expression was refused only on write.
     - medium
     - A name that the source gets wrong is refused on read, at its attribute, where OpenSTA looks it up among the ports of the cell and warns on it or stops: function, three_state, when, the attributes of ff and latch groups, related_pin, related_bus_pins, related_pg_pin and the inputs of a statetable. Where OpenSTA reads it without a word, x_function, state_function, clocked_on_also, enable_also, related_power_pin and related_ground_pin, a pg_pin in an expression or a related pin, and a pin that is no pg_pin in related_pg_pin, the rule of U8 keeps it as read with a warning. A bit must lie within its bus_type's bits. The manual's section Liberty gives the rule in a table with the OpenSTA runs that decided it.
     - tests/test_liberty_names.py, a case of each kind refused and of each kind kept, with OpenSTA's word on each (marked sta); tests/test_liberty_references.py, test_a_bit_outside_its_bus_is_no_pin; tests/test_liberty_conformance.py, statetable_input_undefined and bit_outside_its_bus.
   * - U28
     - The grammar's SPACE terminal read a form feed and a carriage return that no line feed follows, and CONTINUATION a backslash that blanks part from its line end, on each of which OpenSTA 3.1.0 stops with a syntax error (the listed misses of U9), while the byte check let a form feed stand outside comments and strings. The expression reader took any space between tokens, so ``when : "!\fD"`` was written where OpenSTA stops with "when syntax error". In the other direction, ``area : 12.5;;`` was refused, which OpenSTA reads.
     - low
     - SPACE reads blanks, tabs, line feeds and a carriage return before a line feed, and CONTINUATION a backslash right before the line end, as OpenSTA's lexer. A form feed is a control character that only comments and strings may hold, ``not Liberty text: byte 0x0c``. Expressions take blanks and tabs between tokens. Any number of semicolons may follow a statement, as in OpenSTA's grammar, and one right after an opening brace is still refused. No Liberty file of the kit or of the other kits on this machine holds any of these forms.
     - tests/test_liberty_conformance.py, form_feed, carriage_return_alone, carriage_return_before_a_line_end, continuation_with_a_blank, form_feed_in_an_expression, semicolon_after_a_brace_that_opens, semicolons_after_a_statement, semicolons_after_a_group, form_feed_in_a_comment, tab_in_an_expression and test_line_ends_of_a_carriage_return_and_a_line_feed_are_read, with OpenSTA's word on each (marked sta); the sweep in the manual.
   * - U29
     - A gate timing group with cell_rise and without rise_transition, or the reverse, which OpenSTA warns on with "missing rise_transition", was read (a listed miss of U9), since ``tests/cases/liberty/small.lib`` and ``pad.lib`` were of that form.
     - low
     - small.lib and pad.lib hold the transition tables beside their delay tables, and the tests that choose or count their tables choose the tables that they count. The check refuses a timing group of a timing type that OpenSTA reads as a gate with one table of a pair and without the other, where a table group without a template name counts as absent, as OpenSTA reads it.
     - tests/test_liberty_conformance.py, delay_without_transition, transition_without_delay, delay_without_template_name and delay_alone_in_a_check, with OpenSTA's word on each (marked sta).
   * - U30
     - Warnings of OpenSTA 3.1.0 that no check read: a timing group without any table ("no table models found in timing group"), which small.lib and bus.lib held, a table whose template's axes its model does not take ("unsupported model axis"), such as a constraint table indexed by load, a bus_type that names no type group, a type group without bit_from, a bus without bus_type, on which OpenSTA stops with a segmentation fault, a scaling_factors that names no group, and a delay_model that OpenSTA does not know.
     - medium
     - The check refuses each at its place, with the templates, bus types and scaling factors known before each cell as OpenSTA reads them, and small.lib and bus.lib hold a table in every timing group. The axes of a receiver capacitance table, on which OpenSTA warns too, are not checked and stand as a listed miss, and braces in a number list, which OpenSTA reads and the reader refuses, stand as another.
     - tests/test_liberty_conformance.py, timing_without_tables, constraint_indexed_by_load, delay_indexed_by_a_constrained_pin, bus_type_undefined, bus_without_bus_type, type_without_bit_from, type_after_the_cell, scaling_factors_undefined, scaling_factors_after_the_cell, delay_model_unknown and the cases just inside, with OpenSTA's word on each (marked sta); the listed misses test_what_opensta_warns_on_is_refused and test_what_opensta_reads_is_read.
   * - U31
     - A folder given as input was reported as "no such Liberty file" by parse_file, and so by every edit command.
     - low
     - parse_file names a folder "is a folder, not a Liberty file", and a pipe or device "is no regular file", which it does not read, since such a file might never end.
     - tests/test_liberty_parse.py, test_a_folder_fails_as_a_folder and test_a_pipe_fails_as_no_regular_file; tests/test_liberty_commands.py, test_a_missing_or_garbled_input_fails_with_its_name_and_place for each command.
   * - S1
     - soleak/steps.py held every build step and the shared helpers, and soleak/reports/sample.py imported ``arc_of`` from it while it imported ``check`` back, a loop of imports. The fixed sample's direct runs and the capacitance second method ran ngspice from a module under reports/, and the device report measured the flavours. Followed from ``make_sample``, a corner name passed through 13 modules.
     - medium
     - One module a build step under ``soleak/steps/``, the build's paths and JSON in ``soleak/records.py``, the verdicts of the records in ``soleak/verdicts.py``, the direct runs in ``soleak/characterise/sample.py``, the second method's measurement in ``soleak/characterise/capacitance.py`` and the flavour measurement in the devices step. The rules of the layout are checked by ``tests/import_graph.py``, which finds the old loop on the tree of b6ef5f2.
     - tests/test_imports.py, test_soleak_keeps_its_layout and test_the_planted_loop_fails_in_a_copy; the fault ``import_loop`` of signoff/anchor.toml; the rendered decks of fresh builds of 9f53291, b6ef5f2 and the new layout compared file by file.
   * - S2
     - The planted loop as a ``[[fault]]`` fails tests/test_faults.py on a good tree, since that test requires every fault's command to plan a build step and one ``soleak check`` line, and every patch under tests/faults/ to have an entry.
     - high
     - tests/test_faults.py tells a fault of the layout, whose command is ``make check-imports``, from a fault of the build. A fault of the layout must plan no soleak command. The tests of the build's faults are unchanged and run on those faults only.
     - tests/test_faults.py, test_a_fault_of_the_layout_plans_no_step and test_there_are_faults_of_the_build.
   * - S3
     - ``soleak.steps`` was missing from the explicit package list of pyproject.toml, so a wheel held none of the step modules and an installed soleak could run no command.
     - high
     - The package list names ``soleak.steps``.
     - tests/test_package.py, test_the_wheel_holds_every_source_file and test_the_installed_wheel_finds_its_corners_outside_the_checkout.
   * - S4
     - A rule that only looks at what a report names would pass a report that reaches a step, and so a runner, through another module, or that runs ngspice with a runner made elsewhere.
     - high
     - A module under reports/ may reach no module of ``soleak/steps/`` directly or through others, the paths and JSON stand outside the steps in ``soleak/records.py``, and only ``soleak/steps/runs.py`` makes a Runner. A report still reaches ``soleak/spice/runner.py`` through modules whose names it reads, such as the flavours' names in ``soleak/devices/flavours.py``, which the rules allow.
     - tests/test_imports.py, test_a_report_that_reaches_a_step_through_another_module_fails and test_a_runner_made_outside_the_runs_module_fails.
   * - S5
     - Reading ``from P import N`` as an import of P finds a loop in the unchanged Liberty package and misses a Liberty module that imports ``from soleak import steps``. Reading only the named module misses a package ``__init__`` that re-exports its modules, which crashed a stand-in tree on the order of its imports.
     - medium
     - ``from P import N`` is an import of the module P.N where there is one, relative imports are resolved, and an import of a module counts as one of each package above it but the importer's own. The package's ``__init__`` imports nothing of soleak, and another package's ``__init__`` only its own modules. Each module is imported alone in a fresh interpreter.
     - tests/test_imports.py, test_from_a_package_import_a_module_is_an_import_of_the_module, test_a_module_that_imports_from_its_own_package_init_forms_no_loop, test_an_import_runs_the_package_above_the_module, test_the_init_of_the_package_imports_nothing_of_it and test_every_module_of_soleak_imports_alone.
   * - S6
     - The plan compared the new build with the committed reports and samples, which older commits made, and with the records of 9f53291, before the write verdict changed, so that a difference could predate the split or hide in it.
     - medium
     - Fresh builds of b6ef5f2, the parent of the split, and of the new layout are compared file by file under build/ and in their printed output, beside the decks of a fresh build of 9f53291. Only the commit hash is masked.
     - The comparison named in the closing note of the split.
   * - S7
     - A test of the planted loop could pass without the loop, if the patch did not apply or the check read another tree.
     - medium
     - The test checks the copy before the patch, requires the patch to apply, and requires the loop and the measurement breach that name both planted modules. The check takes the package folder as its argument.
     - tests/test_imports.py, test_the_planted_loop_fails_in_a_copy.
   * - S8
     - The plan changed no document, though the manual's gate table named soleak/steps.py and reports/sample.py, the README's layout table named neither the steps nor the gates, and the step table called the rescale step scale.
     - medium
     - The manual has a layout table and the rules of the imports under Design, the gate table names ``verdicts.py``, the step table names rescale beside the runner's name scale, and the README's layout table follows the modules.
     - doc/manual.rst, Design and Checks and gates; README.md, Layout.
   * - S9
     - The refinement's limit and the accuracy bound were written out in characterise/arcs.py and again in the verdict that recomputes the refinement and the fixed sample.
     - medium
     - ``refine_limit`` and ``accuracy_bound`` in ``soleak/characterise/arcs.py`` serve the refinement and ``soleak/verdicts.py``. ``missed_errors`` lists the errors of a cell's misses for ``soleak check`` beside ``omission_reasons``, which the write step and the scale report take. Each record is still judged on two paths, by ``write_verdict``, which stops on a record that contradicts itself, and by ``soleak check``, which prints it as a failed line and goes on, both with the same judging functions. The verdicts stand in one module of 17 functions, to be split by record when leakage adds its own.
     - tests/test_sample.py, tests/test_refine.py and tests/test_write_step.py, unchanged but for import paths; tests/test_write_step.py, test_each_miss_gives_its_error_and_its_reason and test_misses_are_listed_in_the_order_of_the_records.
   * - S10
     - SampleError had no planned home, and two classes would break the tests that catch one class from ``points``, ``error_of``, ``worst`` and ``check``.
     - medium
     - One SampleError in ``soleak/characterise/sample.py``, which the verdicts and the sample step import.
     - tests/test_sample.py, test_points_of_a_one_entry_axis_fail and test_check_without_a_direct_point_fails.
   * - S11
     - The plan kept the capacitance second method in the sample step.
     - low
     - ``second_method`` in ``soleak/characterise/capacitance.py`` chooses the pin and runs the slow ramp with the kit's SPICE file. The sample step compares its figures.
     - tests/test_capacitance_second.py, test_the_gate_runs_the_second_method_at_the_compared_pin.
   * - S12
     - A module that binds ``BUILD`` by name, as gates.py did in its default arguments, keeps the build folder of its import, so a test that changes the folder would write into ./build.
     - low
     - Every module reads ``records.BUILD`` when it makes a path, gates.py included, and the check refuses an import of ``BUILD`` by name.
     - tests/test_imports.py, test_the_build_folder_imported_by_name_fails and test_soleak_keeps_its_layout.
   * - S13
     - The layers point both ways: the skeleton and devices steps call the kit findings and the device report, the edit commands take ``header_only`` and the gates ``SIZE_LIMIT`` from the write step.
     - low
     - The paths and JSON left the steps, so that no report reaches a step. A step still writes its report as part of its command, and the edit commands and the gates still import the write step, which imports no report and no gate.
     - tests/test_imports.py, test_soleak_keeps_its_layout.
   * - S14
     - The fixed sample's bound and the bound of the refinement's other points are one constant, so a change of the refinement would move the sample's verdict.
     - low
     - Kept as one constant on purpose. Both are the specification's accuracy bound of 5% or 2 ps, given once as ``BOUND_PCT`` and ``BOUND_PS`` in ``soleak/characterise/arcs.py``, and the refinement's own limit is ``REFINE_PCT`` and ``REFINE_PS``.
     - tests/test_sample.py, test_bounds_are_the_designs.
   * - K1
     - An own row naming the median gate stood on ``signoff/pending`` wherever no written library carried timing tables, as ``unbuilt:median:typ_1p50V_25C`` beside a library without tables, though the gate judges the single-ratio tables, which no library carries.
     - medium
     - A row that names median is an accuracy row whatever the written libraries carry, so ``soleak check`` and ``.ci/run`` fail on it. The single-ratio gate of each validation corner reads no pending row.
     - tests/test_accuracy_rows.py, test_median_rows_always_fail.
   * - K2
     - The histograms of a corner were one file, ``build/reports/histograms.CORNER.png``, and the row ``unbuilt:histograms`` stood for every corner. Once ``soleak report`` writes the histograms of the scaled corners, ``soleak check`` would fail that row as stale although the anchor's histograms are still not written.
     - medium
     - ``HISTOGRAMS`` is ``reports/histograms.{corner}.{reference}.png``, with the reference kit or direct, and ``histogram_files`` reads the corner and reference of each file. A row may name corners and references. The row stood as ``unbuilt:histograms:typ_1p20V_25C`` for the anchor's histograms alone, until ``soleak report`` wrote those too, with the written tables alone, and the row left the list.
     - tests/test_accuracy_rows.py, test_histograms_row_is_stale_once_a_histogram_is_written, test_read_finds_the_kits_pad_cells_and_the_written_histograms and test_project_pending_list_stands_beside_a_written_timing_library; tests/test_gate_check.py, test_histograms_row_fails_once_a_histogram_is_written; tests/test_kit_comparison.py, test_report_of_the_anchor_compares_the_written_tables_with_the_direct_runs.
   * - K3
     - The scale step's records hold their tables in the units of the cell's skeleton, the anchor's kit library. A kit library of the validation corner in other units, such as a time unit of 1ps, would have been compared number by number and given every error off by the factor of the units, without a word.
     - medium
     - ``kit_tables`` compares the kit library's time_unit and capacitive_load_unit with the skeleton's and fails where they differ.
     - tests/test_kit_comparison.py, test_kit_errors_of_a_kit_in_other_units_fail.
   * - K4
     - ``budget.toml`` held the sum of each kind of work over all corners, so two more corners put the checks at 241 transients of 150, and any corner's work could grow into another's share.
     - medium
     - Each kind of work is held to its limit at each corner alone. The limits of the anchor and of the scale step are those of the one corner that each had. The limits of the checks are halved to 75 transients and 7.5 instance-microseconds a corner, as they covered the anchor and sensor_standby together, so that no corner may use more than before.
     - tests/test_gates.py, test_budget_holds_at_each_corner_alone in both orders, test_budget_just_past_its_limit and test_budget_at_its_limit; tests/test_gate_check.py, test_budget_just_past_its_limit_fails.
   * - C1
     - Every cell deck simulated its transient twice. The template held a ``.tran`` line, the measures as ``.meas`` lines and a ``run`` command in its control block, and ``ngspice -b`` ran the command and then the ``.tran`` line once more for the measures. The log of each held two transient solutions and printed every measure twice with the same value. The budget's counts, one transient a deck, did not see it.
     - high
     - The template has no ``run`` command, and ngspice runs its ``.tran`` line once. The runner counts the analyses that a log shows against those that its deck asks for, and ``soleak cost`` fails on a run that ran more.
     - tests/test_runner.py, test_cell_deck_simulates_once_and_gives_its_time and test_deck_with_a_meas_line_and_a_run_command_simulates_twice; ``tests/cases/probes/compare_runs.py`` on the builds of the clean-clone CI runs of 099eafc, 57d79f0, 277be2d and ec3f6ab finds every value of all 422 run folders the same.
   * - C2
     - The plan failed a run whose log gave two different analysis times, as the guard against a deck that simulates twice. ngspice prints the sum since it started, so a deck with a ``.tran`` line and a ``run`` command that simulated twice printed one time, while a sound deck that runs its analysis in the control block and ends it with ``rusage time tranpoints`` printed that time and the sum again at the end of batch mode.
     - high
     - The last time printed counts. The guard counts analyses instead, one line of data rows each, against the deck's own analysis lines and commands (C1).
     - tests/test_runner.py, test_last_analysis_time_counts in both orders, test_analyses_are_counted_by_their_data_rows and test_deck_counts_the_analyses_it_asks_for.
   * - C3
     - ngspice's analysis time runs as wall time: two single-threaded runs that shared one core each reported 4.44 s while each used 2.6 s of processor time. It also leaves out parsing and subcircuit expansion, 1.6 s of 9.9 s for a deck of 13 instances of sg13g2_dfrbp_2.
     - high
     - The runner reaps each ngspice process with wait4 and records its processor time, which the account counts as core-seconds, with ngspice's analysis time beside it. Every template sets num_threads to 1, as the reviewer's runs without it took many times longer.
     - tests/test_runner.py, test_run_records_its_times_and_reuse_keeps_them; the account of the clean-clone CI run, ``doc/reports/cost.txt``.
   * - C4
     - The plan could not reach the goal of 45 minutes, and it left three of the issue's candidates untried: shorter sequences, fewer extra slowest states and the screening decks as part of the fixed sample. The reviewer cut a deck of its own from 60 to 18 ns and moved no figure by more than 0.19 ps.
     - high
     - Each was measured on the project's decks, and none is taken, since each moves some figures by more than 0.25 ps and 0.5%. Settle times of 4 solver t50 in place of 6 saved 11% of the analysis time of a full build but moved 171 of its 6880 delays and transitions past that limit, by up to 1.19 ps (3.1%), the fall of Q_N at 1 fF and the fastest slew at slow_1p08V_125C. Settle times of 3 t50 left Q at 1.14 V before an edge of the anchor's screening, and the run failed. The screening decks and the fixed sample's decks give the same state at the same point up to 0.80 ps (1.9%) apart, at the slowest slew and 1 fF. The extra slowest states are segments of the same row decks as the slowest state, so leaving one out changes the deck that the other figures come from. The projection's miss stands on ``signoff/pending`` as ``weakness:ci_projection``.
     - ``tests/cases/probes/compare_runs.py`` on a build with SETTLE_T50 = 4 against one of 0503e8c, both ``make libraries reports`` on this machine; the comparison of screening and sample figures is the manual's section on cost.
   * - C5
     - The plan took each unit's cost from sg13g2_dfrbp_2 alone, while a deck's time grows with its cell's size. A deck of 13 instances took 1.35 times as long for sg13g2_sdfbbp_1 as for sg13g2_dfrbp_2, 1.16 times for sg13g2_sdfrbpq_1 and 0.42 times for sg13g2_dlhq_1.
     - medium
     - The account counts the transistors of each cell in the kit's SPICE file, 34 for sg13g2_dfrbp_2, 18, 20, 20, 42 and 48 for the others, and the projection takes core-seconds a unit and a transistor. Counts grow with the units alone.
     - tests/test_cost.py, test_projection_against_a_hand_sum, test_transistors_are_counted_a_subcircuit and test_cell_without_a_subcircuit_fails.
   * - C6
     - The overhead, a step's wall time beyond its core-seconds over its parallel runs, held the parsing of each deck, which grows with the decks, and the plan projected it by cells.
     - medium
     - The processor time of C3 holds the parsing, so it is in each part's core-seconds and grows with the part's units. Python's own work for each deck, rendering it and reading its log, stays in the overhead and is projected by cells.
     - tests/test_cost.py, test_projection_against_a_hand_sum and test_overhead_is_never_below_zero.
   * - C7
     - The reviewer read transients as decks with a ``.tran`` line, so that a transient of a control block would not count, and a deck may run several transients.
     - low
     - Not a defect of the build: the runner's pattern takes ``tran`` with or without the dot, so the transients of the control blocks count (20 of the 24 decks of each devices step). A deck that runs more analyses than it asks for fails the account (C2).
     - tests/test_runner.py, test_budget_counts_transients_only.
   * - C8
     - The reviewer read ``make cost`` as running before the build, since CI runs the tests first.
     - low
     - Not a defect: ``make test`` runs the account last, after the build, the own gates, the peer parser and sign-off.
     - The clean-clone CI runs, whose logs end in the account.
   * - C9
     - Limits of ``budget.toml`` set from the projection of six cells would be five to six times looser than the one cell built needs, and limits drawn again from each build's own projection would always pass.
     - medium
     - Each limit is the largest count of its category at any corner of the built cells plus 10%, committed, so that growth beyond it fails. A cell added to the build raises the limits by its own account.
     - ``soleak check``, budget lines; tests/test_gates.py and tests/test_gate_check.py, just past and at each limit.
   * - C10
     - The plan's total left out the install, the project's own gates and the peer parser.
     - low
     - ``make test`` writes its start to ``build/test.start``. The account takes the run's time from there and counts what the tests, the steps that run ngspice and sign-off do not hold as other work, projected with the cells. Parts that add up to more than the run fail. The install stays out, and ``.ci/run`` prints the minutes after it.
     - tests/test_cost.py, test_run_seconds, test_missing_garbled_or_future_start_fails, test_parts_longer_than_the_run_fail and test_render_of_four_corners_against_a_hand_sum.
   * - C11
     - One cost an arc state for the fixed sample mixes arcs of different kinds: a constraint arc needs a search of many transients at each point. The SET_B arcs of sg13g2_sdfbbp_1 are simulated under both clear_preset_var settings.
     - low
     - The CI set's plan characterises no constraint, which stands on ``signoff/pending`` under its own unbuilt rows, so every arc of the account is a delay arc. The planner counts the side states of sg13g2_sdfbbp_1 at 56, as the issue counts them, with its SET_B arcs under both settings.
     - tests/test_cost.py, test_units_of_the_flip_flop; the manual's table of units.
   * - C12
     - The plan named neither the review table nor the CI wall times before and after.
     - low
     - This table holds the review, and the closing note of the work gives both wall times with their commits.
     - This table.
   * - C13
     - The account took sign-off's time as the sum of the seconds of its checks, which overlap. On the clean-clone CI run of commit 57d79f0 the tests, the steps that ran ngspice and sign-off came to 2082 s against 2081 s for the whole run, and the account stopped on its own check that the parts fit in the run.
     - medium
     - ``make signoff-run`` writes the wall seconds of each configuration to ``build/signoff.NAME.seconds``. The account takes the faults' seconds from the report and the rest of the wall time as the part that grows with the cells, and fails where the faults take longer than their run.
     - tests/test_cost.py, test_signoff_faults_stay_and_the_rest_grows_with_cells, test_missing_or_garbled_signoff_seconds_fail and test_faults_longer_than_their_run_fail just past and at the limit.
