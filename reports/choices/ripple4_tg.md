# ripple4_tg: the mapper's choices

Written by `make run` (`umpassadder run`) from the mapping alone (`src/umpassadder/slices/mapping.py` for the style rule, `slices/cellplan.py` for the cells and the shared select inverters).  Loads: our typical-corner Liberty's pin capacitances.

## Select inverters, per variable and row

| variable | row | nodes | select inverter | why |
|---|---|---|---|---|
| A0 | 0 | 2 | shared, output A0_b (2 node(s)) | 2 node(s) (2 tg), shared select inverter 22 cols vs inverter inside 26 cols (one umpa_inv_x1 + 2 umpa_c1sb + umpa_inv_x1 vs umpa_c1b + umpa_c1): shared |
| B0 | 0 | 3 | shared, output B0_b (3 node(s)) | 3 node(s) (3 tg), shared select inverter 25 cols vs inverter inside 33 cols (one umpa_inv_x1 + 3 umpa_c1sb vs 3 umpa_c1): shared |
| A1 | 1 | 2 | shared, output A1_b (2 node(s)) | 2 node(s) (2 tg), shared select inverter 26 cols vs inverter inside 30 cols (one umpa_inv_x1 + 2 umpa_c1sb + 2 umpa_inv_x1 vs 2 umpa_c1b): shared |
| B1 | 1 | 3 | shared, output B1_b (3 node(s)) | 3 node(s) (3 tg), shared select inverter 25 cols vs inverter inside 33 cols (one umpa_inv_x1 + 3 umpa_c1sb vs 3 umpa_c1): shared |
| A2 | 2 | 2 | shared, output A2_b (2 node(s)) | 2 node(s) (2 tg), shared select inverter 22 cols vs inverter inside 26 cols (one umpa_inv_x1 + 2 umpa_c1sb + umpa_inv_x1 vs umpa_c1b + umpa_c1): shared |
| B2 | 2 | 3 | shared, output B2_b (3 node(s)) | 3 node(s) (3 tg), shared select inverter 33 cols vs inverter inside 41 cols (one umpa_inv_x1 + 3 umpa_c1sb + 2 umpa_inv_x1 vs 2 umpa_c1b + umpa_c1): shared |
| A3 | 3 | 2 | shared, output A3_b (2 node(s)) | 2 node(s) (2 tg), shared select inverter 26 cols vs inverter inside 30 cols (one umpa_inv_x1 + 2 umpa_c1sb + 2 umpa_inv_x1 vs 2 umpa_c1b): shared |
| B3 | 3 | 3 | shared, output B3_b (3 node(s)) | 3 node(s) (3 tg), shared select inverter 25 cols vs inverter inside 33 cols (one umpa_inv_x1 + 3 umpa_c1sb vs 3 umpa_c1): shared |

## Nodes

| node | select | row | style | why (style) | series | load fF | cell |
|---|---|---|---|---|---|---|---|
| n1 | A3 | 3 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n2 | A3 | 3 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n3 | B3 | 3 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n4 | B3 | 3 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n5 | B3 | 3 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n6 | A2 | 2 | tg | style tg | 2 | 0.0 | umpa_c1sb |
| n7 | A2 | 2 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n8 | B2 | 2 | tg | style tg | 2 | 0.0 | umpa_c1sb |
| n9 | B2 | 2 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n10 | B2 | 2 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n11 | A1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n12 | A1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n13 | B1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n14 | B1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n15 | B1 | 1 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n16 | A0 | 0 | tg | style tg | 2 | 0.0 | umpa_c1sb |
| n17 | A0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n18 | B0 | 0 | tg | style tg | 2 | 0.0 | umpa_c1sb |
| n19 | B0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |
| n20 | B0 | 0 | tg | style tg | 4 | 0.0 | umpa_c1sb |

Rows are the mapper's; the build may move a cell to a neighbouring row to even the row widths (`balance_rows`).
