# ---------------------------------------------------------------------------
# ngspice.py  deck rendering, runs, raw-file cache and worker pool
# ---------------------------------------------------------------------------

import ctypes
import fcntl
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit, lock

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

GMIN = "1e-18"

# A hung run is turned into a failure; limits that shape results are counts.
HANG_SECONDS = 3600

ERROR_PATTERN = re.compile(
    r"^\s*(error\b|fatal\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|"
    r".*could not find a valid modelname|.*unknown subckt|.*no such vector|.*cannot open)",
    re.I,
)


class DeckError(Exception):
    pass


class NgspiceError(Exception):
    pass


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------

PLACEHOLDER = re.compile(r"\{\{\s*(\w+)\s*\}\}")


def render(template: str, values: dict, name: str = "template") -> str:
    """Fill {{name}} placeholders; a missing value is an error."""
    missing = sorted({key for key in PLACEHOLDER.findall(template) if key not in values})
    if missing:
        raise DeckError(f"{name}: no value for {', '.join(missing)}")
    text = PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)
    if "{{" in text or "}}" in text:
        raise DeckError(f"{name}: unbalanced placeholder braces remain after rendering")
    return text


def save_lines(vectors: list, per_line: int = 40) -> str:
    """save commands of a control block; a single line of thousands of vectors is ignored by ngspice."""
    if not vectors:
        raise DeckError("no vector to save")
    return "\n".join("save " + " ".join(vectors[start:start + per_line])
                     for start in range(0, len(vectors), per_line))


def template(name: str) -> str:
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    return path.read_text()


def render_deck(name: str, values: dict) -> str:
    text = render(template(name), values, name)
    check_deck(text, name)
    return text


def check_deck(text: str, name: str) -> None:
    """Every deck states its temperature and gmin."""
    lines = [line.strip().lower() for line in text.splitlines()]
    if not any(line.startswith(".temp") for line in lines):
        raise DeckError(f"{name}: deck has no .temp")
    gmin = re.compile(rf"(^|\s)gmin={re.escape(GMIN)}(\s|$)")
    if not any(line.startswith(".option") and gmin.search(line) for line in lines):
        raise DeckError(f"{name}: deck has no .option gmin={GMIN}")


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------

@lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not on PATH") from error
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise NgspiceError(f"ngspice -v printed no version: {result.stdout[:200]!r}")
    return match.group(0)


def cache_key(deck: str) -> str:
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(b"\0" + SPICEINIT.encode())
    digest.update(b"\0" + ngspice_version().encode())
    digest.update(b"\0" + kit.models_digest().encode())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------

@dataclass
class Job:
    name: str
    deck: str
    outputs: list
    tag: dict = field(default_factory=dict)


@dataclass
class Result:
    job: Job
    folder: Path
    files: dict
    seconds: float
    cached: bool


def build_dir() -> Path:
    return Path(os.environ.get("ROCKBOTTOM_BUILD", ROOT / "build"))


def first_error(log: str) -> str | None:
    for line in log.splitlines():
        if ERROR_PATTERN.match(line):
            return line.strip()
    return None


LIBC = ctypes.CDLL(None, use_errno=True)
PR_SET_PDEATHSIG = 1


def _die_with_parent() -> None:
    # ngspice is killed with the rockbottom process that started it, so no
    # orphan goes on writing into a run folder that the next run reuses.
    LIBC.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)


