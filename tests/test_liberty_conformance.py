import difflib
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from soleak import kit
from soleak.liberty import Group, LibertyError, parse_file, parse_text, scale, subset, write_library
from soleak.liberty import parse
from soleak.liberty.conformance import findings
from soleak.liberty.tables import read_table
from test_liberty_mutants import SYNTAX, mutate

CASES = Path(__file__).parent / "cases" / "liberty"
CASE = CASES / "conforming.lib"
BASE = CASE.read_text()
BUS = (CASES / "bus.lib").read_text()
Q_TIMING = "cell(dff)/pin(Q)/timing(CK,rising_edge)"
ROWS = '''          values ( \\
            "0.0305, 0.04125, 0.08", \\
            "0.052, 0.063125, 0.1015" \\
          );'''
RELATED = '        related_pin : "CK";\n        timing_type : rising_edge;'
MPW = 'rise_constraint (constraint_3) {\n          values ("0.1, 0.12, 0.2");'
CELL_FALL = '''          values ( \\
            "0.028, 0.0375, 0.07025", \\
            "0.04975, 0.058, 0.092" \\
          );
'''
POWER = '  power_lut_template (power_3) {\n'
END = "  }\n}\n"
D_SETUP = "        timing_type : setup_rising;\n"
D_INPUT = "    pin (D) {\n      direction : input;"
SETUP_RELATED = 'related_pin : "CK";\n        timing_type : setup_rising;'
RISE_TRANSITION = '''        rise_transition (delay_2x3) {
          values ( \\
            "0.01, 0.03, 0.1", \\
            "0.02, 0.04, 0.11" \\
          );
        }
'''
CELL_RISE = '''        cell_rise (delay_2x3) {
          values ( \\
            "0.0305, 0.04125, 0.08", \\
            "0.052, 0.063125, 0.1015" \\
          );
        }
'''
Q_TABLES = CELL_RISE + RISE_TRANSITION + '''        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.2");
          index_2 ("0.002, 0.006, 0.03");
''' + CELL_FALL + '''        }
        fall_transition (delay_2x3) {
          values ( \\
            "0.009, 0.028, 0.09", \\
            "0.019, 0.038, 0.1" \\
          );
        }
'''
FACTORS = "  scaling_factors (slow) {\n    k_volt_cell_rise : 0.1;\n  }\n"
TEMPLATE = '''  lu_table_template (constraint_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.01, 0.1, 0.5");
  }
'''

