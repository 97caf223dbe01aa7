..
   -------------------------------------------------------------------------
   design_review.rst  review findings and what covers each
   -------------------------------------------------------------------------

=================================
rock-bottom design review table
=================================

1 Scope
=======

The architecture was reviewed in one round for ordinary operation, for limits,
errors and mode changes, and for budgets, and an extension (per-cell chains) was
reviewed once more. A second reading of the plan added four cases (R1 to R4), a
probe of the first built library added R5, and the index refinement that answers
R5 was reviewed by one reviewer who had no part in it (V1 to V7). The build lock,
the checked cache and the strict run configuration were reviewed in the same way
(W1 to W9), and so were the device tables of stage 2 (X1 to X10). R6 to R10 and
E1 to E5 are taken from the architecture's own review record (sections 7 and 8
of the design review of the architecture), which gives R6 to R10 to probes of
the built libraries and the look-up, E1 to E5 to one reviewer of the plan's
changes for them, and R11 and R12 (section 9 of that record) to the probe of R9.
Neither the probes nor that review were repeated for this table, which adds the
fix and cover of each. The cut of the table transients by stop time that came
with R11 and R12 was reviewed at commit e465db3 by one reviewer who had no part
in it (T1 to T6). The fixes of T1 to T5 were not reviewed again. The noise
tables of stage 2 were reviewed by one reviewer who had no part in them, on the
working tree before the lengths were gained and the sessions cut (N1 to N8). The
fixes were not reviewed again. The changes for the CI budget (R16) were read at
commit 5431bbb by one reviewer who had no part in them, the code, configuration
and test diff in full and the rest in part (Q1 to Q6, section 16), and their
fixes were not read again. The weak-inversion fits and K of stage 3 were read
on branch ``fits`` at commit 21a049d by one reviewer who had no part in them, the
fit code and its tests in full and the rest of the change in part (F1 to F12,
section 17), and the fixes were not read again. Each finding below names its fix and
the test, run or pending row that covers it. A finding whose stage is not built
yet names its row in ``signoff/pending``, and the row stays until the stage and
its test exist.

The last column uses these forms: a pytest node (``tests/FILE::TEST``), a
``signoff run`` of a configuration, or a pending key (``rb:...``). Since R16
every device and noise row is written once per flavour as ``STEM_FLAVOUR``,
and the rows are named below by their stem.

2 Ordinary operation
====================

The findings on ordinary operation are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Dynamic energy counted twice
     - A 25-stage chain charges only the 12 or 13 nodes that rise, so 25·C·VDD²
       is twice the measured energy.
     - high
     - C_eff counts 0→1 transitions, with one node's supply charge checked on a
       rise and a fall.
     - ``rb:energy:model`` (not built)
   * - O2
     - Off current per µm scaled by a plain width ratio
     - I_off/W of nfet_01v8 at L 0.18 µm is 1.65, 25.4 and 2.35 fA/µm at W 0.42,
       0.65 and 1.00 µm.
     - high
     - W is a discrete table key, W_eff is leakage-equivalent, I_L is in amperes
       at the device's own width.
     - W as a key: ``tests/test_tables.py::test_every_grid_point_of_every_width``,
       ``test_width_not_in_the_table``, ``test_array_queries_over_mixed_widths``.
       W_eff and I_L: ``rb:cells:states``, ``rb:fit:law`` (not built)
   * - O3
     - Stack solve asks for points the tables lack
     - nand2_1 with A = B = 0 holds its inner node at 16 to 30 mV.
     - high
     - VGS from −0.2 V, small VSB and VDS points, current interpolated as
       log(id/(1 − exp(−VDS/U_T))).
     - ``tests/test_tables.py::test_current_form_of_a_known_current``,
       ``test_current_at_zero_drain_bias``, ``test_swept_current_at_zero_drain_bias``,
       and the ``devices`` bench of ``signoff run``, whose points reach VGS
       −0.2 V, VDS 5 mV and VSB 25 mV. Stack solve: ``rb:cells:states``
       (not built)
   * - O4
     - Junction and gmin current left out of leakage
     - inv_1 with A = 1 at 0.40 V draws 2.05 fA against 0.98 fA of pMOS channel
       current.
     - high
     - Junction table for the state model. gmin is 1e-18 S in every deck and
       every ``signoff`` run.
     - gmin: ``tests/test_ngspice.py::test_deck_fails``,
       ``tests/test_ngspice.py::test_deck_with_gmin_one_digit_longer`` and
       ``[spice] options`` in ``signoff/subvt.common.toml``. Liberty leakage
       is the power of every source, checked by the ``leakage_worst`` spec row.
       Junction table: ``tests/test_tables.py::test_junction_current`` and spec
       row ``offgrid_junction``. Its use in state leakage: ``rb:cells:states``.
   * - O5
     - Thermal noise read where Cgd feed-through dominates
     - At VGS 0.2 V gm is 1.2e-10 S against ωCgd of 1.0e-7 S at 100 MHz.
     - medium
     - Drain-current noise in A²/Hz, referred to the gate through gm, second
       route through ``inoise`` at 10 kHz.
     - ``tests/test_noise.py::test_gate_referred_thermal_follows_inoise_at_10khz``
       and spec row ``device_noise_inoise``.

3 Limits, errors and mode changes
=================================

