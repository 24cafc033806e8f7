magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2364 2136
<< nwell >>
rect 0 359 1104 828
<< pwell >>
rect 0 0 1104 359
<< mvnmos >>
rect 134 61 234 281
rect 318 61 418 281
rect 870 61 970 281
<< mvpmos >>
rect 498 435 698 519
rect 870 435 970 715
<< mvndiff >>
rect 59 259 134 281
rect 59 157 75 259
rect 109 157 134 259
rect 59 61 134 157
rect 234 259 318 281
rect 234 157 259 259
rect 293 157 318 259
rect 234 61 318 157
rect 418 259 493 281
rect 418 157 443 259
rect 477 157 493 259
rect 418 61 493 157
rect 795 259 870 281
rect 795 157 811 259
rect 845 157 870 259
rect 795 61 870 157
rect 970 259 1045 281
rect 970 157 995 259
rect 1029 157 1045 259
rect 970 61 1045 157
<< mvpdiff >>
rect 795 649 870 715
rect 795 519 811 649
rect 427 494 498 519
rect 427 460 443 494
rect 477 460 498 494
rect 427 435 498 460
rect 698 479 811 519
rect 845 479 870 649
rect 698 435 870 479
rect 970 649 1045 715
rect 970 479 995 649
rect 1029 479 1045 649
rect 970 435 1045 479
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 811 157 845 259
rect 995 157 1029 259
<< mvpdiffc >>
rect 443 460 477 494
rect 811 479 845 649
rect 995 479 1029 649
<< poly >>
rect 870 715 970 751
rect 498 519 698 555
rect 134 371 234 391
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 371 418 391
rect 318 337 351 371
rect 385 337 418 371
rect 318 281 418 337
rect 498 371 698 435
rect 498 337 627 371
rect 661 337 698 371
rect 498 317 698 337
rect 870 371 970 435
rect 870 337 903 371
rect 937 337 970 371
rect 870 281 970 337
rect 134 25 234 61
rect 318 25 418 61
rect 870 25 970 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 627 337 661 371
rect 903 337 937 371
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
rect 1075 811 1104 845
rect 259 737 477 771
rect 75 259 109 707
rect 167 371 201 707
rect 151 337 167 371
rect 201 337 217 371
rect 75 121 109 157
rect 167 121 201 337
rect 259 259 293 737
rect 351 371 385 697
rect 443 523 477 737
rect 443 444 477 460
rect 627 371 661 673
rect 811 649 845 811
rect 995 649 1029 673
rect 811 463 845 479
rect 903 371 937 489
rect 335 337 351 371
rect 385 337 401 371
rect 259 141 293 157
rect 351 121 385 337
rect 443 259 477 339
rect 611 337 627 371
rect 661 337 677 371
rect 887 337 903 371
rect 937 337 953 371
rect 443 121 477 157
rect 811 259 845 275
rect 811 17 845 157
rect 995 259 1029 479
rect 995 121 1029 157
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
rect 1075 -17 1104 17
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
rect 443 494 477 523
rect 443 489 477 494
rect 627 673 661 707
rect 995 673 1029 707
rect 903 489 937 523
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
<< metal1 >>
rect 0 845 1104 876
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
rect 1075 811 1104 845
rect 0 780 1104 811
rect 611 707 1045 717
rect 611 673 627 707
rect 661 673 995 707
rect 1029 673 1045 707
rect 611 663 1045 673
rect 427 523 953 533
rect 427 489 443 523
rect 477 489 903 523
rect 937 489 953 523
rect 427 479 953 489
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel metal1 0 -48 1104 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 0 780 1104 876 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel nwell 0 359 1104 828 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell 0 0 1104 359 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel locali 75 121 109 707 0 FreeSans 160 0 0 0 D0
port 3 nsew signal input
flabel locali 167 121 201 707 0 FreeSans 160 0 0 0 SB
port 2 nsew signal input
flabel locali 351 121 385 697 0 FreeSans 160 0 0 0 S
port 1 nsew signal input
flabel locali 443 121 477 339 0 FreeSans 160 0 0 0 D1
port 4 nsew signal input
flabel locali 995 121 1029 665 0 FreeSans 160 0 0 0 YB
port 5 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 828
<< end >>
