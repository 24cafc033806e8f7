# Slice comparison

Measured by `umpassadder compare` at VDD 3.3 V, corners tt, ss; delay/energy from `umpassadder sim` (all 512 vectors on the extracted layout; method, conditions and the netlist used (C or RC) in reports/sim/<slice>.md).

Sources:

* area: placement width (columns x 460 nm) x rows x 4.14 um (the row height, docs/pitch.md);
* delay, energy: ``umpassadder sim`` (slicesim: all 512 vectors, extracted layout);
  ED = energy per operation x worst delay (pJ x ns), per corner;
* transistors: devices in the extracted netlist (hierarchy expanded);
* single cuts: verify/cuts.single_cuts on the slice's GDS (Magic): diffusion / tap
  contact regions with one cut where two fit, plus via regions (mcon, via1) with one cut
  where two fit.

## Figures

| slice | area_um2 | transistors | delay_tt_ps | c0_c4_tt_ps | energy_tt_pJ | ed_tt_pJns | delay_ss_ps | c0_c4_ss_ps | energy_ss_pJ | ed_ss_pJns | single_contacts | single_vias | single_cuts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 670.3 | 123 | 4038 | 3881 | 5.505 | 22.23 | 4730 | 4600 | 5.475 | 25.9 | 0 | 0 | 0 |
| ripple4_tg | 639.9 | 149 | 4134 | 3955 | 6.082 | 25.14 | 4716 | 4561 | 5.992 | 28.26 | 0 | 0 | 0 |
| ripple4_hybrid | 639.9 | 127 | 4100 | 3865 | 5.557 | 22.78 | 4853 | 4593 | 5.502 | 26.7 | 0 | 0 | 0 |
| csa4_nmos | 693.2 | 128 | 2572 | 1632 | 4.879 | 12.55 | 3014 | 1939 | 4.828 | 14.55 | 0 | 0 | 0 |
| csa4_tg | 746.5 | 175 | 2408 | 1249 | 5.638 | 13.58 | 2739 | 1432 | 5.532 | 15.15 | 0 | 0 | 0 |
| csa4_hybrid | 716.1 | 147 | 2778 | 1850 | 5.155 | 14.32 | 3234 | 2152 | 5.09 | 16.46 | 0 | 0 | 0 |
| mirror4 | 304.7 | 112 | 2328 | 2110 | 2.897 | 6.742 | 2579 | 2338 | 2.86 | 7.374 | 0 | 0 | 0 |

## Ratios to mirror4 (delay/energy/ED at tt unless named)

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.1 | 2.2 | 1.73 | 1.9 | 3.3 |  | 1.83 | 1.91 | 3.51 |
| ripple4_tg | 1.33 | 2.1 | 1.78 | 2.1 | 3.73 |  | 1.83 | 2.1 | 3.83 |
| ripple4_hybrid | 1.13 | 2.1 | 1.76 | 1.92 | 3.38 |  | 1.88 | 1.92 | 3.62 |
| csa4_nmos | 1.14 | 2.28 | 1.11 | 1.68 | 1.86 |  | 1.17 | 1.69 | 1.97 |
| csa4_tg | 1.56 | 2.45 | 1.03 | 1.95 | 2.01 |  | 1.06 | 1.93 | 2.05 |
| csa4_hybrid | 1.31 | 2.35 | 1.19 | 1.78 | 2.12 |  | 1.25 | 1.78 | 2.23 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

## The paper's Table 1 (for comparison only, not a pass mark)

32-bit adders, 0.35 um, 3.3 V, HSPICE on extracted wiring C; ratios to CMOS-CLA-1 (a synthesised carry-lookahead adder, not a mirror-adder ripple slice), copied from docs/references/000_*.txt Table 1.

| paper adder | our slice | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|---|
| NMOS-CSA | csa4_nmos (ours: 1.14, 2.28, 1.11, 1.68, 1.86) | 0.84 | 0.81 | 1.27 | 0.81 | 1.03 |
| CMOSTG-CSA | csa4_tg (ours: 1.56, 2.45, 1.03, 1.95, 2.01) | 1.01 | 0.92 | 0.94 | 0.75 | 0.70 |
| HYBRID-CSA | csa4_hybrid (ours: 1.31, 2.35, 1.19, 1.78, 2.12) | 0.85 | 0.77 | 1.00 | 0.69 | 0.69 |

single_cuts ratio: none, mirror4 has no single cut where two fit (the counts are in the figures table).