The findings on limits, errors and mode changes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Tables break near zero bias
     - At VGS 1.005 V and VDS 12.5 mV the table gives 0 against 2.90 µA.
     - high
     - As O3, and gm_id stored at its limit at VDS = 0.
     - ``tests/test_tables.py::test_limit_at_zero_of_a_parabola``,
       ``test_swept_current_at_zero_drain_bias``, and spec rows
       ``offgrid_id_w`` and ``offgrid_gm_id``, whose points include the first
       VDS intervals
   * - L2
     - Faults not caught in signoff's copy
     - A patched derivation in a copy whose build/ holds clean tables passes.
     - high
     - Checks re-derive from cached raw files, every fault has a build step,
       the cache hash holds no project path, off-grid points leave VSB = 0.
     - Cache hash: ``tests/test_ngspice.py::test_key_free_of_project_location``,
       ``test_key_covers_version_and_models``, ``test_second_run_is_cached``.
       Benches run as ``python3 -m rockbottom`` from the copy's root.
       ``rockbottom check devices`` derives the tables afresh, and its points
       are off the grid in VSB (``tests/test_tablecheck.py::test_drawn_points``).
       Faults ``gds_as_gm`` and ``pmos_vsb_sign`` with ``rockbottom tables`` as
       build step, in ``signoff run signoff/subvt_ci.toml``. Others:
       ``rb:faults:*`` (not built).
   * - L3
     - CI sample and full library share one configuration
     - CI builds a sample while the configuration names every variant, so each
       landing ends in SIGNOFF FAIL.
     - high
     - ``signoff/subvt_ci.toml`` and ``signoff/subvt.toml`` share
       ``signoff/subvt.common.toml``, and pending rows are narrowed.
     - ``signoff run signoff/subvt_ci.toml`` in the CI test command, against the
       libraries that ``rockbottom ci`` writes.
   * - L4
     - Bin-edge rule rejects valid queries
     - A point at L = 0.175 µm has a bracket whose upper end is in the next bin.
     - medium
     - A bin edge that is a grid point closes both bins.
     - ``tests/test_tables.py::test_edge_on_a_grid_point``,
       ``test_edge_inside_a_bracket``,
       ``test_grid_points_of_a_bracket_holding_an_edge`` and
       ``tests/test_interp.py::test_edge_on_a_grid_point_closes_both_brackets``
   * - L5
     - Latch hold search has no pass test
     - A passing hold trial gives Q no edge to time.
     - medium
     - Hold passes when Q and the storage node stay within 10% of VDD, with a
       bracket scaled from the D→Q delay.
     - ``rb:cells:dlxtp_1`` (not built)

4 Budgets
=========

The findings on budgets are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Liberty for every length fills the main job
     - 37 sets by 50 tables is about 560 core-minutes before constraints.
     - high
     - Liberty at 0.15 µm, 0.18 µm and the recommended lengths only.
     - ``configs/default.toml`` names 0.15 and 0.18 µm. Recommended lengths wait
       for ``rb:energy:benches``.
   * - B2
     - CI sample over budget on two cores
     - 800 one-point decks cost 800 model loads.
     - high
     - One off-grid session per flavour, a small Liberty sample, and the wall
       time of each step printed.
     - Step times: ``python3 tools/gate.py`` prints them. Off-grid
       sessions: ``rockbottom check devices`` runs one direct session per
       flavour (``rockbottom/devices/tablecheck.py``, ``direct_job``).
   * - B3
     - signoff judges libraries CI never builds
     - As L3.
     - high
     - As L3.
     - As L3.
   * - B4
     - Energy sweep cost rested on a run of one stage
     - A 25-stage chain needs 1.76 ms at 0.30 V, not 80 µs.
     - medium
     - Stop time until settled and capped by a count, maximum step from the
       stage delay, held chains from ``.op``.
     - ``rb:energy:benches`` (not built). The Liberty transients follow the
       same rule: maximum step is a fiftieth of the inv_1 stage delay and the
       stop time doubles at most four times.

5 Per-cell chains
=================

The findings on the per-cell chain extension are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 8 22 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Cell-chain delay counted in inverter units
     - fa_1's carry stage at 0.30 V is 20 to 37% off an inverter-weighted model.
     - high
     - Each transition weighted at its own devices' widths, checked on a
       five-stage chain per cell.
     - ``rb:energy:model``, ``rb:cells:fa_1`` (not built)
   * - C2
     - One-grid-step verdict decided by VDD sampling
     - fa_1's optimum moves between 0.16, 0.17 and 0.19 µm with the VDD grid.
     - high
     - Parabola through the three lowest points, VDD refined to 12.5 mV.
     - ``rb:energy:benches`` (not built)
   * - C3
     - Held state leakage taken at rails the cell does not reach
     - fa_1's carry node sits at 0.071 V of 0.20 V at Ln 0.30 µm.
     - medium
     - Internal nodes from a DC solve, states below 0.8·VDD flagged.
     - ``rb:cells:states`` (not built)
   * - C4
     - Recommended lengths get no Liberty
     - The estimate recommends 0.16 µm for fa_1 and 0.18 µm for inv_1.
     - medium
     - Liberty for each cell's recommended length and its neighbours.
     - ``rb:energy:benches`` (not built)

6 Second reading of the plan
============================

Four cases came from a second reading of the plan. None was simulated by the
reader. The result of each is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 10 33

   * - No.
     - Case
     - What was run
     - Result
     - Fix and cover
   * - R1
     - The optimum-imbalance formula of the plan drops K_n/K_p and halves no
       exponent.
     - Minimising W_n·b·r + W_p·a/r numerically in SciPy (VDD 0.40 V, n_n 1.5,
       n_p 1.3, unequal W, τ and K) gave r = 1.837, equal to the derived form
       sqrt(W_p·τ_n·K_n/(W_n·τ_p·K_p))·exp(VDD/(2·U_T)·(1/n_p − 1/n_n)) to
       2e-8. The plan's form gave 3.481. Its exponential alone is 4.94 against
       2.22.
     - holds
     - The derived form is the rule of the energy model, with a spec row
       against numeric minimisation of E_L. ``rb:energy:optimum_imbalance``.
   * - R2
     - A 1 nA floor leaves sub-threshold current unchecked off the grid.
     - One ``.op`` of nfet_01v8 at W 1.00 µm, L 0.18 µm, VDS 0.40 V: channel
       current 2.35 fA at VGS 0 and 36.3 pA at VGS 0.30 V. The 1 nA floor
       allows 50 pA of error at both points.
     - holds
     - The off-grid current floor is 0.01 fA, and a fixed share of the points
       lies below 1 nA. Spec rows ``offgrid_id_w`` (floor 0.01 fA) and
       ``offgrid_points_below_1na``, and
       ``tests/test_tablecheck.py::test_error_against_hand_values``.
   * - R3
     - A cell or arc that misses stays in the written Liberty.
     - ``tests/test_deliver.py`` plants listed cells and corners.
     - holds
     - ``rockbottom liberty`` writes candidates under ``build/lib/candidate/``
       and the delivered libraries under ``build/lib/`` without every cell and
       corner that ``signoff/pending`` lists as ``...:liberty:.../present``,
       then checks that none of them remains. States flagged outside the model
       wait for ``rb:cells:states_outside``.
   * - R4
     - CI passes when signoff crashes or gives no verdict.
     - ``tests/test_gate.py`` feeds the verdict reader every last line,
       a missing one, a killed run and a time-out.
     - holds
     - The CI test command accepts only a last line of SIGNOFF PASS or SIGNOFF
       OPEN with exit status 0 from each run.

7 First review of the built library
===================================

