"""The ngspice runs of a step: their folder, and their cost for the budget and the cost account."""

import time

from soleak.records import counts_path, runs_folder, write_json
from soleak.spice.runner import Runner


def runner(step, corner, cell, jobs):
    return Runner(runs_folder(step, corner, cell), jobs=jobs, step=step, label=f"{step} {cell} {corner.name}")


def record(step, corner, cell, used):
    """Transients, instance-microseconds, the processor seconds of the ngspice processes and
    ngspice's own analysis time that a step needed, reused folders included, in all and by part
    of the step, and the step's wall time since its runner was made with the parallel runs it had."""
    write_json(
        counts_path(step, corner, cell),
        {"step": step, "corner": corner.name, "cell": cell, "transients": used.transients,
         "simulated": used.simulated, "instance_us": used.work * 1e6, "decks": used.decks, "reused": used.reused,
         "core_seconds": used.core_seconds, "analysis_seconds": used.analysis_seconds, "untimed": used.untimed,
         "repeated": used.repeated, "parts": used.parts,
         "wall_seconds": time.monotonic() - used.started, "jobs": used.jobs},
    )
