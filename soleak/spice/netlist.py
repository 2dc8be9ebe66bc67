"""Cells cut from the kit's SPICE file, and their output devices."""

import re
from dataclasses import dataclass
from pathlib import Path

from soleak import SoleakError, kit

SUPPLIES = {"VDD": "pull-up", "VSS": "pull-down"}


class NetlistError(SoleakError):
    pass


@dataclass(frozen=True)
class Device:
    """A transistor instance line: X name, drain, gate, source, bulk, model and parameters."""

    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: tuple
    line: str

    @property
    def polarity(self):
        if "nmos" in self.model:
            return "n"
        if "pmos" in self.model:
            return "p"
        raise NetlistError(f"{self.name}: model {self.model} is neither nmos nor pmos")

    def param(self, key):
        return dict(self.params)[key]

    def instance(self, name, drain, gate, source, bulk):
        """The same device on other nodes, with every parameter of its line."""
        values = " ".join(f"{k}={v}" for k, v in self.params)
        return f"{name} {drain} {gate} {source} {bulk} {self.model} {values}"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    text: str

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise NetlistError(f"{self.name}: no device {name}")

    @property
    def supplies(self):
        return tuple(port for port in self.ports if port in SUPPLIES)

    def output_device(self, pin, edge):
        """The transistor between PIN and the rail that drives an EDGE ('rise' or 'fall')."""
        rail, polarity = ("VSS", "n") if edge == "fall" else ("VDD", "p")
        if edge not in ("rise", "fall"):
            raise NetlistError(f"edge {edge!r} is neither rise nor fall")
        found = []
        for device in self.devices:
            if device.polarity != polarity:
                continue
            if {device.drain, device.source} == {pin, rail}:
                found.append(device)
        if len(found) != 1:
            raise NetlistError(
                f"{self.name}: {len(found)} {SUPPLIES[rail]} devices join {pin} to {rail}, expected one"
            )
        device = found[0]
        if device.drain != pin:
            raise NetlistError(f"{self.name}: {device.name} has its source on {pin}")
        # a parallel path through a stack would drive some arcs through other devices
        touching = [d.name for d in self.devices if d.polarity == polarity and pin in (d.drain, d.source)]
        if len(touching) != 1:
            raise NetlistError(
                f"{self.name}: {len(touching)} {SUPPLIES[rail]} devices touch {pin} ({', '.join(touching)}),"
                f" and only a single device between the pin and {rail} is modelled"
            )
        # the ratio comes from a gate step, which an input ramp does not give (design review D1)
        if device.gate in self.ports:
            raise NetlistError(
                f"{self.name}: the gate of {device.name} is the input {device.gate}, and the output"
                f" device is modelled only where an internal stage drives it"
            )
        return device


def _join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        raise NetlistError(f"not a transistor line: {line!r}")
    params = []
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value in {line!r}")
        key, value = item.split("=", 1)
        params.append((key, value))
    return Device(fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], tuple(params), line)


def cut(cell, source=None):
    """The subcircuit CELL of the kit's SPICE file, as text and as devices."""
    source = Path(source) if source else kit.stdcell_spice()
    text = source.read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I)
    if not start:
        raise NetlistError(f"{source}: no subcircuit {cell}")
    end = re.search(r"^\.ends\b.*$", text[start.start():], re.M | re.I)
    if not end:
        raise NetlistError(f"{source}: subcircuit {cell} has no .ends")
    body = text[start.start(): start.start() + end.end()]
    lines = _join_continuations(body)
    ports = tuple(lines[0].split()[2:])
    devices = tuple(
        parse_device(line) for line in lines[1:-1] if line.strip() and not line.startswith("*")
    )
    return Subcircuit(cell, ports, devices, body + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    name = path.stem
    return cut(name, path)


def write(cell, folder):
    """Cut CELL into FOLDER/CELL.sp, one subcircuit a file, as in the kit."""
    subcircuit = cut(cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.sp"
    path.write_text(f"* {cell}, cut from the kit's sg13g2_stdcell.spice by soleak\n" + subcircuit.text)
    return path
