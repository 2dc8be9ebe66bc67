"""ngspice runs, one folder and one thread each, started by a thread pool."""

import functools
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from soleak import SoleakError, kit

DECK_DIR = Path(__file__).parent / "decks"
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\b", re.I)
FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", re.I)
ERROR = re.compile(r"^\s*(?:error|fatal)\b", re.I)
ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", re.M)
TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", re.M)
# ngspice prints a line of data rows as each analysis ends
DATA_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:", re.M)
ANALYSIS_LINE = re.compile(r"^\s*\.?(?:tran|dc|ac|op|noise|tf|sens|pz|disto)\b", re.M | re.I)


class RunError(SoleakError):
    pass


class BudgetError(SoleakError):
    pass


def template(name):
    path = DECK_DIR / f"{name}.sp"
    if not path.is_file():
        raise SoleakError(f"no deck template {path}")
    return Template(path.read_text())


def render(name, **values):
    try:
        return template(name).substitute(**values)
    except KeyError as error:
        raise SoleakError(f"deck template {name}: no value for {error}") from error


@dataclass
class Deck:
    """One ngspice run: the deck, the measures it must print, files it needs beside it."""

    name: str
    text: str
    measures: list = field(default_factory=list)
    files: dict = field(default_factory=dict)
    outputs: list = field(default_factory=list)
    work: float = 0.0
    part: str = None

    @property
    def transient(self):
        return re.search(r"^\s*\.?tran\s", self.text, re.M | re.I) is not None

    @property
    def analyses(self):
        """The analyses that the deck asks for, as dot lines or control commands."""
        return len(ANALYSIS_LINE.findall(self.text))

    def key(self):
        digest = hashlib.sha256(self.text.encode())
        for name in sorted(self.files):
            digest.update(name.encode())
            digest.update(Path(self.files[name]).read_bytes())
        return digest.hexdigest()


@dataclass
class Result:
    folder: Path
    values: dict
    seconds: float = None
    timepoints: int = None
    cpu_seconds: float = None
    analyses: int = None

    def __getitem__(self, name):
        return self.values[name]

    def file(self, name):
        return self.folder / name


def analysis_time(text):
    """ngspice's own analysis time in seconds, its transient timepoints and the analyses it ran,
    from its log. Each time ngspice prints is the sum since it started, so the last counts;
    a figure the log lacks is None."""
    times = ANALYSIS.findall(text)
    points = TIMEPOINTS.findall(text)
    return (float(times[-1]) if times else None), (int(points[-1]) if points else None), len(DATA_ROWS.findall(text))


def parse_log(text, measures, folder):
    """Measured values of a log; a failed, missing or non-finite measure is an error."""
    values = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            raise RunError(f"{folder}: measure {failed.group(1)} failed")
        if ERROR.match(line):
            raise RunError(f"{folder}: ngspice says {line.strip()}")
        match = MEASURE.match(line.strip())
        if match and match.group(1).lower() in measures:
            values[match.group(1).lower()] = float(match.group(2))
    for name in measures:
        if name not in values:
            raise RunError(f"{folder}: measure {name} missing from the log")
        if not math.isfinite(values[name]):
            raise RunError(f"{folder}: measure {name} is {values[name]}")
    return values


@functools.lru_cache(maxsize=None)
def environment_digest():
    """A digest of what every run reads besides its deck: the kit's SPICE file, model and
    OSDI files, .spiceinit, and the ngspice version, so that a changed kit reruns every deck."""
    digest = hashlib.sha256()
    root = kit.kit_root()
    files = [kit.stdcell_spice(), kit.spiceinit()]
    for folder in (kit.models_dir(), root / "libs.tech/ngspice/osdi"):
        files += sorted(path for path in folder.iterdir() if path.is_file())
    for path in files:
        digest.update(str(path.name).encode())
        digest.update(path.read_bytes())
    try:
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError as error:
        raise RunError("ngspice is not on PATH") from error
    digest.update(version.encode())
    return digest.hexdigest()


