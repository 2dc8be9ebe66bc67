"""The fixed sample's measurement: its points on a table's grid, and the direct runs of every
side state at them from decks that include the kit's SPICE file."""

import numpy as np

from soleak import SoleakError
from soleak.characterise.arcs import edge_from
from soleak.characterise.bench import Probe, Segment
from soleak.liberty.model import round5


class SampleError(SoleakError):
    pass


def points(index_1, index_2):
    """The four grid corners, the centre and the two slowest-slew midpoints (the middle of the
    first and of the last load interval at the slowest slew), as (name, slew, load)."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise SampleError("a table needs two or more entries on each axis")
    first, last = index_1[0], index_1[-1]
    centre = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
    return [
        ("fastest, lightest", first, index_2[0]),
        ("fastest, heaviest", first, index_2[-1]),
        ("slowest, lightest", last, index_2[0]),
        ("slowest, heaviest", last, index_2[-1]),
        ("centre", *centre),
        ("slowest, first midpoint", last, round5((index_2[0] + index_2[1]) / 2)),
        ("slowest, last midpoint", last, round5((index_2[-2] + index_2[-1]) / 2)),
    ]


class DirectRuns:
    """Every side state of ARC at each sample point, from decks that include the kit's SPICE
    file; read() gives the slowest delay and transition by (edge, slew, load)."""

    def __init__(self, arc, sample, bench, kit_netlist, prefix):
        self.bench, self.pin = bench, arc.pin
        by_slew = {}
        for _, slew, load in sample:
            loads = by_slew.setdefault(slew, [])
            if load not in loads:
                loads.append(load)
        self.decks, self.contexts, self.keys = [], [], []
        for number, (slew, loads) in enumerate(sorted(by_slew.items())):
            probes = [
                Probe(f"{edge}/{state_number}/{column}",
                      [Segment(state, edge_from(bench.sequential, state, arc.related, slew))], bench.loads(load))
                for edge in arc.edges
                for state_number, state in enumerate(arc.states(bench.sequential, edge))
                for column, load in enumerate(loads)
            ]
            deck, context = bench.deck(
                f"{prefix}.slew{number}", probes, netlist_name=kit_netlist, part="sample"
            )
            self.decks.append(deck)
            self.contexts.append(context)
            self.keys.append((slew, loads))

    def read(self, results):
        found = {}
        for result, context, (slew, loads) in zip(results, self.contexts, self.keys):
            for (label, _, pin), (delay, transition) in self.bench.read(result, context).items():
                if pin != self.pin:
                    continue
                edge, _, column = label.split("/")
                point = (edge, slew, loads[int(column)])
                old = found.get(point, (-np.inf, -np.inf))
                found[point] = (max(old[0], delay), max(old[1], transition))
        return found
