# ---------------------------------------------------------------------------
# gate.py  CI steps and verdict gate
# ---------------------------------------------------------------------------

import argparse
import collections
import dataclasses
import functools
import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PENDING = Path("signoff/pending")
CONFIGS = ("signoff/subvt_ci.toml", "signoff/hd_reference.toml")
STEP_LIMIT_MINUTES = 50
KEPT_LINES = 400

# ---------------------------------------------------------------------------
# Verdict line
# ---------------------------------------------------------------------------

VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)(?:\s|$)")
ACCEPTED = ("PASS", "OPEN")


def verdict(lines, returncode):
    """Whether a signoff run is acceptable in CI, and why."""
    last = next((line.strip() for line in reversed(lines) if line.strip()), "")
    found = VERDICT.match(last)

    if returncode is None:
        return False, "the run did not finish"
    if returncode < 0:
        return False, f"killed by signal {-returncode}"
    if not last:
        return False, f"no output (exit {returncode})"
    if not found:
        return False, f"no verdict on the last line (exit {returncode}): {last[:100]}"

    word = found.group(1)
    if returncode != 0:
        return False, f"{word} with exit {returncode}: {last[:100]}"
    if word not in ACCEPTED:
        return False, last[:100]
    return True, last[:100]


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

CHECKS = {"lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults", "*"}
KEY = re.compile(r"[^:\s]+:[^:\s]+(?::\S+)?")


def parse_pending(text):
    """Rows of (key, reason), in file order."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue

        key, reason = (line.split(None, 1) + [""])[:2]
        reason = reason.strip(" \t\r|#")
        name, check = (key.split(":", 2) + [""])[:2]

        if not KEY.fullmatch(key):
            raise ValueError(f"{PENDING} line {number}: {key!r} is not NAME:CHECK[:ITEM] or rb:AREA[:ITEM]")
        if name != "rb" and check not in CHECKS:
            raise ValueError(f"{PENDING} line {number}: {key!r} names no signoff check ({check!r})")
        if len(reason.split()) < 3:
            raise ValueError(f"{PENDING} line {number}: {key!r} needs a reason of three words or more")
        rows.append((key, reason))
    return rows


def read_pending(root=None):
    """The text of a project root's pending list, failing on a missing file."""
    file = Path(root or ROOT) / PENDING
    if not file.is_file():
        raise ValueError(f"{PENDING} is missing")
    return file.read_text()


# ---------------------------------------------------------------------------
# Accuracy rows
# ---------------------------------------------------------------------------

# In item patterns, * is any text and + is one or more characters other than
# a slash.  The rb rows are the project's own keys, where the second field
# names the area.
ACCURACY = (
    # name  check        items holding an accuracy or mapping figure
    ("*",   "reference", ("*",)),
    ("*",   "arcs",      ("+/+/delay/*", "+/+/slew/*")),
    ("*",   "spec",      ("offgrid*", "liberty_offgrid*", "path*", "mapping*", "fit_law*")),
    ("rb",  "offgrid",   ("*",)),
    ("rb",  "fit",       ("law*",)),
    ("rb",  "paths",     ("*",)),
    ("rb",  "mapping",   ("*",)),
)

# A star in a row's item can reach across slashes, so */A-Y/rise covers a
# delay.  A literal part naming another arcs figure keeps the row off them.
OTHER_FIGURES = {"leakage", "capacitance", "energy", "setup", "hold", "recovery", "removal", "pulse"}
TIMING_FIGURES = {"delay", "slew"}


def _tokens(pattern, words):
    tokens = []
    for char in pattern:
        if char == "*":
            tokens.append("any")
        elif char == "+" and words:
            tokens += ["one", "word"]
        else:
            tokens.append(char)
    return tuple(tokens)


def _shares(first, second):
    """Whether two one-character tokens can stand for the same character."""
    if len(first) == 1 and len(second) == 1:
        return first == second
    if len(first) == 1 or len(second) == 1:
        char = first if len(first) == 1 else second
        other = second if len(first) == 1 else first
        return other == "any" or char != "/"
    return True


def overlaps(row_item, target):
    """Whether some item name matches both a row's item and a target pattern."""
    row, goal = _tokens(row_item, False), _tokens(target, True)
    repeats = {"any", "word"}

    @functools.cache
    def meet(i, j):
        if i == len(row) and j == len(goal):
            return True
        if i < len(row) and row[i] in repeats and meet(i + 1, j):
            return True
        if j < len(goal) and goal[j] in repeats and meet(i, j + 1):
            return True
        if i == len(row) or j == len(goal):
            return False
        if row[i] in repeats and goal[j] in repeats:
            return False
        if not _shares(row[i], goal[j]):
            return False
        return meet(i + (row[i] not in repeats), j + (goal[j] not in repeats))

    return meet(0, 0)


def names_accuracy(key):
    """Whether a pending key could cover an accuracy figure."""
    name, check, item = (key.split(":", 2) + ["", ""])[:3]
    item = item or "*"
    parts = set(item.split("/"))

    for owner, gated, targets in ACCURACY:
        if check not in (gated, "*") or (owner == "rb") != (name == "rb"):
            continue
        if check == "arcs":
            if parts & TIMING_FIGURES:
                return True
            if parts & OTHER_FIGURES:
                continue
        if any(overlaps(item, target) for target in targets):
            return True
    return False


