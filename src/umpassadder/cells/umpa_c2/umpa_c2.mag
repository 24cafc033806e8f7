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
rect 226 61 326 281
rect 410 61 510 281
rect 778 61 878 281
rect 1146 61 1246 281
rect 1330 61 1430 281
<< mvpmos >>
rect 226 435 326 635
rect 410 435 510 635
rect 778 435 878 635
rect 1146 435 1246 635
rect 1330 435 1430 635
<< mvndiff >>
rect 151 259 226 281
rect 151 157 167 259
rect 201 157 226 259
rect 151 61 226 157
rect 326 259 410 281
rect 326 157 351 259
rect 385 157 410 259
rect 326 61 410 157
rect 510 249 585 281
rect 510 147 535 249
rect 569 147 585 249
rect 510 61 585 147
rect 703 259 778 281
rect 703 157 719 259
rect 753 157 778 259
rect 703 61 778 157
rect 878 259 953 281
rect 878 157 903 259
rect 937 157 953 259
rect 878 61 953 157
rect 1071 249 1146 281
rect 1071 147 1087 249
rect 1121 147 1146 249
rect 1071 61 1146 147
rect 1246 259 1330 281
rect 1246 157 1271 259
rect 1305 157 1330 259
rect 1246 61 1330 157
rect 1430 259 1505 281
rect 1430 157 1455 259
rect 1489 157 1505 259
rect 1430 61 1505 157
<< mvpdiff >>
rect 151 620 226 635
rect 151 450 167 620
rect 201 450 226 620
rect 151 435 226 450
rect 326 620 410 635
rect 326 450 351 620
rect 385 450 410 620
rect 326 435 410 450
rect 510 620 585 635
rect 510 450 535 620
rect 569 450 585 620
rect 510 435 585 450
rect 703 620 778 635
rect 703 450 719 620
rect 753 450 778 620
rect 703 435 778 450
rect 878 620 953 635
rect 878 450 903 620
rect 937 450 953 620
rect 878 435 953 450
rect 1071 620 1146 635
rect 1071 450 1087 620
rect 1121 450 1146 620
rect 1071 435 1146 450
rect 1246 620 1330 635
rect 1246 450 1271 620
rect 1305 450 1330 620
rect 1246 435 1330 450
rect 1430 620 1505 635
rect 1430 450 1455 620
rect 1489 450 1505 620
rect 1430 435 1505 450
<< mvndiffc >>
rect 167 157 201 259
rect 351 157 385 259
rect 535 147 569 249
rect 719 157 753 259
rect 903 157 937 259
rect 1087 147 1121 249
rect 1271 157 1305 259
rect 1455 157 1489 259
<< mvpdiffc >>
rect 167 450 201 620
rect 351 450 385 620
rect 535 450 569 620
rect 719 450 753 620
rect 903 450 937 620
rect 1087 450 1121 620
rect 1271 450 1305 620
rect 1455 450 1489 620
<< poly >>
rect 226 635 326 671
rect 410 635 510 671
rect 778 635 878 671
rect 1146 635 1246 671
rect 1330 635 1430 671
rect 226 371 326 435
rect 226 337 259 371
rect 293 337 326 371
rect 226 281 326 337
rect 410 391 510 435
rect 778 391 878 435
rect 1146 391 1246 435
rect 410 371 1246 391
rect 410 337 811 371
rect 845 337 1246 371
rect 410 317 1246 337
rect 410 281 510 317
rect 778 281 878 317
rect 1146 281 1246 317
rect 1330 371 1430 435
rect 1330 337 1363 371
rect 1397 337 1430 371
rect 1330 281 1430 337
rect 226 25 326 61
rect 410 25 510 61
rect 778 25 878 61
rect 1146 25 1246 61
rect 1330 25 1430 61
<< polycont >>
rect 259 337 293 371
rect 811 337 845 371
rect 1363 337 1397 371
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
rect 167 620 201 707
rect 75 489 167 523
rect 75 91 109 489
rect 351 620 385 707
rect 167 397 201 450
rect 259 371 293 489
rect 243 337 259 371
rect 293 337 309 371
rect 167 259 201 305
rect 167 141 201 157
rect 351 259 385 450
rect 535 620 569 707
rect 535 339 569 450
rect 719 620 753 811
rect 903 737 1397 771
rect 719 434 753 450
rect 811 371 845 707
rect 903 620 937 737
rect 795 337 811 371
rect 845 337 861 371
rect 351 141 385 157
rect 535 249 569 265
rect 535 91 569 147
rect 75 57 569 91
rect 719 259 753 275
rect 719 17 753 157
rect 811 121 845 337
rect 903 259 937 450
rect 1087 620 1121 636
rect 1087 339 1121 450
rect 1271 620 1305 636
rect 903 141 937 157
rect 1087 249 1121 265
rect 1087 91 1121 147
rect 1271 259 1305 450
rect 1363 371 1397 737
rect 1455 620 1489 707
rect 1489 489 1581 523
rect 1455 397 1489 450
rect 1347 337 1363 371
rect 1397 337 1413 371
rect 1271 141 1305 157
rect 1455 259 1489 305
rect 1455 141 1489 157
rect 1547 91 1581 489
rect 1087 57 1581 91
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
rect 259 489 293 523
rect 167 305 201 339
rect 903 489 937 523
rect 535 305 569 339
rect 1087 305 1121 339
rect 1455 305 1489 339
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
rect 243 523 953 533
rect 243 489 259 523
rect 293 489 903 523
rect 937 489 953 523
rect 243 479 953 489
rect 151 339 585 349
rect 151 305 167 339
rect 201 305 535 339
rect 569 305 585 339
rect 151 295 585 305
rect 1071 339 1505 349
rect 1071 305 1087 339
rect 1121 305 1455 339
rect 1489 305 1505 339
rect 1071 295 1505 305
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
port 8 nsew ground bidirectional
flabel metal1 0 780 1656 876 0 FreeSans 160 0 0 0 VPWR
port 11 nsew power bidirectional
flabel nwell 0 359 1656 828 0 FreeSans 160 0 0 0 VPB
port 10 nsew power bidirectional
flabel pwell 0 0 1656 359 0 FreeSans 160 0 0 0 VNB
port 9 nsew ground bidirectional
flabel locali 811 121 845 707 0 FreeSans 160 0 0 0 S
port 1 nsew signal input
flabel locali 351 141 385 707 0 FreeSans 160 0 0 0 Y0
port 6 nsew signal output
flabel locali 1271 141 1305 636 0 FreeSans 160 0 0 0 Y1
port 7 nsew signal output
flabel locali 535 397 569 707 0 FreeSans 160 0 0 0 D00
port 2 nsew signal input
flabel locali 167 397 201 707 0 FreeSans 160 0 0 0 D01
port 3 nsew signal input
flabel locali 1087 397 1121 636 0 FreeSans 160 0 0 0 D10
port 4 nsew signal input
flabel locali 1455 397 1489 707 0 FreeSans 160 0 0 0 D11
port 5 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1656 828
<< end >>
