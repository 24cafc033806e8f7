# Liberty views of the leaf cells and of the slices

`umpassadder liberty` writes `lib/umpa_hv/lib/umpa_hv_<tag>.lib` (the leaf cells) and
`<slice>_<tag>.lib` (each 4-bit slice as one macro, section "Slice libraries"), one file
per corner of `tech/corners.py`: tag `tt_3v30` and `ss_3v30` (3.3 V), `tt_5v00` (tt at
5.0 V) and `ss_4v50` (ss at 4.5 V, the 5 V supply 10 % low), from our own ngspice runs; `umpassadder liberty
--check` regenerates all of them and compares every number (tolerance 0) and the text
with the committed files; `umpassadder sta` has OpenSTA read the cell libraries and time
`csa4_hybrid`, `umpassadder sta --against-ngspice` compares OpenSTA through the slice
libraries with ngspice on the extracted slices; the re-simulation check of the cell
tables is `views/resim.py` (run by `tests/test_liberty_resim.py`). The cell definitions below
are in `src/umpassadder/views/liberty.py`, the slice ones in `views/slice_char.py`.

## Why our own characteriser, not CharLib

CharLib (PyPI `charlib` 1.0.0) was installed and tried. It cannot be used here:

- it requires `numpy<2`; installing it downgraded numpy to 1.26.4 and broke `ortools`
  (which needs numpy>=2.0.2), so it cannot live in the project's environment;
- it imports PySpice without declaring it (`import charlib.characterizer.TestManager`
  fails with `No module named 'PySpice'`);
- it runs one simulator process per table point, where we want one ngspice process per
  cell and corner;
- its thresholds are fractions of the rails for every output, so it cannot describe the
  reduced-swing NMOS pass outputs (umpa_n1 Y, umpa_n2 Y0/Y1 never reach 80 % VDD).

It was uninstalled again (and numpy restored to a 2.x release).

## Conditions

- SKY130 `libs.tech/combined/sky130.lib.spice`, the four corners of `tech/corners.py`:
  tt and ss at VDD 3.3 V, tt at 5.0 V and ss at 4.5 V; 27 C (the kit's corners carry no
  temperature of their own).
- Netlist: each cell's committed `.mag`, extracted by Magic with parasitic C. Not RC: on
  umpa_fa_mirror A->S the RC netlist moved the delays by 0.1-0.7 % (rise) and 1.7-2.9 %
  (fall, RC slower) and took 2.5 times as long. Fall delays of the larger cells are thus a
  few % optimistic.
- Tables: input transition 0.05, 0.15, 0.4, 0.8, 1.5 ns x output load 2, 5, 12, 30, 80 fF
  (the middle point, used in the datasheets, is 0.4 ns / 12 fF).
