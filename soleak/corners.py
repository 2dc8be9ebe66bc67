"""Corner files: name, process, supply and temperature."""

import importlib.util
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from soleak import SoleakError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-40.0, 125.0)
CORNER_DIR = Path("corners")
# the corner files installed with soleak, the repository's corners/ under another name
SHIPPED = "soleak.corner_files"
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


def shipped_folder():
    """The folder of the corner files installed with soleak, or None where they are not installed."""
    spec = importlib.util.find_spec(SHIPPED)
    if spec is None or not spec.submodule_search_locations:
        return None
    return Path(list(spec.submodule_search_locations)[0])


def search_folders():
    """The folders a corner name is looked up in: corners/ of the current folder, then the shipped corners
    where they are installed and are not that folder."""
    folders = [Path.cwd() / CORNER_DIR]
    shipped = shipped_folder()
    if shipped is not None and not (folders[0].is_dir() and os.path.samefile(shipped, folders[0])):
        folders.append(shipped)
    return folders


def _searched(folders, folder, joint):
    """The folders searched, joined by JOINT, for a message; FOLDER is the one given, or None for the lookup."""
    if folder is not None:
        return str(folders[0])
    shipped = shipped_folder()
    names = [f"{place} (shipped with soleak)" if place == shipped else str(place) for place in folders]
    if shipped is None:
        names.append(f"the shipped corners, which are not installed ({SHIPPED})")
    return joint.join(names)


def is_path(name):
    """Whether NAME gives a corner file by its path rather than a corner by its name."""
    text = str(name)
    return text.endswith(".toml") or any(sep and sep in text for sep in (os.sep, os.altsep))


def corner_file(name, folder=None):
    """The corner file that NAME gives.

    NAME is a path to the file where it ends in .toml or holds a path
    separator. Otherwise it is a corner's name, looked up as NAME.toml in
    FOLDER alone where one is given, else in corners/ of the current folder
    and then among the corner files shipped with soleak.
    """
    if is_path(name):
        path = Path(name)
        if not path.is_file():
            raise CornerError(f"no corner file {path}")
        return path
    folders = [Path(folder)] if folder is not None else search_folders()
    for place in folders:
        path = place / f"{name}.toml"
        if path.is_file():
            return path
    raise CornerError(f"no corner file {name}.toml in {_searched(folders, folder, ' or in ')}")


def corner_files(folder=None):
    """Every corner file by its corner's name: those of FOLDER where one is given, else those of corners/
    of the current folder and the shipped ones of other names."""
    found = {}
    for place in [Path(folder)] if folder is not None else search_folders():
        for path in sorted(place.glob("*.toml")):
            found.setdefault(path.stem, path)
    return found


def load_corner(name, folder=None):
    path = corner_file(name, folder)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: {error}") from error
    corner = parse_corner(data, path)
    if path.stem != corner.name:
        raise CornerError(f"{path}: name {corner.name!r} differs from the file name")
    return corner


def anchor_corner(folder=None):
    folders = [Path(folder)] if folder is not None else search_folders()
    anchors = [load_corner(path) for path in corner_files(folder).values()]
    anchors = [c for c in anchors if c.role == "anchor"]
    if len(anchors) != 1:
        raise CornerError(f"expected one anchor corner in {_searched(folders, folder, ' and ')}, "
                          f"found {len(anchors)}")
    return anchors[0]
