magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2824 2320
<< nwell >>
rect 0 477 1564 1012
<< pwell >>
rect 0 0 1564 477
<< mvnmos >>
rect 180 131 280 351
rect 364 131 464 351
rect 548 131 648 351
rect 732 131 832 351
<< mvpmos >>
rect 180 601 280 881
rect 364 601 464 881
rect 548 601 648 881
rect 732 601 832 881
rect 1142 797 1342 881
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
rect 832 326 907 351
rect 832 156 857 326
rect 891 156 907 326
rect 832 131 907 156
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
rect 832 860 907 881
rect 832 622 857 860
rect 891 622 907 860
rect 1025 856 1142 881
rect 1025 822 1041 856
rect 1075 822 1142 856
rect 1025 797 1142 822
rect 1342 856 1459 881
rect 1342 822 1409 856
rect 1443 822 1459 856
rect 1342 797 1459 822
rect 832 601 907 622
<< mvndiffc >>
rect 121 156 155 326
rect 305 156 339 326
rect 489 156 523 326
rect 673 156 707 326
rect 857 156 891 326
<< mvpdiffc >>
rect 121 622 155 860
rect 305 622 339 860
rect 489 622 523 860
rect 673 622 707 860
rect 857 622 891 860
rect 1041 822 1075 856
rect 1409 822 1443 856
<< poly >>
rect 180 881 280 917
rect 364 881 464 917
rect 548 881 648 917
rect 732 881 832 917
rect 1142 881 1342 917
rect 180 508 280 601
rect 364 508 464 601
rect 548 508 648 601
rect 732 508 832 601
rect 180 488 832 508
rect 180 454 213 488
rect 247 454 832 488
rect 180 434 832 454
rect 1142 488 1342 797
rect 1142 454 1225 488
rect 1259 454 1342 488
rect 1142 434 1342 454
rect 180 351 280 434
rect 364 351 464 434
rect 548 351 648 434
rect 732 351 832 434
rect 180 95 280 131
rect 364 95 464 131
rect 548 95 648 131
rect 732 95 832 131
<< polycont >>
rect 213 454 247 488
rect 1225 454 1259 488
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
rect 1535 995 1564 1029
rect 121 860 155 995
rect 121 606 155 622
rect 213 799 247 891
rect 213 488 247 765
rect 121 326 155 342
rect 121 17 155 156
rect 213 121 247 454
rect 305 860 339 891
rect 305 488 339 622
rect 489 860 523 995
rect 489 606 523 622
rect 673 860 707 876
rect 673 488 707 622
rect 857 860 891 995
rect 1041 856 1075 995
rect 1041 806 1075 822
rect 1409 856 1443 872
rect 1409 799 1443 822
rect 1409 749 1443 765
rect 857 606 891 622
rect 1225 488 1259 504
rect 305 454 1225 488
rect 305 326 339 454
rect 305 121 339 156
rect 489 326 523 342
rect 489 17 523 156
rect 673 326 707 454
rect 1225 438 1259 454
rect 673 140 707 156
rect 857 326 891 342
rect 857 17 891 156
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
rect 1535 -17 1564 17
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
rect 213 765 247 799
rect 1409 765 1443 799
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
<< metal1 >>
rect 0 1029 1564 1060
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
rect 1535 995 1564 1029
rect 0 964 1564 995
rect 197 799 1459 809
rect 197 765 213 799
rect 247 765 1409 799
rect 1443 765 1459 799
rect 197 755 1459 765
rect 0 17 1564 48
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
rect 1535 -17 1564 17
rect 0 -48 1564 -17
<< labels >>
flabel metal1 0 -48 1564 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 964 1564 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 1564 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1564 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 305 121 339 891 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 213 121 247 891 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1564 1012
<< end >>
