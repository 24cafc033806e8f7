# 32-bit adders: the paper's Table 1 in SKY130 thick oxide

Written by `umpassadder compare --bits 32` (src/umpassadder/views/compare32.py).  Corners tt (tt 3.3 V), ss (ss 3.3 V), tt_5v00 (tt 5 V); every design placed and routed by OpenROAD from lib/umpa_hv/ at one core utilisation, checked (Magic DRC, kit deck, relaxed deck, LVS), extracted by Magic with capacitance, and simulated in ngspice in one session per design and corner: 7 directed vectors (the carry walks C0 -> C32 and B0 -> C32 both ways, alternating sums) and 100 random vectors from seed 2026, period 8 ns or the next of 8, 12, 16, 24 ns where an output had not settled; 0.216 ns input transition, 10 fF on every output; every sum and C32 checked at the end of every period.

Random vectors per design and corner: **100** (seed 2026; the issue asks for at least 2000).

Area: the placed core (rows x row length); cell area: the cells' own.  Delay: the latest output crossing of VDD/2 after an input edge, over every vector.  Carry: C0 -> C32, the slower of rising and falling.  Energy: per random vector, from VPWR.  ED = energy x delay.

## Figures

| design | transistors | area | cell_area | cells | delay_tt | carry_tt | energy_tt | ed_tt | wrong_tt | delay_ss | carry_ss | energy_ss | ed_ss | wrong_ss | delay_tt_5v00 | carry_tt_5v00 | energy_tt_5v00 | ed_tt_5v00 | wrong_tt_5v00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| NMOS-CSA | 1816 | 18518.4 | 8324.1 | 575 | 4.6717 | 4.5863 | 34.2517 | 160.014 | 0 | 5.4404 | 5.3332 | 33.7618 | 183.678 | 0 | 2.9981 | 2.8065 | 89.5717 | 268.545 | 0 |
| CMOSTG-CSA | 2349 | 18842.1 | 8451.7 | 731 | 3.932 | 3.3273 | 33.7936 | 132.876 | 0 | 4.4461 | 3.6782 | 33.0325 | 146.866 | 0 | 2.6408 | 2.2772 | 91.4317 | 241.453 | 0 |
| HYBRID-CSA | 2127 | 19360.1 | 8697.4 | 661 | 4.0977 | 3.7296 | 35.3833 | 144.99 | 0 | 4.7639 | 4.1772 | 34.7541 | 165.565 | 0 | 2.8542 | 2.4471 | 94.3277 | 269.23 | 0 |
| mirror32 | 896 | 4357.3 | 1950.1 | 32 | 16.8049 | 16.591 | 11.648 | 195.743 | 0 | 18.5672 | 18.3146 | 11.4157 | 211.958 | 0 | 11.7353 | 11.5862 | 30.4072 | 356.838 | 0 |
| CLA-1 | 1386 | 7583.3 | 3397.4 | 199 | 4.6445 | 2.8373 | 15.3463 | 71.276 | 0 | 5.1349 | 3.137 | 15.0517 | 77.289 | 0 | 3.2339 | 1.9742 | 40.1528 | 129.85 | 0 |
| CLA-2 | 2098 | 11677.8 | 5240.9 | 327 | 2.7678 | 2.488 | 22.8024 | 63.112 | 0 | 3.0559 | 2.7481 | 22.3505 | 68.301 | 0 | 1.9405 | 1.7259 | 59.0839 | 114.652 | 0 |

## Ratios to CLA-1 at tt (the paper's beside, in brackets)

| design | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|
| NMOS-CSA | 1.31 (0.84) | 2.44 (0.81) | 1.01 (1.27) | 2.23 (0.81) | 2.24 (1.03) |
| CMOSTG-CSA | 1.69 (1.01) | 2.48 (0.92) | 0.85 (0.94) | 2.2 (0.75) | 1.86 (0.7) |
| HYBRID-CSA | 1.53 (0.85) | 2.55 (0.77) | 0.88 (1) | 2.31 (0.69) | 2.03 (0.69) |
| mirror32 | 0.65 | 0.57 | 3.62 | 0.76 | 2.75 |
| CLA-1 | 1 (1) | 1 (1) | 1 (1) | 1 (1) | 1 (1) |
| CLA-2 | 1.51 (1.31) | 1.54 (1.34) | 0.6 (0.81) | 1.49 (1.17) | 0.89 (0.95) |

## What each design is made of (read from its extracted netlist)

Cells by kind, the transistors Magic extracted in them and their own area; parasitic capacitance: every capacitor of the extracted hierarchy (`views/netlist_parts.py`).