A probe compared the written 0.40 V libraries with direct single-cell runs at
off-grid points. The finding is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - R5
     - The bound between index points was unproved, and signoff checks only
       one point between them per arc.
     - 11 of 72 probe points missed 5% on the output transition, all falling
       outputs at slow input transitions, worst +9.2% (inv_1 at Ln 0.15 µm,
       134 µs and 97 fF), while the table corners agreed within 2.4%. The
       project's own check, run on the 7 by 7 libraries of the first slice,
       gives a worst transition of +8.73% at 0.40 V and a worst delay of
       −6.09% (−4.3 ps) at 1.80 V.
     - high
     - Every table gains index points, up to 20 an axis (13 before R9), where
       a cell centre misses bilinear interpolation by more than 2.5% or 1 ps,
       whichever is larger (``rockbottom/liberty/refine.py``, ``tests/test_refine.py``,
       ``tests/test_liberty.py::test_bend_gains_points_until_met``). Spec rows
       ``liberty_offgrid_delay_worst`` and ``liberty_offgrid_slew_worst`` hold 12
       fixed points per table pair to 5% or 2 ps in all three configurations
       (``rockbottom/liberty/offgrid.py``, ``tests/test_offgrid.py``), with the
       interpolation checked against OpenSTA's own look-up
       (``tests/test_interp.py::test_opensta_table_values``). The
       ``no_index_points`` fault must fail both rows.

8 Review of the index refinement
================================

The index refinement and the off-grid check were reviewed by one reviewer who
had no part in them. The reviewer re-simulated the refined inv_1 grids, ran
OpenSTA and Yosys on the written libraries, and called the delivery code
directly. The fixes in the last column were made after the review and were not
reviewed again. The findings and their fixes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - V1
     - ABC refuses a table whose index length differs from its template's, so
       ``abc -liberty`` could not map onto the refined library.
     - ``yosys-abc`` stopped on an assertion in ``Scl_LibertyScanTable`` for
       both 0.40 V candidate libraries.
     - high
     - One ``lu_table_template`` per index size, the base 7 by 7 first, and
       the Liberty stage reads every delivered library back with ``yosys-abc``
       (``tests/test_liberty.py::test_each_edge_writes_its_own_index``,
       ``tests/test_deliver.py::test_abc_refuses_a_table_longer_than_its_template``).
   * - V2
     - Leaving out one output edge of an arc removed every path through the
       cell, with no warning from OpenSTA.
     - A chain of three ``rb_hd__inv_1_ln150`` reported "No paths found" on
       the delivered library, and 37.35 µs on the candidate.
     - high
     - A cell with a missed table leaves the library whole, under signoff's
       own ``NAME:liberty:CELL/CORNER/present`` row, so OpenSTA warns of a
       black box. Arc rows were removed.
   * - V3
     - The two listed misses are within the 5% arc limit, and a larger cap does
       not reliably meet 2.5% either.
     - inv_1 at Ln 0.18 µm still missed at 15 by 15 points (+2.54%), and a
       uniform 13 by 13 grid missed by +2.74%.
     - medium
     - The 2.5% rule stands as written. Both inv_1 variants were left out at
       0.40 V and listed with their errors in ``signoff/pending`` until the cap
       rose to 20 points an axis (R9), at which both meet it.
   * - V4
     - Refinement multiplies the table simulation five to six times.
     - 294 copies and about 105 s per 0.40 V library before, 1,472 to 1,533
       copies and 612 to 718 s after. A round could ask for 228 copies in one
       transient.
     - high
     - No transient holds more than 340 copies since R16 (85 before), and a
       copy-step is priced higher in a crowded transient
       (``tests/test_liberty.py::test_large_requests_are_cut_into_pieces``,
       ``test_crowded_transient_is_split``).
       The CI wall time is measured in ``doc/datasheet.rst`` section 5, and the
       cost for fa_1 stands in ``rb:cells:fa_1``.
   * - V5
     - The 1 ps floor lets a centre pass above 2.5%.
     - The reference inv_1 ``cell_fall`` centre at 1.06 ns and 0.81 fF passes
       at −4.70% (−0.76 ps on 16.3 ps).
     - low
     - Kept and stated in ``doc/datasheet.rst`` section 3.2. Such centres lie
       within the simulator's step at 1.80 V, and the arc limit itself has a
       2 ps floor.
   * - V6
     - No planted fault showed that the new spec rows can fail.
     - The check gave +8.61% on the 7 by 7 Ln 0.18 µm library, but no entry
       of ``signoff/subvt_ci.toml`` ran it.
     - medium
     - ``tests/faults/no_index_points.patch`` must fail
       ``spec:liberty_offgrid_slew_worst`` in ``signoff/subvt_ci.toml`` and
       ``spec:liberty_offgrid_delay_worst`` in ``signoff/hd_reference.toml``.
   * - V7
     - A stale or mistyped arc row passed silently.
     - An arc row for a table that met still dropped that edge, and a row
       naming a pin that does not exist dropped nothing.
     - low
     - Arc rows no longer exist. The Liberty stage notes a listed cell that
       met every index, and fails on a missed cell that is not listed.

9 Review of the robust runs
===========================

