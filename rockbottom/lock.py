# ---------------------------------------------------------------------------
# lock.py  one owner of a build folder
# ---------------------------------------------------------------------------

import fcntl
import os
from contextlib import contextmanager
from pathlib import Path

LOCK_NAME = ".lock"
HOLDERS = ".holders"


class LockError(Exception):
    pass


def started(pid: int) -> str | None:
    """Start time of a process in clock ticks since boot, or None when it has ended."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return fields[19]


def holders(folder: Path) -> list:
    """Process ids that hold the folder, from their marker files; markers of ended processes are removed.

    A marker holds its process's start time, so a process id that the
    system has given to another process since is not named.
    """
    found = []
    for marker in sorted((Path(folder) / HOLDERS).glob("*")):
        try:
            pid = int(marker.name)
            recorded = marker.read_text().split()[0]
        except (ValueError, IndexError, OSError):
            continue
        if started(pid) == recorded:
            found.append(pid)
        else:
            marker.unlink(missing_ok=True)
    return found


@contextmanager
def hold(folder: Path, shared: bool = False, what: str = "run"):
    """Holds the build folder for one run, or fails at once naming the holder.

    Stages that write build/ take it alone; checks take it shared, because
    signoff may run two of them at once on one folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / HOLDERS).mkdir(exist_ok=True)
    handle = open(folder / LOCK_NAME, "a+")
    try:
        try:
            fcntl.flock(handle, (fcntl.LOCK_SH if shared else fcntl.LOCK_EX) | fcntl.LOCK_NB)
        except BlockingIOError:
            pids = [pid for pid in holders(folder) if pid != os.getpid()]
            named = ", ".join(str(pid) for pid in pids) or "unknown (no marker left)"
            raise LockError(f"{folder} is in use by another rockbottom run (process {named}); "
                            f"this {what} waits for nobody, so start it again when that run has ended") from None
        marker = folder / HOLDERS / str(os.getpid())
        marker.write_text(f"{started(os.getpid())} {what}\n")
        try:
            yield
        finally:
            marker.unlink(missing_ok=True)
            fcntl.flock(handle, fcntl.LOCK_UN)
    finally:
        handle.close()
