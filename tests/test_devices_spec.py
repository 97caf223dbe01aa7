# ---------------------------------------------------------------------------
# test_devices_spec.py  generated per-flavour benches and the faults that use them
# ---------------------------------------------------------------------------

import tomllib

import pytest

import devices_spec
from rockbottom.devices import tables, tablecheck, noisecheck

SIGNOFF = devices_spec.ROOT / "signoff"


def read(name: str) -> dict:
    with open(SIGNOFF / name, "rb") as handle:
        return tomllib.load(handle)


def test_committed_file_is_what_the_generator_writes():
    assert devices_spec.main(["--check"]) == 0


def test_stale_file_is_reported(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "subvt.devices.toml"
    stale.write_text(devices_spec.text().replace("max    = 5", "max    = 6", 1))
    monkeypatch.setattr(devices_spec, "TARGET", stale)
    monkeypatch.setattr(devices_spec, "ROOT", tmp_path)
    assert devices_spec.main(["--check"]) == 1
    assert "differs" in capsys.readouterr().err


def test_one_bench_per_flavour_and_check():
    benches = {bench["name"]: bench["command"] for bench in read("subvt.devices.toml")["bench"]}
    for flavour in tables.FLAVOURS:
        for check in ("devices", "noise"):
            command = benches.pop(f"{check}_{flavour}")
            assert command == f"python3 -m rockbottom check {check} {flavour} --jobs 2"
    assert benches == {}


def test_rows_of_each_flavour_read_their_own_bench():
    rows = {row["name"]: row for row in read("subvt.devices.toml")["spec"]}
    stems = (list(tablecheck.ROWS.values()) + list(tablecheck.ROUTE_ROWS.values()) + list(noisecheck.ROWS.values())
             + ["offgrid_points", "offgrid_points_below_1na", "offgrid_junction_probes", "offgrid_noise_points",
                "device_noise_inoise"])
    for flavour in tables.FLAVOURS:
        for stem in stems:
            row = rows.pop(tablecheck.spec_row(stem, flavour))
            assert row["figure"].split(".")[0].endswith(f"_{flavour}")
            assert flavour in row["about"]
    assert rows == {}


@pytest.mark.parametrize("config", ["subvt_ci.toml", "hd_reference.toml"])
def test_every_fault_names_a_row_that_exists(config):
    rows = {row["name"] for row in read("subvt.devices.toml")["spec"]}
    rows |= {row["name"] for row in read("subvt.common.toml")["spec"]}
    rows |= {row["name"] for row in read("subvt.fit.toml")["spec"]}
    for fault in read(config)["fault"]:
        assert fault["fails"].startswith("spec:")
        assert fault["fails"][5:] in rows, fault["name"]


def test_table_faults_build_the_flavour_they_check():
    for fault in read("subvt_ci.toml")["fault"]:
        row = fault["fails"][5:]
        flavours = [name for name in tables.FLAVOURS if row.endswith(f"_{name}")]
        if not flavours:
            continue
        flavour = max(flavours, key=len)
        assert fault["build"].split()[-1] == flavour, fault["name"]
        assert any(need.endswith("vsb*.raw") for need in fault["needs"]), fault["name"]