# each case changes OLD, the first place of it in conforming.lib, to NEW
REFUSED = [
    pytest.param(ROWS, ROWS.replace('0.1015" \\', '0.1015", \\\n            "0.06, 0.07, 0.11" \\'), 109, 11,
                 "cell_rise has 3 rows of values, and index_1 of template delay_2x3 has 2 entries",
                 id="row_one_too_many"),
    pytest.param(ROWS, ROWS.replace('"0.0305, 0.04125, 0.08", \\\n', ""), 109, 11,
                 "cell_rise has 1 row of values, and index_1 of template delay_2x3 has 2 entries",
                 id="row_one_too_few"),
    pytest.param('"0.0305, 0.04125, 0.08"', '"0.0305, 0.04125, 0.08, 0.1"', 109, 11,
                 "row 1 of cell_rise holds 4 values, and index_2 of template delay_2x3 has 3 entries",
                 id="column_one_too_many"),
    pytest.param('"0.052, 0.063125, 0.1015"', '"0.052, 0.063125"', 109, 11,
                 "row 2 of cell_rise holds 2 values, and index_2 of template delay_2x3 has 3 entries",
                 id="column_one_too_few"),
    pytest.param('values ("0.05, 0.07, 0.12");', 'values ("0.05, 0.07, 0.12, 0.2");', 75, 11,
                 "row 1 of rise_constraint holds 4 values, and index_1 of template constraint_3 has 3 entries",
                 id="one_index_one_too_many"),
    pytest.param('values ("0.05, 0.07, 0.12");', 'values ("0.05, 0.07");', 75, 11,
                 "row 1 of rise_constraint holds 2 values, and index_1 of template constraint_3 has 3 entries",
                 id="one_index_one_too_few"),
    pytest.param('values ("0.05, 0.07, 0.12");', 'values ("0.05", "0.07", "0.12");', 75, 11,
                 "row 1 of rise_constraint holds 1 value, and index_1 of template constraint_3 has 3 entries",
                 id="one_index_a_row_each"),
    pytest.param('index_2 ("0.002, 0.006, 0.03");', 'index_2 ("0.002, 0.006, 0.03, 0.05");', 123, 11,
                 "row 1 of cell_fall holds 3 values, and index_2 has 4 entries", id="own_index_one_too_many"),
    pytest.param('index_1 ("0.02, 0.2");', 'index_1 ("0.02");', 123, 11,
                 "cell_fall has 2 rows of values, and index_1 has 1 entry", id="own_index_one_too_few"),
    pytest.param('index_2 ("0.001, 0.005, 0.02");', 'index_2 ("0.001, 0.005, 0.02, 0.05");', 109, 11,
                 "row 1 of cell_rise holds 3 values, and index_2 of template delay_2x3 has 4 entries",
                 id="template_index_one_too_many"),
    pytest.param('rise_constraint (constraint_3) {\n          values ("0.05',
                 'rise_constraint (constraint_3) {\n          index_2 ("1, 2");\n          values ("0.05', 75, 11,
                 "index_2 in a table whose template constraint_3 has no variable_2", id="index_2_of_one_index"),
    pytest.param(MPW, 'rise_constraint (scalar) {\n          values ("0.1, 0.12");', 89, 11,
                 "row 1 of rise_constraint holds 2 values, and a table without indices holds one value",
                 id="scalar_of_two_values"),
    pytest.param('index_1 ("0.02, 0.2");', 'index_1 ("0.02, 0.02");', 121, 11,
                 "index_1 does not rise strictly: 0.02 follows 0.02", id="index_equal_to_the_one_before"),
    pytest.param('index_1 ("0.02, 0.2");', 'index_1 ("0.2, 0.02");', 121, 11,
                 "index_1 does not rise strictly: 0.02 follows 0.2", id="index_falling"),
    pytest.param('index_1 ("0.02, 0.2");', 'index_1 ("0.02, 0.020000000001");', 121, 11,
                 "index_1 does not rise strictly: 0.020000000001 follows 0.02", id="index_equal_in_single_precision"),
    pytest.param('index_1 ("0.01, 0.1, 0.5");\n  }\n' + POWER, 'index_1 ("0.01, 0.1, 0.1");\n  }\n' + POWER, 47, 5,
                 "index_1 does not rise strictly: 0.1 follows 0.1", id="template_index_equal"),
    pytest.param('index_1 ("0.02, 0.2");', "index_1 ();", 121, 11, r"index_1 \(\) holds no number",
                 id="index_empty"),
    pytest.param("cell_fall (delay_2x3)", "cell_fall (delay_2x4)", 120, 9,
                 "cell_fall names table template delay_2x4, which no lu_table_template defined before its cell names",
                 id="template_undefined"),
    pytest.param("cell_fall (delay_2x3)", "cell_fall (power_3)", 120, 9,
                 "cell_fall names table template power_3, which no lu_table_template defined before its cell names",
                 id="template_of_another_type"),
    pytest.param((TEMPLATE, END), ("", "  }\n" + TEMPLATE + "}\n"), 70, 9,
                 "rise_constraint names table template constraint_3, which no lu_table_template defined before "
                 "its cell names", id="template_after_the_cell"),
    pytest.param(CELL_FALL, "", 120, 9, "cell_fall has no values", id="table_without_values"),
    pytest.param(RELATED, "        timing_type : rising_edge;", 104, 7,
                 "timing group of timing_type rising_edge without related_pin or related_bus_pins",
                 id="related_pin_left_out"),
    pytest.param(RELATED, '        related_pin : "";\n        timing_type : rising_edge;', 104, 7,
                 "timing group of timing_type rising_edge without related_pin or related_bus_pins",
                 id="related_pin_empty"),
    pytest.param(RELATED, "", 104, 7,
                 "timing group of timing_type combinational without related_pin or related_bus_pins",
                 id="combinational_without_related_pin"),
    pytest.param(RELATED, '        related_pin ("CK");\n        timing_type : rising_edge;', 104, 7,
                 "timing group of timing_type rising_edge without related_pin", id="related_pin_complex"),
    pytest.param("variable_1 : input_net_transition;", "variable_1 : input_net_transitio;", 40, 5,
                 "variable_1 : input_net_transitio is no table variable that OpenSTA supports",
                 id="variable_misspelt"),
    pytest.param("variable_1 : input_net_transition;", "variable_1 : fanout_number;", 40, 5,
                 "variable_1 : fanout_number is no table variable that OpenSTA supports", id="variable_of_wire_load"),
    pytest.param('default_wire_load : "small";', 'default_wire_load : "smal";', 37, 3,
                 'default_wire_load : "smal" names no wire_load group defined before the next cell',
                 id="default_wire_load"),
    pytest.param("wire_load_from_area (0, 1000, small);", "wire_load_from_area (0, 1000, smal);", 35, 5,
                 "wire_load_from_area names smal, which no wire_load group defined before the next cell names",
                 id="wire_load_from_area"),
    pytest.param('default_wire_load_selection : "by_area";', 'default_wire_load_selection : "by_are";', 38, 3,
                 'default_wire_load_selection : "by_are" names no wire_load_selection group', id="selection"),
    pytest.param("default_operating_conditions : typical;", "default_operating_conditions : typica;", 26, 3,
                 "default_operating_conditions : typica names no operating_conditions group",
                 id="operating_conditions"),
    pytest.param("fanout_length (4, 10);", "fanout._length (4, 10);", 32, 5,
                 "unexpected 'fanout._length', expected '}' or a name", id="name_with_a_dot"),
    pytest.param('default_wire_load : "small";', 'default_wire_load_m.de : "small";', 37, 3,
                 "unexpected 'default_wire_load_m.de'", id="simple_name_with_a_dot"),
    pytest.param("  area : 12.5;", "  area[0] : 12.5;", 54, 5, r"unexpected 'area\[0\]'", id="name_with_brackets"),
    pytest.param("  area : 12.5;", "  _area : 12.5;", 54, 5, "unexpected '_area'", id="name_with_underscore_first"),
    pytest.param("  area : 12.5;", "  area/* a */ : 12.5;", 54, 5, "unexpected 'area'", id="name_then_a_comment"),
    pytest.param('time_unit : "1ns";', 'time_unit : "2ns";', 8, 3,
                 'time_unit : "2ns" has the multiplier 2, not 1, 10 or 100', id="unit_multiplier"),
    pytest.param('time_unit : "1ns";', 'time_unit : "ns";', 8, 3,
                 'time_unit : "ns" has the multiplier left out', id="unit_without_multiplier"),
    pytest.param('time_unit : "1ns";', 'time_unit : "1xs";', 8, 3,
                 'time_unit : "1xs" has the scale x, not one of k, m, u, n, p or f', id="unit_scale"),
    pytest.param('voltage_unit : "1V";', 'voltage_unit : "1V;";', 9, 3,
                 'voltage_unit : "1V;" has the unit V;', id="unit_suffix"),
    pytest.param("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, af);", 4, 3,
                 r"capacitive_load_unit \(1, af\) is not a number and ff or pf", id="capacitive_load_unit"),
    pytest.param("timing_type : rising_edge;", "timing_type : rising_edgee;", 106, 9,
                 "timing_type : rising_edgee is no timing type that OpenSTA knows", id="timing_type"),
    pytest.param("timing_sense : non_unate;", "timing_sense : non_unat;", 107, 9,
                 "timing_sense : non_unat is not positive_unate, negative_unate or non_unate", id="timing_sense"),
    pytest.param("      value : 1.25;\n", "", 56, 5, "leakage_power group without value", id="leakage_without_value"),
    pytest.param('"0.0305, 0.04125, 0.08"', '"0.0305, +0.04125, 0.08"', 110, 22,
                 r"values: '\+0.04125' is not a number", id="plus_sign_in_a_list"),
    pytest.param('"0.0305, 0.04125, 0.08"', '"0.0305,\t0.04125, 0.08"', 110, 21,
                 r"values: '\\t0.04125' is not a number", id="tab_in_a_list"),
    pytest.param("  area : 12.5;", "  area :\f12.5;", 54, 11, "not Liberty text: byte 0x0c", id="form_feed"),
    pytest.param("  area : 12.5;", "  area :\r12.5;", 54, 11, r"unexpected character '\\r'",
                 id="carriage_return_alone"),
    pytest.param("  area : 12.5;\n", "  area : 12.5;\r\r\n", 54, 17, r"unexpected character '\\r'",
                 id="carriage_return_before_a_line_end"),
    pytest.param('          values ( \\\n            "0.0305', '          values ( \\ \n            "0.0305', 109, 20,
                 r"unexpected character '\\\\'", id="continuation_with_a_blank"),
    pytest.param("  cell (dff) {", "  cell (dff) {;", 53, 15, "unexpected ';', expected '}' or a name",
                 id="semicolon_after_a_brace_that_opens"),
    pytest.param(RISE_TRANSITION, "", 104, 7,
                 "timing group of timing_type rising_edge with cell_rise and without rise_transition",
                 id="delay_without_transition"),
    pytest.param(CELL_RISE, "", 104, 7,
                 "timing group of timing_type rising_edge with rise_transition and without cell_rise",
                 id="transition_without_delay"),
    pytest.param("cell_rise (delay_2x3)", "cell_rise ()", 104, 7,
                 "timing group of timing_type rising_edge with rise_transition and without cell_rise",
                 id="delay_without_template_name"),
    pytest.param(Q_TABLES, "", 104, 7, "timing group of timing_type rising_edge without cell_rise, cell_fall, "
                 "rise_transition, fall_transition, rise_constraint or fall_constraint", id="timing_without_tables"),
    pytest.param("variable_1 : constrained_pin_transition;", "variable_1 : total_output_net_capacitance;", 74, 9,
                 r"rise_constraint \(constraint_3\) is indexed by total_output_net_capacitance, which OpenSTA does "
                 "not take for a constraint table", id="constraint_indexed_by_load"),
    pytest.param("variable_1 : input_net_transition;", "variable_1 : constrained_pin_transition;", 108, 9,
                 r"cell_rise \(delay_2x3\) is indexed by constrained_pin_transition, which OpenSTA does not take "
                 "for a delay or transition table", id="delay_indexed_by_a_constrained_pin"),
    pytest.param(D_SETUP, "", 71, 7, "timing group of timing_type combinational to the input pin D",
                 id="combinational_to_an_input"),
    pytest.param(D_SETUP, "        timing_type : combinational;\n", 71, 7,
                 "timing group of timing_type combinational to the input pin D", id="combinational_named"),
    pytest.param(D_INPUT, "    pin (D) {\n      direction : inpt;", 69, 7,
                 "direction : inpt is not input, output, inout or internal", id="direction_unknown"),
    pytest.param(SETUP_RELATED, 'related_pin : "Q";\n        timing_type : setup_rising;', 72, 9,
                 'related_pin : "Q" names Q, an output, which OpenSTA does not take as the start of a timing arc',
                 id="related_pin_an_output"),
    pytest.param("    area : 12.5;", "    area : 12.5;\n    scaling_factors : slow;", 55, 5,
                 "scaling_factors : slow names no scaling_factors group defined before its cell",
                 id="scaling_factors_undefined"),
    pytest.param(("    area : 12.5;", END),
                 ("    area : 12.5;\n    scaling_factors : slow;", "  }\n" + FACTORS + "}\n"), 55, 5, "scaling_factors : slow names no scaling_factors group defined before its cell",
                 id="scaling_factors_after_the_cell"),
    pytest.param("    pin (D) {", '    statetable ("X", "S") {\n      table : "L : - : L";\n    }\n    pin (D) {',
                 68, 5,
                 "statetable input X is no port of its cell", id="statetable_input_undefined"),
    pytest.param("delay_model : table_lookup;", "delay_model : table_lookp;", 3, 3,
                 "delay_model : table_lookp is not table_lookup or generic_cmos, the delay models that OpenSTA "
                 "supports", id="delay_model_unknown"),
    pytest.param("timing_type : rising_edge;", "timing_type : rising_edge;\n        timing_type : rising_edgee;",
                 107, 9,
                 "timing_type : rising_edgee is no timing type that OpenSTA knows", id="timing_type_repeated"),
    pytest.param(RELATED, '        related_pin : "CK";\n        related_pin : "";\n        timing_type : rising_edge;',
                 104, 7, "timing group of timing_type rising_edge without related_pin or related_bus_pins",
                 id="related_pin_repeated_empty"),
    pytest.param("variable_1 : constrained_pin_transition;",
                 "variable_1 : constrained_pin_transition;\n    variable_1 : constrained_pin_transitio;", 47, 5,
                 "variable_1 : constrained_pin_transitio is no table variable that OpenSTA supports",
                 id="variable_repeated"),
    pytest.param('when : "D";', 'when : "!\fD";', 58, 7,
                 r'when : "!\fD" does not read as an expression: expression .*, column 2: unexpected character',
                 id="form_feed_in_an_expression"),
]
# just inside: each reads, and OpenSTA reads it without a word
READ = [
    pytest.param("", "", id="conforming"),
    pytest.param('index_1 ("0.02, 0.2");', 'index_1 ("0.02, 0.0200001");', id="index_just_rising"),
    pytest.param(MPW, 'rise_constraint (scalar) {\n          values ("0.1");', id="scalar_of_one_value"),
    pytest.param(RELATED, '        related_bus_pins : "CK";\n        timing_type : rising_edge;', id="related_bus_pins"),
    pytest.param('time_unit : "1ns";', 'time_unit : "100PS";', id="unit_in_capitals"),
    pytest.param("variable_1 : input_net_transition;", "variable_1 : input_transition_time;",
                 id="variable_of_another_name"),
    pytest.param('"0.0305, 0.04125, 0.08"', '"0.0305 0.04125 0.08"', id="blanks_between_values"),
    pytest.param('"0.0305, 0.04125, 0.08"', '"0.0305, 0.04125, 0.08,"', id="trailing_comma"),
    pytest.param('"0.0305, 0.04125, 0.08"', '",0.0305,, 0.04125 , 0.08"', id="empty_items"),
    pytest.param('index_2 ("0.002, 0.006, 0.03");', 'index_2 ("0.002 0.006 0.03");', id="index_with_blanks"),
    pytest.param((RISE_TRANSITION, "timing_type : rising_edge;"), ("", "timing_type : setup_rising;"),
                 id="delay_alone_in_a_check"),
    pytest.param((Q_TABLES, "delay_model : table_lookup;"), ("", "delay_model : generic_cmos;"),
                 id="tables_not_read_in_generic_cmos"),
    pytest.param("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;",
                 id="constraint_indexed_by_the_related_pin"),
    pytest.param(D_SETUP, "        timing_type : combinational_rise;\n", id="combinational_rise_to_an_input"),
    pytest.param((D_SETUP, D_INPUT), ("", "    pin (D) {\n      direction : inout;"), id="combinational_to_an_inout"),
    pytest.param((SETUP_RELATED, "direction : output;"),
                 ('related_pin : "Q";\n        timing_type : setup_rising;', "direction : inout;"),
                 id="related_pin_an_inout"),
    pytest.param(("    area : 12.5;", "  cell (dff) {"), ("    area : 12.5;\n    scaling_factors : slow;",
                                                          FACTORS + "  cell (dff) {"), id="scaling_factors_defined"),
    pytest.param("timing_type : rising_edge;", "timing_type : rising_edgee;\n        timing_type : rising_edge;",
                 id="timing_type_repeated_after_an_unknown"),
    pytest.param('time_unit : "1ns";', 'time_unit : "2ns";\n  time_unit : "1ns";', id="unit_repeated_after_an_unknown"),
    pytest.param('rise_constraint (constraint_3) {\n          values ("0.05, 0.07, 0.12");\n        }',
                 'rise_constraint (constraint_3) {\n          values ("0.05, 0.07, 0.12");\n        }\n'
                 '        rise_constraint (constraint_3) {\n          values ("0.05, 0.07");\n        }',
                 id="table_repeated_with_a_wrong_one"),
    pytest.param("    area : 12.5;", "    area : 12.5;;\n    ;", id="semicolons_after_a_statement"),
    pytest.param("      }\n    }\n    pin (CK)", "      };;\n    }\n    pin (CK)", id="semicolons_after_a_group"),
    pytest.param("/* a small library", "/* a\fsmall library", id="form_feed_in_a_comment"),
    pytest.param('when : "D";', 'when : "!\tD";', id="tab_in_an_expression"),
]
# the same on tests/cases/liberty/bus.lib, a library with a bus type, a bus and a bundle
BUS_TIMING = '''        timing () {
          related_pin : "CK";
          cell_rise (scalar) {
            values ("0.1");
          }
          rise_transition (scalar) {
            values ("0.05");
          }
        }'''
