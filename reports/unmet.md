# Figures not yet met

One row per target that the last committed measurement does not reach.  A row leaves
this list when its figure is met (`tests/test_unmet.py` fails while a met row stays, and
while a row's measured value differs from the committed report of its command:
`umpassadder.unmet_reports`; `umpassadder.unmet.update_row` rewrites a measured value and
drops a met row).
`make release` refuses to tag while the list holds a row.  `.ci/run` prints it at the end
of every run.  Targets and measured values are written `<op> <number> <unit>` /
`<number> <unit>` with the same unit.

| figure | target | measured | command | source |
|---|---|---|---|---|
| CI wall time on a clean clone, 8 cores | <= 15 min | 28.7 min | `.ci/run` on a clean clone | issue 12 |
| umpa_inv_x1 area | <= 6.5 um^2 | 7.62 um^2 | `umpassadder density` (run by `make run`) | issue 10 |
| umpa_n2 area | <= 23 um^2 | 30.47 um^2 | `umpassadder density` (run by `make run`) | issue 10 |
| mean area per transistor, pass-adder logic cells | <= 4.0 um^2/T | 4.26 um^2/T | `umpassadder density` (run by `make run`) | issue 10 |
| umpa_inv_x1 area / hvl inv_1 | <= 1.15 x | 1.30 x | `umpassadder density` (run by `make run`) | issue 13 |
| umpa_inv_x1 tt delay / hvl inv_1 (0.216 ns, 10 fF) | <= 1.10 x | 1.17 x | `umpassadder density` (run by `make run`) | issue 13 |
| umpa_nand2_x1 area / hvl nand2_1 | <= 1.15 x | 1.17 x | `umpassadder density` (run by `make run`) | issue 13 |
| umpa_xor2_x1 tt delay / hvl xor2_1 (0.216 ns, 10 fF) | <= 1.10 x | 1.12 x | `umpassadder density` (run by `make run`) | issue 13 |
| umpa_mux2_x1 area / hvl mux2_1 | <= 1.15 x | 1.42 x | `umpassadder density` (run by `make run`) | issue 13 |
| random vectors per 32-bit design and corner | >= 2000 vectors | 100 vectors | `make run32` (`umpassadder compare --bits 32 --random 2000`; `make run` takes 100) | issue 14 |
| views of csa8_hybrid in the library tree (LEF, Liberty, Verilog, datasheet) | >= 4 views | 0 views | `make lib` | issue 19 |
| double-rail TG designs built (csa4_tg2, csa32_tg2) | >= 2 designs | 0 designs | `umpassadder build csa4 --style tg2` | issue 19 |
| umpa_dfxtp_x1 min_pulse_width tables in the tt Liberty | >= 2 tables | 0 tables | `umpassadder liberty` | issue 19 |
| side-input assignments simulated per input by the slice Liberty benches | >= 256 assignments | 1 assignments | `umpassadder liberty --build build/slices` | issue 19 |
| designs of the 32-bit table extracted with R and C (C alone drops wire capacitance) | >= 6 designs | 0 designs | `umpassadder compare --bits 32` (its extraction; the 8-bit comparison's R and C extraction gave csa8_nmos S0 7.4 fF to ground, C alone 0.76 fF) | issue 19 (found) |
| N-bit bench counts a glitching output in the worst delay | >= 1 benches | 0 benches | `sim/adder32.py` analyse (an output that crosses VDD/2 and returns after the last changing output is not counted) | issue 19 (found) |
| rows of the 32-bit table measured on macros of abutted slices (csa32 three styles, mirror32) | >= 4 designs | 0 designs | `umpassadder compare --bits 32` (step 7 of `make run`; its rows are the OpenROAD placements) | issue 22 |
| CLA-1 tt delay after extraction / HYBRID-CSA's (the smallest CLA meeting it) | <= 1.00 x | 1.13 x | `umpassadder compare --bits 32` (CLA-1 is sized in OpenSTA without wires) | issue 22 |
| 32-bit designs driven through the same input drivers, their energy counted | >= 6 designs | 0 designs | `umpassadder compare --bits 32` (the pass adders' select and data inputs draw from ideal sources) | issue 22 |
