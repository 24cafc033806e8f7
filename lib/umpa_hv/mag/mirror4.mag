magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 4940 4620
<< viali >>
rect 3203 3157 3237 3191
rect 3203 3065 3237 3099
rect 443 2697 477 2731
rect 1087 2697 1121 2731
rect 443 2605 477 2639
rect 1087 2237 1121 2271
rect 3203 1961 3237 1995
rect 443 1869 477 1903
rect 3203 1869 3237 1903
rect 443 1777 477 1811
rect 3203 1409 3237 1443
rect 3203 1317 3237 1351
rect 443 1041 477 1075
rect 1087 1041 1121 1075
rect 443 949 477 983
rect 1087 581 1121 615
rect 3203 305 3237 339
rect 443 213 477 247
rect 3203 213 3237 247
rect 443 121 477 155
<< metal1 >>
rect 3337 3304 3471 3312
rect 3337 3250 3345 3304
rect 3463 3250 3471 3304
rect 3337 3242 3471 3250
rect 57 3147 65 3201
rect 119 3191 3255 3201
rect 119 3157 3203 3191
rect 3237 3157 3255 3191
rect 119 3147 3255 3157
rect 57 3109 127 3147
rect 57 3055 65 3109
rect 119 3055 127 3109
rect 3187 3099 3253 3147
rect 3187 3065 3203 3099
rect 3237 3065 3253 3099
rect 3187 3055 3253 3065
rect 0 2871 2795 2925
rect 0 2731 495 2741
rect 0 2697 443 2731
rect 477 2697 495 2731
rect 0 2687 495 2697
rect 1069 2687 1077 2741
rect 1131 2687 1139 2741
rect 427 2639 493 2687
rect 427 2605 443 2639
rect 477 2605 493 2639
rect 427 2595 493 2605
rect 609 2595 3101 2649
rect 3155 2595 3163 2649
rect 609 2319 2917 2373
rect 2971 2319 2979 2373
rect 977 2227 985 2281
rect 1039 2271 1139 2281
rect 1039 2237 1087 2271
rect 1121 2237 1139 2271
rect 1039 2227 1139 2237
rect 0 2043 2795 2097
rect 3187 1995 3253 2005
rect 3187 1961 3203 1995
rect 3237 1961 3253 1995
rect 3187 1913 3253 1961
rect 427 1903 493 1913
rect 427 1869 443 1903
rect 477 1869 493 1903
rect 427 1821 493 1869
rect 3093 1859 3101 1913
rect 3155 1903 3255 1913
rect 3155 1869 3203 1903
rect 3237 1869 3255 1903
rect 3155 1859 3255 1869
rect 3093 1821 3163 1859
rect 0 1811 495 1821
rect 0 1777 443 1811
rect 477 1777 495 1811
rect 0 1767 495 1777
rect 3093 1767 3101 1821
rect 3155 1767 3163 1821
rect 2909 1399 2917 1453
rect 2971 1443 3255 1453
rect 2971 1409 3203 1443
rect 3237 1409 3255 1443
rect 2971 1399 3255 1409
rect 2909 1361 2979 1399
rect 2909 1307 2917 1361
rect 2971 1307 2979 1361
rect 3187 1351 3253 1399
rect 3187 1317 3203 1351
rect 3237 1317 3253 1351
rect 3187 1307 3253 1317
rect 0 1215 2795 1269
rect 427 1075 493 1085
rect 427 1041 443 1075
rect 477 1041 493 1075
rect 427 993 493 1041
rect 1069 1031 1077 1085
rect 1131 1031 1139 1085
rect 0 983 495 993
rect 0 949 443 983
rect 477 949 495 983
rect 0 939 495 949
rect 609 939 3101 993
rect 3155 939 3163 993
rect 57 663 65 717
rect 119 663 2611 717
rect 57 625 127 663
rect 57 571 65 625
rect 119 571 127 625
rect 1069 571 1077 625
rect 1131 571 1139 625
rect 0 387 2795 441
rect 3093 387 3101 441
rect 3155 387 3163 441
rect 3093 349 3163 387
rect 3093 295 3101 349
rect 3155 339 3255 349
rect 3155 305 3203 339
rect 3237 305 3255 339
rect 3155 295 3255 305
rect 427 247 493 257
rect 427 213 443 247
rect 477 213 493 247
rect 427 165 493 213
rect 3187 247 3253 295
rect 3187 213 3203 247
rect 3237 213 3253 247
rect 3187 203 3253 213
rect 0 155 495 165
rect 0 121 443 155
rect 477 121 495 155
rect 0 111 495 121
rect 3337 62 3471 70
rect 3337 8 3345 62
rect 3463 8 3471 62
rect 3337 0 3471 8
<< via1 >>
rect 3345 3250 3463 3304
rect 65 3147 119 3201
rect 65 3055 119 3109
rect 1077 2731 1131 2741
rect 1077 2697 1087 2731
rect 1087 2697 1121 2731
rect 1121 2697 1131 2731
rect 1077 2687 1131 2697
rect 3101 2595 3155 2649
rect 217 2457 335 2511
rect 2917 2319 2971 2373
rect 985 2227 1039 2281
rect 3101 1859 3155 1913
rect 3101 1767 3155 1821
rect 3345 1629 3463 1683
rect 2917 1399 2971 1453
rect 2917 1307 2971 1361
rect 1077 1075 1131 1085
rect 1077 1041 1087 1075
rect 1087 1041 1121 1075
rect 1121 1041 1131 1075
rect 1077 1031 1131 1041
rect 3101 939 3155 993
rect 217 801 335 855
rect 65 663 119 717
rect 65 571 119 625
rect 1077 615 1131 625
rect 1077 581 1087 615
rect 1087 581 1121 615
rect 1121 581 1131 615
rect 1077 571 1131 581
rect 3101 387 3155 441
rect 3101 295 3155 349
rect 3345 8 3463 62
<< metal2 >>
rect 47 3214 137 3312
rect 65 3201 119 3214
rect 65 3109 119 3147
rect 65 3042 119 3055
rect 217 2511 335 3312
rect 3345 3304 3463 3312
rect 1077 2741 1131 2749
rect 1077 2662 1131 2687
rect 1075 2651 1133 2662
rect 1075 2582 1133 2593
rect 3101 2649 3155 2662
rect 217 855 335 2457
rect 983 2375 1041 2386
rect 983 2306 1041 2317
rect 2917 2373 2971 2386
rect 985 2281 1039 2306
rect 985 2219 1039 2227
rect 2917 1453 2971 2319
rect 3101 1913 3155 2595
rect 3101 1821 3155 1859
rect 3101 1754 3155 1767
rect 2917 1361 2971 1399
rect 2917 1294 2971 1307
rect 3345 1683 3463 3250
rect 1077 1085 1131 1093
rect 1077 1006 1131 1031
rect 1075 995 1133 1006
rect 1075 926 1133 937
rect 3101 993 3155 1006
rect 65 717 119 730
rect 65 625 119 663
rect 65 558 119 571
rect 47 0 137 558
rect 217 0 335 801
rect 1075 719 1133 730
rect 1075 650 1133 661
rect 1077 625 1131 650
rect 1077 563 1131 571
rect 3101 441 3155 939
rect 3101 349 3155 387
rect 3101 282 3155 295
rect 3345 62 3463 1629
rect 3345 0 3463 8
<< via2 >>
rect 1075 2593 1133 2651
rect 983 2317 1041 2375
rect 1075 937 1133 995
rect 1075 661 1133 719
<< metal3 >>
rect 0 2651 1138 2656
rect 0 2593 1075 2651
rect 1133 2593 1138 2651
rect 0 2588 1138 2593
rect 0 2375 1138 2380
rect 0 2317 983 2375
rect 1041 2317 1138 2375
rect 0 2312 1138 2317
rect 0 995 1138 1000
rect 0 937 1075 995
rect 1133 937 1138 995
rect 0 932 1138 937
rect 0 719 1138 724
rect 0 661 1075 719
rect 1133 661 1138 719
rect 0 656 1138 661
use umpa_fa_mirror  fa0
timestamp 0
transform 1 0 368 0 1 0
box 0 -48 2944 876
use umpa_fa_mirror  fa1
timestamp 0
transform 1 0 368 0 -1 1656
box 0 -48 2944 876
use umpa_fa_mirror  fa2
timestamp 0
transform 1 0 368 0 1 1656
box 0 -48 2944 876
use umpa_fa_mirror  fa3
timestamp 0
transform 1 0 368 0 -1 3312
box 0 -48 2944 876
use umpa_end  fill_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_1
timestamp 0
transform 1 0 92 0 1 0
box 0 -48 276 876
use umpa_tap  fill_0_36
timestamp 0
transform 1 0 3312 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_39
timestamp 0
transform 1 0 3588 0 1 0
box 0 -48 92 876
use umpa_end  fill_1_0
timestamp 0
transform 1 0 0 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_1
timestamp 0
transform 1 0 92 0 -1 1656
box 0 -48 276 876
use umpa_tap  fill_1_36
timestamp 0
transform 1 0 3312 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_39
timestamp 0
transform 1 0 3588 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_2_0
timestamp 0
transform 1 0 0 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_1
timestamp 0
transform 1 0 92 0 1 1656
box 0 -48 276 876
use umpa_tap  fill_2_36
timestamp 0
transform 1 0 3312 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_39
timestamp 0
transform 1 0 3588 0 1 1656
box 0 -48 92 876
use umpa_end  fill_3_0
timestamp 0
transform 1 0 0 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_1
timestamp 0
transform 1 0 92 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_36
timestamp 0
transform 1 0 3312 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_39
timestamp 0
transform 1 0 3588 0 -1 3312
box 0 -48 92 876
<< labels >>
flabel metal2 3345 1629 3463 1683 0 FreeSans 160 0 0 0 VGND
port 15 nsew ground bidirectional
flabel metal2 217 1629 335 1683 0 FreeSans 160 0 0 0 VPWR
port 16 nsew power bidirectional
flabel metal3 0 656 68 724 0 FreeSans 160 0 0 0 A0
port 1 nsew signal input
flabel metal1 0 387 54 441 0 FreeSans 160 0 0 0 B0
port 2 nsew signal input
flabel metal1 0 111 54 165 0 FreeSans 160 0 0 0 S0
port 3 nsew signal output
flabel metal3 0 932 68 1000 0 FreeSans 160 0 0 0 A1
port 4 nsew signal input
flabel metal1 0 1215 54 1269 0 FreeSans 160 0 0 0 B1
port 5 nsew signal input
flabel metal1 0 939 54 993 0 FreeSans 160 0 0 0 S1
port 6 nsew signal output
flabel metal3 0 2312 68 2380 0 FreeSans 160 0 0 0 A2
port 7 nsew signal input
flabel metal1 0 2043 54 2097 0 FreeSans 160 0 0 0 B2
port 8 nsew signal input
flabel metal1 0 1767 54 1821 0 FreeSans 160 0 0 0 S2
port 9 nsew signal output
flabel metal3 0 2588 68 2656 0 FreeSans 160 0 0 0 A3
port 10 nsew signal input
flabel metal1 0 2871 54 2925 0 FreeSans 160 0 0 0 B3
port 11 nsew signal input
flabel metal1 0 2687 54 2741 0 FreeSans 160 0 0 0 S3
port 12 nsew signal output
flabel metal2 47 0 137 558 0 FreeSans 160 0 0 0 C0
port 13 nsew signal input
flabel metal2 47 3214 137 3312 0 FreeSans 160 0 0 0 C4
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3680 3312
<< end >>
