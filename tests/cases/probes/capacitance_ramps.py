"""Charge over swing of every input of sg13g2_dfrbp_2 by both capacitance methods over the
grid's slews from the middle to the slowest, at typ_1p20V_25C and sensor_standby. The second
method takes the full-swing ramp of each slew. Needs soleak netlist, skeleton and devices of
the cell at both corners; runs under build/runs/CORNER/CELL/probe.

    .venv/bin/python tests/cases/probes/capacitance_ramps.py
"""

from soleak import kit
from soleak.characterise import capacitance
from soleak.corners import load_corner
from soleak.steps.anchor import bench_for, middle_slew
from soleak.steps.runs import runner as step_runner

CELL = "sg13g2_dfrbp_2"
CORNERS = ("typ_1p20V_25C", "sensor_standby")
FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")


def row(figures):
    values = [figures[name] for name in FIGURES] + [end for name in RANGES for end in figures[name]]
    return " ".join(f"{1000 * value:8.4f}" for value in values)


def main():
    print(f"{'corner':15} {'method':7} {'slew':>7} {'pin':8} {'cap':>8} {'rise':>8} {'fall':>8} "
          f"{'rise lo':>8} {'rise hi':>8} {'fall lo':>8} {'fall hi':>8}  (fF)")
    for name in CORNERS:
        corner = load_corner(name)
        bench, arcs, _, header = bench_for(corner, CELL)
        index = arcs[0].index_1
        slews = [slew for slew in index if slew >= middle_slew(arcs)]
        runner = step_runner("probe", corner, CELL, 2)
        lower, upper = header.slew_thresholds(True)
        for slew in slews:
            first = capacitance.measure(bench, runner, bench.sequential.inputs, slew, f"first.{slew:g}")
            for pin in bench.sequential.inputs:
                print(f"{name:15} {'first':7} {slew:7.4f} {pin:8} {row(first[pin])}", flush=True)
            ramp = slew * header.time_unit * header.slew_derate / (upper - lower)
            for pin in bench.sequential.inputs:
                second = capacitance.slow_ramp(bench.sequential, corner, header.capacitance_unit, kit.stdcell_spice(),
                                               runner, pin, f"second.{slew:g}.{pin}", ramp)
                print(f"{name:15} {'second':7} {slew:7.4f} {pin:8} {row(second)}", flush=True)
        second = capacitance.slow_ramp(bench.sequential, corner, header.capacitance_unit, kit.stdcell_spice(),
                                       runner, "D", "second.chosen.D")
        print(f"{name:15} {'second':7} {'chosen':>7} {'D':8} {row(second)}", flush=True)


if __name__ == "__main__":
    main()
