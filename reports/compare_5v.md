# Slice comparison

Measured by `umpassadder compare`, corners tt at 5 V, ss at 4.5 V; delay/energy from `umpassadder sim` (all 512 vectors on the extracted layout; method, conditions and the netlist used (C or RC) in reports/sim/<slice>.md).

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
| ripple4_nmos | 647.5 | 123 | 2966 | 2702 | 13.69 | 40.6 | 3296 | 2994 | 10.55 | 34.77 | 0 | 0 | 0 |
| ripple4_tg | 639.9 | 149 | 2621 | 2353 | 15.88 | 41.62 | 3159 | 2840 | 12.15 | 38.38 | 0 | 0 | 0 |
| ripple4_hybrid | 639.9 | 127 | 3093 | 2832 | 14.82 | 45.85 | 3438 | 3137 | 11.34 | 38.98 | 0 | 0 | 0 |
| csa4_nmos | 716.1 | 128 | 1548 | 1090 | 12.27 | 18.99 | 1878 | 1281 | 9.486 | 17.82 | 0 | 0 | 0 |
| csa4_tg | 799.8 | 175 | 1543 | 864 | 14.91 | 23.01 | 1851 | 996.1 | 11.37 | 21.04 | 0 | 0 | 0 |
| csa4_hybrid | 693.2 | 147 | 1721 | 1118 | 13.39 | 23.04 | 2107 | 1377 | 10.26 | 21.62 | 0 | 0 | 0 |
| mirror4 | 304.7 | 112 | 1646 | 1476 | 7.306 | 12.02 | 1870 | 1698 | 5.626 | 10.52 | 0 | 0 | 0 |

## Ratios to mirror4 (delay/energy/ED at tt unless named)

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.1 | 2.13 | 1.8 | 1.87 | 3.38 |  | 1.76 | 1.87 | 3.3 |
| ripple4_tg | 1.33 | 2.1 | 1.59 | 2.17 | 3.46 |  | 1.69 | 2.16 | 3.65 |
| ripple4_hybrid | 1.13 | 2.1 | 1.88 | 2.03 | 3.81 |  | 1.84 | 2.02 | 3.71 |
| csa4_nmos | 1.14 | 2.35 | 0.94 | 1.68 | 1.58 |  | 1 | 1.69 | 1.69 |
| csa4_tg | 1.56 | 2.62 | 0.94 | 2.04 | 1.91 |  | 0.99 | 2.02 | 2 |
| csa4_hybrid | 1.31 | 2.28 | 1.05 | 1.83 | 1.92 |  | 1.13 | 1.82 | 2.06 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

## The paper's Table 1 (for comparison only, not a pass mark)

32-bit adders, 0.35 um, 3.3 V, HSPICE on extracted wiring C; ratios to CMOS-CLA-1 (a synthesised carry-lookahead adder, not a mirror-adder ripple slice), copied from "A Pass-transistor Logic Design Method for Adders and Application Examples", sec. 7.2, Table 1.

| paper adder | our slice | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|---|
| NMOS-CSA | csa4_nmos (ours: 1.14, 2.35, 0.94, 1.68, 1.58) | 0.84 | 0.81 | 1.27 | 0.81 | 1.03 |
| CMOSTG-CSA | csa4_tg (ours: 1.56, 2.62, 0.94, 2.04, 1.91) | 1.01 | 0.92 | 0.94 | 0.75 | 0.70 |
| HYBRID-CSA | csa4_hybrid (ours: 1.31, 2.28, 1.05, 1.83, 1.92) | 0.85 | 0.77 | 1.00 | 0.69 | 0.69 |

single_cuts ratio: none, mirror4 has no single cut where two fit (the counts are in the figures table).
