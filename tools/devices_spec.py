#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# devices_spec.py  writes the per-flavour device and noise benches
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rockbottom.devices import tables  # noqa: E402

TARGET = ROOT / "signoff" / "subvt.devices.toml"
GENERATOR = "tools/devices_spec.py"

NO_CORNERS = ("the {what} tables are swept at tt and 25 C, the process and temperature of every corner here, "
              "and take no supply")

# One bench per flavour, so that a planted fault runs the check of its own flavour alone
BENCHES = (
    # bench     check      what
    ("devices", "devices", "device"),
    ("noise",   "noise",   "noise"),
)

# stem, bench, figure, bound, value, unit, about (FLAVOUR is the flavour's name)
ROWS = (
    ("offgrid_id_w",             "devices", "id_w_worst_pct",           "max", 5,   "%",
     "drain current against a direct .op at 200 off-grid points of FLAVOUR, worst point, with a floor of 0.01 fA"),
    ("offgrid_gm_id",            "devices", "gm_id_worst_pct",          "max", 5,   "%",
     "gm/ID against a direct .op at the same points of FLAVOUR, worst point"),
    ("offgrid_gds",              "devices", "gds_worst_pct",            "max", 5,   "%",
     "output conductance against a direct .op at the same points of FLAVOUR, worst point"),
    ("offgrid_cgg",              "devices", "cgg_worst_pct",            "max", 5,   "%",
     "total gate capacitance against a direct .op at the same points of FLAVOUR, worst point, with a floor of "
     "0.05 fF"),
    ("offgrid_cgs",              "devices", "cgs_worst_pct",            "max", 5,   "%",
     "gate-source capacitance against a direct .op at the same points of FLAVOUR, worst point, with a floor of "
     "0.05 fF"),
    ("offgrid_cgd",              "devices", "cgd_worst_pct",            "max", 5,   "%",
     "gate-drain capacitance against a direct .op at the same points of FLAVOUR, worst point, with a floor of "
     "0.05 fF"),
    ("offgrid_cdd",              "devices", "cdd_worst_pct",            "max", 5,   "%",
     "drain capacitance against a direct .op at the same points of FLAVOUR, worst point, with a floor of 0.05 fF"),
    ("offgrid_junction",         "devices", "junction_worst_pct",       "max", 5,   "%",
     "junction table against the direct ibd of 60 drain junctions of FLAVOUR of their own size, off the grid and "
     "with the channel off, worst probe, with a floor of 0.01 fA"),
    ("offgrid_points",           "devices", "points",                   "min", 200, "points",
     "off-grid points of FLAVOUR compared"),
    ("offgrid_points_below_1na", "devices", "below_1na_least",          "min", 100, "points",
     "off-grid points of FLAVOUR whose direct drain current is below 1 nA"),
    ("offgrid_junction_probes",  "devices", "junction_probes",          "min", 60,  "probes",
     "junction probes of FLAVOUR compared"),
    ("device_cgg_ac",            "devices", "cgg_ac_worst_pct",         "max", 5,   "%",
     "table Cgg of FLAVOUR against the gate admittance of an AC run driving the gate, at one grid point"),
    ("device_cgs_ac",            "devices", "cgs_ac_worst_pct",         "max", 5,   "%",
     "table Cgs of FLAVOUR against the gate admittance of an AC run driving the source, at one grid point"),
    ("device_cgd_ac",            "devices", "cgd_ac_worst_pct",         "max", 5,   "%",
     "table Cgd of FLAVOUR against the gate admittance of an AC run driving the drain, at one grid point"),
    ("device_cdd_ac",            "devices", "cdd_ac_worst_pct",         "max", 5,   "%",
     "table Cdd of FLAVOUR against the drain admittance of an AC run driving the drain, at one grid point"),
    ("device_gm_difference",     "devices", "gm_difference_worst_pct",  "max", 5,   "%",
     "table gm of FLAVOUR against a central difference of two direct .op runs 1 mV apart, at one grid point"),
    ("offgrid_sid_thermal",      "noise",   "sid_thermal_worst_pct",    "max", 5,   "%",
     "drain-current density of FLAVOUR at 10 MHz against a direct .noise run of the device alone, at 200 "
     "off-grid points, worst point"),
    ("offgrid_sid_flicker",      "noise",   "sid_flicker_worst_pct",    "max", 5,   "%",
     "flicker density of FLAVOUR at 1 Hz against the same direct .noise runs, worst point"),
    ("offgrid_noise_points",     "noise",   "points",                   "min", 200, "points",
     "off-grid noise points of FLAVOUR compared"),
    ("device_noise_inoise",      "noise",   "inoise_route_worst_pct",   "max", 5,   "%",
     "table sid_thermal/gm^2 of FLAVOUR against ngspice's inoise squared at 10 kHz less its flicker share, at one "
     "flat grid point"),
)


def bench_name(bench: str, flavour: str) -> str:
    return f"{bench}_{flavour}"


def row_name(stem: str, flavour: str) -> str:
    return f"{stem}_{flavour}"


def rule(title: str) -> list:
    return ["# " + "-" * 75, f"# {title}", "# " + "-" * 75, ""]


def text() -> str:
    lines = rule("subvt.devices.toml  device and noise table benches, one per flavour")
    lines += [f"# Written by {GENERATOR}; edit the generator and run it again.", "",
              'include = "signoff/subvt.common.toml"', ""]
    for bench, check, what in BENCHES:
        for flavour in tables.FLAVOURS:
            lines += ["[[bench]]",
                      f'name       = "{bench_name(bench, flavour)}"',
                      f'command    = "python3 -m rockbottom check {check} {flavour} --jobs 2"',
                      f'no_corners = "{NO_CORNERS.format(what=what)}"',
                      ""]
    for flavour in tables.FLAVOURS:
        lines += rule(f"Rows of {flavour}")
        for stem, bench, figure, bound, value, unit, about in ROWS:
            lines += ["[[spec]]",
                      f'name   = "{row_name(stem, flavour)}"',
                      f'figure = "{bench_name(bench, flavour)}.{figure}"',
                      f"{bound:<6} = {value}",
                      f'unit   = "{unit}"',
                      f'about  = "{about.replace("FLAVOUR", flavour)}"',
                      ""]
    return "\n".join(lines[:-1]) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Writes signoff/subvt.devices.toml, one bench per flavour.")
    parser.add_argument("--check", action="store_true", help="only report whether the committed file is current")
    options = parser.parse_args(argv)
    wanted = text()
    if options.check:
        current = TARGET.read_text() if TARGET.is_file() else ""
        if current != wanted:
            print(f"{TARGET.relative_to(ROOT)} differs from what {GENERATOR} writes", file=sys.stderr)
            return 1
        return 0
    TARGET.write_text(wanted)
    print(f"wrote {TARGET.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
