# ---------------------------------------------------------------------------
# test_config.py  run configurations read strictly
# ---------------------------------------------------------------------------

from dataclasses import replace

import pytest

from rockbottom import config
from rockbottom.cells import netlists
from rockbottom.devices import tables
from rockbottom.liberty import characterise

GOOD = """\
fit = { lengths_um = [0.15, 0.18, 0.25] }

[liberty]
signoff        = "subvt_ci"
cells          = ["inv_1", "buf_1", "nand2_1"]
lengths_um     = [0.15, 0.18]
supplies_v     = [0.40]
temperature_c  = 25

[liberty.reference]
signoff        = "hd_reference"
corner         = "tt_025C_1v80"
vdd_v          = 1.80
length_um      = 0.15
"""


def _load(tmp_path, text):
    path = tmp_path / "run.toml"
    path.write_text(text)
    return config.load(path)


def _refused(tmp_path, text, *words):
    with pytest.raises(config.ConfigError) as raised:
        _load(tmp_path, text)
    message = str(raised.value)
    assert str(tmp_path / "run.toml") in message
    for word in words:
        assert word in message
    return message


# ---------------------------------------------------------------------------
# Accepted
# ---------------------------------------------------------------------------

def test_shipped_configurations_read(tmp_path):
    for name in ("ci", "default"):
        run = config.load(config.ROOT / "configs" / f"{name}.toml")
        assert run.supplies == (0.4,) and run.reference.corner == "tt_025C_1v80"


def test_good_configuration(tmp_path):
    run = _load(tmp_path, GOOD)
    assert run.signoff == "subvt_ci" and run.cells == ("inv_1", "buf_1", "nand2_1")
    assert run.lengths == (0.15, 0.18) and run.temperature == 25.0


def test_supplies_a_millivolt_apart_keep_their_names(tmp_path):
    run = _load(tmp_path, GOOD.replace("supplies_v     = [0.40]", "supplies_v     = [0.40, 0.404]"))
    names = [spec.name for spec in characterise.library_specs(run)]
    assert "rb_hd_ln150__tt_025C_0v40" in names and "rb_hd_ln150__tt_025C_0v404" in names
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("line", ["supplies_v     = [1.95]", "temperature_c  = -40", "temperature_c  = 125",
                                  "lengths_um     = [0.45]", "length_um      = 0.45"])
def test_limits_themselves_are_accepted(tmp_path, line):
    key = line.split()[0]
    base = GOOD.split("[liberty.reference]")[0] if key == "temperature_c" else GOOD
    _load(tmp_path, "\n".join(line if row.startswith(key + " ") else row for row in base.splitlines()))


# ---------------------------------------------------------------------------
# Unknown keys and tables
# ---------------------------------------------------------------------------

def test_unknown_top_key(tmp_path):
    _refused(tmp_path, "foo = 1\n" + GOOD, "foo")


def test_misspelt_key(tmp_path):
    _refused(tmp_path, GOOD.replace("supplies_v ", "suplies_v "), "suplies_v")


def test_misspelt_sub_table(tmp_path):
    _refused(tmp_path, GOOD.replace("[liberty.reference]", "[liberty.referense]"), "sub-table", "liberty.referense")


def test_unknown_key_in_reference(tmp_path):
    _refused(tmp_path, GOOD + "lenght_um = 0.15\n", "liberty.reference.lenght_um")


def test_signoff_configuration_must_exist(tmp_path):
    _refused(tmp_path, GOOD.replace('"subvt_ci"', '"nokit"'), "signoff/nokit.toml")


# ---------------------------------------------------------------------------
# Lists and ranges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["cells", "lengths_um", "supplies_v"])
def test_empty_list(tmp_path, key):
    text = "\n".join(f"{key} = []" if row.startswith(key + " ") else row for row in GOOD.splitlines())
    _refused(tmp_path, text, key, "empty")


