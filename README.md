# umpassadder

A study, and a usable library, of rival **pass-transistor adder topologies** in SKY130
thick-oxide devices (`sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5`, L >= 0.5 um,
VDD = 3.3 V) for small 3.3 V arithmetic beside 5 V drivers, where yield matters most.

From a shared BDD of an n-bit adder (ripple order, or carry-select after partial-diagram
replacement, after Lee, Taki, Uda and Kitamura: `docs/references/000_*.txt`) the slices
are mapped onto our own leaf cells (NMOS pass nodes N1/N2/N1B, CMOS-TG nodes C1/C2/C1B,
restoring inverters with pfet keeper x1/x2/x4, input inverter, tie, tap, end), proved
with z3, placed and routed as pitch-matched bit slices by an OR-Tools CP-SAT model, and
compared after Magic extraction in ngspice against a static 28-transistor mirror adder.

## Set-up and the two commands

On a fresh machine of the `chip` kind (Debian 13, magic / netgen / klayout / ngspice /
openroad / sta on PATH, the kit at `$PDK_ROOT`), from the repository root:

```sh
make run     # main job: build, extract, simulate (tt, ss) and compare the 4-bit slices
make test    # the test suite (what .ci/run runs)
```

Both create `.venv` (Python 3.11) and install the pinned packages from PyPI
(`pyproject.toml`), and install graphviz from Debian if `dot` is missing.  `make run`
(`umpassadder run`) builds the seven slices into `build/` (not committed), simulates each
on all 512 vectors at tt and ss, writes `reports/compare.md`, `reports/sim/`,
`reports/bench/` and rewrites the results block at the end of this file.

Tools this was checked with: Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice-45,
OpenROAD 26Q2, OpenSTA 3.1.0, Yosys 0.69, Icarus Verilog 13, Z3 4.13.3 (and z3-solver
5.5 from PyPI), graphviz.  A missing tool stops the step that needs it with one line
naming it (`umpassadder: missing tool: 'magic' is not on PATH ...`, exit code 3).

Packages: ortools (CP-SAT), z3-solver, klayout (the Python module, for the GDS checks),
matplotlib and numpy (plots, waveform reading); pytest, pytest-xdist and filelock for
the tests.  The issues suggest a maintained characteriser for Liberty (CharLib): PyPI's
`charlib` 1.0.0 pins numpy<2, which breaks ortools, so the Liberty files come from our
own ngspice benches instead (why and how: `docs/liberty.md`).

## What is where

| folder | what |
|---|---|
| `src/umpassadder/tech/` | the relaxed-rule table (`rules.py`: every rule with its ID, kit value and margin), the pitch / abutment contract (`pitch.py`), layer names, where cuts fit (`cutfit.py`) |
| `src/umpassadder/logic/` | adder function, shared BDD with complement edges, partial-diagram replacement, switch networks, z3 proofs |
| `src/umpassadder/cells/` | one folder per leaf cell: generator (`__init__.py`), hand-written CDL, committed `.mag`; the grid template (`builder.py`) |
| `src/umpassadder/slices/` | BDD to cells (`mapping.py`), CP-SAT place and route (`cpsat.py`), greedy solver, drawing, the post-route redundant-cut pass (`redundant.py`), slice CDL |
| `src/umpassadder/verify/` | Magic DRC / extraction, netgen LVS, kit KLayout deck, our relaxed deck, single-cut counter, XOR against the kit, arrays and stacks, planted faults |
| `src/umpassadder/sim/` | ngspice benches: cells, slices (all vectors), the paper's series test circuit, comparison |
| `src/umpassadder/views/` | LEF, Liberty, Verilog, datasheets, the OpenROAD block |
| `docs/` | references (copied by `make references`), the pitch contract, BDD and Liberty notes, datasheets |
| `reports/` | generated reports and pictures (only from commands) |

## Commands

```sh
umpassadder run [--out build] [--jobs N]          # the main job (what make run calls)
umpassadder bdd --bits 4 --order msb-first --replace-isomorphic [--dot f.dot]
umpassadder prove csa4 --style nmos [--fault swap-select-data]
umpassadder prove --cells [CELL ...] [--cdl FILE]        # each cell from its CDL transistors
umpassadder prove csa4_hybrid --transistors             # a slice's flat transistors = adder
umpassadder build csa4 --style hybrid [--contacts 2] [--solver cpsat|greedy] [--out build]
umpassadder check cells | faults | slices
umpassadder sim csa4_hybrid --corners tt,ss --vdd 3.3
umpassadder compare ripple4_nmos csa4_nmos csa4_tg csa4_hybrid mirror4
umpassadder bench series
umpassadder views [--check]; umpassadder liberty [--check]; umpassadder sta; umpassadder block
umpassadder datasheets
```

