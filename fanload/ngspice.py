# ------------------------------------------------------------------------
# ngspice.py  Batch runs, worker pool and result cache
# ------------------------------------------------------------------------

from __future__ import annotations

import fnmatch
import hashlib
import json
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .model import FanloadError

BUILD = Path("build")

RESULT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")
VECTOR_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=((?:\s+\S+)+)\s*$")
ERROR_LINE  = re.compile(r"\berror\b", re.IGNORECASE)
ABORT_LINE  = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)

# A failed .measure prints these two lines; whether the result may be missing
# is decided on the echoed result name, never on the error text.
MEASURE_ERRORS = (
    re.compile(r"^\s*Error: measure\s+\S+"),
    re.compile(r"^\s*Error: &\w+: no such variable\.?\s*$"),
)

PROGRESS_FROM = 8       # runs in one call before progress is printed

# runs simulated and taken from the cache in this process
COUNTS = {"simulated": 0, "cached": 0}

# simulated runs, their seconds of wall time and their points in this process, by phase
PHASES: dict[str, list] = {}


@dataclass
class Run:
    name:     str                        # label, also the deck's file name
    deck:     str                        # full deck text
    expects:  list[str]                  # result names the deck must print
    may_miss: list[str] = field(default_factory=list)   # patterns of names allowed missing
    vectors:  dict[str, int] = field(default_factory=dict)  # names printed as a row of values, with its length
    points:   int = 1                                         # points the deck simulates, for time per point
    seconds:  float | None = None                             # wall time where this process simulated it

    @property
    def key(self) -> str:
        return deck_key(self.deck)

    def allowed_missing(self, name: str) -> bool:
        return any(fnmatch.fnmatchcase(name, pattern) for pattern in self.may_miss)


def deck_key(deck: str) -> str:
    return hashlib.sha256(deck.encode()).hexdigest()


# ------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------

def parse_output(run: Run, text: str, deck_path: Path) -> dict[str, float | None]:
    """Results of one ngspice run; a missing result is None where the deck allows it."""
    results: dict[str, float | None] = {}
    for line in text.splitlines():
        if any(pattern.match(line) for pattern in MEASURE_ERRORS):
            continue
        if ERROR_LINE.search(line) or ABORT_LINE.search(line):
            raise FanloadError(f"ngspice error in {deck_path}: {line.strip()}")
        vector = VECTOR_LINE.match(line)
        if vector and vector.group(1) in run.vectors:
            results[vector.group(1)] = parse_vector(run, vector.group(1), vector.group(2).split(), line, deck_path)
            continue
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in run.expects:
            continue
        if match.group(1) in run.vectors:
            raise FanloadError(f"unparsed result in {deck_path}: {line.strip()}")
        name, value = match.groups()
        if value == "":
            results[name] = None
            continue
        try:
            results[name] = float(value)
        except ValueError:
            raise FanloadError(f"unparsed result in {deck_path}: {line.strip()}") from None
        if not math.isfinite(results[name]):
            raise FanloadError(f"result is not finite in {deck_path}: {line.strip()}")

    for name in run.expects:
        if results.get(name) is None:
            if not run.allowed_missing(name):
                raise FanloadError(f"measurement {name} missing in {deck_path}")
            results[name] = None
    return results