def simulate(job: Job, key: str) -> tuple:
    """Runs the deck in the job's own folder under runs/ and returns the folder and seconds taken."""
    folder = build_dir() / "runs" / f"{job.name}-{key[:12]}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)

    start = time.monotonic()
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
            timeout=HANG_SECONDS, env={**os.environ, "OMP_NUM_THREADS": "1"}, preexec_fn=_die_with_parent,
        )
    except FileNotFoundError as error:
        raise NgspiceError(f"{job.name}: ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceError(f"{job.name}: ngspice hung for {HANG_SECONDS} s; deck {folder / 'deck.sp'}") from error
    seconds = time.monotonic() - start
    log = process.stdout + process.stderr
    (folder / "deck.log").write_text(log)

    error = first_error(log)
    if process.returncode != 0 or error:
        raise NgspiceError(
            f"{job.name}: deck {folder / 'deck.sp'} failed (exit {process.returncode}): "
            f"{error or 'no error line; see deck.log'}"
        )
    missing = [name for name in job.outputs if not (folder / name).is_file()]
    if missing:
        raise NgspiceError(f"{job.name}: deck {folder / 'deck.sp'} wrote no {', '.join(missing)}")
    return folder, seconds


# ---------------------------------------------------------------------------
# Cache entries
# ---------------------------------------------------------------------------

MANIFEST = "manifest.json"


def file_sha256(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def entry_problem(entry: Path, outputs: list) -> str | None:
    """What is wrong with a cache entry, or None when every file matches its manifest."""
    if not (entry / MANIFEST).is_file():
        return f"{MANIFEST} missing"
    try:
        listed = json.loads((entry / MANIFEST).read_text())["files"]
        expected = {name: (int(listed[name]["size"]), str(listed[name]["sha256"])) for name in listed}
    except (OSError, ValueError, KeyError, TypeError):
        return f"{MANIFEST} unreadable"
    for name in outputs:
        if name not in expected:
            return f"{name} not in {MANIFEST}"
    for name, (size, sha256) in expected.items():
        path = entry / name
        if not path.is_file():
            return f"{name} missing"
        found = path.stat().st_size
        if found != size:
            return f"{name} size {found} of {size} bytes"
        if file_sha256(path) != sha256:
            return f"{name} sha256 differs"
    return None


def report(entry: Path, problem: str, action: str) -> None:
    print(f"cache entry {entry}: {problem}; {action}", file=sys.stderr, flush=True)


def scratch_name(purpose: str, key: str) -> str:
    """A folder name in cache/ that is never a key and is unique per process and thread."""
    return f".{purpose}-{key[:12]}-{os.getpid()}-{threading.get_ident()}"


SCRATCH = re.compile(r"\.(new|trash)-[0-9a-f]{12}-(\d+)-\d+")


def sweep_scratch(cache: Path) -> list:
    """Removes scratch folders left in cache/ by processes that were killed while placing an entry."""
    removed = []
    if not cache.is_dir():
        return removed
    for path in sorted(cache.iterdir()):
        match = SCRATCH.fullmatch(path.name)
        if match and path.is_dir() and lock.started(int(match.group(2))) is None:
            shutil.rmtree(path, ignore_errors=True)
            removed.append(path)
    return removed


_swept = set()
_swept_lock = threading.Lock()


def discard(path: Path, key: str) -> None:
    # Moved aside first, so the entry vanishes in one step even if rmtree stops half way.
    trash = path.parent / scratch_name("trash", key)
    if trash.exists():
        shutil.rmtree(trash)
    os.rename(path, trash)
    shutil.rmtree(trash)


def place(entry: Path, folder: Path, job: Job, key: str) -> None:
    """Write the entry whole in a scratch folder, then rename it into place."""
    scratch = entry.parent / scratch_name("new", key)
    if scratch.exists():
        shutil.rmtree(scratch)
    scratch.mkdir(parents=True)
    try:
        files = {}
        for name in job.outputs:
            shutil.copy2(folder / name, scratch / name)
            files[name] = {"size": (scratch / name).stat().st_size, "sha256": file_sha256(scratch / name)}
        shutil.copy2(folder / "deck.sp", scratch / "deck.sp")
        (scratch / MANIFEST).write_text(json.dumps({"job": job.name, "files": files}, indent=2) + "\n")

        # Entry already present
        if entry.exists():
            problem = entry_problem(entry, job.outputs)
            if problem is None:
                return
            report(entry, problem, f"replaced by the run of {job.name}")
            discard(entry, key)
        os.rename(scratch, entry)
    finally:
        if scratch.exists():
            shutil.rmtree(scratch)


@contextmanager
def key_lock(key: str):
    """Hold one key against other threads and processes sharing the build folder."""
    folder = build_dir() / "locks"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def run(job: Job, use_cache: bool = True) -> Result:
    reserved = {"deck.sp", MANIFEST} & set(job.outputs)
    if reserved:
        raise NgspiceError(f"{job.name}: output {', '.join(sorted(reserved))} is a name the cache entry keeps")
    key = cache_key(job.deck)
    entry = build_dir() / "cache" / key
    files = {name: entry / name for name in job.outputs}
    with _swept_lock:
        if entry.parent not in _swept:
            _swept.add(entry.parent)
            for path in sweep_scratch(entry.parent):
                print(f"cache: removed {path.name}, left by a process that ended while placing an entry",
                      file=sys.stderr, flush=True)

    # The lock is held through the ngspice run, so a second run of one key
    # waits and then reads the entry instead of sharing the run folder.
    with key_lock(key):
        if use_cache and entry.exists():
            problem = entry_problem(entry, job.outputs)
            if problem is None:
                return Result(job, entry, files, 0.0, True)
            report(entry, problem, f"removed, running {job.name} again")
            discard(entry, key)

        folder, seconds = simulate(job, key)
        place(entry, folder, job, key)

        # The run folder keeps its deck and log; the outputs live in the cache
        # only, so a copy of build/ for a planted fault stays small.
        for name in job.outputs:
            (folder / name).unlink(missing_ok=True)
    return Result(job, folder, files, seconds, False)


# ---------------------------------------------------------------------------
# Worker pool
# ---------------------------------------------------------------------------

def run_all(jobs: list, workers: int, label: str = "ngspice", use_cache: bool = True) -> list:
    """Run jobs on a pool of single-threaded ngspice workers, in job order."""
    if workers < 1:
        raise ValueError("workers must be at least 1")
    total = len(jobs)
    done = [0]
    lock = threading.Lock()

    def one(job):
        result = run(job, use_cache)
        with lock:
            done[0] += 1
            state = "cached" if result.cached else f"{result.seconds:.1f} s"
            print(f"  [{label} {done[0]}/{total}] {job.name} ({state})", file=sys.stderr, flush=True)
        return result

    if workers == 1 or total <= 1:
        return [one(job) for job in jobs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))
