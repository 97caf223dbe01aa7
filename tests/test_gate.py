# ---------------------------------------------------------------------------
# test_gate.py  verdict, pending list and step runner
# ---------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import pytest

import gate

CASES = Path(__file__).parent / "cases" / "gate"


def lines(name):
    return (CASES / name).read_text().splitlines()


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("last, code, ok", [
    ("SIGNOFF PASS subvt_ci: 9 passed", 0, True),
    ("SIGNOFF OPEN subvt_ci (not signed off): 8 passed; pending: arcs", 0, True),
    ("SIGNOFF PARTIAL subvt_ci: 3 passed; not run: arcs", 0, False),
    ("SIGNOFF FAIL y (not signed off): 1 passed; failed: arcs; not run: lock, logic", 1, False),
    ("SIGNOFF ERROR subvt_ci: signoff/subvt_ci.toml: unknown key", 2, False),
    ("SIGNOFF PASS subvt_ci: 9 passed", 1, False),
    ("SIGNOFF OPEN subvt_ci: 8 passed", 3, False),
    ("SIGNOFF PASSED subvt_ci", 0, False),
    ("Traceback (most recent call last):", 0, False),
])
def test_verdict_kinds(last, code, ok):
    assert gate.verdict(["arcs  pass", last], code)[0] is ok


def test_verdict_skips_trailing_blank_lines():
    ok, why = gate.verdict(lines("signoff_open.txt"), 0)
    assert ok and why.startswith("SIGNOFF OPEN")


def test_verdict_pass_in_middle_only():
    ok, why = gate.verdict(lines("signoff_quoted.txt"), 0)
    assert not ok and "no verdict" in why


@pytest.mark.parametrize("output, code", [([], 0), (["", "  "], 0), (["SIGNOFF PASS x"], None), (["SIGNOFF PASS x"], -9)])
def test_verdict_missing_or_killed(output, code):
    assert gate.verdict(output, code)[0] is False


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------

def test_allowed_rows():
    rows = gate.parse_pending((CASES / "pending_allowed").read_text())
    assert len(rows) == 10
    assert gate.accuracy_rows(rows) == []


def test_accuracy_rows():
    rows = gate.parse_pending((CASES / "pending_accuracy").read_text())
    assert len(rows) == 14
    assert gate.accuracy_rows(rows) == rows


@pytest.mark.parametrize("key, accurate", [
    ("subvt_ci:arcs:X/tt_025C_0v40/leakage/A", False),
    ("subvt_ci:arcs:X/tt_025C_0v40/delay/A-Y/rise", True),
    ("subvt_ci:arcs:X/tt_025C_0v40/leakage/delay", True),
    ("subvt_ci:arcs:X/*/A-Y/rise", True),
    ("subvt_ci:arcs:*", True),
    ("subvt_ci:liberty:rb_hd__inv_1_ln150/tt_025C_0v40/present", False),
    ("subvt_ci:liberty", False),
    ("subvt_ci:spec:offgrid", True),
    ("subvt_ci:spec:liberty_offgrid_delay_worst", True),
    ("hd_reference:spec:liberty_offgrid_slew_worst", True),
    ("subvt:spec:liberty_offgrid*", True),
    ("subvt_ci:spec:liberty_pincap", False),
    ("rb:liberty:rb_hd__inv_1_ln150/A-Y/fall/tt_025C_0v40/present", False),
    ("subvt_ci:spec:grid_off", False),
    ("subvt_ci:spec:pathway*", True),
    ("subvt_ci:spec:leak_path", False),
    ("subvt_ci:reference:anything", True),
    ("rb:offgrid", True),
    ("rb:paths:inv_chain", True),
    ("rb:path:inv_chain", False),
    ("rb:tables:offgrid", False),
    ("subvt_ci:*", True),
    ("subvt_ci:*:rb_hd__inv_1_ln180/tt_025C_0v40/delay/A-X/rise", True),
    ("subvt_ci:spec:mapping_failures", True),
    ("hd_reference:spec:mapping*", True),
    ("subvt:spec:map", False),
    ("rb:mapping", True),
    ("rb:mapping:rb_hd_ln180__tt_025C_0v40", True),
    ("rb:timing:adder", False),
    ("subvt_ci:spec:fit_law_worst", True),
    ("subvt:spec:fit_*", True),
    ("subvt_ci:spec:fit_n_second_route", False),
    ("rb:fit:law_playback", True),
    ("rb:fit:delay_law", False),
    ("rb:fit:pfet_01v8_leakage", False),
])
def test_accuracy_edges(key, accurate):
    assert gate.names_accuracy(key) is accurate


def test_garbled_pending_names_line():
    with pytest.raises(ValueError, match="line 6"):
        gate.parse_pending((CASES / "pending_garbled").read_text())


