"""ngspice batch jobs: one deck, one folder, one thread."""

import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from tqdm import tqdm

DECKS = Path(__file__).parent / "decks"
POINT_MARK = "odring point"
END_MARK = "odring end"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(%s)(?:\s+(?:targ|trig|from|to)=\s*%s)*\s*$" % (NUMBER, NUMBER))
FAILURE_LINE = re.compile(r"(^\s*error\b|\bfailed!|\bsimulation\(s\) aborted|timestep too small|singular matrix)", re.I)

# a measure that found no crossing, as ngspice reports it in two lines
MEASURE_FAILED = re.compile(r"^\s*(error: measure\b.*|meas\b.*\bfailed!)\s*$", re.I)
# a run that gave up on its last step, and the line after it; the time is printed to six digits
FINAL_STEP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
ABORTED = re.compile(r"^\s*tran simulation\(s\) aborted\s*$")
PRINTED_DIGITS = 1e-5


class JobError(RuntimeError):
    def __init__(self, message: str, reason: str | None = None):
        super().__init__(message)
        # the failure as committed files carry it, with no log line or folder of this machine
        self.reason = reason or message


class Interrupted(JobError):
    pass


SIMULATOR = ("ngspice", "-b")
STOP = threading.Event()
_running: set[subprocess.Popen] = set()
_running_lock = threading.Lock()


@dataclass
class Job:
    name: str
    deck: str
    # a bisection deck looks for crossings that a passing run never makes
    measures_may_fail: bool = False
    # stop times in s of a deck whose measures end before its stops, so that a run giving up on its last step
    # there loses no value
    stops: tuple = ()


@dataclass
class Result:
    name: str
    folder: Path
    points: dict[str, dict[str, float]] = field(default_factory=dict)
    # wall time of the ngspice run, one thread, so about its core-seconds
    seconds: float = 0.0

    @property
    def log(self) -> Path:
        return self.folder / "run.log"

    def value(self, point: str, name: str) -> float:
        try:
            return self.points[point][name]
        except KeyError:
            raise JobError(f"{self.name}: no value {name} at point {point}; see {self.log}") from None


def available_cores() -> int:
    """Cores this process may use, as nproc reports them under taskset."""
    return len(os.sched_getaffinity(0))


def render(template: str, **fields) -> str:
    return Template((DECKS / template).read_text()).substitute(**fields)


def deck_hash(deck: str) -> str:
    return hashlib.sha256(deck.encode()).hexdigest()[:16]


def at_stop(line: str, stops) -> bool:
    """True when the line is an abort on the last step at one of the stop times."""
    found = FINAL_STEP.search(line)
    if not found or not stops:
        return False
    time = float(found.group(1))
    return any(abs(time - stop) <= PRINTED_DIGITS * stop for stop in stops)


def failure_reason(name: str, line: str) -> str:
    """A failure line of a run's log, with the simulated time of an abort.

    The line number moves between reruns of one deck, because ngspice prints its progress at intervals of
    wall time. The last point mark before the line is no guide either, because ngspice writes its errors
    unbuffered and its output buffered."""
    stopped = FINAL_STEP.search(line)
    if stopped:
        return f"{name}: ngspice stopped at {float(stopped.group(1)) * 1e9:.6g} ns, {line.strip()}"
    return f"{name}: ngspice reported {line.strip()}"


def parse_log(text: str, name: str = "job", log: Path | str = "run.log", partial: bool = False,
              measures_may_fail: bool = False, stops=()) -> dict[str, dict[str, float]]:
    """Values per point from a log; any error, failed measure or missing end mark fails the job.

    partial reads the values of a log whose measures failed, to say why; it is never a result. A deck whose
    measures may fail reads a missing crossing as its own sentinel, so only its other errors fail it.
    """
    points: dict[str, dict[str, float]] = {}
    current = None
    ended = False
    stopped = False
    for number, line in enumerate(text.splitlines(), 1):
        if at_stop(line, stops):
            stopped = True
            continue
        if stopped and ABORTED.match(line):
            stopped = False
            continue
        if FAILURE_LINE.search(line) and not ((partial or measures_may_fail) and MEASURE_FAILED.search(line)):
            raise JobError(f"{name}: ngspice reported a failure at line {number} of {log}: {line.strip()}",
                           failure_reason(name, line))
        stripped = line.strip()
        if stripped.startswith(POINT_MARK):
            current = stripped[len(POINT_MARK):].strip()
            if not current or current in points:
                raise JobError(f"{name}: bad or repeated point mark {stripped!r} in {log}")
            points[current] = {}
            continue
        if stripped == END_MARK:
            ended = True
            continue
        match = VALUE_LINE.match(line)
        if match and current is not None:
            points[current][match.group(1)] = float(match.group(2))
    if not ended:
        raise JobError(f"{name}: log ends before '{END_MARK}', the run did not finish: {log}")
    if not points:
        raise JobError(f"{name}: no points in {log}")
    return points


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def read_cached(folder: Path, name: str, measures_may_fail: bool = False, stops=()) -> dict[str, dict[str, float]]:
    """Values of a finished run; a log that is missing, changed since its run or unreadable raises JobError."""
    log = folder / "run.log"
    if not log.is_file():
        raise JobError("its run.log is missing")
    if digest(log) != (folder / "done").read_text().strip():
        raise JobError("its run.log does not match the digest in its done mark")
    return parse_log(log.read_text(), name, log, measures_may_fail=measures_may_fail, stops=stops)