def parse_vector(run: Run, name: str, words: list[str], line: str, deck_path: Path) -> list[float]:
    """One row of values; a row of another length or with a garbled value fails the run."""
    if len(words) != run.vectors[name]:
        raise FanloadError(f"{name} holds {len(words)} values, not {run.vectors[name]}, in {deck_path}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise FanloadError(f"unparsed result in {deck_path}: {line.strip()[:120]}") from None
    if not all(math.isfinite(value) for value in values):
        raise FanloadError(f"result is not finite in {deck_path}: {line.strip()[:120]}")
    return values


# ------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------

class Cache:
    def __init__(self, root: Path):
        self.root = root

    def path(self, key: str) -> Path:
        return self.root / key[:2] / f"{key}.json"

    def get(self, run: Run) -> dict | None:
        path = self.path(run.key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            results = entry["results"]
            if not isinstance(results, dict) or any(name not in results for name in run.expects):
                raise ValueError("results do not hold every expected name")
            for name, value in results.items():
                if value is None and not run.allowed_missing(name):
                    raise ValueError(f"{name} is missing")
                if name in run.vectors:
                    if not isinstance(value, list) or len(value) != run.vectors[name] or \
                            not all(isinstance(item, (int, float)) for item in value):
                        raise ValueError(f"{name} is not a row of {run.vectors[name]} numbers")
                elif value is not None and not isinstance(value, (int, float)):
                    raise ValueError(f"{name} is not a number")
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"fanload: cache entry {path} unreadable ({error}); simulating again", file=sys.stderr)
            return None
        return results

    def put(self, run: Run, results: dict) -> None:
        path = self.path(run.key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(json.dumps({"name": run.name, "results": results}, sort_keys=True))
        os.replace(temporary, path)


# ------------------------------------------------------------------------
# Worker pool
# ------------------------------------------------------------------------

def _file_name(name: str) -> str:
    return re.sub(r"[^\w.-]+", "_", name).strip("_") or "deck"


def simulate(run: Run, folder: Path) -> dict[str, float | None]:
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{_file_name(run.name)}.sp"
    log_path = deck_path.with_suffix(".log")
    deck_path.write_text(run.deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FanloadError("ngspice not found on PATH") from None
    log_path.write_text(done.stdout + "\n" + done.stderr)
    if done.returncode != 0:
        raise FanloadError(f"ngspice exited with {done.returncode} on {deck_path}; see {log_path}")
    return parse_output(run, done.stdout + "\n" + done.stderr, deck_path)


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def run(runs: list[Run], jobs: int | None = None, build: Path | None = None,
        progress: bool = True, phase: str = "ngspice") -> list[dict[str, float | None]]:
    """Results of every run, from the cache where the exact deck ran before."""
    build = Path(build or BUILD)
    cache = Cache(build / "cache")
    jobs = jobs or default_jobs()

    results: list[dict | None] = [None] * len(runs)
    todo: dict[str, list[int]] = {}
    for position, item in enumerate(runs):
        cached = cache.get(item)
        if cached is not None:
            results[position] = cached
            COUNTS["cached"] += 1
        else:
            todo.setdefault(item.key, []).append(position)

    planned = len(todo)
    if planned:
        folders: queue.Queue[Path] = queue.Queue()
        for worker in range(min(jobs, planned)):
            folders.put(build / "runs" / f"worker{worker}")
        lock = threading.Lock()
        counter = {"done": 0}

        def work(positions: list[int]) -> None:
            folder = folders.get()
            began = time.monotonic()
            try:
                item = runs[positions[0]]
                found = simulate(item, folder)
            finally:
                folders.put(folder)
            spent = time.monotonic() - began
            cache.put(item, found)
            for position in positions:
                results[position] = found
                runs[position].seconds = spent
            with lock:
                counter["done"] += 1
                COUNTS["simulated"] += 1
                tally = PHASES.setdefault(phase, [0, 0.0, 0])
                tally[0] += 1
                tally[1] += spent
                tally[2] += item.points
                if progress and planned >= PROGRESS_FROM:
                    print(f"fanload: {phase} {counter['done']}/{planned} runs", file=sys.stderr, flush=True)

        # started in the given order, so a caller that puts its longest decks first keeps every worker busy
        with ThreadPoolExecutor(max_workers=min(jobs, planned)) as pool:
            futures = [pool.submit(work, positions) for positions in todo.values()]
            errors = []
            for future in futures:
                try:
                    future.result()
                except FanloadError as error:
                    errors.append(str(error))
            if errors:
                raise FanloadError(errors[0] + (f" (and {len(errors) - 1} more failed runs)" if len(errors) > 1 else ""))

    return results  # type: ignore[return-value]
