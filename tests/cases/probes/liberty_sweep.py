"""Reads each Liberty file named on standard input with soleak, writes it to a temporary folder,
where the writer reads it again, and prints one line a file: written, refused on read or refused
on write, with the reason, then the counts. With --opensta each line also gives the first
warning or error of OpenSTA's read_liberty on the file, else how OpenSTA ended when it did not
finish, else clean.

    find "$PDK_ROOT" "$FLOW_HOME" -name '*.lib' -size -10M -type f -not -path "$PDK_ROOT/ihp-sg13g2/*" \\
        | sort | .venv/bin/python tests/cases/probes/liberty_sweep.py --opensta
"""

import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from soleak.liberty import LibertyError, parse_file, write_library


def opensta(path, folder):
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nputs sweep_read_done\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=600)
    complaints = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith(("Warning", "Error"))]
    if complaints:
        return complaints[0]
    if done.returncode != 0 or "sweep_read_done" not in done.stdout:
        return f"ended with status {done.returncode}"
    return "clean"


def main():
    counts = Counter()
    complained = Counter()
    with tempfile.TemporaryDirectory() as folder:
        for name in sys.stdin.read().split("\n"):
            if not name:
                continue
            try:
                library = parse_file(name)
                try:
                    write_library(library, Path(folder) / "written.lib")
                    verdict, reason = "written", ""
                except LibertyError as error:
                    verdict, reason = "refused on write", f": {error}"
            except LibertyError as error:
                verdict, reason = "refused on read", f": {error}"
            counts[verdict] += 1
            line = f"{verdict} {name}{reason}"
            if "--opensta" in sys.argv:
                said = opensta(name, folder)
                complained[verdict] += said != "clean"
                line += f" | OpenSTA: {said}"
            print(line, flush=True)
    total = sum(counts.values())
    summary = ", ".join(f"{counts[verdict]} {verdict}" for verdict in ("written", "refused on read", "refused on write"))
    print(f"{total} files: {summary}")
    if "--opensta" in sys.argv:
        print("OpenSTA warns on or refuses " + ", ".join(
            f"{complained[verdict]} of those {verdict}" for verdict in ("written", "refused on read", "refused on write")))


if __name__ == "__main__":
    main()
