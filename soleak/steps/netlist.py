"""The netlist step: the cell's subcircuit cut from the kit's SPICE file."""

from soleak import records
from soleak.spice import netlist


def make_netlist(cell):
    return netlist.write(cell, records.BUILD / "netlists")
