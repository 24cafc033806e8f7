# Slice comparison

Measured by `umpassadder compare` at VDD 3.3 V, corners tt, ss; delay/energy from `umpassadder sim` (all 512 vectors on the extracted layout; method, conditions and the netlist used (C or RC) in reports/sim/<slice>.md).

Sources:

* area: placement width (columns x 460 nm) x rows x 5.06 um (the cell height);
* delay, energy: ``umpassadder sim`` (slicesim: all 512 vectors, extracted layout);
  ED = energy per operation x worst delay (pJ x ns), per corner;
* transistors: devices in the extracted netlist (hierarchy expanded);
* single cuts: verify/cuts.single_cuts on the slice's GDS (Magic): diffusion / tap
  contact regions with one cut where two fit, plus via regions (mcon, via1) with one cut
  where two fit.

## Figures

| slice | area_um2 | transistors | delay_tt_ps | c0_c4_tt_ps | energy_tt_pJ | ed_tt_pJns | delay_ss_ps | c0_c4_ss_ps | energy_ss_pJ | ed_ss_pJns | single_contacts | single_vias | single_cuts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1369 | 141 | 4528 | 3798 | 5.849 | 26.48 | 5224 | 4476 | 5.808 | 30.34 | 0 | 0 | 0 |
| ripple4_tg | 1089 | 173 | 3881 | 3741 | 6.083 | 23.61 | 4457 | 4306 | 5.974 | 26.63 | 0 | 0 | 0 |
| ripple4_hybrid | 1369 | 141 | 4528 | 3798 | 5.849 | 26.48 | 5224 | 4476 | 5.808 | 30.34 | 0 | 0 | 0 |
| csa4_nmos | 1350 | 156 | 2838 | 1669 | 5.269 | 14.95 | 3322 | 1948 | 5.211 | 17.31 | 0 | 0 | 0 |
| csa4_tg | 1220 | 207 | 2396 | 1392 | 5.997 | 14.37 | 2719 | 1572 | 5.864 | 15.94 | 0 | 0 | 0 |
| csa4_hybrid | 1350 | 166 | 2883 | 2208 | 5.693 | 16.41 | 3342 | 2660 | 5.575 | 18.64 | 0 | 0 | 0 |
| mirror4 | 484.1 | 112 | 2444 | 2161 | 3.061 | 7.48 | 2704 | 2395 | 3.018 | 8.161 | 0 | 0 | 0 |

## Ratios to mirror4 (delay/energy/ED at tt unless named)

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.26 | 2.83 | 1.85 | 1.91 | 3.54 |  | 1.93 | 1.92 | 3.72 |
| ripple4_tg | 1.54 | 2.25 | 1.59 | 1.99 | 3.16 |  | 1.65 | 1.98 | 3.26 |
| ripple4_hybrid | 1.26 | 2.83 | 1.85 | 1.91 | 3.54 |  | 1.93 | 1.92 | 3.72 |
| csa4_nmos | 1.39 | 2.79 | 1.16 | 1.72 | 2 |  | 1.23 | 1.73 | 2.12 |
| csa4_tg | 1.85 | 2.52 | 0.98 | 1.96 | 1.92 |  | 1.01 | 1.94 | 1.95 |
| csa4_hybrid | 1.48 | 2.79 | 1.18 | 1.86 | 2.19 |  | 1.24 | 1.85 | 2.28 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

## The paper's Table 1 (for comparison only, not a pass mark)

32-bit adders, 0.35 um, 3.3 V, HSPICE on extracted wiring C; ratios to CMOS-CLA-1 (a synthesised carry-lookahead adder, not a mirror-adder ripple slice), copied from docs/references/000_*.txt Table 1.

| paper adder | our slice | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|---|
| NMOS-CSA | csa4_nmos (ours: 1.39, 2.79, 1.16, 1.72, 2) | 0.84 | 0.81 | 1.27 | 0.81 | 1.03 |
| CMOSTG-CSA | csa4_tg (ours: 1.85, 2.52, 0.98, 1.96, 1.92) | 1.01 | 0.92 | 0.94 | 0.75 | 0.70 |
| HYBRID-CSA | csa4_hybrid (ours: 1.48, 2.79, 1.18, 1.86, 2.19) | 0.85 | 0.77 | 1.00 | 0.69 | 0.69 |

single_cuts ratio: none, mirror4 has no single cut where two fit (the counts are in the figures table).