@pytest.mark.parametrize("row", ["subvt_ci:arcs", "subvt_ci  leakage is high", "subvt_ci:arcz:X  leakage is high",
                                 "subvt_ci:arcs:  leakage is high", "rb:cells  # two words"])
def test_unparsed_rows(row):
    with pytest.raises(ValueError, match="line 2"):
        gate.parse_pending("# list\n" + row + "\n")


def test_missing_pending(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        gate.read_pending(tmp_path)


def test_comments_and_blanks_only():
    assert gate.parse_pending("\n# nothing open\n   \n") == []


# ---------------------------------------------------------------------------
# Step runner
# ---------------------------------------------------------------------------

def test_step_streams_and_passes(tmp_path, capsys):
    step = gate.run_step([sys.executable, "-c", "print('one'); print('SIGNOFF PASS x')"], cwd=tmp_path)
    assert step.returncode == 0 and gate.judge(step, reads_verdict=True)[0]
    assert "SIGNOFF PASS x" in capsys.readouterr().out


def test_step_times_out(tmp_path):
    start = time.monotonic()
    step = gate.run_step(["sh", "-c", "echo started; sleep 60"], limit_minutes=0.02, cwd=tmp_path, echo=False)
    assert time.monotonic() - start < 20
    assert step.lines == ["started"] and "timed out" in step.problem
    assert gate.judge(step) == (False, step.problem)


def test_step_command_not_found(tmp_path):
    step = gate.run_step(["rb-no-such-command", "run"], cwd=tmp_path, echo=False)
    ok, why = gate.judge(step, reads_verdict=True)
    assert not ok and "not found" in why


def test_step_exit_code(tmp_path):
    step = gate.run_step(["sh", "-c", "exit 3"], cwd=tmp_path, echo=False)
    assert gate.judge(step) == (False, "exit 3")


# ---------------------------------------------------------------------------
# Whole gate with fake tools
# ---------------------------------------------------------------------------

FAKE_SIGNOFF = """#!/bin/sh
case "$2" in
  *subvt_ci*) echo "arcs  fail"; echo "SIGNOFF FAIL subvt_ci (not signed off): 3 passed; failed: arcs"; exit 1 ;;
  *) echo "SIGNOFF PASS hd_reference: 6 passed" ;;
esac
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in (("signoff", FAKE_SIGNOFF), ("rockbottom", "#!/bin/sh\necho built\n")):
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)
    root = tmp_path / "project"
    (root / "tests").mkdir(parents=True)
    (root / "tests" / "test_one.py").write_text("def test_one():\n    pass\n")
    (root / "signoff").mkdir()
    (root / "signoff" / "pending").write_text((CASES / "pending_allowed").read_text())
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setattr(gate, "ROOT", root)
    return root


def test_gate_runs_every_signoff_step(project, capsys):
    assert gate.main(["--jobs", "2"]) == 1
    out = capsys.readouterr().out
    assert "SIGNOFF FAIL subvt_ci" in out and "SIGNOFF PASS hd_reference" in out
    assert "rb:cells:nor2_1" in out and out.rstrip().endswith("GATE FAIL")
    assert "pytest -q -n 2 --dist loadfile" in out and "1 passed" in out


def test_gate_fails_on_accuracy_row(project, monkeypatch, capsys):
    (project / "signoff" / "pending").write_text("hd_reference:reference  kit median is high\n")
    monkeypatch.setattr(gate, "CONFIGS", ("signoff/hd_reference.toml",))
    assert gate.main(["--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "accuracy gate on the pending list: hd_reference:reference" in out


def test_gate_skips_signoff_after_failed_build(project, capsys):
    (project.parent / "bin" / "rockbottom").write_text("#!/bin/sh\nexit 4\n")
    assert gate.main(["--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "not run: the build failed" in out and "SIGNOFF" not in out.split("summary")[0]


def test_gate_fails_on_garbled_pending(project, monkeypatch, capsys):
    (project / "signoff" / "pending").write_text((CASES / "pending_garbled").read_text())
    monkeypatch.setattr(gate, "CONFIGS", ("signoff/hd_reference.toml",))
    assert gate.main(["--jobs", "1"]) == 1
    out = capsys.readouterr().out
    assert "too high" in out and "line 6" in out.split("summary")[1]


@pytest.mark.parametrize("jobs, workers", [(1, None), (2, "2"), (3, "3")])
def test_pytest_runs_on_the_jobs_given(jobs, workers):
    command = gate.pytest_command(jobs)
    assert command[1:4] == ["-m", "pytest", "-q"]
    if workers is None:
        assert "-n" not in command
    else:
        assert command[command.index("-n") + 1] == workers
        assert command[command.index("--dist") + 1] == "loadfile"