@pytest.mark.parametrize("supplies", ["[0]", "[-0.4]", "[1.951]", "[0.4004]", '["0.4"]', "[true]"])
def test_bad_supply(tmp_path, supplies):
    _refused(tmp_path, GOOD.replace("supplies_v     = [0.40]", f"supplies_v     = {supplies}"), "supplies_v")


@pytest.mark.parametrize("lengths", ["[0]", "[-0.18]", "[0.149]", "[0.451]", "[1.0]", "[1.001]", "[0.1804]"])
def test_bad_length(tmp_path, lengths):
    _refused(tmp_path, GOOD.replace("lengths_um     = [0.15, 0.18]", f"lengths_um     = {lengths}"), "lengths_um")


@pytest.mark.parametrize("temperature", ["-41", "126", "25.5", '"25"'])
def test_bad_temperature(tmp_path, temperature):
    _refused(tmp_path, GOOD.replace("temperature_c  = 25", f"temperature_c  = {temperature}"), "temperature_c")


@pytest.mark.parametrize("field, value", [("vdd_v", "0"), ("vdd_v", "2.0"), ("length_um", "-0.15"),
                                          ("corner", '"tt_025C_1v8"')])
def test_bad_reference(tmp_path, field, value):
    lines = [f"{field} = {value}" if row.startswith(field + " ") else row for row in GOOD.splitlines()]
    _refused(tmp_path, "\n".join(lines), "liberty.reference")


def test_unknown_cell(tmp_path):
    _refused(tmp_path, GOOD.replace('"nand2_1"', '"nokit_1"'), "nokit_1")


@pytest.mark.parametrize("cells, lacking", [('["buf_1", "nand2_1"]', "inv_1"), ('["inv_1", "nand2_1"]', "buf_1"),
                                            ('["nand2_1"]', "inv_1, buf_1")])
def test_library_needs_an_inverter_and_a_buffer(tmp_path, cells, lacking):
    text = GOOD.replace('["inv_1", "buf_1", "nand2_1"]', cells)
    _refused(tmp_path, text, f"{lacking} missing", "cannot be mapped")


# ---------------------------------------------------------------------------
# Names shared by two values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, values", [("supplies_v", "[0.40, 0.4]"), ("lengths_um", "[0.18, 0.180]"),
                                         ("cells", '["inv_1", "inv_1"]')])
def test_same_name_twice(tmp_path, key, values):
    text = "\n".join(f"{key} = {values}" if row.startswith(key + " ") else row for row in GOOD.splitlines())
    _refused(tmp_path, text, key, "same name")


def test_reference_signoff_differs(tmp_path):
    _refused(tmp_path, GOOD.replace('"hd_reference"', '"subvt_ci"'), "another configuration")


# ---------------------------------------------------------------------------
# Garbled and missing files
# ---------------------------------------------------------------------------

def test_garbled_toml(tmp_path):
    _refused(tmp_path, GOOD.replace("[liberty]", "[liberty"))


def test_missing_file(tmp_path):
    with pytest.raises(config.ConfigError, match="missing"):
        config.load(tmp_path / "none.toml")


@pytest.mark.parametrize("name", ["tt_25C_0v40", "tt_025C_0v400", "tt_025C_0v4", "nokit"])
def test_garbled_corner_name(name):
    with pytest.raises(config.ConfigError):
        config.parse_corner(name)


# ---------------------------------------------------------------------------
# Kit length range
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length, inside", [(0.15, True), (0.45, True), (0.1499, False)])
def test_kit_bins_of_the_nmos(length, inside):
    assert config.length_covered("sky130_fd_pr__nfet_01v8", 0.65, length) is inside


def test_kit_bins_refuse_a_width_without_a_model():
    assert config.length_covered("sky130_fd_pr__nfet_01v8", 0.36, 0.15) is False


def test_device_that_the_kit_lacks():
    with pytest.raises(Exception, match="nokit"):
        config.length_bins("sky130_fd_pr__nokit")