## Design choices worth knowing

- **Restoring points.**  A chain of pass nodes ends in a restoring inverter whose pfet
  keeper (w 0.42, l 1) the chain must overpower when it pulls low.  The ripple BDD puts
  8 pass nodes in series (2 per bit); with 8 NMOS nodes the keeper won and 36 of 560
  vectors of ripple4_nmos failed at tt.  The mapper therefore restores the data inputs
  of any node that would make a chain longer than 4 (`SERIES_MAX`, `slices/mapping.py`),
  the same way it restores the data of a carry-select node (paper sec. 7.1).
- **Hybrid on a ripple chain is NMOS.**  The paper's rule gives TG only to nodes whose
  select is a late carry or whose load is large; every node of the restored ripple chain
  is in a series chain of 3 or more, so `ripple4_hybrid` draws exactly `ripple4_nmos`.
  `sim`/`compare` notice identical layouts and simulate them once.
- **Reduced swing.**  An NMOS pass node reaches about 2.2 V at 3.3 V (tt).  The level
  every such node must reach in any slice is stated once (`cells.library.SWING_MIN_V`:
  1.9 V tt, 1.8 V ss, at least 0.35 V above the restoring inverter's 1.41 V switching
  threshold) and checked on every vector by `umpassadder sim`.
- **Two cuts wherever two fit** (yield): the generators double every contact they can,
  CP-SAT maximises redundant mcon/via1 pads, and a post-route pass adds a second cut
  wherever the drawn metal already holds two (`slices/redundant.py`).  The single-cut
  check (contacts and vias) must report zero on every cell and slice.

## Benchmarks and CI

Measured on this machine (8 cores); the CP-SAT and simulation figures are repeated by
`make run` (results block below).

- `umpassadder build csa4 --style hybrid` (CP-SAT, 8 workers, fixed seed): 22 to 29 s of
  solve in our runs (build table below); the limit is `--time-limit` (deterministic
  seconds per solve), the objective is the number of doubled cuts.
- `umpassadder sim csa4_hybrid --corners tt` alone: see "Simulation speed" below (about
  150 to 190 s in our runs).  This misses the 2-minute target of the simulation issue:
  the full 560-step transient on the RC netlist takes 120 to 140 s of ngspice by itself
  at `trtol` 3 (chosen for 20 ps delay accuracy, `sim/slicesim.py`), and every ngspice
  runs on one thread (ngspice's default of 2 threads gained ~10 % alone but halved the
  throughput of parallel runs).
- CI (`.ci/run` = `make test` on a clean clone, venv included): 20.5 min wall, 456
  tests, on 2026-12-16.  The test modules share one build of the seven slices (conftest
  `slice_build`); the longest module is `test_sim_all.py` (all seven slices x tt/ss x 512
  vectors with the RC check, 20 min including the shared build), then the OpenROAD
  block (11 min) and the Liberty regeneration (11 min) running beside it.

## Results

What the table below says (from `make run`; reports/compare.md has the paper's Table 1
beside it): in SKY130 thick-oxide devices at 4 bits, every pass-transistor slice is
2.3 to 2.8 times the area of the mirror-adder slice and takes 1.7 to 2 times its energy
per operation; only csa4_tg matches its delay (0.98), and carry-select takes about 37 %
off the ripple slices' delay.  The paper's advantage (HYBRID-CSA area 0.77, ED 0.69 against a CMOS
carry-lookahead adder, 32 bits in 0.35 um) does not carry over: the thick-oxide pass
devices need a restoring inverter with keeper on every chain, and the select inverters
and restoring points cost more than a 28-transistor mirror cell at this pitch.  The
series bench points the same way: on the pass input TG is faster than NMOS at every load
above 10 fF in SKY130 HV, the reverse of the paper's Fig. 6.

<!-- results:begin -->

Written by `make run` (`umpassadder run`, 16 min on 8 cores); every figure below comes from that run.

### Build (CP-SAT, fixed seed and workers)

