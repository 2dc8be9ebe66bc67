"""Transient decks of cell instances driven through planned input sequences."""

from dataclasses import dataclass, field

from soleak import SoleakError
from soleak.spice.runner import Deck, RunError, render

STEP = 100e-12
SETTLED = 0.02


class BenchError(SoleakError):
    pass


@dataclass(frozen=True)
class Edge:
    """A measured change of input PIN and the output changes it must cause, as (output pin,
    rises) pairs; with no outputs, nothing stored and no output may change."""

    pin: str
    rise: bool
    slew: float
    outputs: tuple = ()


@dataclass(frozen=True)
class Segment:
    target: object
    edge: Edge
    measure: bool = True


@dataclass
class Probe:
    label: str
    segments: list
    loads: dict = field(default_factory=dict)


@dataclass
class Timeline:
    """Times of one deck, in seconds."""

    edges: list
    ends: list
    stop: float


class Bench:
    """Builds decks for one cell at one corner and reads their results."""

    def __init__(self, sequential, subcircuit, header, corner, netlist, settle, fast_slew):
        self.sequential = sequential
        self.subcircuit = subcircuit
        self.header = header
        self.corner = corner
        self.netlist = netlist
        self.settle = settle
        self.fast_slew = fast_slew
        pins = set(sequential.inputs) | set(sequential.functions)
        ports = set(subcircuit.ports) - set(subcircuit.supplies)
        if pins != ports:
            raise BenchError(
                f"{subcircuit.name}: Liberty pins {sorted(pins)} differ from subcircuit ports {sorted(ports)}"
            )

    def loads(self, load):
        """Every output carries the table's load, so that one output's slow edge acts on the
        other through the cell as it does where both are loaded alike (design review R11)."""
        return {pin: load for pin in self.sequential.functions}

    def ramp(self, slew, rise):
        """Full-swing time of a straight ramp whose threshold-to-threshold time is SLEW."""
        lower, upper = self.header.slew_thresholds(rise)
        return slew * self.header.time_unit * self.header.slew_derate / (upper - lower)

    def _plans(self, probe):
        """The power-up levels of PROBE and, a segment each, its steps, the levels before and
        after the edge and the outputs expected then."""
        inputs = beliefs = power_up = None
        plans = []
        for segment in probe.segments:
            edge = segment.edge
            target = dict(segment.target.inputs)
            if target[edge.pin] == edge.rise:
                raise BenchError(f"{probe.label}: {edge.pin} is already at the level its edge goes to")
            start, steps = self.sequential.plan(segment.target, inputs, beliefs)
            power_up = power_up or start
            before = dict(target)
            after = before | {edge.pin: edge.rise}
            stored = segment.target.stored
            stored_values = tuple(v for _, v in stored)
            new_stored = self.sequential.next_stored(before, after, stored_values)
            expect_before = self.sequential.outputs(before, stored_values)
            expect_after = self.sequential.outputs(after, new_stored)
            if not edge.outputs:
                if expect_before != expect_after or new_stored != stored_values:
                    raise BenchError(f"{probe.label}: the edge of {edge.pin} changes the cell's state")
            for output, rises in edge.outputs:
                if expect_before[output] == expect_after[output] or expect_after[output] != rises:
                    raise BenchError(f"{probe.label}: the edge of {edge.pin} does not move {output} as asked")
            plans.append((steps, before, after, expect_before, expect_after))
            inputs = after
            beliefs = [new_stored]
        return power_up, plans

    def deck(self, name, probes, netlist_name=None, options=(), part=None):
        """A Deck for PROBES, each with the same number of segments, and its timeline. OPTIONS
        are more ngspice options, such as chgtol=1e-18. PART names the deck's share of its
        step in the cost account."""
        if not probes:
            raise BenchError(f"{name}: no probes")
        count = {len(p.segments) for p in probes}
        if len(count) != 1:
            raise BenchError(f"{name}: probes have different numbers of segments")
        starts, plans = zip(*(self._plans(p) for p in probes))
        vdd = self.corner.vdd
        fast = self.ramp(self.fast_slew, True)
        time = self.settle / 4
        edges, ends = [], []
        waves = [{pin: [(0.0, vdd if start[pin] else 0.0)] for pin in start} for start in starts]
        levels = [dict(start) for start in starts]
        for index in range(count.pop()):
            depth = max(len(plan[index][0]) for plan in plans)
            for step in range(depth):
                for number, plan in enumerate(plans):
                    steps = plan[index][0]
                    offset = depth - len(steps)
                    if step >= offset:
                        self._move(waves[number], levels[number], steps[step - offset], time, fast, vdd)
                time += fast + self.settle
            edges.append(time)
            longest = 0.0
            for number, (probe, plan) in enumerate(zip(probes, plans)):
                edge = probe.segments[index].edge
                ramp = self.ramp(edge.slew, edge.rise)
                longest = max(longest, ramp)
                self._move(waves[number], levels[number], plan[index][2], time, ramp, vdd)
            time += longest + self.settle
            ends.append(time)
        timeline = Timeline(edges, ends, time + self.settle / 4)
        body, measures, names = [], [], []
        for number, probe in enumerate(probes):
            body += self._instance(number, probe, waves[number])
            lines, wanted = self._measures(number, probe, plans[number], timeline)
            measures += lines
            names += wanted
        text = render(
            "cell_transient",
            title=f"{self.subcircuit.name} {name}",
            process=self.corner.process,
            netlist=netlist_name or self.netlist.name,
            options="".join(f" {option}" for option in options),
            temp=f"{self.corner.temp:g}",
            vdd=f"{vdd:g}",
            body="\n".join(body),
            step=f"{STEP:g}",
            stop=f"{timeline.stop:.9g}",
            measures="\n".join(measures),
        )
        files = {} if netlist_name else {self.netlist.name: self.netlist}
        deck = Deck(name, text, names, files, work=len(probes) * timeline.stop, part=part)
        return deck, (probes, plans, timeline)

    @staticmethod
    def _move(wave, level, target, time, ramp, vdd):
        for pin, value in target.items():
            if value != level[pin]:
                wave[pin].append((time, vdd if level[pin] else 0.0))
                wave[pin].append((time + ramp, vdd if value else 0.0))
                level[pin] = value

    def _instance(self, number, probe, wave):
        lines = []
        nodes = []
        for port in self.subcircuit.ports:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("vss")
            else:
                nodes.append(f"p{number}_{port}".lower())
        for pin in self.sequential.inputs:
            points = " ".join(f"{t:.9g} {v:g}" for t, v in wave[pin])
            lines.append(f"v{number}_{pin.lower()} p{number}_{pin.lower()} 0 pwl({points})")
        lines.append(f"x{number} {' '.join(nodes)} {self.subcircuit.name}")
        for pin, load in sorted(probe.loads.items()):
            farads = load * self.header.capacitance_unit
            lines.append(f"c{number}_{pin.lower()} p{number}_{pin.lower()} 0 {farads:.6g}")
        return lines

    def _measures(self, number, probe, plans, timeline):
        vdd = self.corner.vdd
        lines, names = [], []
        outputs = sorted(self.sequential.functions)
        for index, (segment, plan) in enumerate(zip(probe.segments, plans)):
            edge = segment.edge
            start, end = timeline.edges[index], timeline.ends[index]
            prefix = f"p{number}s{index}"
            for slot, pin in enumerate(outputs):
                node = f"p{number}_{pin}".lower()
                lines.append(f".meas tran {prefix}b{slot} find v({node}) at={start:.9g}")
                lines.append(f".meas tran {prefix}a{slot} find v({node}) at={end:.9g}")
                names += [f"{prefix}b{slot}", f"{prefix}a{slot}"]
            if not segment.measure:
                continue
            if not edge.outputs:
                lines.append(
                    f".meas tran {prefix}q integ i(v{number}_{edge.pin.lower()}) from={start:.9g} to={end:.9g}"
                )
                names.append(f"{prefix}q")
                continue
            source = f"p{number}_{edge.pin}".lower()
            into = "rise" if edge.rise else "fall"
            vin = self.header.input_threshold(edge.rise) * vdd
            for slot, (output, rises) in enumerate(edge.outputs):
                node = f"p{number}_{output}".lower()
                out = "rise" if rises else "fall"
                vout = self.header.output_threshold(rises) * vdd
                lower, upper = (x * vdd for x in self.header.slew_thresholds(rises))
                first, second = (lower, upper) if rises else (upper, lower)
                lines.append(
                    f".meas tran {prefix}d{slot} trig v({source}) val={vin:.6g} td={start:.9g} {into}=1 "
                    f"targ v({node}) val={vout:.6g} td={start:.9g} {out}=1"
                )
                lines.append(
                    f".meas tran {prefix}t{slot} trig v({node}) val={first:.6g} td={start:.9g} {out}=1 "
                    f"targ v({node}) val={second:.6g} td={start:.9g} {out}=1"
                )
                names += [f"{prefix}d{slot}", f"{prefix}t{slot}"]
        return lines, names

    def read(self, result, context):
        """Delays and transitions by (probe label, segment, output), in library time units, and
        charges by (probe label, segment), after the output levels before and after every edge
        have been checked."""
        probes, plans, _ = context
        vdd = self.corner.vdd
        outputs = sorted(self.sequential.functions)
        unit = self.header.time_unit
        values = {}
        for number, (probe, plan) in enumerate(zip(probes, plans)):
            for index, (segment, (_, _, _, before, after)) in enumerate(zip(probe.segments, plan)):
                prefix = f"p{number}s{index}"
                for slot, pin in enumerate(outputs):
                    for tag, expected, moment in (("b", before, "before"), ("a", after, "after")):
                        level = result[f"{prefix}{tag}{slot}"]
                        rail = vdd if expected[pin] else 0.0
                        if abs(level - rail) > SETTLED * vdd:
                            raise RunError(
                                f"{result.folder}: probe {probe.label}, {pin} is {level:.4g} V {moment} "
                                f"edge {index + 1}, expected {rail:g} V"
                            )
                if not segment.measure:
                    continue
                if not segment.edge.outputs:
                    values[(probe.label, index)] = result[f"{prefix}q"]
                for slot, (output, _) in enumerate(segment.edge.outputs):
                    delay = result[f"{prefix}d{slot}"] / unit
                    transition = result[f"{prefix}t{slot}"] / unit / self.header.slew_derate
                    values[(probe.label, index, output)] = (delay, transition)
        return values
