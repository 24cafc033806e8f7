magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 3008 2136
<< nwell >>
rect 0 359 1748 828
<< pwell >>
rect 0 0 1748 359
<< mvnmos >>
rect 134 61 234 281
rect 502 61 602 281
rect 686 61 786 281
rect 1514 61 1614 281
<< mvpmos >>
rect 134 435 234 635
rect 1050 435 1250 519
rect 1514 435 1614 715
<< mvndiff >>
rect 59 259 134 281
rect 59 157 75 259
rect 109 157 134 259
rect 59 61 134 157
rect 234 259 309 281
rect 234 157 259 259
rect 293 157 309 259
rect 234 61 309 157
rect 427 259 502 281
rect 427 157 443 259
rect 477 157 502 259
rect 427 61 502 157
rect 602 259 686 281
rect 602 157 627 259
rect 661 157 686 259
rect 602 61 686 157
rect 786 259 861 281
rect 786 157 811 259
rect 845 157 861 259
rect 786 61 861 157
rect 1439 259 1514 281
rect 1439 157 1455 259
rect 1489 157 1514 259
rect 1439 61 1514 157
rect 1614 259 1689 281
rect 1614 157 1639 259
rect 1673 157 1689 259
rect 1614 61 1689 157
<< mvpdiff >>
rect 1439 649 1514 715
rect 59 620 134 635
rect 59 450 75 620
rect 109 450 134 620
rect 59 435 134 450
rect 234 620 309 635
rect 234 450 259 620
rect 293 450 309 620
rect 234 435 309 450
rect 979 494 1050 519
rect 979 460 995 494
rect 1029 460 1050 494
rect 979 435 1050 460
rect 1250 494 1321 519
rect 1250 460 1271 494
rect 1305 460 1321 494
rect 1250 435 1321 460
rect 1439 479 1455 649
rect 1489 479 1514 649
rect 1439 435 1514 479
rect 1614 649 1689 715
rect 1614 479 1639 649
rect 1673 479 1689 649
rect 1614 435 1689 479
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 811 157 845 259
rect 1455 157 1489 259
rect 1639 157 1673 259
<< mvpdiffc >>
rect 75 450 109 620
rect 259 450 293 620
rect 995 460 1029 494
rect 1271 460 1305 494
rect 1455 479 1489 649
rect 1639 479 1673 649
<< poly >>
rect 1514 715 1614 751
rect 134 635 234 671
rect 1050 519 1250 555
rect 134 371 234 435
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 502 371 602 391
rect 502 337 535 371
rect 569 337 602 371
rect 502 281 602 337
rect 686 371 786 391
rect 686 337 719 371
rect 753 337 786 371
rect 686 281 786 337
rect 1050 371 1250 435
rect 1050 337 1133 371
rect 1167 337 1250 371
rect 1050 317 1250 337
rect 1514 371 1614 435
rect 1514 337 1547 371
rect 1581 337 1614 371
rect 1514 281 1614 337
rect 134 25 234 61
rect 502 25 602 61
rect 686 25 786 61
rect 1514 25 1614 61
<< polycont >>
rect 167 337 201 371
rect 535 337 569 371
rect 719 337 753 371
rect 1133 337 1167 371
rect 1547 337 1581 371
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
rect 1719 811 1748 845
rect 75 620 109 811
rect 259 737 569 771
rect 75 434 109 450
rect 167 371 201 707
rect 259 620 293 737
rect 151 337 167 371
rect 201 337 217 371
rect 75 259 109 275
rect 75 17 109 157
rect 167 91 201 337
rect 259 259 293 450
rect 259 141 293 157
rect 443 259 477 697
rect 535 371 569 737
rect 627 615 661 697
rect 519 337 535 371
rect 569 337 585 371
rect 443 141 477 157
rect 627 259 661 581
rect 703 337 719 371
rect 753 337 769 371
rect 627 141 661 157
rect 719 91 753 337
rect 811 259 845 707
rect 995 494 1029 811
rect 995 444 1029 460
rect 1271 737 1581 771
rect 1271 615 1305 737
rect 1271 494 1305 581
rect 1271 444 1305 460
rect 1455 649 1489 665
rect 1455 371 1489 479
rect 1547 371 1581 737
rect 1639 649 1673 811
rect 1639 463 1673 479
rect 1117 337 1133 371
rect 1167 337 1489 371
rect 1531 337 1547 371
rect 1581 337 1597 371
rect 811 121 845 157
rect 1455 259 1489 337
rect 1455 121 1489 157
rect 1547 131 1581 337
rect 1639 259 1673 275
rect 167 57 753 91
rect 1639 17 1673 157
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
rect 1719 -17 1748 17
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
rect 627 581 661 615
rect 1271 581 1305 615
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
<< metal1 >>
rect 0 845 1748 876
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
rect 1719 811 1748 845
rect 0 780 1748 811
rect 611 615 1321 625
rect 611 581 627 615
rect 661 581 1271 615
rect 1305 581 1321 615
rect 611 571 1321 581
rect 0 17 1748 48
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
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
flabel metal1 0 -48 1748 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 780 1748 876 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel nwell 0 359 1748 828 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell 0 0 1748 359 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel locali 167 57 201 707 0 FreeSans 160 0 0 0 S
port 1 nsew signal input
flabel locali 443 141 477 697 0 FreeSans 160 0 0 0 D0
port 2 nsew signal input
flabel locali 811 121 845 707 0 FreeSans 160 0 0 0 D1
port 3 nsew signal input
flabel locali 1455 121 1489 665 0 FreeSans 160 0 0 0 YB
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 828
<< end >>
