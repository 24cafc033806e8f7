# 8-bit adders: the conditional-sum macro against OpenROAD

Run: `umpassadder run --out build`, commit 634408baa0d60e80f7619e557ebbd33bc9ef1d6d, 2026-12-18 07:28 UTC.  Every figure below comes from this run (nothing reused).

Written by `umpassadder compare --bits 8` (views/macroreport.py).  For each style two layouts of one netlist: the macro `csa8_<style>` (the slices' CP-SAT placements abutted, checked by Magic DRC, LVS against its CDL, the kit deck and our relaxed deck) and `csa8_<style>_placed`, the macro's flat netlist (the same cells and transistors) placed and routed by OpenROAD from lib/umpa_hv/ exactly as the 32-bit designs are (core from the cells' area at one utilisation; checked: routing, taps, Magic DRC, LVS, kit deck, relaxed deck).  Both extracted by Magic the same way, the layout flattened first, then R and C (every netlist checked: no floating transistor body, source / drain areas kept), and simulated in ngspice on the same bench, one session per design and corner: 7 directed vectors (the carry walks C0 -> C8 and B0 -> C8 both ways, alternating sums) and 200 random vectors from seed 2026, period 8 ns or the next of 8, 12, 16, 24 ns where an output had not settled; 0.216 ns input transition, 10 fF on every output; corners tt (tt 3.3 V), ss (ss 3.3 V).

Area: the macro's outline; OpenROAD's placed core (rows x row length); cell area: the cells' own.  Worst delay: the latest output crossing of VDD/2 after an input edge, over every vector.  C0->C8: the carry walk, the slower of rising and falling.  Energy: per random vector, from VPWR.  ED = energy x worst delay.  Parasitic C: every capacitor of the extracted RC netlist with a terminal on a signal net, summed (the capacitors between supply nodes -- rails, straps, wells, substrate -- never switch and are left out; every capacitor is in the layout notes; the transistors' junctions are in their models, not here).  Wrong vectors: outputs wrong at the end of a period.  Ratios: macro / OpenROAD.

## Figures

| style | corner | layout | design | transistors | area um^2 | cell area um^2 | worst delay ns | C0->C8 ns | energy pJ/op | ED pJ*ns | parasitic C pF | wrong vectors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nmos | tt | macro | csa8_nmos | 314 | 1965.3 | 1474.0 | 4.091 | 1.732 | 6.329 | 25.890 | 1.181 | 0 |
| nmos | tt | OpenROAD | csa8_nmos_placed | 314 | 3279.4 | 1474.0 | 3.517 | 1.869 | 5.675 | 19.959 | 1.068 | 0 |
| nmos | ss | macro | csa8_nmos | 314 | 1965.3 | 1474.0 | 4.753 | 2.020 | 6.238 | 29.646 | 1.181 | 0 |
| nmos | ss | OpenROAD | csa8_nmos_placed | 314 | 3279.4 | 1474.0 | 4.091 | 2.186 | 5.596 | 22.895 | 1.068 | 0 |
| tg | tt | macro | csa8_tg | 402 | 2117.7 | 1443.5 | 3.815 | 1.288 | 6.108 | 23.302 | 1.225 | 0 |
| tg | tt | OpenROAD | csa8_tg_placed | 402 | 3226.1 | 1443.5 | 3.357 | 1.285 | 5.713 | 19.178 | 1.163 | 0 |
| tg | ss | macro | csa8_tg | 402 | 2117.7 | 1443.5 | 4.292 | 1.420 | 5.973 | 25.637 | 1.225 | 0 |
| tg | ss | OpenROAD | csa8_tg_placed | 402 | 3226.1 | 1443.5 | 3.769 | 1.422 | 5.596 | 21.093 | 1.163 | 0 |
| hybrid | tt | macro | csa8_hybrid | 348 | 2026.3 | 1477.8 | 3.778 | 1.306 | 6.099 | 23.044 | 1.124 | 0 |
| hybrid | tt | OpenROAD | csa8_hybrid_placed | 348 | 3306.0 | 1477.8 | 3.313 | 1.288 | 5.587 | 18.509 | 1.057 | 0 |
| hybrid | ss | macro | csa8_hybrid | 348 | 2026.3 | 1477.8 | 4.274 | 1.446 | 5.994 | 25.616 | 1.124 | 0 |
| hybrid | ss | OpenROAD | csa8_hybrid_placed | 348 | 3306.0 | 1477.8 | 3.744 | 1.421 | 5.493 | 20.564 | 1.057 | 0 |

## Ratios macro / OpenROAD

| style | corner | transistors | area | worst delay | C0->C8 | energy | ED | parasitic C |
|---|---|---|---|---|---|---|---|---|
| nmos | tt | 1.000 | 0.599 | 1.163 | 0.927 | 1.115 | 1.297 | 1.105 |
| nmos | ss | 1.000 | 0.599 | 1.162 | 0.924 | 1.115 | 1.295 | 1.105 |
| tg | tt | 1.000 | 0.656 | 1.136 | 1.003 | 1.069 | 1.215 | 1.053 |
| tg | ss | 1.000 | 0.656 | 1.139 | 0.999 | 1.067 | 1.215 | 1.053 |
| hybrid | tt | 1.000 | 0.613 | 1.140 | 1.014 | 1.092 | 1.245 | 1.064 |
| hybrid | ss | 1.000 | 0.613 | 1.141 | 1.017 | 1.091 | 1.246 | 1.064 |

## Layouts

- **csa8_nmos** (macro): 59.34 x 33.12 um, 104 cells, 314 transistors; block csb4_nmos (102 columns), column slices csa8_nmos_col0, csa8_nmos_col1 (27 columns); parasitic C 1.181 pF on signal nets, 1.451 pF with the supply-to-supply capacitors; build 34 s, checks 8 s, extract 2 s.  Checks: PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc; PASS single-cut.
- **csa8_nmos_placed** (OpenROAD): 56.58 x 57.96 um, 104 cells, 314 transistors; core at utilisation 0.45, aspect 1; parasitic C 1.068 pF on signal nets, 1.477 pF with the supply-to-supply capacitors; block 10 s, extract 5 s.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **csa8_tg** (macro): 63.94 x 33.12 um, 126 cells, 402 transistors; block csb4_tg (116 columns), column slices csa8_tg_col0, csa8_tg_col1 (23 columns); parasitic C 1.225 pF on signal nets, 1.508 pF with the supply-to-supply capacitors; build 49 s, checks 9 s, extract 3 s.  Checks: PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc; PASS single-cut.
- **csa8_tg_placed** (OpenROAD): 55.66 x 57.96 um, 126 cells, 402 transistors; core at utilisation 0.45, aspect 1; parasitic C 1.163 pF on signal nets, 1.565 pF with the supply-to-supply capacitors; block 13 s, extract 6 s.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **csa8_hybrid** (macro): 61.18 x 33.12 um, 114 cells, 348 transistors; block csb4_hybrid (110 columns), column slices csa8_hybrid_col0, csa8_hybrid_col1 (23 columns); parasitic C 1.124 pF on signal nets, 1.400 pF with the supply-to-supply capacitors; build 52 s, checks 8 s, extract 2 s.  Checks: PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc; PASS single-cut.
- **csa8_hybrid_placed** (OpenROAD): 57.04 x 57.96 um, 114 cells, 348 transistors; core at utilisation 0.45, aspect 1; parasitic C 1.057 pF on signal nets, 1.472 pF with the supply-to-supply capacitors; block 14 s, extract 6 s.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.

## Simulations

- csa8_nmos tt: 207 vectors, period 8 ns, 0 wrong; worst 4.091 ns (vector 196 (0xea + 0x1f + 0), S7); C0 -> C8 1.7323 / 1.239 ns, B0 -> C8 2.9694 / 2.6864 ns (rise / fall); 6.329 pJ/op; 194 s of ngspice CPU
- csa8_nmos ss: 207 vectors, period 8 ns, 0 wrong; worst 4.753 ns (vector 92 (0x5b + 0x27 + 0), S6); C0 -> C8 2.0196 / 1.3339 ns, B0 -> C8 3.4568 / 3.0108 ns (rise / fall); 6.238 pJ/op; 187 s of ngspice CPU
- csa8_nmos_placed tt: 207 vectors, period 8 ns, 0 wrong; worst 3.517 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.8689 / 1.3312 ns, B0 -> C8 3.0323 / 2.6615 ns (rise / fall); 5.675 pJ/op; 191 s of ngspice CPU
- csa8_nmos_placed ss: 207 vectors, period 8 ns, 0 wrong; worst 4.091 ns (vector 196 (0xea + 0x1f + 0), S7); C0 -> C8 2.1858 / 1.4404 ns, B0 -> C8 3.5436 / 2.9642 ns (rise / fall); 5.596 pJ/op; 209 s of ngspice CPU
- csa8_tg tt: 207 vectors, period 8 ns, 0 wrong; worst 3.815 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.2885 / 1.2602 ns, B0 -> C8 2.5118 / 2.4945 ns (rise / fall); 6.108 pJ/op; 324 s of ngspice CPU
- csa8_tg ss: 207 vectors, period 8 ns, 0 wrong; worst 4.292 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.4203 / 1.3853 ns, B0 -> C8 2.7859 / 2.7491 ns (rise / fall); 5.973 pJ/op; 317 s of ngspice CPU
- csa8_tg_placed tt: 207 vectors, period 8 ns, 0 wrong; worst 3.357 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.2848 / 1.2569 ns, B0 -> C8 2.3113 / 2.3545 ns (rise / fall); 5.713 pJ/op; 223 s of ngspice CPU
- csa8_tg_placed ss: 207 vectors, period 8 ns, 0 wrong; worst 3.769 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.4223 / 1.3829 ns, B0 -> C8 2.5767 / 2.5863 ns (rise / fall); 5.596 pJ/op; 228 s of ngspice CPU
- csa8_hybrid tt: 207 vectors, period 8 ns, 0 wrong; worst 3.778 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.3059 / 1.2609 ns, B0 -> C8 2.6992 / 2.5139 ns (rise / fall); 6.099 pJ/op; 193 s of ngspice CPU
- csa8_hybrid ss: 207 vectors, period 8 ns, 0 wrong; worst 4.274 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.4455 / 1.3833 ns, B0 -> C8 3.0507 / 2.7768 ns (rise / fall); 5.994 pJ/op; 200 s of ngspice CPU
- csa8_hybrid_placed tt: 207 vectors, period 8 ns, 0 wrong; worst 3.313 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.2876 / 1.2303 ns, B0 -> C8 2.6241 / 2.4419 ns (rise / fall); 5.587 pJ/op; 174 s of ngspice CPU
- csa8_hybrid_placed ss: 207 vectors, period 8 ns, 0 wrong; worst 3.744 ns (vector 101 (0x15 + 0x6a + 1), S7); C0 -> C8 1.4207 / 1.346 ns, B0 -> C8 2.9679 / 2.6824 ns (rise / fall); 5.493 pJ/op; 184 s of ngspice CPU
