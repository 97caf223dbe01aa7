# ---------------------------------------------------------------------------
# test_cli.py  cells whose tables miss the index rule
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from rockbottom import cli, ngspice
from rockbottom.devices import noise, tables
from rockbottom.liberty import characterise, refine
from rockbottom.liberty.deliver import Omissions, index_misses
from rockbottom.measure import FALL, RISE

CORNER = "tt_025C_0v40"
TWO_LENGTHS = Path(__file__).parent / "cases" / "cli_two_lengths.toml"


def _data(missed: dict):
    """A library of inv_1, buf_1 and nand2_1 whose listed cells missed on one table each."""
    variants = [characterise.Variant("inv_1", 0.15, "rb_hd__inv_1_ln150"),
                characterise.Variant("buf_1", 0.15, "rb_hd__buf_1_ln150"),
                characterise.Variant("nand2_1", 0.15, "rb_hd__nand2_1_ln150")]
    cells = []
    for variant in variants:
        groups = []
        for direction in (RISE, FALL):
            group = characterise.TableGroup(variant, "A", direction, [], [1.0, 2.0], [1.0, 2.0])
            if direction == FALL and variant.subckt in missed:
                group.missed = refine.Miss("transition", (0, 0), (1.4e-4, 5e-14), 1e-5, 1e-5 * (1 + missed[variant.subckt]))
            groups.append(group)
        cells.append(characterise.CellData(variant, [], {}, groups))
    spec = characterise.LibrarySpec("rb_hd_ln150__tt_025C_0v40", characterise.Corner(0.4), variants, signoff="subvt_ci")
    return characterise.LibraryData(spec, None, [], [], cells)


def test_no_miss_and_no_row():
    assert index_misses(_data({}), Omissions()) == []


def test_unlisted_miss_stops_the_stage_and_names_its_row():
    with pytest.raises(characterise.LibertyError) as raised:
        index_misses(_data({"rb_hd__nand2_1_ln150": 0.0262}), Omissions())
    assert f"subvt_ci:liberty:rb_hd__nand2_1_ln150/{CORNER}/present" in str(raised.value)
    assert "+2.62%" in str(raised.value)
    assert "inv_1" not in str(raised.value)


@pytest.mark.parametrize("omissions", [Omissions(cells={("rb_hd__nand2_1_ln150", CORNER)}),
                                       Omissions(corners={CORNER})])
def test_listed_miss_passes(omissions):
    assert index_misses(_data({"rb_hd__nand2_1_ln150": 0.0262}), omissions) == []


def test_row_at_another_corner_does_not_cover():
    with pytest.raises(characterise.LibertyError):
        index_misses(_data({"rb_hd__nand2_1_ln150": 0.0262}),
                     Omissions(cells={("rb_hd__nand2_1_ln150", "tt_025C_0v30")}))


def test_listed_cell_that_met_is_noted():
    omissions = Omissions(cells={("rb_hd__nand2_1_ln150", CORNER), ("rb_hd__buf_1_ln150", CORNER),
                                 ("rb_hd__nor2_1_ln150", CORNER)})
    assert index_misses(_data({"rb_hd__nand2_1_ln150": 0.03}), omissions) == ["rb_hd__buf_1_ln150"]


@pytest.mark.parametrize("cell", ["inv_1", "buf_1"])
def test_inverter_or_buffer_miss_needs_the_corner_row(cell):
    subckt = f"rb_hd__{cell}_ln150"
    with pytest.raises(characterise.LibertyError) as raised:
        index_misses(_data({subckt: 0.0276}), Omissions(cells={(subckt, CORNER)}))
    text = str(raised.value)
    assert f"subvt_ci:liberty:{CORNER}/present" in text
    assert f"subvt_ci:liberty:{subckt}/{CORNER}/present" not in text
    assert subckt in text and "+2.76%" in text


@pytest.mark.parametrize("cell", ["inv_1", "buf_1"])
def test_corner_row_withholds_a_missed_inverter_or_buffer(cell):
    assert index_misses(_data({f"rb_hd__{cell}_ln150": 0.0276}), Omissions(corners={CORNER})) == []


def test_corner_row_whose_cells_met_is_noted():
    assert index_misses(_data({}), Omissions(corners={CORNER})) == [CORNER]


# ---------------------------------------------------------------------------
# Library files written whole
# ---------------------------------------------------------------------------

