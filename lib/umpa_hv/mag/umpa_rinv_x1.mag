magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 2088 2136
<< nwell >>
rect 0 359 828 828
<< pwell >>
rect 0 0 828 359
<< mvnmos >>
rect 594 61 694 281
<< mvpmos >>
rect 130 435 330 519
rect 594 435 694 715
<< mvndiff >>
rect 519 259 594 281
rect 519 157 535 259
rect 569 157 594 259
rect 519 61 594 157
rect 694 259 769 281
rect 694 157 719 259
rect 753 157 769 259
rect 694 61 769 157
<< mvpdiff >>
rect 519 649 594 715
rect 59 494 130 519
rect 59 460 75 494
rect 109 460 130 494
rect 59 435 130 460
rect 330 494 401 519
rect 330 460 351 494
rect 385 460 401 494
rect 330 435 401 460
rect 519 479 535 649
rect 569 479 594 649
rect 519 435 594 479
rect 694 649 769 715
rect 694 479 719 649
rect 753 479 769 649
rect 694 435 769 479
<< mvndiffc >>
rect 535 157 569 259
rect 719 157 753 259
<< mvpdiffc >>
rect 75 460 109 494
rect 351 460 385 494
rect 535 479 569 649
rect 719 479 753 649
<< poly >>
rect 594 715 694 751
rect 130 519 330 555
rect 130 371 330 435
rect 130 337 213 371
rect 247 337 330 371
rect 130 317 330 337
rect 594 371 694 435
rect 594 337 627 371
rect 661 337 694 371
rect 594 281 694 337
rect 594 25 694 61
<< polycont >>
rect 213 337 247 371
rect 627 337 661 371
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
rect 799 811 828 845
rect 75 494 109 811
rect 75 444 109 460
rect 351 737 661 771
rect 351 494 385 737
rect 351 444 385 460
rect 535 649 569 665
rect 535 371 569 479
rect 627 371 661 737
rect 719 649 753 811
rect 719 463 753 479
rect 197 337 213 371
rect 247 337 569 371
rect 611 337 627 371
rect 661 337 677 371
rect 535 259 569 337
rect 535 121 569 157
rect 627 121 661 337
rect 719 259 753 275
rect 719 17 753 157
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 845 828 876
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 581 845
rect 615 811 673 845
rect 707 811 765 845
rect 799 811 828 845
rect 0 780 828 811
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel metal1 0 -48 828 48 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel metal1 0 780 828 876 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 0 359 828 828 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 0 0 828 359 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 535 121 569 665 0 FreeSans 160 0 0 0 Y
port 2 nsew signal output
flabel locali 627 121 661 771 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 828 828
<< end >>