| design | part | cells | transistors | cell area um^2 | um^2 per transistor |
|---|---|---|---|---|---|
| NMOS-CSA | pass nodes | 303 | 1203 | 5736.1 | 4.77 |
| NMOS-CSA | inverters | 214 | 428 | 1630.2 | 3.81 |
| NMOS-CSA | restoring inverters | 43 | 155 | 786.5 | 5.07 |
| NMOS-CSA | ties | 15 | 30 | 171.4 | 5.71 |
| CMOSTG-CSA | pass nodes | 303 | 1454 | 4961.0 | 3.41 |
| CMOSTG-CSA | inverters | 400 | 800 | 3047.0 | 3.81 |
| CMOSTG-CSA | restoring inverters | 13 | 65 | 272.3 | 4.19 |
| CMOSTG-CSA | ties | 15 | 30 | 171.4 | 5.71 |
| HYBRID-CSA | pass nodes | 303 | 1342 | 5454.2 | 4.06 |
| HYBRID-CSA | inverters | 300 | 600 | 2285.3 | 3.81 |
| HYBRID-CSA | restoring inverters | 43 | 155 | 786.5 | 5.07 |
| HYBRID-CSA | ties | 15 | 30 | 171.4 | 5.71 |
| mirror32 | full adders | 32 | 896 | 1950.1 | 2.18 |
| CLA-2 | inverters | 4 | 8 | 30.5 | 3.81 |
| CLA-2 | static gates | 323 | 2090 | 5210.4 | 2.49 |
| CLA-1 | inverters | 10 | 20 | 76.2 | 3.81 |
| CLA-1 | static gates | 189 | 1366 | 3321.3 | 2.43 |

| design | parasitic C pF | to CLA-1 | energy tt pJ/op | to CLA-1 |
|---|---|---|---|---|
| NMOS-CSA | 4.15 | 2.05 | 34.2517 | 2.23 |
| CMOSTG-CSA | 4.17 | 2.06 | 33.7936 | 2.20 |
| HYBRID-CSA | 4.14 | 2.05 | 35.3833 | 2.31 |
| mirror32 | 1.29 | 0.64 | 11.648 | 0.76 |
| CLA-2 | 3.04 | 1.50 | 22.8024 | 1.49 |
| CLA-1 | 2.02 | 1.00 | 15.3463 | 1.00 |

## The paper's Table 1 (0.35 um, 3.3 V; for comparison only)

| design | transistors | area um^2 | delay ns | energy pJ |
|---|---|---|---|---|
| CLA-1 | 2036 | 30041 | 2.31 | 90.7 |
| CLA-2 | 2670 | 40260 | 1.88 | 106.1 |
| NMOS-CSA | 1710 | 24345 | 2.93 | 73.5 |
| CMOSTG-CSA | 2052 | 27622 | 2.17 | 67.8 |
| HYBRID-CSA | 1736 | 23260 | 2.3 | 62.9 |

## Designs

- **NMOS-CSA** (`csa32_nmos`): 575 cells, 1816 transistors.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **CMOSTG-CSA** (`csa32_tg`): 731 cells, 2349 transistors.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **HYBRID-CSA** (`csa32_hybrid`): 661 cells, 2127 transistors.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **mirror32** (`mirror32`): 32 cells, 896 transistors.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **CLA-2** (`cla2_add32`): 327 cells, 2098 transistors; fastest; kogge-stone/sized, OpenSTA 2.303 ns.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.
- **CLA-1** (`cla1_add32`): 199 cells, 1386 transistors; target 4.098; brent-kung/sized/D4098, OpenSTA 3.849 ns.  Checks: PASS drt; PASS lu-taps; PASS merge-placement; PASS magic-drc; PASS lvs; PASS klayout-kit; PASS relaxed-drc.

## Simulations

