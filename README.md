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
make run     # main job: build, check, extract, simulate (tt, ss) and compare the 4-bit slices
make test    # the test suite (what .ci/run runs)
```

Both create `.venv` (Python 3.11) and install the pinned packages from PyPI
(`pyproject.toml`), and install graphviz from Debian if `dot` is missing.  `make run`
writes build output to `build/` (not committed) and the reports to `reports/`.

Tools this was checked with: Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice-45,
OpenROAD 26Q2, OpenSTA 3.1.0, Yosys 0.69, Z3 4.13.3 (and z3-solver 5.5 from PyPI),
graphviz 2.42.  A missing tool stops the step that needs it with one line naming it
(`umpassadder: missing tool: 'magic' is not on PATH ...`, exit code 3).

Packages: ortools (CP-SAT), z3-solver, klayout (the Python module, for the GDS checks),
matplotlib and numpy (plots, waveform reading), pytest and pytest-xdist (tests).

## What is where

| folder | what |
|---|---|
| `src/umpassadder/tech/` | the relaxed-rule table (`rules.py`: every rule with its ID, kit value and margin), the pitch / abutment contract (`pitch.py`), layer names |
| `src/umpassadder/logic/` | adder function, shared BDD with complement edges, partial-diagram replacement, switch networks, z3 proofs |
| `src/umpassadder/cells/` | one folder per leaf cell: generator (`__init__.py`), hand-written CDL, committed `.mag`; the grid template (`builder.py`) |
| `src/umpassadder/slices/` | BDD to cells (`mapping.py`), CP-SAT place and route (`cpsat.py`), greedy solver, drawing, slice CDL |
| `src/umpassadder/verify/` | Magic DRC / extraction, netgen LVS, kit KLayout deck, our relaxed deck, single-cut counter, XOR against the kit, arrays and stacks, planted faults |
| `src/umpassadder/sim/` | ngspice benches: cells, slices, the paper's series test circuit, comparison |
| `src/umpassadder/views/` | LEF, Liberty, Verilog, datasheets, the OpenROAD block |
| `docs/` | references (copied by `make references`), the pitch contract, the BDD notes |
| `reports/` | generated reports and pictures (only from commands) |

## Commands

```sh
umpassadder bdd --bits 4 --order msb-first --replace-isomorphic [--dot f.dot]
umpassadder prove csa4 --style nmos [--fault swap-select-data]
umpassadder build csa4 --style hybrid [--contacts 2] [--solver cpsat|greedy] [--out build]
umpassadder check cells | faults | slices
umpassadder sim csa4_hybrid --corners tt,ss --vdd 3.3
umpassadder compare ripple4_nmos csa4_nmos csa4_tg csa4_hybrid mirror4
umpassadder bench series
umpassadder views [--check]; umpassadder liberty [--check]; umpassadder sta; umpassadder block
umpassadder datasheets
```

<!-- results:begin -->
Results appear here after `make run`.
<!-- results:end -->