def accuracy_rows(rows):
    """The pending rows that stand on an accuracy gate."""
    return [row for row in rows if names_accuracy(row[0])]


# ---------------------------------------------------------------------------
# Step runner
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Step:
    command: list
    returncode: int | None = None
    seconds: float = 0.0
    lines: list = dataclasses.field(default_factory=list)
    problem: str = ""

    @property
    def title(self):
        return title(self.command)


def title(command):
    return " ".join([Path(command[0]).name] + list(command[1:]))


def _stop(process):
    """Ends the step's own process group, politely first."""
    for sent in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(process.pid, sent)
        except ProcessLookupError:
            return
        try:
            process.wait(timeout=10)
            return
        except subprocess.TimeoutExpired:
            pass


def run_step(command, limit_minutes=STEP_LIMIT_MINUTES, cwd=None, echo=True):
    """Runs one command, streaming its output, and kills it past the limit."""
    step = Step(list(command))
    kept = collections.deque(maxlen=KEPT_LINES)
    start = time.monotonic()

    # Children buffer less when told so, and people watch these runs live.
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    try:
        process = subprocess.Popen(step.command, cwd=cwd or ROOT, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", bufsize=1, start_new_session=True)
    except FileNotFoundError:
        step.problem = f"command not found: {step.command[0]}"
        return step
    except OSError as error:
        step.problem = f"cannot start {step.command[0]}: {error.strerror}"
        return step

    def pump():
        for line in process.stdout:
            kept.append(line.rstrip("\n"))
            if echo:
                sys.stdout.write(line)
                sys.stdout.flush()

    reader = threading.Thread(target=pump, daemon=True)
    reader.start()

    # The step runs in its own session, so an interrupt here must end it too.
    try:
        step.returncode = process.wait(timeout=limit_minutes * 60)
    except subprocess.TimeoutExpired:
        _stop(process)
        step.problem = f"timed out after {limit_minutes:g} min"
    except BaseException:
        _stop(process)
        raise

    # A grandchild outside the group can hold the pipe open, so the reader
    # is given a short while and then left behind.
    reader.join(timeout=10)
    step.seconds = time.monotonic() - start
    step.lines = list(kept)
    return step


def judge(step, reads_verdict=False):
    """Whether a finished step passed, and why."""
    if step.problem:
        return False, step.problem
    if reads_verdict:
        return verdict(step.lines, step.returncode)
    if step.returncode != 0:
        return False, f"exit {step.returncode}"
    return True, "pass"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def heading(text):
    print(f"\n{'=' * 75}\n{text}\n{'=' * 75}", flush=True)


def clock(seconds):
    if seconds is None:
        return "-"
    minutes, rest = divmod(int(round(seconds)), 60)
    return f"{minutes}m{rest:02d}s"


def table(results):
    width = max(len(name) for name, _, _, _ in results)
    print(f"{'step':<{width}}  {'time':>8}  result")
    for name, seconds, ok, why in results:
        mark = "pass" if ok else "FAIL"
        detail = "" if why == "pass" else f"  {why}"
        print(f"{name:<{width}}  {clock(seconds):>8}  {mark}{detail}")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def pytest_command(jobs: int) -> list:
    """pytest on the jobs given; each test file stays on one worker, so its module fixtures run once."""
    command = [sys.executable, "-m", "pytest", "-q"]
    if jobs > 1:
        command += ["-n", str(jobs), "--dist", "loadfile"]
    return command


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/gate.py", description="Runs the CI steps and judges them.")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="parallel simulations in the build")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")

    results = []

    def record(command, reads_verdict=False):
        heading(title(command))
        step = run_step(command)
        ok, why = judge(step, reads_verdict)
        if step.problem:
            print(step.problem, flush=True)
        results.append((step.title, step.seconds, ok, why))
        return ok

    # Steps
    record(pytest_command(options.jobs))
    built = record(["rockbottom", "ci", "--jobs", str(options.jobs)])
    for config in CONFIGS:
        command = ["signoff", "run", config]
        if built:
            record(command, reads_verdict=True)
        else:
            results.append((title(command), None, False, "not run: the build failed"))

    # Pending list
    heading(str(PENDING))
    try:
        text = read_pending()
        print(text, end="" if text.endswith("\n") or not text else "\n")
        rows = parse_pending(text)
        standing = accuracy_rows(rows)
        for key, reason in standing:
            print(f"accuracy gate on the pending list: {key}  {reason}")
        if standing:
            results.append((str(PENDING), None, False, f"{len(standing)} rows on accuracy gates"))
        else:
            results.append((str(PENDING), None, True, f"{len(rows)} rows, none on an accuracy gate"))
    except (ValueError, OSError, UnicodeDecodeError) as error:
        print(error)
        results.append((str(PENDING), None, False, str(error)))

    # Summary
    heading("summary")
    table(results)
    passed = all(ok for _, _, ok, _ in results)
    print(f"\nGATE {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