def read_seconds(folder: Path) -> float:
    try:
        return float((folder / "seconds").read_text())
    except (OSError, ValueError):
        raise JobError("its run time is missing or unreadable") from None


def _simulate(job: Job, folder: Path) -> None:
    log = folder / "run.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as handle:
        # The run gets its own session, so a Ctrl-C at the terminal reaches only odring, which stops it.
        with _running_lock:
            if STOP.is_set():
                raise Interrupted(f"{job.name}: not started, the job was interrupted")
            process = subprocess.Popen([*SIMULATOR, "deck.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=env, start_new_session=True)
            _running.add(process)
        try:
            process.wait()
        finally:
            with _running_lock:
                _running.discard(process)
    if STOP.is_set():
        raise Interrupted(f"{job.name}: stopped, the job was interrupted; {folder} is left unfinished")
    if process.returncode != 0:
        raise JobError(f"{job.name}: ngspice exit {process.returncode}; see {log}")


def job_folder(job: Job, root: Path) -> Path:
    safe = re.sub(r"[^\w.-]+", "_", job.name)
    return root / f"{safe}-{deck_hash(job.deck)}"


def read_partial(job: Job, root: Path) -> Result:
    """What a failed job's log holds, read past its failed measures."""
    log = job_folder(job, root) / "run.log"
    if not log.is_file():
        raise JobError(f"{job.name}: no run.log to read")
    return Result(job.name, log.parent, parse_log(log.read_text(), job.name, log, partial=True))


def run_job(job: Job, root: Path) -> Result:
    folder = job_folder(job, root)
    log = folder / "run.log"
    done = folder / "done"

    # cached run
    if done.is_file():
        try:
            return Result(job.name, folder, read_cached(folder, job.name, job.measures_may_fail, job.stops),
                          read_seconds(folder))
        except JobError as problem:
            print(f"odring: the cached run {folder} is damaged ({problem}); running it again", file=sys.stderr)

    # fresh run
    if shutil.which(SIMULATOR[0]) is None:
        raise JobError(f"{job.name}: {SIMULATOR[0]} is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    start = time.monotonic()
    _simulate(job, folder)
    seconds = time.monotonic() - start
    # the time is kept before the log is read, so a run whose log fails still counts in odring cost
    (folder / "seconds").write_text(f"{seconds:.3f}\n")
    points = parse_log(log.read_text(), job.name, log, measures_may_fail=job.measures_may_fail,
                       stops=job.stops)
    done.write_text(digest(log) + "\n")
    return Result(job.name, folder, points, seconds)


def stop() -> None:
    """Start no further run and end the running ones; their folders stay unfinished for the next run."""
    with _running_lock:
        STOP.set()
        for process in _running:
            process.kill()


def run_jobs(jobs: list[Job], workers: int | None = None, root: Path = Path("build/runs"),
             progress: bool = True, lock: threading.Semaphore | None = None) -> dict[str, Result]:
    """Run every job; the first failure is raised after the others have finished.

    With a lock, each job also holds a place under it, so that runs of other stages share one limit."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise JobError("two jobs share a name")
    if workers is not None and workers < 1:
        raise JobError(f"{workers} workers: at least one ngspice process must run at a time")
    workers = workers or available_cores()
    bar = None
    if progress and jobs:
        bar = tqdm(total=len(jobs), unit="job", leave=False, disable=None)
    results: dict[str, Result] = {}
    failures: list[JobError] = []

    def one(job: Job):
        if STOP.is_set():
            return
        try:
            with lock or nullcontext():
                results[job.name] = run_job(job, root)
        except Interrupted:
            pass
        except JobError as error:
            failures.append(error)
        finally:
            if bar is not None:
                bar.update(1)
                bar.set_postfix(failed=len(failures))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, jobs))
    if bar is not None:
        bar.close()
    if STOP.is_set():
        raise Interrupted(f"interrupted after {len(results)} of {len(jobs)} jobs")
    if failures:
        count = f"{len(failures)} of {len(jobs)} jobs failed"
        raise JobError(f"{count}:\n" + "\n".join(sorted(str(error) for error in failures)),
                       f"{count}: " + "; ".join(sorted(error.reason for error in failures)))
    return results


def run_one(job: Job, root: Path, lock: threading.Semaphore | None = None) -> Result:
    """One job without a progress bar, holding a place under lock while ngspice runs."""
    with lock or nullcontext():
        return run_jobs([job], workers=1, root=root, progress=False)[job.name]
