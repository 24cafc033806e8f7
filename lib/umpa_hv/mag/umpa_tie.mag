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
<< mvpmos >>
rect 318 435 418 635
<< mvndiff >>
rect 59 259 134 281
rect 59 157 75 259
rect 109 157 134 259
rect 59 61 134 157
rect 234 259 309 281
rect 234 157 259 259
rect 293 157 309 259
rect 234 61 309 157
<< mvpdiff >>
rect 243 620 318 635
rect 243 450 259 620
rect 293 450 318 620
rect 243 435 318 450
rect 418 620 493 635
rect 418 450 443 620
rect 477 450 493 620
rect 418 435 493 450
<< mvndiffc >>
rect 75 157 109 259
rect 259 157 293 259
<< mvpdiffc >>
rect 259 450 293 620
rect 443 450 477 620
<< poly >>
rect 318 635 418 671
rect 134 371 234 391
rect 134 337 167 371
rect 201 337 234 371
rect 134 281 234 337
rect 318 371 418 435
rect 318 337 351 371
rect 385 337 418 371
rect 318 317 418 337
rect 134 25 234 61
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
rect 259 620 293 707
rect 259 371 293 450
rect 351 371 385 707
rect 443 620 477 811
rect 443 434 477 450
rect 151 337 167 371
rect 201 337 293 371
rect 335 337 351 371
rect 385 337 401 371
rect 75 259 109 275
rect 75 17 109 157
rect 259 259 293 275
rect 259 91 293 157
rect 351 91 385 337
rect 259 57 385 91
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
port 3 nsew ground bidirectional
flabel metal1 0 780 552 876 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel nwell 0 359 552 828 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel pwell 0 0 552 359 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel locali 259 337 293 707 0 FreeSans 160 0 0 0 HI
port 1 nsew signal output
flabel locali 351 57 385 707 0 FreeSans 160 0 0 0 LO
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 828
<< end >>