| slice | size um | area um^2 | transistors | CP-SAT status | doubled cuts | solve s |
|---|---|---|---|---|---|---|
| ripple4_nmos | 67.62 x 20.24 | 1368.6 | 141 | OPTIMAL | 117 of 119 | 23.2 |
| ripple4_tg | 53.82 x 20.24 | 1089.3 | 173 | OPTIMAL | 97 of 120 | 42.8 |
| ripple4_hybrid | 67.62 x 20.24 | 1368.6 | 141 | OPTIMAL | 117 of 119 | 24.4 |
| csa4_nmos | 66.70 x 20.24 | 1350.0 | 156 | FEASIBLE | 155 of 177 | 26.8 |
| csa4_tg | 60.26 x 20.24 | 1219.7 | 207 | OPTIMAL | 143 of 173 | 27.6 |
| csa4_hybrid | 66.70 x 20.24 | 1350.0 | 166 | FEASIBLE | 140 of 182 | 29.1 |
| mirror4 | 23.92 x 20.24 | 484.1 | 112 | OPTIMAL | 18 of 20 | 0.2 |

### Simulation speed

`umpassadder sim csa4_hybrid --corners tt` alone: 191.8 s wall (extraction, RC check and all 512 vectors; ngspice rc netlist), PASS.

### Slices: all 512 vectors on the extracted layout (reports/compare.md)

| slice | area_um2 | transistors | delay_tt_ps | c0_c4_tt_ps | energy_tt_pJ | ed_tt_pJns | delay_ss_ps | c0_c4_ss_ps | energy_ss_pJ | ed_ss_pJns | single_contacts | single_vias | single_cuts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1369 | 141 | 4528 | 3798 | 5.849 | 26.48 | 5224 | 4476 | 5.808 | 30.34 | 0 | 0 | 0 |
| ripple4_tg | 1089 | 173 | 3881 | 3741 | 6.083 | 23.61 | 4457 | 4306 | 5.974 | 26.63 | 0 | 0 | 0 |
| ripple4_hybrid | 1369 | 141 | 4528 | 3798 | 5.849 | 26.48 | 5224 | 4476 | 5.808 | 30.34 | 0 | 0 | 0 |
| csa4_nmos | 1350 | 156 | 2838 | 1669 | 5.269 | 14.95 | 3322 | 1948 | 5.211 | 17.31 | 0 | 0 | 0 |
| csa4_tg | 1220 | 207 | 2396 | 1392 | 5.997 | 14.37 | 2719 | 1572 | 5.864 | 15.94 | 0 | 0 | 0 |
| csa4_hybrid | 1350 | 166 | 2883 | 2208 | 5.693 | 16.41 | 3342 | 2660 | 5.575 | 18.64 | 0 | 0 | 0 |
| mirror4 | 484.1 | 112 | 2444 | 2161 | 3.061 | 7.48 | 2704 | 2395 | 3.018 | 8.161 | 0 | 0 | 0 |

Ratios to mirror4:

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.26 | 2.83 | 1.85 | 1.91 | 3.54 |  | 1.93 | 1.92 | 3.72 |
| ripple4_tg | 1.54 | 2.25 | 1.59 | 1.99 | 3.16 |  | 1.65 | 1.98 | 3.26 |
| ripple4_hybrid | 1.26 | 2.83 | 1.85 | 1.91 | 3.54 |  | 1.93 | 1.92 | 3.72 |
| csa4_nmos | 1.39 | 2.79 | 1.16 | 1.72 | 2 |  | 1.23 | 1.73 | 2.12 |
| csa4_tg | 1.85 | 2.52 | 0.98 | 1.96 | 1.92 |  | 1.01 | 1.94 | 1.95 |
| csa4_hybrid | 1.48 | 2.79 | 1.18 | 1.86 | 2.19 |  | 1.24 | 1.85 | 2.28 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

### The paper's pass-node chains (reports/bench/series.md)

![Fig. 6(a)](reports/bench/series_fig6a.png) ![Fig. 6(b)](reports/bench/series_fig6b.png)

### tt
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = 5, -32, -101, -169, -233 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (5 -> -233 ps; mean NMOS delay 1089 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 23, 67, 153, 237, 323 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -51, n=2: -80, n=3: -101, n=4: -111 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 87, n=2: 119, n=3: 153, n=4: 178 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 17.5 s)
### ss
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = -4, -47, -136, -221, -302 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (-4 -> -302 ps; mean NMOS delay 1259 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 40, 94, 202, 306, 410 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -62, n=2: -104, n=3: -136, n=4: -157 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 108, n=2: 152, n=3: 202, n=4: 243 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 20.1 s)

<!-- results:end -->