The build lock, the checked cache, the strict run configuration, the raw reader
limits and the omissions by configuration were reviewed by one reviewer who had
no part in them. The reviewer read the change, ran pytest, the planted
``leakage_state_shifted`` patch and the old raw reader against the new tests,
tried two mutations of the CLI, and killed a running Liberty stage. The fixes in
the last column were made after the review and were not reviewed again. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - W1
     - An unpadded raw file still reached the NumPy MemoryError.
     - No. Points 99999999999 with both vectors at ``dims=1`` allocated
       745 GiB.
     - medium
     - No. Points of an unpadded plot must equal its longest vector
       (``tests/test_raw.py::test_unpadded_point_count_beyond_its_vectors``).
   * - W2
     - No test ran the stage with rows of one configuration.
     - Reverting the stage to all rows left every test passing.
     - medium
     - ``tests/test_cli.py::test_row_leaves_the_cell_out_of_its_configuration_only``
       and ``test_reference_row_acts_on_the_reference_library``.
   * - W3
     - No test showed that checks share the lock.
     - An exclusive lock for ``rockbottom check`` left every test passing.
     - medium
     - ``tests/test_lock.py::test_check_runs_beside_another_check``.
   * - W4
     - A killed stage left ngspice running in a run folder that the next run
       reuses.
     - After SIGTERM to ``rockbottom liberty`` its ngspice ran on under
       process 1.
     - medium
     - ngspice gets SIGKILL when its parent ends (``PR_SET_PDEATHSIG``),
       ``tests/test_ngspice.py::test_ngspice_dies_with_its_runner``.
   * - W5
     - A delivered library replaced the old one before its checks.
     - A library that ``yosys-abc`` refuses would have stood in ``build/lib``.
     - medium
     - The library is checked beside its target and renamed only after
       ``check_delivered`` and ``yosys-abc`` pass
       (``tests/test_cli.py::test_library_that_abc_refuses_keeps_the_old_one``).
   * - W6
     - The datasheet still described the dummy cell's 1 GΩ resistor.
     - ``doc/datasheet.rst`` section 4.
     - low
     - Reworded to the 1 nS and 3 nS states.
   * - W7
     - The README said nothing under ``build/`` changes before the
       configuration is read, but the lock file is made first.
     - ``tests/test_config.py::test_bad_configuration_leaves_build_alone``
       finds ``.lock`` and ``.holders``.
     - low
     - Reworded to except the lock file.
   * - W8
     - Scratch folders of a process killed while placing a cache entry stay.
     - ``.new-*`` and ``.trash-*`` folders in ``build/cache``.
     - low
     - The first run of a process removes those of ended processes
       (``tests/test_ngspice.py::test_scratch_of_a_dead_process_is_swept``).
       Run folders stay one per job and key, and the key lock keeps two
       workers out of one folder.
   * - W9
     - A lock marker could name an unrelated process that reused its id, and a
       ``w=`` that is no plain number raised a bare ValueError.
     - Reasoning, and ``w={wn}`` in a template.
     - low
     - Markers hold the process start time
       (``tests/test_lock.py::test_marker_of_a_reused_process_id_is_dropped``),
       and ``cells.length_devices`` raises CellError
       (``tests/test_cells.py::test_length_devices_of_a_garbled_template``).

10 Review of the device tables
==============================

The device tables of stage 2 and their off-grid check were reviewed by one
reviewer who had no part in them, on the grid of commit 9f937a7. The reviewer
read the stage's modules (apart from the report section of the check), decks,
faults and spec rows in full, and ran the check at seeds 2 to 6, probes in the
first VDS interval, junction currents at nine drain geometries, AC runs of all
four capacitance sums, and the patched pMOS deck on a small grid. The fixes in
the last column were made after the review and were not reviewed again. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - X1
     - The gds proof held at seed 1 by less than one point and failed at seed 2.
     - Seed 2 gave gds errors of 5.59% (pfet_01v8) and 5.15%
       (pfet_01v8_hvt) at VDS 0.114 V and VSB 0.487 V, where the VDS and VSB
       brackets add their errors.
     - medium
     - VDS gained 112.5 mV, and each flavour draws its own points (X5). A VSB
       point at 0.5 V was tried and dropped again, because it cost 12% of the
       sweep time and the VSB bracket from 0.2 to 0.4 V holds the larger
       error. Spec row ``offgrid_gds`` at seed 1. Seeds 2 to 5 were run once as
       a score, worst gds 4.91% (datasheet section 6.5).
   * - X2
     - pMOS Cgs in the first VDS interval was wrong by up to 9.4%, and stored
       capacitances went negative.
     - 600 points with VDS between 0.5 and 4.5 mV: pfet_01v8_hvt 9.38%,
       pfet_01v8 8.72%.
     - medium
     - VDS gained 2.5 and 7.5 mV, and the VDS = 0 limits are taken from the
       three smallest positive VDS by value
       (``tests/test_tables.py::test_limit_at_zero_needs_three_rows_above_zero``).
       The negative totals are BSIM4's own and are stated in datasheet
       section 6.2. Spec row ``offgrid_cgs``.
   * - X3
     - The nfet_01v8_lvt junction table was 5 to 10% low at cell drain
       geometries, and the check compared only the tables' own geometry.
     - nlowvt bins set ``dwc`` to 26 nm, so the sidewall is PD − W + 0.052 µm.
       At 0.4 V, W 0.42 µm, AD 0.06 µm², PD 0.6 µm: −9.4%.
     - medium
     - A third junction device gives a current per drain, which also holds
       gmin·V. Spec row ``offgrid_junction`` compares 60 probes per flavour of
       their own area and sidewall
       (``tests/test_tablecheck.py`` probe and session tests).
   * - X4
     - The junction comparison picked up drain series resistance and had 10
       points in its last interval.
     - nfet_01v8, W 1.00 µm, VGS 1.75 V, VDS 0.5 mV: 9.76% from the drop
       across the drain resistance.
     - low
     - Probes have gate, source and bulk grounded, and 20 of 60 lie in the last
       interval of reverse bias.
   * - X5
     - All four flavours met the same 200 biases.
     - One ``integers`` call per axis, whatever its length.
     - low
     - Each flavour draws from its own stream of seed 1
       (``tests/test_tablecheck.py`` stream tests).
   * - X6
     - Only Cgg had a second route, and the direct check repeats the sums.
     - A wrong Cgs, Cgd or Cdd sum would pass both sides.
     - low
     - AC runs drive gate, drain and source of their own instances. Spec rows
       ``device_cgs_ac``, ``device_cgd_ac`` and ``device_cdd_ac``.
   * - X7
     - The Cgg and gm routes sit at a grid point, so they test the sums only.
     - Reasoning.
     - low
     - Kept, and stated in datasheet section 6.4. The interpolation is tested by
       the off-grid points.
   * - X8
     - The VDS layout was hard-coded, and the grid study has no VDS axis.
     - A 2.5 mV point could not be gained.
     - low
     - Rows by value (X2). The grid study still covers L and VSB only, and the
       VDS points were gained from the off-grid check and the reviewer's probes.
   * - X9
     - Smaller items.
     - Unused units, no row on the point count, semicolons in spec text, all
       four tables held in memory by the look-up.
     - low
     - Units removed, spec rows ``offgrid_points`` and
       ``offgrid_junction_probes``, spec text reworded, the look-up holds one
       flavour.
   * - X10
     - The budget of architecture section 14 is stale, and nothing prunes the
       cache.
     - 276 table instances and 1.8 GB of table cache against 36 and 1.2 GB.
     - low
     - The measured cost and cache size are in datasheet section 6.5. No
       pruning is built, so a long-lived ``build/`` can pass the 3 GB below
       which ``signoff`` copies it whole into a fault copy.

11 Second review of the built library
=====================================

