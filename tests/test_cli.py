# ---------------------------------------------------------------------------
# test_cli.py  cells whose tables miss the index rule
# ---------------------------------------------------------------------------

import pytest

from rockbottom import cli, liberty, refine
from rockbottom.deliver import Omissions
from rockbottom.measure import FALL, RISE

CORNER = "tt_025C_0v40"


def _data(missed: dict):
    """A library of inv_1 and nand2_1 whose listed cells missed on one table each."""
    variants = [liberty.Variant("inv_1", 0.15, "rb_hd__inv_1_ln150"),
                liberty.Variant("nand2_1", 0.15, "rb_hd__nand2_1_ln150")]
    cells = []
    for variant in variants:
        groups = []
        for direction in (RISE, FALL):
            group = liberty.TableGroup(variant, "A", direction, [], [1.0, 2.0], [1.0, 2.0])
            if direction == FALL and variant.subckt in missed:
                group.missed = refine.Miss("transition", (0, 0), (1.4e-4, 5e-14), 1e-5, 1e-5 * (1 + missed[variant.subckt]))
            groups.append(group)
        cells.append(liberty.CellData(variant, [], {}, groups))
    spec = liberty.LibrarySpec("rb_hd_ln150__tt_025C_0v40", liberty.Corner(0.4), variants, signoff="subvt_ci")
    return liberty.LibraryData(spec, None, [], [], cells)


def test_no_miss_and_no_row():
    assert cli.index_misses(_data({}), Omissions()) == []


def test_unlisted_miss_stops_the_stage_and_names_its_row():
    with pytest.raises(liberty.LibertyError) as raised:
        cli.index_misses(_data({"rb_hd__inv_1_ln150": 0.0262}), Omissions())
    assert f"subvt_ci:liberty:rb_hd__inv_1_ln150/{CORNER}/present" in str(raised.value)
    assert "+2.62%" in str(raised.value)
    assert "nand2_1" not in str(raised.value)


@pytest.mark.parametrize("omissions", [Omissions(cells={("rb_hd__inv_1_ln150", CORNER)}),
                                       Omissions(corners={CORNER})])
def test_listed_miss_passes(omissions):
    assert cli.index_misses(_data({"rb_hd__inv_1_ln150": 0.0262}), omissions) == []


def test_row_at_another_corner_does_not_cover():
    with pytest.raises(liberty.LibertyError):
        cli.index_misses(_data({"rb_hd__inv_1_ln150": 0.0262}), Omissions(cells={("rb_hd__inv_1_ln150", "tt_025C_0v30")}))


def test_listed_cell_that_met_is_noted():
    omissions = Omissions(cells={("rb_hd__inv_1_ln150", CORNER), ("rb_hd__nand2_1_ln150", CORNER),
                                 ("rb_hd__nor2_1_ln150", CORNER)})
    assert cli.index_misses(_data({"rb_hd__inv_1_ln150": 0.03}), omissions) == ["rb_hd__nand2_1_ln150"]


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
