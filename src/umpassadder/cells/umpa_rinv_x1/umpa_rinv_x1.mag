magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2272 2228
<< nwell >>
rect 0 431 1012 920
<< pwell >>
rect 0 0 1012 431
<< mvnmos >>
rect 732 131 832 351
<< mvpmos >>
rect 222 705 422 789
rect 732 509 832 789
<< mvndiff >>
rect 657 326 732 351
rect 657 156 673 326
rect 707 156 732 326
rect 657 131 732 156
rect 832 326 907 351
rect 832 156 857 326
rect 891 156 907 326
rect 832 131 907 156
<< mvpdiff >>
rect 105 764 222 789
rect 105 730 121 764
rect 155 730 222 764
rect 105 705 222 730
rect 422 764 539 789
rect 422 730 489 764
rect 523 730 539 764
rect 422 705 539 730
rect 657 768 732 789
rect 657 530 673 768
rect 707 530 732 768
rect 657 509 732 530
rect 832 768 907 789
rect 832 530 857 768
rect 891 530 907 768
rect 832 509 907 530
<< mvndiffc >>
rect 673 156 707 326
rect 857 156 891 326
<< mvpdiffc >>
rect 121 730 155 764
rect 489 730 523 764
rect 673 530 707 768
rect 857 530 891 768
<< poly >>
rect 222 789 422 825
rect 732 789 832 825
rect 222 442 422 705
rect 222 408 305 442
rect 339 408 422 442
rect 222 388 422 408
rect 732 442 832 509
rect 732 408 765 442
rect 799 408 832 442
rect 732 351 832 408
rect 732 95 832 131
<< polycont >>
rect 305 408 339 442
rect 765 408 799 442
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
rect 983 903 1012 937
rect 121 764 155 903
rect 121 714 155 730
rect 489 829 799 863
rect 489 764 523 829
rect 489 714 523 730
rect 673 768 707 784
rect 305 442 339 458
rect 673 442 707 530
rect 339 408 707 442
rect 305 392 339 408
rect 673 326 707 408
rect 673 140 707 156
rect 765 442 799 829
rect 857 768 891 903
rect 857 514 891 530
rect 765 131 799 408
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
rect 983 -17 1012 17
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
<< metal1 >>
rect 0 937 1012 968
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
rect 983 903 1012 937
rect 0 872 1012 903
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel metal1 0 -48 1012 48 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 872 1012 968 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 431 1012 920 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1012 431 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 673 140 707 784 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 765 131 799 863 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1012 920
<< end >>
