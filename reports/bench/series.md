# Pass-node chains: the paper's Fig. 5 / Fig. 6 in SKY130 HV

Produced by `umpassadder bench series` (src/umpassadder/sim/bench.py: circuit and method in its docstring). NMOS = umpa_n1 cells, TG = umpa_c1 cells, each Magic-extracted with C; driver umpa_inv_x1 from an ideal 100 ps edge; load C plus a umpa_rinv_x1 at the chain output; delay = mean of rise and fall, driven pin at VDD/2 to the restoring inverter's output at VDD/2 (same threshold for both styles). VDD 3.3 V at tt, 3.3 V at ss, 27 C.

### tt
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = 5, -30, -99, -166, -232 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (5 -> -232 ps; mean NMOS delay 1068 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 27, 71, 157, 241, 324 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -50, n=2: -80, n=3: -99, n=4: -107 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 95, n=2: 122, n=3: 157, n=4: 182 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 12.1 s)

### ss
- Pass input, 3 cells, load 10..80 fF: NMOS faster than TG at every load: **no** (TG - NMOS = -3, -46, -132, -217, -301 ps). Gap constant with load (criterion: the gap at 80 fF within 20 % of the gap at 10 fF): **no** (-3 -> -301 ps; mean NMOS delay 1235 ps). Paper: NMOS faster, gap unchanged.
- Select input, 3 cells: TG faster than NMOS at every load: **yes** (NMOS - TG = 45, 99, 207, 309, 414 ps); gap growing with load (non-decreasing over the sweep): **yes**. Paper: TG always faster, gap growing with load.
- Pass input, 40 fF, 1..4 cells: NMOS advantage (TG - NMOS) = n=1: -61, n=2: -101, n=3: -132, n=4: -151 ps; NMOS relatively faster as the count grows (gap non-decreasing): **no**; NMOS faster at 4 cells: **no**. Paper: NMOS becomes faster as the count increases.
- Select input, 40 fF: NMOS slower at every count: **yes** (NMOS - TG = n=1: 114, n=2: 158, n=3: 207, n=4: 243 ps). Paper: NMOS slower by its select inverter, independent of the count.
- (period 32 ns, ngspice 6.5 s)

## Delays (ps)

