"""Batch ngspice runs that print their figures as `name = value` lines."""

from __future__ import annotations

import functools
import math
import os
import queue
import re
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from umsel.cache import PDK, Cache

LOG_TAIL = 30

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NOT_FINITE = re.compile(r"[+-]?(?:nan|inf(?:inity)?)", re.IGNORECASE)
_FAILURE = re.compile(r"error|timestep too small|singular matrix|no convergence", re.IGNORECASE)
_JOB_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+-]*")

# every ngspice process of this program holds one slot, however the jobs are grouped
_slots: threading.BoundedSemaphore | None = None
_slots_lock = threading.Lock()


def _slot() -> threading.BoundedSemaphore:
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(worker_count())
        return _slots


# echo prints six significant digits and meas prints seven, so one figure
# printed both ways differs in the last place
_SAME_FIGURE = 1e-5


class SpiceError(RuntimeError):
    def __init__(self, reason: str, deck: Path | None = None, log: Path | None = None):
        self.reason = reason
        self.deck = deck
        self.log = log
        message = reason if deck is None else f"{deck}: {reason}"
        if log is not None:
            try:
                lines = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
            except OSError as exc:
                lines = [f"(cannot read {log}: {exc})"]
            message += f"\nlast {LOG_TAIL} lines of {log}:\n" + "\n".join(lines)
        super().__init__(message)


class StepError(SpiceError):
    """ngspice stopped a transient before its stop time with "Timestep too small"."""


@dataclass
class Job:
    name: str
    deck: str
    expected: list[str]


@dataclass
class Result:
    values: dict[str, float]
    # ngspice seconds of the run that made the values, also when they were read from the cache
    seconds: float
    cached: bool


def parse_values(text: str) -> dict[str, float]:
    """Figures printed as `name = number`. Text after the number (meas targ/trig) is ignored.

    Names that start with `m_` are scratch measures that a search loop repeats at every
    step, so they are not figures.
    """
    values: dict[str, float] = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if name.startswith("m_"):
            continue
        if _NOT_FINITE.fullmatch(word):
            raise ValueError(f"{name} is not finite: {line.strip()}")
        if not _NUMBER.fullmatch(word):
            continue
        value = float(word)
        if name in values and not math.isclose(values[name], value, rel_tol=_SAME_FIGURE):
            raise ValueError(f"{name} printed twice with different values ({values[name]:g}, {value:g})")
        values[name] = value
    return values


# ngspice 45 can fail a step after a run has reached its stop time, with "Timestep too small"
# at exactly that time: the run is complete, so a deck that echoes "stop time T" before each
# transient may end so. Any other failure, or one before the stop time, stops the job. When it
# is the last transient of the deck that ends so, ngspice says that no simulation ran and exits
# with status 1.
_STOP_TIME = re.compile(r"^\s*stop time (\S+)\s*$")
_LATE_STEP = re.compile(r"timestep too small; time = (\S+?),", re.IGNORECASE)
_BATCH_END = re.compile(r"^\s*Error: incomplete or empty netlist\s*$")


def _at_stop(line: str, stop: float | None) -> bool:
    match = _LATE_STEP.search(line)
    if stop is None or not match or not _NUMBER.fullmatch(match.group(1)):
        return False
    return math.isclose(float(match.group(1)), stop, rel_tol=_SAME_FIGURE)


def _failures(text: str) -> list[tuple[str, bool]]:
    """Every failure line of a log, and whether it is a late step at the echoed stop time, or the
    batch-mode note right after one."""
    stop = None
    found = []
    for line in text.splitlines():
        echoed = _STOP_TIME.match(line)
        if echoed:
            stop = float(echoed.group(1)) if _NUMBER.fullmatch(echoed.group(1)) else None
            continue
        if _FAILURE.search(line):
            after_late = bool(found) and found[-1][1] and _LATE_STEP.search(found[-1][0]) is not None
            found.append((line.strip(), _at_stop(line, stop) or (after_late and bool(_BATCH_END.match(line)))))
    return found


def _first_failure(text: str) -> str | None:
    return next((line for line, late in _failures(text) if not late), None)


