magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1812 2136
<< nwell >>
rect 0 359 552 828
<< pwell >>
rect 0 0 552 359
<< mvnmos >>
rect 134 61 234 281
rect 318 61 418 281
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
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
rect 443 157 477 259
<< poly >>
rect 134 371 234 391
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 371 418 391
rect 318 337 351 371
rect 385 337 418 371
rect 318 281 418 337
rect 134 25 234 61
rect 318 25 418 61
<< polycont >>
rect 167 337 201 371
rect 351 337 385 371
<< locali >>
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 552 845
rect 75 259 109 707
rect 167 371 201 707
rect 151 337 167 371
rect 201 337 217 371
rect 75 121 109 157
rect 167 121 201 337
rect 259 259 293 707
rect 351 371 385 707
rect 335 337 351 371
rect 385 337 401 371
rect 259 121 293 157
rect 351 121 385 337
rect 443 259 477 707
rect 443 121 477 157
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 811 63 845
rect 121 811 155 845
rect 213 811 247 845
rect 305 811 339 845
rect 397 811 431 845
rect 489 811 523 845
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 845 552 876
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 552 845
rect 0 780 552 811
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
flabel metal1 0 -48 552 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 0 780 552 876 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel nwell 0 359 552 828 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell 0 0 552 359 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel locali 75 121 109 707 0 FreeSans 160 0 0 0 D0
port 3 nsew signal input
flabel locali 259 121 293 707 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 443 121 477 707 0 FreeSans 160 0 0 0 D1
port 4 nsew signal input
flabel locali 167 121 201 707 0 FreeSans 160 0 0 0 SB
port 2 nsew signal input
flabel locali 351 121 385 707 0 FreeSans 160 0 0 0 S
port 1 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 552 828
<< end >>
