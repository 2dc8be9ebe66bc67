"""Liberty for the IHP sg13g2_stdcell sequential cells, characterised with ngspice."""

__version__ = "0.1.0"
# the date of this version, set with it; every library that it writes carries this date
__date__ = "2026-12-20"


class SoleakError(Exception):
    """An error that stops a step and names its cause."""
