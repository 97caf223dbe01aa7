# rock-bottom

rock-bottom characterises length-biased variants of sky130_fd_sc_hd cells for sub-threshold supplies. Each variant keeps the kit cell's layout, extracted by Magic, and draws its nMOS at a chosen length (Ln), which moves the nMOS/pMOS leakage imbalance towards the energy optimum of the asymmetric length biasing method ("Optimum NMOS/PMOS Imbalance for Energy Efficient Digital Circuits", sections II and IV). Every figure comes from the project's own ngspice runs on sky130A's combined models. The characteriser measures in NumPy from the raw files, while the project's own checks of pin capacitance and of delay between index points measure with ngspice's `meas` in decks of their own, so the values they compare share no measurement code with the Liberty writer. Only the off-grid check's count of time points across each edge uses the writer's `measure.edge_points`. The Liberty it writes is read by OpenSTA and Yosys and judged by `signoff`.

## 1 What is built

The raw reader, the ngspice runner with its cache, the gm/ID, C-V, junction and noise tables of nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_hvt with their off-grid checks, the weak-inversion fits of every flavour, width and length with the delay constant K of the inv_1 chain, the cell netlists of inv_1, buf_1 and nand2_1, their Liberty at 0.40 V and at the kit's own corner, and the mapping check of every library written are built. The cell states, energy model, energy benches and the adder's path timing are not built yet, and each one stands as a row of `signoff/pending`.

The device tables are looked up as gm/ID users expect, with arrays accepted. An nMOS query names VGS, VDS and VSB, and a pMOS query names the magnitudes VSG, VSD and VBS and refuses the nMOS names (`doc/datasheet.rst` section 6.3):

    from rockbottom.devices import tables
    tables.lookup("nfet_01v8", "gm_id", L=0.18, W=0.65, VGS=[0.2, 0.3], VDS=0.4, VSB=0)
    tables.lookup("pfet_01v8", "id_w", L=0.18, W=0.64, VSG=0.15, VSD=0.4, VBS=0)
    tables.vgs_for_gm_id("pfet_01v8_hvt", 20.0, L=0.15, W=1.0, VSD=0.4)
    tables.lookup("nfet_01v8", "svg_thermal", L=0.18, W=0.65, VGS=0.2, VDS=0.4)

The noise quantities are taken at VSB = 0: `sid_thermal` (drain-current density at 10 MHz) and `sid_flicker` (flicker at 1 Hz) in A²/(Hz·µm), and `svg_thermal` and `svg_flicker`, the gate-referred densities of the whole device in V²/Hz (`doc/datasheet.rst` section 7.3). Every refusal of a look-up raises `tables.QueryError`, a `ValueError`.

The libraries written by the default configuration are listed below. The CI configuration writes the last two.

| file | cells | corner |
|---|---|---|
| rb_hd_ln150__tt_025C_0v40.lib | rb_hd__inv_1_ln150, rb_hd__buf_1_ln150, rb_hd__nand2_1_ln150 | tt, 25 °C, 0.40 V |
| rb_hd_ln180__tt_025C_0v40.lib | rb_hd__inv_1_ln180, rb_hd__buf_1_ln180, rb_hd__nand2_1_ln180 | tt, 25 °C, 0.40 V |
| rb_hd_ref__tt_025C_1v80.lib | sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1, sky130_fd_sc_hd__nand2_1 (Ln 0.15 µm) | tt, 25 °C, 1.80 V |

buf_1 is in every library because Yosys's `abc -liberty` maps nothing with a library that holds an inverter and no buffer. Each delivered library must map a behavioural 4-bit adder (`synth/adder4.v`) on its own and time it in OpenSTA with no error or warning, or CI fails.

