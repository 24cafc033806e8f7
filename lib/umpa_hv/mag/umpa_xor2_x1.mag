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
rect 502 61 602 281
rect 686 61 786 281
rect 870 61 970 281
<< mvpmos >>
rect 134 435 234 715
rect 318 435 418 715
rect 502 435 602 715
rect 686 435 786 715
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
rect 418 259 502 281
rect 418 157 443 259
rect 477 157 502 259
rect 418 61 502 157
rect 602 259 686 281
rect 602 157 627 259
rect 661 157 686 259
rect 602 61 686 157
rect 786 61 870 281
rect 970 259 1045 281
rect 970 157 995 259
rect 1029 157 1045 259
rect 970 61 1045 157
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
rect 602 649 686 715
rect 602 479 627 649
rect 661 479 686 649
rect 602 435 686 479
rect 786 649 870 715
rect 786 479 811 649
rect 845 479 870 649
rect 786 435 870 479
rect 970 649 1045 715
rect 970 479 995 649
rect 1029 479 1045 649
rect 970 435 1045 479
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 995 157 1029 259
<< mvpdiffc >>
rect 75 479 109 649
rect 443 479 477 649
rect 627 479 661 649
rect 811 479 845 649
rect 995 479 1029 649
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 502 715 602 751
rect 686 715 786 751
rect 870 715 970 751
rect 134 371 234 435
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 371 418 435
rect 318 337 351 371
rect 385 337 418 371
rect 318 281 418 337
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
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
rect 870 25 970 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
rect 535 337 569 371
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
rect 1075 811 1104 845
rect 75 737 293 771
rect 75 649 109 737
rect 75 463 109 479
rect 151 337 167 371
rect 201 337 217 371
rect 259 339 293 737
rect 443 649 477 811
rect 351 371 385 489
rect 443 463 477 479
rect 627 737 1029 771
rect 627 649 661 737
rect 627 463 661 479
rect 811 649 845 665
rect 995 649 1029 737
rect 75 259 109 275
rect 167 247 201 337
rect 335 337 351 371
rect 385 337 401 371
rect 519 337 535 371
rect 569 337 585 371
rect 703 337 719 371
rect 753 337 769 371
rect 259 259 293 305
rect 75 17 109 157
rect 259 141 293 157
rect 443 259 477 275
rect 443 17 477 157
rect 627 259 661 275
rect 719 247 753 337
rect 627 91 661 157
rect 811 91 845 479
rect 903 371 937 489
rect 995 463 1029 479
rect 887 337 903 371
rect 937 337 953 371
rect 627 57 845 91
rect 995 259 1029 275
rect 995 17 1029 157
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
rect 351 489 385 523
rect 167 213 201 247
rect 259 305 293 339
rect 535 337 569 339
rect 535 305 569 337
rect 719 213 753 247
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
rect 335 523 953 533
rect 335 489 351 523
rect 385 489 903 523
rect 937 489 953 523
rect 335 479 953 489
rect 243 339 585 349
rect 243 305 259 339
rect 293 305 535 339
rect 569 305 585 339
rect 243 295 585 305
rect 151 247 769 257
rect 151 213 167 247
rect 201 213 719 247
rect 753 213 769 247
rect 151 203 769 213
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
port 4 nsew ground bidirectional
flabel metal1 0 780 1104 876 0 FreeSans 160 0 0 0 VPWR
port 7 nsew power bidirectional
flabel nwell 0 359 1104 828 0 FreeSans 160 0 0 0 VPB
port 6 nsew power bidirectional
flabel pwell 0 0 1104 359 0 FreeSans 160 0 0 0 VNB
port 5 nsew ground bidirectional
flabel metal1 151 203 769 257 0 FreeSans 160 0 0 0 B
port 2 nsew signal input
flabel metal1 335 479 953 533 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 811 57 845 665 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1104 828
<< end >>