BUS_TYPE = ("  type (word2) {\n    base_type : array;\n    data_type : bit;\n    bit_width : 2;\n    bit_from : 1;\n"
            "    bit_to : 0;\n  }\n")
BUS_REFUSED = [
    pytest.param("    bus (D) {\n      bus_type : word2;", "    bus (D) {\n      bus_type : word3;", 32, 7,
                 "bus_type : word3 names no type group defined before its cell or in it", id="bus_type_undefined"),
    pytest.param("    bus (D) {\n      bus_type : word2;", "    bus (D) {", 31, 5,
                 "bus group without bus_type, on which OpenSTA stops with a segmentation fault",
                 id="bus_without_bus_type"),
    pytest.param("    bit_from : 1;\n", "", 9, 3,
                 "type group word2 without a number in bit_from, which OpenSTA does not read as a bus type",
                 id="type_without_bit_from"),
    pytest.param((BUS_TYPE, "  cell (buffer) {"), ("", BUS_TYPE + "  cell (buffer) {"), 25, 7,
                 "bus_type : word2 names no type group defined before its cell or in it", id="type_after_the_cell"),
    pytest.param("      pin (D[0]) {\n        capacitance : 0.001;",
                 "      pin (D[0]) {\n        capacitance : 0.001;\n" + BUS_TIMING, 37, 9,
                 r"timing group of timing_type combinational to the input pin D\[0\]",
                 id="combinational_to_a_bit_of_an_input_bus"),
    pytest.param('      direction : output;\n      function : "CK";\n      pin (S0)',
                 '      direction : output;\n      function : "D[5]";\n      pin (S0)', 72, 7,
                 r'function : "D\[5\]" names D\[5\], which is no port of its cell', id="bit_outside_its_bus"),
]
BUS_READ = [
    pytest.param("", "", id="bus_case"),
    pytest.param((BUS_TYPE, "    area : 20;"), ("", "    area : 20;\n" + BUS_TYPE.replace("\n  ", "\n    ")),
                 id="type_in_the_cell"),
    pytest.param('      direction : output;\n      function : "CK";\n      pin (S0)',
                 '      direction : output;\n      function : "D[1]";\n      pin (S0)', id="bit_inside_its_bus"),
    pytest.param("    bus (D) {\n      bus_type : word2;", '    bus (D) {\n      bus_type : "";', id="bus_type_empty"),
]
# listed misses: OpenSTA splits a number list at braces as at commas, and warns on a receiver
# capacitance table whose axes are not a transition and a load, which no check reads
LISTED_READ = [
    pytest.param('values ("0.05, 0.07, 0.12");', 'values ("{0.05, 0.07, 0.12}");', id="braces_around_a_list"),
    pytest.param('values ("0.05, 0.07, 0.12");', 'values ("0.05,}{0.07, 0.12");', id="braces_between_items"),
]
LISTED_REFUSED = [
    pytest.param(("  cell (dff) {", "        cell_fall (delay_2x3) {"),
                 (TEMPLATE.replace("constraint_3", "receiver_3") + "  cell (dff) {",
                  '        receiver_capacitance1_rise (receiver_3) {\n          values ("0.04, 0.06, 0.1");\n'
                  '        }\n        cell_fall (delay_2x3) {'), id="receiver_capacitance_of_a_constrained_pin"),
]


