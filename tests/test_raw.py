# ---------------------------------------------------------------------------
# test_raw.py  raw-file reader checks against ngspice
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rockbottom.raw import RawError, read, stack

CASES = Path(__file__).parent / "cases"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ENCODINGS = ("binary", "ascii")

# "print" with numdgt=12 shows 12 or 13 significant digits.
PRINT_RTOL = 1e-10

# ASCII raw files carry 16 significant digits.
ASCII_RTOL = 1e-15

PRINTED = re.compile(r"^(?P<name>[^\s\[]+)(?:\[(?P<index>\w+)\])? = "
                     r"(?P<value>\S+)\s*$")
LOCATION = re.compile(r"(line \d+ \(byte \d+\)|byte \d+):")


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so the raw reader cannot be "
                    "checked against it")
    return path


def run_deck(folder: Path, deck: str, *options: str,
             environment: dict | None = None) -> str:
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run([ngspice(), "-b", *options, deck], cwd=folder,
                            env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, f"{deck}:\n{result.stdout}\n{result.stderr}"
    return result.stdout


def parse_printed(stdout: str) -> dict:
    values = {}
    for line in stdout.splitlines():
        match = PRINTED.match(line.strip())
        if match is None:
            continue
        real, _, imaginary = match["value"].partition(",")
        value = complex(float(real), float(imaginary or 0.0))
        values[match["name"].lower(), match["index"]] = value
    return values


class Run:
    def __init__(self, folder: Path, printed: dict):
        self.folder = folder
        self.printed = printed

    def path(self, name: str) -> Path:
        return self.folder / name

    def index(self, label: str) -> int:
        if label.isdigit():
            return int(label)
        return int(self.printed[label, None].real)

    def reference(self, name: str, label: str) -> complex:
        return self.printed[name.lower(), label]


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    runs = {}

    def run(deck: str) -> Run:
        if deck not in runs:
            folder = tmp_path_factory.mktemp(Path(deck).stem)
            runs[deck] = Run(folder, parse_printed(run_deck(folder, deck)))
        return runs[deck]

    return run


# ---------------------------------------------------------------------------
# Comparison helpers
# ---------------------------------------------------------------------------

def assert_close(actual, expected, rtol=PRINT_RTOL):
    actual = complex(actual)
    expected = complex(expected)
    np.testing.assert_allclose(actual.real, expected.real, rtol=rtol, atol=0)
    np.testing.assert_allclose(actual.imag, expected.imag, rtol=rtol, atol=0)


def check_printed(plot, run: Run, names, prefix=""):
    for name in names:
        for label in ("0", "mid", "last"):
            index = run.index(label)
            expected = run.reference(prefix + name, label)
            assert_close(plot[name][index], expected)


def edit(path: Path, pattern: bytes, replacement, folder: Path) -> Path:
    """Copy an ngspice file with the first match of pattern replaced."""
    data = path.read_bytes()
    edited, count = re.subn(pattern, replacement, data, count=1)
    assert count == 1, f"{pattern!r} not found in {path}"
    target = folder / f"edited_{path.name}"
    target.write_bytes(edited)
    return target


def assert_rejected(target: Path, *fragments: str) -> str:
    with pytest.raises(RawError) as caught:
        read(target)
    message = str(caught.value)
    assert str(target) in message
    assert LOCATION.search(message), message
    for fragment in fragments:
        assert fragment in message
    return message


# ---------------------------------------------------------------------------
# Analyses against printed values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("encoding", ENCODINGS)
def test_dc_sweep(simulate, encoding):
    run = simulate("raw_dc.sp")
    [plot] = read(run.path(f"raw_dc_{encoding}.raw"))

    assert plot.title == "raw reader dc deck"
    assert plot.date
    assert plot.plotname == "DC transfer characteristic"
    assert plot.flags == {"real"}
    assert plot.commands and plot.commands[0].startswith("ngspice-45")
    assert plot.variables[0] == ("v(v-sweep)", "voltage")
    assert ("i(vdd)", "current") in plot.variables
    assert plot.npoints == run.index("last") + 1
    assert plot.scale.dtype == np.float64
    assert len(plot.scale) == plot.npoints
    np.testing.assert_array_equal(plot.scale, plot["v(g)"])
    check_printed(plot, run, ["v(g)", "v(d)", "v(a)", "i(vdd)"])


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_transient(simulate, encoding):
    run = simulate("raw_tran.sp")
    [plot] = read(run.path(f"raw_tran_{encoding}.raw"))

    assert plot.plotname == "Transient Analysis"
    assert plot.flags == {"real"}
    assert plot.variables[0] == ("time", "time")
    assert plot.npoints == run.index("last") + 1
    assert np.all(np.diff(plot.scale) > 0)
    check_printed(plot, run, ["time", "v(g)", "v(d)", "i(vdd)"])


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_ac_complex(simulate, encoding):
    run = simulate("raw_ac.sp")
    [plot] = read(run.path(f"raw_ac_{encoding}.raw"))

    assert plot.plotname == "AC Analysis"
    assert plot.flags == {"complex"}
    assert plot.variables[0] == ("frequency", "frequency")
    assert plot.npoints == run.index("last") + 1
    assert plot.scale.dtype == np.complex128
    assert np.all(plot.scale.imag == 0)
    assert all(vector.dtype == np.complex128 for vector in plot.data.values())
    check_printed(plot, run, ["frequency", "v(g)", "v(d)", "i(vin)"])


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_noise_spectrum(simulate, encoding):
    run = simulate("raw_noise.sp")
    spectrum, _ = read(run.path(f"raw_noise_{encoding}.raw"))

    assert spectrum.plotname == "Noise Spectral Density Curves"
    assert spectrum.flags == {"real"}
    assert spectrum.variables == [("frequency", "frequency"),
                                  ("inoise_spectrum", "voltage-density"),
                                  ("onoise_spectrum", "voltage-density")]
    assert spectrum.npoints == run.index("last") + 1
    check_printed(spectrum, run, ["frequency", "onoise_spectrum",
                                  "inoise_spectrum"])


@pytest.mark.parametrize("deck", ["raw_dc", "raw_tran", "raw_ac",
                                  "raw_noise"])
def test_ascii_matches_binary(simulate, deck):
    run = simulate(f"{deck}.sp")
    binary_plots = read(run.path(f"{deck}_binary.raw"))
    ascii_plots = read(run.path(f"{deck}_ascii.raw"))

    assert len(binary_plots) == len(ascii_plots)
    for binary, text in zip(binary_plots, ascii_plots):
        assert binary.plotname == text.plotname
        assert binary.variables == text.variables
        for name, vector in binary.data.items():
            assert text.data[name].dtype == vector.dtype
            np.testing.assert_allclose(text.data[name], vector,
                                       rtol=ASCII_RTOL, atol=0)


# ---------------------------------------------------------------------------
# Several plots in one file
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("encoding", ENCODINGS)
def test_noise_file_holds_two_plots(simulate, encoding):
    run = simulate("raw_noise.sp")
    plots = read(run.path(f"raw_noise_{encoding}.raw"))

    assert [plot.plotname for plot in plots] == [
        "Noise Spectral Density Curves", "Integrated Noise"]
    spectrum, integrated = plots
    assert spectrum.npoints == run.index("last") + 1
    assert integrated.npoints == 1
    for name in ("onoise_total", "inoise_total"):
        assert_close(integrated[name][0], run.reference(name, None))
    assert_close(spectrum["onoise_spectrum"][-1],
                 run.reference("onoise_spectrum", "last"))


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_op_and_transient_in_one_file(simulate, encoding):
    run = simulate("raw_tran.sp")
    operating, transient = read(run.path(f"raw_tran_multi_{encoding}.raw"))

    assert operating.plotname == "Operating Point"
    assert operating.npoints == 1
    for name in ("v(d)", "v(g)", "i(vdd)"):
        assert_close(operating[name][0], run.reference(f"op1.{name}", None))

    assert transient.plotname == "Transient Analysis"
    assert transient.npoints == run.index("last") + 1
    check_printed(transient, run, ["time", "v(d)", "i(vdd)"])


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_batch_rawfile(tmp_path, encoding):
    environment = dict(os.environ)
    if encoding == "ascii":
        environment["SPICE_ASCIIRAWFILE"] = "1"
    run_deck(tmp_path, "raw_batch.sp", "-r", "raw_batch.raw",
             environment=environment)
    plots = {plot.plotname: plot for plot in read(tmp_path / "raw_batch.raw")}

    assert sorted(plots) == ["AC Analysis", "DC transfer characteristic",
                             "Operating Point"]

    # divider r1 = 1k, r2 = 3k
    assert_close(plots["Operating Point"]["mid"][0], 0.75, rtol=1e-12)
    sweep = plots["DC transfer characteristic"]
    np.testing.assert_allclose(sweep.scale, [0, 0.5, 1, 1.5, 2], rtol=1e-12)
    np.testing.assert_allclose(sweep["v(mid)"], 0.75 * sweep.scale,
                               rtol=1e-12)

    # RC filter r3 = 1k, c1 = 1n
    ac = plots["AC Analysis"]
    assert ac.flags == {"complex"}
    frequency = ac.scale.real
    np.testing.assert_allclose(frequency, 1e3 * 10 ** (np.arange(21) / 5),
                               rtol=1e-12)
    response = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-9)
    np.testing.assert_allclose(ac["out"], response, rtol=1e-9)


