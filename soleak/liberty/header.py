"""Facts of a library header: units, thresholds, slew derate, templates and conditions."""

import re
from dataclasses import dataclass, field

import numpy as np

from soleak.liberty.model import ComplexAttribute, Group, LibertyError, ROOT, parse_number

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
UNIT = re.compile(r"(\d+(?:\.\d*)?)\s*([fpnumkM]?)(s|V|A|W|ohm)")
UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
}
THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
TEMPLATE_TYPES = ("lu_table_template", "power_lut_template")


@dataclass(frozen=True)
class Template:
    kind: str
    name: str
    variables: tuple
    index_1: np.ndarray | None
    index_2: np.ndarray | None


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass
class Header:
    """Units as SI factors (a value times its unit is in s, F, W, V or A) and thresholds as fractions."""

    name: str
    time_unit: float
    capacitance_unit: float
    leakage_power_unit: float
    voltage_unit: float
    current_unit: float
    thresholds: dict
    slew_derate: float
    templates: dict
    operating_conditions: dict
    default_operating_conditions: str
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    voltage_map: dict = field(default_factory=dict)

    def threshold(self, kind, edge):
        """The fraction of the supply for KIND input, output, slew_lower or slew_upper and EDGE rise or fall."""
        name = f"{kind}_threshold_pct_{edge}"
        if name not in self.thresholds:
            raise LibertyError(f"no threshold {name}")
        return self.thresholds[name]

    def input_threshold(self, rise):
        return self.threshold("input", "rise" if rise else "fall")

    def output_threshold(self, rise):
        return self.threshold("output", "rise" if rise else "fall")

    def slew_thresholds(self, rise):
        """The lower and upper slew thresholds of a rising (RISE true) or falling edge."""
        edge = "rise" if rise else "fall"
        return self.threshold("slew_lower", edge), self.threshold("slew_upper", edge)

    def template(self, name):
        if name not in self.templates:
            raise LibertyError(f"library {self.name}: no table template {name}")
        return self.templates[name]

    @property
    def conditions(self):
        """The default operating conditions."""
        return self.operating_conditions[self.default_operating_conditions]

    @classmethod
    def read(cls, library):
        if not isinstance(library, Group) or library.type != ROOT:
            raise LibertyError(f"{library!r} is not a library group")
        where = f"library {library.name}" + (f" ({library.source})" if library.source else "")
        units = {name: _unit(library, name, base, where) for name, base in UNITS.items()}
        thresholds = {name: _fraction(library, name, where) for name in THRESHOLDS}
        for edge in ("rise", "fall"):
            lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
            upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
            if not lower < upper:
                raise LibertyError(f"{where}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
        derate = _number(library, "slew_derate_from_library", where)
        if not 0 < derate <= 1:
            raise LibertyError(f"{where}: slew_derate_from_library {derate} is outside (0, 1]")
        conditions = {}
        for group in library.groups("operating_conditions"):
            condition = OperatingConditions(
                group.name,
                _number(group, "process", f"{where}, operating_conditions ({group.name})"),
                _number(group, "temperature", f"{where}, operating_conditions ({group.name})"),
                _number(group, "voltage", f"{where}, operating_conditions ({group.name})"),
            )
            conditions[condition.name] = condition
        if not conditions:
            raise LibertyError(f"{where}: no operating_conditions group")
        default = _text(library, "default_operating_conditions", where)
        if default not in conditions:
            raise LibertyError(f"{where}: default_operating_conditions {default} names no operating_conditions group")
        return cls(
            name=library.name,
            time_unit=units["time_unit"],
            capacitance_unit=_capacitance(library, where),
            leakage_power_unit=units["leakage_power_unit"],
            voltage_unit=units["voltage_unit"],
            current_unit=units["current_unit"],
            thresholds=thresholds,
            slew_derate=derate,
            templates=_templates(library, where),
            operating_conditions=conditions,
            default_operating_conditions=default,
            nom_voltage=_number(library, "nom_voltage", where),
            nom_temperature=_number(library, "nom_temperature", where),
            nom_process=_number(library, "nom_process", where),
            voltage_map=_voltage_map(library, where),
        )


def _simple(group, name, where):
    attribute = group.attribute(name)
    if attribute is None:
        raise LibertyError(f"{where}: no {name}")
    if isinstance(attribute, ComplexAttribute):
        raise LibertyError(f"{where}: {name} is a complex attribute, expected {name} : value")
    return attribute


def _text(group, name, where):
    return _simple(group, name, where).value


def _number(group, name, where):
    attribute = _simple(group, name, where)
    if attribute.number is None:
        raise LibertyError(f"{where}: {name} : {attribute.text} is not a number")
    return attribute.number


def _fraction(group, name, where):
    percent = _number(group, name, where)
    if not 0 <= percent <= 100:
        raise LibertyError(f"{where}: {name} {percent} is outside 0 to 100")
    return percent / 100


def _unit(group, name, base, where):
    text = _text(group, name, where)
    match = UNIT.fullmatch(text.strip())
    if not match or match.group(3) != base:
        raise LibertyError(f"{where}: {name} {text!r} is not a {base} unit such as 1n{base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def _capacitance(group, where):
    attribute = group.attribute("capacitive_load_unit")
    if attribute is None:
        raise LibertyError(f"{where}: no capacitive_load_unit")
    if not isinstance(attribute, ComplexAttribute) or len(attribute.values) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit must be (number, unit) such as (1, pf)")
    count, unit = (value.strip() for value in attribute.values)
    match = re.fullmatch(r"([fpnum]?)f", unit)
    if not re.fullmatch(r"\d+(?:\.\d*)?", count) or not match:
        raise LibertyError(f"{where}: capacitive_load_unit ({', '.join(attribute.texts)}) is not a number and ff, pf or the like")
    return float(count) * PREFIXES[match.group(1)]


def _templates(library, where):
    templates = {}
    for group in library.groups():
        if group.type not in TEMPLATE_TYPES:
            continue
        at = f"{where}, {group.label()}"
        variables = []
        for position in (1, 2, 3):
            variable = group.get(f"variable_{position}")
            if variable is not None:
                variables.append(variable)
        indices = []
        for position in (1, 2):
            index = group.attribute(f"index_{position}")
            if index is not None and not isinstance(index, ComplexAttribute):
                raise LibertyError(f"{at}: index_{position} is not a complex attribute")
            indices.append(None if index is None else np.array(index.numbers))
        if len(variables) != sum(index is not None for index in indices):
            raise LibertyError(f"{at}: {len(variables)} variables for "
                               f"{sum(index is not None for index in indices)} indices")
        if group.name in templates:
            raise LibertyError(f"{at}: a second template of this name")
        templates[group.name] = Template(group.type, group.name, tuple(variables), *indices)
    return templates


def _voltage_map(library, where):
    voltages = {}
    for attribute in library.attributes("voltage_map"):
        values = [value.strip() for value in getattr(attribute, "values", [])]
        if not isinstance(attribute, ComplexAttribute) or len(values) != 2:
            raise LibertyError(f"{where}: voltage_map must be (name, voltage)")
        voltage = parse_number(values[1])
        if voltage is None:
            raise LibertyError(f"{where}: voltage_map ({', '.join(values)}) has no voltage")
        if values[0] in voltages:
            raise LibertyError(f"{where}: voltage_map {values[0]} appears twice")
        voltages[values[0]] = voltage
    return voltages
