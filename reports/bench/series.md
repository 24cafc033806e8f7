# Pass-node chains: the paper's Fig. 5 / Fig. 6 in SKY130 HV

Produced by `umpassadder bench series` (src/umpassadder/sim/bench.py: circuit and method in its docstring). NMOS = umpa_n1 cells, TG = umpa_c1 cells, each Magic-extracted with C; driver umpa_inv_x1 from an ideal 100 ps edge; load C plus a umpa_rinv_x1 at the chain output; delay = mean of rise and fall, driven pin at VDD/2 to the restoring inverter's output at VDD/2 (same threshold for both styles). VDD 3.3 V, 27 C.

### tt
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = 5, -32, -101, -169, -233 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (5 -> -233 ps; mean NMOS delay 1089 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 23, 67, 153, 237, 323 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -51, n=2: -80, n=3: -101, n=4: -111 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 87, n=2: 119, n=3: 153, n=4: 178 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 17.5 s)

### ss
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = -4, -47, -136, -221, -302 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (-4 -> -302 ps; mean NMOS delay 1259 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 40, 94, 202, 306, 410 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -62, n=2: -104, n=3: -136, n=4: -157 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 108, n=2: 152, n=3: 202, n=4: 243 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 20.1 s)

## Delays (ps)

| corner | style | input | cells | load fF | delay | rise | fall | to 50 % of own swing |
|---|---|---|---|---|---|---|---|---|
| tt | nmos | pass | 1 | 40 | 451 | 360 | 543 | 396 |
| tt | nmos | pass | 2 | 40 | 744 | 722 | 767 | 727 |
| tt | nmos | pass | 3 | 40 | 1056 | 1099 | 1014 | 1060 |
| tt | nmos | pass | 4 | 40 | 1380 | 1472 | 1288 | 1394 |
| tt | nmos | pass | 3 | 10 | 497 | 519 | 476 | 474 |
| tt | nmos | pass | 3 | 20 | 686 | 713 | 658 | 672 |
| tt | nmos | pass | 3 | 60 | 1421 | 1478 | 1364 | 1447 |
| tt | nmos | pass | 3 | 80 | 1783 | 1854 | 1712 | 1832 |
| tt | nmos | select | 1 | 40 | 506 | 540 | 472 | 467 |
| tt | nmos | select | 2 | 40 | 762 | 865 | 660 | 767 |
| tt | nmos | select | 3 | 40 | 1044 | 1207 | 881 | 1072 |
| tt | nmos | select | 4 | 40 | 1348 | 1572 | 1125 | 1392 |
| tt | nmos | select | 3 | 10 | 552 | 635 | 468 | 542 |
| tt | nmos | select | 3 | 20 | 718 | 828 | 609 | 720 |
| tt | nmos | select | 3 | 60 | 1364 | 1582 | 1146 | 1422 |
| tt | nmos | select | 3 | 80 | 1684 | 1956 | 1412 | 1769 |
| tt | tg | pass | 1 | 40 | 400 | 297 | 503 | 310 |
| tt | tg | pass | 2 | 40 | 664 | 572 | 757 | 579 |
| tt | tg | pass | 3 | 40 | 955 | 864 | 1047 | 875 |
| tt | tg | pass | 4 | 40 | 1269 | 1156 | 1381 | 1189 |
| tt | tg | pass | 3 | 10 | 502 | 446 | 558 | 429 |
| tt | tg | pass | 3 | 20 | 654 | 585 | 723 | 578 |
| tt | tg | pass | 3 | 60 | 1252 | 1138 | 1365 | 1170 |
| tt | tg | pass | 3 | 80 | 1550 | 1416 | 1684 | 1466 |
| tt | tg | select | 1 | 40 | 419 | 381 | 458 | 334 |
| tt | tg | select | 2 | 40 | 643 | 614 | 672 | 562 |
| tt | tg | select | 3 | 40 | 891 | 861 | 921 | 816 |
| tt | tg | select | 4 | 40 | 1171 | 1131 | 1211 | 1099 |
| tt | tg | select | 3 | 10 | 529 | 506 | 551 | 458 |
| tt | tg | select | 3 | 20 | 651 | 627 | 676 | 577 |
| tt | tg | select | 3 | 60 | 1128 | 1092 | 1163 | 1053 |
| tt | tg | select | 3 | 80 | 1362 | 1321 | 1402 | 1289 |
| ss | nmos | pass | 1 | 40 | 515 | 436 | 594 | 458 |
| ss | nmos | pass | 2 | 40 | 856 | 874 | 839 | 850 |
| ss | nmos | pass | 3 | 40 | 1222 | 1334 | 1109 | 1243 |
| ss | nmos | pass | 4 | 40 | 1602 | 1793 | 1410 | 1639 |
| ss | nmos | pass | 3 | 10 | 577 | 633 | 521 | 561 |
| ss | nmos | pass | 3 | 20 | 794 | 868 | 720 | 791 |
| ss | nmos | pass | 3 | 60 | 1643 | 1791 | 1494 | 1693 |
| ss | nmos | pass | 3 | 80 | 2060 | 2247 | 1872 | 2140 |
| ss | nmos | select | 1 | 40 | 577 | 634 | 521 | 537 |
| ss | nmos | select | 2 | 40 | 880 | 1034 | 726 | 897 |
| ss | nmos | select | 3 | 40 | 1213 | 1459 | 966 | 1260 |
| ss | nmos | select | 4 | 40 | 1574 | 1912 | 1236 | 1637 |
| ss | nmos | select | 3 | 10 | 641 | 764 | 518 | 638 |
| ss | nmos | select | 3 | 20 | 834 | 997 | 670 | 847 |
| ss | nmos | select | 3 | 60 | 1586 | 1915 | 1257 | 1668 |
| ss | nmos | select | 3 | 80 | 1954 | 2362 | 1546 | 2076 |
| ss | tg | pass | 1 | 40 | 453 | 352 | 553 | 350 |
| ss | tg | pass | 2 | 40 | 753 | 672 | 833 | 659 |
| ss | tg | pass | 3 | 40 | 1086 | 1016 | 1155 | 999 |
| ss | tg | pass | 4 | 40 | 1445 | 1366 | 1524 | 1363 |
| ss | tg | pass | 3 | 10 | 573 | 528 | 618 | 493 |
| ss | tg | pass | 3 | 20 | 746 | 693 | 800 | 662 |
| ss | tg | pass | 3 | 60 | 1422 | 1339 | 1505 | 1335 |
| ss | tg | pass | 3 | 80 | 1758 | 1664 | 1852 | 1669 |
| ss | tg | select | 1 | 40 | 470 | 432 | 507 | 373 |
| ss | tg | select | 2 | 40 | 728 | 713 | 743 | 635 |
| ss | tg | select | 3 | 40 | 1011 | 1005 | 1017 | 927 |
| ss | tg | select | 4 | 40 | 1331 | 1324 | 1338 | 1255 |
| ss | tg | select | 3 | 10 | 601 | 589 | 613 | 520 |
| ss | tg | select | 3 | 20 | 739 | 730 | 749 | 657 |
| ss | tg | select | 3 | 60 | 1280 | 1278 | 1282 | 1197 |
| ss | tg | select | 3 | 80 | 1544 | 1545 | 1544 | 1466 |

Plots: series_fig6a.png, series_fig6b.png; total wall 106 s.
