# umpassadder

A study, and a usable library, of rival **pass-transistor adder topologies** in SKY130
thick-oxide devices (`sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5`, L >= 0.5 um,
VDD = 3.3 V) for small 3.3 V arithmetic beside 5 V drivers, where yield matters most.

From a shared BDD of an n-bit adder (ripple order, or carry-select after partial-diagram
replacement, after "A Pass-transistor Logic Design Method for Adders and Application
Examples", secs. 3 and 7, in `docs/references/`) the slices
are mapped onto our own leaf cells (NMOS pass nodes N1/N2/N1B and N1SB/N2SB/N1BSB, CMOS-TG
nodes C1/C2/C1B/C1SB, restoring inverters with pfet keeper x1/x2/x4, input inverter, tie, tap,
end), proved with z3 (from the BDD and from the flat transistors), placed and routed as
pitch-matched bit slices by an OR-Tools CP-SAT model, and compared after Magic
extraction in ngspice against a static 28-transistor mirror adder.  Beside them sits a
static CMOS library on the same row template (inv/buf x1-x4, nand, nor, aoi/oai, xor,
xnor, mux2, maj3, half adder, D flip-flop; x2 drives of nand2, nor2, aoi21, oai21 and
maj3) that yosys and OpenROAD can use.

The shipped library is the tree `lib/umpa_hv/`, laid out as the kit lays out its own:

```
lib/umpa_hv/
  lef/      umpa_hv.lef: technology (units, SITE umpa_hv_site, layers with the kit's antenna
            rules, vias), every cell, every 4-bit slice; umpa_hv_tech.tlef: the technology alone
  lib/      umpa_hv_<tag>.lib (cells), <slice>_<tag>.lib (slices), from ngspice, one per
            corner: tag tt_3v30, ss_3v30, tt_5v00, ss_4v50
  verilog/  umpa_hv.v (cells, specify delays from the tt Liberty), <slice>.v
  cdl/      umpa_hv.cdl (cells' hand CDL, slice tops)      spice/  umpa_hv.spice
  mag/      the layouts of the cells and of the slices     maglef/  abstract views of both
  gds/      `make lib-gds` only, never committed
```

**What a flow reads.** Point OpenROAD (or any LEF/Liberty reader) at
`lib/umpa_hv/lef/*.lef` and at the Liberty files of **one** corner,
`lib/umpa_hv/lib/*_tt_3v30.lib` (or `*_ss_3v30.lib`, `*_tt_5v00.lib`, `*_ss_4v50.lib`: the
files are named `<library>_<process>_<supply>.lib`, as the kit names its own), and nothing
else:

```tcl
foreach f [glob lib/umpa_hv/lef/*.lef]        { read_lef $f }
foreach f [glob lib/umpa_hv/lib/*_tt_3v30.lib] { read_liberty $f }
```

`lef/*.lef` is one file, so the order a glob returns cannot matter: `umpa_hv.lef` opens
with the technology section and then holds every cell and slice macro.  Reading
`lib/*.lib` without a corner would load every cell four times; a multi-corner tool
reads each corner's glob under its own corner (OpenROAD: `define_corners tt ss`, then
`read_liberty -corner tt` of the tt glob and `-corner ss` of the ss glob).
`umpa_hv_tech.tlef` holds the same technology section alone: Magic reads it to merge a
routed DEF with the layouts of `mag/` (reading the macros too would replace the layouts
by their abstracts), and a flow that loads a technology LEF on its own may read it first
(OpenROAD 26Q2 then reports the repeated site as INFO ODB-0394 and reads the macros).
The OpenROAD block of this repository reads exactly these globs and signs off (Magic
DRC, the kit's KLayout deck, netgen LVS) from the tree alone: `mag/` for the layouts,
`cdl/umpa_hv.cdl` for the schematic (`tests/test_block.py` fails if any cell or slice
view is read from elsewhere).
**One port order.**  Each cell's pins come in one order in every view: its signal inputs
and outputs as its specification lists them, then VGND, VNB, VPB, VPWR
(`cells/library.pin_order`; umpa_tap: VGND, VPWR); a slice's are its mapped netlist's
(A0 B0 S0 ... C0 C4, then VGND VPWR; `slices/cdl.slice_ports`).  The hand CDL's
subcircuit line, the layout's port numbers, `cdl/`, `spice/`, the LEF, the Verilog (the
supplies last, under `USE_POWER_PINS`) and every corner's Liberty (the pins, then the
pg_pins) follow it, and the LVS step fails on any difference (`verify/portorder.py`):
netgen matches a top cell's pins by name, while a SPICE instance connects by position.
LVS itself compares device by device (the kit's netgen setup without its combining of
parallel and series devices, which let a finger of an x2 cell 1.35 % wide pass;
`verify/lvs.py`), and reads netgen's whole verdict: a unique match of the top cell, no
property error in any cell of the hierarchy, no pin-matching failure.

