"""Parse time of soleak's Liberty parser against liberty-parser on the same text, in one process.

The ratio is a figure, not a gate: the exit status is 0 whatever it is, and non-zero when
either parser cannot read the file.
"""

import argparse
import gc
import statistics
import subprocess
import sys
import time
from importlib import metadata
from pathlib import Path

from liberty.parser import parse_liberty

import soleak
from soleak import kit
from soleak.liberty import parse_text

GOAL = 0.5
ANCHOR = "typ_1p20V_25C"
PARSERS = ("soleak", "liberty-parser")


class ReadError(Exception):
    pass


def read_own(text, source):
    try:
        library = parse_text(text, source)
    except Exception as error:
        raise ReadError(f"soleak cannot read {source}: {error}") from error
    if library.type != "library":
        raise ReadError(f"soleak read {source} as a {library.type} group, not a library")


def read_peer(text, source):
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ReadError(f"liberty-parser cannot read {source}: {type(error).__name__}: {error}") from error
    if library.group_name != "library":
        raise ReadError(f"liberty-parser read {source} as a {library.group_name} group, not a library")


def timed(read, text, source):
    # each parse starts without the garbage of the one before
    gc.collect()
    start = time.perf_counter()
    read(text, source)
    return time.perf_counter() - start


def measure(text, source, repeat):
    """REPEAT times of each parser on TEXT, taken in turn, soleak first."""
    times = {name: [] for name in PARSERS}
    for _ in range(repeat):
        times["soleak"].append(timed(read_own, text, source))
        times["liberty-parser"].append(timed(read_peer, text, source))
    return times


def summary(times):
    """The median of each parser's times and the ratio soleak over liberty-parser."""
    medians = {name: statistics.median(times[name]) for name in PARSERS}
    return medians, medians["soleak"] / medians["liberty-parser"]


def commit():
    """The work tree's commit, marked when it holds uncommitted changes."""
    folder = Path(__file__).resolve().parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git work tree)"
    return f"{head} with uncommitted changes" if changes else head


def report(path, size, times):
    medians, ratio = summary(times)
    lines = [
        f"file {path} ({size} characters)",
        f"soleak {soleak.__version__} at commit {commit()}, liberty-parser {metadata.version('liberty-parser')}, "
        f"Python {sys.version.split()[0]}",
        f"{'run':>3}  {'soleak (s)':>10}  {'liberty-parser (s)':>18}",
    ]
    for number, (own, peer) in enumerate(zip(times["soleak"], times["liberty-parser"]), 1):
        lines.append(f"{number:>3}  {own:>10.3f}  {peer:>18.3f}")
    lines.append(f"median soleak {medians['soleak']:.3f} s, liberty-parser {medians['liberty-parser']:.3f} s")
    lines.append(f"ratio soleak/liberty-parser {ratio:.2f}, goal at most {GOAL}")
    return "\n".join(lines)


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is not a positive number of repeats")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--repeat", type=positive, default=5, help="parses of each parser (default 5)")
    parser.add_argument("file", nargs="?", type=Path,
                        help=f"Liberty file (default the kit's sg13g2_stdcell {ANCHOR})")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.file or kit.stdcell_liberty(ANCHOR)
        text = path.read_text(encoding="utf-8")
    except (soleak.SoleakError, OSError, UnicodeDecodeError) as error:
        print(f"parse_speed: cannot read the file: {error}", file=sys.stderr)
        return 1
    try:
        times = measure(text, str(path), arguments.repeat)
    except ReadError as error:
        print(f"parse_speed: {error}", file=sys.stderr)
        return 1
    print(report(path, len(text), times))
    return 0


if __name__ == "__main__":
    sys.exit(main())
