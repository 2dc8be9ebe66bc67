"""Minimum length, unit resistance, gate and drain capacitance a um, and the RC playback of each
device flavour at typ_1p20V_25C and sensor_standby. R is R_switch of the flavour at 1 um from the
sweep's I-V deck, Cd the mean drain capacitance over the same range from its ramp deck. Runs under
build/runs/probe/flavours, two at a time.

    .venv/bin/python tests/cases/probes/flavour_playback.py
"""

from soleak.corners import load_corner
from soleak.devices import flavours, solver, sweep
from soleak.devices.rswitch import rswitch
from soleak.spice.runner import Runner

CORNERS = ("typ_1p20V_25C", "sensor_standby")


def unit_figures(runner, model, corner):
    device = flavours.flavour_device(model)
    edge = "fall" if device.polarity == "n" else "rise"
    grid = sweep.sweep_grid(corner.vdd)
    iv_result, cap_result = runner.run(list(sweep.decks("flavour", model, edge, device, corner)))
    iv = sweep.IV(device.name, model, "flavour", model, edge, device.polarity, corner.name, corner.vdd, grid,
                  sweep.sweep_currents(iv_result.file("iv.txt"), grid),
                  sweep.ramp_drain_capacitance(cap_result.file("ramp.txt"), grid))
    microns = flavours.WIDTH / flavours.MICRON
    return rswitch(iv) * microns, solver.mean_drain_capacitance(iv) / microns


def main():
    runner = Runner("build/runs/probe/flavours", jobs=2, step="probe")
    print(f"{'corner':15} {'flavour':13} {'L um':>5} {'R kohm um':>9} {'Cg fF/um':>8} {'Cd fF/um':>8} "
          f"{'model ps':>9} {'ngspice ps':>10} {'error':>7} verdict")
    for name in CORNERS:
        corner = load_corner(name)
        for model in flavours.FLAVOURS:
            resistance, cdrain = unit_figures(runner, model, corner)
            cgate = flavours.gate_capacitance(model, corner, runner).per_micron
            found = flavours.playback(model, corner, runner, resistance, cgate, cdrain)
            print(f"{name:15} {model:13} {flavours.minimum_length(model) * 1e6:5.2f} {resistance / 1e3:9.3f} "
                  f"{cgate * 1e15:8.3f} {cdrain * 1e15:8.3f} {found.t50_model * 1e12:9.2f} "
                  f"{found.t50_ngspice * 1e12:10.2f} {found.error * 100:+6.1f}% {found.verdict}")


if __name__ == "__main__":
    main()
