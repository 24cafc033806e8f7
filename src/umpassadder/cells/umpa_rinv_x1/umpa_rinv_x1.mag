magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2272 2320
<< nwell >>
rect 0 477 1012 1012
<< pwell >>
rect 0 0 1012 477
<< mvnmos >>
rect 732 131 832 351
<< mvpmos >>
rect 222 797 422 881
rect 732 601 832 881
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
rect 105 856 222 881
rect 105 822 121 856
rect 155 822 222 856
rect 105 797 222 822
rect 422 856 539 881
rect 422 822 489 856
rect 523 822 539 856
rect 422 797 539 822
rect 657 860 732 881
rect 657 622 673 860
rect 707 622 732 860
rect 657 601 732 622
rect 832 860 907 881
rect 832 622 857 860
rect 891 622 907 860
rect 832 601 907 622
<< mvndiffc >>
rect 673 156 707 326
rect 857 156 891 326
<< mvpdiffc >>
rect 121 822 155 856
rect 489 822 523 856
rect 673 622 707 860
rect 857 622 891 860
<< poly >>
rect 222 881 422 917
rect 732 881 832 917
rect 222 488 422 797
rect 222 454 305 488
rect 339 454 422 488
rect 222 434 422 454
rect 732 488 832 601
rect 732 454 765 488
rect 799 454 832 488
rect 732 351 832 454
rect 732 95 832 131
<< polycont >>
rect 305 454 339 488
rect 765 454 799 488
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
rect 983 995 1012 1029
rect 121 856 155 995
rect 121 806 155 822
rect 489 921 799 955
rect 489 856 523 921
rect 489 806 523 822
rect 673 860 707 876
rect 305 488 339 504
rect 673 488 707 622
rect 339 454 707 488
rect 305 438 339 454
rect 673 326 707 454
rect 673 121 707 156
rect 765 488 799 921
rect 857 860 891 995
rect 857 606 891 622
rect 765 121 799 454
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
rect 0 1029 1012 1060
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
rect 983 995 1012 1029
rect 0 964 1012 995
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
flabel metal1 0 964 1012 1060 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel nwell 0 477 1012 1012 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell 0 0 1012 477 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 673 121 707 876 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 765 121 799 955 0 FreeSans 160 0 0 0 A
port 6 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1012 1012
<< end >>