def test_write_replaces_whole(tmp_path):
    path = tmp_path / "rb.lib"
    path.write_text("old\n")
    cli._write(path, "new\n")
    assert path.read_text() == "new\n"
    assert [item.name for item in tmp_path.iterdir()] == ["rb.lib"]


def test_failed_write_keeps_the_old_library(tmp_path, monkeypatch):
    path = tmp_path / "rb.lib"
    path.write_text("old\n")
    real = type(path).write_text

    def half(self, text, *args, **kwargs):
        real(self, text[: len(text) // 2], *args, **kwargs)
        raise OSError("disk full")

    monkeypatch.setattr(type(path), "write_text", half)
    with pytest.raises(OSError, match="disk full"):
        cli._write(path, "new library text\n")
    monkeypatch.undo()
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["rb.lib"]


# ---------------------------------------------------------------------------
# Pending rows act on their own configuration
# ---------------------------------------------------------------------------

def _stage_without_simulation(monkeypatch, tmp_path, pending_rows):
    """Runs stage_liberty on the CI configuration with characterisation replaced by named cells."""
    from rockbottom import cli as stage
    from rockbottom import plots

    def unsimulated(spec, header, workers):
        return characterise.LibraryData(spec, None, [1e-6, 2e-6], [1e-15, 2e-15],
                                        [characterise.CellData(variant, [], {}, []) for variant in spec.variants])

    def text(data, header):
        cells = "".join(f'  cell ("{variant.subckt}") {{\n    area : 1;\n  }}\n' for variant in data.spec.variants)
        return f'library ("{data.spec.name}") {{\n{cells}}}\n'

    pending = tmp_path / "pending"
    pending.write_text("# rows\n" + pending_rows)
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(stage, "PENDING", pending)
    monkeypatch.setattr(characterise, "characterise", unsimulated)
    monkeypatch.setattr(characterise, "liberty_text", text)
    monkeypatch.setattr(characterise, "record", lambda data: {})
    monkeypatch.setattr(plots, "library_tables", lambda data, path: path)
    monkeypatch.setattr(stage, "check_abc_reads", lambda path: None)
    monkeypatch.setattr(stage, "check_covers", lambda path: {"largest_transition_s": 1.5e-6, "ratio": 0.75,
                                                             "largest_transition_at": "inv_1", "smallest_index_top_s": 2e-6})
    return tmp_path / "build" / "lib"


@pytest.mark.parametrize("config, left_out", [("subvt_ci", True), ("subvt", False), ("subvt*", True),
                                              ("hd_reference", False)])
def test_row_leaves_the_cell_out_of_its_configuration_only(monkeypatch, tmp_path, config, left_out):
    lib = _stage_without_simulation(
        monkeypatch, tmp_path, f"{config}:liberty:rb_hd__nand2_1_ln150/{CORNER}/present  nand2_1 misses\n")
    assert cli.main(["liberty", "--config", str(TWO_LENGTHS), "--jobs", "1"]) == 0
    text = (lib / "rb_hd_ln150__tt_025C_0v40.lib").read_text()
    assert ("rb_hd__nand2_1_ln150" not in text) is left_out
    assert "rb_hd__inv_1_ln150" in text and "rb_hd__buf_1_ln150" in text
    assert "rb_hd__nand2_1_ln180" in (lib / "rb_hd_ln180__tt_025C_0v40.lib").read_text()


def test_reference_row_acts_on_the_reference_library(monkeypatch, tmp_path):
    lib = _stage_without_simulation(
        monkeypatch, tmp_path, "hd_reference:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present  nand2_1 misses\n")
    assert cli.main(["liberty", "--config", str(TWO_LENGTHS), "--jobs", "1"]) == 0
    assert "sky130_fd_sc_hd__nand2_1\"" not in (lib / "rb_hd_ref__tt_025C_1v80.lib").read_text()
    assert "rb_hd__nand2_1_ln150" in (lib / "rb_hd_ln150__tt_025C_0v40.lib").read_text()


def test_library_that_abc_refuses_keeps_the_old_one(monkeypatch, tmp_path):
    lib = _stage_without_simulation(monkeypatch, tmp_path, "")
    lib.mkdir(parents=True)
    (lib / "rb_hd_ln150__tt_025C_0v40.lib").write_text("old library\n")

    def refuse(path):
        assert path.read_text().startswith('library ("rb_hd_ln150__tt_025C_0v40")')
        raise cli.DeliverError(f"yosys-abc cannot read {path}")

    monkeypatch.setattr(cli, "check_abc_reads", refuse)
    assert cli.main(["liberty", "--config", str(TWO_LENGTHS), "--jobs", "1"]) == 1
    assert (lib / "rb_hd_ln150__tt_025C_0v40.lib").read_text() == "old library\n"
    assert sorted(path.name for path in lib.iterdir()) == ["candidate", "rb_hd_ln150__tt_025C_0v40.lib"]


def test_library_that_does_not_cover_its_transitions_keeps_the_old_one(monkeypatch, tmp_path, capsys):
    lib = _stage_without_simulation(monkeypatch, tmp_path, "")
    lib.mkdir(parents=True)
    (lib / "rb_hd_ln150__tt_025C_0v40.lib").write_text("old library\n")

    def refuse(path):
        raise cli.DeliverError(f"{path}: rise_transition 2.1e-06 s exceeds the transition index top 2e-06 s")

    monkeypatch.setattr(cli, "check_covers", refuse)
    assert cli.main(["liberty", "--config", str(TWO_LENGTHS), "--jobs", "1"]) == 1
    assert "exceeds the transition index top" in capsys.readouterr().err
    assert (lib / "rb_hd_ln150__tt_025C_0v40.lib").read_text() == "old library\n"


# ---------------------------------------------------------------------------
# Device tables stage
# ---------------------------------------------------------------------------

SMALL_GRID = tables.Grid((-0.2, 0.4, 0.2), ((0.0, 0.4, 0.2), (0.005, 0.015, 0.005)), (0.0, 0.1),
                         lengths=(0.15, 0.18))
SMALL_NOISE = noise.NoiseGrid((-0.3, -0.2, 0.2, 1.8, 1.9), (0.2, 0.4), lengths=(0.15, 0.18))


def test_tables_stage_writes_description_and_curves(monkeypatch, tmp_path):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(tables, "GRID", SMALL_GRID)
    monkeypatch.setattr(noise, "grid_of", lambda flavour: SMALL_NOISE)
    # The small device table ends at VGS 0.4 V, below the threshold current of the full tables
    monkeypatch.setattr(noise, "THRESHOLD_A", 1e-12)
    assert cli.main(["tables", "--jobs", "2", "nfet_01v8"]) == 0

    folder = tmp_path / "build" / "tables"
    description = json.loads((folder / "nfet_01v8.json").read_text())
    assert description["lengths_um"] == [0.15, 0.18]
    assert description["widths_um"] == [0.42, 0.65, 1.0]
    job = tables.sweep_job(tables.FLAVOURS["nfet_01v8"], SMALL_GRID)
    assert description["sweep_key"] == ngspice.cache_key(job.deck)
    rows = (folder / "nfet_01v8_junction.csv").read_text().splitlines()
    assert rows[0].startswith("reverse_v,") and len(rows) == 1 + SMALL_GRID.vds.size
    assert (tmp_path / "build" / "reports" / "tables" / "nfet_01v8.png").stat().st_size > 0
    described = json.loads((folder / "nfet_01v8_noise.json").read_text())
    assert described["vgs_v"] == list(SMALL_NOISE.vgs) and described["vds_v"] == [0.2, 0.4]
    assert described["points"] == 3 * 2 * 2 * 5
    assert (tmp_path / "build" / "reports" / "tables" / "nfet_01v8_noise.png").stat().st_size > 0

    # The look-up derives the same table again from the cache
    monkeypatch.setattr(tables, "_derived", {})
    derived = tables.derive(tables.FLAVOURS["nfet_01v8"], ngspice.run(job).files, SMALL_GRID)
    for quantity in tables.QUANTITIES:
        assert tables.lookup("nfet_01v8", quantity, L=0.165, W=0.65, VGS=0.1, VDS=0.3, VSB=0.05) == \
            derived.lookup(quantity, 0.165, 0.65, 0.1, 0.3, 0.05)


def test_tables_stage_refuses_an_unknown_flavour(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    assert cli.main(["tables", "nokit"]) == 1
    assert "no device flavour 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "build" / "tables").exists()
    assert not (tmp_path / "build" / "cache").exists()


# ---------------------------------------------------------------------------
# Seed of the off-grid check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("what", ["pincap", "leakage", "devices", "mapping"])
def test_seed_is_refused_by_other_checks(what, monkeypatch, tmp_path):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", what, "--seed", "2", "--corner", CORNER])
    assert "--seed applies to the offgrid check only" in str(raised.value)


@pytest.mark.parametrize("given, seed", [([], 1), (["--seed", "3"], 3)])
def test_offgrid_check_gets_its_seed(monkeypatch, tmp_path, given, seed):
    from rockbottom.liberty import offgrid
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    seen = []
    monkeypatch.setattr(offgrid, "main", lambda args: seen.append(args.seed) or 0)
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", "offgrid", "--corner", CORNER, *given])
    assert raised.value.code == 0 and seen == [seed]


@pytest.mark.parametrize("what", ["pincap", "leakage", "offgrid", "mapping"])
def test_flavour_refused_by_other_checks(what, monkeypatch, tmp_path):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", what, "nfet_01v8", "--corner", CORNER])
    assert "device flavours are named only to the devices and noise checks" in str(raised.value)


@pytest.mark.parametrize("given, message", [(["nokit"], "no device flavour 'nokit'"),
                                            (["nfet_01v8", "nfet_01v8"], "a flavour is named twice"),
                                            (["nfet_01v8", "--summary", "a.md"], "refused with a subset")])
@pytest.mark.parametrize("what", ["devices", "noise"])
def test_flavour_arguments_refused(what, given, message, monkeypatch, tmp_path):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", what, *given])
    assert message in str(raised.value)


@pytest.mark.parametrize("what, module", [("devices", "tablecheck"), ("noise", "noisecheck")])
def test_flavours_reach_the_check(what, module, monkeypatch, tmp_path):
    import importlib
    checked = importlib.import_module(f"rockbottom.devices.{module}")
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    seen = []
    monkeypatch.setattr(checked, "main", lambda args: seen.append(args.flavour) or 0)
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", what, "pfet_01v8_hvt", "--jobs", "2"])
    assert raised.value.code == 0 and seen == [["pfet_01v8_hvt"]]


@pytest.mark.parametrize("given", [["pfet_01v8_hvt", "--jobs", "2"], ["--jobs", "2", "pfet_01v8_hvt"],
                                   ["nfet_01v8", "--jobs", "2", "pfet_01v8_hvt"]])
def test_flavours_before_and_after_the_options(given):
    args = cli.parse(["check", "devices", *given])
    assert args.jobs == 2 and set(args.flavour) <= {"nfet_01v8", "pfet_01v8_hvt"} and "pfet_01v8_hvt" in args.flavour


@pytest.mark.parametrize("argv", [["tables", "--jobs", "2", "nfet_01v8", "--nokit"], ["check", "devices", "--nokit"],
                                  ["check", "devices", "nfet_01v8", "--jobs", "2", "--nokit", "x"]])
def test_unknown_words_are_refused(argv, capsys):
    with pytest.raises(SystemExit) as raised:
        cli.parse(argv)
    assert raised.value.code == 2 and "unrecognized arguments" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Fit stage and check
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("what", ["pincap", "devices", "offgrid"])
def test_config_is_refused_by_other_checks(what, monkeypatch, tmp_path):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", what, "--config", "configs/ci.toml", "--corner", CORNER])
    assert "--config applies to the fit check only" in str(raised.value)


@pytest.mark.parametrize("given, config", [([], cli.DEFAULT_CONFIG), (["--config", "configs/ci.toml"],
                                                                         Path("configs/ci.toml"))])
def test_fit_check_gets_its_configuration(given, config, monkeypatch, tmp_path):
    from rockbottom.fit import check
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path))
    seen = []
    monkeypatch.setattr(check, "main", lambda args: seen.append(args.config) or 0)
    with pytest.raises(SystemExit) as raised:
        cli.main(["check", "fit", *given])
    assert raised.value.code == 0 and seen == [config]


def test_fit_stage_refuses_a_bad_configuration_before_any_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(tmp_path / "build"))
    path = tmp_path / "run.toml"
    path.write_text((cli.CI_CONFIG.read_text()).replace("lengths_um     = [0.15, 0.18, 0.25]",
                                                         "lengths_um     = [0.15, 0.185]"))
    assert cli.main(["fit", "--config", str(path)]) == 1
    assert "0.185 um is not a length of the nfet_01v8_lvt table" in capsys.readouterr().err
    assert not (tmp_path / "build" / "fits").exists()
    assert not (tmp_path / "build" / "cache").exists()
