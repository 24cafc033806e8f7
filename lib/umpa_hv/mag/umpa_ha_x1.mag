magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2916 2136
<< nwell >>
rect 0 359 1656 828
<< pwell >>
rect 0 0 1656 359
<< mvnmos >>
rect 318 61 418 281
rect 502 61 602 281
rect 686 61 786 281
rect 870 61 970 281
rect 1054 61 1154 281
rect 1238 61 1338 281
rect 1422 61 1522 281
<< mvpmos >>
rect 134 435 234 715
rect 318 435 418 715
rect 686 435 786 715
rect 870 435 970 715
rect 1054 435 1154 715
rect 1238 435 1338 715
rect 1422 435 1522 715
<< mvndiff >>
rect 243 259 318 281
rect 243 157 259 259
rect 293 157 318 259
rect 243 61 318 157
rect 418 259 502 281
rect 418 157 443 259
rect 477 157 502 259
rect 418 61 502 157
rect 602 259 686 281
rect 602 157 627 259
rect 661 157 686 259
rect 602 61 686 157
rect 786 61 870 281
rect 970 259 1054 281
rect 970 157 995 259
rect 1029 157 1054 259
rect 970 61 1054 157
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
<< mvpdiff >>
rect 59 649 134 715
rect 59 479 75 649
rect 109 479 134 649
rect 59 435 134 479
rect 234 435 318 715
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
rect 1338 435 1422 715
rect 1522 649 1597 715
rect 1522 479 1547 649
rect 1581 479 1597 649
rect 1522 435 1597 479
<< mvndiffc >>
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 995 157 1029 259
rect 1179 157 1213 259
rect 1363 157 1397 259
rect 1547 157 1581 259
<< mvpdiffc >>
rect 75 479 109 649
rect 443 479 477 649
rect 627 479 661 649
rect 811 479 845 649
rect 995 479 1029 649
rect 1179 479 1213 649
rect 1547 479 1581 649
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 686 715 786 751
rect 870 715 970 751
rect 1054 715 1154 751
rect 1238 715 1338 751
rect 1422 715 1522 751
rect 134 371 234 435
rect 134 337 167 371
rect 201 337 234 371
rect 134 317 234 337
rect 318 371 418 435
rect 686 391 786 435
rect 318 337 351 371
rect 385 337 418 371
rect 318 281 418 337
rect 502 371 786 391
rect 502 337 535 371
rect 569 337 786 371
rect 502 317 786 337
rect 502 281 602 317
rect 686 281 786 317
rect 870 371 970 435
rect 870 337 903 371
rect 937 337 970 371
rect 870 281 970 337
rect 1054 391 1154 435
rect 1238 391 1338 435
rect 1054 371 1338 391
rect 1054 337 1087 371
rect 1121 337 1338 371
rect 1054 317 1338 337
rect 1054 281 1154 317
rect 1238 281 1338 317
rect 1422 371 1522 435
rect 1422 337 1455 371
rect 1489 337 1522 371
rect 1422 281 1522 337
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
rect 870 25 970 61
rect 1054 25 1154 61
rect 1238 25 1338 61
rect 1422 25 1522 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 535 337 569 371
rect 903 337 937 371
rect 1087 337 1121 371
rect 1455 337 1489 371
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
rect 1627 811 1656 845
rect 75 649 109 811
rect 627 737 1029 771
rect 443 649 477 665
rect 75 463 109 479
rect 167 371 201 489
rect 627 649 661 737
rect 151 337 167 371
rect 201 337 217 371
rect 335 337 351 371
rect 385 337 401 371
rect 443 339 477 479
rect 535 371 569 489
rect 627 463 661 479
rect 811 649 845 665
rect 259 259 293 275
rect 351 247 385 337
rect 519 337 535 371
rect 569 337 585 371
rect 443 259 477 305
rect 259 17 293 157
rect 443 141 477 157
rect 627 259 661 275
rect 627 17 661 157
rect 811 91 845 479
rect 995 649 1029 737
rect 995 463 1029 479
rect 1179 649 1213 811
rect 1179 463 1213 479
rect 1363 737 1581 771
rect 887 337 903 371
rect 937 337 953 371
rect 1071 337 1087 371
rect 1121 337 1137 371
rect 903 247 937 337
rect 995 259 1029 275
rect 995 155 1029 157
rect 995 91 1029 121
rect 811 57 1029 91
rect 1179 259 1213 275
rect 1179 17 1213 157
rect 1363 259 1397 737
rect 1547 649 1581 737
rect 1547 463 1581 479
rect 1439 337 1455 371
rect 1489 337 1505 371
rect 1363 121 1397 157
rect 1455 155 1489 337
rect 1547 259 1581 275
rect 1547 17 1581 157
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
rect 1627 -17 1656 17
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
rect 167 489 201 523
rect 535 489 569 523
rect 351 213 385 247
rect 443 305 477 339
rect 1087 337 1121 339
rect 1087 305 1121 337
rect 903 213 937 247
rect 995 121 1029 155
rect 1455 121 1489 155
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
<< metal1 >>
rect 0 845 1656 876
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
rect 1627 811 1656 845
rect 0 780 1656 811
rect 151 523 585 533
rect 151 489 167 523
rect 201 489 535 523
rect 569 489 585 523
rect 151 479 585 489
rect 427 339 1137 349
rect 427 305 443 339
rect 477 305 1087 339
rect 1121 305 1137 339
rect 427 295 1137 305
rect 335 247 953 257
rect 335 213 351 247
rect 385 213 903 247
rect 937 213 953 247
rect 335 203 953 213
rect 979 155 1505 165
rect 979 121 995 155
rect 1029 121 1455 155
rect 1489 121 1505 155
rect 979 111 1505 121
rect 0 17 1656 48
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
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
flabel metal1 0 -48 1656 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 780 1656 876 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel nwell 0 359 1656 828 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell 0 0 1656 359 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel metal1 151 479 585 533 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 335 203 953 257 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 811 57 845 665 0 FreeSans 160 0 0 0 S
port 3 nsew signal output
flabel locali 1363 121 1397 771 0 FreeSans 160 0 0 0 CO
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1656 828
<< end >>