def _edited(old, new, base=BASE):
    """conforming.lib, or BASE, with the first place of OLD changed to NEW, or of each of OLD in turn."""
    text = base
    for before, after in zip(*((old, new) if isinstance(old, tuple) else ((old,), (new,)))):
        if before:
            assert before in text, before
            text = text.replace(before, after, 1)
    return text


@pytest.mark.parametrize("old, new, line, column, reason", REFUSED)
def test_refused_at_its_place(old, new, line, column, reason):
    with pytest.raises(LibertyError, match=f"^case:{line}:{column}: {reason}"):
        parse_text(_edited(old, new), "case")


@pytest.mark.parametrize("old, new", READ)
def test_read_and_written_as_read(old, new, tmp_path):
    library = parse_text(_edited(old, new), "case")
    assert findings(library) == []
    written = parse_file(write_library(library, tmp_path / "case.lib"))
    assert written == library


@pytest.mark.parametrize("old, new, line, column, reason", BUS_REFUSED)
def test_bus_case_refused_at_its_place(old, new, line, column, reason):
    with pytest.raises(LibertyError, match=f"^case:{line}:{column}: {reason}"):
        parse_text(_edited(old, new, BUS), "case")


@pytest.mark.parametrize("old, new", BUS_READ)
def test_bus_case_read_and_written_as_read(old, new, tmp_path):
    library = parse_text(_edited(old, new, BUS), "case")
    assert findings(library) == []
    written = parse_file(write_library(library, tmp_path / "case.lib"))
    assert written == library


