import shutil
import subprocess
from pathlib import Path

import pytest

from soleak.liberty import LibertyError, parse_file, parse_text, subset, write_library
from soleak.liberty.conformance import findings

CASES = Path(__file__).parent / "cases" / "liberty"
BASE = (CASES / "conforming.lib").read_text()
POWER = '''    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pin (D) {'''
# conforming.lib with a pg_pin, and with a latch in place of the flip-flop
WITH_POWER = BASE.replace("    pin (D) {", POWER, 1).replace("  nom_voltage : 1.2;",
                                                               "  nom_voltage : 1.2;\n  voltage_map (VDD, 1.2);")
WITH_LATCH = BASE.replace('ff (IQ,IQN) {\n      clocked_on : "CK";\n      next_state : "D";',
                          'latch (IQ,IQN) {\n      enable : "CK";\n      data_in : "D";')
FUNCTION = 'function : "IQ";'
Q_RELATED = 'related_pin : "CK";\n        timing_type : rising_edge;'
MODE = '    mode_definition (rw) {\n      mode_value (read) {\n        when : "X";\n      }\n    }\n    pin (D) {'

# a name of each kind that OpenSTA warns on or stops at, refused on read at its place
REFUSED = [
    pytest.param(BASE, FUNCTION, 'function : "IQX";', 103, 7, 'function : "IQX" names IQX', id="function"),
    pytest.param(BASE, FUNCTION, 'function : "IQ";\n      three_state : "X";', 104, 7, 'three_state : "X" names X',
                 id="three_state"),
    pytest.param(BASE, "timing_sense : non_unate;", 'timing_sense : non_unate;\n        when : "X";', 108, 9,
                 'when : "X" names X', id="when_of_a_timing_group"),
    pytest.param(BASE, "internal_power () {", 'internal_power () {\n        when : "X";', 93, 9, 'when : "X" names X',
                 id="when_of_internal_power"),
    pytest.param(BASE, 'when : "D";', 'when : "X";', 58, 7, 'when : "X" names X', id="when_of_leakage_power"),
    pytest.param(BASE, "    pin (D) {", MODE, 70, 9, 'when : "X" names X', id="when_of_a_mode_value"),
    pytest.param(BASE, 'clocked_on : "CK";', 'clocked_on : "X";', 65, 7, 'clocked_on : "X" names X', id="clocked_on"),
    pytest.param(BASE, 'next_state : "D";', 'next_state : "X";', 66, 7, 'next_state : "X" names X', id="next_state"),
    pytest.param(BASE, 'clocked_on : "CK";', 'clocked_on : "CK";\n      clear : "X";', 66, 7, 'clear : "X" names X',
                 id="clear"),
    pytest.param(BASE, 'clocked_on : "CK";', 'clocked_on : "CK";\n      preset : "X";', 66, 7, 'preset : "X" names X',
                 id="preset"),
    pytest.param(WITH_LATCH, 'enable : "CK";', 'enable : "X";', 65, 7, 'enable : "X" names X', id="enable"),
    pytest.param(WITH_LATCH, 'data_in : "D";', 'data_in : "X";', 66, 7, 'data_in : "X" names X', id="data_in"),
    pytest.param(BASE, Q_RELATED, 'related_pin : "CK X";\n        timing_type : rising_edge;', 105, 9,
                 'related_pin : "CK X" names X', id="related_pin"),
    pytest.param(BASE, Q_RELATED, 'related_bus_pins : "X";\n        timing_type : rising_edge;', 105, 9,
                 'related_bus_pins : "X" names X', id="related_bus_pins"),
    pytest.param(BASE, "internal_power () {", 'internal_power () {\n        related_pin : "X";', 93, 9,
                 'related_pin : "X" names X', id="related_pin_of_internal_power"),
    pytest.param(WITH_POWER, 'when : "D";', 'when : "D";\n      related_pg_pin : "X";', 60, 7,
                 'related_pg_pin : "X" names X', id="related_pg_pin"),
    pytest.param(WITH_POWER, "internal_power () {", 'internal_power () {\n        related_pg_pin : "X";', 98, 9,
                 'related_pg_pin : "X" names X', id="related_pg_pin_of_internal_power"),
]
# a name of each kind that OpenSTA reads without a word, kept as read with a warning on write
HELD = [
    pytest.param(BASE, FUNCTION, 'function : "IQ";\n      x_function : "X";', "x_function", "X", id="x_function"),
    pytest.param(BASE, FUNCTION, 'function : "IQ";\n      state_function : "X";', "state_function", "X",
                 id="state_function"),
    pytest.param(BASE, 'clocked_on : "CK";', 'clocked_on : "CK";\n      clocked_on_also : "X";', "clocked_on_also",
                 "X", id="clocked_on_also"),
    pytest.param(WITH_LATCH, 'enable : "CK";', 'enable : "CK";\n      enable_also : "X";', "enable_also", "X",
                 id="enable_also"),
    pytest.param(WITH_POWER, FUNCTION, 'function : "IQ";\n      related_power_pin : "vdd";', "related_power_pin",
                 "vdd", id="related_power_pin"),
    pytest.param(WITH_POWER, FUNCTION, 'function : "IQ";\n      related_ground_pin : "VSS";', "related_ground_pin",
                 "VSS", id="related_ground_pin"),
    pytest.param(WITH_POWER, 'when : "D";', 'when : "D";\n      related_pg_pin : "D";', "related_pg_pin", "D",
                 id="related_pg_pin_of_a_signal_pin"),
    pytest.param(WITH_POWER, FUNCTION, 'function : "IQ & VDD";', "function", "VDD", id="function_of_a_pg_pin"),
    pytest.param(WITH_POWER, Q_RELATED, 'related_pin : "VDD";\n        timing_type : rising_edge;', "related_pin",
                 "VDD", id="related_pin_of_a_pg_pin"),
    pytest.param(BASE, "      internal_power () {",
                 '      min_pulse_width () {\n        when : "X";\n      }\n      internal_power () {', "when", "X",
                 id="when_of_a_group_that_opensta_does_not_read"),
]


