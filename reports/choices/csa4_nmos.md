# csa4_nmos: the mapper's choices

Written by `make run` (`umpassadder run`) from the mapping alone (`src/umpassadder/slices/mapping.py` for the style rule, `slices/cellplan.py` for the cells and the shared select inverters).  Loads: our typical-corner Liberty's pin capacitances.

## Select inverters, per variable and row

| variable | row | nodes | select inverter | why |
|---|---|---|---|---|
| A0 | 0 | 2 | shared, output A0_b (2 node(s)) | 2 node(s) (2 nmos), shared select inverter 12 cols vs inverter inside 16 cols (the row's A0_b + 2 umpa_n1sb vs umpa_n2): shared |
| B0 | 0 | 5 | shared, output B0_b (5 node(s)) | 5 node(s) (5 nmos), shared select inverter 34 cols vs inverter inside 42 cols (one umpa_inv_x1 + 5 umpa_n1sb vs 2 umpa_n2 + umpa_n1): shared |
| C0 | 0 | 3 | shared, output C0_b (3 node(s)) | 3 node(s) (3 nmos), shared select inverter 40 cols vs inverter inside 57 cols (one umpa_inv_x1 + 3 umpa_n1bsb vs 3 umpa_n1b): shared |
| B1 | 1 | 3 | shared, output B1_b (3 node(s)) | 3 node(s) (3 nmos), shared select inverter 22 cols vs inverter inside 26 cols (one umpa_inv_x1 + 3 umpa_n1sb vs umpa_n2 + umpa_n1): shared |
| A2 | 2 | 2 | shared, output A2_b (2 node(s)) | 2 node(s) (2 nmos), shared select inverter 12 cols vs inverter inside 16 cols (the row's A2_b + 2 umpa_n1sb vs umpa_n2): shared |
| B2 | 2 | 5 | shared, output B2_b (5 node(s)) | 5 node(s) (5 nmos), shared select inverter 64 cols vs inverter inside 95 cols (one umpa_inv_x1 + 5 umpa_n1bsb vs 5 umpa_n1b): shared |
| C2 | 2 | 3 | shared, output C2_b (3 node(s)) | 3 node(s) (3 nmos), shared select inverter 34 cols vs inverter inside 48 cols (one umpa_inv_x1 + 2 umpa_n1bsb + umpa_n1sb vs 2 umpa_n1b + umpa_n1): shared |
| B3 | 3 | 3 | shared, output B3_b (3 node(s)) | 3 node(s) (3 nmos), shared select inverter 22 cols vs inverter inside 26 cols (one umpa_inv_x1 + 3 umpa_n1sb vs umpa_n2 + umpa_n1): shared |

## Nodes

| node | select | row | style | why (style) | series | load fF | cell |
|---|---|---|---|---|---|---|---|
| n1 | C0 | 0 | nmos | style nmos | 2 | 0.0 | umpa_n1bsb |
| n2 | C0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1bsb |
| n3 | C0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1bsb |
| n4 | B0 | 0 | nmos | style nmos | 2 | 0.0 | umpa_n1sb |
| n5 | B0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n6 | B0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n7 | B0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n8 | B0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n10 | A0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n11 | A0 | 0 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n12 | B1 | 1 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n13 | B1 | 1 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n14 | B1 | 1 | nmos | style nmos | 4 | 0.0 | umpa_n1sb |
| n16 | C2 | 2 | nmos | style nmos | 1 | 0.0 | umpa_n1bsb |
| n17 | C2 | 2 | nmos | style nmos | 1 | 0.0 | umpa_n1bsb |
| n18 | C2 | 2 | nmos | style nmos | 1 | 0.0 | umpa_n1sb |
| n19 | B2 | 2 | nmos | style nmos | 1 | 0.0 | umpa_n1bsb |
| n20 | B2 | 2 | nmos | style nmos | 3 | 0.0 | umpa_n1bsb |
| n21 | B2 | 2 | nmos | style nmos | 3 | 0.0 | umpa_n1bsb |
| n22 | B2 | 2 | nmos | style nmos | 3 | 0.0 | umpa_n1bsb |
| n23 | B2 | 2 | nmos | style nmos | 3 | 0.0 | umpa_n1bsb |
| n25 | A2 | 2 | nmos | style nmos | 3 | 0.0 | umpa_n1sb |
| n26 | A2 | 2 | nmos | style nmos | 3 | 0.0 | umpa_n1sb |
| n27 | B3 | 3 | nmos | style nmos | 3 | 0.0 | umpa_n1sb |
| n28 | B3 | 3 | nmos | style nmos | 3 | 0.0 | umpa_n1sb |
| n29 | B3 | 3 | nmos | style nmos | 3 | 0.0 | umpa_n1sb |

Rows are the mapper's; the build may move a cell to a neighbouring row to even the row widths (`balance_rows`).
