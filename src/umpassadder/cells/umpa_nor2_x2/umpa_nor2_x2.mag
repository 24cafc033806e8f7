magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2180 2136
<< nwell >>
rect 0 359 920 828
<< pwell >>
rect 0 0 920 359
<< mvnmos >>
rect 134 61 234 281
rect 318 61 418 281
rect 502 61 602 281
rect 686 61 786 281
<< mvpmos >>
rect 134 435 234 715
rect 318 435 418 715
rect 502 435 602 715
rect 686 435 786 715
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
rect 786 259 861 281
rect 786 157 811 259
rect 845 157 861 259
rect 786 61 861 157
<< mvpdiff >>
rect 59 649 134 715
rect 59 479 75 649
rect 109 479 134 649
rect 59 435 134 479
rect 234 435 318 715
rect 418 649 502 715
rect 418 479 443 649
rect 477 479 502 649
rect 418 435 502 479
rect 602 435 686 715
rect 786 649 861 715
rect 786 479 811 649
rect 845 479 861 649
rect 786 435 861 479
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 811 157 845 259
<< mvpdiffc >>
rect 75 479 109 649
rect 443 479 477 649
rect 811 479 845 649
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 502 715 602 751
rect 686 715 786 751
rect 134 371 234 435
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 391 418 435
rect 502 391 602 435
rect 318 371 602 391
rect 318 337 351 371
rect 385 337 602 371
rect 318 317 602 337
rect 318 281 418 317
rect 502 281 602 317
rect 686 371 786 435
rect 686 337 719 371
rect 753 337 786 371
rect 686 281 786 337
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 719 337 753 371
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
rect 891 811 920 845
rect 75 649 109 811
rect 259 737 661 771
rect 75 463 109 479
rect 167 371 201 707
rect 151 337 167 371
rect 201 337 217 371
rect 75 259 109 275
rect 75 17 109 157
rect 167 155 201 337
rect 259 259 293 737
rect 351 371 385 697
rect 443 649 477 737
rect 443 463 477 479
rect 335 337 351 371
rect 385 337 401 371
rect 259 121 293 157
rect 351 121 385 337
rect 443 259 477 275
rect 443 17 477 157
rect 627 259 661 737
rect 811 649 845 811
rect 811 463 845 479
rect 703 337 719 371
rect 753 337 769 371
rect 627 141 661 157
rect 719 155 753 337
rect 811 259 845 275
rect 811 17 845 157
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
rect 891 -17 920 17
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
rect 167 121 201 155
rect 719 121 753 155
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
<< metal1 >>
rect 0 845 920 876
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
rect 891 811 920 845
rect 0 780 920 811
rect 151 155 769 165
rect 151 121 167 155
rect 201 121 719 155
rect 753 121 769 155
rect 151 111 769 121
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel metal1 0 -48 920 48 0 FreeSans 160 0 0 0 VGND
port 4 nsew ground bidirectional
flabel metal1 0 780 920 876 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 0 359 920 828 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 0 0 920 359 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel locali 259 121 293 771 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel locali 167 121 201 707 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 351 121 385 697 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 920 828
<< end >>