- Inputs are linear ramps (0-100 % over transition / 0.6).
- Simulator step control: `chgtol` 1e-16 C, `trtol` 1, `reltol` 1e-4, maximum step 1 ns
  (`STEP_OPTIONS`, `TMAX_PS` in `views/libbench.py`; the flop's clock-to-Q and pin benches too). Until this release the benches ran
  with a fixed 50 ps maximum step and ngspice's default tolerances: its `chgtol` (1e-14 C)
  is more than the whole charge of a 2 fF node, so the step never followed the fastest
  edges, and the 20-80 % transitions at the smallest loads came out up to 35 % long
  (umpa_inv_x4 tt fall 29.5 ps, now 19.2 ps; the re-simulation check caught it on
  umpa_inv_x1 at ss 4.5 V). Against a 2 ps fixed-step run, umpa_inv_x1 at ss 4.5 V is now
  within 2.4 ps at every table point (0.4 % above 20 ps); umpa_n1, umpa_n2, umpa_c2,
  umpa_nand2_x1 and umpa_rinv_x1 within 2.4 ps (3 %) of a 10 ps fixed-step run;
  `tests/test_liberty_resim.py` checks it on every run, and catches the old control.
- Pin capacitance and leakage come from a second, short deck of their own (the
  capacitance instances used to ride along every load's transient: 80 of them in
  umpa_n2). With both changes `umpassadder liberty --cells-only` (four corners) took
  9 min 45 s wall and 73 CPU-min here; the regeneration of the same files in the last CI
  run had taken 199 CPU-min (11967 CPU-s).
- The flop's setup / hold searches keep the 50 ps step and ngspice's default tolerances
  (with the finer control a search round of 96 flop instances took 4 minutes, the flop
  16 minutes per corner). Measured at tt 3.3 V and ss 4.5 V, the finer control moved the
  constraint tables by at most 17.5 ps, except one point (setup, D rising: 68 ps), so
  they are known to that accuracy only.

## Definitions

- Delay: input 50 % VDD to output 50 % VDD.
- Transition: 20-80 % VDD. **Reduced-swing outputs** (umpa_n1 Y, umpa_n2 Y0/Y1, the
  NMOS pass nodes): their high level is about VDD - Vth - body effect (2.0-2.4 V), so
  they never reach 80 % VDD. Their transition is 2 x the 20 %->50 % VDD time: the 20-80
  ramp with the same slope through the part of the swing where a receiving inverter
  switches. Their delay uses the same 50 % VDD threshold as every other pin (the
  level is well above it). Their load is a pure capacitance; the pass level reached is
  noted in a comment on the pin.
- **Primary timing arcs are the restored outputs**: the inverters and the other static
  gates, umpa_rinv_*, umpa_n1b and umpa_c1b (an inverter drives YB), umpa_fa_mirror and
  the flip-flop. The transmission-gate outputs (umpa_c1, umpa_c2, umpa_c1sb) swing fully
  but are driven through the data inputs (next point). The reduced-swing arcs are
  characterised honestly but are approximate by nature: the node's tail keeps rising
  for microseconds (subthreshold), and its falling edge starts from the level reached
  after the half window (`HALF_NS`, 20 ns).
- Arcs from a pass cell's data input (D0, D1, ...) assume an ideal driver. In a circuit
  the driver of D also charges the output load through the switch; NLDM has no way to
  say so, so STA through chains of pass cells is optimistic (this is a limitation of
  the model, not of these numbers).
- Several sensitizing conditions (mux select, XOR inputs, the side inputs of a carry):
  every one is simulated; delay and transition tables hold the worst, energy the mean.
- Internal energy per output transition: energy from every source of the instance
  (VPWR, the switching input, side inputs held at VDD) from the input edge to the next
  edge, minus what a power tool books elsewhere: C_load x VDD^2 for a rising output and
  C_pin x VDD^2 for a rising input. Pass outputs take their load charge through a data
  input and only to the pass level, so their energies are negative at large loads.
- Pin capacitance: charge into the pin over a 0.1 ns edge / VDD, max over the states of
  the other inputs, outputs open; rise and fall separately.
- Leakage: static power from all sources per input vector (DC operating point);
  cell_leakage_power is the mean.
- Pin order: each cell's pins in the library's one order (``cells/library.pin_order``:
  signals as the specification lists them, then the pg_pins VGND, VNB, VPB, VPWR after
  them); a slice's in its mapped netlist's order, then VGND, VPWR.  The LVS step checks
  every corner's file against it (``verify/portorder.py``).
- pg_pins: VPWR (primary_power) and VGND (primary_ground) in every cell; VPB (nwell) and
  VNB (pwell) where the cell's CDL has them: every cell but umpa_tap, which ties the
  wells to the rails (no logic cell carries taps; umpa_tap beside it ties its bodies).
  umpa_tap and umpa_end are `dont_use` cells with pg_pins only; umpa_tie has HI = "1"
  and LO = "0", umpa_tiehi HI = "1", umpa_tielo LO = "0", and no arcs.
- Settling: before every next edge each output must have settled (within 2 % VDD over
  the last 30 % of the 20 ns half window), except a rising reduced-swing output, which
  must only be past 50 % VDD and not falling back (it keeps charging for ms).

## How one run is organised

One ngspice process per cell and corner, cells in parallel processes (`--jobs`, default
`os.cpu_count()`; the biggest benches first).
In it: one instance per (arc, sensitizing condition), the five slews applied one after
the other in time windows (after a warm-up window), the five loads one transient after
the other (`alter` in `.control`); capacitance instances (one per pin and state of the
other inputs) and a DC instance for leakage sit in the same deck. Loads are sequential,
not parallel instances, because every SKY130 device instance carries its own copy of
the model's ~60 size bins: 90 umpa_fa_mirror instances took 3.5 GB and 5 minutes just to
expand and parse.

## Regeneration check

`umpassadder liberty --check` compares every number of the regenerated and the
committed files with tolerance 0: ngspice and Magic are deterministic for the same deck,
and the files print 5 significant digits. Any difference is a change of a simulated value
or of the structure (a test plants a change of one number in the 5th digit and the
comparison must report exactly that one). When every number is equal the text must be
identical too (a changed comment or `dont_use` is a difference). Magic's RC extraction
of a whole slice was found not to be deterministic; the slice libraries handle that
(section "Slice libraries").

## Cells for a synthesis or placement tool (dont_use)

Only cells whose every output is restored to full swing, and whose inputs are independent,
are fit for a synthesis or placement tool. The others carry `dont_use : true;` in both
libraries, with the reason in a comment just above it (`views.libwrite.dont_use_reason`;
`tests/test_liberty.py` requires the mark on exactly these cells in both files):

- **reduced-swing outputs** (`spec.reduced_swing`): umpa_n1 (Y), umpa_n2 (Y0, Y1),
  umpa_n1sb (Y), umpa_n2sb (Y0, Y1). An NMOS pass node reaches only about VDD - Vth (2.0-2.4 V, below the
  80 % VDD a transition is measured to) and must be restored by an umpa_rinv_* with its
  keeper; a tool that does not know this would chain them or load them freely;
- **unrestored pass outputs** (`views.libfunc.pass_outputs`): an output that a path of
  transistor channels joins to an input pin in the cell's hand-written CDL, never
  through VPWR or VGND. Read from the transistors, not from the cell's kind: umpa_c1
  (Y), umpa_c2 (Y0, Y1), umpa_c1sb (Y) and the NMOS cells umpa_n1, umpa_n2, umpa_n1sb,
  umpa_n2sb.
  Such an output is driven through the data inputs, so its delay depends on what
  drives them; the tables assume an ideal driver, and STA through a chain of them would
  be optimistic. umpa_n1b, umpa_n1bsb and umpa_c1b pass inside too, but an inverter
  between the pass node X and the pin drives YB: their outputs are restored (a test
  plants umpa_c1b without that inverter and requires YB to be found unrestored);
- **a complement input SB** (`spec.complements`): umpa_n1sb, umpa_n2sb, umpa_n1bsb,
  umpa_c1sb. The cell is
  correct only with SB = !S; a synthesis tool treats SB as an independent input and
  cannot keep SB = !S;
- **physical cells**: umpa_tap, umpa_end (no logic).

Everything else is usable by a tool: the inverters, buffers and the other static gates,
the flip-flop, umpa_rinv_*, umpa_n1b, umpa_c1b, umpa_fa_mirror, and the tie cells.
The mapper of this project places the dont_use cells itself, behind restoring inverters,
and the slices are timed by their own libraries (below).

## Re-simulation check

`views/resim.py`: **every timing arc of every cell at three table points**: two opposite
corners of the table, 0.05 ns / 2 fF and 1.5 ns / 80 fF, and the middle, 0.4 ns / 12 fF
(`resim.POINTS`). For each cell and point one ngspice process re-simulates every arc of
the cell with the characteriser's own bench (same extraction, same definitions, every
sensitizing condition, worst case), in a deck of its own that holds only that slew
window and that load (the library's deck held all 25 points, one transient per load),
and compares the four tables of `resim.KINDS` with the library's value at that point:
cell_rise, cell_fall, rise_transition and fall_transition, each within 10 % of the
simulated value. Every cell with timing arcs takes part: 38 cells, 114 cell-points and
330 arc-points per corner (`tests/test_liberty_resim.py::test_resimulation_matches_tables`
requires exactly the arc-points `arcs()` gives and records the count and the worst
error of each corner in the CI summary). Two damaged copies of the tt library must fail
it on the damaged table alone: umpa_rinv_x1's cell_rise halved (all 3 points) and
umpa_nand2_x1's fall_transition tables 1.5 times too slow (both arcs, all 3 points).

Result on the committed cell libraries (`resim.check` over the four corners, as
`tests/test_liberty_resim.py::test_resimulation_matches_tables` runs it; 1 min 37 s wall,
10 CPU-min): all 330 arc-points of each corner within 10 %; the worst of each corner is
a falling delay of a reduced-swing output: umpa_n1sb S -> Y cell_fall at 0.4 ns / 12 fF
(0.9 % tt, 1.2 % ss 4.5 V; 21.4 ps against 21.3 ps at tt), umpa_n2sb SB -> Y1 cell_fall at
1.5 ns / 80 fF (0.9 % ss) and SB -> Y0 (1.9 % tt 5.0 V, 41.9 ps against 41.1 ps). On the grid the same bench gives the
table's value; what is left is the reduced-swing nodes' falling edge, which starts from
the level the node reached in the window before (see "Definitions").

## Slice libraries (ngspice on the extracted slices)

`umpassadder liberty` also writes one library per slice and corner,
`lib/umpa_hv/lib/<slice>_<tag>.lib` (library `<slice>_<tag>`,
one cell named like the slice = its macro in `lib/umpa_hv/lef/umpa_hv.lef`), for a flow that
places a slice as a macro. They are characterised by ngspice on each built slice,
extracted by Magic with R and C. They replace the models OpenSTA extracted from the cell
libraries, which were 2.3 times optimistic on csa4_hybrid C0 -> C4 (a pass chain's delay
depends on what drives its data input, which NLDM cell tables cannot say).
`umpassadder liberty --slices-only` writes (or with `--check` checks) only these.
Code: `views/slice_char.py` (bench and every definition), `views/slice_liberty.py`
(writer, regeneration check), `views/netcanon.py` (canonical netlist),
`views/slice_check.py` (OpenSTA against ngspice); tests: `tests/test_slice_liberty.py`,
`tests/test_netcanon.py`.

- Layout: the slice built by `umpassadder build` (`--build`, default `build/`; a slice not
  built there is built first). Extraction: Magic `rc` (`sim.extraction.extract`) with the
  top cell's VGND/VPWR resistor mesh dropped: on csa4_hybrid tt at 12 fF with a 20 ps
  maximum step, every delay and transition was unchanged to 0.1 ps and the event energies
  to 0.01 pJ without it. Not C only: in the same comparison the C netlist was up to 18 %
  (341 ps) off the RC delays.
- Simulator: ngspice, one thread, `trtol` 1, maximum step 1 ns. Against a run with a 20 ps
  maximum step (csa4_hybrid tt, 12 fF, all 33 arcs x 5 slews): delays within 15.6 ps
  (1.3 %), transitions within 13 ps, energies within 0.02 pJ. (`trtol` 3 with a 100 ps
  step, the setting of the slice simulation, was 20 ps / 2.4 % off on delays and 15 % on
  transitions, and not faster.) So adjacent table entries at the smallest loads can be out
  of order by up to that accuracy: csa4_nmos ss C0 -> C4 rise at 0.8 ns read 2.0285 ns at
  2 fF and 2.0251 ns at 5 fF; with a 20 ps step, 2.0183 and 2.0365 ns.
  At the fastest corner of the table the error is larger: csa4_hybrid tt, 0.05 ns / 2 fF,
  every arc and edge (`measure_all_arcs`), against a 5 ps fixed-step run: delays within
  10.1 ps, transitions up to 15 % (22 ps, A3 -> C4 rise) long; the cell benches' step
  control (`views/libbench.py`) brought both within 0.3 ps but took 4 times as long on
  that deck, `chgtol` 1e-16 with `trtol` 1 alone within 1.2 ps / 1.8 %. Not changed yet:
  the slice libraries keep `trtol` 1 / 1 ns, and their smallest-load transitions are
  known to that accuracy only.
- Conditions: SKY130 `sky130.lib.spice`, the four corners (tt / ss at 3.3 V, tt 5.0 V, ss
  4.5 V), 27 C.
- Tables (5 x 5, the cell grid): input transition 0.05, 0.15, 0.4, 0.8, 1.5 ns (20-80 %,
  linear ramps over transition / 0.6) x output load 2, 5, 12, 30, 80 fF, the same load on
  every output; cell_rise, cell_fall, rise_transition, fall_transition and rise_power /
  fall_power per arc; 33 arcs (A_j, B_j -> S_j..S3 and C4; C0 -> S0..S3 and C4).
- Sensitizing condition (stated in the file header and in every timing group): for each
  input one assignment of the other eight under which a change of the input changes every
  output it has an arc to, with A_i != B_i in every other bit (propagate) and otherwise
  the lowest number: C0 with A = 1111, B = 0000; A0 with B0 = 1, C0 = 0, A3..A1 = 111,
  B3..B1 = 000; etc. One edge thus measures all of the input's arcs: 9 inputs x 2 edges
  x 5 slews per load (after a set-up window per input), 5 loads: 450 events per slice and
  corner. Each event has a 12 ns window; every window must end with all outputs settled
  (within 2 % VDD over its last 30 %) on the adder's value (within 10 % VDD), or the run
  fails. **Limit**: other side-input assignments (the other propagate polarity, generate
  or kill in the bits between) are not simulated, and a delay under them may differ.
  timing_sense is the adder's (positive_unate for C4, non_unate for the sums); the
  tables come from the stated condition, in which each output rises on one edge of the
  input (named in the timing group's comment).
- Delay 50 % -> 50 % VDD (the output's last crossing in its window); transition 20-80 %
  VDD.
- Internal energy per output transition: the energy delivered by all sources (VPWR and
  every input source) over the event's window, minus C_load x VDD^2 per rising output and
  C_pin x VDD^2 for a rising input, shared equally by the outputs that toggled in the
  event (a power tool that sums over the toggled outputs books the event once).
- Pin capacitance: the charge the input source delivers over the window of its fastest
  edge (0.05 ns) at the smallest load (2 fF) / VDD, rise and fall, in the pin's condition
  (for a data input of a pass network this includes what it charges through the switch).
- Leakage: DC operating points at the 8 static states of `slicesim.static_states`, power
  from all sources (`leakage_power` per state with its `when`); `cell_leakage_power` is
  their mean.
- pg_pins VPWR (primary_power) and VGND (primary_ground) (the slice LEF has no VPB / VNB);
  `related_power_pin` / `related_ground_pin` on every pin; functions S_i = A_i ^ B_i ^ c_i,
  c_{i+1} = A_i B_i + (A_i ^ B_i) c_i; area = the built slice's outline (FIXED_BBOX; the
  LEF macro's SIZE says the same, which the tests check); output pins carry no
  capacitance of their own (it is in the tables); max_transition 1.5 ns, max_capacitance
  80 fF (the grid's ends).
- Run: every slice x corner x load is one ngspice process (70 in all, 90 events each) in
  one pool of `--jobs` workers (default: the core count). Measured on this machine (8 cores, shared with other jobs, load average 15-22 during the
  runs): the 70 ngspice runs took 361-434 s, `umpassadder liberty --slices-only` 7-8 min
  wall (extraction 6 s, mapping and proving the slices about 20 s, tables 30 s); on a less
  loaded machine (load average about 8) the 70 runs took 303 s.
- Deterministic: Magic's RC extraction writes the same circuit with its elements in
  another order and its split-net suffixes numbered differently from run to run (and from
  folder to folder, even with address randomisation off), which moved ngspice's results
  in the 4th-5th digit. The bench therefore flattens the extraction itself, merges
  parallel R and C with exactly rounded sums and puts the netlist in a canonical form
  (colour refinement; every node of every slice ends in a class of its own, so the form
  is exact) before ngspice reads it. `umpassadder liberty --check` (and `--slices-only
  --check`) regenerates the files and requires every number equal (tolerance 0) and the
  text identical.

### OpenSTA against ngspice (CI)

`umpassadder sta --against-ngspice` and `tests/test_slice_liberty.py`: for every slice and
corner OpenSTA reads the slice library, links a top holding one instance, sets input
transition **0.3 ns** on every input and load **20 fF** on every output (between grid
points on both axes, so OpenSTA interpolates) and reports its worst path, and the worst
arrival of every arc with the output rising and falling. ngspice measures every arc edge
at exactly that slew and load in a deck of its own (each input starting high and falling
first: another deck and another event order than the characterisation). OpenSTA's worst
path and each of the 66 arc edges must be within 10 % of ngspice; the table is printed
(`pytest -s` not needed). A copy of a slice library with the worst arc's delay table
halved must fail (test). Both sides use the stated sensitizing conditions, so this checks
the tables and OpenSTA's reading of them, not the choice of condition (see the limit
above).

Measured (the committed files at all four corners; `umpassadder build all --out build/slices`, then
`umpassadder sta --against-ngspice --slices all --build build/slices`: 28 slice-corners in
94 s with 4 ngspice processes; the CI test prints the same table):

OpenSTA worst path through the slice Liberty vs ngspice on the extracted slice, input transition 0.3 ns, load 20 fF on every output

| slice | corner | worst path | sta ns | ngspice ns | diff % | arc edges within 10 % | worst arc-edge diff % |
|---|---|---|---|---|---|---|---|
| ripple4_nmos | tt | B0->S3 fall | 3.6333 | 3.6280 | +0.1 | 66/66 | -2.5 (B3->C4) |
| ripple4_tg | tt | B0->S3 fall | 3.5099 | 3.5073 | +0.1 | 66/66 | -1.7 (A1->S1) |
| ripple4_hybrid | tt | B0->S3 fall | 3.8207 | 3.8198 | +0.0 | 66/66 | -1.4 (A2->S2) |
| csa4_nmos | tt | A0->S2 fall | 2.1729 | 2.1763 | -0.2 | 66/66 | -0.9 (C0->S0) |
| csa4_tg | tt | A0->S2 rise | 1.7559 | 1.7519 | +0.2 | 66/66 | -1.5 (B2->S3) |
| csa4_hybrid | tt | B0->S2 fall | 2.1763 | 2.1782 | -0.1 | 66/66 | -1.4 (C0->S0) |
| mirror4 | tt | A0->S3 rise | 2.3314 | 2.3338 | -0.1 | 66/66 | -3.5 (B3->C4) |
| ripple4_nmos | ss | B0->S3 fall | 4.2708 | 4.2680 | +0.1 | 66/66 | -2.0 (B1->S2) |
| ripple4_tg | ss | B0->S3 fall | 3.9989 | 3.9942 | +0.1 | 66/66 | -1.5 (A1->S1) |
| ripple4_hybrid | ss | B0->S3 fall | 4.4952 | 4.5018 | -0.1 | 66/66 | -1.6 (A3->S3) |
| csa4_nmos | ss | A0->S2 fall | 2.5665 | 2.5725 | -0.2 | 66/66 | -1.2 (C0->S0) |
| csa4_tg | ss | A0->S2 rise | 1.9289 | 1.9340 | -0.3 | 66/66 | -1.0 (B2->S3) |
| csa4_hybrid | ss | A0->S2 fall | 2.5356 | 2.5400 | -0.2 | 66/66 | -1.1 (B2->S3) |
| mirror4 | ss | A0->S3 rise | 2.5619 | 2.5598 | +0.1 | 66/66 | -4.0 (B3->C4) |
| ripple4_nmos | tt_5v00 | B0->S3 fall | 2.2495 | 2.2451 | +0.2 | 66/66 | -2.3 (B3->C4) |
| ripple4_tg | tt_5v00 | B0->S3 fall | 2.3356 | 2.3358 | -0.0 | 66/66 | -1.2 (B1->S1) |
| ripple4_hybrid | tt_5v00 | B0->S3 fall | 2.3479 | 2.3447 | +0.1 | 66/66 | -1.6 (A0->S0) |
| csa4_nmos | tt_5v00 | A0->S2 rise | 1.2990 | 1.3001 | -0.1 | 66/66 | -1.1 (B0->S1) |
| csa4_tg | tt_5v00 | A0->S2 rise | 1.2709 | 1.2709 | -0.0 | 66/66 | -1.3 (B2->S3) |
| csa4_hybrid | tt_5v00 | A0->S2 rise | 1.4739 | 1.4755 | -0.1 | 66/66 | -1.2 (B2->S3) |
| mirror4 | tt_5v00 | A0->S3 rise | 1.6602 | 1.6590 | +0.1 | 66/66 | -2.5 (B3->C4) |
| ripple4_nmos | ss_4v50 | B0->S3 fall | 2.7200 | 2.7185 | +0.1 | 66/66 | -2.5 (B3->C4) |
| ripple4_tg | ss_4v50 | B0->S3 fall | 2.7775 | 2.7795 | -0.1 | 66/66 | -1.4 (A1->S1) |
| ripple4_hybrid | ss_4v50 | B0->S3 fall | 2.8463 | 2.8458 | +0.0 | 66/66 | -1.7 (A0->S0) |
| csa4_nmos | ss_4v50 | A0->S2 fall | 1.5957 | 1.5979 | -0.1 | 66/66 | -1.2 (B2->S3) |
| csa4_tg | ss_4v50 | A0->S2 rise | 1.4587 | 1.4581 | +0.0 | 66/66 | -1.3 (A2->S2) |
| csa4_hybrid | ss_4v50 | A0->S2 rise | 1.6739 | 1.6713 | +0.2 | 66/66 | -1.2 (B2->S3) |
| mirror4 | ss_4v50 | A0->S3 rise | 1.9087 | 1.9082 | +0.0 | 66/66 | -2.7 (B3->C4) |

sta --against-ngspice: 28 slice-corners in 94.3 s
rc=0

## Verilog delays

The cell models (`lib/umpa_hv/verilog/umpa_hv.v`) carry in their specify blocks the (rise,
fall) delays of the tt cell library (`umpa_hv_tt_3v30.lib`) at input transition 0.15 ns
and output load 5 fF (a grid point: the values are table entries), rounded to 1 ps;
the file header states it (`views.verilog.SPECIFY_SLEW_NS`, `SPECIFY_LOAD_PF`). An SDF
from a timing tool overrides them. The slice models (`lib/umpa_hv/verilog/<slice>.v`) are
structural netlists of these cells; Icarus (`iverilog -gspecify`, `vvp`) simulates each
on all 512 vectors against a + b + c0, 20 ns per vector, and reports the latest output
change after a vector (it must be above 0: the delays are there; `check_slice`). These
delays are the cell arcs' at one point, so a slice model's timing in Icarus carries the
NLDM limit above (pass chains optimistic); the slice libraries give the slices' timing.