The architecture's review record (section 7 of the design review of the
architecture) gives these findings to probes of the delivered libraries and the
device look-up, made as a user would try them, with seeds of their own, at a kit
corner outside the project's configurations, and with Yosys on a design. The
probes were not repeated here, apart from the mapping failure of R6, which the
``mapping`` check showed on the 0.40 V sample committed at b627acf (nand2_1
alone). The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - R6
     - No library could be mapped.
     - ``abc -liberty`` on a 4-bit adder stopped with "Current library is not
       available" on every library written, because none held a buffer.
     - high
     - buf_1 joins every library (``cells/buf_1.spice``), and the ``mapping``
       bench maps the adder of ``synth/`` with ``abc -liberty`` on each
       delivered library alone and times it in OpenSTA, bound by spec row
       ``mapping_failures`` (max 0) in all three configurations. A corner
       with no delivered library stops the bench
       (``test_no_library_at_the_corner_fails``)
       (``tests/test_mapping.py::test_inverter_buffer_and_nand2_map_and_time``,
       ``test_library_without_buffer_or_inverter_fails``,
       ``test_garbled_library_fails``). Fault ``buffer_left_out`` must fail
       ``mapping_failures`` in ``signoff run signoff/subvt_ci.toml``. A
       pending row on it fails CI
       (``tests/test_gate.py::test_accuracy_edges``).
   * - R7
     - The off-grid check fell off its run.
     - ``find ... at=tstop`` failed where ngspice's last point landed
       1.65e-24 s short of the stop time. Every table pair also got the same
       12 relative positions, and the last-interval points all sat in the
       nearly bilinear corner cell.
     - high
     - Both check decks run two maximum steps past their measuring time
       (``tests/test_offgrid.py::test_deck_runs_past_its_measures``,
       ``test_stop_time_between_maximum_steps``, and the same two tests in
       ``tests/test_pincap_check.py``). Each (cell, pin, output, edge, when)
       draws from its own stream of the seed
       (``test_each_pair_has_its_own_stream``,
       ``test_side_states_of_one_arc_have_their_own_streams``), three points
       lie along the last row and three along the last column
       (``test_last_row_and_column_on_seven_points``), and ``--seed`` sets the
       seed (``test_seed_comes_from_the_arguments``).
   * - R8
     - A signed pMOS bias was answered silently.
     - ``lookup("pfet_01v8", ..., VGS=-0.15)`` meaning VSG 0.15 V returned the
       value at VSG −0.15 V, 99.97% off in current.
     - medium
     - A pMOS query takes VSG, VSD and VBS and refuses the nMOS names, and
       every refusal is ``tables.QueryError``, a ValueError
       (``tests/test_tables.py::test_pmos_signed_gate_bias_is_refused``,
       ``test_pmos_refuses_each_nmos_name``, ``test_every_refusal_is_one_class``).
       Run lengths lie inside the tables' L range
       (``tests/test_config.py::test_length_past_the_tables``).
   * - R9
     - The index cap of 13 points was below what inv_1's surface needs at
       0.40 V.
     - inv_1's falling output transition missed the 2.5% centre rule at 13 by
       13 (+2.62% at Ln 0.15 µm, +2.76% at Ln 0.18 µm).
     - high
     - The cap is 20 points an axis and the 2.5% rule is unchanged
       (``rockbottom/liberty/refine.py``,
       ``tests/test_liberty.py::test_kink_that_the_point_cap_cannot_meet_is_a_miss``).
       Both inv_1 variants now meet it, and the pending rows of inv_1 are
       removed. The index sizes reached are in ``doc/datasheet.rst`` section
       5.2.
   * - R10
     - The CI budget would overrun.
     - CI took 35 min on two cores with three of eight stages built.
     - high
     - The CI Liberty sample is inv_1, buf_1 and nand2_1 at Ln 0.18 µm and at
       the reference corner, and the device bench runs only in the
       configurations that include ``signoff/subvt.devices.toml``. The CI time
       is in ``doc/datasheet.rst`` section 5.4.

12 Review of the mapping changes
================================

The findings on the plan's changes for R6 to R10 are listed in the following
table as the architecture's review record gives them (section 8 of the design
review of the architecture). The fix and cover of each is this project's.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - E1
     - A committed index would disarm the ``no_index_points`` fault.
     - A run starting from committed index points writes refined tables
       whatever the split limit, so both off-grid rows stay met.
     - high
     - No index is committed. Every run refines from 7 by 7, and fault
       ``no_index_points`` must fail ``liberty_offgrid_slew_worst`` in
       ``signoff run signoff/subvt_ci.toml`` and ``liberty_offgrid_delay_worst``
       in ``signoff run signoff/hd_reference.toml``.
   * - E2
     - The CI Liberty allowance was four times too small for the cell set.
     - Six cells at one length come to about 6,000 table copies, 25 to 48
       minutes on two cores.
     - high
     - As R10. nor2_1, fa_1 and dlxtp_1 stand on ``signoff/pending`` until the
       main job characterises them.
   * - E3
     - A listed inv_1 miss would deliver a library that cannot be mapped.
     - With inv_1 left out, the 0.40 V library holds nand2_1 and buf_1, and
       ``abc -liberty`` stops.
     - high
     - A missed inv_1 or buf_1 needs the corner row
       ``NAME:liberty:CORNER/present``, which withholds the whole library, and
       the stage stops and names that row otherwise
       (``tests/test_cli.py::test_inverter_or_buffer_miss_needs_the_corner_row``,
       ``test_corner_row_withholds_a_missed_inverter_or_buffer``).
   * - E4
     - The reference sample left buf_1 out, and buf_1 enters the kit median.
     - A direct run of the kit's buf_1 extraction gave 10.0% on its own
       against 8.03% for the library of inv_1 and nand2_1.
     - high
     - The reference library holds inv_1, buf_1 and nand2_1, and its kit median
       is reported in ``doc/datasheet.rst`` section 5.3
       (``signoff run signoff/hd_reference.toml``).
   * - E5
     - Drawn off-grid points move when an index gains points.
     - R5's failing point (+9.2%) lay on no list once the tables were refined.
     - medium
     - Points that once failed are named cases in absolute transition and load
       in ``tests/cases/offgrid_cases.toml``, always included where their
       library is checked, the first being R5's
       (``tests/test_offgrid.py::test_repository_cases_hold_the_review_point``,
       ``test_case_joins_its_pair``, ``test_case_at_and_past_the_index_ends``).

13 Later findings of the same probe
===================================

