magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 4204 2136
<< nwell >>
rect 0 359 2944 828
<< pwell >>
rect 0 0 2944 359
<< mvnmos >>
rect 134 61 234 281
rect 318 61 418 281
rect 502 61 602 281
rect 686 61 786 281
rect 870 61 970 281
rect 1054 61 1154 281
rect 1238 61 1338 281
rect 1422 61 1522 281
rect 1790 61 1890 281
rect 1974 61 2074 281
rect 2158 61 2258 281
rect 2342 61 2442 281
rect 2526 61 2626 281
rect 2710 61 2810 281
<< mvpmos >>
rect 134 435 234 715
rect 318 435 418 715
rect 502 435 602 715
rect 686 435 786 715
rect 870 435 970 715
rect 1054 435 1154 715
rect 1238 435 1338 715
rect 1422 435 1522 715
rect 1790 435 1890 715
rect 1974 435 2074 715
rect 2158 435 2258 715
rect 2342 435 2442 715
rect 2526 435 2626 715
rect 2710 435 2810 715
<< mvndiff >>
rect 59 259 134 281
rect 59 157 75 259
rect 109 157 134 259
rect 59 61 134 157
rect 234 259 318 281
rect 234 157 259 259
rect 293 157 318 259
rect 234 61 318 157
rect 418 259 502 281
rect 418 157 443 259
rect 477 157 502 259
rect 418 61 502 157
rect 602 259 686 281
rect 602 157 627 259
rect 661 157 686 259
rect 602 61 686 157
rect 786 61 870 281
rect 970 61 1054 281
rect 1154 259 1238 281
rect 1154 157 1179 259
rect 1213 157 1238 259
rect 1154 61 1238 157
rect 1338 259 1422 281
rect 1338 157 1363 259
rect 1397 157 1422 259
rect 1338 61 1422 157
rect 1522 259 1597 281
rect 1522 157 1547 259
rect 1581 157 1597 259
rect 1522 61 1597 157
rect 1715 259 1790 281
rect 1715 157 1731 259
rect 1765 157 1790 259
rect 1715 61 1790 157
rect 1890 259 1974 281
rect 1890 157 1915 259
rect 1949 157 1974 259
rect 1890 61 1974 157
rect 2074 259 2158 281
rect 2074 157 2099 259
rect 2133 157 2158 259
rect 2074 61 2158 157
rect 2258 259 2342 281
rect 2258 157 2283 259
rect 2317 157 2342 259
rect 2258 61 2342 157
rect 2442 61 2526 281
rect 2626 259 2710 281
rect 2626 157 2651 259
rect 2685 157 2710 259
rect 2626 61 2710 157
rect 2810 259 2885 281
rect 2810 157 2835 259
rect 2869 157 2885 259
rect 2810 61 2885 157
<< mvpdiff >>
rect 59 649 134 715
rect 59 479 75 649
rect 109 479 134 649
rect 59 435 134 479
rect 234 649 318 715
rect 234 479 259 649
rect 293 479 318 649
rect 234 435 318 479
rect 418 649 502 715
rect 418 479 443 649
rect 477 479 502 649
rect 418 435 502 479
rect 602 649 686 715
rect 602 479 627 649
rect 661 479 686 649
rect 602 435 686 479
rect 786 435 870 715
rect 970 435 1054 715
rect 1154 649 1238 715
rect 1154 479 1179 649
rect 1213 479 1238 649
rect 1154 435 1238 479
rect 1338 649 1422 715
rect 1338 479 1363 649
rect 1397 479 1422 649
rect 1338 435 1422 479
rect 1522 649 1597 715
rect 1522 479 1547 649
rect 1581 479 1597 649
rect 1522 435 1597 479
rect 1715 649 1790 715
rect 1715 479 1731 649
rect 1765 479 1790 649
rect 1715 435 1790 479
rect 1890 649 1974 715
rect 1890 479 1915 649
rect 1949 479 1974 649
rect 1890 435 1974 479
rect 2074 649 2158 715
rect 2074 479 2099 649
rect 2133 479 2158 649
rect 2074 435 2158 479
rect 2258 649 2342 715
rect 2258 479 2283 649
rect 2317 479 2342 649
rect 2258 435 2342 479
rect 2442 435 2526 715
rect 2626 649 2710 715
rect 2626 479 2651 649
rect 2685 479 2710 649
rect 2626 435 2710 479
rect 2810 649 2885 715
rect 2810 479 2835 649
rect 2869 479 2885 649
rect 2810 435 2885 479
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 1179 157 1213 259
rect 1363 157 1397 259
rect 1547 157 1581 259
rect 1731 157 1765 259
rect 1915 157 1949 259
rect 2099 157 2133 259
rect 2283 157 2317 259
rect 2651 157 2685 259
rect 2835 157 2869 259
<< mvpdiffc >>
rect 75 479 109 649
rect 259 479 293 649
rect 443 479 477 649
rect 627 479 661 649
rect 1179 479 1213 649
rect 1363 479 1397 649
rect 1547 479 1581 649
rect 1731 479 1765 649
rect 1915 479 1949 649
rect 2099 479 2133 649
rect 2283 479 2317 649
rect 2651 479 2685 649
rect 2835 479 2869 649
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 502 715 602 751
rect 686 715 786 751
rect 870 715 970 751
rect 1054 715 1154 751
rect 1238 715 1338 751
rect 1422 715 1522 751
rect 1790 715 1890 751
rect 1974 715 2074 751
rect 2158 715 2258 751
rect 2342 715 2442 751
rect 2526 715 2626 751
rect 2710 715 2810 751
rect 134 371 234 435
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 371 418 435
rect 318 337 351 371
rect 385 337 418 371
rect 318 281 418 337
rect 502 371 602 435
rect 502 337 535 371
rect 569 337 602 371
rect 502 281 602 337
rect 686 371 786 435
rect 686 337 719 371
rect 753 337 786 371
rect 686 281 786 337
rect 870 371 970 435
rect 870 337 903 371
rect 937 337 970 371
rect 870 281 970 337
rect 1054 371 1154 435
rect 1054 337 1087 371
rect 1121 337 1154 371
rect 1054 281 1154 337
rect 1238 371 1338 435
rect 1238 337 1271 371
rect 1305 337 1338 371
rect 1238 281 1338 337
rect 1422 371 1522 435
rect 1422 337 1455 371
rect 1489 337 1522 371
rect 1422 281 1522 337
rect 1790 371 1890 435
rect 1790 337 1823 371
rect 1857 337 1890 371
rect 1790 281 1890 337
rect 1974 371 2074 435
rect 1974 337 2007 371
rect 2041 337 2074 371
rect 1974 281 2074 337
rect 2158 371 2258 435
rect 2158 337 2191 371
rect 2225 337 2258 371
rect 2158 281 2258 337
rect 2342 371 2442 435
rect 2342 337 2375 371
rect 2409 337 2442 371
rect 2342 281 2442 337
rect 2526 371 2626 435
rect 2526 337 2559 371
rect 2593 337 2626 371
rect 2526 281 2626 337
rect 2710 371 2810 435
rect 2710 337 2743 371
rect 2777 337 2810 371
rect 2710 281 2810 337
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
rect 870 25 970 61
rect 1054 25 1154 61
rect 1238 25 1338 61
rect 1422 25 1522 61
rect 1790 25 1890 61
rect 1974 25 2074 61
rect 2158 25 2258 61
rect 2342 25 2442 61
rect 2526 25 2626 61
rect 2710 25 2810 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 535 337 569 371
rect 719 337 753 371
rect 903 337 937 371
rect 1087 337 1121 371
rect 1271 337 1305 371
rect 1455 337 1489 371
rect 1823 337 1857 371
rect 2007 337 2041 371
rect 2191 337 2225 371
rect 2375 337 2409 371
rect 2559 337 2593 371
rect 2743 337 2777 371
<< locali >>
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 581 845
rect 615 811 673 845
rect 707 811 765 845
rect 799 811 857 845
rect 891 811 949 845
rect 983 811 1041 845
rect 1075 811 1133 845
rect 1167 811 1225 845
rect 1259 811 1317 845
rect 1351 811 1409 845
rect 1443 811 1501 845
rect 1535 811 1593 845
rect 1627 811 1685 845
rect 1719 811 1777 845
rect 1811 811 1869 845
rect 1903 811 1961 845
rect 1995 811 2053 845
rect 2087 811 2145 845
rect 2179 811 2237 845
rect 2271 811 2329 845
rect 2363 811 2421 845
rect 2455 811 2513 845
rect 2547 811 2605 845
rect 2639 811 2697 845
rect 2731 811 2789 845
rect 2823 811 2881 845
rect 2915 811 2944 845
rect 75 649 109 707
rect 75 259 109 479
rect 259 649 293 811
rect 259 463 293 479
rect 351 371 385 673
rect 443 649 477 665
rect 443 463 477 479
rect 627 649 661 811
rect 627 463 661 479
rect 535 371 569 397
rect 719 371 753 707
rect 903 371 937 397
rect 1087 371 1121 673
rect 1179 649 1213 665
rect 1363 649 1397 665
rect 151 337 167 371
rect 201 337 217 371
rect 335 337 351 371
rect 385 337 401 371
rect 519 337 535 371
rect 569 337 585 371
rect 703 337 719 371
rect 753 337 769 371
rect 887 337 903 371
rect 937 337 953 371
rect 1071 337 1087 371
rect 1121 337 1137 371
rect 1179 339 1213 479
rect 1271 371 1305 581
rect 1363 463 1397 479
rect 1547 649 1581 811
rect 1547 463 1581 479
rect 1731 649 1765 665
rect 1731 463 1765 479
rect 1915 649 1949 811
rect 1915 463 1949 479
rect 2099 649 2133 665
rect 2099 463 2133 479
rect 1823 371 1857 397
rect 2191 371 2225 673
rect 2283 649 2317 665
rect 75 121 109 157
rect 259 259 293 275
rect 259 17 293 157
rect 443 259 477 275
rect 443 141 477 157
rect 627 259 661 275
rect 627 17 661 157
rect 719 91 753 337
rect 1255 337 1271 371
rect 1305 337 1321 371
rect 1439 337 1455 371
rect 1489 337 1505 371
rect 1807 337 1823 371
rect 1857 337 1873 371
rect 1991 337 2007 371
rect 2041 337 2057 371
rect 2175 337 2191 371
rect 2225 337 2241 371
rect 1179 259 1213 305
rect 1179 141 1213 157
rect 1363 259 1397 275
rect 1363 141 1397 157
rect 1455 91 1489 305
rect 719 57 1489 91
rect 1547 259 1581 275
rect 1547 17 1581 157
rect 1731 259 1765 275
rect 1731 141 1765 157
rect 1915 259 1949 275
rect 1915 17 1949 157
rect 2007 91 2041 305
rect 2099 259 2133 275
rect 2099 141 2133 157
rect 2283 259 2317 479
rect 2651 649 2685 811
rect 2835 649 2869 707
rect 2651 463 2685 479
rect 2375 371 2409 397
rect 2743 371 2777 581
rect 2359 337 2375 371
rect 2409 337 2425 371
rect 2543 337 2559 371
rect 2593 337 2609 371
rect 2727 337 2743 371
rect 2777 337 2793 371
rect 2283 141 2317 157
rect 2559 91 2593 337
rect 2007 57 2593 91
rect 2651 259 2685 275
rect 2651 17 2685 157
rect 2835 259 2869 479
rect 2835 121 2869 157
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
rect 2915 -17 2944 17
<< viali >>
rect 29 811 63 845
rect 121 811 155 845
rect 213 811 247 845
rect 305 811 339 845
rect 397 811 431 845
rect 489 811 523 845
rect 581 811 615 845
rect 673 811 707 845
rect 765 811 799 845
rect 857 811 891 845
rect 949 811 983 845
rect 1041 811 1075 845
rect 1133 811 1167 845
rect 1225 811 1259 845
rect 1317 811 1351 845
rect 1409 811 1443 845
rect 1501 811 1535 845
rect 1593 811 1627 845
rect 1685 811 1719 845
rect 1777 811 1811 845
rect 1869 811 1903 845
rect 1961 811 1995 845
rect 2053 811 2087 845
rect 2145 811 2179 845
rect 2237 811 2271 845
rect 2329 811 2363 845
rect 2421 811 2455 845
rect 2513 811 2547 845
rect 2605 811 2639 845
rect 2697 811 2731 845
rect 2789 811 2823 845
rect 2881 811 2915 845
rect 351 673 385 707
rect 443 489 477 523
rect 535 397 569 431
rect 1087 673 1121 707
rect 903 397 937 431
rect 167 337 201 339
rect 1271 581 1305 615
rect 1363 489 1397 523
rect 1731 489 1765 523
rect 2191 673 2225 707
rect 2099 489 2133 523
rect 1823 397 1857 431
rect 2283 581 2317 615
rect 167 305 201 337
rect 443 213 477 247
rect 1179 305 1213 339
rect 1455 337 1489 339
rect 2007 337 2041 339
rect 1455 305 1489 337
rect 1363 213 1397 247
rect 2007 305 2041 337
rect 1731 213 1765 247
rect 2099 213 2133 247
rect 2743 581 2777 615
rect 2375 397 2409 431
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
<< metal1 >>
rect 0 845 2944 876
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 581 845
rect 615 811 673 845
rect 707 811 765 845
rect 799 811 857 845
rect 891 811 949 845
rect 983 811 1041 845
rect 1075 811 1133 845
rect 1167 811 1225 845
rect 1259 811 1317 845
rect 1351 811 1409 845
rect 1443 811 1501 845
rect 1535 811 1593 845
rect 1627 811 1685 845
rect 1719 811 1777 845
rect 1811 811 1869 845
rect 1903 811 1961 845
rect 1995 811 2053 845
rect 2087 811 2145 845
rect 2179 811 2237 845
rect 2271 811 2329 845
rect 2363 811 2421 845
rect 2455 811 2513 845
rect 2547 811 2605 845
rect 2639 811 2697 845
rect 2731 811 2789 845
rect 2823 811 2881 845
rect 2915 811 2944 845
rect 0 780 2944 811
rect 335 707 2241 717
rect 335 673 351 707
rect 385 673 1087 707
rect 1121 673 2191 707
rect 2225 673 2241 707
rect 335 663 2241 673
rect 1255 615 2793 625
rect 1255 581 1271 615
rect 1305 581 2283 615
rect 2317 581 2743 615
rect 2777 581 2793 615
rect 1255 571 2793 581
rect 427 523 1413 533
rect 427 489 443 523
rect 477 489 1363 523
rect 1397 489 1413 523
rect 427 479 1413 489
rect 1715 523 2149 533
rect 1715 489 1731 523
rect 1765 489 2099 523
rect 2133 489 2149 523
rect 1715 479 2149 489
rect 519 431 2425 441
rect 519 397 535 431
rect 569 397 903 431
rect 937 397 1823 431
rect 1857 397 2375 431
rect 2409 397 2425 431
rect 519 387 2425 397
rect 151 339 1229 349
rect 151 305 167 339
rect 201 305 1179 339
rect 1213 305 1229 339
rect 151 295 1229 305
rect 1439 339 2057 349
rect 1439 305 1455 339
rect 1489 305 2007 339
rect 2041 305 2057 339
rect 1439 295 2057 305
rect 427 247 1413 257
rect 427 213 443 247
rect 477 213 1363 247
rect 1397 213 1413 247
rect 427 203 1413 213
rect 1715 247 2149 257
rect 1715 213 1731 247
rect 1765 213 2099 247
rect 2133 213 2149 247
rect 1715 203 2149 213
rect 0 17 2944 48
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
rect 2915 -17 2944 17
rect 0 -48 2944 -17
<< labels >>
flabel metal1 0 -48 2944 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 0 780 2944 876 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel nwell 0 359 2944 828 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell 0 0 2944 359 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel metal1 519 387 2425 441 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 335 663 2241 717 0 FreeSans 160 0 0 0 CI
port 3 nsew signal input
flabel locali 719 57 753 707 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 75 121 109 707 0 FreeSans 160 0 0 0 S
port 4 nsew signal output
flabel locali 2835 121 2869 707 0 FreeSans 160 0 0 0 CO
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2944 828
<< end >>
