"""Every Liberty file of the other kits on this machine, read, written as a subset of all its
cells and read back. The files are those named *.lib under 10 MB below $PDK_ROOT, but for
ihp-sg13g2, and below $FLOW_HOME/platforms. A file that soleak refuses is read by OpenSTA too.
Prints one line for each file refused or written with warnings, then the counts.

    .venv/bin/python tests/cases/probes/other_kits.py
"""

import collections
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from soleak.liberty import LibertyError, parse_file, subset, write_library

LIMIT = 10 * 1024 * 1024


def files():
    found = []
    for variable, folder, skip in (("PDK_ROOT", "", "ihp-sg13g2"), ("FLOW_HOME", "platforms", None)):
        root = os.environ.get(variable)
        if not root:
            sys.exit(f"{variable} is not set")
        base = Path(root) / folder
        for path in base.rglob("*.lib"):
            if skip and path.relative_to(base).parts[0] == skip:
                continue
            if path.is_file() and path.stat().st_size < LIMIT:
                found.append(path)
    return sorted(found)


def opensta(path, folder):
    """The first error of OpenSTA's read_liberty on PATH, or an empty text."""
    script = Path(folder) / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    done = subprocess.run([shutil.which("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, errors="replace", timeout=300)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("Error")]
    return errors[0] if errors else ""


def main():
    if not shutil.which("sta"):
        sys.exit("OpenSTA (sta) is not on PATH")
    counts = collections.Counter()
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "written.lib"
        for path in files():
            counts["files"] += 1
            try:
                source = parse_file(path)
            except LibertyError as error:
                refused = opensta(path, folder)
                counts["read refused, OpenSTA " + ("refuses" if refused else "reads")] += 1
                print(f"read refused: {error}\n  OpenSTA: {refused or 'reads it'}")
                continue
            library, edits = subset(source, [cell.name for cell in source.cells()])
            warnings = []
            try:
                write_library(library, output, source=source, edits=edits, warnings=warnings)
            except LibertyError as error:
                counts["write refused"] += 1
                print(f"write refused: {error}")
                continue
            if parse_file(output) != library:
                counts["read back differs"] += 1
                print(f"read back differs: {path}")
                continue
            counts["written and read back" + (" with warnings" if warnings else "")] += 1
            if warnings:
                print(f"written with {len(warnings)} warnings: {path}\n  {warnings[0]}")
    for name, count in sorted(counts.items()):
        print(f"{count:5d} {name}")


if __name__ == "__main__":
    main()
