magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2640 2136
<< nwell >>
rect 0 359 1380 828
<< pwell >>
rect 0 0 1380 359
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
rect 1050 435 1250 519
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
rect 786 649 861 715
rect 786 479 811 649
rect 845 479 861 649
rect 786 435 861 479
rect 979 494 1050 519
rect 979 460 995 494
rect 1029 460 1050 494
rect 979 435 1050 460
rect 1250 494 1321 519
rect 1250 460 1271 494
rect 1305 460 1321 494
rect 1250 435 1321 460
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
rect 627 157 661 259
rect 811 157 845 259
<< mvpdiffc >>
rect 75 479 109 649
rect 259 479 293 649
rect 443 479 477 649
rect 627 479 661 649
rect 811 479 845 649
rect 995 460 1029 494
rect 1271 460 1305 494
<< poly >>
rect 134 715 234 751
rect 318 715 418 751
rect 502 715 602 751
rect 686 715 786 751
rect 1050 519 1250 555
rect 134 391 234 435
rect 318 391 418 435
rect 502 391 602 435
rect 686 391 786 435
rect 134 371 786 391
rect 134 337 167 371
rect 201 337 786 371
rect 134 317 786 337
rect 1050 371 1250 435
rect 1050 337 1133 371
rect 1167 337 1250 371
rect 1050 317 1250 337
rect 134 281 234 317
rect 318 281 418 317
rect 502 281 602 317
rect 686 281 786 317
rect 134 25 234 61
rect 318 25 418 61
rect 502 25 602 61
rect 686 25 786 61
<< polycont >>
rect 167 337 201 371
rect 1133 337 1167 371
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
rect 1351 811 1380 845
rect 75 649 109 811
rect 75 463 109 479
rect 167 615 201 707
rect 167 371 201 581
rect 259 649 293 707
rect 259 371 293 479
rect 443 649 477 811
rect 443 463 477 479
rect 627 649 661 665
rect 627 371 661 479
rect 811 649 845 811
rect 811 463 845 479
rect 995 494 1029 811
rect 995 444 1029 460
rect 1271 494 1305 581
rect 1271 444 1305 460
rect 151 337 167 371
rect 201 337 217 371
rect 259 337 1133 371
rect 1167 337 1183 371
rect 75 259 109 275
rect 75 17 109 157
rect 167 121 201 337
rect 259 259 293 337
rect 259 121 293 157
rect 443 259 477 275
rect 443 17 477 157
rect 627 259 661 337
rect 627 141 661 157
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
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1380 17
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
rect 167 581 201 615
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
<< metal1 >>
rect 0 845 1380 876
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
rect 1351 811 1380 845
rect 0 780 1380 811
rect 151 615 1321 625
rect 151 581 167 615
rect 201 581 1271 615
rect 1305 581 1321 615
rect 151 571 1321 581
rect 0 17 1380 48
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
rect 1351 -17 1380 17
rect 0 -48 1380 -17
<< labels >>
flabel metal1 0 -48 1380 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 780 1380 876 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 0 359 1380 828 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 0 0 1380 359 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 259 121 293 707 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel locali 167 121 201 707 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 1380 828
<< end >>