# ---------------------------------------------------------------------------
# Vectors shorter than their plot
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, unpadded", [
    ("raw_dc_padded.raw", False),
    ("raw_dc_unpadded_ascii.raw", True),
    ("raw_dc_unpadded_binary.raw", True),
])
def test_short_vector(simulate, name, unpadded):
    run = simulate("raw_dc.sp")
    [plot] = read(run.path(name))
    [full] = read(run.path("raw_dc_binary.raw"))

    assert ("unpadded" in plot.flags) == unpadded
    np.testing.assert_array_equal(plot["short"], [0, 1, 2])
    np.testing.assert_allclose(plot["v(d)"], full["v(d)"], rtol=ASCII_RTOL)


# ---------------------------------------------------------------------------
# Vector lookup
# ---------------------------------------------------------------------------

def test_lookup_spellings(simulate):
    run = simulate("raw_dc.sp")
    [plot] = read(run.path("raw_dc_binary.raw"))

    drain = plot.data["v(d)"]
    for spelling in ("v(d)", "V(D)", "d", " D "):
        assert plot[spelling] is drain
    supply = plot.data["i(vdd)"]
    for spelling in ("i(vdd)", "I(VDD)", "vdd#branch"):
        assert plot[spelling] is supply
    assert plot["vdd"] is plot.data["v(vdd)"]
    assert "d" in plot and "nowhere" not in plot

    with pytest.raises(KeyError) as caught:
        plot["v(nowhere)"]
    message = str(caught.value)
    assert "DC transfer characteristic" in message
    assert "v(nowhere)" in message and "v(d)" in message


