# Density

Written by `umpassadder density` (also `make run`).  Row template: 9 tracks = 4.14 um, site 0.46 um (docs/pitch.md).  The hvl column is the kit's public figure for the same function (sky130_fd_sc_hvl, not installed here): a comparison anchor, never a source.

## Targets (issue 10)

| figure | before | target | measured | met |
|---|---|---|---|---|
| row height | 5.06 um | <= 4.14 um | 4.14 um | yes |
| umpa_inv_x1 area | 11.64 um^2 | <= 6.5 um^2 | 7.62 um^2 | no |
| umpa_n2 area | 39.57 um^2 | <= 23 um^2 | 30.47 um^2 | no |
| umpa_fa_mirror area | 86.12 um^2 | <= 63 um^2 | 60.94 um^2 | yes |
| mean area per transistor, logic cells | 6.3 um^2/T | <= 4.0 um^2/T | 4.12 um^2/T | no |

## Leaf cells

| cell | width um | area um^2 | transistors | um^2 / T | hvl (same function) |
|---|---|---|---|---|---|
| umpa_inv_x1 | 1.84 | 7.62 | 2 | 3.81 | inv_1: 5.86 um^2 |
| umpa_rinv_x1 | 4.14 | 17.14 | 3 | 5.71 |  |
| umpa_rinv_x2 | 5.06 | 20.95 | 5 | 4.19 |  |
| umpa_rinv_x4 | 6.90 | 28.57 | 9 | 3.17 |  |
| umpa_n1 | 4.60 | 19.04 | 4 | 4.76 | mux2_1 (12 T): 21.49 um^2 |
| umpa_n2 | 7.36 | 30.47 | 6 | 5.08 |  |
| umpa_n1b | 8.74 | 36.18 | 7 | 5.17 |  |
| umpa_n1sb | 2.76 | 11.43 | 2 | 5.71 |  |
| umpa_c1 | 5.06 | 20.95 | 6 | 3.49 | mux2_1 (12 T): 21.49 um^2 |
| umpa_c2 | 8.28 | 34.28 | 10 | 3.43 |  |
| umpa_c1b | 6.90 | 28.57 | 8 | 3.57 |  |
| umpa_c1sb | 3.22 | 13.33 | 4 | 3.33 |  |
| umpa_fa_mirror | 14.72 | 60.94 | 28 | 2.18 |  |
| umpa_tie | 2.76 | 11.43 | 2 | 5.71 |  |
| umpa_tap | 1.38 | 5.71 | 0 | - |  |
| umpa_end | 0.46 | 1.90 | 0 | - |  |

Mean um^2 per transistor over the logic cells (not tie, tap, end): 4.12.