The architecture's review record (section 9 of the design review of the
architecture) gives two more findings to the probe of R9, which mapped the
surface of inv_1's tables and the measurement with 17 simulation set-ups of the
same points. The probe was not repeated here. The findings are listed in the
following table, with this project's fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - R11
     - The transition index stopped below what the cells drive.
     - At 0.40 V the index topped at 219 µs, while inv_1 and nand2_1 drive
       rising outputs of 459 to 462 µs into 160 fF, beyond the index from
       about 75 fF, so STA extrapolated the next cell's tables.
     - high
     - The index top is the largest output transition of any arc of the
       library at the load index top, with the input at the top itself, plus
       10%, found by drive runs before the tables
       (``tests/test_liberty.py::test_index_top_settles_on_its_own_output``,
       ``test_index_top_takes_the_largest_output_of_any_cell``,
       ``test_index_top_that_does_not_settle``,
       ``test_index_top_drives_every_arc_at_the_load_top``). Every input pin
       carries ``max_transition`` at the top and every output
       ``max_capacitance`` at the load top. The delivery refuses a library
       whose output transitions exceed the index top of any of its tables or
       its pins' limits
       (``tests/test_deliver.py::test_transition_just_inside_the_index``,
       ``test_transition_just_past_the_index``,
       ``test_max_transition_at_and_past_the_index_top``,
       ``test_max_capacitance_at_and_past_the_load_top``,
       ``test_old_index_is_refused``), and the stage keeps the old library
       when it does
       (``tests/test_cli.py::test_library_that_does_not_cover_its_transitions_keeps_the_old_one``).
   * - R12
     - Too few time steps across fast edges.
     - One maximum step per transient (160.6 ns at 0.40 V) left 5 to 8 steps
       across a 0.5 µs edge at the table's fast corner, which read up to 3.1%
       high, and about 1.45 points of the off-grid check's worst slew figure
       of 3.43% came from it.
     - medium
     - Every table, centre, drive and off-grid copy is counted in its raw file,
       and a copy with fewer than 50 time points between its slew crossings
       is simulated again alone at a fiftieth of its measured transition,
       halving the step until it has them or failing
       (``tests/test_measure.py::test_edge_points_counts_the_inside``,
       ``tests/test_edge_points.py::test_copy_just_under_the_count_runs_again_and_one_at_it_is_kept``,
       ``test_short_copies_are_replaced_by_their_lone_runs``,
       ``test_lone_runs_that_stay_short_are_an_error``,
       ``test_edge_without_a_20_percent_crossing_fails``,
       ``tests/test_offgrid.py::test_copy_under_the_edge_points_is_run_again``,
       ``test_rerun_still_short_after_its_tries``,
       ``test_edge_without_its_first_crossing``). The fast corner of inv_1 at
       Ln 0.18 µm (A→Y fall, smallest transition and load at 0.40 V) agrees
       within 0.5% with a single copy at a quarter of the step, simulated from
       a deck the test writes
       (``tests/test_edge_points.py::test_fast_corner_of_inv_1_against_a_run_at_a_quarter_of_the_step``).

The crease in inv_1's falling output transition at 0.40 V that needs the extra
index points of R9 lies where the input ramp ends during the output swing. Where
the input and output transitions are equal the surface is smooth.

14 Review of the stop-time cut
==============================

Cutting the table transients by stop time changes how the plan's sentence "one
session fills one table" (architecture section 9.2) is carried out, so it was
given to one reviewer who had no part in it, at commit e465db3. The reviewer ran
single transients of inv_1 and nand2_1 at 0.30, 0.40 and 1.80 V and read the
records of the Liberty runs before and after the cut, and did not run the whole
stage. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 30 8 35

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix and cover
   * - T1
     - A table value depends on which transient its copy lands in, because the
       copies share the solver's convergence test and the default absolute
       current tolerance (1 pA) is close to the switching currents.
     - The same inv_1 copy alone and in a transient of 85 differed by up to
       0.099% in delay at 0.40 V (6.0 µs, 37.8 fF), and 45 of 2,846 values of
       the CI sample moved by more than 0.01% with the cut. The worst centres
       sit at +2.42% to +2.49% against the 2.5% rule, so a split could move.
     - medium
     - ``abstol=1e-15`` in ``decks/liberty_table.sp`` and
       ``decks/liberty_rerun.sp``. A copy beside twelve companions must equal
       the copy alone within 0.01%; at 1 pA it differed by 0.06%
       (``tests/test_edge_points.py::test_copy_beside_companions_equals_the_copy_alone``).
   * - T2
     - The stop estimate took the slower inv_1 edge for both output edges, so
       falling outputs ran far past their settling.
     - inv_1 A→Y fall at 1.37 µs and 160 fF settled at 0.036 of its estimate.
     - medium
     - Each output edge takes its own calibration delay and slew
       (``tests/test_liberty.py::test_stop_estimate_takes_its_own_output_edge``,
       ``test_stop_per_load_of_each_edge``).
   * - T3
     - The margin of the estimate on the short side was about 1.2, and a
       doubling was forgotten by the next round.
     - Settling reached 0.83 of the estimate (nand2_1 B→Y rise at 508 µs and
       3.4 fF), and with a stand-in that settles at 1.5 times the estimate
       every round doubled again.
     - low
     - Later estimates of an arc are scaled to lie 1.25 times past the latest
       settling seen, never below the estimate
       (``tests/test_liberty.py::test_stop_scale_follows_the_latest_settling_seen``).
   * - T4
     - The session cost of 150,000 copy-steps was not measured.
     - A fit over the 92 table transients of the 0.40 V sample gave 4.07 s a
       session and 14.6 µs a copy-step, about 280,000 copy-steps.
     - low
     - 250,000 copy-steps, with the fit named in ``doc/datasheet.rst`` section
       3.3.
   * - T5
     - The drive runs were mostly model loading.
     - 16 one-copy sessions per library, 3.6 to 4.3 s each.
     - low
     - One transient per cell holds a copy of every arc
       (``tests/test_liberty.py::test_index_top_drives_every_arc_at_the_load_top``).
       Since R16 the table transients of every arc and cell of a library are
       shared and cut together (section 16).
   * - T6
     - The plan's text no longer describes the batching.
     - Architecture sections 8, 9.2 and 14 still speak of one transient per
       table, a stop cap in stage delays and a cost per copy.
     - low
     - Open. The architecture is not the project's to edit, so the design as
       built is described in ``doc/datasheet.rst`` sections 3.1 and 3.3.

15 Noise tables
===============