def test_zero_points(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    data = run.path("raw_dc_binary.raw").read_bytes()
    header = data[:data.index(b"Binary:\n") + len(b"Binary:\n")]
    target = tmp_path / "zero.raw"
    target.write_bytes(re.sub(rb"No\. Points: \d+", b"No. Points: 0", header))

    [plot] = read(target)
    assert plot.npoints == 0
    assert len(plot.scale) == 0
    assert plot["v(d)"].dtype == np.float64


# ---------------------------------------------------------------------------
# Rejected files
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    target = tmp_path / "absent.raw"
    with pytest.raises(RawError) as caught:
        read(target)
    assert str(target) in str(caught.value)


def test_truncated_binary(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    data = run.path("raw_dc_binary.raw").read_bytes()
    target = tmp_path / "truncated.raw"
    target.write_bytes(data[:-5])
    assert_rejected(target, "short")


@pytest.mark.parametrize("name", ["raw_dc_binary.raw", "raw_dc_ascii.raw",
                                  "raw_noise_binary.raw",
                                  "raw_noise_ascii.raw"])
@pytest.mark.parametrize("step", [1, -1])
def test_point_count_disagrees(simulate, tmp_path, name, step):
    run = simulate(f"{name.rsplit('_', 1)[0]}.sp")

    def shift(match):
        return b"No. Points: %d" % (int(match[1]) + step)

    target = edit(run.path(name), rb"No\. Points: (\d+)", shift, tmp_path)
    assert_rejected(target, "No. Points")


@pytest.mark.parametrize("name", ["raw_dc_binary.raw", "raw_ac_ascii.raw"])
def test_unknown_flag(simulate, tmp_path, name):
    run = simulate(f"{name.rsplit('_', 1)[0]}.sp")
    target = edit(run.path(name), rb"Flags: (\w+)", rb"Flags: \1 forward",
                  tmp_path)
    assert_rejected(target, "line 5", "forward")


def test_unknown_data_marker(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    target = edit(run.path("raw_dc_binary.raw"), rb"\nBinary:\n",
                  b"\nPacked:\n", tmp_path)
    assert_rejected(target, "Packed:")


@pytest.mark.parametrize("pattern, replacement", [
    (rb"No\. Points: (\d+)", rb"No. Points: \1x"),
    (rb"No\. Points: (\d+)", rb"No. Points: -\1"),
    (rb"No\. Variables: (\d+)", rb"No. Variables: 0x\1"),
    (rb"\t1\tv\(", rb"\tone\tv("),
])
def test_garbled_header_number(simulate, tmp_path, pattern, replacement):
    run = simulate("raw_dc.sp")
    target = edit(run.path("raw_dc_binary.raw"), pattern, replacement,
                  tmp_path)
    assert_rejected(target, "not a whole number")


def test_incomplete_header(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    data = run.path("raw_dc_binary.raw").read_bytes()
    target = tmp_path / "cut.raw"
    target.write_bytes(data[:data.index(b"Variables:\n")])
    assert_rejected(target, "ends inside the plot header")

    target = edit(run.path("raw_dc_binary.raw"), rb"Flags: real\n", b"",
                  tmp_path)
    assert_rejected(target, "incomplete header", "Flags")


def test_unknown_header_line(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    target = edit(run.path("raw_dc_binary.raw"), rb"\nPlotname:",
                  b"\nColour: red\nPlotname:", tmp_path)
    assert_rejected(target, "line 4", "Colour")


def test_garbled_ascii_value(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    target = edit(run.path("raw_dc_ascii.raw"), rb"\n 1\t(\S+)e",
                  rb"\n 1\t\1q", tmp_path)
    assert_rejected(target, "is not a real number")


def test_real_value_in_complex_plot(simulate, tmp_path):
    run = simulate("raw_ac.sp")
    target = edit(run.path("raw_ac_ascii.raw"), rb"\n\t(\S+),(\S+)\n",
                  rb"\n\t\1\n", tmp_path)
    assert_rejected(target, "complex 're,im' pair")


# ---------------------------------------------------------------------------
# Header sizes beyond the file
# ---------------------------------------------------------------------------

def header_line(path: Path, key: bytes) -> int:
    data = path.read_bytes()
    return data.count(b"\n", 0, data.index(key)) + 1


@pytest.mark.parametrize("name", ["raw_dc_binary.raw", "raw_dc_ascii.raw"])
def test_huge_point_count(simulate, tmp_path, name):
    run = simulate("raw_dc.sp")
    target = edit(run.path(name), rb"No\. Points: \d+",
                  b"No. Points: 99999999999", tmp_path)
    line = header_line(target, b"No. Points:")
    assert_rejected(target, f"line {line} ", "No. Points 99999999999",
                    "bytes")


@pytest.mark.parametrize("points, shown", [(99999999999, "99999999999"), (3, "3")])
def test_unpadded_point_count_beyond_its_vectors(tmp_path, points, shown):
    header = ("Title: short vectors\nDate: today\nPlotname: DC transfer characteristic\n"
              f"Flags: real unpadded\nNo. Variables: 2\nNo. Points: {points}\n"
              "Variables:\n\t0\tv-sweep\tvoltage dims=2\n\t1\tv(out)\tvoltage dims=1\nBinary:\n")
    target = tmp_path / "short.raw"
    target.write_bytes(header.encode() + np.array([0.0, 1.0, 0.5]).astype("<f8").tobytes())
    assert_rejected(target, "line 6 ", f"No. Points {shown}", "longest vector")


def test_huge_variable_count(simulate, tmp_path):
    run = simulate("raw_dc.sp")
    target = edit(run.path("raw_dc_binary.raw"), rb"No\. Variables: \d+",
                  b"No. Variables: 99999999999", tmp_path)
    line = header_line(target, b"No. Variables:")
    assert_rejected(target, f"line {line} ", "No. Variables 99999999999",
                    "bytes")


# ---------------------------------------------------------------------------
# ASCII values split by a space
# ---------------------------------------------------------------------------

def split_middle_line(path: Path, pattern: bytes, replacement: bytes,
                      folder: Path) -> tuple[Path, int, bytes]:
    """Edit the first line past the middle of the file that matches."""
    lines = path.read_bytes().split(b"\n")
    for index in range(len(lines) // 2, len(lines)):
        edited, count = re.subn(pattern, replacement, lines[index], count=1)
        if count:
            break
    assert count == 1, f"{pattern!r} not found in {path}"
    lines[index] = edited
    target = folder / f"split_{path.name}"
    target.write_bytes(b"\n".join(lines))
    return target, index + 1, edited


@pytest.mark.parametrize("name, pattern, replacement", [
    ("raw_dc_ascii.raw", rb"^(\t-?\d\.\d{6})", rb"\1 "),
    ("raw_dc_ascii.raw", rb"^( \d+\t-?\d\.\d{6})", rb"\1 "),
    ("raw_ac_ascii.raw", rb"^(\t\S+),", rb"\1, "),
], ids=["value-line", "index-line", "complex-comma"])
def test_split_ascii_value(simulate, tmp_path, name, pattern, replacement):
    run = simulate(f"{name.rsplit('_', 1)[0]}.sp")
    target, line, text = split_middle_line(run.path(name), pattern,
                                           replacement, tmp_path)
    assert_rejected(target, f"line {line} ", text.strip().decode())


# ---------------------------------------------------------------------------
# Plots that repeat a header
# ---------------------------------------------------------------------------

def written_plot(names, values, encoding="binary", date="Mon Jan  1 00:00:00  2024",
                 dims=None, date_last=False) -> bytes:
    """One real plot with its values as columns (point, variable)."""
    values = np.asarray(values, dtype=float)
    lines = ["Title: repeated headers", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}"]
    lines.insert(len(lines) if date_last else 1, f"Date: {date}")
    lines.append("Variables:")
    for index, name in enumerate(names):
        extra = f" dims={dims[name]}" if dims and name in dims else ""
        lines.append(f"\t{index}\t{name}\tvoltage-density{extra}")
    if encoding == "binary":
        lines.append("Binary:")
        return ("\n".join(lines) + "\n").encode() + values.astype("<f8").tobytes()
    lines.append("Values:")
    for point, row in enumerate(values):
        lines.append(f" {point}\t{row[0]:.16e}")
        lines += [f"\t{value:.16e}" for value in row[1:]]
    return ("\n".join(lines) + "\n").encode()


def columns(points: int, variables: int, seed: int) -> np.ndarray:
    return np.arange(points * variables, dtype=float).reshape(points, variables) * 0.25 + seed


# A date of another length, a renamed vector, another point count, a short
# vector and a return to the first header
REPEATS = [
    (("frequency", "a", "b"), 4, {}),
    (("frequency", "a", "b"), 4, {"date": "Tue Jan 23 10:00:00 2024 and later"}),
    (("frequency", "a", "c"), 4, {}),
    (("frequency", "a", "c"), 6, {}),
    (("frequency", "a", "c"), 6, {"dims": {"c": 3}}),
    (("frequency", "a", "b"), 4, {}),
    (("frequency", "a", "b"), 4, {"date": "x"}),
]


def assert_same_plot(found, expected):
    for name in ("title", "date", "plotname", "flags", "variables", "npoints", "commands", "options",
                 "dimensions"):
        assert getattr(found, name) == getattr(expected, name), name
    assert list(found.data) == list(expected.data)
    for key, vector in expected.data.items():
        assert found.data[key].dtype == vector.dtype
        np.testing.assert_array_equal(found.data[key], vector)


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_repeated_headers_read_as_each_plot_alone(tmp_path, encoding):
    chunks = [written_plot(names, columns(points, len(names), seed), encoding, **extra)
              for seed, (names, points, extra) in enumerate(REPEATS)]
    target = tmp_path / "repeats.raw"
    target.write_bytes(b"".join(chunks))
    plots = read(target)

    assert len(plots) == len(chunks)
    for number, chunk in enumerate(chunks):
        alone = tmp_path / f"alone{number}.raw"
        alone.write_bytes(chunk)
        [expected] = read(alone)
        assert_same_plot(plots[number], expected)
    assert plots[1].date == "Tue Jan 23 10:00:00 2024 and later"
    assert "c" in plots[2] and "b" not in plots[2]
    assert len(plots[4]["c"]) == 3 and len(plots[4]["a"]) == 6


@pytest.mark.parametrize("encoding", ENCODINGS)
@pytest.mark.parametrize("date_last", [False, True])
def test_repeated_header_short_of_its_data(tmp_path, encoding, date_last):
    names = ("frequency", "a", "b")
    chunks = [written_plot(names, columns(4, 3, seed), encoding, date="d" * (seed + 1), date_last=date_last)
              for seed in range(3)]
    data = b"".join(chunks)
    data = data[:-8] if encoding == "binary" else data[:data.rindex(b"\n", 0, len(data) - 1) + 1]
    target = tmp_path / "short.raw"
    target.write_bytes(data)

    # The error names the last plot's own No. Points line
    place = data.rindex(b"No. Points:")
    line = data.count(b"\n", 0, place) + 1
    message = assert_rejected(target)
    if encoding == "binary":
        assert f"line {line} (byte {place})" in message and "No. Points 4" in message
    else:
        assert "values end inside point 3" in message


@pytest.mark.parametrize("encoding", ENCODINGS)
def test_garbled_header_after_a_repeated_one(tmp_path, encoding):
    names = ("frequency", "a", "b")
    chunks = [written_plot(names, columns(4, 3, seed), encoding) for seed in range(3)]
    chunks[2] = chunks[2].replace(b"Flags: real", b"Flags: real forward")
    data = b"".join(chunks)
    target = tmp_path / "garbled.raw"
    target.write_bytes(data)
    place = data.rindex(b"Flags:")
    line = data.count(b"\n", 0, place) + 1
    assert_rejected(target, f"line {line} (byte {place})", "forward")


@pytest.mark.parametrize("pattern, replacement", [
    (rb"No\. Points: 4", b"No. Points: 5"),
    (rb"\t2\tb\t", b"\t2\tbb\t"),
])
def test_changed_header_after_a_repeated_one(tmp_path, pattern, replacement):
    names = ("frequency", "a", "b")
    chunks = [written_plot(names, columns(4, 3, seed)) for seed in range(3)]
    chunks[2] = re.sub(pattern, replacement, chunks[2], count=1)
    target = tmp_path / "changed.raw"
    target.write_bytes(b"".join(chunks))
    if replacement.startswith(b"No."):
        assert_rejected(target, "No. Points 5")
    else:
        plots = read(target)
        np.testing.assert_array_equal(plots[2]["bb"], columns(4, 3, 2)[:, 2])
        assert "b" not in plots[2] and "b" in plots[1]


# ---------------------------------------------------------------------------
# Vectors of several plots stacked
# ---------------------------------------------------------------------------

def stacked_file(tmp_path, plots) -> Path:
    target = tmp_path / "stacked.raw"
    target.write_bytes(b"".join(written_plot(names, columns(points, len(names), seed), **extra)
                                for seed, (names, points, extra) in enumerate(plots)))
    return target


def test_stack_over_plots_of_two_variable_lists(tmp_path):
    target = stacked_file(tmp_path, [(("frequency", "a", "b"), 4, {}), (("frequency", "a", "b"), 4, {}),
                                     (("frequency", "b", "a"), 4, {})])
    plots = read(target)
    found = stack(plots, ["b", "v(a)"])
    assert found.shape == (3, 2, 4) and found.dtype == np.float64
    np.testing.assert_array_equal(found, [[plot["b"], plot["a"]] for plot in plots])
    np.testing.assert_array_equal(found[2, 0], columns(4, 3, 2)[:, 1])


def test_stack_refused(tmp_path):
    plots = read(stacked_file(tmp_path, [(("frequency", "a", "b"), 4, {}), (("frequency", "a", "b"), 5, {})]))
    with pytest.raises(ValueError, match="holds 5 points"):
        stack(plots, ["a"])
    with pytest.raises(KeyError, match="no vector 'z'"):
        stack(plots[:1], ["a", "z"])
    with pytest.raises(ValueError, match="no plots"):
        stack([], ["a"])

    short = read(stacked_file(tmp_path, [(("frequency", "a", "b"), 4, {"dims": {"b": 3}})]))
    np.testing.assert_array_equal(stack(short, ["a"])[0, 0], columns(4, 3, 0)[:, 1])
    with pytest.raises(ValueError, match="'b' holds 3 of its 4 points"):
        stack(short, ["a", "b"])