The transition index of a library reaches 10% past the largest output transition that any of its cells drives into the 160 fF top of the load index, so every output is a valid input of the next cell, and each input pin carries `max_transition` at that top and each output `max_capacitance` at 160 fF. A delivered library whose output transitions pass its own index top is refused. Each delay and transition table starts on a 7 by 7 grid and gains index points, up to 20 an axis, wherever a grid cell's centre misses bilinear interpolation by more than 2.5%. A centre misses only where it is off by more than 2.5% and by more than 1 ps, the floor being half the arc limit's 2 ps. Every measured edge must hold 50 time points of its run between its 20% and 80% crossings, and a copy with fewer is simulated again alone with a finer step (`doc/datasheet.rst` section 3.3). The index of each output edge is therefore written inline in its tables. A cell whose table still misses at 20 points is left out of the delivered library and listed in `signoff/pending`. An inv_1 or buf_1 that misses withholds its whole corner, since the library could not be mapped without it (`doc/datasheet.rst` section 3.6).

Candidates are written to `build/lib/candidate/` and the delivered libraries to `build/lib/`. A sample, `libs/rb_hd_ln180__tt_025C_0v40.lib`, is committed and must equal the one just built.

## 2 Set-up

The machine needs Python 3.10 or newer, ngspice 45, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending` with its reason.

The main job on the default configuration (`configs/default.toml`) is installed and run with:

    python3 -m pip install -e . && rockbottom all && signoff run signoff/subvt.toml && signoff run signoff/hd_reference.toml

The tests are installed and run with the command that CI calls:

    python3 -m pip install -e '.[test]' && python3 tools/gate.py

The test command runs pytest, builds the CI sample afresh (`rockbottom ci`), runs `signoff run` whole on `signoff/subvt_ci.toml` and `signoff/hd_reference.toml`, prints `signoff/pending` and the wall time of each step. It fails unless each sign-off run ends in SIGNOFF PASS or SIGNOFF OPEN, and it fails if a pending row names an accuracy check.

## 3 Commands

The `rockbottom` command has one subcommand per stage. Stages that are not built yet stop with an error that names their pending row.

| command | does |
|---|---|
| `rockbottom raw FILE` | lists the plots and vectors of an ngspice raw file |
| `rockbottom cells [--extract]` | writes variant netlists under build/netlists/, or regenerates cells/*.spice from `signoff extract` |
| `rockbottom tables [--jobs N] [FLAVOUR ...]` | sweeps the device flavours and their noise and writes build/tables/ with PNG plots of gm/ID and id_w against VGS and of gate-referred noise against gm/ID |
| `rockbottom fit [--config F] [--jobs N]` | fits the weak-inversion law of every flavour, width and length of the `[fit]` lengths, runs the K calibration chains and writes build/fits/fits.json with PNG plots of n, I_L and eta against length and of K |
| `rockbottom liberty [--config F] [--jobs N]` | characterises and writes Liberty, its measurement record and PNG plots |
| `rockbottom check pincap\|leakage\|offgrid` | compares Liberty with direct runs (offgrid: at points drawn between index points, `--seed N` with 1 by default, and the named cases of tests/cases/offgrid_cases.toml); `signoff` runs these as benches |
| `rockbottom check mapping` | maps synth/adder4.v with Yosys `abc -liberty` onto each delivered library of the corner and times it in OpenSTA; a `signoff` bench |
| `rockbottom check devices [FLAVOUR ...] [--summary F]` | compares the device tables of the flavours named (all four when none is) with direct runs at 200 fixed off-grid points per flavour; one `signoff` bench per flavour |
| `rockbottom check noise [FLAVOUR ...] [--summary F]` | compares the noise tables with direct `.noise` runs at 200 fixed off-grid points per flavour, and the gate-referred thermal density with ngspice's `inoise` at one point; one `signoff` bench per flavour |
| `rockbottom check fit [--config F] [--summary F]` | plays the fitted laws back against direct `.op` runs at 8 points off the grid inside each fit's range, compares n and I_L with second computations and K's fitted delays with the calibration transients; a `signoff` bench |
| `rockbottom energy`, `timing`, `report` | not built yet (the mapping check is the first part of `timing`) |
| `rockbottom all` | the main job on configs/default.toml |
| `rockbottom ci` | the CI sample on configs/ci.toml, built afresh |

`--jobs` sets the number of ngspice workers. Each worker runs one single-threaded ngspice session in its own folder under `build/runs/`.

A run holds its build folder (`build/`, or `$ROCKBOTTOM_BUILD`) through a lock file. `cells`, `tables`, `fit`, `liberty`, `all` and `ci` hold it alone, and `check` shares it with other checks, since `signoff` may run two benches at once. A second run that cannot take the lock stops at once and names the process that holds it.

Raw files are cached under `build/cache/`, keyed by the rendered deck, the ngspice version, the `.spiceinit` text and the contents of every model file reached through `.include` and `.lib` from the combined library's tt section. An entry is written to a temporary folder and renamed into place whole, with a manifest of each file's size and sha256. Every read checks the manifest, and an entry with a missing, short or changed file is reported, removed and simulated again.

## 4 Run configuration

A run configuration holds one `[liberty]` table, an optional `[liberty.reference]` table and one `[fit]` table. It is read whole before any ngspice run, and an unknown key or table, an empty list or a value out of range stops the command with an error naming the file and the key. Apart from the lock file, nothing under `build/` changes before the configuration has been read. A delivered library replaces the one in `build/lib/` only after it has passed its own checks. A library whose tables miss without a pending row is removed instead, so that no stale library can be signed off.

The keys are listed in the following table.

| key | holds | rule |
|---|---|---|
| `signoff` | the signoff configuration (a stem under `signoff/`) that judges these libraries | the file must exist, and the reference names another one |
| `cells` | cell names | built cells only, each once, inv_1 and buf_1 among them |
| `lengths_um` | nMOS lengths | whole nanometres, inside the device tables' L range (0.15 to 0.45 µm) and inside a model bin of every device drawn at that length |
| `supplies_v` | supplies | whole millivolts in (0, 1.95] V |
| `temperature_c` | temperature | whole degrees from −40 to 125 °C |
| `reference.corner`, `vdd_v`, `length_um` | the kit-named reference library | the corner name must match its supply and temperature |
| `fit.lengths_um` | lengths of the weak-inversion fits and of K | whole nanometres, each a length of every flavour's table, or `"tables"` for every length of each flavour's table (K then takes every length of the nfet_01v8 table) |

Corner names keep the supply to the millivolt: 0.40 V is `0v40` and 0.404 V is `0v404`. Two values that would give one file or corner name are refused. A pending row `NAME:liberty:CELL/CORNER/present` leaves a cell out only of the libraries whose `signoff` key matches NAME (which may hold `*`).

## 5 Layout

The repository is laid out as follows.

| path | holds |
|---|---|
| rockbottom/ | the Python package: shared modules at its top, and one subpackage per stage (cells/, devices/, fit/, liberty/, timing/) |
| tools/ | the CI gate (`tools/gate.py`), the table grid studies (`tools/grid_study.py`, `tools/noise_grid_study.py`), the study of the weak-inversion law's forms (`tools/fit_study.py`) and the generator of the per-flavour benches (`tools/devices_spec.py`), which are not part of the package |
| decks/ | SPICE deck templates, with `{{name}}` placeholders |
| cells/ | cell netlist templates generated from `signoff extract` |
| synth/ | the adder RTL and the Yosys mapping script |
| tcl/ | OpenSTA scripts and constraints |
| configs/ | run configurations |
| signoff/ | sign-off configurations and the pending list |
| libs/ | the committed Liberty sample |
| reports/ | committed short reports, each naming the command that wrote it |
| doc/ | datasheet and design review table |
| tests/ | pytest files, cases/ (inputs the project writes), fixtures/ (files from elsewhere), faults/ (planted bugs) |
