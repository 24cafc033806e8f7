magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 8988 4620
<< viali >>
rect 995 3157 1029 3191
rect 3019 3157 3053 3191
rect 5319 3157 5353 3191
rect 5503 3157 5537 3191
rect 6791 3157 6825 3191
rect 6975 3157 7009 3191
rect 995 3065 1029 3099
rect 1271 3065 1305 3099
rect 2191 3065 2225 3099
rect 3019 3065 3053 3099
rect 4399 3065 4433 3099
rect 5319 3065 5353 3099
rect 5503 3065 5537 3099
rect 5687 3065 5721 3099
rect 6515 3065 6549 3099
rect 6791 3065 6825 3099
rect 1271 2973 1305 3007
rect 2191 2973 2225 3007
rect 3571 2973 3605 3007
rect 4031 2973 4065 3007
rect 4399 2973 4433 3007
rect 5687 2973 5721 3007
rect 6147 2973 6181 3007
rect 7159 2973 7193 3007
rect 903 2881 937 2915
rect 2651 2881 2685 2915
rect 2927 2881 2961 2915
rect 3571 2881 3605 2915
rect 4307 2881 4341 2915
rect 5227 2881 5261 2915
rect 5411 2881 5445 2915
rect 5595 2881 5629 2915
rect 5779 2881 5813 2915
rect 6147 2881 6181 2915
rect 6883 2881 6917 2915
rect 7159 2881 7193 2915
rect 903 2789 937 2823
rect 1179 2789 1213 2823
rect 2467 2789 2501 2823
rect 2651 2789 2685 2823
rect 5227 2789 5261 2823
rect 5595 2789 5629 2823
rect 6607 2789 6641 2823
rect 7067 2789 7101 2823
rect 2099 2697 2133 2731
rect 2467 2697 2501 2731
rect 2743 2697 2777 2731
rect 4123 2697 4157 2731
rect 4951 2697 4985 2731
rect 5135 2697 5169 2731
rect 5871 2697 5905 2731
rect 6239 2697 6273 2731
rect 6607 2697 6641 2731
rect 7067 2697 7101 2731
rect 2099 2605 2133 2639
rect 2375 2605 2409 2639
rect 2743 2605 2777 2639
rect 4123 2605 4157 2639
rect 5135 2605 5169 2639
rect 5871 2605 5905 2639
rect 6239 2605 6273 2639
rect 535 2329 569 2363
rect 903 2329 937 2363
rect 1087 2329 1121 2363
rect 1271 2329 1305 2363
rect 2099 2329 2133 2363
rect 2559 2329 2593 2363
rect 2835 2329 2869 2363
rect 3203 2329 3237 2363
rect 535 2237 569 2271
rect 1087 2237 1121 2271
rect 1271 2237 1305 2271
rect 1639 2237 1673 2271
rect 1915 2237 1949 2271
rect 2099 2237 2133 2271
rect 2559 2237 2593 2271
rect 2835 2237 2869 2271
rect 3203 2237 3237 2271
rect 4123 2237 4157 2271
rect 5135 2237 5169 2271
rect 7067 2237 7101 2271
rect 1639 2145 1673 2179
rect 2191 2145 2225 2179
rect 2467 2145 2501 2179
rect 4675 2145 4709 2179
rect 4859 2145 4893 2179
rect 6147 2145 6181 2179
rect 6423 2145 6457 2179
rect 7067 2145 7101 2179
rect 2191 2053 2225 2087
rect 3479 2053 3513 2087
rect 4859 2053 4893 2087
rect 5411 2053 5445 2087
rect 3295 1961 3329 1995
rect 3571 1961 3605 1995
rect 4583 1961 4617 1995
rect 4951 1961 4985 1995
rect 5227 1961 5261 1995
rect 5411 1961 5445 1995
rect 6055 1961 6089 1995
rect 6331 1961 6365 1995
rect 7159 1961 7193 1995
rect 443 1869 477 1903
rect 995 1869 1029 1903
rect 1179 1869 1213 1903
rect 1547 1869 1581 1903
rect 2007 1869 2041 1903
rect 3295 1869 3329 1903
rect 4951 1869 4985 1903
rect 5227 1869 5261 1903
rect 5503 1869 5537 1903
rect 6055 1869 6089 1903
rect 6239 1869 6273 1903
rect 7159 1869 7193 1903
rect 443 1777 477 1811
rect 1547 1777 1581 1811
rect 2927 1777 2961 1811
rect 5503 1777 5537 1811
rect 6239 1777 6273 1811
rect 4399 1501 4433 1535
rect 6239 1501 6273 1535
rect 6607 1501 6641 1535
rect 6975 1501 7009 1535
rect 811 1409 845 1443
rect 1639 1409 1673 1443
rect 2007 1409 2041 1443
rect 3847 1409 3881 1443
rect 4399 1409 4433 1443
rect 4767 1409 4801 1443
rect 5963 1409 5997 1443
rect 6239 1409 6273 1443
rect 6607 1409 6641 1443
rect 6975 1409 7009 1443
rect 443 1317 477 1351
rect 1363 1317 1397 1351
rect 1639 1317 1673 1351
rect 2007 1317 2041 1351
rect 2283 1317 2317 1351
rect 3019 1317 3053 1351
rect 3295 1317 3329 1351
rect 3847 1317 3881 1351
rect 4767 1317 4801 1351
rect 5227 1317 5261 1351
rect 5963 1317 5997 1351
rect 6147 1317 6181 1351
rect 6331 1317 6365 1351
rect 6883 1317 6917 1351
rect 7251 1317 7285 1351
rect 535 1225 569 1259
rect 1363 1225 1397 1259
rect 1731 1225 1765 1259
rect 2927 1225 2961 1259
rect 5227 1225 5261 1259
rect 6055 1225 6089 1259
rect 6331 1225 6365 1259
rect 6515 1225 6549 1259
rect 6883 1225 6917 1259
rect 7251 1225 7285 1259
rect 1731 1133 1765 1167
rect 1915 1133 1949 1167
rect 2375 1133 2409 1167
rect 2927 1133 2961 1167
rect 4307 1133 4341 1167
rect 6055 1133 6089 1167
rect 6423 1133 6457 1167
rect 7159 1133 7193 1167
rect 719 1041 753 1075
rect 2375 1041 2409 1075
rect 3203 1041 3237 1075
rect 4307 1041 4341 1075
rect 4675 1041 4709 1075
rect 5135 1041 5169 1075
rect 6423 1041 6457 1075
rect 6699 1041 6733 1075
rect 7159 1041 7193 1075
rect 4675 949 4709 983
rect 6699 949 6733 983
rect 7067 949 7101 983
rect 1271 673 1305 707
rect 1639 673 1673 707
rect 2007 673 2041 707
rect 2835 673 2869 707
rect 3387 673 3421 707
rect 4215 673 4249 707
rect 6331 673 6365 707
rect 627 581 661 615
rect 1087 581 1121 615
rect 1271 581 1305 615
rect 1455 581 1489 615
rect 1731 581 1765 615
rect 2007 581 2041 615
rect 2651 581 2685 615
rect 2835 581 2869 615
rect 3387 581 3421 615
rect 4215 581 4249 615
rect 5227 581 5261 615
rect 5411 581 5445 615
rect 6331 581 6365 615
rect 627 489 661 523
rect 1731 489 1765 523
rect 1915 489 1949 523
rect 2191 489 2225 523
rect 2559 489 2593 523
rect 2743 489 2777 523
rect 2927 489 2961 523
rect 3203 489 3237 523
rect 4859 489 4893 523
rect 5227 489 5261 523
rect 6423 489 6457 523
rect 1363 397 1397 431
rect 2191 397 2225 431
rect 2559 397 2593 431
rect 2743 397 2777 431
rect 4859 397 4893 431
rect 6239 397 6273 431
rect 6423 397 6457 431
rect 719 305 753 339
rect 995 305 1029 339
rect 1363 305 1397 339
rect 1547 305 1581 339
rect 2283 305 2317 339
rect 3111 305 3145 339
rect 3295 305 3329 339
rect 4583 305 4617 339
rect 4951 305 4985 339
rect 719 213 753 247
rect 995 213 1029 247
rect 1179 213 1213 247
rect 1547 213 1581 247
rect 3111 213 3145 247
rect 3479 213 3513 247
rect 4491 213 4525 247
rect 4951 213 4985 247
rect 5135 213 5169 247
rect 5503 213 5537 247
rect 6515 213 6549 247
rect 1179 121 1213 155
rect 3479 121 3513 155
rect 4307 121 4341 155
rect 4491 121 4525 155
rect 5135 121 5169 155
rect 5503 121 5537 155
<< metal1 >>
rect 7385 3304 7519 3312
rect 7385 3250 7393 3304
rect 7511 3250 7519 3304
rect 7385 3242 7519 3250
rect 977 3191 5371 3201
rect 977 3157 995 3191
rect 1029 3157 3019 3191
rect 3053 3157 5319 3191
rect 5353 3157 5371 3191
rect 977 3147 5371 3157
rect 5485 3191 6229 3201
rect 5485 3157 5503 3191
rect 5537 3157 6229 3191
rect 5485 3147 6229 3157
rect 6283 3191 6843 3201
rect 6283 3157 6791 3191
rect 6825 3157 6843 3191
rect 6283 3147 6843 3157
rect 6957 3147 6965 3201
rect 7019 3147 7027 3201
rect 57 3055 65 3109
rect 119 3055 127 3109
rect 979 3099 1045 3147
rect 979 3065 995 3099
rect 1029 3065 1045 3099
rect 979 3055 1045 3065
rect 1255 3099 1321 3109
rect 1255 3065 1271 3099
rect 1305 3065 1321 3099
rect 57 3017 127 3055
rect 1255 3017 1321 3065
rect 2175 3099 2241 3109
rect 2175 3065 2191 3099
rect 2225 3065 2241 3099
rect 2175 3017 2241 3065
rect 3003 3099 3069 3147
rect 3003 3065 3019 3099
rect 3053 3065 3069 3099
rect 3003 3055 3069 3065
rect 4383 3099 4449 3109
rect 4383 3065 4399 3099
rect 4433 3065 4449 3099
rect 4383 3017 4449 3065
rect 5303 3099 5369 3147
rect 5303 3065 5319 3099
rect 5353 3065 5369 3099
rect 5303 3055 5369 3065
rect 5487 3099 5553 3147
rect 6221 3109 6291 3147
rect 5487 3065 5503 3099
rect 5537 3065 5553 3099
rect 5487 3055 5553 3065
rect 5671 3099 5737 3109
rect 5671 3065 5687 3099
rect 5721 3065 5737 3099
rect 5671 3017 5737 3065
rect 6221 3055 6229 3109
rect 6283 3055 6291 3109
rect 6497 3055 6505 3109
rect 6559 3055 6567 3109
rect 6775 3099 6841 3147
rect 6775 3065 6791 3099
rect 6825 3065 6841 3099
rect 6775 3055 6841 3065
rect 57 2963 65 3017
rect 119 3007 1323 3017
rect 119 2973 1271 3007
rect 1305 2973 1323 3007
rect 119 2963 1323 2973
rect 2173 3007 3623 3017
rect 2173 2973 2191 3007
rect 2225 2973 3571 3007
rect 3605 2973 3623 3007
rect 2173 2963 3623 2973
rect 4013 2963 4021 3017
rect 4075 2963 4083 3017
rect 4381 3007 5739 3017
rect 4381 2973 4399 3007
rect 4433 2973 5687 3007
rect 5721 2973 5739 3007
rect 4381 2963 5739 2973
rect 6129 3007 7211 3017
rect 6129 2973 6147 3007
rect 6181 2973 7159 3007
rect 7193 2973 7211 3007
rect 6129 2963 7211 2973
rect 885 2915 2703 2925
rect 885 2881 903 2915
rect 937 2881 2651 2915
rect 2685 2881 2703 2915
rect 885 2871 2703 2881
rect 2909 2871 2917 2925
rect 2971 2871 2979 2925
rect 3555 2915 3621 2963
rect 3555 2881 3571 2915
rect 3605 2881 3621 2915
rect 3555 2871 3621 2881
rect 4289 2871 4297 2925
rect 4351 2871 4359 2925
rect 5211 2915 5277 2925
rect 5211 2881 5227 2915
rect 5261 2881 5277 2915
rect 887 2823 953 2871
rect 887 2789 903 2823
rect 937 2789 953 2823
rect 887 2779 953 2789
rect 1161 2779 1169 2833
rect 1223 2779 1231 2833
rect 2451 2823 2517 2833
rect 2451 2789 2467 2823
rect 2501 2789 2517 2823
rect 2451 2741 2517 2789
rect 2635 2823 2701 2871
rect 5211 2833 5277 2881
rect 5393 2871 5401 2925
rect 5455 2871 5463 2925
rect 5579 2915 5645 2925
rect 5579 2881 5595 2915
rect 5629 2881 5645 2915
rect 5579 2833 5645 2881
rect 5761 2915 5861 2925
rect 5761 2881 5779 2915
rect 5813 2881 5861 2915
rect 5761 2871 5861 2881
rect 5915 2871 5923 2925
rect 6131 2915 6197 2963
rect 6131 2881 6147 2915
rect 6181 2881 6197 2915
rect 6131 2871 6197 2881
rect 6865 2871 6873 2925
rect 6927 2871 6935 2925
rect 7143 2915 7209 2963
rect 7143 2881 7159 2915
rect 7193 2881 7209 2915
rect 7143 2871 7209 2881
rect 2635 2789 2651 2823
rect 2685 2789 2701 2823
rect 2635 2779 2701 2789
rect 5209 2823 7119 2833
rect 5209 2789 5227 2823
rect 5261 2789 5595 2823
rect 5629 2789 6607 2823
rect 6641 2789 7067 2823
rect 7101 2789 7119 2823
rect 5209 2779 7119 2789
rect 2083 2731 2149 2741
rect 2083 2697 2099 2731
rect 2133 2697 2149 2731
rect 2083 2649 2149 2697
rect 2449 2731 4175 2741
rect 2449 2697 2467 2731
rect 2501 2697 2743 2731
rect 2777 2697 4123 2731
rect 4157 2697 4175 2731
rect 2449 2687 4175 2697
rect 4933 2687 4941 2741
rect 4995 2687 5003 2741
rect 5119 2731 5185 2741
rect 5119 2697 5135 2731
rect 5169 2697 5185 2731
rect 0 2639 2151 2649
rect 0 2605 2099 2639
rect 2133 2605 2151 2639
rect 0 2595 2151 2605
rect 2357 2639 2457 2649
rect 2357 2605 2375 2639
rect 2409 2605 2457 2639
rect 2357 2595 2457 2605
rect 2511 2595 2519 2649
rect 2727 2639 2793 2687
rect 2727 2605 2743 2639
rect 2777 2605 2793 2639
rect 2727 2595 2793 2605
rect 4107 2639 4173 2687
rect 5119 2649 5185 2697
rect 5301 2687 5309 2741
rect 5363 2687 5371 2741
rect 5301 2649 5371 2687
rect 5855 2731 5921 2741
rect 5855 2697 5871 2731
rect 5905 2697 5921 2731
rect 5855 2649 5921 2697
rect 6223 2731 6289 2741
rect 6223 2697 6239 2731
rect 6273 2697 6289 2731
rect 6223 2649 6289 2697
rect 6591 2731 6657 2779
rect 6591 2697 6607 2731
rect 6641 2697 6657 2731
rect 6591 2687 6657 2697
rect 7051 2731 7117 2779
rect 7051 2697 7067 2731
rect 7101 2697 7117 2731
rect 7051 2687 7117 2697
rect 4107 2605 4123 2639
rect 4157 2605 4173 2639
rect 4107 2595 4173 2605
rect 5117 2639 5309 2649
rect 5117 2605 5135 2639
rect 5169 2605 5309 2639
rect 5117 2595 5309 2605
rect 5363 2595 5371 2649
rect 5853 2639 6291 2649
rect 5853 2605 5871 2639
rect 5905 2605 6239 2639
rect 6273 2605 6291 2639
rect 5853 2595 6291 2605
rect 519 2363 585 2373
rect 519 2329 535 2363
rect 569 2329 585 2363
rect 519 2281 585 2329
rect 885 2319 893 2373
rect 947 2319 955 2373
rect 1071 2363 1137 2373
rect 1071 2329 1087 2363
rect 1121 2329 1137 2363
rect 1071 2281 1137 2329
rect 1253 2363 2611 2373
rect 1253 2329 1271 2363
rect 1305 2329 2099 2363
rect 2133 2329 2559 2363
rect 2593 2329 2611 2363
rect 1253 2319 2611 2329
rect 2817 2363 3255 2373
rect 2817 2329 2835 2363
rect 2869 2329 3203 2363
rect 3237 2329 3255 2363
rect 2817 2319 3255 2329
rect 5301 2319 5309 2373
rect 5363 2319 5371 2373
rect 517 2271 1139 2281
rect 517 2237 535 2271
rect 569 2237 1087 2271
rect 1121 2237 1139 2271
rect 517 2227 1139 2237
rect 1255 2271 1321 2319
rect 1255 2237 1271 2271
rect 1305 2237 1321 2271
rect 1255 2227 1321 2237
rect 1623 2271 1689 2281
rect 1623 2237 1639 2271
rect 1673 2237 1689 2271
rect 1623 2189 1689 2237
rect 1897 2227 1905 2281
rect 1959 2227 1967 2281
rect 2083 2271 2149 2319
rect 2083 2237 2099 2271
rect 2133 2237 2149 2271
rect 2083 2227 2149 2237
rect 2543 2271 2609 2319
rect 2543 2237 2559 2271
rect 2593 2237 2609 2271
rect 2543 2227 2609 2237
rect 2819 2271 2885 2319
rect 2819 2237 2835 2271
rect 2869 2237 2885 2271
rect 2819 2227 2885 2237
rect 3187 2271 3253 2319
rect 5301 2281 5371 2319
rect 3187 2237 3203 2271
rect 3237 2237 3253 2271
rect 3187 2227 3253 2237
rect 4105 2271 4205 2281
rect 4105 2237 4123 2271
rect 4157 2237 4205 2271
rect 4105 2227 4205 2237
rect 4259 2227 4267 2281
rect 5117 2227 5125 2281
rect 5179 2227 5187 2281
rect 5301 2227 5309 2281
rect 5363 2271 7119 2281
rect 5363 2237 7067 2271
rect 7101 2237 7119 2271
rect 5363 2227 7119 2237
rect 0 2179 1691 2189
rect 0 2145 1639 2179
rect 1673 2145 1691 2179
rect 0 2135 1691 2145
rect 2175 2179 2241 2189
rect 2175 2145 2191 2179
rect 2225 2145 2241 2179
rect 2175 2097 2241 2145
rect 2357 2135 2365 2189
rect 2419 2179 2519 2189
rect 2419 2145 2467 2179
rect 2501 2145 2519 2179
rect 2419 2135 2519 2145
rect 4657 2135 4665 2189
rect 4719 2135 4727 2189
rect 4843 2179 4909 2189
rect 4843 2145 4859 2179
rect 4893 2145 4909 2179
rect 4843 2097 4909 2145
rect 6129 2135 6137 2189
rect 6191 2135 6199 2189
rect 6405 2135 6413 2189
rect 6467 2135 6475 2189
rect 7051 2179 7117 2227
rect 7051 2145 7067 2179
rect 7101 2145 7117 2179
rect 7051 2135 7117 2145
rect 0 2087 5463 2097
rect 0 2053 2191 2087
rect 2225 2053 3479 2087
rect 3513 2053 4859 2087
rect 4893 2053 5411 2087
rect 5445 2053 5463 2087
rect 0 2043 5463 2053
rect 1805 1951 1813 2005
rect 1867 1951 2335 2005
rect 3279 1995 3345 2005
rect 3279 1961 3295 1995
rect 3329 1961 3345 1995
rect 1805 1913 1875 1951
rect 3279 1913 3345 1961
rect 3553 1995 3653 2005
rect 3553 1961 3571 1995
rect 3605 1961 3653 1995
rect 3553 1951 3653 1961
rect 3707 1951 3715 2005
rect 4473 1951 4481 2005
rect 4535 1995 4635 2005
rect 4535 1961 4583 1995
rect 4617 1961 4635 1995
rect 4535 1951 4635 1961
rect 4935 1995 5001 2005
rect 4935 1961 4951 1995
rect 4985 1961 5001 1995
rect 4935 1913 5001 1961
rect 5211 1995 5277 2005
rect 5211 1961 5227 1995
rect 5261 1961 5277 1995
rect 5211 1913 5277 1961
rect 5395 1995 5461 2043
rect 5395 1961 5411 1995
rect 5445 1961 5461 1995
rect 5395 1951 5461 1961
rect 6039 1995 6105 2005
rect 6039 1961 6055 1995
rect 6089 1961 6105 1995
rect 6039 1913 6105 1961
rect 6313 1951 6321 2005
rect 6375 1951 6383 2005
rect 7143 1995 7209 2005
rect 7143 1961 7159 1995
rect 7193 1961 7209 1995
rect 7143 1913 7209 1961
rect 427 1903 493 1913
rect 427 1869 443 1903
rect 477 1869 493 1903
rect 427 1821 493 1869
rect 977 1859 985 1913
rect 1039 1859 1047 1913
rect 1161 1859 1169 1913
rect 1223 1859 1231 1913
rect 1531 1903 1597 1913
rect 1531 1869 1547 1903
rect 1581 1869 1597 1903
rect 1531 1821 1597 1869
rect 1805 1859 1813 1913
rect 1867 1859 1875 1913
rect 1989 1903 5279 1913
rect 1989 1869 2007 1903
rect 2041 1869 3295 1903
rect 3329 1869 4951 1903
rect 4985 1869 5227 1903
rect 5261 1869 5279 1903
rect 1989 1859 5279 1869
rect 5487 1903 5553 1913
rect 5487 1869 5503 1903
rect 5537 1869 5553 1903
rect 5487 1821 5553 1869
rect 6037 1903 6107 1913
rect 6037 1869 6055 1903
rect 6089 1869 6107 1903
rect 6037 1859 6107 1869
rect 6221 1859 6229 1913
rect 6283 1903 7211 1913
rect 6283 1869 7159 1903
rect 7193 1869 7211 1903
rect 6283 1859 7211 1869
rect 6221 1821 6291 1859
rect 425 1811 1599 1821
rect 425 1777 443 1811
rect 477 1777 1547 1811
rect 1581 1777 1599 1811
rect 425 1767 1599 1777
rect 2909 1811 5555 1821
rect 2909 1777 2927 1811
rect 2961 1777 5503 1811
rect 5537 1777 5555 1811
rect 2909 1767 5555 1777
rect 6221 1767 6229 1821
rect 6283 1767 6291 1821
rect 0 1535 7027 1545
rect 0 1501 4399 1535
rect 4433 1501 6239 1535
rect 6273 1501 6607 1535
rect 6641 1501 6975 1535
rect 7009 1501 7027 1535
rect 0 1491 7027 1501
rect 793 1443 893 1453
rect 793 1409 811 1443
rect 845 1409 893 1443
rect 793 1399 893 1409
rect 947 1399 955 1453
rect 1437 1399 1445 1453
rect 1499 1399 1507 1453
rect 1437 1361 1507 1399
rect 1623 1443 1689 1453
rect 1623 1409 1639 1443
rect 1673 1409 1689 1443
rect 1623 1361 1689 1409
rect 1989 1443 3899 1453
rect 1989 1409 2007 1443
rect 2041 1409 3847 1443
rect 3881 1409 3899 1443
rect 1989 1399 3899 1409
rect 4383 1443 4449 1491
rect 4383 1409 4399 1443
rect 4433 1409 4449 1443
rect 4383 1399 4449 1409
rect 4749 1443 6015 1453
rect 4749 1409 4767 1443
rect 4801 1409 5963 1443
rect 5997 1409 6015 1443
rect 4749 1399 6015 1409
rect 6223 1443 6289 1491
rect 6223 1409 6239 1443
rect 6273 1409 6289 1443
rect 6223 1399 6289 1409
rect 6405 1399 6413 1453
rect 6467 1399 6475 1453
rect 6591 1443 6657 1491
rect 6591 1409 6607 1443
rect 6641 1409 6657 1443
rect 6591 1399 6657 1409
rect 6959 1443 7025 1491
rect 6959 1409 6975 1443
rect 7009 1409 7025 1443
rect 6959 1399 7025 1409
rect 7141 1399 7149 1453
rect 7203 1399 7211 1453
rect 425 1307 433 1361
rect 487 1307 495 1361
rect 1345 1351 1445 1361
rect 1345 1317 1363 1351
rect 1397 1317 1445 1351
rect 1345 1307 1445 1317
rect 1499 1351 1691 1361
rect 1499 1317 1639 1351
rect 1673 1317 1691 1351
rect 1499 1307 1691 1317
rect 1805 1307 1813 1361
rect 1867 1307 1875 1361
rect 1991 1351 2057 1399
rect 1991 1317 2007 1351
rect 2041 1317 2057 1351
rect 1991 1307 2057 1317
rect 2265 1351 2365 1361
rect 2265 1317 2283 1351
rect 2317 1317 2365 1351
rect 2265 1307 2365 1317
rect 2419 1307 2427 1361
rect 2909 1307 2917 1361
rect 2971 1351 3071 1361
rect 2971 1317 3019 1351
rect 3053 1317 3071 1351
rect 2971 1307 3071 1317
rect 3277 1351 3377 1361
rect 3277 1317 3295 1351
rect 3329 1317 3377 1351
rect 3277 1307 3377 1317
rect 3431 1307 3439 1361
rect 3831 1351 3897 1399
rect 3831 1317 3847 1351
rect 3881 1317 3897 1351
rect 3831 1307 3897 1317
rect 4751 1351 4817 1399
rect 4751 1317 4767 1351
rect 4801 1317 4817 1351
rect 4751 1307 4817 1317
rect 5211 1351 5277 1361
rect 5211 1317 5227 1351
rect 5261 1317 5277 1351
rect 517 1215 525 1269
rect 579 1215 587 1269
rect 1347 1259 1413 1307
rect 1805 1269 1875 1307
rect 5211 1269 5277 1317
rect 5947 1351 6013 1399
rect 6405 1361 6475 1399
rect 7141 1361 7211 1399
rect 5947 1317 5963 1351
rect 5997 1317 6013 1351
rect 5947 1307 6013 1317
rect 6129 1307 6137 1361
rect 6191 1307 6199 1361
rect 6313 1351 6413 1361
rect 6313 1317 6331 1351
rect 6365 1317 6413 1351
rect 6313 1307 6413 1317
rect 6467 1351 6935 1361
rect 6467 1317 6883 1351
rect 6917 1317 6935 1351
rect 6467 1307 6935 1317
rect 7141 1307 7149 1361
rect 7203 1351 7303 1361
rect 7203 1317 7251 1351
rect 7285 1317 7303 1351
rect 7203 1307 7303 1317
rect 1347 1225 1363 1259
rect 1397 1225 1413 1259
rect 1347 1215 1413 1225
rect 1713 1259 1813 1269
rect 1713 1225 1731 1259
rect 1765 1225 1813 1259
rect 1713 1215 1813 1225
rect 1867 1215 1875 1269
rect 2909 1259 5279 1269
rect 2909 1225 2927 1259
rect 2961 1225 5227 1259
rect 5261 1225 5279 1259
rect 2909 1215 5279 1225
rect 6039 1259 6105 1269
rect 6039 1225 6055 1259
rect 6089 1225 6105 1259
rect 1715 1167 1781 1215
rect 1715 1133 1731 1167
rect 1765 1133 1781 1167
rect 1715 1123 1781 1133
rect 1897 1123 1905 1177
rect 1959 1123 1967 1177
rect 2359 1167 2425 1177
rect 2359 1133 2375 1167
rect 2409 1133 2425 1167
rect 2359 1085 2425 1133
rect 2911 1167 2977 1215
rect 6039 1177 6105 1225
rect 6315 1259 6381 1307
rect 6315 1225 6331 1259
rect 6365 1225 6381 1259
rect 6315 1215 6381 1225
rect 6497 1215 6505 1269
rect 6559 1215 6567 1269
rect 6867 1259 6933 1307
rect 6867 1225 6883 1259
rect 6917 1225 6933 1259
rect 6867 1215 6933 1225
rect 7235 1259 7301 1307
rect 7235 1225 7251 1259
rect 7285 1225 7301 1259
rect 7235 1215 7301 1225
rect 2911 1133 2927 1167
rect 2961 1133 2977 1167
rect 2911 1123 2977 1133
rect 4289 1167 7211 1177
rect 4289 1133 4307 1167
rect 4341 1133 6055 1167
rect 6089 1133 6423 1167
rect 6457 1133 7159 1167
rect 7193 1133 7211 1167
rect 4289 1123 7211 1133
rect 0 1075 3255 1085
rect 0 1041 719 1075
rect 753 1041 2375 1075
rect 2409 1041 3203 1075
rect 3237 1041 3255 1075
rect 0 1031 3255 1041
rect 4291 1075 4357 1123
rect 4291 1041 4307 1075
rect 4341 1041 4357 1075
rect 4291 1031 4357 1041
rect 4659 1075 4725 1085
rect 4659 1041 4675 1075
rect 4709 1041 4725 1075
rect 4659 993 4725 1041
rect 5117 1075 5217 1085
rect 5117 1041 5135 1075
rect 5169 1041 5217 1075
rect 5117 1031 5217 1041
rect 5271 1031 5279 1085
rect 6407 1075 6473 1123
rect 6407 1041 6423 1075
rect 6457 1041 6473 1075
rect 6407 1031 6473 1041
rect 6683 1075 6749 1085
rect 6683 1041 6699 1075
rect 6733 1041 6749 1075
rect 6683 993 6749 1041
rect 7143 1075 7209 1123
rect 7143 1041 7159 1075
rect 7193 1041 7209 1075
rect 7143 1031 7209 1041
rect 4657 983 6751 993
rect 4657 949 4675 983
rect 4709 949 6699 983
rect 6733 949 6751 983
rect 4657 939 6751 949
rect 7049 939 7057 993
rect 7111 939 7119 993
rect 0 707 2887 717
rect 0 673 1271 707
rect 1305 673 1639 707
rect 1673 673 2007 707
rect 2041 673 2835 707
rect 2869 673 2887 707
rect 0 663 2887 673
rect 3369 707 6383 717
rect 3369 673 3387 707
rect 3421 673 4215 707
rect 4249 673 6331 707
rect 6365 673 6383 707
rect 3369 663 6383 673
rect 611 615 677 625
rect 611 581 627 615
rect 661 581 677 615
rect 611 533 677 581
rect 1069 571 1077 625
rect 1131 571 1139 625
rect 1255 615 1321 663
rect 1255 581 1271 615
rect 1305 581 1321 615
rect 1255 571 1321 581
rect 1437 571 1445 625
rect 1499 571 1507 625
rect 1715 615 1781 625
rect 1715 581 1731 615
rect 1765 581 1781 615
rect 1715 533 1781 581
rect 1991 615 2057 663
rect 1991 581 2007 615
rect 2041 581 2057 615
rect 1991 571 2057 581
rect 2541 571 2549 625
rect 2603 615 2703 625
rect 2603 581 2651 615
rect 2685 581 2703 615
rect 2603 571 2703 581
rect 2819 615 2885 663
rect 2819 581 2835 615
rect 2869 581 2885 615
rect 2819 571 2885 581
rect 3371 615 3437 663
rect 3371 581 3387 615
rect 3421 581 3437 615
rect 3371 571 3437 581
rect 4199 615 4265 663
rect 4199 581 4215 615
rect 4249 581 4265 615
rect 4199 571 4265 581
rect 5211 615 5277 625
rect 5211 581 5227 615
rect 5261 581 5277 615
rect 5211 533 5277 581
rect 5393 571 5401 625
rect 5455 571 5463 625
rect 6315 615 6381 663
rect 6315 581 6331 615
rect 6365 581 6381 615
rect 6315 571 6381 581
rect 609 523 1783 533
rect 609 489 627 523
rect 661 489 1731 523
rect 1765 489 1783 523
rect 609 479 1783 489
rect 1897 479 1905 533
rect 1959 479 1967 533
rect 2175 523 2241 533
rect 2175 489 2191 523
rect 2225 489 2241 523
rect 2175 441 2241 489
rect 2543 523 2609 533
rect 2543 489 2559 523
rect 2593 489 2609 523
rect 2543 441 2609 489
rect 2727 523 2793 533
rect 2727 489 2743 523
rect 2777 489 2793 523
rect 2727 441 2793 489
rect 2909 479 2917 533
rect 2971 479 2979 533
rect 3185 479 3193 533
rect 3247 479 3255 533
rect 4843 523 4909 533
rect 4843 489 4859 523
rect 4893 489 4909 523
rect 4843 441 4909 489
rect 5209 523 6475 533
rect 5209 489 5227 523
rect 5261 489 6423 523
rect 6457 489 6475 523
rect 5209 479 6475 489
rect 57 387 65 441
rect 119 431 2611 441
rect 119 397 1363 431
rect 1397 397 2191 431
rect 2225 397 2559 431
rect 2593 397 2611 431
rect 119 387 2611 397
rect 2725 431 6291 441
rect 2725 397 2743 431
rect 2777 397 4859 431
rect 4893 397 6239 431
rect 6273 397 6291 431
rect 2725 387 6291 397
rect 6407 431 6473 479
rect 6407 397 6423 431
rect 6457 397 6473 431
rect 6407 387 6473 397
rect 57 349 127 387
rect 57 295 65 349
rect 119 295 127 349
rect 701 339 1047 349
rect 701 305 719 339
rect 753 305 995 339
rect 1029 305 1047 339
rect 701 295 1047 305
rect 1347 339 1413 387
rect 1347 305 1363 339
rect 1397 305 1413 339
rect 1347 295 1413 305
rect 1531 339 1597 349
rect 1531 305 1547 339
rect 1581 305 1597 339
rect 703 247 769 295
rect 703 213 719 247
rect 753 213 769 247
rect 703 203 769 213
rect 979 247 1045 295
rect 1531 257 1597 305
rect 2265 295 2273 349
rect 2327 295 2335 349
rect 3095 339 3161 349
rect 3095 305 3111 339
rect 3145 305 3161 339
rect 3095 257 3161 305
rect 3277 295 3285 349
rect 3339 295 3347 349
rect 4565 295 4573 349
rect 4627 295 4635 349
rect 4933 339 6659 349
rect 4933 305 4951 339
rect 4985 305 6659 339
rect 4933 295 6659 305
rect 979 213 995 247
rect 1029 213 1045 247
rect 979 203 1045 213
rect 1163 247 1229 257
rect 1163 213 1179 247
rect 1213 213 1229 247
rect 1163 165 1229 213
rect 1529 247 3163 257
rect 1529 213 1547 247
rect 1581 213 3111 247
rect 3145 213 3163 247
rect 1529 203 3163 213
rect 3463 247 3529 257
rect 3463 213 3479 247
rect 3513 213 3529 247
rect 3463 165 3529 213
rect 4475 247 4541 257
rect 4475 213 4491 247
rect 4525 213 4541 247
rect 4475 165 4541 213
rect 4935 247 5001 295
rect 4935 213 4951 247
rect 4985 213 5001 247
rect 4935 203 5001 213
rect 5119 247 5185 257
rect 5119 213 5135 247
rect 5169 213 5185 247
rect 5119 165 5185 213
rect 5487 247 5553 257
rect 5487 213 5503 247
rect 5537 213 5553 247
rect 5487 165 5553 213
rect 6497 203 6505 257
rect 6559 203 6567 257
rect 7141 203 7149 257
rect 7203 203 7211 257
rect 7141 165 7211 203
rect 1161 155 3531 165
rect 1161 121 1179 155
rect 1213 121 3479 155
rect 3513 121 3531 155
rect 1161 111 3531 121
rect 4197 111 4205 165
rect 4259 155 4359 165
rect 4259 121 4307 155
rect 4341 121 4359 155
rect 4259 111 4359 121
rect 4473 155 5187 165
rect 4473 121 4491 155
rect 4525 121 5135 155
rect 5169 121 5187 155
rect 4473 111 5187 121
rect 5485 155 7149 165
rect 5485 121 5503 155
rect 5537 121 7149 155
rect 5485 111 7149 121
rect 7203 111 7211 165
rect 7385 62 7519 70
rect 7385 8 7393 62
rect 7511 8 7519 62
rect 7385 0 7519 8
<< via1 >>
rect 7393 3250 7511 3304
rect 6229 3147 6283 3201
rect 6965 3191 7019 3201
rect 6965 3157 6975 3191
rect 6975 3157 7009 3191
rect 7009 3157 7019 3191
rect 6965 3147 7019 3157
rect 65 3055 119 3109
rect 6229 3055 6283 3109
rect 6505 3099 6559 3109
rect 6505 3065 6515 3099
rect 6515 3065 6549 3099
rect 6549 3065 6559 3099
rect 6505 3055 6559 3065
rect 65 2963 119 3017
rect 4021 3007 4075 3017
rect 4021 2973 4031 3007
rect 4031 2973 4065 3007
rect 4065 2973 4075 3007
rect 4021 2963 4075 2973
rect 2917 2915 2971 2925
rect 2917 2881 2927 2915
rect 2927 2881 2961 2915
rect 2961 2881 2971 2915
rect 2917 2871 2971 2881
rect 4297 2915 4351 2925
rect 4297 2881 4307 2915
rect 4307 2881 4341 2915
rect 4341 2881 4351 2915
rect 4297 2871 4351 2881
rect 1169 2823 1223 2833
rect 1169 2789 1179 2823
rect 1179 2789 1213 2823
rect 1213 2789 1223 2823
rect 1169 2779 1223 2789
rect 5401 2915 5455 2925
rect 5401 2881 5411 2915
rect 5411 2881 5445 2915
rect 5445 2881 5455 2915
rect 5401 2871 5455 2881
rect 5861 2871 5915 2925
rect 6873 2915 6927 2925
rect 6873 2881 6883 2915
rect 6883 2881 6917 2915
rect 6917 2881 6927 2915
rect 6873 2871 6927 2881
rect 4941 2731 4995 2741
rect 4941 2697 4951 2731
rect 4951 2697 4985 2731
rect 4985 2697 4995 2731
rect 4941 2687 4995 2697
rect 2457 2595 2511 2649
rect 5309 2687 5363 2741
rect 5309 2595 5363 2649
rect 217 2457 335 2511
rect 893 2363 947 2373
rect 893 2329 903 2363
rect 903 2329 937 2363
rect 937 2329 947 2363
rect 893 2319 947 2329
rect 5309 2319 5363 2373
rect 1905 2271 1959 2281
rect 1905 2237 1915 2271
rect 1915 2237 1949 2271
rect 1949 2237 1959 2271
rect 1905 2227 1959 2237
rect 4205 2227 4259 2281
rect 5125 2271 5179 2281
rect 5125 2237 5135 2271
rect 5135 2237 5169 2271
rect 5169 2237 5179 2271
rect 5125 2227 5179 2237
rect 5309 2227 5363 2281
rect 2365 2135 2419 2189
rect 4665 2179 4719 2189
rect 4665 2145 4675 2179
rect 4675 2145 4709 2179
rect 4709 2145 4719 2179
rect 4665 2135 4719 2145
rect 6137 2179 6191 2189
rect 6137 2145 6147 2179
rect 6147 2145 6181 2179
rect 6181 2145 6191 2179
rect 6137 2135 6191 2145
rect 6413 2179 6467 2189
rect 6413 2145 6423 2179
rect 6423 2145 6457 2179
rect 6457 2145 6467 2179
rect 6413 2135 6467 2145
rect 1813 1951 1867 2005
rect 3653 1951 3707 2005
rect 4481 1951 4535 2005
rect 6321 1995 6375 2005
rect 6321 1961 6331 1995
rect 6331 1961 6365 1995
rect 6365 1961 6375 1995
rect 6321 1951 6375 1961
rect 985 1903 1039 1913
rect 985 1869 995 1903
rect 995 1869 1029 1903
rect 1029 1869 1039 1903
rect 985 1859 1039 1869
rect 1169 1903 1223 1913
rect 1169 1869 1179 1903
rect 1179 1869 1213 1903
rect 1213 1869 1223 1903
rect 1169 1859 1223 1869
rect 1813 1859 1867 1913
rect 6229 1903 6283 1913
rect 6229 1869 6239 1903
rect 6239 1869 6273 1903
rect 6273 1869 6283 1903
rect 6229 1859 6283 1869
rect 6229 1811 6283 1821
rect 6229 1777 6239 1811
rect 6239 1777 6273 1811
rect 6273 1777 6283 1811
rect 6229 1767 6283 1777
rect 7393 1629 7511 1683
rect 893 1399 947 1453
rect 1445 1399 1499 1453
rect 6413 1399 6467 1453
rect 7149 1399 7203 1453
rect 433 1351 487 1361
rect 433 1317 443 1351
rect 443 1317 477 1351
rect 477 1317 487 1351
rect 433 1307 487 1317
rect 1445 1307 1499 1361
rect 1813 1307 1867 1361
rect 2365 1307 2419 1361
rect 2917 1307 2971 1361
rect 3377 1307 3431 1361
rect 525 1259 579 1269
rect 525 1225 535 1259
rect 535 1225 569 1259
rect 569 1225 579 1259
rect 525 1215 579 1225
rect 6137 1351 6191 1361
rect 6137 1317 6147 1351
rect 6147 1317 6181 1351
rect 6181 1317 6191 1351
rect 6137 1307 6191 1317
rect 6413 1307 6467 1361
rect 7149 1307 7203 1361
rect 1813 1215 1867 1269
rect 1905 1167 1959 1177
rect 1905 1133 1915 1167
rect 1915 1133 1949 1167
rect 1949 1133 1959 1167
rect 1905 1123 1959 1133
rect 6505 1259 6559 1269
rect 6505 1225 6515 1259
rect 6515 1225 6549 1259
rect 6549 1225 6559 1259
rect 6505 1215 6559 1225
rect 5217 1031 5271 1085
rect 7057 983 7111 993
rect 7057 949 7067 983
rect 7067 949 7101 983
rect 7101 949 7111 983
rect 7057 939 7111 949
rect 217 801 335 855
rect 1077 615 1131 625
rect 1077 581 1087 615
rect 1087 581 1121 615
rect 1121 581 1131 615
rect 1077 571 1131 581
rect 1445 615 1499 625
rect 1445 581 1455 615
rect 1455 581 1489 615
rect 1489 581 1499 615
rect 1445 571 1499 581
rect 2549 571 2603 625
rect 5401 615 5455 625
rect 5401 581 5411 615
rect 5411 581 5445 615
rect 5445 581 5455 615
rect 5401 571 5455 581
rect 1905 523 1959 533
rect 1905 489 1915 523
rect 1915 489 1949 523
rect 1949 489 1959 523
rect 1905 479 1959 489
rect 2917 523 2971 533
rect 2917 489 2927 523
rect 2927 489 2961 523
rect 2961 489 2971 523
rect 2917 479 2971 489
rect 3193 523 3247 533
rect 3193 489 3203 523
rect 3203 489 3237 523
rect 3237 489 3247 523
rect 3193 479 3247 489
rect 65 387 119 441
rect 65 295 119 349
rect 2273 339 2327 349
rect 2273 305 2283 339
rect 2283 305 2317 339
rect 2317 305 2327 339
rect 2273 295 2327 305
rect 3285 339 3339 349
rect 3285 305 3295 339
rect 3295 305 3329 339
rect 3329 305 3339 339
rect 3285 295 3339 305
rect 4573 339 4627 349
rect 4573 305 4583 339
rect 4583 305 4617 339
rect 4617 305 4627 339
rect 4573 295 4627 305
rect 6505 247 6559 257
rect 6505 213 6515 247
rect 6515 213 6549 247
rect 6549 213 6559 247
rect 6505 203 6559 213
rect 7149 203 7203 257
rect 4205 111 4259 165
rect 7149 111 7203 165
rect 7393 8 7511 62
<< metal2 >>
rect 47 3122 137 3312
rect 65 3109 119 3122
rect 65 3017 119 3055
rect 65 2950 119 2963
rect 217 2511 335 3312
rect 7393 3304 7511 3312
rect 4019 3203 4077 3214
rect 4019 3134 4077 3145
rect 6229 3201 6283 3214
rect 4021 3017 4075 3134
rect 6229 3109 6283 3147
rect 6963 3203 7021 3214
rect 6963 3134 7021 3145
rect 4021 2955 4075 2963
rect 5399 3019 5457 3030
rect 5399 2950 5457 2961
rect 5859 3019 5917 3030
rect 5859 2950 5917 2961
rect 2917 2925 2971 2933
rect 2917 2846 2971 2871
rect 4297 2925 4351 2933
rect 4297 2846 4351 2871
rect 5401 2925 5455 2950
rect 5401 2863 5455 2871
rect 5861 2925 5915 2950
rect 5861 2863 5915 2871
rect 1169 2833 1223 2841
rect 1169 2662 1223 2779
rect 2455 2835 2513 2846
rect 2455 2766 2513 2777
rect 2915 2835 2973 2846
rect 2915 2766 2973 2777
rect 4295 2835 4353 2846
rect 4295 2766 4353 2777
rect 1167 2651 1225 2662
rect 1167 2582 1225 2593
rect 2457 2649 2511 2766
rect 4941 2741 4995 2749
rect 4941 2662 4995 2687
rect 5309 2741 5363 2754
rect 2457 2587 2511 2595
rect 4939 2651 4997 2662
rect 4939 2582 4997 2593
rect 5309 2649 5363 2687
rect 217 855 335 2457
rect 891 2375 949 2386
rect 891 2306 949 2317
rect 2363 2375 2421 2386
rect 2363 2306 2421 2317
rect 4203 2375 4261 2386
rect 4203 2306 4261 2317
rect 5309 2373 5363 2595
rect 1905 2281 1959 2289
rect 1905 2202 1959 2227
rect 1443 2191 1501 2202
rect 1443 2122 1501 2133
rect 1903 2191 1961 2202
rect 1903 2122 1961 2133
rect 2365 2189 2419 2306
rect 4205 2281 4259 2306
rect 4205 2219 4259 2227
rect 5125 2281 5179 2289
rect 5125 2202 5179 2227
rect 5309 2281 5363 2319
rect 5309 2214 5363 2227
rect 2365 2127 2419 2135
rect 3651 2191 3709 2202
rect 3651 2122 3709 2133
rect 4665 2189 4719 2197
rect 1167 2007 1225 2018
rect 1167 1938 1225 1949
rect 985 1913 1039 1921
rect 985 1834 1039 1859
rect 1169 1913 1223 1938
rect 1169 1851 1223 1859
rect 983 1823 1041 1834
rect 983 1754 1041 1765
rect 431 1547 489 1558
rect 431 1478 489 1489
rect 433 1361 487 1478
rect 893 1453 947 1461
rect 893 1374 947 1399
rect 1445 1453 1499 2122
rect 433 1299 487 1307
rect 891 1363 949 1374
rect 891 1294 949 1305
rect 1445 1361 1499 1399
rect 1445 1294 1499 1307
rect 1813 2005 1867 2018
rect 1813 1913 1867 1951
rect 3653 2005 3707 2122
rect 4665 2018 4719 2135
rect 5123 2191 5181 2202
rect 5123 2122 5181 2133
rect 6137 2189 6191 2197
rect 6137 2018 6191 2135
rect 3653 1943 3707 1951
rect 4481 2005 4535 2013
rect 1813 1361 1867 1859
rect 4481 1834 4535 1951
rect 4663 2007 4721 2018
rect 4663 1938 4721 1949
rect 6135 2007 6193 2018
rect 6135 1938 6193 1949
rect 6229 1913 6283 3055
rect 6505 3109 6559 3117
rect 6505 3030 6559 3055
rect 6503 3019 6561 3030
rect 6503 2950 6561 2961
rect 6871 3019 6929 3030
rect 6871 2950 6929 2961
rect 6873 2925 6927 2950
rect 6873 2863 6927 2871
rect 6411 2375 6469 2386
rect 6411 2306 6469 2317
rect 6413 2189 6467 2306
rect 6413 2127 6467 2135
rect 4479 1823 4537 1834
rect 4479 1754 4537 1765
rect 6229 1821 6283 1859
rect 6321 2005 6375 2013
rect 6321 1834 6375 1951
rect 6229 1754 6283 1767
rect 6319 1823 6377 1834
rect 6319 1754 6377 1765
rect 7393 1683 7511 3250
rect 6135 1547 6193 1558
rect 6135 1478 6193 1489
rect 525 1269 579 1277
rect 525 1190 579 1215
rect 1813 1269 1867 1307
rect 1813 1202 1867 1215
rect 2365 1361 2419 1369
rect 2365 1190 2419 1307
rect 2917 1361 2971 1369
rect 2917 1190 2971 1307
rect 3377 1361 3431 1369
rect 3377 1190 3431 1307
rect 6137 1361 6191 1478
rect 6137 1299 6191 1307
rect 6413 1453 6467 1466
rect 6413 1361 6467 1399
rect 7149 1453 7203 1466
rect 523 1179 581 1190
rect 523 1110 581 1121
rect 1905 1177 1959 1185
rect 1905 1006 1959 1123
rect 2363 1179 2421 1190
rect 2363 1110 2421 1121
rect 2915 1179 2973 1190
rect 2915 1110 2973 1121
rect 3375 1179 3433 1190
rect 3375 1110 3433 1121
rect 5215 1179 5273 1190
rect 5215 1110 5273 1121
rect 5217 1085 5271 1110
rect 5217 1023 5271 1031
rect 1903 995 1961 1006
rect 1903 926 1961 937
rect 65 441 119 454
rect 65 349 119 387
rect 65 282 119 295
rect 47 0 137 282
rect 217 0 335 801
rect 1075 719 1133 730
rect 1075 650 1133 661
rect 1443 719 1501 730
rect 1443 650 1501 661
rect 1903 719 1961 730
rect 1903 650 1961 661
rect 2547 719 2605 730
rect 2547 650 2605 661
rect 1077 625 1131 650
rect 1077 563 1131 571
rect 1445 625 1499 650
rect 1445 563 1499 571
rect 1905 533 1959 650
rect 2549 625 2603 650
rect 2549 563 2603 571
rect 5401 625 5455 633
rect 5401 546 5455 571
rect 6413 546 6467 1307
rect 6503 1363 6561 1374
rect 6503 1294 6561 1305
rect 7149 1361 7203 1399
rect 6505 1269 6559 1294
rect 6505 1207 6559 1215
rect 7055 1179 7113 1190
rect 7055 1110 7113 1121
rect 7057 993 7111 1110
rect 7057 931 7111 939
rect 1905 471 1959 479
rect 2271 535 2329 546
rect 2271 466 2329 477
rect 2915 535 2973 546
rect 2915 466 2973 477
rect 3193 533 3247 541
rect 2273 349 2327 466
rect 3193 362 3247 479
rect 3283 535 3341 546
rect 3283 466 3341 477
rect 5399 535 5457 546
rect 5399 466 5457 477
rect 6411 535 6469 546
rect 6411 466 6469 477
rect 2273 287 2327 295
rect 3191 351 3249 362
rect 3191 282 3249 293
rect 3285 349 3339 466
rect 3285 287 3339 295
rect 4203 351 4261 362
rect 4203 282 4261 293
rect 4573 349 4627 357
rect 4205 165 4259 282
rect 4573 178 4627 295
rect 6503 351 6561 362
rect 6503 282 6561 293
rect 6505 257 6559 282
rect 6505 195 6559 203
rect 7149 257 7203 1307
rect 4205 103 4259 111
rect 4571 167 4629 178
rect 4571 98 4629 109
rect 7149 165 7203 203
rect 7149 98 7203 111
rect 7393 62 7511 1629
rect 7393 0 7511 8
<< via2 >>
rect 4019 3145 4077 3203
rect 6963 3201 7021 3203
rect 6963 3147 6965 3201
rect 6965 3147 7019 3201
rect 7019 3147 7021 3201
rect 6963 3145 7021 3147
rect 5399 2961 5457 3019
rect 5859 2961 5917 3019
rect 2455 2777 2513 2835
rect 2915 2777 2973 2835
rect 4295 2777 4353 2835
rect 1167 2593 1225 2651
rect 4939 2593 4997 2651
rect 891 2373 949 2375
rect 891 2319 893 2373
rect 893 2319 947 2373
rect 947 2319 949 2373
rect 891 2317 949 2319
rect 2363 2317 2421 2375
rect 4203 2317 4261 2375
rect 1443 2133 1501 2191
rect 1903 2133 1961 2191
rect 3651 2133 3709 2191
rect 1167 1949 1225 2007
rect 983 1765 1041 1823
rect 431 1489 489 1547
rect 891 1305 949 1363
rect 5123 2133 5181 2191
rect 4663 1949 4721 2007
rect 6135 1949 6193 2007
rect 6503 2961 6561 3019
rect 6871 2961 6929 3019
rect 6411 2317 6469 2375
rect 4479 1765 4537 1823
rect 6319 1765 6377 1823
rect 6135 1489 6193 1547
rect 523 1121 581 1179
rect 2363 1121 2421 1179
rect 2915 1121 2973 1179
rect 3375 1121 3433 1179
rect 5215 1121 5273 1179
rect 1903 937 1961 995
rect 1075 661 1133 719
rect 1443 661 1501 719
rect 1903 661 1961 719
rect 2547 661 2605 719
rect 6503 1305 6561 1363
rect 7055 1121 7113 1179
rect 2271 477 2329 535
rect 2915 533 2973 535
rect 2915 479 2917 533
rect 2917 479 2971 533
rect 2971 479 2973 533
rect 2915 477 2973 479
rect 3283 477 3341 535
rect 5399 477 5457 535
rect 6411 477 6469 535
rect 3191 293 3249 351
rect 4203 293 4261 351
rect 6503 293 6561 351
rect 4571 109 4629 167
<< metal3 >>
rect 4014 3203 7026 3208
rect 4014 3145 4019 3203
rect 4077 3145 6963 3203
rect 7021 3145 7026 3203
rect 4014 3140 7026 3145
rect 0 3019 6934 3024
rect 0 2961 5399 3019
rect 5457 2961 5859 3019
rect 5917 2961 6503 3019
rect 6561 2961 6871 3019
rect 6929 2961 6934 3019
rect 0 2956 6934 2961
rect 0 2835 4358 2840
rect 0 2777 2455 2835
rect 2513 2777 2915 2835
rect 2973 2777 4295 2835
rect 4353 2777 4358 2835
rect 0 2772 4358 2777
rect 1162 2651 5002 2656
rect 1162 2593 1167 2651
rect 1225 2593 4939 2651
rect 4997 2593 5002 2651
rect 1162 2588 5002 2593
rect 886 2375 2518 2380
rect 886 2317 891 2375
rect 949 2317 2363 2375
rect 2421 2317 2518 2375
rect 886 2312 2518 2317
rect 4106 2375 6474 2380
rect 4106 2317 4203 2375
rect 4261 2317 6411 2375
rect 6469 2317 6474 2375
rect 4106 2312 6474 2317
rect 1438 2191 5186 2196
rect 1438 2133 1443 2191
rect 1501 2133 1903 2191
rect 1961 2133 3651 2191
rect 3709 2133 5123 2191
rect 5181 2133 5186 2191
rect 1438 2128 5186 2133
rect 0 2007 6198 2012
rect 0 1949 1167 2007
rect 1225 1949 4663 2007
rect 4721 1949 6135 2007
rect 6193 1949 6198 2007
rect 0 1944 6198 1949
rect 978 1823 6382 1828
rect 978 1765 983 1823
rect 1041 1765 4479 1823
rect 4537 1765 6319 1823
rect 6377 1765 6382 1823
rect 978 1760 6382 1765
rect 426 1547 6198 1552
rect 426 1489 431 1547
rect 489 1489 6135 1547
rect 6193 1489 6198 1547
rect 426 1484 6198 1489
rect 794 1363 6566 1368
rect 794 1305 891 1363
rect 949 1305 6503 1363
rect 6561 1305 6566 1363
rect 794 1300 6566 1305
rect 518 1179 3070 1184
rect 518 1121 523 1179
rect 581 1121 2363 1179
rect 2421 1121 2915 1179
rect 2973 1121 3070 1179
rect 518 1116 3070 1121
rect 3278 1179 7118 1184
rect 3278 1121 3375 1179
rect 3433 1121 5215 1179
rect 5273 1121 7055 1179
rect 7113 1121 7118 1179
rect 3278 1116 7118 1121
rect 0 995 1966 1000
rect 0 937 1903 995
rect 1961 937 1966 995
rect 0 932 1966 937
rect 1070 719 2702 724
rect 1070 661 1075 719
rect 1133 661 1443 719
rect 1501 661 1903 719
rect 1961 661 2547 719
rect 2605 661 2702 719
rect 1070 656 2702 661
rect 2266 535 2978 540
rect 2266 477 2271 535
rect 2329 477 2915 535
rect 2973 477 2978 535
rect 2266 472 2978 477
rect 3278 535 6474 540
rect 3278 477 3283 535
rect 3341 477 5399 535
rect 5457 477 6411 535
rect 6469 477 6474 535
rect 3278 472 6474 477
rect 0 351 6566 356
rect 0 293 3191 351
rect 3249 293 4203 351
rect 4261 293 6503 351
rect 6561 293 6566 351
rect 0 288 6566 293
rect 0 167 4634 172
rect 0 109 4571 167
rect 4629 109 4634 167
rect 0 104 4634 109
use umpa_end  fill_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_1
timestamp 0
transform 1 0 92 0 1 0
box 0 -48 276 876
use umpa_tap  fill_0_39
timestamp 0
transform 1 0 3588 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_42
timestamp 0
transform 1 0 3864 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_43
timestamp 0
transform 1 0 3956 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_44
timestamp 0
transform 1 0 4048 0 1 0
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
use umpa_tap  fill_0_80
timestamp 0
transform 1 0 7360 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_83
timestamp 0
transform 1 0 7636 0 1 0
box 0 -48 92 876
use umpa_end  fill_1_0
timestamp 0
transform 1 0 0 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_1
timestamp 0
transform 1 0 92 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_28
timestamp 0
transform 1 0 2576 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_29
timestamp 0
transform 1 0 2668 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_30
timestamp 0
transform 1 0 2760 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_43
timestamp 0
transform 1 0 3956 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_63
timestamp 0
transform 1 0 5796 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_80
timestamp 0
transform 1 0 7360 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_83
timestamp 0
transform 1 0 7636 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_2_0
timestamp 0
transform 1 0 0 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_1
timestamp 0
transform 1 0 92 0 1 1656
box 0 -48 276 876
use umpa_tap  fill_2_46
timestamp 0
transform 1 0 4232 0 1 1656
box 0 -48 276 876
use umpa_tap  fill_2_80
timestamp 0
transform 1 0 7360 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_83
timestamp 0
transform 1 0 7636 0 1 1656
box 0 -48 92 876
use umpa_end  fill_3_0
timestamp 0
transform 1 0 0 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_1
timestamp 0
transform 1 0 92 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_40
timestamp 0
transform 1 0 3680 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_79
timestamp 0
transform 1 0 7268 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_80
timestamp 0
transform 1 0 7360 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_83
timestamp 0
transform 1 0 7636 0 -1 3312
box 0 -48 92 876
use umpa_inv_x1  i_A0_b
timestamp 0
transform -1 0 4508 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_A1_b
timestamp 0
transform -1 0 2576 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A2_b
timestamp 0
transform -1 0 4876 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A3_b
timestamp 0
transform 1 0 2208 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_B0_b
timestamp 0
transform -1 0 2208 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_B1_b
timestamp 0
transform -1 0 4600 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B2_b
timestamp 0
transform 1 0 4692 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B3_b
timestamp 0
transform 1 0 6348 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_C0_b
timestamp 0
transform 1 0 2024 0 1 0
box 0 -48 368 876
use umpa_rinv_x2  i_C4
timestamp 0
transform 1 0 1012 0 -1 3312
box 0 -48 1012 876
use umpa_rinv_x1  i_n3_b
timestamp 0
transform 1 0 368 0 -1 3312
box 0 -48 828 876
use umpa_inv_x1  i_n6_b
timestamp 0
transform -1 0 736 0 1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n7_b
timestamp 0
transform 1 0 6532 0 1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n8_b
timestamp 0
transform -1 0 2760 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_n12_b_b
timestamp 0
transform 1 0 1472 0 -1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n13_b
timestamp 0
transform -1 0 5796 0 -1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n16_b
timestamp 0
transform -1 0 5428 0 1 0
box 0 -48 368 876
use umpa_rinv_x1  i_n17_b
timestamp 0
transform -1 0 6072 0 1 0
box 0 -48 828 876
use umpa_inv_x1  i_n18_b
timestamp 0
transform 1 0 4692 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S0
timestamp 0
transform 1 0 4324 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S1
timestamp 0
transform -1 0 2208 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S2
timestamp 0
transform 1 0 1380 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S3
timestamp 0
transform -1 0 2392 0 -1 3312
box 0 -48 368 876
use umpa_tie  tie0
timestamp 0
transform 1 0 368 0 1 0
box 0 -48 552 876
use umpa_tie  tie1
timestamp 0
transform 1 0 4416 0 -1 1656
box 0 -48 552 876
use umpa_tie  tie2
timestamp 0
transform 1 0 2576 0 1 1656
box 0 -48 552 876
use umpa_tie  tie3
timestamp 0
transform -1 0 6532 0 -1 3312
box 0 -48 552 876
use umpa_n1bsb  x1b
timestamp 0
transform 1 0 2576 0 -1 3312
box 0 -48 1104 876
use umpa_n1bsb  x2b
timestamp 0
transform 1 0 3956 0 -1 3312
box 0 -48 1104 876
use umpa_n1sb  x3
timestamp 0
transform 1 0 5060 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x4
timestamp 0
transform -1 0 7268 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x5
timestamp 0
transform 1 0 5428 0 -1 3312
box 0 -48 552 876
use umpa_c1sb  x6
timestamp 0
transform 1 0 736 0 1 1656
box 0 -48 644 876
use umpa_n1sb  x7
timestamp 0
transform -1 0 6532 0 1 1656
box 0 -48 552 876
use umpa_c1sb  x8
timestamp 0
transform 1 0 1748 0 1 1656
box 0 -48 644 876
use umpa_n1bsb  x9b
timestamp 0
transform 1 0 3128 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x10b
timestamp 0
transform 1 0 5060 0 1 1656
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
transform -1 0 7360 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x14
timestamp 0
transform 1 0 5888 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x15
timestamp 0
transform 1 0 6256 0 -1 1656
box 0 -48 552 876
use umpa_c1sb  x16
timestamp 0
transform 1 0 6072 0 1 0
box 0 -48 644 876
use umpa_n1sb  x17
timestamp 0
transform -1 0 3588 0 1 0
box 0 -48 552 876
use umpa_c1sb  x18
timestamp 0
transform 1 0 2392 0 1 0
box 0 -48 644 876
use umpa_n1sb  x19
timestamp 0
transform 1 0 920 0 1 0
box 0 -48 552 876
use umpa_n1sb  x20
timestamp 0
transform 1 0 1288 0 1 0
box 0 -48 552 876
<< labels >>
flabel metal2 7393 1629 7511 1683 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal2 217 1629 335 1683 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel metal3 0 288 68 356 0 FreeSans 160 0 0 0 A0
port 3 nsew signal input
flabel metal1 0 663 54 717 0 FreeSans 160 0 0 0 B0
port 4 nsew signal input
flabel metal3 0 104 68 172 0 FreeSans 160 0 0 0 S0
port 5 nsew signal output
flabel metal1 0 1031 54 1085 0 FreeSans 160 0 0 0 A1
port 6 nsew signal input
flabel metal1 0 1491 54 1545 0 FreeSans 160 0 0 0 B1
port 7 nsew signal input
flabel metal3 0 932 68 1000 0 FreeSans 160 0 0 0 S1
port 8 nsew signal output
flabel metal3 0 1944 68 2012 0 FreeSans 160 0 0 0 A2
port 9 nsew signal input
flabel metal1 0 2043 54 2097 0 FreeSans 160 0 0 0 B2
port 10 nsew signal input
flabel metal1 0 2135 54 2189 0 FreeSans 160 0 0 0 S2
port 11 nsew signal output
flabel metal3 0 2772 68 2840 0 FreeSans 160 0 0 0 A3
port 12 nsew signal input
flabel metal3 0 2956 68 3024 0 FreeSans 160 0 0 0 B3
port 13 nsew signal input
flabel metal1 0 2595 54 2649 0 FreeSans 160 0 0 0 S3
port 14 nsew signal output
flabel metal2 47 0 137 282 0 FreeSans 160 0 0 0 C0
port 15 nsew signal input
flabel metal2 47 3122 137 3312 0 FreeSans 160 0 0 0 C4
port 16 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 7728 3312
<< end >>