def _exit_accepted(status: int, text: str) -> bool:
    """Status 0, or status 1 after a log whose last failure is a late step at the stop time."""
    if status == 0:
        return True
    failures = _failures(text)
    return status == 1 and bool(failures) and failures[-1][1]


def kit_spiceinit() -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root, PDK, "libs.tech", "ngspice", ".spiceinit")
    try:
        text = path.read_text()
    except OSError as exc:
        raise SpiceError(f"cannot read the kit's .spiceinit: {exc}") from None
    if not text.endswith("\n"):
        text += "\n"
    return text + "set num_threads=1\n"


@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        done = subprocess.run(
            ["ngspice", "--version"], stdin=subprocess.DEVNULL, capture_output=True, text=True
        )
    except OSError as exc:
        raise SpiceError(f"cannot start ngspice: {exc}") from None
    for line in done.stdout.splitlines():
        if "ngspice" in line:
            return line.strip()
    raise SpiceError(f"ngspice --version printed no version line (exit {done.returncode})")


def run(job: Job, workdir: Path, cache: Cache | None = None) -> Result:
    if not _JOB_NAME.fullmatch(job.name):
        raise ValueError(f"job name '{job.name}' is not usable as a file name")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{job.name}.sp"
    log = workdir / f"{job.name}.log"
    spiceinit = kit_spiceinit()
    deck.write_text(job.deck)
    (workdir / ".spiceinit").write_text(spiceinit)

    # cache lookup
    key = None
    if cache is not None:
        key = cache.key(job.deck, spiceinit, workdir)
        stored = cache.get(key)
        if stored is not None and all(name in stored.values for name in job.expected):
            return Result(stored.values, stored.seconds, cached=True)

    # simulation
    environment = dict(os.environ, PDK=PDK)
    try:
        with _slot(), log.open("w") as output:
            began = time.perf_counter()
            done = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=workdir,
                env=environment,
                stdin=subprocess.DEVNULL,
                stdout=output,
                stderr=subprocess.STDOUT,
            )
            spent = time.perf_counter() - began
    except OSError as exc:
        raise SpiceError(f"cannot start ngspice: {exc}", deck) from None

    # checks
    text = log.read_text(errors="replace")
    line = _first_failure(text)
    failure = StepError if line is not None and _LATE_STEP.search(line) else SpiceError
    if not _exit_accepted(done.returncode, text):
        raise failure(f"ngspice exited with status {done.returncode}", deck, log)
    if line is not None:
        raise failure(f"ngspice reported '{line}'", deck, log)
    try:
        values = parse_values(text)
    except ValueError as exc:
        raise SpiceError(str(exc), deck, log) from None
    missing = [name for name in job.expected if name not in values]
    if missing:
        raise SpiceError(f"no value printed for {', '.join(missing)}", deck, log)

    if cache is not None:
        cache.put(key, values, spent)
    return Result(values, spent, cached=False)


def worker_count(workers: int | None = None) -> int:
    if workers is None:
        setting = os.environ.get("UMSEL_JOBS")
        if setting is None:
            # the cores this process may use, which taskset or a batch system can narrow
            workers = len(os.sched_getaffinity(0)) or 1
        else:
            try:
                workers = int(setting)
            except ValueError:
                raise ValueError(f"UMSEL_JOBS must be a whole number, not '{setting}'") from None
    if workers < 1:
        raise ValueError(f"worker count must be at least 1, not {workers}")
    return workers


def run_all(
    jobs: list[Job],
    workers: int | None = None,
    root: Path = Path("build/runs"),
    cache: Cache | None = None,
) -> list[Result]:
    jobs = list(jobs)
    names = [job.name for job in jobs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"job names must be unique: {', '.join(repeated)}")
    if not jobs:
        return []

    count = min(worker_count(workers), len(jobs))
    folders: queue.Queue[Path] = queue.Queue()
    for number in range(count):
        folders.put(Path(root) / f"w{number}")

    def task(job: Job) -> Result:
        folder = folders.get()
        try:
            return run(job, folder, cache)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(task, job) for job in jobs]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and future.exception()]
        if failed:
            # Drop the queued jobs but let the running ones finish, so no
            # ngspice process outlives this call.
            for future in futures:
                future.cancel()
            wait(futures)
            raise failed[0].exception()
        return [future.result() for future in futures]
