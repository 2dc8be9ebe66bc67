from types import SimpleNamespace

import pytest

from soleak.records import StepError
from soleak.steps import devices
from soleak.steps.devices import table_loads


def arcs(*indices, pin="Q"):
    return [SimpleNamespace(pin=pin, index_2=index) for index in indices]


@pytest.mark.parametrize("order", [1, -1])
def test_ends_and_middles_of_every_table(monkeypatch, order):
    found = arcs((0.001, 0.0239, 0.0468, 0.078, 0.1296), (0.002, 0.05, 0.3))[::order]
    monkeypatch.setattr(devices.arcsmod, "arcs_of", lambda cell: found + arcs((0.5, 0.9), pin="Q_N"))
    assert table_loads(SimpleNamespace(name="cell"), "Q") == [
        (0.001, ["smallest"]), (0.002, ["smallest"]), (0.0468, ["middle"]), (0.05, ["middle"]),
        (0.1296, ["largest"]), (0.3, ["largest"]),
    ]


def test_a_load_at_two_positions_is_checked_once(monkeypatch):
    monkeypatch.setattr(devices.arcsmod, "arcs_of", lambda cell: arcs((0.001, 0.6)))
    assert table_loads(SimpleNamespace(name="cell"), "Q") == [(0.001, ["smallest"]), (0.6, ["largest", "middle"])]


def test_pin_without_tables_fails(monkeypatch):
    monkeypatch.setattr(devices.arcsmod, "arcs_of", lambda cell: arcs((0.001, 0.6), pin="Q_N"))
    with pytest.raises(StepError, match="output Q has no table"):
        table_loads(SimpleNamespace(name="cell"), "Q")