The findings of the review of the noise tables are listed in the following
table. The review read the noise modules, decks, study tool, tests, spec rows and
datasheet section 7, and ran the check on two flavours, small generator-split
decks and the fast tests.

.. list-table::
   :header-rows: 1
   :widths: 6 20 34 8 32

   * - ID
     - Finding
     - Evidence
     - Severity
     - Fix and cover
   * - N1
     - Most of the 10 MHz density is no channel noise.
     - nfet_01v8 at L 0.18 µm, W 1.00 µm, VDS 0.4 V: the 10 MHz density is 46.6
       times the channel part at VGS 0.1 V, where the drain resistor gives 81%.
       57,416 of 97,461 grid points were flagged.
     - high
     - Kept as the method defines sid_thermal, the drain-current density at
       10 MHz. Datasheet section 7.2 says what sets it where it is not flat, and
       ``NoiseTable.flat`` answers for a query
       (``tests/test_noise.py::test_flat_around_a_flagged_point``). A
       channel-only quantity would change architecture section 4.2, which is not
       the project's to edit.
   * - N2
     - The check missed 5% across L.
     - 5.94% on nfet_01v8_lvt (L 0.316 µm, VGS 0.1823 V, VDS 0.4118 V) and
       7.82% on nfet_01v8 before the thermal parts were split.
     - high
     - Thermal parts interpolated apart, and lengths gained at the midpoints of
       L intervals that missed 3% (``tools/noise_grid_study.py --axis L``).
       Worst now 2.72%, spec rows ``offgrid_sid_thermal`` and
       ``offgrid_sid_flicker``.
   * - N3
     - Points that missed move away when the grid changes.
     - The 7.82% point was no longer drawn after the gate points changed.
     - medium
     - Named cases at fixed coordinates in ``tests/cases/noise_cases.toml``,
       checked beside the drawn points
       (``tests/test_noisecheck.py::test_committed_cases_are_read``).
   * - N4
     - The direct flicker reads the generator that the table reads.
     - A fit of white plus F/f^ef to the total at 1, 10 and 100 Hz matched the
       generator within 0.012% at 14 biases.
     - medium
     - The fit was tried and fails below threshold, where the total rises from
       1.36e-45 A²/Hz at 1 Hz to 6.24e-43 A²/Hz at 100 Hz. The direct side
       reads the generator under its own vector name and squares it itself. The
       thermal comparison uses ngspice's output spectrum alone. Open as a
       shared dependence on ngspice's generator.
   * - N5
     - The stage may pass its 3 min allowance.
     - Estimated 4 to 4.5 min on two cores.
     - medium
     - Sessions cut to 24 instances, which more than halves the cost per
       instance. The measured CI share is given with the change.
   * - N6
     - Datasheet section 7 claimed what the code and runs did not show.
     - Body rather than drain resistors named, the flat range put near
       threshold, an old worst figure, and the fault described as unsquared
       spectra, which would stop the derivation.
     - medium
     - Section 7 rewritten from the runs of this change.
   * - N7
     - Every noise look-up rendered and hashed the session decks.
     - 0.09 to 0.25 s per call.
     - low
     - Decks and keys kept per flavour and grid in ``noise.derived``.
   * - N8
     - Test gaps.
     - No pytest runs a pMOS noise session, and the check's comparison and
       route code run only on ngspice data.
     - low
     - Open. The pMOS session is covered by the ``noise_pfet_01v8`` and
       ``noise_pfet_01v8_hvt`` benches only.


16 CI budget
============

R16 comes from the architecture's own review record (section 10 of the design
review of the architecture, with its review findings V1 and V2 of section 11,
which are not the V1 and V2 of section 8 here). Its fix was read on branch
``flavour-benches`` at commit 5431bbb by one reviewer who had no part in it.
The reviewer read the whole diff from 4023fe2 of every code, configuration and
test file and the datasheet diff, skimmed the rest of the documents, ran the
changed test files, the derivation of both commits on the cached runs of all
four flavours, the two table faults in patched clones, the final-step case at
16 stop times and one 0.40 V drive round at three worker counts, and read
signoff's fault and copy code to see how ``needs`` is taken. The reviewer did
not read ``offgrid.py``, ``liberty/checks.py``, ``deliver.py`` or the Liberty
writer. The findings (Q1 to Q6) and R16 are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 20 34 8 32

   * - ID
     - Finding
     - Evidence
     - Severity
     - Fix and cover
   * - R16
     - CI had no room left for the method.
     - A clean clone of 4023fe2 took 38 min 34 s on two cores. The three table
       faults rebuilt all four flavours, 617 copies at 0.40 V were run again
       alone for too few edge points, and refinement took 42 sessions.
     - high
     - The device and noise benches and rows are split by flavour
       (``tools/devices_spec.py``, ``tests/test_devices_spec.py``), and each
       table fault builds and checks one flavour and names the cached runs it
       reads in ``needs``. Derivation handles every instance and run at once,
       with every stored array equal bit for bit to 4023fe2's on all four
       flavours. Liberty steps are chosen ahead and the table transients of
       every arc and cell are cut together (datasheet section 3.3). pytest runs
       on two workers. A clean clone of 5431bbb took 27 min 27 s on two cores
       with GATE PASS, step by step in datasheet section 5.4.
   * - Q1
     - The cut of the table transients depended on ``--jobs``.
     - The eight drive copies of the first round went into 1, 2 or 4
       transients at 1, 2 or 8 workers, and the next index top moved in its
       eighth digit, so a fault built with ``--jobs 2`` could not reuse the
       main job's cached runs.
     - low
     - The cut is balanced for two workers whatever ``--jobs`` is
       (``tests/test_liberty.py::test_cut_does_not_depend_on_the_workers``).
   * - Q2
     - The expected-edge bound rested on a claim the sample breaks.
     - inv_1's fall transition at 0.5 fF grows 1.67 times for an input 1.64
       times longer, and the bound reached 1.11 times the value.
     - low
     - The datasheet and docstring state the assumption as rough, and every
       point of the committed sample must keep its bound inside the step
       margin
       (``tests/test_edge_points.py::test_expected_edge_of_every_committed_point_keeps_its_points``).
       Edge points are counted after every run in any case.
   * - Q3
     - The datasheet cited the wrong test file for the 1.80 V start.
     - The test had moved to ``tests/test_final_step.py``.
     - low
     - Citation fixed in datasheet section 3.3.
   * - Q4
     - Stale statements in this table and the datasheet.
     - V4 still gave 85 copies, T5 a session per arc, N8 and datasheet
       section 4 a single ``devices`` and ``noise`` bench, and V1 cited
       ``test_each_edge_writes_its_own_index``, which commit e465db3 had
       removed.
     - low
     - V4, T5, N8 and section 4 updated. The test is restored
       (``tests/test_liberty.py::test_each_edge_writes_its_own_index``).
   * - Q5
     - The 1.80 V start test's end-time assertion could not fail.
     - It compared the run's end with the stop before ``final_time`` moved it,
       within pytest's default 1e-12 s absolute tolerance on a 41 ps run.
     - low
     - Both final-step tests compare the run's end with the deck's own stop
       time at a relative tolerance of 1e-9 (``tests/test_final_step.py``).
   * - Q6
     - Flavours named after the options were refused.
     - ``check devices --jobs 2 nfet_01v8`` stopped with "unrecognized
       arguments".
     - low
     - Flavours are taken before and after the options, and other stray words
       are still refused
       (``tests/test_cli.py::test_flavours_before_and_after_the_options``,
       ``test_unknown_words_are_refused``).

