"""ngspice batch jobs: one deck, one folder, one thread."""

import hashlib
import os
import re
import shutil
import subprocess
import threading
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


class JobError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str


@dataclass
class Result:
    name: str
    folder: Path
    points: dict[str, dict[str, float]] = field(default_factory=dict)

    @property
    def log(self) -> Path:
        return self.folder / "run.log"

    def value(self, point: str, name: str) -> float:
        try:
            return self.points[point][name]
        except KeyError:
            raise JobError(f"{self.name}: no value {name} at point {point}; see {self.log}") from None


def render(template: str, **fields) -> str:
    return Template((DECKS / template).read_text()).substitute(**fields)


def deck_hash(deck: str) -> str:
    return hashlib.sha256(deck.encode()).hexdigest()[:16]


def parse_log(text: str, name: str = "job", log: Path | str = "run.log") -> dict[str, dict[str, float]]:
    """Values per point from a log; any error, failed measure or missing end mark fails the job."""
    points: dict[str, dict[str, float]] = {}
    current = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE_LINE.search(line):
            raise JobError(f"{name}: ngspice reported a failure at line {number} of {log}: {line.strip()}")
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


def run_job(job: Job, root: Path) -> Result:
    safe = re.sub(r"[^\w.-]+", "_", job.name)
    folder = root / f"{safe}-{deck_hash(job.deck)}"
    log = folder / "run.log"
    done = folder / "done"
    if not done.is_file():
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(job.deck)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        if shutil.which("ngspice") is None:
            raise JobError(f"{job.name}: ngspice is not on PATH")
        with log.open("w") as handle:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                     stderr=subprocess.STDOUT, env=env)
        if process.returncode != 0:
            raise JobError(f"{job.name}: ngspice exit {process.returncode}; see {log}")
        points = parse_log(log.read_text(), job.name, log)
        done.write_text("")
        return Result(job.name, folder, points)
    return Result(job.name, folder, parse_log(log.read_text(), job.name, log))


def run_jobs(jobs: list[Job], workers: int | None = None, root: Path = Path("build/runs"),
             progress: bool = True) -> dict[str, Result]:
    """Run every job; the first failure is raised after the others have finished."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise JobError("two jobs share a name")
    workers = workers or os.cpu_count() or 1
    bar = None
    if progress and jobs:
        bar = tqdm(total=len(jobs), unit="job", leave=False, disable=None)
    results: dict[str, Result] = {}
    failures: list[str] = []

    def one(job: Job):
        try:
            results[job.name] = run_job(job, root)
        except JobError as error:
            failures.append(str(error))
        finally:
            if bar is not None:
                bar.update(1)
                bar.set_postfix(failed=len(failures))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, jobs))
    if bar is not None:
        bar.close()
    if failures:
        raise JobError(f"{len(failures)} of {len(jobs)} jobs failed:\n" + "\n".join(sorted(failures)))
    return results


def run_one(job: Job, root: Path, lock: threading.Semaphore | None = None) -> Result:
    """One job without a progress bar, holding a place under lock while ngspice runs."""
    with lock or nullcontext():
        return run_jobs([job], workers=1, root=root, progress=False)[job.name]
