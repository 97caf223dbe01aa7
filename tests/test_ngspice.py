# ---------------------------------------------------------------------------
# test_ngspice.py  deck rendering, runs and raw-file cache tests
# ---------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rockbottom import kit, ngspice, raw
from rockbottom.ngspice import (DeckError, Job, NgspiceError, cache_key, check_deck, first_error, render,
                                render_deck, run, run_all)

CASES    = Path(__file__).parent / "cases"
DIVIDER  = "ngspice_divider.sp"
VALUES   = {"title": "divider", "temp": 25}
RAW      = "divider.raw"
MANIFEST = "manifest.json"

# 1.8 V over 1k and 2k
MID_VOLTS = 1.2


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, so runs and cache stay out of build/."""
    folder = tmp_path / "build"
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(folder))
    monkeypatch.setattr(ngspice, "DECKS", CASES)
    return folder


@pytest.fixture()
def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so runs and cache keys cannot be checked")


@pytest.fixture()
def divider(simulator):
    return render_deck(DIVIDER, VALUES)


def spy_on_subprocess(monkeypatch) -> list:
    commands = []
    real = subprocess.run

    def spy(command, *args, **options):
        commands.append(list(command))
        return real(command, *args, **options)

    monkeypatch.setattr(ngspice.subprocess, "run", spy)
    return commands


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------

def test_render_fills_placeholders():
    text = render("r1 a b {{ value }}\nm1 d g s b n l={lnmos} w={{width}}", {"value": "1k", "width": 0.65, "spare": 1})
    assert text == "r1 a b 1k\nm1 d g s b n l={lnmos} w=0.65"


def test_render_without_a_value():
    with pytest.raises(DeckError, match="table.sp: no value for tstop, vdd"):
        render("v1 a 0 {{vdd}}\n.tran 1n {{tstop}}\n{{vdd}}", {"temp": 25}, "table.sp")


@pytest.mark.parametrize("text", ["r1 a b {{value}", "r1 a b {value}}", "r1 a b {{ r-value }}"])
def test_render_with_unbalanced_braces(text):
    with pytest.raises(DeckError, match="unbalanced placeholder braces"):
        render(text, {"value": "1k"})


def test_render_deck_without_a_value():
    with pytest.raises(DeckError, match=f"{DIVIDER}: no value for temp"):
        render_deck(DIVIDER, {"title": "divider"})


def test_render_deck_missing_template():
    with pytest.raises(DeckError, match="absent.sp is missing"):
        render_deck("absent.sp", VALUES)


# ---------------------------------------------------------------------------
# Deck rules
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "title\n.temp 25\n.option gmin=1e-18\n",
    "title\n.TEMP 25\n.OPTION GMIN=1E-18\n",
    "title\n.temp 25\n.options reltol=1e-4 gmin=1e-18 method=gear\n",
])
def test_deck_passes(text):
    check_deck(text, "deck.sp")


@pytest.mark.parametrize("text, message", [
    ("title\n.option gmin=1e-18\n",                       "deck.sp: deck has no .temp"),
    ("title\n* .temp 25\n.option gmin=1e-18\n",           "deck.sp: deck has no .temp"),
    ("title\n.temp 25\n",                                 r"deck.sp: deck has no \.option gmin=1e-18"),
    ("title\n.temp 25\n.option gmin=1e-17\n",             r"deck.sp: deck has no \.option gmin=1e-18"),
    ("title\n.temp 25\n.option gmin=1e-12\n* gmin=1e-18", r"deck.sp: deck has no \.option gmin=1e-18"),
])
def test_deck_fails(text, message):
    with pytest.raises(DeckError, match=message):
        check_deck(text, "deck.sp")


@pytest.mark.parametrize("value", ["1e-180", "1e-181"])
def test_deck_with_gmin_one_digit_longer(value):
    with pytest.raises(DeckError, match="gmin"):
        check_deck(f"title\n.temp 25\n.option gmin={value}\n", "deck.sp")


def test_render_deck_checks_the_rules(monkeypatch, tmp_path):
    (tmp_path / "bare.sp").write_text("* {{title}}\nr1 a 0 1k\n.end\n")
    monkeypatch.setattr(ngspice, "DECKS", tmp_path)
    with pytest.raises(DeckError, match="bare.sp: deck has no .temp"):
        render_deck("bare.sp", VALUES)


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------

def test_key_is_stable(divider):
    assert cache_key(divider) == cache_key(render_deck(DIVIDER, dict(VALUES)))


def test_key_follows_one_character(divider):
    assert cache_key(divider) != cache_key(divider.replace(".temp 25", ".temp 26"))
    assert cache_key(divider) != cache_key(divider + " ")


def test_key_free_of_project_location(divider, tmp_path, monkeypatch):
    keys = []
    for place in ("here", "there"):
        folder = tmp_path / place
        folder.mkdir()
        monkeypatch.setenv("ROCKBOTTOM_BUILD", str(folder / "build"))
        monkeypatch.chdir(folder)
        keys.append(cache_key(divider))
    assert keys[0] == keys[1]


def test_key_covers_version_and_models(divider, monkeypatch):
    monkeypatch.setattr(ngspice, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(kit, "models_digest", lambda: "0" * 64)
    base = cache_key(divider)

    monkeypatch.setattr(ngspice, "ngspice_version", lambda: "ngspice-44")
    other_version = cache_key(divider)

    monkeypatch.setattr(ngspice, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(kit, "models_digest", lambda: "1" + "0" * 63)
    other_models = cache_key(divider)

    assert len({base, other_version, other_models}) == 3


def test_key_covers_spiceinit(divider, monkeypatch):
    base = cache_key(divider)
    monkeypatch.setattr(ngspice, "SPICEINIT", ngspice.SPICEINIT.replace("set ngbehavior=hsa\n", ""))
    assert cache_key(divider) != base


# ---------------------------------------------------------------------------
# Model files of a small fake kit
# ---------------------------------------------------------------------------

# The tt section reaches devices.spice through a nested .include (twice, so it
# is listed once) and typical.spice through a nested .lib. Neither ff.spice nor
# slow.spice is reached.
FAKE_KIT = {
    "sky130.lib.spice":             ".lib tt\n.include corners/tt.spice\n.endl tt\n\n"
                                    ".lib ff\n.include corners/ff.spice\n.endl ff\n",
    "corners/tt.spice":             "* tt corner\n.INCLUDE \"nested/devices.spice\"\n"
                                    ".Lib '../models/sections.spice' typical\n",
    "corners/ff.spice":             ".param corner=2\n",
    "corners/nested/devices.spice": ".param device=1\n",
    "models/sections.spice":        ".lib typical\n.include typical.spice\n"
                                    ".include ../corners/nested/devices.spice\n.endl typical\n\n"
                                    ".lib slow\n.include slow.spice\n.endl slow\n",
    "models/typical.spice":         ".param speed=1\n",
    "models/slow.spice":            ".param speed=0.8\n",
}
REACHED = ["sky130.lib.spice", "corners/tt.spice", "corners/nested/devices.spice", "models/sections.spice",
           "models/typical.spice"]


def write_fake_kit(root: Path) -> Path:
    combined = root / "sky130A" / "libs.tech" / "combined"
    for name, text in FAKE_KIT.items():
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text(text)
    return combined


@pytest.fixture()
def fake_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return write_fake_kit(tmp_path / "pdk")


def test_model_files_of_fake_kit(fake_kit):
    assert kit.model_files() == [(fake_kit / name).resolve() for name in REACHED]


@pytest.mark.parametrize("name", ["corners/nested/devices.spice", "models/typical.spice"])
def test_digest_follows_nested_files(fake_kit, name):
    base = kit.models_digest()
    with open(fake_kit / name, "a") as handle:
        handle.write(".param edited=1\n")
    assert kit.models_digest() != base


@pytest.mark.parametrize("name", ["corners/ff.spice", "models/slow.spice"])
def test_digest_ignores_sections_not_reached(fake_kit, name):
    base = kit.models_digest()
    with open(fake_kit / name, "a") as handle:
        handle.write(".param edited=1\n")
    assert kit.models_digest() == base


def test_digest_free_of_pdk_location(fake_kit, tmp_path, monkeypatch):
    base = kit.models_digest()
    write_fake_kit(tmp_path / "elsewhere")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "elsewhere"))
    assert kit.models_digest() == base


def test_missing_model_file(fake_kit):
    (fake_kit / "corners/nested/devices.spice").unlink()
    with pytest.raises(kit.KitError, match=r"corners/tt.spice line 2: .*devices.spice, which is missing"):
        kit.models_digest()


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_second_run_is_cached(divider, build, monkeypatch):
    job = Job("divider", divider, [RAW])
    key = cache_key(divider)

    first = run(job)
    assert not first.cached
    assert first.folder == build / "runs" / f"divider-{key[:12]}"
    assert first.files[RAW] == build / "cache" / key / RAW
    assert raw.read(first.files[RAW])[0]["v(mid)"][0] == pytest.approx(MID_VOLTS, rel=1e-12, abs=0)
    placed = first.files[RAW].read_bytes()

    # The run folder keeps deck and log; its outputs live in the cache only
    assert (first.folder / "deck.log").is_file()
    assert not (first.folder / RAW).exists()

    commands = spy_on_subprocess(monkeypatch)
    second = run(job)
    assert second.cached
    assert second.seconds == 0.0
    assert second.files[RAW].read_bytes() == placed
    assert not any("-b" in command for command in commands)


def test_run_without_cache(divider, monkeypatch):
    job = Job("divider", divider, [RAW])
    run(job)

    commands = spy_on_subprocess(monkeypatch)
    again = run(job, use_cache=False)
    assert not again.cached
    assert [command for command in commands if "-b" in command] == [["ngspice", "-b", "deck.sp"]]


def test_failing_deck(divider, build):
    deck = divider.replace("r2    mid  0    2k", "x1    mid  0    nosuch")
    folder = build / "runs" / f"broken-{cache_key(deck)[:12]}"

    with pytest.raises(NgspiceError) as caught:
        run(Job("broken", deck, [RAW]))

    log = (folder / "deck.log").read_text().splitlines()
    errors = [line.strip() for line in log if line.strip().lower().startswith("error")]
    assert errors[0] == "Error: unknown subckt: x1 mid 0 nosuch"
    assert str(folder) in str(caught.value)
    assert errors[0] in str(caught.value)
    assert not (build / "cache" / cache_key(deck)).exists()


def test_deck_writing_no_output(divider):
    with pytest.raises(NgspiceError, match="wrote no other.raw"):
        run(Job("divider", divider, [RAW, "other.raw"]))


def test_run_all_keeps_job_order(simulator):
    jobs = [Job(f"divider_{temp}", render_deck(DIVIDER, {**VALUES, "temp": temp}), [RAW]) for temp in (85, 25, -40)]
    results = run_all(jobs, workers=2, label="test")

    assert [result.job.name for result in results] == ["divider_85", "divider_25", "divider_-40"]
    assert all(not result.cached for result in results)
    assert all(result.files[RAW].is_file() for result in results)


def test_run_all_needs_a_worker():
    with pytest.raises(ValueError, match="at least 1"):
        run_all([], workers=0)


def test_run_all_with_one_job_twice(divider, build, monkeypatch):
    commands = spy_on_subprocess(monkeypatch)
    results = run_all([Job("divider", divider, [RAW])] * 4, workers=4, label="test")

    assert [command for command in commands if "-b" in command] == [["ngspice", "-b", "deck.sp"]]
    assert [result.cached for result in results].count(False) == 1
    for result in results:
        assert raw.read(result.files[RAW])[0]["v(mid)"][0] == pytest.approx(MID_VOLTS, rel=1e-12, abs=0)
    assert sorted(path.name for path in (build / "cache").iterdir()) == [cache_key(divider)]


# ---------------------------------------------------------------------------
# Cache entries
# ---------------------------------------------------------------------------

def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_entry_has_a_manifest(divider, build):
    run(Job("divider", divider, [RAW]))
    entry = build / "cache" / cache_key(divider)

    manifest = json.loads((entry / MANIFEST).read_text())
    size = (entry / RAW).stat().st_size
    assert manifest == {"job": "divider", "files": {RAW: {"size": size, "sha256": sha256(entry / RAW)}}}
    assert sorted(path.name for path in (build / "cache").iterdir()) == [entry.name]
    assert sorted(path.name for path in entry.iterdir()) == sorted(["deck.sp", MANIFEST, RAW])


def cut_in_half(entry: Path) -> str:
    data = (entry / RAW).read_bytes()
    (entry / RAW).write_bytes(data[:len(data) // 2])
    return f"{RAW} size {len(data) // 2} of {len(data)} bytes"


def change_one_byte(entry: Path) -> str:
    data = bytearray((entry / RAW).read_bytes())
    data[-1] ^= 0x40
    (entry / RAW).write_bytes(bytes(data))
    return f"{RAW} sha256 differs"


def drop_manifest(entry: Path) -> str:
    (entry / MANIFEST).unlink()
    return f"{MANIFEST} missing"


def drop_output(entry: Path) -> str:
    (entry / RAW).unlink()
    return f"{RAW} missing"


def old_format(entry: Path) -> str:
    (entry / MANIFEST).unlink()
    (entry / "done").write_text("divider\n")
    return f"{MANIFEST} missing"


@pytest.mark.parametrize("damage", [cut_in_half, change_one_byte, drop_manifest, drop_output, old_format])
def test_damaged_entry_is_run_again(divider, build, capsys, damage):
    job = Job("divider", divider, [RAW])
    entry = build / "cache" / cache_key(divider)
    run(job)
    problem = damage(entry)
    capsys.readouterr()

    again = run(job)
    report = [line for line in capsys.readouterr().err.splitlines() if str(entry) in line]
    assert len(report) == 1 and problem in report[0]
    assert not again.cached
    assert raw.read(again.files[RAW])[0]["v(mid)"][0] == pytest.approx(MID_VOLTS, rel=1e-12, abs=0)
    assert not (entry / "done").exists()
    assert run(job).cached
    assert capsys.readouterr().err == ""


@pytest.mark.parametrize("theirs_good", [True, False])
def test_entry_placed_by_another_process(divider, build, monkeypatch, theirs_good):
    entry = build / "cache" / cache_key(divider)
    theirs = build / "theirs"
    run(Job("other", divider, [RAW]))
    shutil.move(entry, theirs)
    if not theirs_good:
        cut_in_half(theirs)

    real = subprocess.run

    def other_process_first(command, *args, **options):
        finished = real(command, *args, **options)
        if "-b" in command:
            shutil.copytree(theirs, entry)
        return finished

    monkeypatch.setattr(ngspice.subprocess, "run", other_process_first)
    result = run(Job("divider", divider, [RAW]))

    assert not result.cached
    assert json.loads((entry / MANIFEST).read_text())["job"] == ("other" if theirs_good else "divider")
    assert raw.read(result.files[RAW])[0]["v(mid)"][0] == pytest.approx(MID_VOLTS, rel=1e-12, abs=0)
    assert sorted(path.name for path in (build / "cache").iterdir()) == [entry.name]
    assert run(Job("divider", divider, [RAW])).cached


# ---------------------------------------------------------------------------
# Log errors
# ---------------------------------------------------------------------------

def test_first_error_in_either_order():
    subckt = "Error: unknown subckt: x1 mid 0 nosuch"
    netlist = "Error: incomplete or empty netlist"
    head = "Circuit: divider\nNote: no errors so far\n"

    assert first_error(head + f"{subckt}\n{netlist}\n") == subckt
    assert first_error(head + f"{netlist}\n{subckt}\n") == netlist
    assert first_error(head + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n").startswith("doAnalyses")
    assert first_error(head) is None


# ---------------------------------------------------------------------------
# No orphan ngspice
# ---------------------------------------------------------------------------

# The wait writes nothing, so a broken output pipe cannot end ngspice either.
SLOW = """\
* quiet wait
r1 in 0 1k
.control
shell sleep 12
.endc
.end
"""


RUNNER = """\
import sys
from rockbottom import ngspice
ngspice.run(ngspice.Job("slow", sys.stdin.read(), ["never.raw"]))
"""


def children(pid: int) -> list:
    found = []
    for status in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = status.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if int(fields[1]) == pid:
            found.append(int(status.parent.name))
    return found


def alive(pid: int) -> bool:
    try:
        return "zombie" not in Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return False


def test_ngspice_dies_with_its_runner(simulator, build):
    import signal
    import sys
    import time

    runner = subprocess.Popen([sys.executable, "-c", RUNNER], stdin=subprocess.PIPE, text=True,
                              cwd=ngspice.ROOT, stderr=subprocess.PIPE)
    runner.stdin.write(SLOW)
    runner.stdin.close()
    for _ in range(200):
        started = children(runner.pid)
        if started:
            break
        time.sleep(0.05)
    else:
        runner.kill()
        pytest.fail(f"the runner started no ngspice within 10 s: {runner.stderr.read()[-1500:]}")

    runner.send_signal(signal.SIGKILL)
    runner.wait(timeout=30)
    for _ in range(200):
        if not any(alive(pid) for pid in started):
            break
        time.sleep(0.05)
    else:
        pytest.fail(f"ngspice {started} outlived its runner")


# ---------------------------------------------------------------------------
# Scratch folders of killed processes
# ---------------------------------------------------------------------------

def test_scratch_of_a_dead_process_is_swept(build):
    import sys

    finished = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    dead, living = int(finished.stdout), os.getpid()
    cache = build / "cache"
    names = [f".new-{'a' * 12}-{dead}-1", f".trash-{'b' * 12}-{dead}-2", f".new-{'c' * 12}-{living}-3",
             "a" * 64, ".new-garbled"]
    for name in names:
        (cache / name).mkdir(parents=True)
    assert [path.name for path in ngspice.sweep_scratch(cache)] == sorted(names[:2])
    assert sorted(path.name for path in cache.iterdir()) == sorted(names[2:])