The reviewer also found that signoff takes every configuration string that
holds a slash as a path it may copy, with ``*`` reaching across slashes, so the
``needs`` of all faults together decide what every fault copy carries past
3 GB, and a narrower ``needs`` on one fault narrows nothing.

17 Weak-inversion fits
======================

Stage 3 changes the method's law and ranges (datasheet section 8). Its design
and code were read on branch ``fits`` at commit 21a049d by one reviewer who had
no part in them. The reviewer read the fit modules, their tests, ``checks.py`` and the diffs
of the configuration, tables, command, plot, signoff, pending and fault files in
full, skimmed the README, test and gate diffs, ran the changed test files and the
CI fit bench on cached runs, and probed the law at 36 direct points of its own
inside the claimed ranges (worst +2.18%), the on-current at VGS = VDS, other
law terms, the chain's DC levels and the planted fault in a patched copy
(``fit_law_worst`` 24.26%). The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 20 34 8 32

   * - ID
     - Finding
     - Evidence
     - Severity
     - Fix and cover
   * - F1
     - K reads the law at VGS = VDD, above its gate range.
     - At VGS = VDS = 0.6 V the law gives 2.27 times the direct current of
       nfet_01v8 (W 0.65 µm, Ln 0.18 µm) and 4.27 times that of pfet_01v8_hvt
       (W 1.00 µm, L 0.15 µm), which makes the fitted delay 57% to 67% short
       at 0.60 V.
     - medium
     - Kept, because the method's delay law is defined so. Each K entry names
       its driving law and ``on_current_extrapolated_above_v``, the datasheet
       states it (section 8.2), and the miss stands as ``rb:fit:delay_law``.
   * - F2
     - n moves with VDS, and η₂ does not follow it.
     - With a VGS·VDS term the law held nfet_01v8 at W 0.65 µm and L 0.15 µm
       within 2.34% from −0.2 to 0.40 V, where the branch's law holds up to
       0.09 V.
     - medium
     - Not taken, because the energy model needs one n per device. The
       narrower range is written and played back, and the probe is given in
       datasheet section 8.1.
   * - F3
     - Narrowing from the top leaves pfet_01v8 at L 0.15 µm with no I_L.
     - The gate tops are −0.06 to −0.01 V at 9 fits, and the plot drew I_L
       there anyway.
     - medium-low
     - The plot leaves out I_L outside a range, and ``rb:fit:pfet_01v8_leakage``
       holds the nine fits.
   * - F4
     - The bench never read the ``fits.json`` it signs off.
     - The build's file lacked ``fit_tolerance_pct``, which the code of the
       bench writes, and nothing noticed.
     - medium
     - The bench requires the written file to equal a refit and fails on a
       missing or unreadable one
       (``tests/test_fit.py::test_written_fits_must_equal_a_refit``,
       ``test_missing_or_garbled_fits_fail``).
   * - F5
     - ``fits.json`` left out what the energy model will need.
     - No C_g per supply, no driving law, no units or bias names.
     - medium-low
     - Each delay gives ``capacitance_f``, each K its ``driver``, each fit its
       polarity and bias names, and the file its units.
   * - F6
     - C_g leaves out inv_1's wiring and uses the tables' diffusion.
     - About 0.7 fF of wiring on a 2.4 to 2.6 fF node, and AD 0.1885 µm²
       against the cell's 0.169 µm².
     - medium-low
     - Kept as the issue defines C_g, and stated in datasheet section 8.2, so
       that the energy model does not count the wiring twice.
   * - F7
     - The pending row did not match the run it cites.
     - It gave 22% to 88% long at 0.20 V and a negative delay that the CI run
       does not have.
     - low-medium
     - Reworded with the figures of ``rockbottom check fit --config
       configs/ci.toml``.
   * - F8
     - The datasheet section that ``law.py`` cites did not exist.
     - The datasheet ended at section 7.
     - low-medium
     - Section 8 written.
   * - F9
     - The step cap could not bind.
     - Three doublings of a first stop within the spread of 4 reach at most
       about 67,300 maximum steps, under the cap of 200,000, and a DC level
       near the other rail was reported only as unsettled.
     - low
     - A session doubles its stop while it stays within the cap, so the cap is
       the only bound, and a level nearer the other rail is an error of its own
       (``tests/test_fit.py::test_a_session_past_its_step_cap_is_an_error``,
       ``test_stage_delay_from_a_waveform``).
   * - F10
     - Some tests could pass on a wrong implementation.
     - Constant capacitances, K fits in one order only, no test of the worst
       residual or of a zero delay, a settle case 1.1 mV past its band, and a
       gate case on a row that does not exist.
     - low
     - A capacitance in VGS·VDS that moves when a bias is taken along the wrong
       line, both orders of the K fits and of the residuals, a zero delay, a
       settle case 1 µV either side of its band, and the gate cases of the real
       rows (``tests/test_fit.py``, ``tests/test_gate.py``).
   * - F11
     - Nothing checked that lmfit ends within the tolerance that chose the range.
     - The worst residual was 2.4973% against 2.5%.
     - low
     - A fit that ends past it is an error.
   * - F12
     - The nMOS of the second routes falls back to the first fitted length.
     - A configuration without Ln 0.18 µm takes its first length.
     - low
     - Kept. The bench names the device of each route in its output and in
       the summary.

The reviewer found no fault of sign or unit in the pMOS magnitudes, U_T, the
bias lines of C_g or the off-grid draw, and the seven CI chain sessions took 4.8
to 7.8 s each.

