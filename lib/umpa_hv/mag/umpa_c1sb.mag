magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 1904 2136
<< nwell >>
rect 0 359 644 828
<< pwell >>
rect 0 0 644 359
<< mvnmos >>
rect 226 61 326 281
rect 410 61 510 281
<< mvpmos >>
rect 226 435 326 635
rect 410 435 510 635
<< mvndiff >>
rect 151 259 226 281
rect 151 157 167 259
rect 201 157 226 259
rect 151 61 226 157
rect 326 259 410 281
rect 326 157 351 259
rect 385 157 410 259
rect 326 61 410 157
rect 510 249 585 281
rect 510 147 535 249
rect 569 147 585 249
rect 510 61 585 147
<< mvpdiff >>
rect 151 620 226 635
rect 151 450 167 620
rect 201 450 226 620
rect 151 435 226 450
rect 326 620 410 635
rect 326 450 351 620
rect 385 450 410 620
rect 326 435 410 450
rect 510 620 585 635
rect 510 450 535 620
rect 569 450 585 620
rect 510 435 585 450
<< mvndiffc >>
rect 167 157 201 259
rect 351 157 385 259
rect 535 147 569 249
<< mvpdiffc >>
rect 167 450 201 620
rect 351 450 385 620
rect 535 450 569 620
<< poly >>
rect 226 635 326 671
rect 410 635 510 671
rect 226 371 326 435
rect 226 337 259 371
rect 293 337 326 371
rect 226 281 326 337
rect 410 371 510 435
rect 410 337 443 371
rect 477 337 510 371
rect 410 281 510 337
rect 226 25 326 61
rect 410 25 510 61
<< polycont >>
rect 259 337 293 371
rect 443 337 477 371
<< locali >>
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 581 845
rect 615 811 644 845
rect 167 620 201 707
rect 75 489 167 523
rect 75 91 109 489
rect 167 397 201 450
rect 259 371 293 707
rect 351 620 385 707
rect 243 337 259 371
rect 293 337 309 371
rect 167 259 201 305
rect 167 141 201 157
rect 259 131 293 337
rect 351 259 385 450
rect 443 371 477 707
rect 535 620 569 707
rect 427 337 443 371
rect 477 337 493 371
rect 535 339 569 450
rect 351 141 385 157
rect 443 131 477 337
rect 535 249 569 265
rect 535 91 569 147
rect 75 57 569 91
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 811 63 845
rect 121 811 155 845
rect 213 811 247 845
rect 305 811 339 845
rect 397 811 431 845
rect 489 811 523 845
rect 581 811 615 845
rect 167 305 201 339
rect 535 305 569 339
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 845 644 876
rect 0 811 29 845
rect 63 811 121 845
rect 155 811 213 845
rect 247 811 305 845
rect 339 811 397 845
rect 431 811 489 845
rect 523 811 581 845
rect 615 811 644 845
rect 0 780 644 811
rect 151 339 585 349
rect 151 305 167 339
rect 201 305 535 339
rect 569 305 585 339
rect 151 295 585 305
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel metal1 0 -48 644 48 0 FreeSans 160 0 0 0 VGND
port 6 nsew ground bidirectional
flabel metal1 0 780 644 876 0 FreeSans 160 0 0 0 VPWR
port 9 nsew power bidirectional
flabel nwell 0 359 644 828 0 FreeSans 160 0 0 0 VPB
port 8 nsew power bidirectional
flabel pwell 0 0 644 359 0 FreeSans 160 0 0 0 VNB
port 7 nsew ground bidirectional
flabel locali 443 131 477 707 0 FreeSans 160 0 0 0 S
port 1 nsew signal input
flabel locali 259 131 293 707 0 FreeSans 160 0 0 0 SB
port 2 nsew signal input
flabel locali 351 141 385 707 0 FreeSans 160 0 0 0 Y
port 5 nsew signal output
flabel locali 535 397 569 707 0 FreeSans 160 0 0 0 D0
port 3 nsew signal input
flabel locali 167 397 201 707 0 FreeSans 160 0 0 0 D1
port 4 nsew signal input
<< properties >>
string FIXED_BBOX 0 0 644 828
<< end >>
