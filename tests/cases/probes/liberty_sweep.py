"""Reads each Liberty file named on standard input with soleak, writes it as a subset of all its
cells to a temporary folder, where the writer reads it again, and compares the written file read
back with the library. Prints one line a file: written, written with warnings (names that the
source gets wrong, kept as read), refused on read, refused on write or read back other, with the
reason, then the counts. With --opensta each line also gives the first warning or error of
OpenSTA's read_liberty on the file, else how OpenSTA ended when it did not finish, else clean.

    find "$PDK_ROOT" "$FLOW_HOME" -name '*.lib' -size -10M -type f -not -path "$PDK_ROOT/ihp-sg13g2/*" \\
        | sort | .venv/bin/python tests/cases/probes/liberty_sweep.py --opensta
"""

import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from soleak.liberty import LibertyError, parse_file, subset, write_library

VERDICTS = ("written", "written with warnings", "refused on read", "refused on write", "read back other")


def opensta(path, folder):
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs sweep_read_done\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, errors="replace", timeout=600)
    complaints = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(("Warning", "Error"))]
    if complaints:
        return complaints[0]
    if done.returncode != 0 or "sweep_read_done" not in done.stdout:
        return f"ended with status {done.returncode}"
    return "clean"


def sweep(name, output):
    """The verdict on the file NAME and its reason."""
    try:
        source = parse_file(name)
    except LibertyError as error:
        return "refused on read", f": {error}"
    library, edits = subset(source, [cell.name for cell in source.cells()])
    warnings = []
    try:
        write_library(library, output, source=source, edits=edits, warnings=warnings)
    except LibertyError as error:
        return "refused on write", f": {error}"
    if parse_file(output) != library:
        return "read back other", ""
    if warnings:
        return "written with warnings", f": {len(warnings)}, the first {warnings[0]}"
    return "written", ""


def main():
    counts = Counter()
    complained = Counter()
    with tempfile.TemporaryDirectory() as folder:
        for name in sys.stdin.read().split("\n"):
            if not name:
                continue
            verdict, reason = sweep(name, Path(folder) / "written.lib")
            counts[verdict] += 1
            line = f"{verdict} {name}{reason}"
            if "--opensta" in sys.argv:
                said = opensta(name, folder)
                complained[verdict] += said != "clean"
                line += f" | OpenSTA: {said}"
            print(line, flush=True)
    total = sum(counts.values())
    print(f"{total} files: " + ", ".join(f"{counts[verdict]} {verdict}" for verdict in VERDICTS))
    if "--opensta" in sys.argv:
        print("OpenSTA warns on or refuses " + ", ".join(
            f"{complained[verdict]} of those {verdict}" for verdict in VERDICTS))


if __name__ == "__main__":
    main()
