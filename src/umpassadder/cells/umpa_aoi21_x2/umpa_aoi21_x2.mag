magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2548 2136
<< nwell >>
rect 0 359 1288 828
<< pwell >>
rect 0 0 1288 359
<< mvnmos >>
rect 134 61 234 281
rect 318 61 418 281
rect 502 61 602 281
rect 686 61 786 281
rect 870 61 970 281
rect 1054 61 1154 281
<< mvpmos >>
rect 134 435 234 715
rect 318 435 418 715
rect 502 435 602 715
rect 686 435 786 715
rect 870 435 970 715
rect 1054 435 1154 715
<< mvndiff >>
rect 59 259 134 281
rect 59 157 75 259
rect 109 157 134 259
rect 59 61 134 157
rect 234 61 318 281
rect 418 259 502 281
rect 418 157 443 259
rect 477 157 502 259
rect 418 61 502 157
rect 602 61 686 281
rect 786 259 870 281
rect 786 157 811 259
rect 845 157 870 259
rect 786 61 870 157
rect 970 259 1054 281
rect 970 157 995 259
rect 1029 157 1054 259
rect 970 61 1054 157
rect 1154 259 1229 281
rect 1154 157 1179 259
rect 1213 157 1229 259
rect 1154 61 1229 157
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
rect 786 649 870 715
rect 786 479 811 649
rect 845 479 870 649
rect 786 435 870 479
rect 970 649 1054 715
rect 970 479 995 649
rect 1029 479 1054 649
rect 970 435 1054 479
rect 1154 649 1229 715
rect 1154 479 1179 649
rect 1213 479 1229 649
rect 1154 435 1229 479
<< mvndiffc >>
rect 75 157 109 259
rect 443 157 477 259
rect 811 157 845 259
rect 995 157 1029 259
rect 1179 157 1213 259
<< mvpdiffc >>
rect 75 479 109 649
rect 259 479 293 649
rect 443 479 477 649
rect 627 479 661 649
rect 811 479 845 649
rect 995 479 1029 649
rect 1179 479 1213 649
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 502 715 602 751
rect 686 715 786 751
rect 870 715 970 751
rect 1054 715 1154 751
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
rect 870 391 970 435
rect 1054 391 1154 435
rect 870 371 1154 391
rect 870 337 903 371
rect 937 337 1154 371
rect 870 317 1154 337
rect 870 281 970 317
rect 1054 281 1154 317
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
rect 870 25 970 61
rect 1054 25 1154 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 719 337 753 371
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
rect 1075 811 1133 845
rect 1167 811 1225 845
rect 1259 811 1288 845
rect 75 649 109 665
rect 75 463 109 479
rect 167 371 201 707
rect 259 649 293 811
rect 259 463 293 479
rect 351 371 385 707
rect 443 649 477 665
rect 443 463 477 479
rect 627 649 661 811
rect 627 463 661 479
rect 811 737 1213 771
rect 811 649 845 737
rect 811 463 845 479
rect 903 371 937 697
rect 995 649 1029 665
rect 151 337 167 371
rect 201 337 217 371
rect 335 337 351 371
rect 385 337 401 371
rect 75 259 109 275
rect 75 17 109 157
rect 167 155 201 337
rect 351 121 385 337
rect 703 337 719 371
rect 753 337 769 371
rect 887 337 903 371
rect 937 337 953 371
rect 995 339 1029 479
rect 1179 649 1213 737
rect 1179 463 1213 479
rect 443 259 477 305
rect 443 141 477 157
rect 719 155 753 337
rect 811 259 845 275
rect 811 17 845 157
rect 903 121 937 337
rect 995 259 1029 305
rect 995 121 1029 157
rect 1179 259 1213 275
rect 1179 17 1213 157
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
rect 1259 -17 1288 17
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
rect 75 489 109 523
rect 443 489 477 523
rect 811 489 845 523
rect 167 121 201 155
rect 443 305 477 339
rect 719 121 753 155
rect 995 305 1029 339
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
<< metal1 >>
rect 0 845 1288 876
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
rect 1259 811 1288 845
rect 0 780 1288 811
rect 59 523 861 533
rect 59 489 75 523
rect 109 489 443 523
rect 477 489 811 523
rect 845 489 861 523
rect 59 479 861 489
rect 427 339 1045 349
rect 427 305 443 339
rect 477 305 995 339
rect 1029 305 1045 339
rect 427 295 1045 305
rect 151 155 769 165
rect 151 121 167 155
rect 201 121 719 155
rect 753 121 769 155
rect 151 111 769 121
rect 0 17 1288 48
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
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
flabel metal1 0 -48 1288 48 0 FreeSans 160 0 0 0 VGND
port 5 nsew ground bidirectional
flabel metal1 0 780 1288 876 0 FreeSans 160 0 0 0 VPWR
port 8 nsew power bidirectional
flabel nwell 0 359 1288 828 0 FreeSans 160 0 0 0 VPB
port 7 nsew power bidirectional
flabel pwell 0 0 1288 359 0 FreeSans 160 0 0 0 VNB
port 6 nsew ground bidirectional
flabel locali 995 121 1029 665 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
flabel locali 167 121 201 707 0 FreeSans 160 0 0 0 A1
port 1 nsew signal input
flabel locali 351 121 385 707 0 FreeSans 160 0 0 0 A2
port 2 nsew signal input
flabel locali 903 121 937 697 0 FreeSans 160 0 0 0 B1
port 3 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1288 828
<< end >>
