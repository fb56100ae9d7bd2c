import concurrent.futures
import functools
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT_MARK = "$ROOT/"
# the number must end at a space or the line's end, so that a garbled value such as 0.0127abc is not read as 0
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    label: str
    deck: str
    files: tuple[str, ...] = ()
    expect: tuple[str, ...] = field(default_factory=tuple)


@functools.cache
def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise SpiceError(f"ngspice -v gave no version: {result.stdout!r}")
    return match.group(1)


def job_key(job: Job, root: Path) -> str:
    digest = hashlib.sha256()
    digest.update(ngspice_version().encode())
    digest.update(job.deck.encode())
    for name in job.files:
        path = root / name
        if not path.is_file():
            raise SpiceError(f"{job.label}: file {name} is missing")
        digest.update(name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def parse_output(text: str) -> dict[str, float]:
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


ERROR_LINE = re.compile(r"error|misplaced|undefined|unknown|cannot|can't|not found|no such|failed", re.IGNORECASE)


def first_error(output: str) -> str:
    lines = [line.strip() for line in output.splitlines()]
    for index, line in enumerate(lines):
        if ERROR_LINE.search(line):
            start = index - 1 if index and lines[index - 1].startswith("Netlist line") else index
            return " | ".join(line for line in lines[start:index + 4] if line)
    return "ngspice printed no error line"


def _keep_failed(folder: Path, root: Path, key: str) -> Path:
    # the worker's folder is reused by its next job, so a failed deck and its log are copied aside
    kept = root / "build" / "runs" / "failed" / key[:16]
    kept.mkdir(parents=True, exist_ok=True)
    for name in ("deck.sp", "deck.log"):
        (kept / name).write_bytes((folder / name).read_bytes())
    return kept / "deck.log"


def _run(job: Job, root: Path, key: str) -> dict[str, float]:
    folder = root / "build" / "runs" / f"worker-{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)

    # the installed ngspice ignores OMP_NUM_THREADS, so each run folder pins one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    deck = folder / "deck.sp"
    deck.write_text(job.deck.replace(ROOT_MARK, str(root) + "/"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False)
    output = result.stdout + "\n" + result.stderr
    (folder / "deck.log").write_text(output)
    if result.returncode != 0:
        log = _keep_failed(folder, root, key)
        raise SpiceError(f"{job.label}: ngspice exited with {result.returncode}; first error: {first_error(output)}\nlog: {log}")

    values = parse_output(output)
    missing = [name for name in job.expect if name.lower() not in values]
    if missing:
        log = _keep_failed(folder, root, key)
        raise SpiceError(f"{job.label}: measurement {', '.join(missing[:6])} failed or missing; first error: {first_error(output)}\nlog: {log}")
    bad = [name for name in job.expect if not math.isfinite(values[name.lower()])]
    if bad:
        log = _keep_failed(folder, root, key)
        raise SpiceError(f"{job.label}: measurement {', '.join(bad[:6])} is not a number\nlog: {log}")
    return {name: values[name.lower()] for name in job.expect} if job.expect else values


def _cache_path(root: Path, key: str) -> Path:
    return root / "build" / "cache" / key[:2] / f"{key}.json"


def _work(job: Job, root: Path, key: str) -> dict[str, float]:
    values = _run(job, root, key)
    path = _cache_path(root, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(values))
    temporary.replace(path)
    return values


def default_workers() -> int:
    text = os.environ.get("ODS_WORKERS")
    if text is None:
        return os.cpu_count() or 1
    try:
        workers = int(text)
    except ValueError:
        workers = 0
    if workers < 1:
        raise SpiceError(f"ODS_WORKERS (WORKERS in make) is {text!r}, not a whole number of workers of 1 or more")
    return workers


def _cached(path: Path, job: Job) -> dict[str, float]:
    try:
        values = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SpiceError(f"{job.label}: cache entry {path} does not read ({error}); delete it to run the job again") from error
    if not isinstance(values, dict) or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values.values()):
        raise SpiceError(f"{job.label}: cache entry {path} is not a table of numbers; delete it to run the job again")
    missing = [name for name in job.expect if name not in values]
    if missing:
        raise SpiceError(f"{job.label}: cache entry {path} lacks {', '.join(missing[:6])}; delete it to run the job again")

    # json reads NaN and Infinity, which a finished run never stores
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise SpiceError(f"{job.label}: cache entry {path}: {bad[0]} is {values[bad[0]]}, not a finite number; delete it to run the job again")
    return values


# jobs of this process, run or taken from the cache, for the timing record
COUNTS = {"run": 0, "cached": 0}


def run(jobs: list[Job], root: Path, workers: int | None = None, executor=None, quiet: bool = False) -> list[dict[str, float]]:
    root = Path(root).resolve()
    keys = [job_key(job, root) for job in jobs]
    results: list[dict[str, float] | None] = [None] * len(jobs)
    todo = []
    for index, key in enumerate(keys):
        path = _cache_path(root, key)
        if path.is_file():
            results[index] = _cached(path, jobs[index])
        else:
            todo.append(index)
    COUNTS["cached"] += len(jobs) - len(todo)
    COUNTS["run"] += len(todo)
    if not todo:
        return results

    own = executor is None
    if own:
        executor = concurrent.futures.ProcessPoolExecutor(max_workers=workers or default_workers())
    try:
        futures = {executor.submit(_work, jobs[index], root, keys[index]): index for index in todo}
        step = max(1, len(todo) // 20)
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            index = futures[future]
            try:
                results[index] = future.result()
            except SpiceError:
                for other in futures:
                    other.cancel()
                raise
            if not quiet and (done % step == 0 or done == len(todo)):
                print(f"  {done}/{len(todo)} runs, last {jobs[index].label}", file=sys.stderr, flush=True)
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
    return results
