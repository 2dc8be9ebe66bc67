"""The ngspice runs of a step: their folder, and the transients counted for the budget."""

from soleak.records import counts_path, runs_folder, write_json
from soleak.spice.runner import Runner


def runner(step, corner, cell, jobs):
    return Runner(runs_folder(step, corner, cell), jobs=jobs, step=step, label=f"{step} {cell} {corner.name}")


def record(step, corner, cell, used):
    """Transients a step needed (reused folders included), for the budget check."""
    write_json(
        counts_path(step, corner, cell),
        {"step": step, "corner": corner.name, "cell": cell, "transients": used.transients,
         "simulated": used.simulated, "instance_us": used.work * 1e6},
    )
