magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 4664 2228
<< nwell >>
rect 0 431 3404 920
<< pwell >>
rect 0 0 3404 431
<< mvnmos >>
rect 180 131 280 351
rect 364 131 464 351
rect 548 131 648 351
rect 732 131 832 351
rect 916 131 1016 351
rect 1468 131 1568 351
rect 1652 131 1752 351
rect 1836 131 1936 351
rect 2020 131 2120 351
rect 2204 131 2304 351
rect 2388 131 2488 351
rect 2572 131 2672 351
rect 2756 131 2856 351
rect 3124 131 3224 351
<< mvpmos >>
rect 180 509 280 789
rect 364 509 464 789
rect 548 509 648 789
rect 732 509 832 789
rect 916 509 1016 789
rect 1468 509 1568 789
rect 1652 509 1752 789
rect 1836 509 1936 789
rect 2020 509 2120 789
rect 2204 509 2304 789
rect 2388 509 2488 789
rect 2572 509 2672 789
rect 2756 509 2856 789
rect 3124 509 3224 789
<< mvndiff >>
rect 105 326 180 351
rect 105 156 121 326
rect 155 156 180 326
rect 105 131 180 156
rect 280 326 364 351
rect 280 156 305 326
rect 339 156 364 326
rect 280 131 364 156
rect 464 326 548 351
rect 464 156 489 326
rect 523 156 548 326
rect 464 131 548 156
rect 648 326 732 351
rect 648 156 673 326
rect 707 156 732 326
rect 648 131 732 156
rect 832 131 916 351
rect 1016 326 1091 351
rect 1016 156 1041 326
rect 1075 156 1091 326
rect 1016 131 1091 156
rect 1393 326 1468 351
rect 1393 156 1409 326
rect 1443 156 1468 326
rect 1393 131 1468 156
rect 1568 326 1652 351
rect 1568 156 1593 326
rect 1627 156 1652 326
rect 1568 131 1652 156
rect 1752 326 1836 351
rect 1752 156 1777 326
rect 1811 156 1836 326
rect 1752 131 1836 156
rect 1936 131 2020 351
rect 2120 131 2204 351
rect 2304 326 2388 351
rect 2304 156 2329 326
rect 2363 156 2388 326
rect 2304 131 2388 156
rect 2488 326 2572 351
rect 2488 156 2513 326
rect 2547 156 2572 326
rect 2488 131 2572 156
rect 2672 326 2756 351
rect 2672 156 2697 326
rect 2731 156 2756 326
rect 2672 131 2756 156
rect 2856 326 2931 351
rect 2856 156 2881 326
rect 2915 156 2931 326
rect 2856 131 2931 156
rect 3049 326 3124 351
rect 3049 156 3065 326
rect 3099 156 3124 326
rect 3049 131 3124 156
rect 3224 326 3299 351
rect 3224 156 3249 326
rect 3283 156 3299 326
rect 3224 131 3299 156
<< mvpdiff >>
rect 105 768 180 789
rect 105 530 121 768
rect 155 530 180 768
rect 105 509 180 530
rect 280 768 364 789
rect 280 530 305 768
rect 339 530 364 768
rect 280 509 364 530
rect 464 768 548 789
rect 464 530 489 768
rect 523 530 548 768
rect 464 509 548 530
rect 648 768 732 789
rect 648 530 673 768
rect 707 530 732 768
rect 648 509 732 530
rect 832 509 916 789
rect 1016 768 1091 789
rect 1016 530 1041 768
rect 1075 530 1091 768
rect 1393 768 1468 789
rect 1016 509 1091 530
rect 1393 530 1409 768
rect 1443 530 1468 768
rect 1393 509 1468 530
rect 1568 768 1652 789
rect 1568 530 1593 768
rect 1627 530 1652 768
rect 1568 509 1652 530
rect 1752 768 1836 789
rect 1752 530 1777 768
rect 1811 530 1836 768
rect 1752 509 1836 530
rect 1936 509 2020 789
rect 2120 509 2204 789
rect 2304 768 2388 789
rect 2304 530 2329 768
rect 2363 530 2388 768
rect 2304 509 2388 530
rect 2488 768 2572 789
rect 2488 530 2513 768
rect 2547 530 2572 768
rect 2488 509 2572 530
rect 2672 768 2756 789
rect 2672 530 2697 768
rect 2731 530 2756 768
rect 2672 509 2756 530
rect 2856 768 2931 789
rect 2856 530 2881 768
rect 2915 530 2931 768
rect 2856 509 2931 530
rect 3049 768 3124 789
rect 3049 530 3065 768
rect 3099 530 3124 768
rect 3049 509 3124 530
rect 3224 768 3299 789
rect 3224 530 3249 768
rect 3283 530 3299 768
rect 3224 509 3299 530
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
rect 673 156 707 326
rect 1041 156 1075 326
rect 1409 156 1443 326
rect 1593 156 1627 326
rect 1777 156 1811 326
rect 2329 156 2363 326
rect 2513 156 2547 326
rect 2697 156 2731 326
rect 2881 156 2915 326
rect 3065 156 3099 326
rect 3249 156 3283 326
<< mvpdiffc >>
rect 121 530 155 768
rect 305 530 339 768
rect 489 530 523 768
rect 673 530 707 768
rect 1041 530 1075 768
rect 1409 530 1443 768
rect 1593 530 1627 768
rect 1777 530 1811 768
rect 2329 530 2363 768
rect 2513 530 2547 768
rect 2697 530 2731 768
rect 2881 530 2915 768
rect 3065 530 3099 768
rect 3249 530 3283 768
<< mvpsubdiff >>
rect 1175 94 1309 122
rect 1175 60 1191 94
rect 1293 60 1309 94
rect 1175 32 1309 60
<< mvnsubdiff >>
rect 1175 816 1309 844
rect 1175 782 1191 816
rect 1293 782 1309 816
rect 1175 754 1309 782
<< mvpsubdiffcont >>
rect 1191 60 1293 94
<< mvnsubdiffcont >>
rect 1191 782 1293 816
<< poly >>
rect 180 789 280 825
rect 364 789 464 825
rect 548 789 648 825
rect 732 789 832 825
rect 916 789 1016 825
rect 1468 789 1568 825
rect 1652 789 1752 825
rect 1836 789 1936 825
rect 2020 789 2120 825
rect 2204 789 2304 825
rect 2388 789 2488 825
rect 2572 789 2672 825
rect 2756 789 2856 825
rect 3124 789 3224 825
rect 180 442 280 509
rect 180 408 213 442
rect 247 408 280 442
rect 180 351 280 408
rect 364 442 464 509
rect 364 408 397 442
rect 431 408 464 442
rect 364 351 464 408
rect 548 442 648 509
rect 548 408 581 442
rect 615 408 648 442
rect 548 351 648 408
rect 732 442 832 509
rect 732 408 765 442
rect 799 408 832 442
rect 732 351 832 408
rect 916 462 1016 509
rect 1468 462 1568 509
rect 916 442 1568 462
rect 916 408 949 442
rect 983 408 1501 442
rect 1535 408 1568 442
rect 916 388 1568 408
rect 916 351 1016 388
rect 1468 351 1568 388
rect 1652 442 1752 509
rect 1652 408 1685 442
rect 1719 408 1752 442
rect 1652 351 1752 408
rect 1836 442 1936 509
rect 1836 408 1869 442
rect 1903 408 1936 442
rect 1836 351 1936 408
rect 2020 442 2120 509
rect 2020 408 2053 442
rect 2087 408 2120 442
rect 2020 351 2120 408
rect 2204 442 2304 509
rect 2204 408 2237 442
rect 2271 408 2304 442
rect 2204 351 2304 408
rect 2388 442 2488 509
rect 2388 408 2421 442
rect 2455 408 2488 442
rect 2388 351 2488 408
rect 2572 442 2672 509
rect 2572 408 2605 442
rect 2639 408 2672 442
rect 2572 351 2672 408
rect 2756 442 2856 509
rect 2756 408 2789 442
rect 2823 408 2856 442
rect 2756 351 2856 408
rect 3124 442 3224 509
rect 3124 408 3157 442
rect 3191 408 3224 442
rect 3124 351 3224 408
rect 180 95 280 131
rect 364 95 464 131
rect 548 95 648 131
rect 732 95 832 131
rect 916 95 1016 131
rect 1468 95 1568 131
rect 1652 95 1752 131
rect 1836 95 1936 131
rect 2020 95 2120 131
rect 2204 95 2304 131
rect 2388 95 2488 131
rect 2572 95 2672 131
rect 2756 95 2856 131
rect 3124 95 3224 131
<< polycont >>
rect 213 408 247 442
rect 397 408 431 442
rect 581 408 615 442
rect 765 408 799 442
rect 949 408 983 442
rect 1501 408 1535 442
rect 1685 408 1719 442
rect 1869 408 1903 442
rect 2053 408 2087 442
rect 2237 408 2271 442
rect 2421 408 2455 442
rect 2605 408 2639 442
rect 2789 408 2823 442
rect 3157 408 3191 442
<< locali >>
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 489 937
rect 523 903 581 937
rect 615 903 673 937
rect 707 903 765 937
rect 799 903 857 937
rect 891 903 949 937
rect 983 903 1041 937
rect 1075 903 1133 937
rect 1167 903 1225 937
rect 1259 903 1317 937
rect 1351 903 1409 937
rect 1443 903 1501 937
rect 1535 903 1593 937
rect 1627 903 1685 937
rect 1719 903 1777 937
rect 1811 903 1869 937
rect 1903 903 1961 937
rect 1995 903 2053 937
rect 2087 903 2145 937
rect 2179 903 2237 937
rect 2271 903 2329 937
rect 2363 903 2421 937
rect 2455 903 2513 937
rect 2547 903 2605 937
rect 2639 903 2697 937
rect 2731 903 2789 937
rect 2823 903 2881 937
rect 2915 903 2973 937
rect 3007 903 3065 937
rect 3099 903 3157 937
rect 3191 903 3249 937
rect 3283 903 3341 937
rect 3375 903 3404 937
rect 121 768 155 784
rect 121 514 155 530
rect 305 768 339 903
rect 305 514 339 530
rect 489 768 523 784
rect 673 768 707 784
rect 489 514 523 530
rect 581 615 615 631
rect 213 442 247 458
rect 121 326 155 342
rect 213 339 247 408
rect 397 442 431 458
rect 213 289 247 305
rect 305 326 339 342
rect 121 140 155 156
rect 305 17 339 156
rect 397 91 431 408
rect 581 442 615 581
rect 581 392 615 408
rect 673 431 707 530
rect 1041 768 1075 903
rect 1191 816 1293 903
rect 1191 766 1293 782
rect 1409 768 1443 903
rect 1041 514 1075 530
rect 1409 514 1443 530
rect 1593 768 1627 784
rect 1593 514 1627 530
rect 1777 768 1811 784
rect 2329 768 2363 903
rect 1777 523 1811 530
rect 489 326 523 342
rect 489 140 523 156
rect 673 326 707 397
rect 765 442 799 458
rect 765 339 799 408
rect 765 289 799 305
rect 949 442 983 458
rect 673 140 707 156
rect 949 91 983 408
rect 1501 442 1535 458
rect 397 57 983 91
rect 1041 326 1075 342
rect 1041 17 1075 156
rect 1409 326 1443 342
rect 1191 94 1293 110
rect 1191 17 1293 60
rect 1409 17 1443 156
rect 1501 91 1535 408
rect 1685 442 1719 458
rect 1685 381 1719 397
rect 1593 326 1627 342
rect 1593 140 1627 156
rect 1777 326 1811 489
rect 1869 615 1903 631
rect 1869 442 1903 581
rect 2329 514 2363 530
rect 2513 768 2547 784
rect 2697 768 2731 903
rect 2513 514 2547 530
rect 2605 615 2639 631
rect 1869 392 1903 408
rect 2053 442 2087 458
rect 2053 339 2087 408
rect 2053 289 2087 305
rect 2237 442 2271 458
rect 1777 140 1811 156
rect 2237 91 2271 408
rect 2421 442 2455 458
rect 1501 57 2271 91
rect 2329 326 2363 342
rect 2421 339 2455 408
rect 2605 442 2639 581
rect 2881 768 2915 784
rect 2697 514 2731 530
rect 2789 523 2823 539
rect 2605 392 2639 408
rect 2789 442 2823 489
rect 2789 392 2823 408
rect 2421 289 2455 305
rect 2513 326 2547 342
rect 2329 17 2363 156
rect 2513 140 2547 156
rect 2697 326 2731 342
rect 2697 17 2731 156
rect 2881 326 2915 530
rect 2881 140 2915 156
rect 3065 768 3099 784
rect 3065 326 3099 530
rect 3249 768 3283 903
rect 3249 514 3283 530
rect 3157 442 3191 458
rect 3157 381 3191 397
rect 3065 140 3099 156
rect 3249 326 3283 342
rect 3249 17 3283 156
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3404 17
<< viali >>
rect 29 903 63 937
rect 121 903 155 937
rect 213 903 247 937
rect 305 903 339 937
rect 397 903 431 937
rect 489 903 523 937
rect 581 903 615 937
rect 673 903 707 937
rect 765 903 799 937
rect 857 903 891 937
rect 949 903 983 937
rect 1041 903 1075 937
rect 1133 903 1167 937
rect 1225 903 1259 937
rect 1317 903 1351 937
rect 1409 903 1443 937
rect 1501 903 1535 937
rect 1593 903 1627 937
rect 1685 903 1719 937
rect 1777 903 1811 937
rect 1869 903 1903 937
rect 1961 903 1995 937
rect 2053 903 2087 937
rect 2145 903 2179 937
rect 2237 903 2271 937
rect 2329 903 2363 937
rect 2421 903 2455 937
rect 2513 903 2547 937
rect 2605 903 2639 937
rect 2697 903 2731 937
rect 2789 903 2823 937
rect 2881 903 2915 937
rect 2973 903 3007 937
rect 3065 903 3099 937
rect 3157 903 3191 937
rect 3249 903 3283 937
rect 3341 903 3375 937
rect 121 673 155 707
rect 489 673 523 707
rect 581 581 615 615
rect 213 305 247 339
rect 121 213 155 247
rect 1593 673 1627 707
rect 1777 489 1811 523
rect 673 397 707 431
rect 489 213 523 247
rect 765 305 799 339
rect 1685 408 1719 431
rect 1685 397 1719 408
rect 1593 213 1627 247
rect 1869 581 1903 615
rect 2513 673 2547 707
rect 2605 581 2639 615
rect 2053 305 2087 339
rect 2789 489 2823 523
rect 2421 305 2455 339
rect 2513 213 2547 247
rect 3157 408 3191 431
rect 3157 397 3191 408
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
<< metal1 >>
rect 0 937 3404 968
rect 0 903 29 937
rect 63 903 121 937
rect 155 903 213 937
rect 247 903 305 937
rect 339 903 397 937
rect 431 903 489 937
rect 523 903 581 937
rect 615 903 673 937
rect 707 903 765 937
rect 799 903 857 937
rect 891 903 949 937
rect 983 903 1041 937
rect 1075 903 1133 937
rect 1167 903 1225 937
rect 1259 903 1317 937
rect 1351 903 1409 937
rect 1443 903 1501 937
rect 1535 903 1593 937
rect 1627 903 1685 937
rect 1719 903 1777 937
rect 1811 903 1869 937
rect 1903 903 1961 937
rect 1995 903 2053 937
rect 2087 903 2145 937
rect 2179 903 2237 937
rect 2271 903 2329 937
rect 2363 903 2421 937
rect 2455 903 2513 937
rect 2547 903 2605 937
rect 2639 903 2697 937
rect 2731 903 2789 937
rect 2823 903 2881 937
rect 2915 903 2973 937
rect 3007 903 3065 937
rect 3099 903 3157 937
rect 3191 903 3249 937
rect 3283 903 3341 937
rect 3375 903 3404 937
rect 0 872 3404 903
rect 105 707 539 717
rect 105 673 121 707
rect 155 673 489 707
rect 523 673 539 707
rect 105 663 539 673
rect 1577 707 2563 717
rect 1577 673 1593 707
rect 1627 673 2513 707
rect 2547 673 2563 707
rect 1577 663 2563 673
rect 565 615 2655 625
rect 565 581 581 615
rect 615 581 1869 615
rect 1903 581 2605 615
rect 2639 581 2655 615
rect 565 571 2655 581
rect 1761 523 2839 533
rect 1761 489 1777 523
rect 1811 489 2789 523
rect 2823 489 2839 523
rect 1761 479 2839 489
rect 657 431 3207 441
rect 657 397 673 431
rect 707 397 1685 431
rect 1719 397 3157 431
rect 3191 397 3207 431
rect 657 387 3207 397
rect 197 339 2471 349
rect 197 305 213 339
rect 247 305 765 339
rect 799 305 2053 339
rect 2087 305 2421 339
rect 2455 305 2471 339
rect 197 295 2471 305
rect 105 247 539 257
rect 105 213 121 247
rect 155 213 489 247
rect 523 213 539 247
rect 105 203 539 213
rect 1577 247 2563 257
rect 1577 213 1593 247
rect 1627 213 2513 247
rect 2547 213 2563 247
rect 1577 203 2563 213
rect 0 17 3404 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3404 17
rect 0 -48 3404 -17
<< labels >>
flabel metal1 0 -48 3404 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 3404 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel locali 397 57 431 458 0 FreeSans 160 0 0 0 A
port 3 nsew signal input
flabel metal1 197 295 2471 349 0 FreeSans 160 0 0 0 B
port 4 nsew signal input
flabel metal1 565 571 2655 625 0 FreeSans 160 0 0 0 CI
port 5 nsew signal input
flabel locali 2881 140 2915 784 0 FreeSans 160 0 0 0 S
port 6 nsew signal output
flabel locali 3065 140 3099 784 0 FreeSans 160 0 0 0 CO
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3404 920
<< end >>
