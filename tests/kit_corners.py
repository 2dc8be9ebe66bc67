"""The kit's six shipped sg13g2_stdcell libraries, each parsed once a test session."""

import functools

from soleak import kit
from soleak.liberty import parse_file

CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
           "slow_1p35V_125C")


@functools.cache
def kit_library(corner):
    """The parsed library of CORNER, shared between test files; a test that edits it edits a clone."""
    return parse_file(kit.stdcell_liberty(corner))