def _case(base, old, new):
    assert old in base, old
    return base.replace(old, new, 1)


@pytest.mark.parametrize("base, old, new, line, column, reason", REFUSED)
def test_a_name_that_opensta_warns_on_is_refused_on_read(base, old, new, line, column, reason):
    with pytest.raises(LibertyError, match=f"^case:{line}:{column}: {reason}, which is no port of its cell, at "):
        parse_text(_case(base, old, new), "case")


@pytest.mark.parametrize("base, old, new, attribute, name", HELD)
def test_a_name_that_opensta_reads_is_kept_with_a_warning(base, old, new, attribute, name, tmp_path):
    source = parse_text(_case(base, old, new), "case")
    assert findings(source) == []
    library, edits = subset(source, ["dff"])
    warnings = []
    output = write_library(library, tmp_path / "out.lib", source=source, edits=edits, warnings=warnings)
    assert len(warnings) == 1
    assert f": {attribute} names {name}, which is no " in warnings[0] and "the source holds it" in warnings[0]
    assert parse_file(output) == library


def test_the_cases_of_names_are_read_without_the_name():
    for base in (BASE, WITH_POWER, WITH_LATCH):
        assert findings(parse_text(base, "case")) == []


def test_a_garbled_expression_is_refused_on_read():
    with pytest.raises(LibertyError, match=r'^case:103:7: function : "IQ &" does not read as an expression: '
                                           r"expression 'IQ &', column 5: expression ends where an operand is expected"):
        parse_text(BASE.replace(FUNCTION, 'function : "IQ &";'), "case")


def test_the_last_of_a_repeated_name_is_checked():
    text = BASE.replace(FUNCTION, 'function : "IQX";\n      function : "IQ";')
    assert findings(parse_text(text, "case")) == []
    with pytest.raises(LibertyError, match='^case:104:7: function : "IQX" names IQX'):
        parse_text(BASE.replace(FUNCTION, 'function : "IQ";\n      function : "IQX";'), "case")


# OpenSTA's word on each kind

def _opensta(tmp_path, text):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = tmp_path / "case.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs soleak_read_done\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    complaints = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(("Warning", "Error"))]
    if done.returncode != 0 or "soleak_read_done" not in done.stdout:
        complaints.append(f"ended with status {done.returncode}")
    return complaints


@pytest.mark.sta
@pytest.mark.parametrize("base, old, new, line, column, reason", REFUSED)
def test_opensta_warns_on_or_stops_at_each_refused_kind(base, old, new, line, column, reason, tmp_path):
    assert _opensta(tmp_path, _case(base, old, new)) != []


@pytest.mark.sta
@pytest.mark.parametrize("base, old, new, attribute, name", HELD)
def test_opensta_reads_each_kept_kind_without_a_word(base, old, new, attribute, name, tmp_path):
    assert _opensta(tmp_path, _case(base, old, new)) == []
