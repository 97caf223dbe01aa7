# ---------------------------------------------------------------------------
# test_checks.py  limits, worst points and inputs of own checks
# ---------------------------------------------------------------------------

import pytest

from rockbottom.cells import netlists
from rockbottom.liberty import checks


# ---------------------------------------------------------------------------
# Limits from the spec rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("row", ["pincap_worst", "leakage_worst", "liberty_offgrid_slew_worst"])
def test_limits_come_from_the_spec_rows(row):
    assert checks.spec_limit(row) == 5


def test_device_rows_found_through_the_include_of_their_file():
    devices = checks.ROOT / "signoff" / "subvt.devices.toml"
    assert checks.spec_limit("offgrid_junction_nfet_01v8", devices) == 5
    assert checks.spec_limit("pincap_worst", devices) == 5
    with pytest.raises(checks.CheckError):
        checks.spec_limit("offgrid_junction_nfet_01v8")


def test_row_found_through_includes(tmp_path):
    inner = tmp_path / "inner.toml"
    inner.write_text('[[spec]]\nname = "pincap_worst"\nfigure = "pincap.worst_pct"\nmax = 3\n')
    middle = tmp_path / "middle.toml"
    middle.write_text(f'include = ["{inner}"]\n')
    outer = tmp_path / "outer.toml"
    outer.write_text(f'include = "{middle}"\n[[spec]]\nname = "leakage_worst"\nfigure = "leakage.worst_pct"\nmax = 4\n')
    assert checks.spec_limit("pincap_worst", outer) == 3
    assert checks.spec_limit("leakage_worst", outer) == 4


def test_include_loop_fails(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text(f'include = "{second}"\n')
    second.write_text(f'include = "{first}"\n')
    with pytest.raises(checks.CheckError, match="includes itself"):
        checks.spec_limit("pincap_worst", first)


def test_missing_include_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(f'include = "{tmp_path / "gone.toml"}"\n')
    with pytest.raises(checks.CheckError, match="gone.toml is missing"):
        checks.spec_limit("pincap_worst", path)


def test_garbled_spec_file_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[[spec]\nname = "pincap_worst"\n')
    with pytest.raises(checks.CheckError):
        checks.spec_limit("pincap_worst", path)


def test_unknown_spec_row():
    with pytest.raises(checks.CheckError):
        checks.spec_limit("nokit_worst")


def test_missing_spec_file(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.spec_limit("pincap_worst", tmp_path / "none.toml")


def test_spec_row_without_max(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[[spec]]\nname = "pincap_worst"\nfigure = "pincap.worst_pct"\nmin = 0\n')
    with pytest.raises(checks.CheckError):
        checks.spec_limit("pincap_worst", path)


# ---------------------------------------------------------------------------
# Worst point and limit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("row", ["pincap_worst", "leakage_worst"])
def test_just_past_the_limit(row):
    limit = checks.spec_limit(row)
    inside = checks.Point("inside", 1.0 + limit / 100 * 0.999, 1.0)
    outside = checks.Point("outside", 1.0 - limit / 100 * 1.001, 1.0)
    assert [point.where for point in checks.over([inside, outside], limit)] == ["outside"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    points = [checks.Point("small", 1.01e-15, 1e-15), checks.Point("large", 0.9e-15, 1e-15)]
    assert checks.worst([points[index] for index in order]).where == "large"


def test_no_points():
    with pytest.raises(checks.CheckError):
        checks.worst([])


@pytest.mark.parametrize("direct, value", [(0.0, 1e-15), (float("nan"), 1e-15), (1e-15, float("inf"))])
def test_unusable_values(direct, value):
    with pytest.raises(checks.CheckError):
        checks.Point("bad", value, direct).error_pct


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def test_when_strings_back_to_states():
    nand = netlists.cell("nand2_1")
    assert checks.parse_when("!A&B", nand) == {"A": 0, "B": 1}


@pytest.mark.parametrize("when", ["!A", "A&A", "A&C", "A&!B&B", ""])
def test_garbled_when(when):
    with pytest.raises(checks.CheckError):
        checks.parse_when(when, netlists.cell("nand2_1"))


def test_no_library_for_the_corner(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.libraries("tt_025C_0v40", tmp_path)


@pytest.mark.parametrize("corner", ["tt_25C_0v40", "ss_025C_0v40", "nokit"])
def test_garbled_corner(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(checks.CheckError):
        checks.setting_from_environment(corner)


def test_missing_signoff_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(checks.CheckError):
        checks.setting_from_environment("tt_025C_0v40")


@pytest.mark.parametrize("name, cell", [("rb_hd__nand2_1_ln180", "nand2_1"), ("sky130_fd_sc_hd__inv_1", "inv_1")])
def test_cell_of(name, cell):
    assert checks.cell_of(name) == cell


def test_cell_of_unknown_naming():
    with pytest.raises(checks.CheckError):
        checks.cell_of("nokit__inv_1")


def test_bench_fails_without_a_library(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)

    class Arguments:
        what = "leakage"
        corner = "tt_025C_0v40"
        jobs = 1

    assert checks.main(Arguments()) == 1
    assert "no delivered Liberty" in capsys.readouterr().err


def test_garbled_library_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "rb_hd_ln150__tt_025C_0v40.lib").write_text('library ("x") {\n  cell ("y") {\n')

    class Arguments:
        what = "pincap"
        corner = "tt_025C_0v40"
        jobs = 1

    assert checks.main(Arguments()) == 1


def test_bench_output_gives_one_line_per_figure(capsys):
    from rockbottom import checks as shared
    shared.print_bench(["* note"], ["a.csv", "b.md"], {"worst_pct": "1.5000", "points": 8})
    assert capsys.readouterr().out.splitlines() == ["* note", "* report in a.csv, b.md", "worst_pct = 1.5000",
                                                    "points = 8"]