| corner | style | input | cells | load fF | delay | rise | fall | to 50 % of own swing |
|---|---|---|---|---|---|---|---|---|
| tt | nmos | pass | 1 | 40 | 441 | 349 | 532 | 393 |
| tt | nmos | pass | 2 | 40 | 729 | 706 | 753 | 719 |
| tt | nmos | pass | 3 | 40 | 1035 | 1075 | 996 | 1046 |
| tt | nmos | pass | 4 | 40 | 1353 | 1441 | 1265 | 1375 |
| tt | nmos | pass | 3 | 10 | 480 | 500 | 460 | 463 |
| tt | nmos | pass | 3 | 20 | 668 | 694 | 642 | 659 |
| tt | nmos | pass | 3 | 60 | 1399 | 1454 | 1345 | 1432 |
| tt | nmos | pass | 3 | 80 | 1759 | 1829 | 1689 | 1817 |
| tt | nmos | select | 1 | 40 | 495 | 525 | 465 | 464 |
| tt | nmos | select | 2 | 40 | 745 | 840 | 650 | 755 |
| tt | nmos | select | 3 | 40 | 1023 | 1179 | 866 | 1056 |
| tt | nmos | select | 4 | 40 | 1323 | 1537 | 1109 | 1369 |
| tt | nmos | select | 3 | 10 | 532 | 607 | 457 | 528 |
| tt | nmos | select | 3 | 20 | 698 | 800 | 596 | 706 |
| tt | nmos | select | 3 | 60 | 1342 | 1552 | 1133 | 1405 |
| tt | nmos | select | 3 | 80 | 1660 | 1925 | 1395 | 1752 |
| tt | tg | pass | 1 | 40 | 390 | 288 | 493 | 308 |
| tt | tg | pass | 2 | 40 | 649 | 557 | 742 | 574 |
| tt | tg | pass | 3 | 40 | 937 | 844 | 1030 | 865 |
| tt | tg | pass | 4 | 40 | 1247 | 1135 | 1359 | 1175 |
| tt | tg | pass | 3 | 10 | 485 | 428 | 542 | 422 |
| tt | tg | pass | 3 | 20 | 638 | 569 | 706 | 570 |
| tt | tg | pass | 3 | 60 | 1233 | 1120 | 1346 | 1161 |
| tt | tg | pass | 3 | 80 | 1527 | 1393 | 1661 | 1455 |
| tt | tg | select | 1 | 40 | 400 | 353 | 447 | 323 |
| tt | tg | select | 2 | 40 | 622 | 585 | 659 | 550 |
| tt | tg | select | 3 | 40 | 865 | 826 | 904 | 799 |
| tt | tg | select | 4 | 40 | 1141 | 1092 | 1190 | 1078 |
| tt | tg | select | 3 | 10 | 504 | 472 | 536 | 441 |
| tt | tg | select | 3 | 20 | 627 | 593 | 661 | 561 |
| tt | tg | select | 3 | 60 | 1102 | 1058 | 1145 | 1037 |
| tt | tg | select | 3 | 80 | 1336 | 1290 | 1382 | 1272 |
| ss | nmos | pass | 1 | 40 | 503 | 423 | 582 | 454 |
| ss | nmos | pass | 2 | 40 | 838 | 854 | 823 | 840 |
| ss | nmos | pass | 3 | 40 | 1197 | 1305 | 1089 | 1227 |
| ss | nmos | pass | 4 | 40 | 1571 | 1758 | 1384 | 1614 |
| ss | nmos | pass | 3 | 10 | 557 | 609 | 504 | 546 |
| ss | nmos | pass | 3 | 20 | 772 | 843 | 701 | 776 |
| ss | nmos | pass | 3 | 60 | 1618 | 1764 | 1471 | 1675 |
| ss | nmos | pass | 3 | 80 | 2033 | 2219 | 1848 | 2123 |
| ss | nmos | select | 1 | 40 | 563 | 614 | 513 | 532 |
| ss | nmos | select | 2 | 40 | 861 | 1006 | 716 | 883 |
| ss | nmos | select | 3 | 40 | 1189 | 1424 | 953 | 1240 |
| ss | nmos | select | 4 | 40 | 1541 | 1866 | 1216 | 1611 |
| ss | nmos | select | 3 | 10 | 618 | 730 | 506 | 620 |
| ss | nmos | select | 3 | 20 | 810 | 962 | 657 | 829 |
| ss | nmos | select | 3 | 60 | 1559 | 1876 | 1242 | 1648 |
| ss | nmos | select | 3 | 80 | 1928 | 2326 | 1530 | 2054 |
| ss | tg | pass | 1 | 40 | 442 | 340 | 544 | 348 |
| ss | tg | pass | 2 | 40 | 737 | 656 | 818 | 653 |
| ss | tg | pass | 3 | 40 | 1065 | 997 | 1134 | 988 |
| ss | tg | pass | 4 | 40 | 1420 | 1341 | 1498 | 1344 |
| ss | tg | pass | 3 | 10 | 554 | 508 | 600 | 483 |
| ss | tg | pass | 3 | 20 | 727 | 672 | 781 | 652 |
| ss | tg | pass | 3 | 60 | 1401 | 1318 | 1483 | 1322 |
| ss | tg | pass | 3 | 80 | 1732 | 1636 | 1829 | 1657 |
| ss | tg | select | 1 | 40 | 450 | 402 | 497 | 360 |
| ss | tg | select | 2 | 40 | 703 | 678 | 728 | 620 |
| ss | tg | select | 3 | 40 | 982 | 966 | 999 | 909 |
| ss | tg | select | 4 | 40 | 1298 | 1281 | 1315 | 1231 |
| ss | tg | select | 3 | 10 | 573 | 550 | 596 | 501 |
| ss | tg | select | 3 | 20 | 711 | 691 | 732 | 638 |
| ss | tg | select | 3 | 60 | 1250 | 1236 | 1264 | 1178 |
| ss | tg | select | 3 | 80 | 1513 | 1504 | 1523 | 1446 |

Plots: series_fig6a.png, series_fig6b.png; total wall 52 s.
