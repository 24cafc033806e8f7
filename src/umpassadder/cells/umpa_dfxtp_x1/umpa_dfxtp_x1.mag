magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 3836 2136
<< nwell >>
rect 0 359 2576 828
<< pwell >>
rect 0 0 2576 359
<< mvnmos >>
rect 134 61 234 281
rect 318 61 418 281
rect 502 61 602 281
rect 686 61 786 281
rect 1054 61 1154 281
rect 1238 61 1338 281
rect 1422 61 1522 281
rect 1606 61 1706 281
rect 2158 61 2258 281
rect 2342 61 2442 281
<< mvpmos >>
rect 134 435 234 715
rect 318 435 418 715
rect 686 435 786 715
rect 870 435 970 715
rect 1054 435 1154 715
rect 1238 435 1338 715
rect 1606 435 1706 715
rect 1790 435 1890 715
rect 2158 435 2258 715
rect 2342 435 2442 715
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
rect 786 249 861 281
rect 786 147 811 249
rect 845 147 861 249
rect 786 61 861 147
rect 979 259 1054 281
rect 979 157 995 259
rect 1029 157 1054 259
rect 979 61 1054 157
rect 1154 259 1238 281
rect 1154 157 1179 259
rect 1213 157 1238 259
rect 1154 61 1238 157
rect 1338 259 1422 281
rect 1338 157 1363 259
rect 1397 157 1422 259
rect 1338 61 1422 157
rect 1522 259 1606 281
rect 1522 157 1547 259
rect 1581 157 1606 259
rect 1522 61 1606 157
rect 1706 249 1781 281
rect 1706 147 1731 249
rect 1765 147 1781 249
rect 1706 61 1781 147
rect 2083 259 2158 281
rect 2083 157 2099 259
rect 2133 157 2158 259
rect 2083 61 2158 157
rect 2258 259 2342 281
rect 2258 157 2283 259
rect 2317 157 2342 259
rect 2258 61 2342 157
rect 2442 259 2517 281
rect 2442 157 2467 259
rect 2501 157 2517 259
rect 2442 61 2517 157
<< mvpdiff >>
rect 59 649 134 715
rect 59 479 75 649
rect 109 479 134 649
rect 59 435 134 479
rect 234 649 318 715
rect 234 479 259 649
rect 293 479 318 649
rect 234 435 318 479
rect 418 649 493 715
rect 418 479 443 649
rect 477 479 493 649
rect 418 435 493 479
rect 611 649 686 715
rect 611 479 627 649
rect 661 479 686 649
rect 611 435 686 479
rect 786 649 870 715
rect 786 479 811 649
rect 845 479 870 649
rect 786 435 870 479
rect 970 649 1054 715
rect 970 479 995 649
rect 1029 479 1054 649
rect 970 435 1054 479
rect 1154 649 1238 715
rect 1154 479 1179 649
rect 1213 479 1238 649
rect 1154 435 1238 479
rect 1338 649 1413 715
rect 1338 479 1363 649
rect 1397 479 1413 649
rect 1338 435 1413 479
rect 1531 649 1606 715
rect 1531 479 1547 649
rect 1581 479 1606 649
rect 1531 435 1606 479
rect 1706 649 1790 715
rect 1706 479 1731 649
rect 1765 479 1790 649
rect 1706 435 1790 479
rect 1890 649 1965 715
rect 1890 479 1915 649
rect 1949 479 1965 649
rect 1890 435 1965 479
rect 2083 649 2158 715
rect 2083 479 2099 649
rect 2133 479 2158 649
rect 2083 435 2158 479
rect 2258 649 2342 715
rect 2258 479 2283 649
rect 2317 479 2342 649
rect 2258 435 2342 479
rect 2442 649 2517 715
rect 2442 479 2467 649
rect 2501 479 2517 649
rect 2442 435 2517 479
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 811 147 845 249
rect 995 157 1029 259
rect 1179 157 1213 259
rect 1363 157 1397 259
rect 1547 157 1581 259
rect 1731 147 1765 249
rect 2099 157 2133 259
rect 2283 157 2317 259
rect 2467 157 2501 259
<< mvpdiffc >>
rect 75 479 109 649
rect 259 479 293 649
rect 443 479 477 649
rect 627 479 661 649
rect 811 479 845 649
rect 995 479 1029 649
rect 1179 479 1213 649
rect 1363 479 1397 649
rect 1547 479 1581 649
rect 1731 479 1765 649
rect 1915 479 1949 649
rect 2099 479 2133 649
rect 2283 479 2317 649
rect 2467 479 2501 649
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 686 715 786 751
rect 870 715 970 751
rect 1054 715 1154 751
rect 1238 715 1338 751
rect 1606 715 1706 751
rect 1790 715 1890 751
rect 2158 715 2258 751
rect 2342 715 2442 751
rect 134 371 234 435
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 371 418 435
rect 318 337 351 371
rect 385 337 418 371
rect 318 281 418 337
rect 502 371 602 391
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
rect 870 317 970 337
rect 1054 371 1154 435
rect 1054 337 1087 371
rect 1121 337 1154 371
rect 1054 281 1154 337
rect 1238 371 1338 435
rect 1238 337 1271 371
rect 1305 337 1338 371
rect 1238 281 1338 337
rect 1422 371 1522 391
rect 1422 337 1455 371
rect 1489 337 1522 371
rect 1422 281 1522 337
rect 1606 371 1706 435
rect 1606 337 1639 371
rect 1673 337 1706 371
rect 1606 281 1706 337
rect 1790 371 1890 435
rect 1790 337 1823 371
rect 1857 337 1890 371
rect 1790 317 1890 337
rect 2158 371 2258 435
rect 2158 337 2191 371
rect 2225 337 2258 371
rect 2158 281 2258 337
rect 2342 371 2442 435
rect 2342 337 2375 371
rect 2409 337 2442 371
rect 2342 281 2442 337
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
rect 1054 25 1154 61
rect 1238 25 1338 61
rect 1422 25 1522 61
rect 1606 25 1706 61
rect 2158 25 2258 61
rect 2342 25 2442 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 535 337 569 371
rect 719 337 753 371
rect 903 337 937 371
rect 1087 337 1121 371
rect 1271 337 1305 371
rect 1455 337 1489 371
rect 1639 337 1673 371
rect 1823 337 1857 371
rect 2191 337 2225 371
rect 2375 337 2409 371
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
rect 2547 811 2576 845
rect 75 649 109 707
rect 75 431 109 479
rect 259 649 293 811
rect 259 463 293 479
rect 443 737 661 771
rect 443 649 477 737
rect 627 649 661 737
rect 75 259 109 397
rect 351 371 385 397
rect 151 337 167 371
rect 201 337 217 371
rect 335 337 351 371
rect 385 337 401 371
rect 75 121 109 157
rect 259 259 293 275
rect 259 17 293 157
rect 443 259 477 479
rect 535 371 569 489
rect 811 649 845 665
rect 627 463 661 479
rect 719 371 753 581
rect 995 649 1029 665
rect 519 337 535 371
rect 569 337 585 371
rect 443 141 477 157
rect 703 337 719 371
rect 753 337 769 371
rect 811 339 845 479
rect 903 371 937 489
rect 995 431 1029 479
rect 1179 649 1213 811
rect 1179 463 1213 479
rect 1363 737 1581 771
rect 1363 649 1397 737
rect 1547 649 1581 737
rect 887 337 903 371
rect 937 337 953 371
rect 627 259 661 305
rect 627 141 661 157
rect 811 249 845 265
rect 811 91 845 147
rect 995 259 1029 397
rect 1271 371 1305 397
rect 1071 337 1087 371
rect 1121 337 1137 371
rect 1255 337 1271 371
rect 1305 337 1321 371
rect 995 91 1029 157
rect 811 57 1029 91
rect 1179 259 1213 275
rect 1179 17 1213 157
rect 1363 259 1397 479
rect 1455 371 1489 581
rect 1731 649 1765 665
rect 1547 463 1581 479
rect 1639 371 1673 489
rect 1915 649 1949 707
rect 1439 337 1455 371
rect 1489 337 1505 371
rect 1363 141 1397 157
rect 1623 337 1639 371
rect 1673 337 1689 371
rect 1731 339 1765 479
rect 1823 371 1857 581
rect 1807 337 1823 371
rect 1857 337 1873 371
rect 1547 259 1581 305
rect 1547 141 1581 157
rect 1731 249 1765 265
rect 1731 91 1765 147
rect 1915 91 1949 479
rect 2099 649 2133 665
rect 2099 259 2133 479
rect 2191 371 2225 707
rect 2283 649 2317 811
rect 2467 649 2501 665
rect 2283 463 2317 479
rect 2375 371 2409 489
rect 2175 337 2191 371
rect 2225 337 2241 371
rect 2359 337 2375 371
rect 2409 337 2425 371
rect 2099 141 2133 157
rect 2191 121 2225 337
rect 2283 259 2317 275
rect 1731 57 1949 91
rect 2283 17 2317 157
rect 2467 259 2501 479
rect 2467 141 2501 157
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
rect 2547 -17 2576 17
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
rect 75 397 109 431
rect 351 397 385 431
rect 167 337 201 339
rect 167 305 201 337
rect 535 489 569 523
rect 719 581 753 615
rect 627 305 661 339
rect 903 489 937 523
rect 995 397 1029 431
rect 811 305 845 339
rect 1271 397 1305 431
rect 1087 337 1121 339
rect 1087 305 1121 337
rect 1455 581 1489 615
rect 1639 489 1673 523
rect 1547 305 1581 339
rect 1823 581 1857 615
rect 1731 305 1765 339
rect 2099 489 2133 523
rect 2467 581 2501 615
rect 2375 489 2409 523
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
<< metal1 >>
rect 0 845 2576 876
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
rect 2547 811 2576 845
rect 0 780 2576 811
rect 703 615 2517 625
rect 703 581 719 615
rect 753 581 1455 615
rect 1489 581 1823 615
rect 1857 581 2467 615
rect 2501 581 2517 615
rect 703 571 2517 581
rect 519 523 2425 533
rect 519 489 535 523
rect 569 489 903 523
rect 937 489 1639 523
rect 1673 489 2099 523
rect 2133 489 2375 523
rect 2409 489 2425 523
rect 519 479 2425 489
rect 59 431 401 441
rect 59 397 75 431
rect 109 397 351 431
rect 385 397 401 431
rect 59 387 401 397
rect 979 431 1321 441
rect 979 397 995 431
rect 1029 397 1271 431
rect 1305 397 1321 431
rect 979 387 1321 397
rect 151 339 861 349
rect 151 305 167 339
rect 201 305 627 339
rect 661 305 811 339
rect 845 305 861 339
rect 151 295 861 305
rect 1071 339 1781 349
rect 1071 305 1087 339
rect 1121 305 1547 339
rect 1581 305 1731 339
rect 1765 305 1781 339
rect 1071 295 1781 305
rect 0 17 2576 48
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
rect 2547 -17 2576 17
rect 0 -48 2576 -17
<< labels >>
flabel metal1 0 -48 2576 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 780 2576 876 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 0 359 2576 828 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 0 0 2576 359 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel locali 75 121 109 707 0 FreeSans 160 0 0 0 Q
port 3 nsew signal output
flabel locali 1915 57 1949 707 0 FreeSans 160 0 0 0 D
port 1 nsew signal input
flabel locali 2191 121 2225 707 0 FreeSans 160 0 0 0 CLK
port 2 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 2576 828
<< end >>
