# ---------------------------------------------------------------------------
# test_lock.py  one owner of the build folder
# ---------------------------------------------------------------------------

import subprocess
import sys
from contextlib import contextmanager

import pytest

from rockbottom import cli, lock

HOLDER = """\
import sys
from rockbottom import lock
with lock.hold(sys.argv[1], shared=sys.argv[2] == "shared", what="test holder"):
    print("held", flush=True)
    sys.stdin.read()
"""


@contextmanager
def other_process(folder, mode):
    """A second process that holds the folder until it is told to stop."""
    process = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder), mode], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, text=True, cwd=cli.ROOT)
    try:
        assert process.stdout.readline().strip() == "held"
        yield process.pid
    finally:
        process.stdin.close()
        process.wait(timeout=30)


# ---------------------------------------------------------------------------
# Lock
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("held, wanted", [("alone", False), ("alone", True), ("shared", False)])
def test_second_holder_fails_naming_the_first(tmp_path, held, wanted):
    with other_process(tmp_path, held) as pid:
        with pytest.raises(lock.LockError, match=rf"process {pid}\b"):
            with lock.hold(tmp_path, shared=wanted):
                pass


def test_two_checks_share_the_folder(tmp_path):
    with other_process(tmp_path, "shared"):
        with lock.hold(tmp_path, shared=True):
            pass


def test_lock_is_released_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with lock.hold(tmp_path):
            raise RuntimeError("stage failed")
    with lock.hold(tmp_path):
        assert lock.holders(tmp_path) != []
    assert lock.holders(tmp_path) == []


def test_marker_of_a_dead_process_is_dropped(tmp_path):
    finished = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (tmp_path / lock.HOLDERS).mkdir()
    (tmp_path / lock.HOLDERS / finished.stdout.strip()).write_text("1 gone\n")
    assert lock.holders(tmp_path) == []
    assert not list((tmp_path / lock.HOLDERS).iterdir())


def test_marker_of_a_reused_process_id_is_dropped(tmp_path):
    import os

    (tmp_path / lock.HOLDERS).mkdir()
    living = tmp_path / lock.HOLDERS / str(os.getpid())
    living.write_text(f"{int(lock.started(os.getpid())) - 1} an earlier process\n")
    assert lock.holders(tmp_path) == []
    living.write_text(f"{lock.started(os.getpid())} this process\n")
    assert lock.holders(tmp_path) == [os.getpid()]


# ---------------------------------------------------------------------------
# Two runs in one build folder
# ---------------------------------------------------------------------------

def test_second_liberty_run_stops_before_any_work(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "kept.lib").write_text("library (kept) { }\n")
    with other_process(tmp_path, "alone") as pid:
        assert cli.main(["liberty", "--config", str(cli.CI_CONFIG), "--jobs", "1"]) == 1
    assert f"process {pid}" in capsys.readouterr().err
    assert (tmp_path / "lib" / "kept.lib").read_text() == "library (kept) { }\n"
    assert not (tmp_path / "runs").exists() and not (tmp_path / "netlists").exists()


def test_check_waits_for_nobody_while_a_stage_writes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with other_process(tmp_path, "alone") as pid:
        assert cli.main(["check", "leakage", "--corner", "tt_025C_0v40"]) == 1
    assert f"process {pid}" in capsys.readouterr().err


def test_check_runs_beside_another_check(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with other_process(tmp_path, "shared"):
        with pytest.raises(SystemExit) as stopped:
            cli.main(["check", "leakage", "--corner", "tt_025C_0v40"])
    assert stopped.value.code != 0
    error = capsys.readouterr().err
    assert "in use by another rockbottom run" not in error
    assert "no delivered Liberty for tt_025C_0v40" in error
