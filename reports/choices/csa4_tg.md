# csa4_tg: the mapper's choices

Written by `make run` (`umpassadder run`) from the mapping alone (`src/umpassadder/slices/mapping.py` for the style rule, `slices/cellplan.py` for the cells and the shared select inverters).  Loads: our typical-corner Liberty's pin capacitances.

## Select inverters, per variable and row

| variable | row | nodes | select inverter | why |
|---|---|---|---|---|
| A0 | 0 | 2 | shared, output A0_b (2 node(s)) | 2 node(s) (2 tg), shared select inverter 14 cols vs inverter inside 22 cols (the row's A0_b + 2 umpa_c1sb vs 2 umpa_c1): shared |
| B0 | 0 | 5 | shared, output B0_b (5 node(s)) | 5 node(s) (5 tg), shared select inverter 39 cols vs inverter inside 55 cols (one umpa_inv_x1 + 5 umpa_c1sb vs 5 umpa_c1): shared |
| C0 | 0 | 3 | inside the cell (3 node(s)) | 3 node(s) (3 tg), shared select inverter 37 cols vs inverter inside 45 cols (one umpa_inv_x1 + 3 umpa_c1sb + 3 umpa_inv_x1 vs 3 umpa_c1b): inside: faster; 3 TG node(s) on late carry C0: inverter inside is faster (measured), each a C1 beside its output inverter |
| B1 | 1 | 3 | shared, output B1_b (3 node(s)) | 3 node(s) (3 tg), shared select inverter 25 cols vs inverter inside 33 cols (one umpa_inv_x1 + 3 umpa_c1sb vs 3 umpa_c1): shared |
| A2 | 2 | 2 | shared, output A2_b (2 node(s)) | 2 node(s) (2 tg), shared select inverter 14 cols vs inverter inside 22 cols (the row's A2_b + 2 umpa_c1sb vs 2 umpa_c1): shared |
| B2 | 2 | 5 | shared, output B2_b (5 node(s)) | 5 node(s) (5 tg), shared select inverter 59 cols vs inverter inside 75 cols (one umpa_inv_x1 + 5 umpa_c1sb + 5 umpa_inv_x1 vs 5 umpa_c1b): shared |
| C2 | 2 | 3 | inside the cell (3 node(s)) | 3 node(s) (3 tg), shared select inverter 33 cols vs inverter inside 41 cols (one umpa_inv_x1 + 3 umpa_c1sb + 2 umpa_inv_x1 vs 2 umpa_c1b + umpa_c1): inside: faster; 3 TG node(s) on late carry C2: inverter inside is faster (measured), each a C1 beside its output inverter |
| B3 | 3 | 3 | shared, output B3_b (3 node(s)) | 3 node(s) (3 tg), shared select inverter 25 cols vs inverter inside 33 cols (one umpa_inv_x1 + 3 umpa_c1sb vs 3 umpa_c1): shared |

## Nodes

| node | select | row | style | why (style) | series | load fF | cell |
|---|---|---|---|---|---|---|---|
| n1 | C0 | 0 | tg | style tg | 2 | 0.0 | umpa_c1 |
| n2 | C0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1 |
| n3 | C0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1 |
| n4 | B0 | 0 | tg | style tg | 2 | 0.0 | umpa_c1sb |
| n5 | B0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n6 | B0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n7 | B0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n8 | B0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n10 | A0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n11 | A0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n12 | B1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n13 | B1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n14 | B1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n16 | C2 | 2 | tg | style tg | 1 | 0.0 | umpa_c1 |
| n17 | C2 | 2 | tg | style tg | 1 | 0.0 | umpa_c1 |
| n18 | C2 | 2 | tg | style tg | 1 | 0.0 | umpa_c1 |
| n19 | B2 | 2 | tg | style tg | 1 | 0.0 | umpa_c1sb |
| n20 | B2 | 2 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n21 | B2 | 2 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n22 | B2 | 2 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n23 | B2 | 2 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n25 | A2 | 2 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n26 | A2 | 2 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n27 | B3 | 3 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n28 | B3 | 3 | tg | style tg | 3 | 0.0 | umpa_c1sb |
| n29 | B3 | 3 | tg | style tg | 3 | 0.0 | umpa_c1sb |

Rows are the mapper's; the build may move a cell to a neighbouring row to even the row widths (`balance_rows`).
