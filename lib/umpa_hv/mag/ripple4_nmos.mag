magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 9080 4620
<< viali >>
rect 535 3157 569 3191
rect 1823 3157 1857 3191
rect 2375 3157 2409 3191
rect 3111 3157 3145 3191
rect 3479 3157 3513 3191
rect 4675 3157 4709 3191
rect 5595 3157 5629 3191
rect 6239 3157 6273 3191
rect 535 3065 569 3099
rect 2375 3065 2409 3099
rect 2559 3065 2593 3099
rect 2835 3065 2869 3099
rect 3479 3065 3513 3099
rect 4675 3065 4709 3099
rect 6239 3065 6273 3099
rect 1731 2973 1765 3007
rect 2835 2973 2869 3007
rect 3387 2973 3421 3007
rect 4031 2973 4065 3007
rect 4859 2973 4893 3007
rect 5411 2973 5445 3007
rect 5779 2973 5813 3007
rect 6055 2973 6089 3007
rect 6331 2973 6365 3007
rect 627 2881 661 2915
rect 1731 2881 1765 2915
rect 2651 2881 2685 2915
rect 4031 2881 4065 2915
rect 4583 2881 4617 2915
rect 4859 2881 4893 2915
rect 5135 2881 5169 2915
rect 5411 2881 5445 2915
rect 5779 2881 5813 2915
rect 7159 2881 7193 2915
rect 627 2789 661 2823
rect 1455 2789 1489 2823
rect 2651 2789 2685 2823
rect 2927 2789 2961 2823
rect 4583 2789 4617 2823
rect 5135 2789 5169 2823
rect 5503 2789 5537 2823
rect 5963 2789 5997 2823
rect 7159 2789 7193 2823
rect 1547 2697 1581 2731
rect 2927 2697 2961 2731
rect 3203 2697 3237 2731
rect 4491 2697 4525 2731
rect 5043 2697 5077 2731
rect 5227 2697 5261 2731
rect 5503 2697 5537 2731
rect 5687 2697 5721 2731
rect 5963 2697 5997 2731
rect 7251 2697 7285 2731
rect 1547 2605 1581 2639
rect 3203 2605 3237 2639
rect 4491 2605 4525 2639
rect 4767 2605 4801 2639
rect 4951 2605 4985 2639
rect 5227 2605 5261 2639
rect 7251 2605 7285 2639
rect 995 2329 1029 2363
rect 2375 2329 2409 2363
rect 3663 2329 3697 2363
rect 4215 2329 4249 2363
rect 5319 2329 5353 2363
rect 719 2237 753 2271
rect 1271 2237 1305 2271
rect 2375 2237 2409 2271
rect 2743 2237 2777 2271
rect 3479 2237 3513 2271
rect 3663 2237 3697 2271
rect 4307 2237 4341 2271
rect 4583 2237 4617 2271
rect 5319 2237 5353 2271
rect 5503 2237 5537 2271
rect 719 2145 753 2179
rect 2099 2145 2133 2179
rect 2283 2145 2317 2179
rect 4583 2145 4617 2179
rect 5227 2145 5261 2179
rect 6883 2145 6917 2179
rect 7159 2145 7193 2179
rect 443 2053 477 2087
rect 1915 2053 1949 2087
rect 2099 2053 2133 2087
rect 2283 2053 2317 2087
rect 5227 2053 5261 2087
rect 6883 2053 6917 2087
rect 443 1961 477 1995
rect 1363 1961 1397 1995
rect 2467 1961 2501 1995
rect 2835 1961 2869 1995
rect 7251 1961 7285 1995
rect 535 1869 569 1903
rect 811 1869 845 1903
rect 1087 1869 1121 1903
rect 1363 1869 1397 1903
rect 2191 1869 2225 1903
rect 2467 1869 2501 1903
rect 2835 1869 2869 1903
rect 3387 1869 3421 1903
rect 3571 1869 3605 1903
rect 4491 1869 4525 1903
rect 5595 1869 5629 1903
rect 6791 1869 6825 1903
rect 7251 1869 7285 1903
rect 811 1777 845 1811
rect 1087 1777 1121 1811
rect 2191 1777 2225 1811
rect 2559 1777 2593 1811
rect 3387 1777 3421 1811
rect 3571 1777 3605 1811
rect 3755 1777 3789 1811
rect 4491 1777 4525 1811
rect 5595 1777 5629 1811
rect 6147 1777 6181 1811
rect 6791 1777 6825 1811
rect 719 1501 753 1535
rect 2007 1501 2041 1535
rect 3203 1501 3237 1535
rect 3847 1501 3881 1535
rect 4399 1501 4433 1535
rect 4859 1501 4893 1535
rect 6883 1501 6917 1535
rect 719 1409 753 1443
rect 1639 1409 1673 1443
rect 2007 1409 2041 1443
rect 2191 1409 2225 1443
rect 3295 1409 3329 1443
rect 3847 1409 3881 1443
rect 4399 1409 4433 1443
rect 4859 1409 4893 1443
rect 5043 1409 5077 1443
rect 5411 1409 5445 1443
rect 5595 1409 5629 1443
rect 6423 1409 6457 1443
rect 6883 1409 6917 1443
rect 443 1317 477 1351
rect 811 1317 845 1351
rect 1363 1317 1397 1351
rect 1639 1317 1673 1351
rect 2191 1317 2225 1351
rect 3295 1317 3329 1351
rect 5043 1317 5077 1351
rect 5319 1317 5353 1351
rect 5595 1317 5629 1351
rect 5779 1317 5813 1351
rect 5963 1317 5997 1351
rect 6423 1317 6457 1351
rect 1363 1225 1397 1259
rect 1547 1225 1581 1259
rect 2283 1225 2317 1259
rect 2927 1225 2961 1259
rect 4675 1225 4709 1259
rect 4951 1225 4985 1259
rect 5135 1225 5169 1259
rect 5503 1225 5537 1259
rect 5779 1225 5813 1259
rect 6515 1225 6549 1259
rect 535 1133 569 1167
rect 1547 1133 1581 1167
rect 2283 1133 2317 1167
rect 2927 1133 2961 1167
rect 4307 1133 4341 1167
rect 4675 1133 4709 1167
rect 4951 1133 4985 1167
rect 5503 1133 5537 1167
rect 6055 1133 6089 1167
rect 6515 1133 6549 1167
rect 535 1041 569 1075
rect 1915 1041 1949 1075
rect 3019 1041 3053 1075
rect 5227 1041 5261 1075
rect 6147 1041 6181 1075
rect 6791 1041 6825 1075
rect 1915 949 1949 983
rect 3019 949 3053 983
rect 4583 949 4617 983
rect 5227 949 5261 983
rect 5871 949 5905 983
rect 6147 949 6181 983
rect 6791 949 6825 983
rect 443 673 477 707
rect 903 673 937 707
rect 2835 673 2869 707
rect 4491 673 4525 707
rect 443 581 477 615
rect 903 581 937 615
rect 1179 581 1213 615
rect 1639 581 1673 615
rect 2375 581 2409 615
rect 2743 581 2777 615
rect 3295 581 3329 615
rect 4583 581 4617 615
rect 5043 581 5077 615
rect 811 489 845 523
rect 1179 489 1213 523
rect 1455 489 1489 523
rect 1639 489 1673 523
rect 2099 489 2133 523
rect 2375 489 2409 523
rect 2651 489 2685 523
rect 4583 489 4617 523
rect 4767 489 4801 523
rect 1455 397 1489 431
rect 1915 397 1949 431
rect 2467 397 2501 431
rect 2651 397 2685 431
rect 4767 397 4801 431
rect 1547 305 1581 339
rect 1731 305 1765 339
rect 1915 305 1949 339
rect 2283 305 2317 339
rect 2467 305 2501 339
rect 3111 305 3145 339
rect 3387 305 3421 339
rect 3939 305 3973 339
rect 4399 305 4433 339
rect 4675 305 4709 339
rect 4951 305 4985 339
rect 5227 305 5261 339
rect 535 213 569 247
rect 1271 213 1305 247
rect 1547 213 1581 247
rect 1823 213 1857 247
rect 2191 213 2225 247
rect 2559 213 2593 247
rect 3111 213 3145 247
rect 4675 213 4709 247
rect 4951 213 4985 247
rect 5319 213 5353 247
rect 1271 121 1305 155
rect 1823 121 1857 155
rect 2191 121 2225 155
rect 2559 121 2593 155
rect 3019 121 3053 155
rect 5319 121 5353 155
<< metal1 >>
rect 7477 3304 7611 3312
rect 7477 3250 7485 3304
rect 7603 3250 7611 3304
rect 7477 3242 7611 3250
rect 519 3191 585 3201
rect 519 3157 535 3191
rect 569 3157 585 3191
rect 519 3109 585 3157
rect 1805 3191 1905 3201
rect 1805 3157 1823 3191
rect 1857 3157 1905 3191
rect 1805 3147 1905 3157
rect 1959 3147 1967 3201
rect 2359 3191 2425 3201
rect 2359 3157 2375 3191
rect 2409 3157 2425 3191
rect 2359 3109 2425 3157
rect 3093 3147 3101 3201
rect 3155 3147 3163 3201
rect 3463 3191 3529 3201
rect 3463 3157 3479 3191
rect 3513 3157 3529 3191
rect 3463 3109 3529 3157
rect 4659 3191 4725 3201
rect 4659 3157 4675 3191
rect 4709 3157 4725 3191
rect 4659 3109 4725 3157
rect 5485 3147 5493 3201
rect 5547 3191 5647 3201
rect 5547 3157 5595 3191
rect 5629 3157 5647 3191
rect 5547 3147 5647 3157
rect 6223 3191 6289 3201
rect 6223 3157 6239 3191
rect 6273 3157 6289 3191
rect 6223 3109 6289 3157
rect 517 3099 2427 3109
rect 517 3065 535 3099
rect 569 3065 2375 3099
rect 2409 3065 2427 3099
rect 517 3055 2427 3065
rect 2541 3055 2549 3109
rect 2603 3055 2611 3109
rect 2819 3099 2885 3109
rect 2819 3065 2835 3099
rect 2869 3065 2885 3099
rect 2819 3017 2885 3065
rect 3461 3099 6291 3109
rect 3461 3065 3479 3099
rect 3513 3065 4675 3099
rect 4709 3065 6239 3099
rect 6273 3065 6291 3099
rect 3461 3055 6291 3065
rect 0 3007 3439 3017
rect 0 2973 1731 3007
rect 1765 2973 2835 3007
rect 2869 2973 3387 3007
rect 3421 2973 3439 3007
rect 0 2963 3439 2973
rect 4015 3007 4081 3017
rect 4015 2973 4031 3007
rect 4065 2973 4081 3007
rect 611 2915 677 2925
rect 611 2881 627 2915
rect 661 2881 677 2915
rect 611 2833 677 2881
rect 1715 2915 1781 2963
rect 4015 2925 4081 2973
rect 4197 2963 4205 3017
rect 4259 3007 5463 3017
rect 4259 2973 4859 3007
rect 4893 2973 5411 3007
rect 5445 2973 5463 3007
rect 4259 2963 5463 2973
rect 5763 3007 5829 3017
rect 5763 2973 5779 3007
rect 5813 2973 5829 3007
rect 4197 2925 4267 2963
rect 1715 2881 1731 2915
rect 1765 2881 1781 2915
rect 1715 2871 1781 2881
rect 2633 2915 4083 2925
rect 2633 2881 2651 2915
rect 2685 2881 4031 2915
rect 4065 2881 4083 2915
rect 2633 2871 4083 2881
rect 4197 2871 4205 2925
rect 4259 2871 4267 2925
rect 4567 2915 4633 2925
rect 4567 2881 4583 2915
rect 4617 2881 4633 2915
rect 57 2779 65 2833
rect 119 2823 679 2833
rect 119 2789 627 2823
rect 661 2789 679 2823
rect 119 2779 679 2789
rect 1437 2779 1445 2833
rect 1499 2779 1507 2833
rect 2635 2823 2701 2871
rect 4567 2833 4633 2881
rect 4843 2915 4909 2963
rect 4843 2881 4859 2915
rect 4893 2881 4909 2915
rect 4843 2871 4909 2881
rect 5119 2915 5185 2925
rect 5119 2881 5135 2915
rect 5169 2881 5185 2915
rect 5119 2833 5185 2881
rect 5395 2915 5461 2963
rect 5763 2925 5829 2973
rect 6037 2963 6045 3017
rect 6099 2963 6107 3017
rect 6221 2963 6229 3017
rect 6283 3007 6383 3017
rect 6283 2973 6331 3007
rect 6365 2973 6383 3007
rect 6283 2963 6383 2973
rect 5395 2881 5411 2915
rect 5445 2881 5461 2915
rect 5395 2871 5461 2881
rect 5761 2915 7211 2925
rect 5761 2881 5779 2915
rect 5813 2881 7159 2915
rect 7193 2881 7211 2915
rect 5761 2871 7211 2881
rect 2635 2789 2651 2823
rect 2685 2789 2701 2823
rect 2635 2779 2701 2789
rect 2911 2823 2977 2833
rect 2911 2789 2927 2823
rect 2961 2789 2977 2823
rect 57 2741 127 2779
rect 2911 2741 2977 2789
rect 4565 2823 6015 2833
rect 4565 2789 4583 2823
rect 4617 2789 5135 2823
rect 5169 2789 5503 2823
rect 5537 2789 5963 2823
rect 5997 2789 6015 2823
rect 4565 2779 6015 2789
rect 7143 2823 7209 2871
rect 7143 2789 7159 2823
rect 7193 2789 7209 2823
rect 7143 2779 7209 2789
rect 57 2687 65 2741
rect 119 2687 127 2741
rect 1529 2731 3255 2741
rect 1529 2697 1547 2731
rect 1581 2697 2927 2731
rect 2961 2697 3203 2731
rect 3237 2697 3255 2731
rect 1529 2687 3255 2697
rect 3461 2687 3469 2741
rect 3523 2731 4543 2741
rect 3523 2697 4491 2731
rect 4525 2697 4543 2731
rect 3523 2687 4543 2697
rect 5025 2687 5033 2741
rect 5087 2687 5095 2741
rect 5211 2731 5277 2741
rect 5211 2697 5227 2731
rect 5261 2697 5277 2731
rect 1531 2639 1597 2687
rect 1531 2605 1547 2639
rect 1581 2605 1597 2639
rect 1531 2595 1597 2605
rect 3187 2639 3253 2687
rect 3187 2605 3203 2639
rect 3237 2605 3253 2639
rect 3187 2595 3253 2605
rect 4475 2639 4541 2687
rect 5211 2649 5277 2697
rect 5487 2731 5553 2779
rect 5487 2697 5503 2731
rect 5537 2697 5553 2731
rect 5487 2687 5553 2697
rect 5669 2687 5677 2741
rect 5731 2687 5739 2741
rect 5947 2731 6013 2779
rect 5947 2697 5963 2731
rect 5997 2697 6013 2731
rect 5947 2687 6013 2697
rect 7235 2731 7301 2741
rect 7235 2697 7251 2731
rect 7285 2697 7301 2731
rect 7235 2649 7301 2697
rect 4475 2605 4491 2639
rect 4525 2605 4541 2639
rect 4475 2595 4541 2605
rect 4657 2595 4665 2649
rect 4719 2639 4819 2649
rect 4719 2605 4767 2639
rect 4801 2605 4819 2639
rect 4719 2595 4819 2605
rect 4933 2595 4941 2649
rect 4995 2595 5003 2649
rect 5209 2639 7303 2649
rect 5209 2605 5227 2639
rect 5261 2605 7251 2639
rect 7285 2605 7303 2639
rect 5209 2595 7303 2605
rect 977 2363 1077 2373
rect 977 2329 995 2363
rect 1029 2329 1077 2363
rect 977 2319 1077 2329
rect 1131 2319 1139 2373
rect 2359 2363 2425 2373
rect 2359 2329 2375 2363
rect 2409 2329 2425 2363
rect 2359 2281 2425 2329
rect 3645 2363 5371 2373
rect 3645 2329 3663 2363
rect 3697 2329 4215 2363
rect 4249 2329 5319 2363
rect 5353 2329 5371 2363
rect 3645 2319 5371 2329
rect 0 2271 2795 2281
rect 0 2237 719 2271
rect 753 2237 1271 2271
rect 1305 2237 2375 2271
rect 2409 2237 2743 2271
rect 2777 2237 2795 2271
rect 0 2227 2795 2237
rect 3369 2227 3377 2281
rect 3431 2271 3531 2281
rect 3431 2237 3479 2271
rect 3513 2237 3531 2271
rect 3431 2227 3531 2237
rect 3647 2271 3713 2319
rect 3647 2237 3663 2271
rect 3697 2237 3713 2271
rect 3647 2227 3713 2237
rect 4289 2271 4389 2281
rect 4289 2237 4307 2271
rect 4341 2237 4389 2271
rect 4289 2227 4389 2237
rect 4443 2227 4451 2281
rect 4567 2271 4633 2281
rect 4567 2237 4583 2271
rect 4617 2237 4633 2271
rect 703 2179 769 2227
rect 4567 2189 4633 2237
rect 5303 2271 5369 2319
rect 5303 2237 5319 2271
rect 5353 2237 5369 2271
rect 5303 2227 5369 2237
rect 5485 2227 5493 2281
rect 5547 2227 5555 2281
rect 703 2145 719 2179
rect 753 2145 769 2179
rect 703 2135 769 2145
rect 1989 2135 1997 2189
rect 2051 2179 2151 2189
rect 2051 2145 2099 2179
rect 2133 2145 2151 2179
rect 2051 2135 2151 2145
rect 2267 2179 2333 2189
rect 2267 2145 2283 2179
rect 2317 2145 2333 2179
rect 427 2087 493 2097
rect 427 2053 443 2087
rect 477 2053 493 2087
rect 427 2005 493 2053
rect 1437 2043 1445 2097
rect 1499 2043 1507 2097
rect 1897 2043 1905 2097
rect 1959 2043 1967 2097
rect 2083 2087 2149 2135
rect 2267 2097 2333 2145
rect 3461 2135 3469 2189
rect 3523 2179 4635 2189
rect 3523 2145 4583 2179
rect 4617 2145 4635 2179
rect 3523 2135 4635 2145
rect 5211 2179 5277 2189
rect 5211 2145 5227 2179
rect 5261 2145 5277 2179
rect 5211 2097 5277 2145
rect 6867 2179 6933 2189
rect 6867 2145 6883 2179
rect 6917 2145 6933 2179
rect 6867 2097 6933 2145
rect 7049 2135 7057 2189
rect 7111 2179 7211 2189
rect 7111 2145 7159 2179
rect 7193 2145 7211 2179
rect 7111 2135 7211 2145
rect 2083 2053 2099 2087
rect 2133 2053 2149 2087
rect 2083 2043 2149 2053
rect 2265 2087 6935 2097
rect 2265 2053 2283 2087
rect 2317 2053 5227 2087
rect 5261 2053 6883 2087
rect 6917 2053 6935 2087
rect 2265 2043 6935 2053
rect 1437 2005 1507 2043
rect 0 1995 495 2005
rect 0 1961 443 1995
rect 477 1961 495 1995
rect 0 1951 495 1961
rect 1345 1995 1445 2005
rect 1345 1961 1363 1995
rect 1397 1961 1445 1995
rect 1345 1951 1445 1961
rect 1499 1995 2519 2005
rect 1499 1961 2467 1995
rect 2501 1961 2519 1995
rect 1499 1951 2519 1961
rect 2817 1995 7303 2005
rect 2817 1961 2835 1995
rect 2869 1961 7251 1995
rect 7285 1961 7303 1995
rect 2817 1951 7303 1961
rect 517 1903 617 1913
rect 517 1869 535 1903
rect 569 1869 617 1903
rect 517 1859 617 1869
rect 671 1859 679 1913
rect 795 1903 861 1913
rect 795 1869 811 1903
rect 845 1869 861 1903
rect 795 1821 861 1869
rect 1071 1903 1137 1913
rect 1071 1869 1087 1903
rect 1121 1869 1137 1903
rect 1071 1821 1137 1869
rect 1347 1903 1413 1951
rect 1347 1869 1363 1903
rect 1397 1869 1413 1903
rect 1347 1859 1413 1869
rect 2175 1903 2241 1913
rect 2175 1869 2191 1903
rect 2225 1869 2241 1903
rect 2175 1821 2241 1869
rect 2451 1903 2517 1951
rect 2451 1869 2467 1903
rect 2501 1869 2517 1903
rect 2451 1859 2517 1869
rect 2819 1903 2885 1951
rect 2819 1869 2835 1903
rect 2869 1869 2885 1903
rect 2819 1859 2885 1869
rect 3369 1903 3439 1913
rect 3369 1869 3387 1903
rect 3421 1869 3439 1903
rect 3369 1859 3439 1869
rect 3553 1903 4205 1913
rect 3553 1869 3571 1903
rect 3605 1869 4205 1903
rect 3553 1859 4205 1869
rect 4259 1903 4543 1913
rect 4259 1869 4491 1903
rect 4525 1869 4543 1903
rect 4259 1859 4543 1869
rect 5577 1903 6843 1913
rect 5577 1869 5595 1903
rect 5629 1869 6791 1903
rect 6825 1869 6843 1903
rect 5577 1859 6843 1869
rect 7235 1903 7301 1951
rect 7235 1869 7251 1903
rect 7285 1869 7301 1903
rect 7235 1859 7301 1869
rect 793 1811 2611 1821
rect 793 1777 811 1811
rect 845 1777 1087 1811
rect 1121 1777 2191 1811
rect 2225 1777 2559 1811
rect 2593 1777 2611 1811
rect 793 1767 2611 1777
rect 3371 1811 3437 1859
rect 3371 1777 3387 1811
rect 3421 1777 3437 1811
rect 3371 1767 3437 1777
rect 3555 1811 3621 1859
rect 4197 1821 4267 1859
rect 3555 1777 3571 1811
rect 3605 1777 3621 1811
rect 3555 1767 3621 1777
rect 3737 1767 3745 1821
rect 3799 1767 3807 1821
rect 4197 1767 4205 1821
rect 4259 1767 4267 1821
rect 4475 1811 4541 1859
rect 4475 1777 4491 1811
rect 4525 1777 4541 1811
rect 4475 1767 4541 1777
rect 5579 1811 5645 1859
rect 5579 1777 5595 1811
rect 5629 1777 5645 1811
rect 5579 1767 5645 1777
rect 6129 1767 6137 1821
rect 6191 1767 6199 1821
rect 6775 1811 6841 1859
rect 6775 1777 6791 1811
rect 6825 1777 6841 1811
rect 6775 1767 6841 1777
rect 0 1535 3255 1545
rect 0 1501 719 1535
rect 753 1501 2007 1535
rect 2041 1501 3203 1535
rect 3237 1501 3255 1535
rect 0 1491 3255 1501
rect 3831 1535 3897 1545
rect 3831 1501 3847 1535
rect 3881 1501 3897 1535
rect 703 1443 769 1491
rect 703 1409 719 1443
rect 753 1409 769 1443
rect 703 1399 769 1409
rect 1437 1399 1445 1453
rect 1499 1399 1507 1453
rect 1437 1361 1507 1399
rect 1623 1443 1689 1453
rect 1623 1409 1639 1443
rect 1673 1409 1689 1443
rect 1623 1361 1689 1409
rect 1991 1443 2057 1491
rect 3831 1453 3897 1501
rect 4383 1535 4449 1545
rect 4383 1501 4399 1535
rect 4433 1501 4449 1535
rect 4383 1453 4449 1501
rect 4841 1535 6935 1545
rect 4841 1501 4859 1535
rect 4893 1501 6883 1535
rect 6917 1501 6935 1535
rect 4841 1491 6935 1501
rect 1991 1409 2007 1443
rect 2041 1409 2057 1443
rect 1991 1399 2057 1409
rect 2175 1443 2241 1453
rect 2175 1409 2191 1443
rect 2225 1409 2241 1443
rect 2175 1361 2241 1409
rect 3279 1443 3345 1453
rect 3279 1409 3295 1443
rect 3329 1409 3345 1443
rect 3279 1361 3345 1409
rect 3829 1443 4451 1453
rect 3829 1409 3847 1443
rect 3881 1409 4399 1443
rect 4433 1409 4451 1443
rect 3829 1399 4451 1409
rect 4843 1443 4909 1491
rect 4843 1409 4859 1443
rect 4893 1409 4909 1443
rect 4843 1399 4909 1409
rect 5027 1443 5093 1453
rect 5027 1409 5043 1443
rect 5077 1409 5093 1443
rect 5027 1361 5093 1409
rect 5301 1399 5309 1453
rect 5363 1443 5463 1453
rect 5363 1409 5411 1443
rect 5445 1409 5463 1443
rect 5363 1399 5463 1409
rect 5577 1443 6475 1453
rect 5577 1409 5595 1443
rect 5629 1409 6423 1443
rect 6457 1409 6475 1443
rect 5577 1399 6475 1409
rect 6867 1443 6933 1491
rect 6867 1409 6883 1443
rect 6917 1409 6933 1443
rect 6867 1399 6933 1409
rect 425 1351 525 1361
rect 425 1317 443 1351
rect 477 1317 525 1351
rect 425 1307 525 1317
rect 579 1307 587 1361
rect 793 1307 801 1361
rect 855 1307 863 1361
rect 1345 1351 1445 1361
rect 1345 1317 1363 1351
rect 1397 1317 1445 1351
rect 1345 1307 1445 1317
rect 1499 1351 1691 1361
rect 1499 1317 1639 1351
rect 1673 1317 1691 1351
rect 1499 1307 1691 1317
rect 1989 1307 1997 1361
rect 2051 1307 2059 1361
rect 2173 1351 5095 1361
rect 2173 1317 2191 1351
rect 2225 1317 3295 1351
rect 3329 1317 5043 1351
rect 5077 1317 5095 1351
rect 2173 1307 5095 1317
rect 5301 1351 5401 1361
rect 5301 1317 5319 1351
rect 5353 1317 5401 1351
rect 5301 1307 5401 1317
rect 5455 1307 5463 1361
rect 5579 1351 5645 1399
rect 5579 1317 5595 1351
rect 5629 1317 5645 1351
rect 5579 1307 5645 1317
rect 5763 1351 5829 1361
rect 5763 1317 5779 1351
rect 5813 1317 5829 1351
rect 1347 1259 1413 1307
rect 1989 1269 2059 1307
rect 5763 1269 5829 1317
rect 5945 1307 5953 1361
rect 6007 1307 6015 1361
rect 6407 1351 6473 1399
rect 6407 1317 6423 1351
rect 6457 1317 6473 1351
rect 6407 1307 6473 1317
rect 1347 1225 1363 1259
rect 1397 1225 1413 1259
rect 1347 1215 1413 1225
rect 1529 1259 1997 1269
rect 1529 1225 1547 1259
rect 1581 1225 1997 1259
rect 1529 1215 1997 1225
rect 2051 1215 2059 1269
rect 2267 1259 2333 1269
rect 2267 1225 2283 1259
rect 2317 1225 2333 1259
rect 519 1167 585 1177
rect 519 1133 535 1167
rect 569 1133 585 1167
rect 519 1085 585 1133
rect 1531 1167 1597 1215
rect 2267 1177 2333 1225
rect 2911 1259 2977 1269
rect 2911 1225 2927 1259
rect 2961 1225 2977 1259
rect 2911 1177 2977 1225
rect 4659 1259 4725 1269
rect 4659 1225 4675 1259
rect 4709 1225 4725 1259
rect 4659 1177 4725 1225
rect 4935 1259 5001 1269
rect 4935 1225 4951 1259
rect 4985 1225 5001 1259
rect 4935 1177 5001 1225
rect 5117 1215 5125 1269
rect 5179 1215 5187 1269
rect 5487 1259 5553 1269
rect 5487 1225 5503 1259
rect 5537 1225 5553 1259
rect 5487 1177 5553 1225
rect 5761 1259 6567 1269
rect 5761 1225 5779 1259
rect 5813 1225 6515 1259
rect 6549 1225 6567 1259
rect 5761 1215 6567 1225
rect 1531 1133 1547 1167
rect 1581 1133 1597 1167
rect 1531 1123 1597 1133
rect 2265 1167 2979 1177
rect 2265 1133 2283 1167
rect 2317 1133 2927 1167
rect 2961 1133 2979 1167
rect 2265 1123 2979 1133
rect 4013 1123 4021 1177
rect 4075 1123 4083 1177
rect 4289 1123 4297 1177
rect 4351 1123 4359 1177
rect 4657 1167 6107 1177
rect 4657 1133 4675 1167
rect 4709 1133 4951 1167
rect 4985 1133 5503 1167
rect 5537 1133 6055 1167
rect 6089 1133 6107 1167
rect 4657 1123 6107 1133
rect 6499 1167 6565 1215
rect 6499 1133 6515 1167
rect 6549 1133 6565 1167
rect 6499 1123 6565 1133
rect 4013 1085 4083 1123
rect 517 1075 3071 1085
rect 517 1041 535 1075
rect 569 1041 1915 1075
rect 1949 1041 3019 1075
rect 3053 1041 3071 1075
rect 517 1031 3071 1041
rect 4013 1031 4021 1085
rect 4075 1075 6843 1085
rect 4075 1041 5227 1075
rect 5261 1041 6147 1075
rect 6181 1041 6791 1075
rect 6825 1041 6843 1075
rect 4075 1031 6843 1041
rect 1899 983 1965 1031
rect 1899 949 1915 983
rect 1949 949 1965 983
rect 1899 939 1965 949
rect 3003 983 3069 1031
rect 3003 949 3019 983
rect 3053 949 3069 983
rect 3003 939 3069 949
rect 4565 939 4573 993
rect 4627 939 4635 993
rect 5211 983 5277 1031
rect 5211 949 5227 983
rect 5261 949 5277 983
rect 5211 939 5277 949
rect 5853 939 5861 993
rect 5915 939 5923 993
rect 6131 983 6197 1031
rect 6131 949 6147 983
rect 6181 949 6197 983
rect 6131 939 6197 949
rect 6775 983 6841 1031
rect 6775 949 6791 983
rect 6825 949 6841 983
rect 6775 939 6841 949
rect 427 707 493 717
rect 427 673 443 707
rect 477 673 493 707
rect 427 625 493 673
rect 885 707 2887 717
rect 885 673 903 707
rect 937 673 2835 707
rect 2869 673 2887 707
rect 885 663 2887 673
rect 4473 707 4573 717
rect 4473 673 4491 707
rect 4525 673 4573 707
rect 4473 663 4573 673
rect 4627 663 4635 717
rect 0 615 495 625
rect 0 581 443 615
rect 477 581 495 615
rect 0 571 495 581
rect 887 615 953 663
rect 887 581 903 615
rect 937 581 953 615
rect 887 571 953 581
rect 1161 615 2795 625
rect 1161 581 1179 615
rect 1213 581 1639 615
rect 1673 581 2375 615
rect 2409 581 2743 615
rect 2777 581 2795 615
rect 1161 571 2795 581
rect 3185 571 3193 625
rect 3247 615 3347 625
rect 3247 581 3295 615
rect 3329 581 3347 615
rect 3247 571 3347 581
rect 4013 571 4021 625
rect 4075 571 4083 625
rect 793 523 893 533
rect 793 489 811 523
rect 845 489 893 523
rect 793 479 893 489
rect 947 479 955 533
rect 1163 523 1229 571
rect 1163 489 1179 523
rect 1213 489 1229 523
rect 1163 479 1229 489
rect 1439 523 1505 533
rect 1439 489 1455 523
rect 1489 489 1505 523
rect 1439 441 1505 489
rect 1623 523 1689 571
rect 1623 489 1639 523
rect 1673 489 1689 523
rect 1623 479 1689 489
rect 1989 479 1997 533
rect 2051 523 2151 533
rect 2051 489 2099 523
rect 2133 489 2151 523
rect 2051 479 2151 489
rect 2359 523 2425 571
rect 4013 533 4083 571
rect 4567 615 4633 625
rect 4567 581 4583 615
rect 4617 581 4633 615
rect 4567 533 4633 581
rect 4933 571 4941 625
rect 4995 615 5095 625
rect 4995 581 5043 615
rect 5077 581 5095 615
rect 4995 571 5095 581
rect 2359 489 2375 523
rect 2409 489 2425 523
rect 2359 479 2425 489
rect 2635 523 2701 533
rect 2635 489 2651 523
rect 2685 489 2701 523
rect 2635 441 2701 489
rect 4013 479 4021 533
rect 4075 523 4635 533
rect 4075 489 4583 523
rect 4617 489 4635 523
rect 4075 479 4635 489
rect 4751 523 4817 533
rect 4751 489 4767 523
rect 4801 489 4817 523
rect 4751 441 4817 489
rect 57 387 65 441
rect 119 431 2519 441
rect 119 397 1455 431
rect 1489 397 1915 431
rect 1949 397 2467 431
rect 2501 397 2519 431
rect 119 387 2519 397
rect 2633 431 4819 441
rect 2633 397 2651 431
rect 2685 397 4767 431
rect 4801 397 4819 431
rect 2633 387 4819 397
rect 57 349 127 387
rect 57 295 65 349
rect 119 295 127 349
rect 1531 339 1597 349
rect 1531 305 1547 339
rect 1581 305 1597 339
rect 1531 257 1597 305
rect 1713 295 1721 349
rect 1775 295 1783 349
rect 1899 339 1965 387
rect 1899 305 1915 339
rect 1949 305 1965 339
rect 1899 295 1965 305
rect 2265 295 2273 349
rect 2327 295 2335 349
rect 2451 339 2517 387
rect 2451 305 2467 339
rect 2501 305 2517 339
rect 2451 295 2517 305
rect 3095 339 3161 349
rect 3095 305 3111 339
rect 3145 305 3161 339
rect 3095 257 3161 305
rect 3369 339 3469 349
rect 3369 305 3387 339
rect 3421 305 3469 339
rect 3369 295 3469 305
rect 3523 295 3531 349
rect 3829 295 3837 349
rect 3891 339 3991 349
rect 3891 305 3939 339
rect 3973 305 3991 339
rect 3891 295 3991 305
rect 4381 295 4389 349
rect 4443 295 4451 349
rect 4659 339 4725 349
rect 4659 305 4675 339
rect 4709 305 4725 339
rect 4659 257 4725 305
rect 4935 339 5001 349
rect 4935 305 4951 339
rect 4985 305 5001 339
rect 4935 257 5001 305
rect 5209 295 5217 349
rect 5271 295 5279 349
rect 517 203 525 257
rect 579 203 587 257
rect 1255 247 1321 257
rect 1255 213 1271 247
rect 1305 213 1321 247
rect 1255 165 1321 213
rect 1529 247 1599 257
rect 1529 213 1547 247
rect 1581 213 1599 247
rect 1529 203 1599 213
rect 1807 247 1873 257
rect 1807 213 1823 247
rect 1857 213 1873 247
rect 1807 165 1873 213
rect 2175 247 2241 257
rect 2175 213 2191 247
rect 2225 213 2241 247
rect 2175 165 2241 213
rect 2543 247 2609 257
rect 2543 213 2559 247
rect 2593 213 2609 247
rect 2543 165 2609 213
rect 3093 247 5003 257
rect 3093 213 3111 247
rect 3145 213 4675 247
rect 4709 213 4951 247
rect 4985 213 5003 247
rect 3093 203 5003 213
rect 5303 247 5369 257
rect 5303 213 5319 247
rect 5353 213 5369 247
rect 5303 165 5369 213
rect 0 155 2611 165
rect 0 121 1271 155
rect 1305 121 1823 155
rect 1857 121 2191 155
rect 2225 121 2559 155
rect 2593 121 2611 155
rect 0 111 2611 121
rect 3001 155 5371 165
rect 3001 121 3019 155
rect 3053 121 5319 155
rect 5353 121 5371 155
rect 3001 111 5371 121
rect 7477 62 7611 70
rect 7477 8 7485 62
rect 7603 8 7611 62
rect 7477 0 7611 8
<< via1 >>
rect 7485 3250 7603 3304
rect 1905 3147 1959 3201
rect 3101 3191 3155 3201
rect 3101 3157 3111 3191
rect 3111 3157 3145 3191
rect 3145 3157 3155 3191
rect 3101 3147 3155 3157
rect 5493 3147 5547 3201
rect 2549 3099 2603 3109
rect 2549 3065 2559 3099
rect 2559 3065 2593 3099
rect 2593 3065 2603 3099
rect 2549 3055 2603 3065
rect 4205 2963 4259 3017
rect 4205 2871 4259 2925
rect 65 2779 119 2833
rect 1445 2823 1499 2833
rect 1445 2789 1455 2823
rect 1455 2789 1489 2823
rect 1489 2789 1499 2823
rect 1445 2779 1499 2789
rect 6045 3007 6099 3017
rect 6045 2973 6055 3007
rect 6055 2973 6089 3007
rect 6089 2973 6099 3007
rect 6045 2963 6099 2973
rect 6229 2963 6283 3017
rect 65 2687 119 2741
rect 3469 2687 3523 2741
rect 5033 2731 5087 2741
rect 5033 2697 5043 2731
rect 5043 2697 5077 2731
rect 5077 2697 5087 2731
rect 5033 2687 5087 2697
rect 5677 2731 5731 2741
rect 5677 2697 5687 2731
rect 5687 2697 5721 2731
rect 5721 2697 5731 2731
rect 5677 2687 5731 2697
rect 4665 2595 4719 2649
rect 4941 2639 4995 2649
rect 4941 2605 4951 2639
rect 4951 2605 4985 2639
rect 4985 2605 4995 2639
rect 4941 2595 4995 2605
rect 217 2457 335 2511
rect 1077 2319 1131 2373
rect 3377 2227 3431 2281
rect 4389 2227 4443 2281
rect 5493 2271 5547 2281
rect 5493 2237 5503 2271
rect 5503 2237 5537 2271
rect 5537 2237 5547 2271
rect 5493 2227 5547 2237
rect 1997 2135 2051 2189
rect 1445 2043 1499 2097
rect 1905 2087 1959 2097
rect 1905 2053 1915 2087
rect 1915 2053 1949 2087
rect 1949 2053 1959 2087
rect 1905 2043 1959 2053
rect 3469 2135 3523 2189
rect 7057 2135 7111 2189
rect 1445 1951 1499 2005
rect 617 1859 671 1913
rect 4205 1859 4259 1913
rect 3745 1811 3799 1821
rect 3745 1777 3755 1811
rect 3755 1777 3789 1811
rect 3789 1777 3799 1811
rect 3745 1767 3799 1777
rect 4205 1767 4259 1821
rect 6137 1811 6191 1821
rect 6137 1777 6147 1811
rect 6147 1777 6181 1811
rect 6181 1777 6191 1811
rect 6137 1767 6191 1777
rect 7485 1629 7603 1683
rect 1445 1399 1499 1453
rect 5309 1399 5363 1453
rect 525 1307 579 1361
rect 801 1351 855 1361
rect 801 1317 811 1351
rect 811 1317 845 1351
rect 845 1317 855 1351
rect 801 1307 855 1317
rect 1445 1307 1499 1361
rect 1997 1307 2051 1361
rect 5401 1307 5455 1361
rect 5953 1351 6007 1361
rect 5953 1317 5963 1351
rect 5963 1317 5997 1351
rect 5997 1317 6007 1351
rect 5953 1307 6007 1317
rect 1997 1215 2051 1269
rect 5125 1259 5179 1269
rect 5125 1225 5135 1259
rect 5135 1225 5169 1259
rect 5169 1225 5179 1259
rect 5125 1215 5179 1225
rect 4021 1123 4075 1177
rect 4297 1167 4351 1177
rect 4297 1133 4307 1167
rect 4307 1133 4341 1167
rect 4341 1133 4351 1167
rect 4297 1123 4351 1133
rect 4021 1031 4075 1085
rect 4573 983 4627 993
rect 4573 949 4583 983
rect 4583 949 4617 983
rect 4617 949 4627 983
rect 4573 939 4627 949
rect 5861 983 5915 993
rect 5861 949 5871 983
rect 5871 949 5905 983
rect 5905 949 5915 983
rect 5861 939 5915 949
rect 217 801 335 855
rect 4573 663 4627 717
rect 3193 571 3247 625
rect 4021 571 4075 625
rect 893 479 947 533
rect 1997 479 2051 533
rect 4941 571 4995 625
rect 4021 479 4075 533
rect 65 387 119 441
rect 65 295 119 349
rect 1721 339 1775 349
rect 1721 305 1731 339
rect 1731 305 1765 339
rect 1765 305 1775 339
rect 1721 295 1775 305
rect 2273 339 2327 349
rect 2273 305 2283 339
rect 2283 305 2317 339
rect 2317 305 2327 339
rect 2273 295 2327 305
rect 3469 295 3523 349
rect 3837 295 3891 349
rect 4389 339 4443 349
rect 4389 305 4399 339
rect 4399 305 4433 339
rect 4433 305 4443 339
rect 4389 295 4443 305
rect 5217 339 5271 349
rect 5217 305 5227 339
rect 5227 305 5261 339
rect 5261 305 5271 339
rect 5217 295 5271 305
rect 525 247 579 257
rect 525 213 535 247
rect 535 213 569 247
rect 569 213 579 247
rect 525 203 579 213
rect 7485 8 7603 62
<< metal2 >>
rect 47 2846 137 3312
rect 65 2833 119 2846
rect 65 2741 119 2779
rect 65 2674 119 2687
rect 217 2511 335 3312
rect 7485 3304 7603 3312
rect 1905 3201 1959 3209
rect 1905 3030 1959 3147
rect 2547 3203 2605 3214
rect 2547 3134 2605 3145
rect 3099 3203 3157 3214
rect 3099 3134 3157 3145
rect 5493 3201 5547 3209
rect 2549 3109 2603 3134
rect 2549 3047 2603 3055
rect 5493 3030 5547 3147
rect 6227 3203 6285 3214
rect 6227 3134 6285 3145
rect 1903 3019 1961 3030
rect 1903 2950 1961 2961
rect 4205 3017 4259 3030
rect 4205 2925 4259 2963
rect 5491 3019 5549 3030
rect 5491 2950 5549 2961
rect 6045 3017 6099 3025
rect 1445 2833 1499 2841
rect 1445 2662 1499 2779
rect 3469 2741 3523 2754
rect 1443 2651 1501 2662
rect 1443 2582 1501 2593
rect 217 855 335 2457
rect 1075 2375 1133 2386
rect 1075 2306 1133 2317
rect 3377 2281 3431 2289
rect 3377 2202 3431 2227
rect 1997 2189 2051 2202
rect 1445 2097 1499 2110
rect 1445 2005 1499 2043
rect 1905 2097 1959 2105
rect 1905 2018 1959 2043
rect 617 1913 671 1921
rect 617 1834 671 1859
rect 615 1823 673 1834
rect 615 1754 673 1765
rect 523 1547 581 1558
rect 523 1478 581 1489
rect 525 1361 579 1478
rect 1445 1453 1499 1951
rect 1903 2007 1961 2018
rect 1903 1938 1961 1949
rect 525 1299 579 1307
rect 799 1363 857 1374
rect 799 1294 857 1305
rect 1445 1361 1499 1399
rect 1445 1294 1499 1307
rect 1997 1361 2051 2135
rect 3375 2191 3433 2202
rect 3375 2122 3433 2133
rect 3469 2189 3523 2687
rect 3469 2122 3523 2135
rect 3743 2007 3801 2018
rect 3743 1938 3801 1949
rect 3745 1821 3799 1938
rect 3745 1759 3799 1767
rect 4205 1913 4259 2871
rect 6045 2846 6099 2963
rect 6229 3017 6283 3134
rect 6229 2955 6283 2963
rect 4663 2835 4721 2846
rect 4663 2766 4721 2777
rect 4939 2835 4997 2846
rect 4939 2766 4997 2777
rect 5675 2835 5733 2846
rect 5675 2766 5733 2777
rect 6043 2835 6101 2846
rect 6043 2766 6101 2777
rect 4665 2649 4719 2766
rect 4665 2587 4719 2595
rect 4941 2649 4995 2766
rect 5033 2741 5087 2749
rect 5033 2662 5087 2687
rect 5677 2741 5731 2766
rect 5677 2679 5731 2687
rect 4941 2587 4995 2595
rect 5031 2651 5089 2662
rect 5031 2582 5089 2593
rect 7055 2375 7113 2386
rect 7055 2306 7113 2317
rect 4389 2281 4443 2289
rect 4389 2202 4443 2227
rect 5493 2281 5547 2289
rect 5493 2202 5547 2227
rect 4387 2191 4445 2202
rect 4387 2122 4445 2133
rect 5491 2191 5549 2202
rect 5491 2122 5549 2133
rect 7057 2189 7111 2306
rect 7057 2127 7111 2135
rect 4205 1821 4259 1859
rect 4205 1754 4259 1767
rect 6135 1823 6193 1834
rect 6135 1754 6193 1765
rect 7485 1683 7603 3250
rect 5307 1547 5365 1558
rect 5307 1478 5365 1489
rect 5309 1453 5363 1478
rect 5309 1391 5363 1399
rect 1997 1269 2051 1307
rect 5401 1361 5455 1369
rect 1997 1202 2051 1215
rect 5125 1269 5179 1277
rect 5125 1190 5179 1215
rect 5401 1190 5455 1307
rect 5951 1363 6009 1374
rect 5951 1294 6009 1305
rect 65 441 119 454
rect 65 349 119 387
rect 65 282 119 295
rect 47 0 137 282
rect 217 0 335 801
rect 4021 1177 4075 1190
rect 4021 1085 4075 1123
rect 3191 719 3249 730
rect 3191 650 3249 661
rect 3193 625 3247 650
rect 3193 563 3247 571
rect 4021 625 4075 1031
rect 4297 1177 4351 1185
rect 4297 1006 4351 1123
rect 4571 1179 4629 1190
rect 4571 1110 4629 1121
rect 5123 1179 5181 1190
rect 5123 1110 5181 1121
rect 5399 1179 5457 1190
rect 5399 1110 5457 1121
rect 5859 1179 5917 1190
rect 5859 1110 5917 1121
rect 4295 995 4353 1006
rect 4295 926 4353 937
rect 4573 993 4627 1110
rect 4573 931 4627 939
rect 5861 993 5915 1110
rect 5861 931 5915 939
rect 4571 719 4629 730
rect 4571 650 4629 661
rect 4939 719 4997 730
rect 4939 650 4997 661
rect 891 535 949 546
rect 891 466 949 477
rect 1995 535 2053 546
rect 1995 466 2053 477
rect 2271 535 2329 546
rect 2271 466 2329 477
rect 4021 533 4075 571
rect 4941 625 4995 650
rect 4941 563 4995 571
rect 4021 466 4075 479
rect 4387 535 4445 546
rect 4387 466 4445 477
rect 523 351 581 362
rect 523 282 581 293
rect 1721 349 1775 357
rect 525 257 579 282
rect 525 195 579 203
rect 1721 178 1775 295
rect 2273 349 2327 466
rect 2273 287 2327 295
rect 3469 349 3523 357
rect 3469 178 3523 295
rect 3835 351 3893 362
rect 3835 282 3893 293
rect 4389 349 4443 466
rect 4389 287 4443 295
rect 5217 349 5271 357
rect 5217 178 5271 295
rect 1719 167 1777 178
rect 1719 98 1777 109
rect 3467 167 3525 178
rect 3467 98 3525 109
rect 5215 167 5273 178
rect 5215 98 5273 109
rect 7485 62 7603 1629
rect 7485 0 7603 8
<< via2 >>
rect 2547 3145 2605 3203
rect 3099 3201 3157 3203
rect 3099 3147 3101 3201
rect 3101 3147 3155 3201
rect 3155 3147 3157 3201
rect 3099 3145 3157 3147
rect 6227 3145 6285 3203
rect 1903 2961 1961 3019
rect 5491 2961 5549 3019
rect 1443 2593 1501 2651
rect 1075 2373 1133 2375
rect 1075 2319 1077 2373
rect 1077 2319 1131 2373
rect 1131 2319 1133 2373
rect 1075 2317 1133 2319
rect 615 1765 673 1823
rect 523 1489 581 1547
rect 1903 1949 1961 2007
rect 799 1361 857 1363
rect 799 1307 801 1361
rect 801 1307 855 1361
rect 855 1307 857 1361
rect 799 1305 857 1307
rect 3375 2133 3433 2191
rect 3743 1949 3801 2007
rect 4663 2777 4721 2835
rect 4939 2777 4997 2835
rect 5675 2777 5733 2835
rect 6043 2777 6101 2835
rect 5031 2593 5089 2651
rect 7055 2317 7113 2375
rect 4387 2133 4445 2191
rect 5491 2133 5549 2191
rect 6135 1821 6193 1823
rect 6135 1767 6137 1821
rect 6137 1767 6191 1821
rect 6191 1767 6193 1821
rect 6135 1765 6193 1767
rect 5307 1489 5365 1547
rect 5951 1361 6009 1363
rect 5951 1307 5953 1361
rect 5953 1307 6007 1361
rect 6007 1307 6009 1361
rect 5951 1305 6009 1307
rect 3191 661 3249 719
rect 4571 1121 4629 1179
rect 5123 1121 5181 1179
rect 5399 1121 5457 1179
rect 5859 1121 5917 1179
rect 4295 937 4353 995
rect 4571 717 4629 719
rect 4571 663 4573 717
rect 4573 663 4627 717
rect 4627 663 4629 717
rect 4571 661 4629 663
rect 4939 661 4997 719
rect 891 533 949 535
rect 891 479 893 533
rect 893 479 947 533
rect 947 479 949 533
rect 891 477 949 479
rect 1995 533 2053 535
rect 1995 479 1997 533
rect 1997 479 2051 533
rect 2051 479 2053 533
rect 1995 477 2053 479
rect 2271 477 2329 535
rect 4387 477 4445 535
rect 523 293 581 351
rect 3835 349 3893 351
rect 3835 295 3837 349
rect 3837 295 3891 349
rect 3891 295 3893 349
rect 3835 293 3893 295
rect 1719 109 1777 167
rect 3467 109 3525 167
rect 5215 109 5273 167
<< metal3 >>
rect 0 3203 2610 3208
rect 0 3145 2547 3203
rect 2605 3145 2610 3203
rect 0 3140 2610 3145
rect 3094 3203 6382 3208
rect 3094 3145 3099 3203
rect 3157 3145 6227 3203
rect 6285 3145 6382 3203
rect 3094 3140 6382 3145
rect 1806 3019 5646 3024
rect 1806 2961 1903 3019
rect 1961 2961 5491 3019
rect 5549 2961 5646 3019
rect 1806 2956 5646 2961
rect 0 2835 6106 2840
rect 0 2777 4663 2835
rect 4721 2777 4939 2835
rect 4997 2777 5675 2835
rect 5733 2777 6043 2835
rect 6101 2777 6106 2835
rect 0 2772 6106 2777
rect 1438 2651 5094 2656
rect 1438 2593 1443 2651
rect 1501 2593 5031 2651
rect 5089 2593 5094 2651
rect 1438 2588 5094 2593
rect 978 2375 7210 2380
rect 978 2317 1075 2375
rect 1133 2317 7055 2375
rect 7113 2317 7210 2375
rect 978 2312 7210 2317
rect 0 2191 5554 2196
rect 0 2133 3375 2191
rect 3433 2133 4387 2191
rect 4445 2133 5491 2191
rect 5549 2133 5554 2191
rect 0 2128 5554 2133
rect 1898 2007 3806 2012
rect 1898 1949 1903 2007
rect 1961 1949 3743 2007
rect 3801 1949 3806 2007
rect 1898 1944 3806 1949
rect 518 1823 6198 1828
rect 518 1765 615 1823
rect 673 1765 6135 1823
rect 6193 1765 6198 1823
rect 518 1760 6198 1765
rect 426 1547 5462 1552
rect 426 1489 523 1547
rect 581 1489 5307 1547
rect 5365 1489 5462 1547
rect 426 1484 5462 1489
rect 794 1363 6014 1368
rect 794 1305 799 1363
rect 857 1305 5951 1363
rect 6009 1305 6014 1363
rect 794 1300 6014 1305
rect 0 1179 5922 1184
rect 0 1121 4571 1179
rect 4629 1121 5123 1179
rect 5181 1121 5399 1179
rect 5457 1121 5859 1179
rect 5917 1121 5922 1179
rect 0 1116 5922 1121
rect 0 995 4358 1000
rect 0 937 4295 995
rect 4353 937 4358 995
rect 0 932 4358 937
rect 0 719 5094 724
rect 0 661 3191 719
rect 3249 661 4571 719
rect 4629 661 4939 719
rect 4997 661 5094 719
rect 0 656 5094 661
rect 794 535 2150 540
rect 794 477 891 535
rect 949 477 1995 535
rect 2053 477 2150 535
rect 794 472 2150 477
rect 2266 535 4450 540
rect 2266 477 2271 535
rect 2329 477 4387 535
rect 4445 477 4450 535
rect 2266 472 4450 477
rect 518 351 3990 356
rect 518 293 523 351
rect 581 293 3835 351
rect 3893 293 3990 351
rect 518 288 3990 293
rect 1714 167 5278 172
rect 1714 109 1719 167
rect 1777 109 3467 167
rect 3525 109 5215 167
rect 5273 109 5278 167
rect 1714 104 5278 109
use umpa_end  fill_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_1
timestamp 0
transform 1 0 92 0 1 0
box 0 -48 276 876
use umpa_tap  fill_0_44
timestamp 0
transform 1 0 4048 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_64
timestamp 0
transform 1 0 5888 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_65
timestamp 0
transform 1 0 5980 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_66
timestamp 0
transform 1 0 6072 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_67
timestamp 0
transform 1 0 6164 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_68
timestamp 0
transform 1 0 6256 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_69
timestamp 0
transform 1 0 6348 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_70
timestamp 0
transform 1 0 6440 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_71
timestamp 0
transform 1 0 6532 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_72
timestamp 0
transform 1 0 6624 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_73
timestamp 0
transform 1 0 6716 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_74
timestamp 0
transform 1 0 6808 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_75
timestamp 0
transform 1 0 6900 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_76
timestamp 0
transform 1 0 6992 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_77
timestamp 0
transform 1 0 7084 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_78
timestamp 0
transform 1 0 7176 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_79
timestamp 0
transform 1 0 7268 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_80
timestamp 0
transform 1 0 7360 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_81
timestamp 0
transform 1 0 7452 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_84
timestamp 0
transform 1 0 7728 0 1 0
box 0 -48 92 876
use umpa_end  fill_1_0
timestamp 0
transform 1 0 0 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_1
timestamp 0
transform 1 0 92 0 -1 1656
box 0 -48 276 876
use umpa_tap  fill_1_43
timestamp 0
transform 1 0 3956 0 -1 1656
box 0 -48 276 876
use umpa_tap  fill_1_81
timestamp 0
transform 1 0 7452 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_84
timestamp 0
transform 1 0 7728 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_2_0
timestamp 0
transform 1 0 0 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_1
timestamp 0
transform 1 0 92 0 1 1656
box 0 -48 276 876
use umpa_tap  fill_2_42
timestamp 0
transform 1 0 3864 0 1 1656
box 0 -48 276 876
use umpa_tap  fill_2_81
timestamp 0
transform 1 0 7452 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_84
timestamp 0
transform 1 0 7728 0 1 1656
box 0 -48 92 876
use umpa_end  fill_3_0
timestamp 0
transform 1 0 0 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_1
timestamp 0
transform 1 0 92 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_45
timestamp 0
transform 1 0 4140 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_81
timestamp 0
transform 1 0 7452 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_84
timestamp 0
transform 1 0 7728 0 -1 3312
box 0 -48 92 876
use umpa_inv_x1  i_A0_b
timestamp 0
transform -1 0 5244 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_A1_b
timestamp 0
transform -1 0 2208 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A2_b
timestamp 0
transform -1 0 4508 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A3_b
timestamp 0
transform 1 0 2668 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_B0_b
timestamp 0
transform -1 0 1472 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_B1_b
timestamp 0
transform 1 0 4416 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B2_b
timestamp 0
transform 1 0 552 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B3_b
timestamp 0
transform -1 0 6256 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_C0_b
timestamp 0
transform 1 0 1288 0 1 0
box 0 -48 368 876
use umpa_rinv_x2  i_C4
timestamp 0
transform 1 0 368 0 -1 3312
box 0 -48 1012 876
use umpa_rinv_x1  i_n3_b
timestamp 0
transform -1 0 6900 0 -1 3312
box 0 -48 828 876
use umpa_rinv_x1  i_n7_b
timestamp 0
transform -1 0 5152 0 1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n8_b
timestamp 0
transform 1 0 6256 0 1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n12_b_b
timestamp 0
transform -1 0 1840 0 -1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n13_b
timestamp 0
transform -1 0 2852 0 -1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n17_b
timestamp 0
transform -1 0 7452 0 -1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n18_b
timestamp 0
transform -1 0 5888 0 1 0
box 0 -48 828 876
use umpa_inv_x1  i_S0
timestamp 0
transform -1 0 736 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S1
timestamp 0
transform -1 0 4600 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S2
timestamp 0
transform -1 0 736 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S3
timestamp 0
transform -1 0 2852 0 -1 3312
box 0 -48 368 876
use umpa_tie  tie0
timestamp 0
transform 1 0 552 0 1 0
box 0 -48 552 876
use umpa_tie  tie1
timestamp 0
transform -1 0 6808 0 -1 1656
box 0 -48 552 876
use umpa_tie  tie2
timestamp 0
transform 1 0 6900 0 1 1656
box 0 -48 552 876
use umpa_tie  tie3
timestamp 0
transform 1 0 6900 0 -1 3312
box 0 -48 552 876
use umpa_n1bsb  x1b
timestamp 0
transform 1 0 3036 0 -1 3312
box 0 -48 1104 876
use umpa_n1bsb  x2b
timestamp 0
transform 1 0 1380 0 -1 3312
box 0 -48 1104 876
use umpa_n1sb  x3
timestamp 0
transform 1 0 4416 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x4
timestamp 0
transform -1 0 5336 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x5
timestamp 0
transform 1 0 5336 0 -1 3312
box 0 -48 552 876
use umpa_n1bsb  x6b
timestamp 0
transform 1 0 5152 0 1 1656
box 0 -48 1104 876
use umpa_n1sb  x7
timestamp 0
transform -1 0 3864 0 1 1656
box 0 -48 552 876
use umpa_n1sb  x8
timestamp 0
transform 1 0 2024 0 1 1656
box 0 -48 552 876
use umpa_n1bsb  x9b
timestamp 0
transform 1 0 920 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x10b
timestamp 0
transform 1 0 2392 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x11b
timestamp 0
transform 1 0 2852 0 -1 1656
box 0 -48 1104 876
use umpa_n1bsb  x12b
timestamp 0
transform 1 0 368 0 -1 1656
box 0 -48 1104 876
use umpa_n1sb  x13
timestamp 0
transform 1 0 4784 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x14
timestamp 0
transform -1 0 5704 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x15
timestamp 0
transform -1 0 6256 0 -1 1656
box 0 -48 552 876
use umpa_n1bsb  x16b
timestamp 0
transform 1 0 2944 0 1 0
box 0 -48 1104 876
use umpa_n1sb  x17
timestamp 0
transform -1 0 4876 0 1 0
box 0 -48 552 876
use umpa_n1sb  x18
timestamp 0
transform 1 0 1472 0 1 0
box 0 -48 552 876
use umpa_n1sb  x19
timestamp 0
transform -1 0 2944 0 1 0
box 0 -48 552 876
use umpa_n1sb  x20
timestamp 0
transform -1 0 2576 0 1 0
box 0 -48 552 876
<< labels >>
flabel metal2 7485 1629 7603 1683 0 FreeSans 160 0 0 0 VGND
port 15 nsew ground bidirectional
flabel metal2 217 1629 335 1683 0 FreeSans 160 0 0 0 VPWR
port 16 nsew power bidirectional
flabel metal3 0 656 68 724 0 FreeSans 160 0 0 0 A0
port 1 nsew signal input
flabel metal1 0 111 54 165 0 FreeSans 160 0 0 0 B0
port 2 nsew signal input
flabel metal1 0 571 54 625 0 FreeSans 160 0 0 0 S0
port 3 nsew signal output
flabel metal1 0 1491 54 1545 0 FreeSans 160 0 0 0 A1
port 4 nsew signal input
flabel metal3 0 1116 68 1184 0 FreeSans 160 0 0 0 B1
port 5 nsew signal input
flabel metal3 0 932 68 1000 0 FreeSans 160 0 0 0 S1
port 6 nsew signal output
flabel metal3 0 2128 68 2196 0 FreeSans 160 0 0 0 A2
port 7 nsew signal input
flabel metal1 0 2227 54 2281 0 FreeSans 160 0 0 0 B2
port 8 nsew signal input
flabel metal1 0 1951 54 2005 0 FreeSans 160 0 0 0 S2
port 9 nsew signal output
flabel metal1 0 2963 54 3017 0 FreeSans 160 0 0 0 A3
port 10 nsew signal input
flabel metal3 0 2772 68 2840 0 FreeSans 160 0 0 0 B3
port 11 nsew signal input
flabel metal3 0 3140 68 3208 0 FreeSans 160 0 0 0 S3
port 12 nsew signal output
flabel metal2 47 0 137 282 0 FreeSans 160 0 0 0 C0
port 13 nsew signal input
flabel metal2 47 2846 137 3312 0 FreeSans 160 0 0 0 C4
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 7820 3312
<< end >>
