magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 4664 2320
<< nwell >>
rect 0 477 3404 1012
<< pwell >>
rect 0 0 3404 477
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
rect 180 601 280 881
rect 364 601 464 881
rect 548 601 648 881
rect 732 601 832 881
rect 916 601 1016 881
rect 1468 601 1568 881
rect 1652 601 1752 881
rect 1836 601 1936 881
rect 2020 601 2120 881
rect 2204 601 2304 881
rect 2388 601 2488 881
rect 2572 601 2672 881
rect 2756 601 2856 881
rect 3124 601 3224 881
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
rect 105 860 180 881
rect 105 622 121 860
rect 155 622 180 860
rect 105 601 180 622
rect 280 860 364 881
rect 280 622 305 860
rect 339 622 364 860
rect 280 601 364 622
rect 464 860 548 881
rect 464 622 489 860
rect 523 622 548 860
rect 464 601 548 622
rect 648 860 732 881
rect 648 622 673 860
rect 707 622 732 860
rect 648 601 732 622
rect 832 601 916 881
rect 1016 860 1091 881
rect 1016 622 1041 860
rect 1075 622 1091 860
rect 1393 860 1468 881
rect 1016 601 1091 622
rect 1393 622 1409 860
rect 1443 622 1468 860
rect 1393 601 1468 622
rect 1568 860 1652 881
rect 1568 622 1593 860
rect 1627 622 1652 860
rect 1568 601 1652 622
rect 1752 860 1836 881
rect 1752 622 1777 860
rect 1811 622 1836 860
rect 1752 601 1836 622
rect 1936 601 2020 881
rect 2120 601 2204 881
rect 2304 860 2388 881
rect 2304 622 2329 860
rect 2363 622 2388 860
rect 2304 601 2388 622
rect 2488 860 2572 881
rect 2488 622 2513 860
rect 2547 622 2572 860
rect 2488 601 2572 622
rect 2672 860 2756 881
rect 2672 622 2697 860
rect 2731 622 2756 860
rect 2672 601 2756 622
rect 2856 860 2931 881
rect 2856 622 2881 860
rect 2915 622 2931 860
rect 2856 601 2931 622
rect 3049 860 3124 881
rect 3049 622 3065 860
rect 3099 622 3124 860
rect 3049 601 3124 622
rect 3224 860 3299 881
rect 3224 622 3249 860
rect 3283 622 3299 860
rect 3224 601 3299 622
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
rect 121 622 155 860
rect 305 622 339 860
rect 489 622 523 860
rect 673 622 707 860
rect 1041 622 1075 860
rect 1409 622 1443 860
rect 1593 622 1627 860
rect 1777 622 1811 860
rect 2329 622 2363 860
rect 2513 622 2547 860
rect 2697 622 2731 860
rect 2881 622 2915 860
rect 3065 622 3099 860
rect 3249 622 3283 860
<< mvpsubdiff >>
rect 1175 102 1309 130
rect 1175 68 1191 102
rect 1293 68 1309 102
rect 1175 40 1309 68
<< mvnsubdiff >>
rect 1175 908 1309 936
rect 1175 874 1191 908
rect 1293 874 1309 908
rect 1175 846 1309 874
<< mvpsubdiffcont >>
rect 1191 68 1293 102
<< mvnsubdiffcont >>
rect 1191 874 1293 908
<< poly >>
rect 180 881 280 917
rect 364 881 464 917
rect 548 881 648 917
rect 732 881 832 917
rect 916 881 1016 917
rect 1468 881 1568 917
rect 1652 881 1752 917
rect 1836 881 1936 917
rect 2020 881 2120 917
rect 2204 881 2304 917
rect 2388 881 2488 917
rect 2572 881 2672 917
rect 2756 881 2856 917
rect 3124 881 3224 917
rect 180 488 280 601
rect 180 454 213 488
rect 247 454 280 488
rect 180 351 280 454
rect 364 488 464 601
rect 364 454 397 488
rect 431 454 464 488
rect 364 351 464 454
rect 548 488 648 601
rect 548 454 581 488
rect 615 454 648 488
rect 548 351 648 454
rect 732 488 832 601
rect 732 454 765 488
rect 799 454 832 488
rect 732 351 832 454
rect 916 508 1016 601
rect 1468 508 1568 601
rect 916 488 1568 508
rect 916 454 949 488
rect 983 454 1501 488
rect 1535 454 1568 488
rect 916 434 1568 454
rect 916 351 1016 434
rect 1468 351 1568 434
rect 1652 488 1752 601
rect 1652 454 1685 488
rect 1719 454 1752 488
rect 1652 351 1752 454
rect 1836 488 1936 601
rect 1836 454 1869 488
rect 1903 454 1936 488
rect 1836 351 1936 454
rect 2020 488 2120 601
rect 2020 454 2053 488
rect 2087 454 2120 488
rect 2020 351 2120 454
rect 2204 488 2304 601
rect 2204 454 2237 488
rect 2271 454 2304 488
rect 2204 351 2304 454
rect 2388 488 2488 601
rect 2388 454 2421 488
rect 2455 454 2488 488
rect 2388 351 2488 454
rect 2572 488 2672 601
rect 2572 454 2605 488
rect 2639 454 2672 488
rect 2572 351 2672 454
rect 2756 488 2856 601
rect 2756 454 2789 488
rect 2823 454 2856 488
rect 2756 351 2856 454
rect 3124 488 3224 601
rect 3124 454 3157 488
rect 3191 454 3224 488
rect 3124 351 3224 454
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
rect 213 454 247 488
rect 397 454 431 488
rect 581 454 615 488
rect 765 454 799 488
rect 949 454 983 488
rect 1501 454 1535 488
rect 1685 454 1719 488
rect 1869 454 1903 488
rect 2053 454 2087 488
rect 2237 454 2271 488
rect 2421 454 2455 488
rect 2605 454 2639 488
rect 2789 454 2823 488
rect 3157 454 3191 488
<< locali >>
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 489 1029
rect 523 995 581 1029
rect 615 995 673 1029
rect 707 995 765 1029
rect 799 995 857 1029
rect 891 995 949 1029
rect 983 995 1041 1029
rect 1075 995 1133 1029
rect 1167 995 1225 1029
rect 1259 995 1317 1029
rect 1351 995 1409 1029
rect 1443 995 1501 1029
rect 1535 995 1593 1029
rect 1627 995 1685 1029
rect 1719 995 1777 1029
rect 1811 995 1869 1029
rect 1903 995 1961 1029
rect 1995 995 2053 1029
rect 2087 995 2145 1029
rect 2179 995 2237 1029
rect 2271 995 2329 1029
rect 2363 995 2421 1029
rect 2455 995 2513 1029
rect 2547 995 2605 1029
rect 2639 995 2697 1029
rect 2731 995 2789 1029
rect 2823 995 2881 1029
rect 2915 995 2973 1029
rect 3007 995 3065 1029
rect 3099 995 3157 1029
rect 3191 995 3249 1029
rect 3283 995 3341 1029
rect 3375 995 3404 1029
rect 121 860 155 876
rect 121 606 155 622
rect 305 860 339 995
rect 305 606 339 622
rect 213 488 247 504
rect 121 326 155 342
rect 213 339 247 454
rect 397 488 431 891
rect 489 860 523 876
rect 673 860 707 876
rect 489 606 523 622
rect 581 615 615 631
rect 213 289 247 305
rect 305 326 339 342
rect 121 140 155 156
rect 305 17 339 156
rect 397 91 431 454
rect 581 488 615 581
rect 581 438 615 454
rect 673 431 707 622
rect 1041 860 1075 995
rect 1191 908 1293 995
rect 1191 858 1293 874
rect 1409 860 1443 995
rect 1041 606 1075 622
rect 1409 606 1443 622
rect 1593 860 1627 876
rect 1593 606 1627 622
rect 1777 860 1811 876
rect 2329 860 2363 995
rect 1777 523 1811 622
rect 489 326 523 342
rect 489 140 523 156
rect 673 326 707 397
rect 765 488 799 504
rect 765 339 799 454
rect 765 289 799 305
rect 949 488 983 504
rect 673 140 707 156
rect 949 91 983 454
rect 1501 488 1535 504
rect 397 57 983 91
rect 1041 326 1075 342
rect 1041 17 1075 156
rect 1409 326 1443 342
rect 1191 102 1293 118
rect 1191 17 1293 68
rect 1409 17 1443 156
rect 1501 91 1535 454
rect 1685 488 1719 504
rect 1685 431 1719 454
rect 1685 381 1719 397
rect 1593 326 1627 342
rect 1593 140 1627 156
rect 1777 326 1811 489
rect 1869 615 1903 631
rect 2329 606 2363 622
rect 2513 860 2547 876
rect 2697 860 2731 995
rect 2513 606 2547 622
rect 2605 615 2639 631
rect 1869 488 1903 581
rect 2697 606 2731 622
rect 2881 860 2915 891
rect 1869 438 1903 454
rect 2053 488 2087 504
rect 2053 339 2087 454
rect 2053 289 2087 305
rect 2237 488 2271 504
rect 1777 140 1811 156
rect 2237 91 2271 454
rect 2421 488 2455 504
rect 1501 57 2271 91
rect 2329 326 2363 342
rect 2421 339 2455 454
rect 2605 488 2639 581
rect 2605 438 2639 454
rect 2789 523 2823 539
rect 2789 488 2823 489
rect 2789 438 2823 454
rect 2421 289 2455 305
rect 2513 326 2547 342
rect 2329 17 2363 156
rect 2513 140 2547 156
rect 2697 326 2731 342
rect 2697 17 2731 156
rect 2881 326 2915 622
rect 2881 121 2915 156
rect 3065 860 3099 891
rect 3065 326 3099 622
rect 3249 860 3283 995
rect 3249 606 3283 622
rect 3157 488 3191 504
rect 3157 431 3191 454
rect 3157 381 3191 397
rect 3065 121 3099 156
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
rect 29 995 63 1029
rect 121 995 155 1029
rect 213 995 247 1029
rect 305 995 339 1029
rect 397 995 431 1029
rect 489 995 523 1029
rect 581 995 615 1029
rect 673 995 707 1029
rect 765 995 799 1029
rect 857 995 891 1029
rect 949 995 983 1029
rect 1041 995 1075 1029
rect 1133 995 1167 1029
rect 1225 995 1259 1029
rect 1317 995 1351 1029
rect 1409 995 1443 1029
rect 1501 995 1535 1029
rect 1593 995 1627 1029
rect 1685 995 1719 1029
rect 1777 995 1811 1029
rect 1869 995 1903 1029
rect 1961 995 1995 1029
rect 2053 995 2087 1029
rect 2145 995 2179 1029
rect 2237 995 2271 1029
rect 2329 995 2363 1029
rect 2421 995 2455 1029
rect 2513 995 2547 1029
rect 2605 995 2639 1029
rect 2697 995 2731 1029
rect 2789 995 2823 1029
rect 2881 995 2915 1029
rect 2973 995 3007 1029
rect 3065 995 3099 1029
rect 3157 995 3191 1029
rect 3249 995 3283 1029
rect 3341 995 3375 1029
rect 121 673 155 707
rect 489 673 523 707
rect 213 305 247 339
rect 121 213 155 247
rect 581 581 615 615
rect 1593 673 1627 707
rect 673 397 707 431
rect 489 213 523 247
rect 765 305 799 339
rect 1685 397 1719 431
rect 1777 489 1811 523
rect 1593 213 1627 247
rect 1869 581 1903 615
rect 2513 673 2547 707
rect 2605 581 2639 615
rect 2053 305 2087 339
rect 2789 489 2823 523
rect 2421 305 2455 339
rect 2513 213 2547 247
rect 3157 397 3191 431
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
rect 0 1029 3404 1060
rect 0 995 29 1029
rect 63 995 121 1029
rect 155 995 213 1029
rect 247 995 305 1029
rect 339 995 397 1029
rect 431 995 489 1029
rect 523 995 581 1029
rect 615 995 673 1029
rect 707 995 765 1029
rect 799 995 857 1029
rect 891 995 949 1029
rect 983 995 1041 1029
rect 1075 995 1133 1029
rect 1167 995 1225 1029
rect 1259 995 1317 1029
rect 1351 995 1409 1029
rect 1443 995 1501 1029
rect 1535 995 1593 1029
rect 1627 995 1685 1029
rect 1719 995 1777 1029
rect 1811 995 1869 1029
rect 1903 995 1961 1029
rect 1995 995 2053 1029
rect 2087 995 2145 1029
rect 2179 995 2237 1029
rect 2271 995 2329 1029
rect 2363 995 2421 1029
rect 2455 995 2513 1029
rect 2547 995 2605 1029
rect 2639 995 2697 1029
rect 2731 995 2789 1029
rect 2823 995 2881 1029
rect 2915 995 2973 1029
rect 3007 995 3065 1029
rect 3099 995 3157 1029
rect 3191 995 3249 1029
rect 3283 995 3341 1029
rect 3375 995 3404 1029
rect 0 964 3404 995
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
flabel metal1 0 964 3404 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel metal1 197 295 2471 349 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 565 571 2655 625 0 FreeSans 160 0 0 0 CI
port 4 nsew signal input
flabel locali 397 57 431 891 0 FreeSans 160 0 0 0 A
port 5 nsew signal input
flabel locali 2881 121 2915 891 0 FreeSans 160 0 0 0 S
port 6 nsew signal output
flabel locali 3065 121 3099 891 0 FreeSans 160 0 0 0 CO
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3404 1012
<< end >>
