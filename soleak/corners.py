"""Corner files: name, process, supply and temperature."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from soleak import SoleakError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-40.0, 125.0)
CORNER_DIR = Path("corners")
KEYS = {"name", "role", "process", "vdd", "temp"}
ROLES = ("anchor", "validation", "target")


class CornerError(SoleakError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    role: str = "target"

    @property
    def extrapolated(self):
        return not TEMP_RANGE[0] <= self.temp <= TEMP_RANGE[1]

    @property
    def shipped(self):
        """The kit corner with the same conditions, or None."""
        from soleak.kit import SHIPPED_CORNERS

        for name, (process, vdd, temp) in SHIPPED_CORNERS.items():
            if (process, vdd, temp) == (self.process, round(self.vdd, 3), round(self.temp, 3)):
                return name
        return None

    def note(self):
        """One line for a written library's comment and for reports."""
        text = f"corner {self.name}: process {self.process}, {self.vdd:g} V, {self.temp:g} C"
        if self.extrapolated:
            text += f"; temperature extrapolated outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C"
        return text


def parse_corner(data, source):
    unknown = set(data) - KEYS
    if unknown:
        raise CornerError(f"{source}: unknown keys {sorted(unknown)}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in data:
            raise CornerError(f"{source}: missing key {key!r}")
    if data["process"] not in PROCESSES:
        raise CornerError(f"{source}: process {data['process']!r} is not one of {PROCESSES}")
    role = data.get("role", "target")
    if role not in ROLES:
        raise CornerError(f"{source}: role {role!r} is not one of {ROLES}")
    for key in ("vdd", "temp"):
        if isinstance(data[key], bool) or not isinstance(data[key], (int, float)):
            raise CornerError(f"{source}: {key} must be a number, not {data[key]!r}")
    vdd = float(data["vdd"])
    temp = float(data["temp"])
    if not 0.1 <= vdd <= 2.0:
        raise CornerError(f"{source}: vdd {vdd} V is outside 0.1 to 2.0 V")
    return Corner(str(data["name"]), data["process"], vdd, temp, role)


def load_corner(name, folder=CORNER_DIR):
    path = Path(name)
    if path.suffix != ".toml":
        path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise CornerError(f"no corner file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from error
    corner = parse_corner(data, path)
    if path.stem != corner.name:
        raise CornerError(f"{path}: name {corner.name!r} differs from the file name")
    return corner


def anchor_corner(folder=CORNER_DIR):
    anchors = [load_corner(p) for p in sorted(Path(folder).glob("*.toml"))]
    anchors = [c for c in anchors if c.role == "anchor"]
    if len(anchors) != 1:
        raise CornerError(f"{folder}: expected one anchor corner, found {len(anchors)}")
    return anchors[0]
