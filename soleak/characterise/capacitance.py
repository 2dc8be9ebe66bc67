"""Input pin capacitance, the charge drawn from the input source over the voltage swing."""

from itertools import product

from soleak import SoleakError
from soleak.characterise.bench import Edge, Probe, Segment


class CapacitanceError(SoleakError):
    pass


def held_states(sequential, pin):
    """States from which PIN can rise and fall again with no stored value or output changing."""
    others = [name for name in sequential.inputs if name != pin]
    found = []
    for levels in product((False, True), repeat=len(others)):
        low = dict(zip(others, levels)) | {pin: False}
        high = low | {pin: True}
        for stored in sequential.stored_values():
            if not sequential.holds(low, stored):
                continue
            raised = sequential.next_stored(low, high, stored)
            lowered = sequential.next_stored(high, low, raised)
            if raised != tuple(stored) or lowered != tuple(stored):
                continue
            if sequential.outputs(low, stored) != sequential.outputs(high, stored):
                continue
            found.append(sequential.state(low, stored))
    if not found:
        raise CapacitanceError(f"{sequential.name}: no held state lets {pin} switch")
    return found


def probes_for(sequential, pin, slew):
    probes = []
    for number, state in enumerate(held_states(sequential, pin)):
        raised = sequential.state(dict(state.inputs) | {pin: True}, [v for _, v in state.stored])
        probes.append(
            Probe(
                f"{pin}/{number}",
                [
                    Segment(state, Edge(pin, True, slew)),
                    Segment(raised, Edge(pin, False, slew)),
                ],
            )
        )
    return probes


def measure(bench, runner, pins, slew, prefix, netlist_name=None):
    """Capacitance of each pin in library units from the charge over the swing in every held
    state: rise_capacitance and fall_capacitance are the largest over the states, their ranges
    run from the least to the largest, and capacitance is the larger of the two."""
    vdd = bench.corner.vdd
    unit = bench.header.capacitance_unit
    decks, contexts, groups = [], [], []
    for pin in pins:
        probes = probes_for(bench.sequential, pin, slew)
        deck, context = bench.deck(f"{prefix}.{pin}", probes, netlist_name=netlist_name)
        decks.append(deck)
        contexts.append(context)
        groups.append((pin, probes))
    results = runner.run(decks)
    found = {}
    for (pin, probes), result, context in zip(groups, results, contexts):
        values = bench.read(result, context)
        rising, falling = [], []
        for probe in probes:
            up = -values[(probe.label, 0)] / vdd
            down = values[(probe.label, 1)] / vdd
            if up <= 0 or down <= 0:
                raise CapacitanceError(
                    f"{result.folder}: {probe.label} draws a charge of the wrong sign "
                    f"({up:.4g} F rising, {down:.4g} F falling)"
                )
            rising.append(up / unit)
            falling.append(down / unit)
        found[pin] = {
            "capacitance": max(rising + falling),
            "rise_capacitance": max(rising),
            "fall_capacitance": max(falling),
            "rise_capacitance_range": [min(rising), max(rising)],
            "fall_capacitance_range": [min(falling), max(falling)],
            "states": len(probes),
            "slew": slew,
        }
    return found
