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
rect 234 259 318 281
rect 234 157 259 259
rect 293 157 318 259
rect 234 61 318 157
rect 418 61 502 281
rect 602 259 686 281
rect 602 157 627 259
rect 661 157 686 259
rect 602 61 686 157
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
rect 418 435 502 715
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
rect 259 157 293 259
rect 627 157 661 259
rect 811 157 845 259
rect 995 157 1029 259
rect 1179 157 1213 259
<< mvpdiffc >>
rect 75 479 109 649
rect 259 479 293 649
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
rect 134 391 234 435
rect 318 391 418 435
rect 134 371 418 391
rect 134 337 351 371
rect 385 337 418 371
rect 134 317 418 337
rect 134 281 234 317
rect 318 281 418 317
rect 502 371 602 435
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
rect 870 281 970 337
rect 1054 371 1154 435
rect 1054 337 1087 371
rect 1121 337 1154 371
rect 1054 281 1154 337
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
rect 870 25 970 61
rect 1054 25 1154 61
<< polycont >>
rect 351 337 385 371
rect 535 337 569 371
rect 719 337 753 371
rect 903 337 937 371
rect 1087 337 1121 371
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
rect 259 649 293 811
rect 259 463 293 479
rect 351 371 385 707
rect 535 371 569 707
rect 627 649 661 665
rect 335 337 351 371
rect 385 337 401 371
rect 519 337 535 371
rect 569 337 585 371
rect 627 339 661 479
rect 719 371 753 707
rect 811 649 845 665
rect 811 463 845 479
rect 995 649 1029 811
rect 995 463 1029 479
rect 1179 649 1213 707
rect 75 259 109 275
rect 75 141 109 157
rect 259 259 293 275
rect 259 17 293 157
rect 351 121 385 337
rect 535 91 569 337
rect 703 337 719 371
rect 753 337 769 371
rect 887 337 903 371
rect 937 337 953 371
rect 1071 337 1087 371
rect 1121 337 1137 371
rect 627 259 661 305
rect 627 141 661 157
rect 719 131 753 337
rect 811 259 845 275
rect 811 141 845 157
rect 903 91 937 337
rect 535 57 937 91
rect 995 259 1029 275
rect 995 17 1029 157
rect 1179 259 1213 479
rect 1179 121 1213 157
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
rect 811 489 845 523
rect 75 213 109 247
rect 627 305 661 339
rect 1087 337 1121 339
rect 811 213 845 247
rect 1087 305 1121 337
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
rect 109 489 811 523
rect 845 489 861 523
rect 59 479 861 489
rect 611 339 1137 349
rect 611 305 627 339
rect 661 305 1087 339
rect 1121 305 1137 339
rect 611 295 1137 305
rect 59 247 861 257
rect 59 213 75 247
rect 109 213 811 247
rect 845 213 861 247
rect 59 203 861 213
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
flabel locali 351 121 385 707 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 535 57 569 707 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel locali 719 131 753 707 0 FreeSans 160 0 0 0 C
port 3 nsew signal input
flabel locali 1179 121 1213 707 0 FreeSans 160 0 0 0 Y
port 4 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 828
<< end >>
