"""Paths into the process kit."""

import os
from pathlib import Path

from soleak import SoleakError

KIT = "ihp-sg13g2"
KITS = (KIT,)
SHIPPED_CORNERS = {
    "typ_1p20V_25C": ("tt", 1.2, 25.0),
    "typ_1p50V_25C": ("tt", 1.5, 25.0),
    "slow_1p08V_125C": ("ss", 1.08, 125.0),
    "slow_1p35V_125C": ("ss", 1.35, 125.0),
    "fast_1p32V_m40C": ("ff", 1.32, -40.0),
    "fast_1p65V_m40C": ("ff", 1.65, -40.0),
}


class KitError(SoleakError):
    pass


def check_kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: soleak knows {', '.join(KITS)}")
    return name


def kit_root(name=KIT):
    check_kit(name)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found at {path}")
    return path


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def stdcell_spice(name=KIT):
    return _existing(kit_root(name) / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def stdcell_liberty(corner, name=KIT):
    return _existing(kit_root(name) / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")


def liberty_files(library, name=KIT):
    """Every Liberty file of one of the kit's libraries, such as sg13g2_io, sorted by name."""
    folder = kit_root(name) / "libs.ref" / library / "lib"
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise KitError(f"no Liberty file in {folder}")
    return files


def models_dir(name=KIT):
    path = kit_root(name) / "libs.tech/ngspice/models"
    if not path.is_dir():
        raise KitError(f"kit model folder missing: {path}")
    return path


def spiceinit(name=KIT):
    return _existing(kit_root(name) / "libs.tech/ngspice/.spiceinit")


def environment(name=KIT):
    """Environment for an ngspice run: the kit's .spiceinit reads PDK_ROOT and PDK."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_root(name).parent)
    env["PDK"] = name
    env["OMP_NUM_THREADS"] = "1"
    return env