def test_line_ends_of_a_carriage_return_and_a_line_feed_are_read(tmp_path):
    library = parse_text(BASE.replace("\n", "\r\n"), "case")
    assert library == parse_text(BASE, "case")
    assert parse_file(write_library(library, tmp_path / "case.lib")) == library


def test_the_case_conforms():
    assert findings(parse_file(CASE)) == []


def test_a_wire_load_after_the_next_cell_is_not_known():
    wire_load = BASE[BASE.index('  wire_load ("small") {'):BASE.index("  wire_load_selection")]
    text = _edited((wire_load, END), ("", "  }\n" + wire_load + "}\n"))
    with pytest.raises(LibertyError, match="^case:28:5: wire_load_from_area names small, which no wire_load group "
                                           r"defined before the next cell names, at wire_load_selection\(by_area\)"):
        parse_text(text, "case")
    # before the next cell a wire load may follow the statements that name it
    text = _edited((wire_load, "  lu_table_template (delay_2x3)"),
                   ("", wire_load + "  lu_table_template (delay_2x3)"))
    assert findings(parse_text(text, "case")) == []


def test_blank_separated_values_are_read_as_opensta_reads_them():
    text = BASE.replace('"0.0305, 0.04125, 0.08"', '"0.0305 0.04125 0.08,"')
    library = parse_text(text, "case")
    table = library.find(f"{Q_TIMING}/cell_rise")
    values = table.attribute("values")
    assert values.texts[0] == '"0.0305, 0.04125, 0.08"'
    assert values.numbers[:3] == [0.0305, 0.04125, 0.08]
    assert read_table(table, library).values.tolist() == [[0.0305, 0.04125, 0.08], [0.052, 0.063125, 0.1015]]


