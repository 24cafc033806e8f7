# Liberty views of the leaf cells

`umpassadder liberty` writes `src/umpassadder/views/liberty/umpa_hv_tt_3v30.lib` and
`umpa_hv_ss_3v30.lib` from our own ngspice runs; `umpassadder liberty --check` regenerates
them and compares every number with the committed files; `umpassadder sta` has OpenSTA
read both and time `csa4_hybrid`; the re-simulation check is `views/resim.py` (run by
`tests/test_liberty.py`). Every definition below is in `src/umpassadder/views/liberty.py`.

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

- SKY130 `libs.tech/combined/sky130.lib.spice`, corners `tt` and `ss`, VDD 3.3 V (ss too),
  27 C (the kit's corners carry no temperature of their own).
- Netlist: each cell's committed `.mag`, extracted by Magic with parasitic C. Not RC: on
  umpa_fa_mirror A->S the RC netlist moved the delays by 0.1-0.7 % (rise) and 1.7-2.9 %
  (fall, RC slower) and took 2.5 times as long. Fall delays of the larger cells are thus a
  few % optimistic.
- Tables: input transition 0.05, 0.15, 0.4, 0.8, 1.5 ns x output load 2, 5, 12, 30, 80 fF
  (the middle point, used in the datasheets, is 0.4 ns / 12 fF).
- Inputs are linear ramps (0-100 % over transition / 0.6).

## Definitions

- Delay: input 50 % VDD to output 50 % VDD.
- Transition: 20-80 % VDD. **Reduced-swing outputs** (umpa_n1 Y, umpa_n2 Y0/Y1, the
  NMOS pass nodes): their high level is about VDD - Vth - body effect (2.0-2.4 V), so
  they never reach 80 % VDD. Their transition is 2 x the 20 %->50 % VDD time: the 20-80
  ramp with the same slope through the part of the swing where a receiving inverter
  switches. Their delay uses the same 50 % VDD threshold as every other pin (the
  level is well above it). Their load is a pure capacitance; the pass level reached is
  noted in a comment on the pin.
- **Primary timing arcs are the restored outputs**: umpa_inv_x1, umpa_rinv_*, umpa_n1b,
  the CMOS transmission-gate cells (umpa_c1, umpa_c2, umpa_c1b) and umpa_fa_mirror. The
  reduced-swing arcs are characterised honestly but are approximate by nature: the
  node's tail keeps rising for microseconds (subthreshold), and its falling edge starts
  from the level reached after 8 ns.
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
- pg_pins: VPWR (primary_power) and VGND (primary_ground) in every cell; VPB (nwell) and
  VNB (pwell) where the cell's CDL has them (not umpa_fa_mirror and umpa_tap, which
  carry their own taps). umpa_tap and umpa_end are `dont_use` cells with pg_pins only;
  umpa_tie has HI = "1" and LO = "0" and no arcs.
- Settling: before every next edge each output must have settled (within 2 % VDD over
  the last 30 % of the 8 ns half window), except a rising reduced-swing output, which
  must only be past 50 % VDD and not falling back (it keeps charging for ms).

## How one run is organised

One ngspice process per cell and corner, cells in parallel processes (`os.cpu_count()`).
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
comparison must report exactly that one).

## Re-simulation check

`views/resim.py`: for every cell with arcs one arc and one off-grid (slew, load) point
are drawn from a seeded generator (seed 6); the arc is re-simulated there with the same
bench and compared with the library's bilinear interpolation of cell_rise and cell_fall:
within 10 % of the simulated delay. A copy of the library with one delay table halved
must fail it (test).

## Slice timing models

`umpassadder liberty` also writes one Liberty timing model per slice and corner,
`src/umpassadder/views/liberty/<slice>_<corner>_3v30.lib` (library `<slice>_<corner>_3v30`,
one cell named like the slice = the LEF macro in `views/lef/<slice>.lef`), for a flow that
places a slice as a macro. `umpassadder liberty --slices-only` writes only these, from
the cell libraries already in the folder (no ngspice, a few seconds); with `--check` they
are regenerated into a scratch folder and every number must equal the committed one
(`views.liberty.compare`, tolerance 0; the full `--check` does this too, from the committed
cell libraries). Code: `src/umpassadder/views/slice_liberty.py`; tests:
`tests/test_slice_liberty.py`.

- Method: OpenSTA (`sta` batch) reads the corner's cell library, the slice's structural
  Verilog (the same netlist `umpassadder sta` times), links it, sets the input transition
  and runs `write_timing_model` (extracted timing model): one combinational arc per input
  -> output pair with a path (33 per slice), cell_rise/cell_fall and transitions.
- Conditions: input transition 0.15 ns at every input (`views.sta.INPUT_SLEW_NS`, a grid
  point of the cell tables). The tables have one index, the output load (2-80 fF, the cell
  libraries' grid); the delays hold for that input transition only.
- Limits: no wire parasitics inside the slice (internal nets carry only the cell pin
  capacitances); the cell-arc limits above carry over (pass-cell chains driven from a data
  input are optimistic); output pins have 0 capacitance; no power, pg_pins or functions.
- Post-processing for deterministic, complete files: the area is the LEF macro SIZE
  (OpenSTA writes the sum of the cell areas, without the semicolon), the empty comment is
  replaced by the conditions, any date/revision line would be dropped.
- Check against the path report: csa4_hybrid C0 -> C4 at 5 fF read from the model is the
  arrival `umpassadder sta` reports (tt 0.961 ns, ss 1.066 ns); the test derives both
  and requires agreement within 3 %.