# ---------------------------------------------------------------------------
# Lengths inside the device tables
# ---------------------------------------------------------------------------

def test_length_past_the_tables(tmp_path):
    message = _refused(tmp_path, GOOD.replace("lengths_um     = [0.15, 0.18]", "lengths_um     = [0.15, 0.451]"),
                       "[liberty] lengths_um", "0.451 um", "device tables' L range",
                       "sky130_fd_pr__nfet_01v8 (0.15 to 0.45 um)")
    assert "reference" not in message


def test_reference_length_past_the_tables(tmp_path):
    _refused(tmp_path, GOOD.replace("length_um      = 0.15", "length_um      = 0.451"),
             "[liberty.reference] length_um", "0.451 um", "(0.15 to 0.45 um)")


@pytest.mark.parametrize("lengths", [(0.15, 0.3), (0.3, 0.15)])
def test_table_range_from_the_grid(monkeypatch, lengths):
    monkeypatch.setattr(tables, "GRID", replace(tables.GRID, lengths=lengths))
    config.check_length("inv_1", 0.15, "run.toml: [liberty] lengths_um")
    config.check_length("inv_1", 0.3, "run.toml: [liberty] lengths_um")
    with pytest.raises(config.ConfigError, match=r"^run.toml: \[liberty\] lengths_um: length 0.301 um of inv_1 .*"
                                                 r"\(0.15 to 0.3 um\)$"):
        config.check_length("inv_1", 0.301, "run.toml: [liberty] lengths_um")


@pytest.mark.parametrize("order", (1, -1))
def test_shortest_table_of_the_cell_rules(monkeypatch, order):
    drawn = [("sky130_fd_pr__nfet_01v8", 0.65), ("sky130_fd_pr__pfet_01v8_hvt", 1.0)][::order]
    monkeypatch.setattr(netlists, "length_devices", lambda name: drawn)
    shorter = replace(tables.FLAVOURS["pfet_01v8_hvt"], lengths=(0.15, 0.2, 0.3))
    monkeypatch.setitem(tables.FLAVOURS, "pfet_01v8_hvt", shorter)
    config.check_length("inv_1", 0.3, "run.toml: [liberty] lengths_um")
    with pytest.raises(config.ConfigError, match=r"0.31 um of inv_1 .* for sky130_fd_pr__pfet_01v8_hvt "
                                                 r"\(0.15 to 0.3 um\)"):
        config.check_length("inv_1", 0.31, "run.toml: [liberty] lengths_um")


def test_device_without_a_table(monkeypatch):
    monkeypatch.setattr(netlists, "length_devices", lambda name: [("sky130_fd_pr__nfet_g5v0d10v5", 0.65)])
    with pytest.raises(config.ConfigError, match="inv_1 draws sky130_fd_pr__nfet_g5v0d10v5 at lnmos, which no "
                                                 "device table holds"):
        config.check_length("inv_1", 0.5, "run.toml: [liberty] lengths_um")


# ---------------------------------------------------------------------------
# Refused before anything under build/ changes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("command", ["liberty", "ci"])
def test_bad_configuration_leaves_build_alone(tmp_path, monkeypatch, capsys, command):
    from rockbottom import cli

    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "kept.lib").write_text("library (kept) { }\n")
    bad = tmp_path / "bad.toml"
    bad.write_text(GOOD.replace("supplies_v     = [0.40]", "supplies_v     = [0.40, -0.4]"))
    monkeypatch.setenv("ROCKBOTTOM_BUILD", str(build))
    monkeypatch.setattr(cli, "CI_CONFIG", bad)

    argv = ["liberty", "--config", str(bad)] if command == "liberty" else ["ci"]
    assert cli.main(argv + ["--jobs", "1"]) == 1
    assert "-0.4 V is outside" in capsys.readouterr().err
    assert (build / "lib" / "kept.lib").read_text() == "library (kept) { }\n"
    assert sorted(path.name for path in build.iterdir()) == [".holders", ".lock", "lib"]