def test_a_scale_of_blank_separated_values(tmp_path):
    text = BASE.replace('"0.0305, 0.04125, 0.08"', '"0.0305 0.04125, 0.08 "')
    library = parse_text(text, "case")
    result, edits = scale(library, 2, table="cell_rise")
    values = result.find(f"{Q_TIMING}/cell_rise/values")
    assert values.texts == ['"0.061, 0.0825, 0.16"', '"0.104, 0.12625, 0.203"']
    written = parse_file(write_library(result, tmp_path / "scaled.lib", source=library, edits=edits))
    assert written.find(f"{Q_TIMING}/cell_rise/values").numbers == [0.061, 0.0825, 0.16, 0.104, 0.12625, 0.203]


@pytest.mark.parametrize("earlier, later", [
    (('time_unit : "1ns";', 'time_unit : "2ns";'), ('index_1 ("0.01, 0.1, 0.5");', 'index_1 ("0.01, 0.1, 0.1");')),
    (('index_1 ("0.01, 0.1, 0.5");', 'index_1 ("0.01, 0.1, 0.1");'), ("timing_sense : non_unate;", "timing_sense : x;")),
], ids=["against_the_order_of_the_checks", "in_the_order_of_the_checks"])
def test_the_first_finding_in_the_text_is_named(earlier, later):
    text = BASE.replace(*earlier, 1).replace(*later, 1)
    found = _unchecked(text)
    assert [f.line for f in found] == [BASE.count("\n", 0, BASE.index(case[0])) + 1 for case in (earlier, later)]
    with pytest.raises(LibertyError, match=f"^case:{found[0].line}:{found[0].column}: {re.escape(found[0].reason)}"):
        parse_text(text, "case")


