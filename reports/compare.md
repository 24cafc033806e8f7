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
| ripple4_nmos | 792.2 | 123 | 4518 | 3982 | 5.83 | 26.34 | 5302 | 4721 | 5.755 | 30.52 | 0 | 0 | 0 |
| ripple4_tg | 693.2 | 149 | 4121 | 3864 | 6.093 | 25.11 | 4711 | 4455 | 6.004 | 28.29 | 0 | 0 | 0 |
| ripple4_hybrid | 807.5 | 135 | 4339 | 3946 | 5.646 | 24.5 | 5106 | 4708 | 5.552 | 28.35 | 0 | 0 | 0 |
| csa4_nmos | 837.9 | 128 | 2629 | 1809 | 4.931 | 12.97 | 3082 | 2087 | 4.874 | 15.02 | 0 | 0 | 0 |
| csa4_tg | 746.5 | 175 | 2402 | 1245 | 5.639 | 13.55 | 2725 | 1431 | 5.535 | 15.08 | 0 | 0 | 0 |
| csa4_hybrid | 837.9 | 151 | 2600 | 1860 | 5.167 | 13.43 | 3024 | 2176 | 5.092 | 15.4 | 0 | 0 | 0 |
| mirror4 | 304.7 | 112 | 2328 | 2110 | 2.897 | 6.742 | 2579 | 2338 | 2.86 | 7.374 | 0 | 0 | 0 |

## Ratios to mirror4 (delay/energy/ED at tt unless named)

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.1 | 2.6 | 1.94 | 2.01 | 3.91 |  | 2.06 | 2.01 | 4.14 |
| ripple4_tg | 1.33 | 2.28 | 1.77 | 2.1 | 3.72 |  | 1.83 | 2.1 | 3.84 |
| ripple4_hybrid | 1.21 | 2.65 | 1.86 | 1.95 | 3.63 |  | 1.98 | 1.94 | 3.84 |
| csa4_nmos | 1.14 | 2.75 | 1.13 | 1.7 | 1.92 |  | 1.2 | 1.7 | 2.04 |
| csa4_tg | 1.56 | 2.45 | 1.03 | 1.95 | 2.01 |  | 1.06 | 1.94 | 2.05 |
| csa4_hybrid | 1.35 | 2.75 | 1.12 | 1.78 | 1.99 |  | 1.17 | 1.78 | 2.09 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

## The paper's Table 1 (for comparison only, not a pass mark)

32-bit adders, 0.35 um, 3.3 V, HSPICE on extracted wiring C; ratios to CMOS-CLA-1 (a synthesised carry-lookahead adder, not a mirror-adder ripple slice), copied from docs/references/000_*.txt Table 1.

| paper adder | our slice | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|---|
| NMOS-CSA | csa4_nmos (ours: 1.14, 2.75, 1.13, 1.7, 1.92) | 0.84 | 0.81 | 1.27 | 0.81 | 1.03 |
| CMOSTG-CSA | csa4_tg (ours: 1.56, 2.45, 1.03, 1.95, 2.01) | 1.01 | 0.92 | 0.94 | 0.75 | 0.70 |
| HYBRID-CSA | csa4_hybrid (ours: 1.35, 2.75, 1.12, 1.78, 1.99) | 0.85 | 0.77 | 1.00 | 0.69 | 0.69 |

single_cuts ratio: none, mirror4 has no single cut where two fit (the counts are in the figures table).