Cells marked `dont_use` (reduced-swing outputs, complement-select inputs, outputs driven
through pass transistors from a data input, and the physical cells) are for the
project's own mapper, not for a synthesis tool (`docs/liberty.md`).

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
| `src/umpassadder/macros/` | macros of abutted slices: the conditional-sum adders `csa<N>_<style>` (`netlists.py`: block and carry column from the block's BDD, `logic/blockbdd.py`; `column.py`: the carry-column slices; `macro.py`: `Macro`; `tile.py`: top cell and CDL) |
| `src/umpassadder/verify/` | Magic DRC / extraction, netgen LVS, kit KLayout deck, our relaxed deck, single-cut counter, XOR against the kit, arrays and stacks, the read audit of a flow (`reads.py`), planted faults |
| `src/umpassadder/sim/` | ngspice benches: cells, slices (all vectors), the paper's series test circuit, comparison |
| `src/umpassadder/views/` | writers and checks of LEF (with the pins' antenna areas against the extracted layout), tech LEF, Liberty (cells, slices, flop), Verilog, the tree (`libtree.py`), datasheets, density, synthesis (`synth.py`, the x2 study `synth_drive.py`), the 32-bit CMOS baselines (`cla.py`, `cla_extract.py`), the 32-bit pass-transistor adders and mirror32 (`adder32.py`) and their comparison (`compare32.py`), the OpenROAD block (`block*.py`) |
| `lib/umpa_hv/` | the shipped library (above); written by `make lib`, checked equal to its generators by the tests |
| `bench/` | benchmarks run by hand (`bench/sim_speed.py`, `bench/sim_study.py`) |
| `docs/` | references (copied by `make references`), the pitch contract, BDD and Liberty notes, datasheets |
| `reports/` | generated reports and pictures (only from commands); `reports/unmet.md` lists the targets not yet met |

## Commands

```sh
umpassadder run [--out build] [--jobs N]          # the main job (what make run calls)
umpassadder bdd --bits 4 --order msb-first --replace-isomorphic [--dot f.dot]
umpassadder prove csa4 --style nmos
umpassadder prove --cells [CELL ...] [--cdl FILE]        # each cell from its CDL transistors
umpassadder prove csa4_hybrid --transistors             # a slice's flat transistors = adder
umpassadder build csa4 --style hybrid [--contacts 2] [--solver cpsat|greedy] [--out build]
umpassadder build csa32 --style hybrid [--out build]    # the conditional-sum macro of slices (csa8 .. csa32)
umpassadder build mirror32 [--out build]                # eight mirror4 slices stacked by abutment
umpassadder check cells | slices | macros [--macros csa8_hybrid] [--build build]
umpassadder sim csa4_hybrid --corners tt,ss --vdd 3.3   # --vdd 5: tt 5.0 V, ss 4.5 V
umpassadder sim csa8_hybrid [--build build] --corners tt,ss   # a macro: RC, carry walks, fixed vectors, reduced-swing levels
umpassadder compare ripple4_nmos csa4_nmos csa4_tg csa4_hybrid mirror4
umpassadder bench series
umpassadder liberty [--slices-only] [--check]; umpassadder views [--check]; umpassadder lib --build DIR [--check] [--gds]
umpassadder sta [--against-ngspice]; umpassadder block; umpassadder synth [--bits 32] [--arch all] [--abc keep] [--block]
umpassadder synth --bits 32 --cla 2 | --cla 1 --target-ns X [--extract rc|c] [--vectors]
umpassadder build csa32 --style nmos|tg|hybrid --openroad; umpassadder build mirror32 --openroad   # placed by OpenROAD, checked, extracted
umpassadder compare --bits 32 [--random 2000] [--seed 2026] [--corners tt,ss,tt_5v00] [--jobs N]
umpassadder compare --bits 8 [--styles nmos,tg,hybrid] [--random 200]   # macros against OpenROAD: reports/macro.md
umpassadder density; umpassadder unmet; umpassadder datasheets
```

`make lib` rewrites the whole tree (builds the slices, then Liberty, LEF, Verilog, the
slices' layouts and the rest; ~40 min),
`make views` also the timing, the block and the datasheets.

## Design choices worth knowing

- **The conditional-sum macro tiles slices, not cells** (`macros/`; "A Pass-transistor
  Logic Design Method for Adders and Application Examples", sec. 7.1).  `csa<N>_<style>`
  is N/4 copies of one 4-bit carry-select block slice stacked on the bit pitch, and
  beside each block a carry-column slice of the same four rows.  The block is csa4's
  diagram with its carry-out left as the pair C40 / C41 (carry-out for carry-in 0 / 1;
  `logic/blockbdd.py`); its sums are selected by its real carry-in nearest the outputs,
  as csa4's are by C0.  The column forms C4, C8, C16, C32 in powers of two, each
  selected by the one before, the carries between from the latest power of two, and the
  pairs of two, four blocks combined in halves; every select is the mapper's own C0
  stage of the block copied (TG in hybrid and tg, N1B in nmos, then its inverters).
  The tiling rule: the block is placed once by the slices' CP-SAT model with its
  carry-in and pair on its right edge; the rows and met1 tracks its router gave them
  fix the column slice's left ports, so the two meet across the seam; the column
  slices are placed at one width, and every net that runs between column slices -- the
  carry chain on met2 column 1, the other carries and pairs on columns 6, 8, 10, ... --
  keeps one met2 column for its whole run (`docs/pitch.md`).  The macro level places
  slices only: no OpenROAD and no row template inside.  The flat transistors are proved
  equal to the N-bit adder before anything is drawn; `check macros` checks the seams
  from the slices' port labels, then Magic DRC, the kit deck, the relaxed deck, single
  cuts and LVS against the design's CDL.

- **Restoring points.**  A chain of pass nodes ends in a restoring inverter whose pfet
  keeper (w 0.42, l 1) the chain must overpower when it pulls low.  The ripple BDD puts
  8 pass nodes in series (2 per bit); with 8 NMOS nodes the keeper won and 36 of 560
  vectors of ripple4_nmos failed at tt.  The mapper therefore restores the data inputs
  of any node that would make a chain longer than 4 (`SERIES_MAX`, `slices/mapping.py`),
  the same way it restores the data of a carry-select node (paper sec. 7.1).
- **Row template v2** (`docs/pitch.md`): 9 met1 tracks (4.14 um), 0.46 um columns with
  met2 on the column boundaries, cells abut on shared diffusion edges, no taps inside
  logic cells (umpa_tap every TAP_PITCH columns), one select inverter per select
  variable and row shared by every node of that level, NMOS or TG (the SB cells
  umpa_n1sb / umpa_n2sb / umpa_n1bsb / umpa_c1sb take the complement from outside;
  `slices/cellplan.py`, reports/choices/)
  except where a late carry selects TG nodes: there each C1 keeps its own, which measured
  faster (csa4_tg 2779 -> 2402 ps, csa4_hybrid 2843 -> 2600 ps; `slices/mapping.py`),
  and CP-SAT orders and mirrors cells so that neighbours share an edge contact wherever
  their edges agree (`slices/edges.py`, `slices/merge.py`: two pass nodes on one data
  net, an inverter's output on a pass node's data input, two cells' VGND/VPWR); every
  pair of cells that may share is drawn sharing and checked (Magic DRC, LVS) by
  `check cells` (`verify/merges.py`).
- **Where the template binds** (`docs/pitch.md`).  On 0.46 um columns with our margins an
  inverter needs 2 x (0.175 edge + 0.08 enclosure + 0.17 cut + 0.095 cut-to-gate) + 0.5
  gate = 1.54 um, so 4 columns (7.62 um^2; 3 columns would fit the kit's bare values);
  umpa_n2 holds three diffusions with no shared net in its n band (15 slots, 16 columns),
  and a series pair needs two slots: these set the unmet area targets in reports/unmet.md.
- **Reduced swing.**  An NMOS pass node reaches about 2.2 V at 3.3 V (tt).  The level
  every such node must reach in any slice is stated once (`cells.library.SWING_MIN_V`:
  1.9 V tt, 1.8 V ss, at least 0.35 V above the restoring inverter's 1.41 V switching
  threshold) and checked on every vector by `umpassadder sim`.
- **Synthesis keeps the architecture.**  yosys' default abc script rewrites the AIG for
  area (`dc2`, `&dch`) and turned sklansky and brent-kung back into the ripple's 32 maj3
  + 64 xnor2, with or without a delay target; `umpassadder synth` maps with the `keep`
  recipe (structural hashing, then `&nf`), so each prefix architecture stays one, and
  checks it (`synth.architecture_kept`; reports/synth.md).
- **The CMOS baselines of the 32-bit comparison** (`views/cla.py`): a combinational
  adder with ports `A0..A31 B0..B31 C0 S0..S31 C32` (then `VPWR VGND` in the extracted
  subcircuit), synthesised onto the static cells only.  CLA-2 is the fastest of a stated
  search (every architecture x every abc recipe x a ladder of abc delay targets, timed by
  OpenSTA); CLA-1 the smallest cell area whose OpenSTA delay meets `--target-ns`.  Each
  is placed and routed by OpenROAD without registers, checked (Magic DRC, kit deck, LVS,
  taps), and extracted by Magic with R and C (`--extract c`: C only) into
  `build/cla<k>_32/extract/cla<k>_add32.<rc|c>.spice`; Python: `cla.baseline(kind,
  target_ns=...)` returns transistors, area, the OpenSTA delay and that path
  (reports/cla2_32.md).
- **The 32-bit adders** (issue 14, in progress; `macros/placed.py`, `views/compare32.py`,
  `sim/adder32.py`).  csa32_nmos / _tg / _hybrid are the shared 32-bit BDD after
  partial-diagram replacement (C4, C8, C16 on the carry path, the upper carries as
  conditional pairs selected by the later carry, as the paper's Fig. 9) mapped by the
  slice mapper and proved by z3 (switch network and flat transistors); mirror32 is 32
  mirror full adders.  Each is placed and routed by OpenROAD from `lib/umpa_hv/` alone, as
  the paper placed its adders from standard cells and as the CMOS baselines are, at the
  same core utilisation, then checked (Magic DRC, kit deck, relaxed deck with its latch-up
  distance, LVS) and extracted with capacitance.  A pitch-matched CP-SAT tiling of the 32
  rows was tried first and did not converge (the module docstring of `macros/placed.py`
  gives the measurements).  `sim/adder32.py` checks every sum and C32 after extraction in
  one ngspice session per design and corner: 7 directed vectors (the carry walks C0 ->
  C32 and B0 -> C32 both ways, alternating sums) and seeded random ones; it measures the
  worst delay, the carry walks and the energy per operation.  `make run` (its step 7,
  `umpassadder compare --bits 32 --random 100`) builds, checks and simulates every 32-bit
  design at tt and ss 3.3 V and tt 5.0 V with 100 random vectors each and writes
  reports/compare32.md (the table is in the results below); `make run32` (`RANDOM=2000`)
  runs the issue's 2000.  In the committed `make run` ngspice took 501 to 703 s of CPU
  for the 107 vectors of a pass adder at one corner (4.7 to 6.6 s a vector at 8 ns),
  147 to 170 s for mirror32 and 188 to 464 s for the CLAs, so 2000 vectors cost about 3
  to 4 CPU-hours per pass design and corner: reports/unmet.md holds that row.  Two runs
  of the comparison differ in the last digits (worst delays by up to
  0.2 %): Magic's extraction of a whole block does not come out byte-equal twice.  A design is
  built again when the views of the cells it placed change (`compare32.library_key`:
  LEF macro, tt Liberty cell, layout; any cell for the synthesised CLAs), and its
  simulations are reused only for the same extracted netlist and bench revision
  (`sim/adder32.BENCH`: revision 2 writes its input ramps in fixed point; with 4
  significant digits a ramp's end fell onto its start past 1000 ns and mirror32 read
  wrong at 24 ns).  CI builds, checks and simulates csa32_hybrid placed by OpenROAD at
  tt and ss with 4 random vectors, and `tests/test_adder32.py` damages copies of its
  routed DEF that the checks must catch (a C16 select cut: LVS and ngspice; one
  pass-node diffusion without its contacts: LVS).  The same table on the 32-bit macros
  of abutted slices is not measured yet (reports/unmet.md).
- **The 32-bit macros** (`umpassadder build csa32 --style nmos|tg|hybrid`): eight
  carry-select blocks and eight column slices, signed off clean (tiling, Magic DRC, kit
  deck, relaxed deck, single cuts, LVS with the port order; the flat transistors proved
  equal to the 32-bit adder first).  Sizes, from builds on 2026-12-18 with the code of commit a961df3 and the
  generator's bound lifted to 32 bits, which is what `umpassadder build csa32 --style S`
  now runs: csa32_nmos 77.74 x 132.48 um = 10299.0 um^2, 1352 transistors; csa32_tg
  80.50 x 132.48 um = 10664.6 um^2, 1712 T; csa32_hybrid 77.74 x 132.48 um = 10299.0
  um^2, 1496 T (the OpenROAD placements of the same styles' mapped netlists: 18518 to
  19360 um^2 of core, reports/compare32.md).  CI builds csa32_hybrid, signs
  it off and catches its two damaged copies (`tests/test_macro32.py`: the C16 select
  cut and one pass node's output diffusion without contacts, each by LVS and by ngspice
  at tt).  Every damaged copy and garbled input the tests use, and what must catch it:
  `docs/faults.md`.  `umpassadder build mirror32` stacks eight mirror4 slices by
  abutment (carry-out and carry-in on one met2 column; `macros/mirror.py`): 18.40 x
  132.48 um = 2437.6 um^2, 896 transistors, signed off clean (`umpassadder build
  mirror32` and `umpassadder check macros --macros mirror32` on 2026-12-18 with the
  code of the commit that adds `macros/mirror.py`; the OpenROAD placement's core:
  4357.3 um^2); `tests/test_mirror32.py` builds and signs it off in CI.
- **Corners** (`tech/corners.py`): tt and ss at 3.3 V, and the 5 V class, tt at 5.0 V and
  ss at 4.5 V (the supply 10 % low).  `--vdd 5` is accepted wherever a command takes
  `--corners` (`sim`, `compare`, `bench`, `check cells`, `liberty`, `sta`) and picks the 5 V
  class; a corner id such as `tt_5v00` names its own supply.  The cell and slice Liberty
  files are characterised at all four (`make lib`); the datasheets state the reduced-swing
  high levels and keeper currents at each, and the stated minimum high level of a
  reduced-swing node (3.4 V at tt 5.0 V, 2.9 V at ss 4.5 V) is checked by `sim` on every
  vector.  Reports at the 5 V class carry `_5v` in their names (reports/compare_5v.md,
  reports/sim/<slice>_5v.md).
- **Two cuts wherever two fit** (yield): the generators double every contact they can,
  CP-SAT maximises redundant mcon/via1 pads, and a post-route pass adds a second cut
  wherever the drawn metal already holds two (`slices/redundant.py`).  The single-cut
  check (contacts and vias) must report zero on every cell and slice.

## Benchmarks and CI

Measured on this machine (8 cores); the CP-SAT and simulation figures are repeated by
`make run` (results block below).

- `umpassadder build csa4 --style hybrid` (CP-SAT, 8 workers, fixed seed): 35 to 50 s of
  solve per slice in our runs (build table below; the 9-track template adds diffusion
  sharing and met3 routing to the model); the limit is `--time-limit` (deterministic
  seconds per solve), the objective is the number of doubled cuts.
- `umpassadder sim csa4_hybrid --corners tt` alone: see "Simulation speed" below and
  `reports/bench/sim_speed.md` (`bench/sim_speed.py`: which option bought which share).
  On a quiet machine it meets the 60 s target: 55.0 s wall (load 0.1), of which the
  one 560-step transient on the RC netlist takes 49.6 s of ngspice at `trtol` 3 (chosen
  for 20 ps delay accuracy, `sim/sliceconfig.py`), one thread per ngspice process; with
  every speed option off it takes 161.5 s.  The margin is small: under load (average 6)
  the same command took 87.5 s.
  `bench/sim_study.py` (reports/bench/sim_speed_study.md, CPU seconds) measured what a
  shorter period and `sim --jobs` would buy, and checks the reduced RC network against
  its stated error bound (`sim/rcbound.py`).
- CI (`.ci/run` = `make test` on a clean clone, venv included): see reports/unmet.md for
  the last measured wall time against the 15-minute target.  Each heavy step runs once
  per session and is shared by the xdist workers (conftest: the build of the seven
  slices, `check cells` on every cell at tt and ss, the damaged cell copies of
  tests/faults/cells.py, the cells' Liberty characterisation), and every tool process (Magic, ngspice, netgen, KLayout, CP-SAT
  solves) holds one of as many slots as there are cores (`umpassadder.cores`), so the
  workers and their process pools never ask for more cores than the machine has.
  `docs/ci.md` gives what each test module costs in CPU seconds and why the suite is
  built as it is.

## Results

What the table below says (from `make run`; reports/compare.md has the paper's Table 1
beside it): in SKY130 thick-oxide devices at 4 bits, on the 9-track template, every
pass-transistor slice is 2.3 to 2.8 times the area of the mirror-adder slice and takes
1.7 to 2.1 times its energy per operation; the fastest, csa4_tg, is 1.03 times its
delay (csa4_hybrid 1.12, csa4_nmos 1.13), and carry-select takes 40 to 42 % off the
ripple slices' delay.  The paper's
advantage (HYBRID-CSA area 0.77, ED 0.69 against a CMOS carry-lookahead adder, 32 bits in
0.35 um) does not carry over at 4 bits: the thick-oxide pass devices need a restoring
inverter with keeper on every chain, and the select inverters and restoring points cost
more than a 28-transistor mirror cell at this pitch.  The series bench points the same
way: on the pass input TG is faster than NMOS at every load above 10 fF in SKY130 HV, the
reverse of the paper's Fig. 6.

At 32 bits (reports/compare32.md: every design placed and routed by OpenROAD, extracted
and simulated on 107 vectors at tt and ss 3.3 V and tt 5.0 V) the paper's delay order
holds: CMOSTG-CSA is the fastest pass adder and NMOS-CSA the slowest (0.85 / 0.88 / 1.01
of CLA-1's delay at tt 3.3 V for TG / hybrid / NMOS; the paper 0.94 / 1.00 / 1.27;
CLA-1 is the smallest netlist whose OpenSTA delay, without wires, meets HYBRID-CSA's
4.096 ns: 3.849 ns, and 4.644 ns extracted), but
not its size and energy: the pass adders take 1.31 to 1.69 times CLA-1's transistors,
2.44 to 2.55 times its area and 2.20 to 2.31 times its energy per operation (the paper
0.84 to 1.01, 0.77 to 0.92, 0.69 to 0.81), and CLA-2, the fastest adder our static cells
give, is 0.6 of CLA-1's delay, faster than every pass adder.  Why, measured on the
extracted netlists (the section "What each design is made of" of reports/compare32.md):
the 303 pass nodes alone hold 1203 to 1454 transistors, about CLA-1's whole count (1386),
and the select and restoring inverters add 583 to 865; the pass nodes take 3.4 (TG) to
4.8 (NMOS) um^2 per transistor against 2.4 to 2.5 for the static gates of the CLAs; and
each pass adder carries 4.1 to 4.2 pF of parasitic capacitance, 2.05 times CLA-1's
(2.02 pF), while its energy per operation is 2.20 to 2.31 times CLA-1's: energy follows
the wired capacitance (CLA-2: 1.50 times the capacitance, 1.49 times the energy).

<!-- results:begin -->

Written by `make run` (`umpassadder run`, 60 min on 8 cores); every figure below comes from that run.

### Build (CP-SAT, fixed seed and workers)

| slice | size um | area um^2 | transistors | CP-SAT status | doubled cuts | solve s |
|---|---|---|---|---|---|---|
| ripple4_nmos | 39.10 x 16.56 | 647.5 | 123 | FEASIBLE | 108 of 162 | 22.8 |
| ripple4_tg | 38.64 x 16.56 | 639.9 | 149 | FEASIBLE | 77 of 169 | 21.3 |
| ripple4_hybrid | 38.64 x 16.56 | 639.9 | 127 | FEASIBLE | 102 of 167 | 21.7 |
| csa4_nmos | 43.24 x 16.56 | 716.1 | 128 | FEASIBLE | 124 of 220 | 48.4 |
| csa4_tg | 48.30 x 16.56 | 799.8 | 175 | FEASIBLE | 125 of 214 | 80.4 |
| csa4_hybrid | 41.86 x 16.56 | 693.2 | 147 | FEASIBLE | 130 of 216 | 23.3 |
| mirror4 | 18.40 x 16.56 | 304.7 | 112 | OPTIMAL | 13 of 20 | 0.1 |

### Simulation speed

`umpassadder sim csa4_hybrid --corners tt` alone: 55.9 s wall (extraction, RC check and all 512 vectors; ngspice rc netlist), PASS.

### Slices: all 512 vectors on the extracted layout (reports/compare.md)

| slice | area_um2 | transistors | delay_tt_ps | c0_c4_tt_ps | energy_tt_pJ | ed_tt_pJns | delay_ss_ps | c0_c4_ss_ps | energy_ss_pJ | ed_ss_pJns | single_contacts | single_vias | single_cuts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 647.5 | 123 | 4111 | 3757 | 5.345 | 21.97 | 4823 | 4441 | 5.326 | 25.69 | 0 | 0 | 0 |
| ripple4_tg | 639.9 | 149 | 4079 | 3708 | 6.078 | 24.8 | 4660 | 4273 | 6.004 | 27.98 | 0 | 0 | 0 |
| ripple4_hybrid | 639.9 | 127 | 4170 | 3932 | 5.699 | 23.76 | 4918 | 4686 | 5.645 | 27.76 | 0 | 0 | 0 |
| csa4_nmos | 716.1 | 128 | 2541 | 1642 | 4.843 | 12.3 | 2982 | 1955 | 4.774 | 14.23 | 0 | 0 | 0 |
| csa4_tg | 799.8 | 175 | 2408 | 1243 | 5.718 | 13.77 | 2737 | 1420 | 5.615 | 15.37 | 0 | 0 | 0 |
| csa4_hybrid | 693.2 | 147 | 2824 | 1877 | 5.187 | 14.65 | 3280 | 2183 | 5.115 | 16.78 | 0 | 0 | 0 |
| mirror4 | 304.7 | 112 | 2328 | 2110 | 2.897 | 6.742 | 2579 | 2338 | 2.86 | 7.374 | 0 | 0 | 0 |

Ratios to mirror4:

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.1 | 2.13 | 1.77 | 1.85 | 3.26 |  | 1.87 | 1.86 | 3.48 |
| ripple4_tg | 1.33 | 2.1 | 1.75 | 2.1 | 3.68 |  | 1.81 | 2.1 | 3.79 |
| ripple4_hybrid | 1.13 | 2.1 | 1.79 | 1.97 | 3.52 |  | 1.91 | 1.97 | 3.76 |
| csa4_nmos | 1.14 | 2.35 | 1.09 | 1.67 | 1.83 |  | 1.16 | 1.67 | 1.93 |
| csa4_tg | 1.56 | 2.62 | 1.03 | 1.97 | 2.04 |  | 1.06 | 1.96 | 2.08 |
| csa4_hybrid | 1.31 | 2.28 | 1.21 | 1.79 | 2.17 |  | 1.27 | 1.79 | 2.28 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

### The paper's pass-node chains (reports/bench/series.md)

![Fig. 6(a)](reports/bench/series_fig6a.png) ![Fig. 6(b)](reports/bench/series_fig6b.png)

### tt
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = 5, -30, -99, -166, -232 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (5 -> -232 ps; mean NMOS delay 1068 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 27, 71, 157, 241, 324 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -50, n=2: -80, n=3: -99, n=4: -107 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 95, n=2: 122, n=3: 157, n=4: 182 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 12.1 s)
### ss
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = -3, -46, -132, -217, -301 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (-3 -> -301 ps; mean NMOS delay 1235 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 45, 99, 207, 309, 414 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -61, n=2: -101, n=3: -132, n=4: -151 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 114, n=2: 158, n=3: 207, n=4: 243 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 6.5 s)

### Density targets (reports/density.md)

| figure | before | target | measured | met |
|---|---|---|---|---|
| row height | 5.06 um | <= 4.14 um | 4.14 um | yes |
| umpa_inv_x1 area | 11.64 um^2 | <= 6.5 um^2 | 7.62 um^2 | no |
| umpa_n2 area | 39.57 um^2 | <= 23 um^2 | 30.47 um^2 | no |
| umpa_fa_mirror area | 86.12 um^2 | <= 63 um^2 | 60.94 um^2 | yes |
| mean area per transistor, pass-adder logic cells | 6.3 um^2/T | <= 4.0 um^2/T | 4.26 um^2/T | no |
| mirror4 slice area | 484.1 um^2 | <= 340 um^2 | 304.7 um^2 | yes |
| csa4_hybrid slice area | 1350.0 um^2 | <= 900 um^2 | 693.2 um^2 | yes |

### Static cells against hvl (reports/density.md)

| cell | area um^2 | transistors | delay tt ns | delay ss ns | hvl | hvl area um^2 | area ratio | hvl delay ns | delay ratio |
|---|---|---|---|---|---|---|---|---|---|
| umpa_inv_x1 | 7.62 | 2 | 0.187 | 0.201 | inv_1 | 5.86 | 1.30 | 0.16 | 1.17 |
| umpa_inv_x2 | 11.43 | 4 | 0.136 | 0.144 | no public figure | no public figure | - | no public figure | - |
| umpa_inv_x4 | 19.04 | 8 | 0.109 | 0.116 | no public figure | no public figure | - | no public figure | - |
| umpa_buf_x1 | 11.43 | 4 | 0.232 | 0.250 | no public figure | no public figure | - | no public figure | - |
| umpa_buf_x2 | 15.24 | 6 | 0.246 | 0.266 | no public figure | no public figure | - | no public figure | - |
| umpa_buf_x4 | 22.85 | 10 | 0.307 | 0.332 | no public figure | no public figure | - | no public figure | - |
| umpa_nand2_x1 | 11.43 | 4 | 0.213 | 0.230 | nand2_1 | 9.77 | 1.17 | 0.20 | 1.06 |
| umpa_nand2_x2 | 19.04 | 8 | 0.167 | 0.179 | no public figure | no public figure | - | no public figure | - |
| umpa_nor2_x1 | 11.43 | 4 | 0.300 | 0.331 | no public figure | no public figure | - | no public figure | - |
| umpa_nor2_x2 | 19.04 | 8 | 0.213 | 0.234 | no public figure | no public figure | - | no public figure | - |
| umpa_nand3_x1 | 15.24 | 6 | 0.239 | 0.259 | no public figure | no public figure | - | no public figure | - |
| umpa_nor3_x1 | 15.24 | 6 | 0.463 | 0.516 | no public figure | no public figure | - | no public figure | - |
| umpa_aoi21_x1 | 15.24 | 6 | 0.361 | 0.400 | a21oi_1 | 13.68 | 1.11 | no public figure | - |
| umpa_aoi21_x2 | 26.66 | 12 | 0.265 | 0.293 | no public figure | no public figure | - | no public figure | - |
| umpa_oai21_x1 | 15.24 | 6 | 0.364 | 0.404 | o21ai_1 | 13.68 | 1.11 | no public figure | - |
| umpa_oai21_x2 | 26.66 | 12 | 0.270 | 0.299 | no public figure | no public figure | - | no public figure | - |
| umpa_aoi22_x1 | 19.04 | 8 | 0.408 | 0.451 | no public figure | no public figure | - | no public figure | - |
| umpa_oai22_x1 | 19.04 | 8 | 0.403 | 0.447 | no public figure | no public figure | - | no public figure | - |
| umpa_xor2_x1 | 22.85 | 10 | 0.371 | 0.413 | xor2_1 | 21.49 | 1.06 | 0.33 | 1.12 |
| umpa_xnor2_x1 | 22.85 | 10 | 0.316 | 0.349 | no public figure | no public figure | - | no public figure | - |
| umpa_mux2_x1 | 30.47 | 12 | 0.451 | 0.499 | mux2_1 | 21.49 | 1.42 | no public figure | - |
| umpa_maj3_x1 | 26.66 | 12 | 0.414 | 0.454 | no public figure | no public figure | - | no public figure | - |
| umpa_maj3_x2 | 30.47 | 14 | 0.447 | 0.492 | no public figure | no public figure | - | no public figure | - |
| umpa_ha_x1 | 34.28 | 14 | 0.470 | 0.517 | no public figure | no public figure | - | no public figure | - |
| umpa_dfxtp_x1 | 53.32 | 20 | 0.551 | 0.606 | dfxtp_1 | 48.84 | 1.09 | 0.58 | 0.95 |

### 32-bit adders synthesised onto the static cells (reports/synth.md)

| architecture | abc recipe | bits | cells | area um^2 (cells) | transistors | logic depth | min clock period ns |
|---|---|---|---|---|---|---|---|
| ripple | keep | 32 | 194 | 7541.4 | 2984 | 33 | 12.855 |
| brent-kung | keep | 32 | 297 | 8600.2 | 3334 | 10 | 5.040 |
| kogge-stone | keep | 32 | 425 | 10196.1 | 3916 | 7 | 3.305 |
| sklansky | keep | 32 | 352 | 9243.9 | 3562 | 7 | 5.007 |
| han-carlson | keep | 32 | 326 | 8988.7 | 3480 | 8 | 3.650 |
| architecture | abc recipe | bits | cells | area um^2 (cells) | transistors | logic depth | min clock period ns |
|---|---|---|---|---|---|---|---|
| ripple | area | 32 | 194 | 7541.4 | 2984 | 33 | 12.855 |
| brent-kung | area | 32 | 194 | 7541.4 | 2984 | 32 | 12.655 |
| kogge-stone | area | 32 | 352 | 9148.7 | 3512 | 19 | 6.550 |
| sklansky | area | 32 | 194 | 7541.4 | 2984 | 32 | 12.665 |
| han-carlson | area | 32 | 262 | 8204.1 | 3196 | 21 | 8.366 |
Same cells and area as the ripple: brent-kung, sklansky.
| architecture | core um | cells placed | drt violations | latch-up taps | Magic DRC | LVS | kit deck |
|---|---|---|---|---|---|---|---|
| ripple | 127.0 x 132.5 | 4618 | 0 | PASS: 194 cells within 10.0 um of a tap in their row | PASS: reg_add32_ripple: DRC clean | PASS: reg_add32_ripple: LVS match | PASS: 0 violations (236 rule categories ran) |
| brent-kung | 136.2 x 140.8 | 5301 | 0 | PASS: 297 cells within 10.0 um of a tap in their row | PASS: reg_add32_brent_kung: DRC clean | PASS: reg_add32_brent_kung: LVS match | PASS: 0 violations (236 rule categories ran) |
| kogge-stone | 144.4 x 157.3 | 6395 | 0 | PASS: 425 cells within 10.0 um of a tap in their row | PASS: reg_add32_kogge_stone: DRC clean | PASS: reg_add32_kogge_stone: LVS match | PASS: 0 violations (236 rule categories ran) |
| sklansky | 138.0 x 149.0 | 5722 | 0 | PASS: 352 cells within 10.0 um of a tap in their row | PASS: reg_add32_sklansky: DRC clean | PASS: reg_add32_sklansky: LVS match | PASS: 0 violations (236 rule categories ran) |
| han-carlson | 134.3 x 149.0 | 5542 | 0 | PASS: 326 cells within 10.0 um of a tap in their row | PASS: reg_add32_han_carlson: DRC clean | PASS: reg_add32_han_carlson: LVS match | PASS: 0 violations (236 rule categories ran) |
| design | x2 / x4 cells used | worst path: cell (load fF) | path cells with a larger twin | upsizings kept | OpenSTA ns as mapped / sized |
|---|---|---|---|---|---|
| reg_add32_ripple | none | dfxtp_x1 (20) > maj3_x1 (14) x 31 > xnor2_x1 (9) > xnor2_x1 (13) | 31 | none | 12.855 / 12.855 |
| reg_add32_brent_kung | none | dfxtp_x1 (19) > maj3_x1 (14) > maj3_x1 (19) > aoi21_x1 (24) > oai21_x1 (30) > aoi21_x1 (35) > oai21_x1 (24) > aoi21_x1 (19) > oai21_x1 (14) > maj3_x1 (9) > xnor2_x1 (13) | 9 | _310_ maj3_x1 -> maj3_x2, _309_ oai21_x1 -> oai21_x2, _308_ aoi21_x1 -> aoi21_x2, _307_ oai21_x1 -> oai21_x2, _305_ aoi21_x1 -> aoi21_x2, _304_ oai21_x1 -> oai21_x2, _303_ aoi21_x1 -> aoi21_x2, _302_ maj3_x1 -> maj3_x2, _280_ nor2_x1 -> nor2_x2, _298_ nor2_x1 -> nor2_x2, _296_ oai21_x1 -> oai21_x2 | 5.040 / 3.968 |
| reg_add32_kogge_stone | none | dfxtp_x1 (19) > maj3_x1 (34) > maj3_x1 (29) > inv_x1 (5) > oai21_x1 (19) > aoi21_x1 (14) > oai21_x1 (9) > xnor2_x1 (13) | 6 | _500_ oai21_x1 -> oai21_x2, _409_ maj3_x1 -> maj3_x2, _474_ oai21_x1 -> oai21_x2, _526_ oai21_x1 -> oai21_x2, _473_ aoi21_x1 -> aoi21_x2, _415_ oai21_x1 -> oai21_x2, _411_ maj3_x1 -> maj3_x2, _472_ oai21_x1 -> oai21_x2, _536_ aoi21_x1 -> aoi21_x2 | 3.305 / 3.129 |
| reg_add32_sklansky | none | dfxtp_x1 (19) > maj3_x1 (14) > maj3_x1 (19) > aoi21_x1 (30) > oai21_x1 (50) > aoi21_x1 (90) > xnor2_x1 (13) | 5 | _289_ aoi21_x1 -> aoi21_x2, _287_ oai21_x1 -> oai21_x2, _286_ aoi21_x1 -> aoi21_x2, _285_ maj3_x1 -> maj3_x2, _281_ nor2_x1 -> nor2_x2, _279_ oai21_x1 -> oai21_x2, _264_ nor2_x1 -> nor2_x2, _284_ maj3_x1 -> maj3_x2 | 5.007 / 3.650 |
| reg_add32_han_carlson | none | dfxtp_x1 (19) > maj3_x1 (14) > maj3_x1 (29) > inv_x1 (10) > oai21_x1 (24) > aoi21_x1 (19) > oai21_x1 (14) > maj3_x1 (9) > xnor2_x1 (13) | 7 | _342_ maj3_x1 -> maj3_x2, _341_ oai21_x1 -> oai21_x2, _310_ maj3_x1 -> maj3_x2, _340_ aoi21_x1 -> aoi21_x2, _354_ oai21_x1 -> oai21_x2, _353_ aoi21_x1 -> aoi21_x2, _339_ oai21_x1 -> oai21_x2, _395_ oai21_x1 -> oai21_x2, _368_ maj3_x1 -> maj3_x2, _367_ oai21_x1 -> oai21_x2, _312_ aoi21_x1 -> aoi21_x2, _366_ aoi21_x1 -> aoi21_x2, _374_ maj3_x1 -> maj3_x2, _314_ oai21_x1 -> oai21_x2, _304_ oai21_x1 -> oai21_x2 | 3.650 / 3.292 |

### Slices at the 5 V corners, tt 5.0 V and ss 4.5 V (reports/compare_5v.md)

| slice | area_um2 | transistors | delay_tt_ps | c0_c4_tt_ps | energy_tt_pJ | ed_tt_pJns | delay_ss_ps | c0_c4_ss_ps | energy_ss_pJ | ed_ss_pJns | single_contacts | single_vias | single_cuts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 647.5 | 123 | 2966 | 2702 | 13.69 | 40.6 | 3296 | 2994 | 10.55 | 34.77 | 0 | 0 | 0 |
| ripple4_tg | 639.9 | 149 | 2621 | 2353 | 15.88 | 41.62 | 3159 | 2840 | 12.15 | 38.38 | 0 | 0 | 0 |
| ripple4_hybrid | 639.9 | 127 | 3093 | 2832 | 14.82 | 45.85 | 3438 | 3137 | 11.34 | 38.98 | 0 | 0 | 0 |
| csa4_nmos | 716.1 | 128 | 1548 | 1090 | 12.27 | 18.99 | 1878 | 1281 | 9.486 | 17.82 | 0 | 0 | 0 |
| csa4_tg | 799.8 | 175 | 1543 | 864 | 14.91 | 23.01 | 1851 | 996.1 | 11.37 | 21.04 | 0 | 0 | 0 |
| csa4_hybrid | 693.2 | 147 | 1721 | 1118 | 13.39 | 23.04 | 2107 | 1377 | 10.26 | 21.62 | 0 | 0 | 0 |
| mirror4 | 304.7 | 112 | 1646 | 1476 | 7.306 | 12.02 | 1870 | 1698 | 5.626 | 10.52 | 0 | 0 | 0 |

### 32-bit adders, the paper's Table 1 (reports/compare32.md)

| design | transistors | area | cell_area | cells | delay_tt | carry_tt | energy_tt | ed_tt | wrong_tt | delay_ss | carry_ss | energy_ss | ed_ss | wrong_ss | delay_tt_5v00 | carry_tt_5v00 | energy_tt_5v00 | ed_tt_5v00 | wrong_tt_5v00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| NMOS-CSA | 1816 | 18518.4 | 8324.1 | 575 | 4.6717 | 4.5863 | 34.2517 | 160.014 | 0 | 5.4404 | 5.3332 | 33.7618 | 183.678 | 0 | 2.9981 | 2.8065 | 89.5717 | 268.545 | 0 |
| CMOSTG-CSA | 2349 | 18842.1 | 8451.7 | 731 | 3.932 | 3.3273 | 33.7936 | 132.876 | 0 | 4.4461 | 3.6782 | 33.0325 | 146.866 | 0 | 2.6408 | 2.2772 | 91.4317 | 241.453 | 0 |
| HYBRID-CSA | 2127 | 19360.1 | 8697.4 | 661 | 4.0977 | 3.7296 | 35.3833 | 144.99 | 0 | 4.7639 | 4.1772 | 34.7541 | 165.565 | 0 | 2.8542 | 2.4471 | 94.3277 | 269.23 | 0 |
| mirror32 | 896 | 4357.3 | 1950.1 | 32 | 16.8049 | 16.591 | 11.648 | 195.743 | 0 | 18.5672 | 18.3146 | 11.4157 | 211.958 | 0 | 11.7353 | 11.5862 | 30.4072 | 356.838 | 0 |
| CLA-1 | 1386 | 7583.3 | 3397.4 | 199 | 4.6445 | 2.8373 | 15.3463 | 71.276 | 0 | 5.1349 | 3.137 | 15.0517 | 77.289 | 0 | 3.2339 | 1.9742 | 40.1528 | 129.85 | 0 |
| CLA-2 | 2098 | 11677.8 | 5240.9 | 327 | 2.7678 | 2.488 | 22.8024 | 63.112 | 0 | 3.0559 | 2.7481 | 22.3505 | 68.301 | 0 | 1.9405 | 1.7259 | 59.0839 | 114.652 | 0 |

Ratios to CLA-1 at tt (the paper's beside, in brackets):

| design | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|
| NMOS-CSA | 1.31 (0.84) | 2.44 (0.81) | 1.01 (1.27) | 2.23 (0.81) | 2.24 (1.03) |
| CMOSTG-CSA | 1.69 (1.01) | 2.48 (0.92) | 0.85 (0.94) | 2.2 (0.75) | 1.86 (0.7) |
| HYBRID-CSA | 1.53 (0.85) | 2.55 (0.77) | 0.88 (1) | 2.31 (0.69) | 2.03 (0.69) |
| mirror32 | 0.65 | 0.57 | 3.62 | 0.76 | 2.75 |
| CLA-1 | 1 (1) | 1 (1) | 1 (1) | 1 (1) | 1 (1) |
| CLA-2 | 1.51 (1.31) | 1.54 (1.34) | 0.6 (0.81) | 1.49 (1.17) | 0.89 (0.95) |

### 8-bit: the conditional-sum macros against OpenROAD (reports/macro.md)

Run: `umpassadder run --out build`, commit 634408baa0d60e80f7619e557ebbd33bc9ef1d6d, 2026-12-18 07:28 UTC.  Every figure below comes from this run (nothing reused).

Ratios macro / OpenROAD:

| style | corner | transistors | area | worst delay | C0->C8 | energy | ED | parasitic C |
|---|---|---|---|---|---|---|---|---|
| nmos | tt | 1.000 | 0.599 | 1.163 | 0.927 | 1.115 | 1.297 | 1.105 |
| nmos | ss | 1.000 | 0.599 | 1.162 | 0.924 | 1.115 | 1.295 | 1.105 |
| tg | tt | 1.000 | 0.656 | 1.136 | 1.003 | 1.069 | 1.215 | 1.053 |
| tg | ss | 1.000 | 0.656 | 1.139 | 0.999 | 1.067 | 1.215 | 1.053 |
| hybrid | tt | 1.000 | 0.613 | 1.140 | 1.014 | 1.092 | 1.245 | 1.064 |
| hybrid | ss | 1.000 | 0.613 | 1.141 | 1.017 | 1.091 | 1.246 | 1.064 |

<!-- results:end -->