- NMOS-CSA tt: 107 vectors, period 8 ns, 0 wrong; worst 4.672 ns (vector 4 (0xffffffff + 0x0 + 0), C32); C0 -> C32 3.1392 / 4.5863 ns, B0 -> C32 3.1941 / 4.6717 ns (rise / fall); 34.252 pJ/op; 470 s of ngspice CPU
- NMOS-CSA ss: 107 vectors, period 8 ns, 0 wrong; worst 5.440 ns (vector 4 (0xffffffff + 0x0 + 0), C32); C0 -> C32 3.5478 / 5.3332 ns, B0 -> C32 3.5998 / 5.4404 ns (rise / fall); 33.762 pJ/op; 468 s of ngspice CPU
- NMOS-CSA tt_5v00: 107 vectors, period 8 ns, 0 wrong; worst 2.998 ns (vector 10 (0xe255accb + 0x39292d22 + 1), S16); C0 -> C32 2.0402 / 2.8065 ns, B0 -> C32 2.0942 / 2.8699 ns (rise / fall); 89.572 pJ/op; 498 s of ngspice CPU
- CMOSTG-CSA tt: 107 vectors, period 8 ns, 0 wrong; worst 3.932 ns (vector 79 (0x7aa95416 + 0xf0acdebe + 0), S17); C0 -> C32 3.3273 / 3.1395 ns, B0 -> C32 3.4277 / 3.3035 ns (rise / fall); 33.794 pJ/op; 562 s of ngspice CPU
- CMOSTG-CSA ss: 107 vectors, period 8 ns, 0 wrong; worst 4.446 ns (vector 79 (0x7aa95416 + 0xf0acdebe + 0), S17); C0 -> C32 3.6782 / 3.4752 ns, B0 -> C32 3.7884 / 3.6707 ns (rise / fall); 33.032 pJ/op; 581 s of ngspice CPU
- CMOSTG-CSA tt_5v00: 107 vectors, period 8 ns, 0 wrong; worst 2.641 ns (vector 10 (0xe255accb + 0x39292d22 + 1), S16); C0 -> C32 2.2772 / 2.2131 ns, B0 -> C32 2.3523 / 2.3258 ns (rise / fall); 91.432 pJ/op; 644 s of ngspice CPU
- HYBRID-CSA tt: 107 vectors, period 8 ns, 0 wrong; worst 4.098 ns (vector 79 (0x7aa95416 + 0xf0acdebe + 0), S17); C0 -> C32 3.7296 / 3.2382 ns, B0 -> C32 3.7508 / 3.3762 ns (rise / fall); 35.383 pJ/op; 565 s of ngspice CPU
- HYBRID-CSA ss: 107 vectors, period 8 ns, 0 wrong; worst 4.764 ns (vector 7 (0x1e7ea419 + 0x51c9bc70 + 1), S27); C0 -> C32 4.1772 / 3.6099 ns, B0 -> C32 4.2126 / 3.7611 ns (rise / fall); 34.754 pJ/op; 578 s of ngspice CPU
- HYBRID-CSA tt_5v00: 107 vectors, period 8 ns, 0 wrong; worst 2.854 ns (vector 10 (0xe255accb + 0x39292d22 + 1), S16); C0 -> C32 2.4471 / 2.2959 ns, B0 -> C32 2.5019 / 2.3914 ns (rise / fall); 94.328 pJ/op; 603 s of ngspice CPU
- mirror32 tt: 107 vectors, period 24 ns, 0 wrong; worst 16.805 ns (vector 2 (0xffffffff + 0x0 + 0), S31); C0 -> C32 14.7675 / 16.591 ns, B0 -> C32 14.8341 / 16.5884 ns (rise / fall); 11.648 pJ/op; 138 s of ngspice CPU
- mirror32 ss: 107 vectors, period 24 ns, 0 wrong; worst 18.567 ns (vector 4 (0xffffffff + 0x0 + 0), S31); C0 -> C32 16.2618 / 18.3146 ns, B0 -> C32 16.3341 / 18.3285 ns (rise / fall); 11.416 pJ/op; 129 s of ngspice CPU
- mirror32 tt_5v00: 107 vectors, period 16 ns, 0 wrong; worst 11.735 ns (vector 2 (0xffffffff + 0x0 + 0), S31); C0 -> C32 10.3623 / 11.5862 ns, B0 -> C32 10.4146 / 11.5832 ns (rise / fall); 30.407 pJ/op; 151 s of ngspice CPU
- CLA-2 tt: 107 vectors, period 8 ns, 0 wrong; worst 2.768 ns (vector 8 (0xf38b2ffc + 0x8306d03b + 1), S17); C0 -> C32 2.488 / 2.3613 ns, B0 -> C32 2.5139 / 2.3773 ns (rise / fall); 22.802 pJ/op; 393 s of ngspice CPU
- CLA-2 ss: 107 vectors, period 8 ns, 0 wrong; worst 3.056 ns (vector 8 (0xf38b2ffc + 0x8306d03b + 1), S17); C0 -> C32 2.7481 / 2.5975 ns, B0 -> C32 2.7775 / 2.6204 ns (rise / fall); 22.351 pJ/op; 384 s of ngspice CPU
- CLA-2 tt_5v00: 107 vectors, period 8 ns, 0 wrong; worst 1.940 ns (vector 8 (0xf38b2ffc + 0x8306d03b + 1), S17); C0 -> C32 1.7259 / 1.6459 ns, B0 -> C32 1.7446 / 1.6441 ns (rise / fall); 59.084 pJ/op; 400 s of ngspice CPU
- CLA-1 tt: 107 vectors, period 8 ns, 0 wrong; worst 4.644 ns (vector 3 (0xffffffff + 0x1 + 0), S31); C0 -> C32 2.8373 / 2.7939 ns, B0 -> C32 2.8675 / 2.8163 ns (rise / fall); 15.346 pJ/op; 187 s of ngspice CPU
- CLA-1 ss: 107 vectors, period 8 ns, 0 wrong; worst 5.135 ns (vector 3 (0xffffffff + 0x1 + 0), S31); C0 -> C32 3.137 / 3.0945 ns, B0 -> C32 3.1693 / 3.1214 ns (rise / fall); 15.052 pJ/op; 182 s of ngspice CPU
- CLA-1 tt_5v00: 107 vectors, period 8 ns, 0 wrong; worst 3.234 ns (vector 3 (0xffffffff + 0x1 + 0), S31); C0 -> C32 1.9742 / 1.9112 ns, B0 -> C32 2.0023 / 1.9136 ns (rise / fall); 40.153 pJ/op; 206 s of ngspice CPU
