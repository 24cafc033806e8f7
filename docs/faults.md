# What the tests damage, and what must catch it

The product holds no switch that makes it misbehave: no `--fault`, no `check faults`, no
fault tables, no step or split arguments that only a test passes.  Every damage lives in
the tests:

- **Damaged copies** (tests/faults/): a copy of a committed layout, netlist, DEF or switch
  network is edited in the test's own folder and the product's checks are run on the
  copy.  The committed files are only read.  An edit that finds nothing to damage fails
  the test; it is never a pass.
- **Deliberate code bugs** (tests/patches/*.patch): each patch's first lines say that it
  is a deliberate test bug and what it breaks.  tests/faults/patching.py copies src/ into
  the test folder, applies the patch with `git apply` (no fuzz; a patch that does not
  apply, is empty or changes nothing fails the test), and runs the check from the copy
  in a subprocess (tests/test_patches.py shows that the copy is what runs).

The fixed lists below run on every design they apply to, in every CI run; nothing is
drawn at random.  CI prints one `caught` line per damage (tests/conftest.py).

## Leaf cells (tests/faults/cells.py; test_check_cells, test_flop)

| fault | cell | what must catch it |
|---|---|---|
| (a) spacing: li1 of Y 0.10 um from li1 of A (li.3: 0.17 um) | umpa_inv_x1 | Magic DRC and the kit deck |
| (b) contact: the only diffusion contact of D1 removed | umpa_n1 | LVS and the tt simulation |
| (c) swap: port labels S and D00 exchanged (asymmetric inputs) | umpa_n2 | LVS and the tt simulation |
| (d) inner: the met1 stitch from pass node X to the restoring inverter cut | umpa_n1b | LVS and the tt simulation |
| (e) one cut: a two-cut diffusion contact shrunk to one cut | umpa_n1 | stays harmless: LVS matches, simulation passes, single cuts +1 |
| (f) clock cut: CLKB and CLKI cut off the slave latch | umpa_dfxtp_x1 | LVS and the tt simulation |
| (g) swapped enables: the slave clocked on the master's phase | umpa_dfxtp_x1 | LVS and the tt simulation |

The LVS damage list (tests/faults/lvs.py; test_lvs_damage): on every cell and slice, one
device's W or L just past the setup's tolerance (must fail), just inside (must match),
and two ports swapped in the subcircuit line (must fail).

## Switch networks and the proof (tests/faults/networks.py, tests/patches/)

| damage | where | what must catch it |
|---|---|---|
| select and data of the pass node nearest the carry out swapped | csa4, ripple4; nmos, tg | z3 proof: COUNTEREXAMPLE, exit 1 |
| C2 cut: floating, tied 0, tied 1 | csa4; nmos, tg | z3 proof |
| a complement-edge inverter dropped | csa4, ripple4; nmos, tg | z3 proof |
| switchnet_swapped_select.patch: the mapping swaps the carry node's select and d0 | csa4, ripple4; nmos, tg, run from the patched copy | `umpassadder prove`: exit 1 |
| liberty_old_step.patch: the 50 ps maximum step and ngspice's default tolerances | umpa_inv_x1 at ss 4.5 V | the step-control check against a 2 ps fixed-step run |

## The merge array (test_merges)

| damage | what must catch it |
|---|---|
| nets: a pair's CDL copy keeps the two edge nets apart | netgen LVS of the pair |
| geometry: a pair the edges refuse, drawn anyway in the copy | Magic DRC of the pair |

## Slices (tests/faults/slices.py; test_slices), on each of the seven slices

| fault | what must catch it |
|---|---|
| carry cut: C2's met2 vertical and its vias removed (ripple slices: the bit-1 carry node, n12 or n12_b) | LVS |
| every contact of one pass-node output diffusion removed, in one instance (mirror4: a static cell's output diffusion) | LVS |
| one of a doubled contact's two mcons removed | stays harmless: LVS matches, single cuts +1 |

## Macros csa8_hybrid and csa32_hybrid (tests/faults/macro.py; test_macro, test_macro32)

| fault | what must catch it |
|---|---|
| csa8_hybrid: the C4 select cut at column slice 1 | LVS and ngspice |
| csa8_hybrid: every diffusion contact of umpa_n1sb's output in block 1 removed | LVS and ngspice |
| csa32_hybrid: the C16 select cut where C16 enters the column | LVS and ngspice |
| csa32_hybrid: every diffusion contact of one pass node's output in block 1 removed | LVS and ngspice |

## mirror32, eight mirror4 slices stacked (test_mirror32)

| damage | what must catch it |
|---|---|
| two port labels of the top exchanged (A4, B4) | LVS |
| mirror4's carry-out pin moved one column off the carry-in's | the stack's tiling check |
| mirror4's carry-out pin cut from its top edge | LVS |

## The OpenROAD block and the 32-bit designs (tests/faults/block.py, placed.py)

| design | fault | what must catch it |
|---|---|---|
| umpa_block | open net: every wire of one net removed from the routed DEF | LVS |
| umpa_block | a 0.10 um met1 wire on VGND | Magic DRC and the kit deck |
| umpa_block | a tap cell removed | the latch-up tap distance check |
| csa32_hybrid (placed by OpenROAD) | every wire of C16 removed | LVS and ngspice |
| csa32_hybrid (placed by OpenROAD) | one umpa_n1sb's diffusion contacts removed | LVS |

## Views (test_views_lef_verilog, test_liberty_resim, test_liberty)

A LEF pin moved off its shape, a missing OBS, a wrong antenna area, a changed or zero
specify delay, a wrong timing sense, slice wiring changed; a Liberty delay table halved
and a transition table scaled by 1.5 (the re-simulation), a changed number in the
regeneration compare, a timing arc on a pin that does not exist.

## Gates on missing or garbled input

A check that cannot run fails.  Each gate has a test that removes or garbles its input:

| gate | damaged input (each must fail) | test |
|---|---|---|
| Magic DRC | no count line; empty, word, `0x3` or negative count; two counts; 0 beside listed rule errors; a rule line cut or garbled; a cell or subcell Magic could not read (also with real Magic) | test_garbled_inputs |
| kit KLayout deck | no report; empty; cut short; a tag garbled; no `<items>`; another root; a section missing; no sections; a bad multiplicity; another top cell | test_garbled_inputs |
| relaxed deck | an empty cell; only layers the deck does not read; metal only; a real cell without diffusion and tap; a GDS that is noise, cut in half or missing | test_garbled_inputs |
| single cuts | an empty cell; metal only; diffusion without licon; a real cell with its licons removed; a GDS that is noise, cut in half or missing | test_garbled_inputs |
| XOR against the kit | an empty cell; met2 only; a garbled GDS; the signature cache garbled or emptied; a kit holding no such cell | test_garbled_inputs |
| netgen LVS | the report missing, empty, cut short, a line altered; netgen's exit code; property errors in a subcell | test_lvs_verdict |
| ngspice | a crash (exit 139); no raw file; an error line; a time-out (the process is ended); a real deck error; a raw file of another name; a raw file with fewer points than its header, a NaN, a garbled variable line, its last point cut, a bad number | test_ngspice |
| OpenSTA | empty output; the path report missing, cut short or without its end; an arrival altered or garbled; an end point altered; a row's time garbled or falling; exit 1; the library read without its end or with exit 134 | test_garbled_inputs |
| Liberty reader | cut in half; the last brace cut; a lost `;`; a garbled number; a table row lost; a falling index; text after the library | test_garbled_inputs |
| LEF reader | cut in half; cut after a macro; a lost `;`; a RECT of 3 numbers; a keyword misspelt; END naming another pin; text after END LIBRARY | test_garbled_inputs |
| z3 proofs | `unknown` on every query, and on the first only: the network proof, the BDD verification, the cell proofs (umpa_n1, umpa_rinv_x1, umpa_dfxtp_x1) and the slice proof | test_garbled_inputs |
| detailed routing (OpenROAD) | the report missing; empty while the log counts 1; each record line garbled; cut inside a line or a record; the log cut before DRT-0198; one violation; a report and a log that disagree | test_block |
| `bdd --dot` | no `dot` on PATH: exit 3, one line naming the tool; a `dot` that fails: no picture left | test_bdd |
| patches | a patch missing, empty, stale (does not apply) or changing nothing | test_patches |

The ngspice watchdog ends a run after a number of seconds (`sim.ngspice.run_deck`,
`timeout`); a run it ends is a failure.  Each damaged case stands beside an undamaged
one, so a gate that refused everything would fail its tests too.
