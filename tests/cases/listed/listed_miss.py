"""A listed miss planted as a test input: its assertion fails once ngspice has run.
tests/test_listed_misses.py runs it with ngspice replaced by a command that fails."""

import pytest

from soleak.spice.runner import Deck, Runner

DIVIDER = """* two equal resistors halve the source
V1 a 0 dc 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
let half = v(b)
print half
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="planted: expects 0.6 V where the divider gives 0.5 V")
def test_planted_miss(tmp_path):
    (result,) = Runner(tmp_path, jobs=1, step="listed").run([Deck("divider", DIVIDER, measures=["half"])])
    assert result["half"] == pytest.approx(0.6)
