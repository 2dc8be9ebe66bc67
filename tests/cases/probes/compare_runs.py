"""Every measured value of the run folders of two builds, matched by folder and measure.

    .venv/bin/python tests/cases/probes/compare_runs.py OLD_BUILD NEW_BUILD

prints how many folders and values are the same, and each delay or transition of a cell deck
(a measure named pNsNdN or pNsNtN, in seconds) that moved by more than 0.25 ps and 0.5% of the
old value, the limit that a cut of the simulation cost must keep. A folder that either build
lacks, or whose measures differ by name, cannot be compared and fails with status 1.
"""

import json
import re
import sys
from pathlib import Path

TIMING = re.compile(r"^p\d+s\d+[dt]\d+$")
LIMIT_PS = 0.25
LIMIT_PCT = 0.5


def values(folder):
    found = {}
    for stamp in sorted(Path(folder).glob("runs/**/result.json")):
        found[str(stamp.parent.relative_to(folder))] = json.loads(stamp.read_text())["values"]
    return found


def compare(old, new):
    """Counts of the comparison and the moved figures, largest first, as (share of the limit,
    folder, measure, old ps, new ps)."""
    before, after = values(old), values(new)
    if not before:
        raise ValueError(f"no runs under {old}")
    lacking = sorted(set(before) ^ set(after))
    if lacking:
        raise ValueError(f"{len(lacking)} folders stand in one build alone, the first {lacking[0]}")
    same, figures, moved = 0, 0, []
    for folder, old_values in before.items():
        new_values = after[folder]
        if sorted(old_values) != sorted(new_values):
            raise ValueError(f"{folder}: the measures differ by name")
        same += old_values == new_values
        for name, value in old_values.items():
            if not TIMING.match(name):
                continue
            figures += 1
            change = abs(new_values[name] - value)
            share = min(change * 1e12 / LIMIT_PS, change / abs(value) * 100 / LIMIT_PCT if value else float("inf"))
            if share > 1:
                moved.append((share, folder, name, value * 1e12, new_values[name] * 1e12))
    return {"folders": len(before), "same": same, "figures": figures}, sorted(moved, reverse=True)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        counts, moved = compare(*argv)
    except (OSError, ValueError, KeyError) as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    print(f"{counts['folders']} folders, {counts['same']} with every value the same; {counts['figures']} delays and "
          f"transitions, {len(moved)} moved by more than {LIMIT_PS} ps and {LIMIT_PCT}%")
    for share, folder, name, before, after in moved:
        print(f"{folder} {name}: {before:.3f} ps to {after:.3f} ps, {share:.2f} of the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