def default_jobs():
    """The cores this process may run on, by its CPU affinity. OMP_NUM_THREADS, which
    sign-off sets to 1 and GNU nproc honours, does not count."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Runner:
    """Runs decks under ROOT/NAME, reusing a folder whose deck and files are unchanged.
    Each finished deck prints a line to stderr that starts with LABEL."""

    def __init__(self, root, jobs=None, limit=None, step="run", label=None):
        self.root = Path(root)
        self.jobs = jobs or default_jobs()
        self.limit = limit
        self.step = step
        self.label = label or step
        self.transients = 0
        self.simulated = 0
        self.work = 0.0
        self.started = time.monotonic()
        self.decks = 0
        self.reused = 0
        self.core_seconds = 0.0
        self.analysis_seconds = 0.0
        self.untimed = 0
        self.repeated = 0
        self.parts = {}

    def run(self, decks):
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise RunError(f"{self.step}: two decks share a folder name")
        count = sum(deck.transient for deck in decks)
        if self.limit is not None and self.transients + count > self.limit:
            raise BudgetError(
                f"{self.step}: {self.transients + count} transients exceed the budget of {self.limit}"
            )
        self.transients += count
        self.work += sum(deck.work for deck in decks)
        done = 0
        lock = threading.Lock()

        def one(deck):
            nonlocal done
            result, reused = self._run_one(deck)
            with lock:
                done += 1
                if not reused:
                    self.simulated += deck.transient
                self.reused += reused
                self._account(deck, result)
                print(f"{self.label}: {done} of {len(decks)} decks done, {'reused' if reused else 'ran'}",
                      file=sys.stderr, flush=True)
            return result

        if self.jobs == 1 or len(decks) == 1:
            return [one(deck) for deck in decks]
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(one, decks))

    def _account(self, deck, result):
        """Cost of DECK, reused or not, as its first run recorded it: the processor time of
        its ngspice process and ngspice's own analysis time. A run without either is untimed,
        and one whose log ran more analyses than the deck asks for is repeated."""
        self.decks += 1
        part = self.parts.setdefault(
            deck.part or self.step,
            {"decks": 0, "transients": 0, "instance_us": 0.0, "core_seconds": 0.0, "analysis_seconds": 0.0,
             "untimed": 0, "repeated": 0},
        )
        part["decks"] += 1
        part["transients"] += deck.transient
        part["instance_us"] += deck.work * 1e6
        if result.seconds is None or result.cpu_seconds is None:
            self.untimed += 1
            part["untimed"] += 1
        else:
            self.core_seconds += result.cpu_seconds
            self.analysis_seconds += result.seconds
            part["core_seconds"] += result.cpu_seconds
            part["analysis_seconds"] += result.seconds
        if result.analyses is None or result.analyses > deck.analyses:
            self.repeated += 1
            part["repeated"] += 1

    def _run_one(self, deck):
        """The deck's result and whether its folder was reused."""
        folder = self.root / deck.name
        key = hashlib.sha256((deck.key() + environment_digest()).encode()).hexdigest()
        stamp = folder / "result.json"
        measures = [name.lower() for name in deck.measures]
        if stamp.is_file():
            saved = json.loads(stamp.read_text())
            present = all((folder / name).is_file() for name in deck.outputs)
            if saved.get("key") == key and sorted(saved["values"]) == sorted(measures) and present:
                return Result(folder, saved["values"], saved.get("seconds"), saved.get("timepoints"),
                              saved.get("cpu_seconds"), saved.get("analyses")), True
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copy(kit.spiceinit(), folder / ".spiceinit")
        for name, source in deck.files.items():
            shutil.copy(source, folder / name)
        (folder / "deck.sp").write_text(deck.text)
        command = shlex.split(os.environ.get("SOLEAK_RUNNER", "")) + [
            "ngspice", "-b", "deck.sp", "-o", "run.log",
        ]
        stdout, stderr, returncode, cpu_seconds = _execute(command, folder)
        (folder / "run.out").write_text(stdout + stderr)
        if returncode != 0:
            raise RunError(f"{folder}: ngspice exited with {returncode}")
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
        values = parse_log(log + "\n" + stdout, measures, folder)
        seconds, timepoints, analyses = analysis_time(log + "\n" + stdout)
        for name in deck.outputs:
            if not (folder / name).is_file():
                raise RunError(f"{folder}: ngspice wrote no {name}")
        stamp.write_text(json.dumps(
            {"key": key, "values": values, "seconds": seconds, "timepoints": timepoints, "cpu_seconds": cpu_seconds,
             "analyses": analyses}, indent=1
        ))
        return Result(folder, values, seconds, timepoints, cpu_seconds, analyses), False


def _execute(command, folder):
    """Standard output, standard error, exit status and processor seconds of COMMAND run in
    FOLDER. The process is reaped with wait4, which gives its own processor time and that of
    the processes it waited for, apart from every other run of the pool."""
    paths = (folder / "run.stdout.partial", folder / "run.stderr.partial")
    try:
        with open(paths[0], "wb") as out, open(paths[1], "wb") as err:
            process = subprocess.Popen(command, cwd=folder, env=kit.environment(), stdout=out, stderr=err)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError as error:
        raise RunError(f"{folder}: cannot start {command[0]}") from error
    texts = [path.read_text(errors="replace") for path in paths]
    for path in paths:
        path.unlink()
    return texts[0], texts[1], process.returncode, usage.ru_utime + usage.ru_stime
