# Slice comparison

Measured by `umpassadder compare`, corners tt at 3.3 V, ss at 3.3 V; delay/energy from `umpassadder sim` (all 512 vectors on the extracted layout; method, conditions and the netlist used (C or RC) in reports/sim/<slice>.md).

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
| ripple4_nmos | 647.5 | 123 | 4111 | 3757 | 5.345 | 21.97 | 4823 | 4441 | 5.326 | 25.69 | 0 | 0 | 0 |
| ripple4_tg | 639.9 | 149 | 4079 | 3708 | 6.078 | 24.8 | 4660 | 4273 | 6.004 | 27.98 | 0 | 0 | 0 |
| ripple4_hybrid | 639.9 | 127 | 4170 | 3932 | 5.699 | 23.76 | 4918 | 4686 | 5.645 | 27.76 | 0 | 0 | 0 |
| csa4_nmos | 716.1 | 128 | 2541 | 1642 | 4.843 | 12.3 | 2982 | 1955 | 4.774 | 14.23 | 0 | 0 | 0 |
| csa4_tg | 799.8 | 175 | 2408 | 1243 | 5.718 | 13.77 | 2737 | 1420 | 5.615 | 15.37 | 0 | 0 | 0 |
| csa4_hybrid | 693.2 | 147 | 2824 | 1877 | 5.187 | 14.65 | 3280 | 2183 | 5.115 | 16.78 | 0 | 0 | 0 |
| mirror4 | 304.7 | 112 | 2328 | 2110 | 2.897 | 6.742 | 2579 | 2338 | 2.86 | 7.374 | 0 | 0 | 0 |

## Ratios to mirror4 (delay/energy/ED at tt unless named)

| slice | transistors | area | delay | energy | ed | single_cuts | delay_ss | energy_ss | ed_ss |
|---|---|---|---|---|---|---|---|---|---|
| ripple4_nmos | 1.1 | 2.13 | 1.77 | 1.85 | 3.26 |  | 1.87 | 1.86 | 3.48 |
| ripple4_tg | 1.33 | 2.1 | 1.75 | 2.1 | 3.68 |  | 1.81 | 2.1 | 3.79 |
| ripple4_hybrid | 1.13 | 2.1 | 1.79 | 1.97 | 3.52 |  | 1.91 | 1.97 | 3.76 |
| csa4_nmos | 1.14 | 2.35 | 1.09 | 1.67 | 1.83 |  | 1.16 | 1.67 | 1.93 |
| csa4_tg | 1.56 | 2.62 | 1.03 | 1.97 | 2.04 |  | 1.06 | 1.96 | 2.08 |
| csa4_hybrid | 1.31 | 2.28 | 1.21 | 1.79 | 2.17 |  | 1.27 | 1.79 | 2.28 |
| mirror4 | 1 | 1 | 1 | 1 | 1 |  | 1 | 1 | 1 |

## The paper's Table 1 (for comparison only, not a pass mark)

32-bit adders, 0.35 um, 3.3 V, HSPICE on extracted wiring C; ratios to CMOS-CLA-1 (a synthesised carry-lookahead adder, not a mirror-adder ripple slice), copied from "A Pass-transistor Logic Design Method for Adders and Application Examples", sec. 7.2, Table 1.

| paper adder | our slice | transistors | area | delay | energy | ed |
|---|---|---|---|---|---|---|
| NMOS-CSA | csa4_nmos (ours: 1.14, 2.35, 1.09, 1.67, 1.83) | 0.84 | 0.81 | 1.27 | 0.81 | 1.03 |
| CMOSTG-CSA | csa4_tg (ours: 1.56, 2.62, 1.03, 1.97, 2.04) | 1.01 | 0.92 | 0.94 | 0.75 | 0.70 |
| HYBRID-CSA | csa4_hybrid (ours: 1.31, 2.28, 1.21, 1.79, 2.17) | 0.85 | 0.77 | 1.00 | 0.69 | 0.69 |

single_cuts ratio: none, mirror4 has no single cut where two fit (the counts are in the figures table).
