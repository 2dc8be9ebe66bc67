"""Liberty for the IHP sg13g2_stdcell sequential cells, characterised with ngspice."""

__version__ = "0.1.0"


class SoleakError(Exception):
    """An error that stops a step and names its cause."""