def _unchecked(text):
    """TEXT read without the conformance check, for the findings of a refused library."""
    return findings(parse._read(text, "case")[0])


def test_findings_of_no_library_fail():
    with pytest.raises(LibertyError, match="is not a library group"):
        findings(Group("cell", ["x"]))
    with pytest.raises(LibertyError, match="is not a library group"):
        findings("library (x) { }")


@pytest.mark.parametrize("old, new", LISTED_READ)
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA splits a quoted number list at braces as at commas and blanks, and the reader "
                          "refuses a brace in a number list")
def test_what_opensta_reads_is_read(old, new):
    try:
        parse_text(_edited(old, new), "case")
    except LibertyError as error:
        raise AssertionError(f"soleak refuses what OpenSTA reads: {error}") from None


@pytest.mark.parametrize("old, new", LISTED_REFUSED)
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OpenSTA warns on a receiver capacitance table whose axes are not an input transition "
                          "and a load, and no check reads the axes of a receiver capacitance table")
def test_what_opensta_warns_on_is_refused(old, new):
    try:
        parse_text(_edited(old, new), "case")
    except LibertyError:
        return
    raise AssertionError("soleak reads what OpenSTA warns on")


# OpenSTA's own word on every case

def _opensta(tmp_path, text, name="case.lib", commands=""):
    """OpenSTA's complaints on TEXT: its warnings and errors, or how it ended when it did not finish."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = tmp_path / name
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\n{commands}puts soleak_read_done\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    complaints = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    if done.returncode != 0 or "soleak_read_done" not in done.stdout:
        complaints.append(f"ended with status {done.returncode}")
    return complaints


@pytest.mark.sta
@pytest.mark.parametrize("old, new, line, column, reason", REFUSED)
def test_opensta_warns_on_every_refused_case(old, new, line, column, reason, tmp_path):
    assert _opensta(tmp_path, _edited(old, new)) != []


@pytest.mark.sta
@pytest.mark.parametrize("old, new", READ)
def test_opensta_reads_every_case_that_is_read(old, new, tmp_path):
    assert _opensta(tmp_path, _edited(old, new)) == []


@pytest.mark.sta
@pytest.mark.parametrize("old, new, line, column, reason", BUS_REFUSED)
def test_opensta_warns_on_every_refused_bus_case(old, new, line, column, reason, tmp_path):
    assert _opensta(tmp_path, _edited(old, new, BUS)) != []


@pytest.mark.sta
@pytest.mark.parametrize("old, new", BUS_READ)
def test_opensta_reads_every_bus_case_that_is_read(old, new, tmp_path):
    assert _opensta(tmp_path, _edited(old, new, BUS)) == []


@pytest.mark.sta
def test_opensta_reads_line_ends_of_a_carriage_return_and_a_line_feed(tmp_path):
    assert _opensta(tmp_path, BASE.replace("\n", "\r\n")) == []


@pytest.mark.sta
@pytest.mark.parametrize("old, new", LISTED_READ)
def test_opensta_reads_every_listed_case_that_is_refused(old, new, tmp_path):
    assert _opensta(tmp_path, _edited(old, new)) == []


@pytest.mark.sta
@pytest.mark.parametrize("old, new", LISTED_REFUSED)
def test_opensta_warns_on_every_listed_case_that_is_read(old, new, tmp_path):
    assert _opensta(tmp_path, _edited(old, new)) != []


@pytest.mark.sta
@pytest.mark.parametrize("old, new", [case for case in READ if case.id in
                                      ("blanks_between_values", "trailing_comma", "empty_items", "index_with_blanks")])
def test_opensta_reads_the_same_numbers_from_the_written_file(old, new, tmp_path):
    text = _edited(old, new)
    written = write_library(parse_text(text, "case"), tmp_path / "written.lib")
    tables = []
    for name, source in (("source.lib", text), ("again.lib", written.read_text())):
        out = tmp_path / f"{name}.sta"
        assert _opensta(tmp_path, source, name, f"sta::write_liberty_cmd [get_libs conforming] {{{out}}}\n") == []
        tables.append(out.read_text())
    assert "0.03050,0.04125,0.08000" in tables[0]
    assert tables[0] == tables[1]


# mutants of a two-cell subset of the kit's typical corner

MUTANTS = 300
SEED = 20261221
ALPHABET = SYNTAX + "\n x1.-_"
KINDS = ("delete", "insert", "replace", "swap", "delete line", "repeat line")


def mutant(text, draw):
    """TEXT with one character deleted, inserted, replaced or swapped with the next, or one line
    deleted or repeated; half of the changes fall on a syntax character."""
    return mutate(text, draw, KINDS, ALPHABET)


def _refused(text, folder):
    try:
        write_library(parse_text(text, "mutant"), folder / "written.lib")
    except LibertyError:
        return True
    return False


@pytest.mark.sta
def test_every_mutant_that_opensta_warns_on_is_refused(tmp_path):
    source = parse_file(kit.stdcell_liberty("typ_1p20V_25C"))
    cut, edits = subset(source, ["sg13g2_dfrbp_2", "sg13g2_dlhq_1"])
    text = write_library(cut, tmp_path / "typ.lib", source=source, edits=edits).read_text()
    assert _opensta(tmp_path, text) == []
    draw = random.Random(SEED)
    complained = 0
    missed = []
    for number in range(MUTANTS):
        changed = mutant(text, draw)
        complaints = _opensta(tmp_path, changed, "mutant.lib")
        if not complaints:
            continue
        complained += 1
        if _refused(changed, tmp_path):
            continue
        diff = [line for line in difflib.unified_diff(text.splitlines(), changed.splitlines(), lineterm="", n=0)
                if line[:1] in "+-" and line[:3] not in ("+++", "---")]
        missed.append((number, diff[:2], complaints[0]))
    # the draw changes the text: OpenSTA complains on a good part of it
    assert complained >= MUTANTS // 5
    assert missed == []
