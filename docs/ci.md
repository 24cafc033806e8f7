# CI: what the test suite costs and why it is built as it is

`.ci/run` runs `make test` (`pytest -q -n 8 --dist loadfile --no-loadscope-reorder
tests`) on a clean clone,
fails on any failed, errored or skipped test, and prints the list of figures not yet met.

## Wall time

CI wall time on a clean clone, 8 cores: **28.7 min**

The latest measurement: `HOME=$(mktemp -d) bash .ci/run` (`time`) on a clean clone of
main at commit 0bf1ebd, 2026-12-18, alone on the machine: 28 min 40 s wall, 193 CPU-min
user; pytest 1692 s, 2394 passed, 0 skipped.  It added the damaged copies' fixed list on
all seven slices, the garbled-input tests, the patches, and the 32-bit macros:
csa32_hybrid built, signed off and its two damaged copies simulated (test_macro32, 785
CPU-s on one worker, 997 s), mirror32 stacked and signed off (test_mirror32).  At
a961df3 the same suite less those two modules took 35 min 0 s on a machine shared with
32-bit macro builds for its first 20 minutes (2372 passed).  At 6afd338: 22 min 16 s
wall, 145 CPU-min user; pytest 1315 s, 2247 passed, 0 skipped (the LVS damage list on
every cell and slice and the port-order tests added).  Before it, at 7b70c70: 27 min 25 s wall, 178 CPU-min, 1624 passed, on a
machine that other work shared at its start.  It added the 8-bit conditional-sum macro (csa8_hybrid built
once, its sign-off, both damaged copies and its ngspice sign-off at tt and ss:
test_macro, test_macro_sim, test_macro_report).  Earlier measurements, each on a clean
clone: 24 min 37 s at ede2ca0 (quiet machine, 155 CPU-min, 1549 passed); 29 min 37 s at
fe75115 (a `make run` shared the machine at low priority for its first 20 minutes); 41
min 22 s at 00e98c4 beside the 32-bit comparison's simulations (221 CPU-min; there the
cell Liberty regeneration at four corners took 3256 CPU-s, the slices on all 512 vectors
3412, the slice Liberty regeneration 1930); 64.4 min for commit 741924e's run, which
failed (the cell Liberty re-simulation at ss 4.5 V found the step-control error
described in docs/liberty.md; its cell Liberty regeneration alone took 11967 CPU-s,
which the step control and the separate pin-capacitance deck cut to 3256); 21 min 28 s
at 73f3352 (127 CPU-min, 1379 passed) after the restructuring below; 30.1 min at
3fac583.
reports/unmet.md carries the same figure (tests/test_unmet.py fails when the two
differ).  The costs below are CPU seconds, which other work on a shared machine hardly
moves.

## Where the time went

Two things made the suite slow, apart from the work it must do:

1. **Oversubscription.**  Each of the 8 xdist workers started process pools of
   `os.cpu_count()` processes (cell checks, cell simulations, Liberty, re-simulation,
   damaged copies, slice simulations), the kit deck ran with 8 threads, OpenROAD with 8
   and every CP-SAT solve with 8: up to 64 tool processes for 8 cores (load average 30 in
   one CI run).  The work does not grow with that, but every process waits its turn
   and memory fills; and xdist's default order started the one-test regeneration
   modules, the costliest, last.
2. **The same steps computed in several modules.**  Every cell's simulation at tt and
   ss ran twice (test_check_cells through `check cells`, and test_cellsim), the flop's a
   third time in test_flop; the flop's layout checks and its damaged copies (f),
   (g) twice, its Liberty characterisation (the costliest cell: setup and hold searched
   over a 3 x 3 grid of slews) twice (test_liberty's regeneration and test_flop), the
   relaxed deck and the single-cut count of every cell between tap cells twice
   (test_check_cells and test_klayout_checks), and test_datasheets placed ripple4_nmos
   with CP-SAT again although the session had built it.

## How it is built now

* **Tool slots** (`src/umpassadder/cores.py`, switched on by `tests/conftest.py`).  The
  controller makes one slot folder for the session; every tool process (each
  `tools.run`: Magic, netgen, KLayout, OpenSTA, yosys; each ngspice; each CP-SAT solve
  of the slice build) first locks one of `UMPA_SLOTS` (default: the cores) slot files
  and holds it while it runs.  However many pools the workers start, at most that many
  tools run at once, and a pool that finds the machine idle uses all of it.  The kit
  deck asks for as many threads as slots are free (and holds them); OpenROAD (8 threads
  by its script) holds every free slot while it runs.  A thread already holding a slot
  never waits for another (no deadlock; the few decks `slicesim` starts side by side
  may exceed the bound by two).  Pools are sized by `--jobs`, `UMPA_JOBS` or the cores.
  Setting `UMPA_SLOTS_DIR` and `UMPA_SLOTS` from outside makes several sessions share
  one budget (how the figures below were measured on a shared machine: 3 slots).
* **Shared steps** (`tests/session_cache.py`): computed once per session by whichever
  worker asks first, under a file lock in the session's base temporary folder, pickled
  for the others; nothing is kept between sessions.
  - `slice_build`: the seven slices built and checked (`check slices`);
  - `cells_run`: `check cells` on every cell at tt and ss (static checks between tap
    cells, the abutment array, the kit XOR, one simulation per cell and corner), read by
    test_check_cells, test_cellsim, test_flop, test_klayout_checks and test_datasheets;
  - `cell_faults`: the damaged cell copies of tests/faults/cells.py, one process each
    (cell faults (a)-(e) checked in test_check_cells, the flop's (f), (g) in test_flop);
  - `slice_faults`: the fixed list of tests/faults/slices.py on each of the seven
    slices (a carry cut, one pass-node diffusion without contacts, one redundant cut
    removed), read by test_slices;
  - `cell_liberty`: the cells' Liberty characterisation (`liberty_cmd.generate`), read by
    test_liberty_regen (regeneration equals the committed files) and test_flop (the
    flop's tables, kept in the flop's `RawCell.char`).
  Every check still runs once per session; none was dropped or loosened.
* **Long modules split** so that `--dist loadfile` can run their halves on two workers:
  test_liberty (reading the committed files) / test_liberty_regen / test_liberty_resim,
  and test_slice_liberty (OpenSTA against ngspice) / test_slice_liberty_regen.
* **The CLI imports only the command it runs** (`cli.build_parser(only)`): importing
  every command costs 1.3 CPU-s (ortools, klayout, matplotlib), test_bad_input alone
  starts the CLI 189 times, and most commands need a fraction of it (test_bad_input: 1.3
  CPU-s a case on main, 0.7 now).
* **ngspice reads only the models a deck uses** (`sim/ngspice.trimmed`): every deck that
  read the kit's whole library (cell simulations, the Liberty characterisation, the
  re-simulation, the flop benches, the slice Liberty) now reads it reduced to the two
  g5v0d10v5 FET subcircuits (`sim/modellib.model_lib`, which the slice simulation
  already used): same section, parameters and model cards.  ngspice spent about 2.5 s of
  CPU reading the whole library in every process, and the cell checks and the Liberty
  benches start many short ones.  The numbers are the same to the last bit: the Liberty and slice
  Liberty regenerations still equal the committed files byte for byte, and umpa_n2,
  umpa_tie and umpa_dfxtp_x1 gave the same cellsim figures both ways.
* **Not cached: extraction.**  Magic extracts csa4_hybrid in 2.1 CPU-s with C, 1.7 with
  RC and 0.6 for LVS (measured here); a slice extracted again costs a few CPU-s, well
  under 1 % of a run, so no shared extraction cache was built.

## What each module costs

CPU seconds of each test module (its worker and the worker's finished child processes,
fixtures included; the conftest summary prints them as `CPU-s`, and `--costs FILE`
writes them as JSON), a shared step's on its own row (the summary charges it to the
module that happened to compute it; here it is taken out of that module's row).
Measured on the shared machine (load average 10 to 70) with `-n 2`, 3 tool slots
(`UMPA_SLOTS=3`, `UMPA_JOBS=3`) and the steps shared between the groups of modules run
side by side (`UMPA_TEST_SHARED`); CPU time grows somewhat under such load (shared
caches, memory bandwidth), so compare the columns with each other, not with a quiet
machine.  "main": the code before this work (its test_liberty held today's test_liberty,
test_liberty_regen and test_liberty_resim); "shared": with the shared steps, before the
reduced model library; "now": both.  The slice modules were not measured on main (the
run was stopped to free the machine); the restructuring left their work alone apart from
test_datasheets (no second CP-SAT placement of ripple4_nmos) and the split of
test_slice_liberty.

| module / shared step | tests | main | shared | now |
|---|---|---|---|---|
| step `cell_liberty` (cells' Liberty, tt + ss) | | | 3021 | 2535 |
| test_sim_all (7 slices x tt/ss, 512 vectors) | 17 | | 1185 | 1144 |
| step `shared_slices` (build and check 7 slices) | | | 863 | 895 |
| test_slice_liberty_regen | 1 | | 1695 | 812 |
| step `cells_run` (check cells, every cell, tt + ss) | | | 1018 | 619 |
| test_liberty_resim | 3 | | 1240 | 241 |
| test_sim_slices | 11 | | 250 | 234 |
| test_bad_input | 189 (main 149) | 190 | 136 | 136 |
| test_api (the example's CP-SAT placement) | 2 | 121 | | 124 |
| test_slice_liberty | 64 | | 162 | 90 |
| test_block | 8 | | 56 | 51 |
| test_synth | 5 | | | 41 |
| test_views_lef_verilog | 31 | | 43 | 39 |
| test_liberty | 86 | 4647 | 30 | 38 |
| test_bench | 4 | | | 25 |
| step `cell_faults` (the damaged cell copies) | | | 46 | 23 |
| test_klayout_checks | 87 | 47 | 13 | 16 |
| test_cells_regen | 40 | 15 | 15 | 15 |
| test_cellsim | 277 | 698 | 29 | 10 |
| test_slices | 15 | | 11 | 10 |
| test_cdl_proofs | 107 | 12 | 10 | 10 |
| test_datasheets | 4 | | 6 | 6 |
| test_check_cells | 18 | 1216 | 1 | 2 |
| test_flop | 16 | 540 | 0 | 0 |
| every other module (each under 5 CPU-s now) | | 38 | 13 | 13 |

The cell checks (test_check_cells, test_cellsim, test_flop, test_klayout_checks,
test_liberty and their steps) cost 7148 CPU-s on main and 3484 now; the whole suite now
costs about 7130 CPU-s: 14.9 min of 8 cores if every core were busy all the time, so
the 15-minute target is within reach only with the machine fully used and CPU seconds
no dearer than under this load; whether it is met needs a run of .ci/run on a quiet
machine.  What is left
is the work the checks are: the cells' Liberty characterisation (the flop's setup and
hold searches are its largest part, 145 CPU-s per corner), the seven slices on all 512
vectors at two corners, the slice Liberty regeneration, the slice build (CP-SAT).

## The order modules start in

xdist's `--dist loadfile` sends whole modules to workers; by default it orders them by
their number of tests, which put the one-test regenerations (the costliest modules)
last, so the run ended on them.  `make test` passes `--no-loadscope-reorder` and
`tests/conftest.py` (`START_ORDER`) sorts the modules by the costs above, a module that
computes a shared step before the modules that read it; test_session_cache checks that
every name there is a module.  The chain that bounds the wall time is the slice build
(7 CP-SAT solves, two at a time) followed by test_sim_all's longest slice simulation.
