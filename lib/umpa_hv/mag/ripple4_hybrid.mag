magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 8988 4620
<< viali >>
rect 811 3157 845 3191
rect 1731 3157 1765 3191
rect 2007 3157 2041 3191
rect 3111 3157 3145 3191
rect 4307 3157 4341 3191
rect 4675 3157 4709 3191
rect 6699 3157 6733 3191
rect 535 3065 569 3099
rect 811 3065 845 3099
rect 1639 3065 1673 3099
rect 2007 3065 2041 3099
rect 2559 3065 2593 3099
rect 3111 3065 3145 3099
rect 4123 3065 4157 3099
rect 4307 3065 4341 3099
rect 4491 3065 4525 3099
rect 4675 3065 4709 3099
rect 5043 3065 5077 3099
rect 5227 3065 5261 3099
rect 6331 3065 6365 3099
rect 6699 3065 6733 3099
rect 535 2973 569 3007
rect 2559 2973 2593 3007
rect 3203 2973 3237 3007
rect 4491 2973 4525 3007
rect 5043 2973 5077 3007
rect 5227 2973 5261 3007
rect 5411 2973 5445 3007
rect 6055 2973 6089 3007
rect 6331 2973 6365 3007
rect 2927 2881 2961 2915
rect 4399 2881 4433 2915
rect 4767 2881 4801 2915
rect 5135 2881 5169 2915
rect 5411 2881 5445 2915
rect 5595 2881 5629 2915
rect 6055 2881 6089 2915
rect 6423 2881 6457 2915
rect 2927 2789 2961 2823
rect 4215 2789 4249 2823
rect 4399 2789 4433 2823
rect 4583 2789 4617 2823
rect 4767 2789 4801 2823
rect 5135 2789 5169 2823
rect 5319 2789 5353 2823
rect 443 2697 477 2731
rect 1915 2697 1949 2731
rect 2835 2697 2869 2731
rect 4215 2697 4249 2731
rect 4583 2697 4617 2731
rect 5319 2697 5353 2731
rect 5687 2697 5721 2731
rect 5963 2697 5997 2731
rect 6607 2697 6641 2731
rect 7251 2697 7285 2731
rect 443 2605 477 2639
rect 719 2605 753 2639
rect 2835 2605 2869 2639
rect 4859 2605 4893 2639
rect 5963 2605 5997 2639
rect 627 2329 661 2363
rect 903 2329 937 2363
rect 1455 2329 1489 2363
rect 1731 2329 1765 2363
rect 1915 2329 1949 2363
rect 2559 2329 2593 2363
rect 2835 2329 2869 2363
rect 4307 2329 4341 2363
rect 6055 2329 6089 2363
rect 7067 2329 7101 2363
rect 719 2237 753 2271
rect 903 2237 937 2271
rect 1455 2237 1489 2271
rect 1731 2237 1765 2271
rect 1915 2237 1949 2271
rect 2099 2237 2133 2271
rect 2559 2237 2593 2271
rect 2927 2237 2961 2271
rect 4307 2237 4341 2271
rect 7067 2237 7101 2271
rect 535 2145 569 2179
rect 719 2145 753 2179
rect 1363 2145 1397 2179
rect 2099 2145 2133 2179
rect 2283 2145 2317 2179
rect 4399 2145 4433 2179
rect 5227 2145 5261 2179
rect 5595 2145 5629 2179
rect 5963 2145 5997 2179
rect 6975 2145 7009 2179
rect 1087 2053 1121 2087
rect 1363 2053 1397 2087
rect 1823 2053 1857 2087
rect 5227 2053 5261 2087
rect 6975 2053 7009 2087
rect 7159 2053 7193 2087
rect 1087 1961 1121 1995
rect 2375 1961 2409 1995
rect 3203 1961 3237 1995
rect 5503 1961 5537 1995
rect 6331 1961 6365 1995
rect 6883 1961 6917 1995
rect 811 1869 845 1903
rect 1179 1869 1213 1903
rect 2007 1869 2041 1903
rect 2651 1869 2685 1903
rect 3203 1869 3237 1903
rect 3755 1869 3789 1903
rect 5135 1869 5169 1903
rect 5503 1869 5537 1903
rect 6239 1869 6273 1903
rect 6883 1869 6917 1903
rect 7251 1869 7285 1903
rect 1179 1777 1213 1811
rect 2651 1777 2685 1811
rect 3111 1777 3145 1811
rect 3755 1777 3789 1811
rect 7251 1777 7285 1811
rect 443 1501 477 1535
rect 1363 1501 1397 1535
rect 1915 1501 1949 1535
rect 2467 1501 2501 1535
rect 5779 1501 5813 1535
rect 6607 1501 6641 1535
rect 443 1409 477 1443
rect 719 1409 753 1443
rect 1363 1409 1397 1443
rect 4859 1409 4893 1443
rect 5595 1409 5629 1443
rect 5779 1409 5813 1443
rect 6607 1409 6641 1443
rect 719 1317 753 1351
rect 1271 1317 1305 1351
rect 2375 1317 2409 1351
rect 3019 1317 3053 1351
rect 4491 1317 4525 1351
rect 4675 1317 4709 1351
rect 4859 1317 4893 1351
rect 5043 1317 5077 1351
rect 5595 1317 5629 1351
rect 811 1225 845 1259
rect 1087 1225 1121 1259
rect 2191 1225 2225 1259
rect 2375 1225 2409 1259
rect 3019 1225 3053 1259
rect 4399 1225 4433 1259
rect 5043 1225 5077 1259
rect 5227 1225 5261 1259
rect 5411 1225 5445 1259
rect 6239 1225 6273 1259
rect 535 1133 569 1167
rect 811 1133 845 1167
rect 1087 1133 1121 1167
rect 2191 1133 2225 1167
rect 4215 1133 4249 1167
rect 4399 1133 4433 1167
rect 4767 1133 4801 1167
rect 5135 1133 5169 1167
rect 5411 1133 5445 1167
rect 5687 1133 5721 1167
rect 5963 1133 5997 1167
rect 6331 1133 6365 1167
rect 6699 1133 6733 1167
rect 4215 1041 4249 1075
rect 4767 1041 4801 1075
rect 5135 1041 5169 1075
rect 5687 1041 5721 1075
rect 5871 1041 5905 1075
rect 995 949 1029 983
rect 2099 949 2133 983
rect 4123 949 4157 983
rect 4951 949 4985 983
rect 5319 949 5353 983
rect 5871 949 5905 983
rect 811 673 845 707
rect 1271 673 1305 707
rect 1823 673 1857 707
rect 2651 673 2685 707
rect 5411 673 5445 707
rect 5779 673 5813 707
rect 6607 673 6641 707
rect 7067 673 7101 707
rect 535 581 569 615
rect 811 581 845 615
rect 1087 581 1121 615
rect 1363 581 1397 615
rect 1823 581 1857 615
rect 2099 581 2133 615
rect 2283 581 2317 615
rect 2651 581 2685 615
rect 4583 581 4617 615
rect 5135 581 5169 615
rect 5411 581 5445 615
rect 5779 581 5813 615
rect 6607 581 6641 615
rect 7067 581 7101 615
rect 535 489 569 523
rect 1087 489 1121 523
rect 1915 489 1949 523
rect 2099 489 2133 523
rect 2283 489 2317 523
rect 2927 489 2961 523
rect 4583 489 4617 523
rect 4859 489 4893 523
rect 5135 489 5169 523
rect 5503 489 5537 523
rect 5687 489 5721 523
rect 7251 489 7285 523
rect 1731 397 1765 431
rect 2375 397 2409 431
rect 5503 397 5537 431
rect 5687 397 5721 431
rect 5871 397 5905 431
rect 6515 397 6549 431
rect 6975 397 7009 431
rect 7251 397 7285 431
rect 443 305 477 339
rect 2375 305 2409 339
rect 2835 305 2869 339
rect 4491 305 4525 339
rect 5871 305 5905 339
rect 6515 305 6549 339
rect 7159 305 7193 339
rect 443 213 477 247
rect 719 213 753 247
rect 1179 213 1213 247
rect 2007 213 2041 247
rect 2559 213 2593 247
rect 4491 213 4525 247
rect 4951 213 4985 247
rect 5227 213 5261 247
rect 5595 213 5629 247
rect 6883 213 6917 247
rect 719 121 753 155
rect 4951 121 4985 155
rect 5319 121 5353 155
rect 6883 121 6917 155
<< metal1 >>
rect 7385 3304 7519 3312
rect 7385 3250 7393 3304
rect 7511 3250 7519 3304
rect 7385 3242 7519 3250
rect 57 3147 65 3201
rect 119 3191 863 3201
rect 119 3157 811 3191
rect 845 3157 863 3191
rect 119 3147 863 3157
rect 1713 3191 1813 3201
rect 1713 3157 1731 3191
rect 1765 3157 1813 3191
rect 1713 3147 1813 3157
rect 1867 3147 1875 3201
rect 1989 3191 4359 3201
rect 1989 3157 2007 3191
rect 2041 3157 3111 3191
rect 3145 3157 4307 3191
rect 4341 3157 4359 3191
rect 1989 3147 4359 3157
rect 4657 3191 6751 3201
rect 4657 3157 4675 3191
rect 4709 3157 6699 3191
rect 6733 3157 6751 3191
rect 4657 3147 6751 3157
rect 57 3109 127 3147
rect 57 3055 65 3109
rect 119 3055 127 3109
rect 519 3099 585 3109
rect 519 3065 535 3099
rect 569 3065 585 3099
rect 519 3017 585 3065
rect 795 3099 861 3147
rect 795 3065 811 3099
rect 845 3065 861 3099
rect 795 3055 861 3065
rect 1621 3055 1629 3109
rect 1683 3055 1691 3109
rect 1991 3099 2057 3147
rect 1991 3065 2007 3099
rect 2041 3065 2057 3099
rect 1991 3055 2057 3065
rect 2543 3099 2609 3109
rect 2543 3065 2559 3099
rect 2593 3065 2609 3099
rect 2543 3017 2609 3065
rect 3095 3099 3161 3147
rect 3095 3065 3111 3099
rect 3145 3065 3161 3099
rect 3095 3055 3161 3065
rect 3829 3055 3837 3109
rect 3891 3055 3899 3109
rect 4105 3055 4113 3109
rect 4167 3055 4175 3109
rect 4291 3099 4357 3147
rect 4291 3065 4307 3099
rect 4341 3065 4357 3099
rect 4291 3055 4357 3065
rect 4475 3099 4541 3109
rect 4475 3065 4491 3099
rect 4525 3065 4541 3099
rect 3829 3017 3899 3055
rect 4475 3017 4541 3065
rect 4659 3099 4725 3147
rect 4659 3065 4675 3099
rect 4709 3065 4725 3099
rect 4659 3055 4725 3065
rect 5027 3099 5093 3109
rect 5027 3065 5043 3099
rect 5077 3065 5093 3099
rect 5027 3017 5093 3065
rect 5209 3099 6383 3109
rect 5209 3065 5227 3099
rect 5261 3065 6331 3099
rect 6365 3065 6383 3099
rect 5209 3055 6383 3065
rect 6683 3099 6749 3147
rect 6683 3065 6699 3099
rect 6733 3065 6749 3099
rect 6683 3055 6749 3065
rect 517 3007 2611 3017
rect 517 2973 535 3007
rect 569 2973 2559 3007
rect 2593 2973 2611 3007
rect 517 2963 2611 2973
rect 3185 2963 3193 3017
rect 3247 2963 3255 3017
rect 3829 2963 3837 3017
rect 3891 3007 5095 3017
rect 3891 2973 4491 3007
rect 4525 2973 5043 3007
rect 5077 2973 5095 3007
rect 3891 2963 5095 2973
rect 5211 3007 5277 3055
rect 5211 2973 5227 3007
rect 5261 2973 5277 3007
rect 5211 2963 5277 2973
rect 5393 3007 6107 3017
rect 5393 2973 5411 3007
rect 5445 2973 6055 3007
rect 6089 2973 6107 3007
rect 5393 2963 6107 2973
rect 6315 3007 6381 3055
rect 6315 2973 6331 3007
rect 6365 2973 6381 3007
rect 6315 2963 6381 2973
rect 0 2915 5187 2925
rect 0 2881 2927 2915
rect 2961 2881 4399 2915
rect 4433 2881 4767 2915
rect 4801 2881 5135 2915
rect 5169 2881 5187 2915
rect 0 2871 5187 2881
rect 5395 2915 5461 2963
rect 5395 2881 5411 2915
rect 5445 2881 5461 2915
rect 5395 2871 5461 2881
rect 5577 2871 5585 2925
rect 5639 2871 5647 2925
rect 6039 2915 6105 2963
rect 6039 2881 6055 2915
rect 6089 2881 6105 2915
rect 6039 2871 6105 2881
rect 6313 2871 6321 2925
rect 6375 2915 6475 2925
rect 6375 2881 6423 2915
rect 6457 2881 6475 2915
rect 6375 2871 6475 2881
rect 2911 2823 2977 2871
rect 2911 2789 2927 2823
rect 2961 2789 2977 2823
rect 2911 2779 2977 2789
rect 4199 2823 4265 2833
rect 4199 2789 4215 2823
rect 4249 2789 4265 2823
rect 4199 2741 4265 2789
rect 4383 2823 4449 2871
rect 4383 2789 4399 2823
rect 4433 2789 4449 2823
rect 4383 2779 4449 2789
rect 4567 2823 4633 2833
rect 4567 2789 4583 2823
rect 4617 2789 4633 2823
rect 4567 2741 4633 2789
rect 4751 2823 4817 2871
rect 4751 2789 4767 2823
rect 4801 2789 4817 2823
rect 4751 2779 4817 2789
rect 5119 2823 5185 2871
rect 5119 2789 5135 2823
rect 5169 2789 5185 2823
rect 5119 2779 5185 2789
rect 5303 2823 5369 2833
rect 5303 2789 5319 2823
rect 5353 2789 5369 2823
rect 5303 2741 5369 2789
rect 427 2731 493 2741
rect 427 2697 443 2731
rect 477 2697 493 2731
rect 427 2649 493 2697
rect 1897 2687 1905 2741
rect 1959 2687 1967 2741
rect 2817 2731 5371 2741
rect 2817 2697 2835 2731
rect 2869 2697 4215 2731
rect 4249 2697 4583 2731
rect 4617 2697 5319 2731
rect 5353 2697 5371 2731
rect 2817 2687 5371 2697
rect 5669 2731 5769 2741
rect 5669 2697 5687 2731
rect 5721 2697 5769 2731
rect 5669 2687 5769 2697
rect 5823 2687 5831 2741
rect 5947 2731 6013 2741
rect 5947 2697 5963 2731
rect 5997 2697 6013 2731
rect 0 2639 495 2649
rect 0 2605 443 2639
rect 477 2605 495 2639
rect 0 2595 495 2605
rect 701 2639 801 2649
rect 701 2605 719 2639
rect 753 2605 801 2639
rect 701 2595 801 2605
rect 855 2595 863 2649
rect 2819 2639 2885 2687
rect 5947 2649 6013 2697
rect 6497 2687 6505 2741
rect 6559 2731 6659 2741
rect 6559 2697 6607 2731
rect 6641 2697 6659 2731
rect 6559 2687 6659 2697
rect 7233 2687 7241 2741
rect 7295 2687 7303 2741
rect 2819 2605 2835 2639
rect 2869 2605 2885 2639
rect 2819 2595 2885 2605
rect 4841 2639 6015 2649
rect 4841 2605 4859 2639
rect 4893 2605 5963 2639
rect 5997 2605 6015 2639
rect 4841 2595 6015 2605
rect 609 2363 709 2373
rect 609 2329 627 2363
rect 661 2329 709 2363
rect 609 2319 709 2329
rect 763 2319 771 2373
rect 885 2363 1077 2373
rect 885 2329 903 2363
rect 937 2329 1077 2363
rect 885 2319 1077 2329
rect 1131 2319 1139 2373
rect 703 2271 769 2281
rect 703 2237 719 2271
rect 753 2237 769 2271
rect 703 2189 769 2237
rect 887 2271 953 2319
rect 887 2237 903 2271
rect 937 2237 953 2271
rect 887 2227 953 2237
rect 1069 2281 1139 2319
rect 1439 2363 1505 2373
rect 1439 2329 1455 2363
rect 1489 2329 1505 2363
rect 1439 2281 1505 2329
rect 1715 2363 1781 2373
rect 1715 2329 1731 2363
rect 1765 2329 1781 2363
rect 1715 2281 1781 2329
rect 1897 2363 2611 2373
rect 1897 2329 1915 2363
rect 1949 2329 2559 2363
rect 2593 2329 2611 2363
rect 1897 2319 2611 2329
rect 2817 2363 2917 2373
rect 2817 2329 2835 2363
rect 2869 2329 2917 2363
rect 2817 2319 2917 2329
rect 2971 2319 2979 2373
rect 4291 2363 4357 2373
rect 4291 2329 4307 2363
rect 4341 2329 4357 2363
rect 1069 2227 1077 2281
rect 1131 2227 1139 2281
rect 1437 2271 1783 2281
rect 1437 2237 1455 2271
rect 1489 2237 1731 2271
rect 1765 2237 1783 2271
rect 1437 2227 1783 2237
rect 1899 2271 1965 2319
rect 1899 2237 1915 2271
rect 1949 2237 1965 2271
rect 1899 2227 1965 2237
rect 2083 2271 2149 2281
rect 2083 2237 2099 2271
rect 2133 2237 2149 2271
rect 2083 2189 2149 2237
rect 2543 2271 2609 2319
rect 4291 2281 4357 2329
rect 6037 2319 6045 2373
rect 6099 2319 6107 2373
rect 7051 2363 7117 2373
rect 7051 2329 7067 2363
rect 7101 2329 7117 2363
rect 7051 2281 7117 2329
rect 2543 2237 2559 2271
rect 2593 2237 2609 2271
rect 2543 2227 2609 2237
rect 2909 2271 3009 2281
rect 2909 2237 2927 2271
rect 2961 2237 3009 2271
rect 2909 2227 3009 2237
rect 3063 2227 3071 2281
rect 3829 2227 3837 2281
rect 3891 2271 7119 2281
rect 3891 2237 4307 2271
rect 4341 2237 7067 2271
rect 7101 2237 7119 2271
rect 3891 2227 7119 2237
rect 3829 2189 3899 2227
rect 517 2135 525 2189
rect 579 2135 587 2189
rect 701 2179 2151 2189
rect 701 2145 719 2179
rect 753 2145 1363 2179
rect 1397 2145 2099 2179
rect 2133 2145 2151 2179
rect 701 2135 2151 2145
rect 2265 2179 2365 2189
rect 2265 2145 2283 2179
rect 2317 2145 2365 2179
rect 2265 2135 2365 2145
rect 2419 2135 2427 2189
rect 3829 2135 3837 2189
rect 3891 2135 3899 2189
rect 4197 2135 4205 2189
rect 4259 2179 4451 2189
rect 4259 2145 4399 2179
rect 4433 2145 4451 2179
rect 4259 2135 4451 2145
rect 5211 2179 5277 2189
rect 5211 2145 5227 2179
rect 5261 2145 5277 2179
rect 0 2087 1139 2097
rect 0 2053 1087 2087
rect 1121 2053 1139 2087
rect 0 2043 1139 2053
rect 1347 2087 1413 2135
rect 5211 2097 5277 2145
rect 5577 2179 6015 2189
rect 5577 2145 5595 2179
rect 5629 2145 5963 2179
rect 5997 2145 6015 2179
rect 5577 2135 6015 2145
rect 6959 2179 7025 2189
rect 6959 2145 6975 2179
rect 7009 2145 7025 2179
rect 6959 2097 7025 2145
rect 1347 2053 1363 2087
rect 1397 2053 1413 2087
rect 1347 2043 1413 2053
rect 1805 2087 7027 2097
rect 1805 2053 1823 2087
rect 1857 2053 5227 2087
rect 5261 2053 6975 2087
rect 7009 2053 7027 2087
rect 1805 2043 7027 2053
rect 7141 2043 7149 2097
rect 7203 2043 7211 2097
rect 1071 1995 1137 2043
rect 1071 1961 1087 1995
rect 1121 1961 1137 1995
rect 1071 1951 1137 1961
rect 2265 1951 2273 2005
rect 2327 1995 2427 2005
rect 2327 1961 2375 1995
rect 2409 1961 2427 1995
rect 2327 1951 2427 1961
rect 3185 1995 5555 2005
rect 3185 1961 3203 1995
rect 3237 1961 5503 1995
rect 5537 1961 5555 1995
rect 3185 1951 5555 1961
rect 6313 1951 6321 2005
rect 6375 1951 6383 2005
rect 6867 1995 6933 2005
rect 6867 1961 6883 1995
rect 6917 1961 6933 1995
rect 793 1859 801 1913
rect 855 1859 863 1913
rect 1163 1903 1229 1913
rect 1163 1869 1179 1903
rect 1213 1869 1229 1903
rect 1163 1821 1229 1869
rect 1989 1859 1997 1913
rect 2051 1859 2059 1913
rect 2635 1903 2701 1913
rect 2635 1869 2651 1903
rect 2685 1869 2701 1903
rect 2635 1821 2701 1869
rect 3187 1903 3253 1951
rect 3187 1869 3203 1903
rect 3237 1869 3253 1903
rect 3187 1859 3253 1869
rect 3739 1903 3805 1913
rect 3739 1869 3755 1903
rect 3789 1869 3805 1903
rect 3739 1821 3805 1869
rect 5025 1859 5033 1913
rect 5087 1903 5187 1913
rect 5087 1869 5135 1903
rect 5169 1869 5187 1903
rect 5087 1859 5187 1869
rect 5487 1903 5553 1951
rect 6867 1913 6933 1961
rect 5487 1869 5503 1903
rect 5537 1869 5553 1903
rect 5487 1859 5553 1869
rect 6221 1859 6229 1913
rect 6283 1859 6291 1913
rect 6865 1903 6935 1913
rect 6865 1869 6883 1903
rect 6917 1869 6935 1903
rect 6865 1859 6935 1869
rect 7235 1903 7301 1913
rect 7235 1869 7251 1903
rect 7285 1869 7301 1903
rect 7235 1821 7301 1869
rect 1161 1811 2703 1821
rect 1161 1777 1179 1811
rect 1213 1777 2651 1811
rect 2685 1777 2703 1811
rect 1161 1767 2703 1777
rect 3093 1767 3101 1821
rect 3155 1767 3163 1821
rect 3737 1811 7303 1821
rect 3737 1777 3755 1811
rect 3789 1777 7251 1811
rect 7285 1777 7303 1811
rect 3737 1767 7303 1777
rect 425 1535 1077 1545
rect 425 1501 443 1535
rect 477 1501 1077 1535
rect 425 1491 1077 1501
rect 1131 1491 1139 1545
rect 427 1443 493 1491
rect 1069 1453 1139 1491
rect 1347 1535 1413 1545
rect 1347 1501 1363 1535
rect 1397 1501 1413 1535
rect 1347 1453 1413 1501
rect 1805 1491 1813 1545
rect 1867 1535 1967 1545
rect 1867 1501 1915 1535
rect 1949 1501 1967 1535
rect 1867 1491 1967 1501
rect 2449 1535 6659 1545
rect 2449 1501 2467 1535
rect 2501 1501 5779 1535
rect 5813 1501 6607 1535
rect 6641 1501 6659 1535
rect 2449 1491 6659 1501
rect 427 1409 443 1443
rect 477 1409 493 1443
rect 427 1399 493 1409
rect 703 1443 769 1453
rect 703 1409 719 1443
rect 753 1409 769 1443
rect 703 1361 769 1409
rect 1069 1399 1077 1453
rect 1131 1399 1139 1453
rect 1345 1443 4911 1453
rect 1345 1409 1363 1443
rect 1397 1409 4859 1443
rect 4893 1409 4911 1443
rect 1345 1399 4911 1409
rect 5579 1443 5645 1453
rect 5579 1409 5595 1443
rect 5629 1409 5645 1443
rect 0 1351 2427 1361
rect 0 1317 719 1351
rect 753 1317 1271 1351
rect 1305 1317 2375 1351
rect 2409 1317 2427 1351
rect 0 1307 2427 1317
rect 3003 1351 3069 1361
rect 3003 1317 3019 1351
rect 3053 1317 3069 1351
rect 793 1259 2243 1269
rect 793 1225 811 1259
rect 845 1225 1087 1259
rect 1121 1225 2191 1259
rect 2225 1225 2243 1259
rect 793 1215 2243 1225
rect 2359 1259 2425 1307
rect 3003 1269 3069 1317
rect 4473 1307 4481 1361
rect 4535 1307 4543 1361
rect 4657 1307 4665 1361
rect 4719 1307 4727 1361
rect 4843 1351 4909 1399
rect 5579 1361 5645 1409
rect 5763 1443 5829 1491
rect 5763 1409 5779 1443
rect 5813 1409 5829 1443
rect 5763 1399 5829 1409
rect 6405 1399 6413 1453
rect 6467 1399 6475 1453
rect 6591 1443 6657 1491
rect 6591 1409 6607 1443
rect 6641 1409 6657 1443
rect 6591 1399 6657 1409
rect 6405 1361 6475 1399
rect 4843 1317 4859 1351
rect 4893 1317 4909 1351
rect 4843 1307 4909 1317
rect 5025 1351 6413 1361
rect 5025 1317 5043 1351
rect 5077 1317 5595 1351
rect 5629 1317 6413 1351
rect 5025 1307 6413 1317
rect 6467 1307 6475 1361
rect 2359 1225 2375 1259
rect 2409 1225 2425 1259
rect 2359 1215 2425 1225
rect 3001 1259 4451 1269
rect 3001 1225 3019 1259
rect 3053 1225 4399 1259
rect 4433 1225 4451 1259
rect 3001 1215 4451 1225
rect 5027 1259 5093 1307
rect 5027 1225 5043 1259
rect 5077 1225 5093 1259
rect 5027 1215 5093 1225
rect 5209 1215 5217 1269
rect 5271 1215 5279 1269
rect 5393 1259 6291 1269
rect 5393 1225 5411 1259
rect 5445 1225 6239 1259
rect 6273 1225 6291 1259
rect 5393 1215 6291 1225
rect 517 1123 525 1177
rect 579 1123 587 1177
rect 795 1167 861 1215
rect 795 1133 811 1167
rect 845 1133 861 1167
rect 795 1123 861 1133
rect 1071 1167 1137 1215
rect 1071 1133 1087 1167
rect 1121 1133 1137 1167
rect 1071 1123 1137 1133
rect 2175 1167 2241 1215
rect 2175 1133 2191 1167
rect 2225 1133 2241 1167
rect 2175 1123 2241 1133
rect 4199 1167 4265 1177
rect 4199 1133 4215 1167
rect 4249 1133 4265 1167
rect 4199 1085 4265 1133
rect 4383 1167 4449 1215
rect 4383 1133 4399 1167
rect 4433 1133 4449 1167
rect 4383 1123 4449 1133
rect 4751 1167 4817 1177
rect 4751 1133 4767 1167
rect 4801 1133 4817 1167
rect 4751 1085 4817 1133
rect 5119 1167 5185 1177
rect 5119 1133 5135 1167
rect 5169 1133 5185 1167
rect 5119 1085 5185 1133
rect 5395 1167 5461 1215
rect 5395 1133 5411 1167
rect 5445 1133 5461 1167
rect 5395 1123 5461 1133
rect 5671 1167 5737 1177
rect 5671 1133 5687 1167
rect 5721 1133 5737 1167
rect 5671 1085 5737 1133
rect 5945 1167 6045 1177
rect 5945 1133 5963 1167
rect 5997 1133 6045 1167
rect 5945 1123 6045 1133
rect 6099 1123 6107 1177
rect 6221 1123 6229 1177
rect 6283 1167 6383 1177
rect 6283 1133 6331 1167
rect 6365 1133 6383 1167
rect 6283 1123 6383 1133
rect 6681 1123 6689 1177
rect 6743 1123 6751 1177
rect 6037 1085 6107 1123
rect 0 1075 5739 1085
rect 0 1041 4215 1075
rect 4249 1041 4767 1075
rect 4801 1041 5135 1075
rect 5169 1041 5687 1075
rect 5721 1041 5739 1075
rect 0 1031 5739 1041
rect 5855 1075 5921 1085
rect 5855 1041 5871 1075
rect 5905 1041 5921 1075
rect 5855 993 5921 1041
rect 6037 1031 6045 1085
rect 6099 1031 6107 1085
rect 977 939 985 993
rect 1039 939 1047 993
rect 2081 939 2089 993
rect 2143 939 2151 993
rect 4105 983 5923 993
rect 4105 949 4123 983
rect 4157 949 4951 983
rect 4985 949 5319 983
rect 5353 949 5871 983
rect 5905 949 5923 983
rect 4105 939 5923 949
rect 0 707 863 717
rect 0 673 811 707
rect 845 673 863 707
rect 0 663 863 673
rect 1253 663 1261 717
rect 1315 663 1323 717
rect 1805 707 5831 717
rect 1805 673 1823 707
rect 1857 673 2651 707
rect 2685 673 5411 707
rect 5445 673 5779 707
rect 5813 673 5831 707
rect 1805 663 5831 673
rect 6405 663 6413 717
rect 6467 707 7119 717
rect 6467 673 6607 707
rect 6641 673 7067 707
rect 7101 673 7119 707
rect 6467 663 7119 673
rect 519 615 585 625
rect 519 581 535 615
rect 569 581 585 615
rect 519 533 585 581
rect 795 615 861 663
rect 795 581 811 615
rect 845 581 861 615
rect 795 571 861 581
rect 1071 615 1137 625
rect 1071 581 1087 615
rect 1121 581 1137 615
rect 1071 533 1137 581
rect 1345 615 1445 625
rect 1345 581 1363 615
rect 1397 581 1445 615
rect 1345 571 1445 581
rect 1499 571 1507 625
rect 1807 615 1873 663
rect 1807 581 1823 615
rect 1857 581 1873 615
rect 1807 571 1873 581
rect 2083 615 2149 625
rect 2083 581 2099 615
rect 2133 581 2149 615
rect 2083 533 2149 581
rect 2267 615 2333 625
rect 2267 581 2283 615
rect 2317 581 2333 615
rect 2267 533 2333 581
rect 2635 615 2701 663
rect 2635 581 2651 615
rect 2685 581 2701 615
rect 2635 571 2701 581
rect 4565 615 5187 625
rect 4565 581 4583 615
rect 4617 581 5135 615
rect 5169 581 5187 615
rect 4565 571 5187 581
rect 5395 615 5461 663
rect 5395 581 5411 615
rect 5445 581 5461 615
rect 5395 571 5461 581
rect 5763 615 5829 663
rect 5763 581 5779 615
rect 5813 581 5829 615
rect 5763 571 5829 581
rect 6405 625 6475 663
rect 6405 571 6413 625
rect 6467 571 6475 625
rect 6591 615 6657 663
rect 6591 581 6607 615
rect 6641 581 6657 615
rect 6591 571 6657 581
rect 7051 615 7117 663
rect 7051 581 7067 615
rect 7101 581 7117 615
rect 7051 571 7117 581
rect 517 523 1967 533
rect 517 489 535 523
rect 569 489 1087 523
rect 1121 489 1915 523
rect 1949 489 1967 523
rect 517 479 1967 489
rect 2081 523 2335 533
rect 2081 489 2099 523
rect 2133 489 2283 523
rect 2317 489 2335 523
rect 2081 479 2335 489
rect 2909 479 2917 533
rect 2971 479 2979 533
rect 4567 523 4633 571
rect 4567 489 4583 523
rect 4617 489 4633 523
rect 4567 479 4633 489
rect 4841 479 4849 533
rect 4903 479 4911 533
rect 5119 523 5185 571
rect 5119 489 5135 523
rect 5169 489 5185 523
rect 5119 479 5185 489
rect 5487 523 5553 533
rect 5487 489 5503 523
rect 5537 489 5553 523
rect 5487 441 5553 489
rect 5669 523 7303 533
rect 5669 489 5687 523
rect 5721 489 7251 523
rect 7285 489 7303 523
rect 5669 479 7303 489
rect 57 387 65 441
rect 119 431 5555 441
rect 119 397 1731 431
rect 1765 397 2375 431
rect 2409 397 5503 431
rect 5537 397 5555 431
rect 119 387 5555 397
rect 5671 431 5737 479
rect 5671 397 5687 431
rect 5721 397 5737 431
rect 5671 387 5737 397
rect 5855 431 5921 441
rect 5855 397 5871 431
rect 5905 397 5921 431
rect 57 349 127 387
rect 57 295 65 349
rect 119 295 127 349
rect 425 339 1507 349
rect 425 305 443 339
rect 477 305 1507 339
rect 425 295 1507 305
rect 2359 339 2425 387
rect 5855 349 5921 397
rect 6499 431 6565 441
rect 6499 397 6515 431
rect 6549 397 6565 431
rect 6499 349 6565 397
rect 6957 387 6965 441
rect 7019 387 7027 441
rect 7235 431 7301 479
rect 7235 397 7251 431
rect 7285 397 7301 431
rect 7235 387 7301 397
rect 2359 305 2375 339
rect 2409 305 2425 339
rect 2359 295 2425 305
rect 2725 295 2733 349
rect 2787 339 2887 349
rect 2787 305 2835 339
rect 2869 305 2887 339
rect 2787 295 2887 305
rect 4473 339 5923 349
rect 4473 305 4491 339
rect 4525 305 5871 339
rect 5905 305 5923 339
rect 4473 295 5923 305
rect 6037 295 6045 349
rect 6099 339 6567 349
rect 6099 305 6515 339
rect 6549 305 6567 339
rect 6099 295 6567 305
rect 7049 295 7057 349
rect 7111 339 7211 349
rect 7111 305 7159 339
rect 7193 305 7211 339
rect 7111 295 7211 305
rect 427 247 493 295
rect 427 213 443 247
rect 477 213 493 247
rect 427 203 493 213
rect 703 247 769 257
rect 703 213 719 247
rect 753 213 769 247
rect 703 165 769 213
rect 1161 203 1169 257
rect 1223 203 1231 257
rect 1897 203 1905 257
rect 1959 247 2059 257
rect 1959 213 2007 247
rect 2041 213 2059 247
rect 1959 203 2059 213
rect 2541 203 2549 257
rect 2603 203 2611 257
rect 4475 247 4541 295
rect 6037 257 6107 295
rect 4475 213 4491 247
rect 4525 213 4541 247
rect 4475 203 4541 213
rect 4935 247 5001 257
rect 4935 213 4951 247
rect 4985 213 5001 247
rect 4935 165 5001 213
rect 5209 203 5217 257
rect 5271 203 5279 257
rect 5485 203 5493 257
rect 5547 247 5647 257
rect 5547 213 5595 247
rect 5629 213 5647 247
rect 5547 203 5647 213
rect 6037 203 6045 257
rect 6099 203 6107 257
rect 6867 247 6933 257
rect 6867 213 6883 247
rect 6917 213 6933 247
rect 6867 165 6933 213
rect 701 155 5003 165
rect 701 121 719 155
rect 753 121 4951 155
rect 4985 121 5003 155
rect 701 111 5003 121
rect 5301 155 6935 165
rect 5301 121 5319 155
rect 5353 121 6883 155
rect 6917 121 6935 155
rect 5301 111 6935 121
rect 7385 62 7519 70
rect 7385 8 7393 62
rect 7511 8 7519 62
rect 7385 0 7519 8
<< via1 >>
rect 7393 3250 7511 3304
rect 65 3147 119 3201
rect 1813 3147 1867 3201
rect 65 3055 119 3109
rect 1629 3099 1683 3109
rect 1629 3065 1639 3099
rect 1639 3065 1673 3099
rect 1673 3065 1683 3099
rect 1629 3055 1683 3065
rect 3837 3055 3891 3109
rect 4113 3099 4167 3109
rect 4113 3065 4123 3099
rect 4123 3065 4157 3099
rect 4157 3065 4167 3099
rect 4113 3055 4167 3065
rect 3193 3007 3247 3017
rect 3193 2973 3203 3007
rect 3203 2973 3237 3007
rect 3237 2973 3247 3007
rect 3193 2963 3247 2973
rect 3837 2963 3891 3017
rect 5585 2915 5639 2925
rect 5585 2881 5595 2915
rect 5595 2881 5629 2915
rect 5629 2881 5639 2915
rect 5585 2871 5639 2881
rect 6321 2871 6375 2925
rect 1905 2731 1959 2741
rect 1905 2697 1915 2731
rect 1915 2697 1949 2731
rect 1949 2697 1959 2731
rect 1905 2687 1959 2697
rect 5769 2687 5823 2741
rect 801 2595 855 2649
rect 6505 2687 6559 2741
rect 7241 2731 7295 2741
rect 7241 2697 7251 2731
rect 7251 2697 7285 2731
rect 7285 2697 7295 2731
rect 7241 2687 7295 2697
rect 217 2457 335 2511
rect 709 2319 763 2373
rect 1077 2319 1131 2373
rect 2917 2319 2971 2373
rect 1077 2227 1131 2281
rect 6045 2363 6099 2373
rect 6045 2329 6055 2363
rect 6055 2329 6089 2363
rect 6089 2329 6099 2363
rect 6045 2319 6099 2329
rect 3009 2227 3063 2281
rect 3837 2227 3891 2281
rect 525 2179 579 2189
rect 525 2145 535 2179
rect 535 2145 569 2179
rect 569 2145 579 2179
rect 525 2135 579 2145
rect 2365 2135 2419 2189
rect 3837 2135 3891 2189
rect 4205 2135 4259 2189
rect 7149 2087 7203 2097
rect 7149 2053 7159 2087
rect 7159 2053 7193 2087
rect 7193 2053 7203 2087
rect 7149 2043 7203 2053
rect 2273 1951 2327 2005
rect 6321 1995 6375 2005
rect 6321 1961 6331 1995
rect 6331 1961 6365 1995
rect 6365 1961 6375 1995
rect 6321 1951 6375 1961
rect 801 1903 855 1913
rect 801 1869 811 1903
rect 811 1869 845 1903
rect 845 1869 855 1903
rect 801 1859 855 1869
rect 1997 1903 2051 1913
rect 1997 1869 2007 1903
rect 2007 1869 2041 1903
rect 2041 1869 2051 1903
rect 1997 1859 2051 1869
rect 5033 1859 5087 1913
rect 6229 1903 6283 1913
rect 6229 1869 6239 1903
rect 6239 1869 6273 1903
rect 6273 1869 6283 1903
rect 6229 1859 6283 1869
rect 3101 1811 3155 1821
rect 3101 1777 3111 1811
rect 3111 1777 3145 1811
rect 3145 1777 3155 1811
rect 3101 1767 3155 1777
rect 7393 1629 7511 1683
rect 1077 1491 1131 1545
rect 1813 1491 1867 1545
rect 1077 1399 1131 1453
rect 4481 1351 4535 1361
rect 4481 1317 4491 1351
rect 4491 1317 4525 1351
rect 4525 1317 4535 1351
rect 4481 1307 4535 1317
rect 4665 1351 4719 1361
rect 4665 1317 4675 1351
rect 4675 1317 4709 1351
rect 4709 1317 4719 1351
rect 4665 1307 4719 1317
rect 6413 1399 6467 1453
rect 6413 1307 6467 1361
rect 5217 1259 5271 1269
rect 5217 1225 5227 1259
rect 5227 1225 5261 1259
rect 5261 1225 5271 1259
rect 5217 1215 5271 1225
rect 525 1167 579 1177
rect 525 1133 535 1167
rect 535 1133 569 1167
rect 569 1133 579 1167
rect 525 1123 579 1133
rect 6045 1123 6099 1177
rect 6229 1123 6283 1177
rect 6689 1167 6743 1177
rect 6689 1133 6699 1167
rect 6699 1133 6733 1167
rect 6733 1133 6743 1167
rect 6689 1123 6743 1133
rect 6045 1031 6099 1085
rect 985 983 1039 993
rect 985 949 995 983
rect 995 949 1029 983
rect 1029 949 1039 983
rect 985 939 1039 949
rect 2089 983 2143 993
rect 2089 949 2099 983
rect 2099 949 2133 983
rect 2133 949 2143 983
rect 2089 939 2143 949
rect 217 801 335 855
rect 1261 707 1315 717
rect 1261 673 1271 707
rect 1271 673 1305 707
rect 1305 673 1315 707
rect 1261 663 1315 673
rect 6413 663 6467 717
rect 1445 571 1499 625
rect 6413 571 6467 625
rect 2917 523 2971 533
rect 2917 489 2927 523
rect 2927 489 2961 523
rect 2961 489 2971 523
rect 2917 479 2971 489
rect 4849 523 4903 533
rect 4849 489 4859 523
rect 4859 489 4893 523
rect 4893 489 4903 523
rect 4849 479 4903 489
rect 65 387 119 441
rect 65 295 119 349
rect 6965 431 7019 441
rect 6965 397 6975 431
rect 6975 397 7009 431
rect 7009 397 7019 431
rect 6965 387 7019 397
rect 2733 295 2787 349
rect 6045 295 6099 349
rect 7057 295 7111 349
rect 1169 247 1223 257
rect 1169 213 1179 247
rect 1179 213 1213 247
rect 1213 213 1223 247
rect 1169 203 1223 213
rect 1905 203 1959 257
rect 2549 247 2603 257
rect 2549 213 2559 247
rect 2559 213 2593 247
rect 2593 213 2603 247
rect 2549 203 2603 213
rect 5217 247 5271 257
rect 5217 213 5227 247
rect 5227 213 5261 247
rect 5261 213 5271 247
rect 5217 203 5271 213
rect 5493 203 5547 257
rect 6045 203 6099 257
rect 7393 8 7511 62
<< metal2 >>
rect 47 3214 137 3312
rect 65 3201 119 3214
rect 65 3109 119 3147
rect 65 3042 119 3055
rect 217 2511 335 3312
rect 7393 3304 7511 3312
rect 1627 3203 1685 3214
rect 1627 3134 1685 3145
rect 1813 3201 1867 3209
rect 1629 3109 1683 3134
rect 1629 3047 1683 3055
rect 1813 3030 1867 3147
rect 3191 3203 3249 3214
rect 3191 3134 3249 3145
rect 4111 3203 4261 3214
rect 4169 3145 4203 3203
rect 4111 3134 4261 3145
rect 1811 3019 1869 3030
rect 1811 2950 1869 2961
rect 3193 3017 3247 3134
rect 3193 2955 3247 2963
rect 3837 3109 3891 3122
rect 3837 3017 3891 3055
rect 4113 3109 4167 3134
rect 4113 3047 4167 3055
rect 1903 2835 1961 2846
rect 1903 2766 1961 2777
rect 1905 2741 1959 2766
rect 1905 2679 1959 2687
rect 799 2651 857 2662
rect 799 2582 857 2593
rect 217 855 335 2457
rect 707 2375 765 2386
rect 707 2306 765 2317
rect 1077 2373 1131 2386
rect 1077 2281 1131 2319
rect 2363 2375 2421 2386
rect 2363 2306 2421 2317
rect 2917 2373 2971 2381
rect 523 2191 581 2202
rect 523 2122 581 2133
rect 801 1913 855 1921
rect 801 1834 855 1859
rect 799 1823 857 1834
rect 799 1754 857 1765
rect 1077 1545 1131 2227
rect 2365 2189 2419 2306
rect 2917 2202 2971 2319
rect 3007 2375 3065 2386
rect 3007 2306 3065 2317
rect 3009 2281 3063 2306
rect 3009 2219 3063 2227
rect 3837 2281 3891 2963
rect 2365 2127 2419 2135
rect 2731 2191 2789 2202
rect 2731 2122 2789 2133
rect 2915 2191 2973 2202
rect 2915 2122 2973 2133
rect 3837 2189 3891 2227
rect 3837 2122 3891 2135
rect 4205 2189 4259 3134
rect 5583 3019 5641 3030
rect 5583 2950 5641 2961
rect 6319 3019 6377 3030
rect 6319 2950 6377 2961
rect 5585 2925 5639 2950
rect 5585 2863 5639 2871
rect 6321 2925 6375 2950
rect 6321 2863 6375 2871
rect 5767 2835 5825 2846
rect 5767 2766 5825 2777
rect 6503 2835 6561 2846
rect 6503 2766 6561 2777
rect 5769 2741 5823 2766
rect 5769 2679 5823 2687
rect 6505 2741 6559 2766
rect 6505 2679 6559 2687
rect 7241 2741 7295 2749
rect 7241 2662 7295 2687
rect 7239 2651 7297 2662
rect 7239 2582 7297 2593
rect 6043 2375 6101 2386
rect 6043 2306 6101 2317
rect 4205 2122 4259 2135
rect 6319 2191 6377 2202
rect 6319 2122 6377 2133
rect 1995 2007 2053 2018
rect 1995 1938 2053 1949
rect 2273 2005 2327 2013
rect 1997 1913 2051 1938
rect 1997 1851 2051 1859
rect 2273 1834 2327 1951
rect 2271 1823 2329 1834
rect 2271 1754 2329 1765
rect 1077 1453 1131 1491
rect 1077 1386 1131 1399
rect 1813 1545 1867 1553
rect 1813 1374 1867 1491
rect 2733 1374 2787 2122
rect 5031 2007 5089 2018
rect 5031 1938 5089 1949
rect 6321 2005 6375 2122
rect 7149 2097 7203 2105
rect 7149 2018 7203 2043
rect 6321 1943 6375 1951
rect 7147 2007 7205 2018
rect 7147 1938 7205 1949
rect 5033 1913 5087 1938
rect 5033 1851 5087 1859
rect 6229 1913 6283 1921
rect 6229 1834 6283 1859
rect 3099 1823 3157 1834
rect 3099 1754 3157 1765
rect 6227 1823 6285 1834
rect 6227 1754 6285 1765
rect 7393 1683 7511 3250
rect 4479 1547 4537 1558
rect 4479 1478 4537 1489
rect 523 1363 581 1374
rect 523 1294 581 1305
rect 1811 1363 1869 1374
rect 1811 1294 1869 1305
rect 2731 1363 2789 1374
rect 2731 1294 2789 1305
rect 4481 1361 4535 1478
rect 6413 1453 6467 1466
rect 4481 1299 4535 1307
rect 4663 1363 4721 1374
rect 4663 1294 4721 1305
rect 6227 1363 6285 1374
rect 6227 1294 6285 1305
rect 6413 1361 6467 1399
rect 525 1177 579 1294
rect 5217 1269 5271 1277
rect 5217 1190 5271 1215
rect 525 1115 579 1123
rect 983 1179 1041 1190
rect 983 1110 1041 1121
rect 5215 1179 5273 1190
rect 5215 1110 5273 1121
rect 6045 1177 6099 1190
rect 985 993 1039 1110
rect 6045 1085 6099 1123
rect 6229 1177 6283 1294
rect 6229 1115 6283 1123
rect 985 931 1039 939
rect 2087 995 2145 1006
rect 2087 926 2145 937
rect 65 441 119 454
rect 65 349 119 387
rect 65 282 119 295
rect 47 0 137 282
rect 217 0 335 801
rect 1259 719 1317 730
rect 1259 650 1317 661
rect 4847 719 4905 730
rect 4847 650 4905 661
rect 1445 625 1499 633
rect 1445 546 1499 571
rect 1443 535 1501 546
rect 1443 466 1501 477
rect 2915 535 2973 546
rect 2915 466 2973 477
rect 4849 533 4903 650
rect 4849 471 4903 479
rect 1903 351 1961 362
rect 1903 282 1961 293
rect 2547 351 2605 362
rect 2547 282 2605 293
rect 2733 349 2787 357
rect 1169 257 1223 265
rect 1169 178 1223 203
rect 1905 257 1959 282
rect 1905 195 1959 203
rect 2549 257 2603 282
rect 2549 195 2603 203
rect 2733 178 2787 295
rect 5215 351 5273 362
rect 5215 282 5273 293
rect 5491 351 5549 362
rect 5491 282 5549 293
rect 6045 349 6099 1031
rect 6413 717 6467 1307
rect 6689 1177 6743 1185
rect 6689 1006 6743 1123
rect 6687 995 6745 1006
rect 6687 926 6745 937
rect 6413 625 6467 663
rect 6413 558 6467 571
rect 6963 535 7021 546
rect 6963 466 7021 477
rect 6965 441 7019 466
rect 6965 379 7019 387
rect 5217 257 5271 282
rect 5217 195 5271 203
rect 5493 257 5547 282
rect 5493 195 5547 203
rect 6045 257 6099 295
rect 6045 190 6099 203
rect 7057 349 7111 357
rect 7057 178 7111 295
rect 1167 167 1225 178
rect 1167 98 1225 109
rect 2731 167 2789 178
rect 2731 98 2789 109
rect 7055 167 7113 178
rect 7055 98 7113 109
rect 7393 62 7511 1629
rect 7393 0 7511 8
<< via2 >>
rect 1627 3145 1685 3203
rect 3191 3145 3249 3203
rect 4111 3145 4169 3203
rect 4203 3145 4261 3203
rect 1811 2961 1869 3019
rect 1903 2777 1961 2835
rect 799 2649 857 2651
rect 799 2595 801 2649
rect 801 2595 855 2649
rect 855 2595 857 2649
rect 799 2593 857 2595
rect 707 2373 765 2375
rect 707 2319 709 2373
rect 709 2319 763 2373
rect 763 2319 765 2373
rect 707 2317 765 2319
rect 2363 2317 2421 2375
rect 523 2189 581 2191
rect 523 2135 525 2189
rect 525 2135 579 2189
rect 579 2135 581 2189
rect 523 2133 581 2135
rect 799 1765 857 1823
rect 3007 2317 3065 2375
rect 2731 2133 2789 2191
rect 2915 2133 2973 2191
rect 5583 2961 5641 3019
rect 6319 2961 6377 3019
rect 5767 2777 5825 2835
rect 6503 2777 6561 2835
rect 7239 2593 7297 2651
rect 6043 2373 6101 2375
rect 6043 2319 6045 2373
rect 6045 2319 6099 2373
rect 6099 2319 6101 2373
rect 6043 2317 6101 2319
rect 6319 2133 6377 2191
rect 1995 1949 2053 2007
rect 2271 1765 2329 1823
rect 5031 1949 5089 2007
rect 7147 1949 7205 2007
rect 3099 1821 3157 1823
rect 3099 1767 3101 1821
rect 3101 1767 3155 1821
rect 3155 1767 3157 1821
rect 3099 1765 3157 1767
rect 6227 1765 6285 1823
rect 4479 1489 4537 1547
rect 523 1305 581 1363
rect 1811 1305 1869 1363
rect 2731 1305 2789 1363
rect 4663 1361 4721 1363
rect 4663 1307 4665 1361
rect 4665 1307 4719 1361
rect 4719 1307 4721 1361
rect 4663 1305 4721 1307
rect 6227 1305 6285 1363
rect 983 1121 1041 1179
rect 5215 1121 5273 1179
rect 2087 993 2145 995
rect 2087 939 2089 993
rect 2089 939 2143 993
rect 2143 939 2145 993
rect 2087 937 2145 939
rect 1259 717 1317 719
rect 1259 663 1261 717
rect 1261 663 1315 717
rect 1315 663 1317 717
rect 1259 661 1317 663
rect 4847 661 4905 719
rect 1443 477 1501 535
rect 2915 533 2973 535
rect 2915 479 2917 533
rect 2917 479 2971 533
rect 2971 479 2973 533
rect 2915 477 2973 479
rect 1903 293 1961 351
rect 2547 293 2605 351
rect 5215 293 5273 351
rect 5491 293 5549 351
rect 6687 937 6745 995
rect 6963 477 7021 535
rect 1167 109 1225 167
rect 2731 109 2789 167
rect 7055 109 7113 167
<< metal3 >>
rect 1622 3203 3254 3208
rect 1622 3145 1627 3203
rect 1685 3145 3191 3203
rect 3249 3145 3254 3203
rect 1622 3140 3254 3145
rect 4106 3203 4266 3208
rect 4106 3145 4111 3203
rect 4169 3145 4203 3203
rect 4261 3145 4266 3203
rect 4106 3140 4266 3145
rect 1714 3019 6474 3024
rect 1714 2961 1811 3019
rect 1869 2961 5583 3019
rect 5641 2961 6319 3019
rect 6377 2961 6474 3019
rect 1714 2956 6474 2961
rect 0 2835 6658 2840
rect 0 2777 1903 2835
rect 1961 2777 5767 2835
rect 5825 2777 6503 2835
rect 6561 2777 6658 2835
rect 0 2772 6658 2777
rect 702 2651 7302 2656
rect 702 2593 799 2651
rect 857 2593 7239 2651
rect 7297 2593 7302 2651
rect 702 2588 7302 2593
rect 610 2375 6106 2380
rect 610 2317 707 2375
rect 765 2317 2363 2375
rect 2421 2317 3007 2375
rect 3065 2317 6043 2375
rect 6101 2317 6106 2375
rect 610 2312 6106 2317
rect 518 2191 6382 2196
rect 518 2133 523 2191
rect 581 2133 2731 2191
rect 2789 2133 2915 2191
rect 2973 2133 6319 2191
rect 6377 2133 6382 2191
rect 518 2128 6382 2133
rect 0 2007 7210 2012
rect 0 1949 1995 2007
rect 2053 1949 5031 2007
rect 5089 1949 7147 2007
rect 7205 1949 7210 2007
rect 0 1944 7210 1949
rect 0 1823 6290 1828
rect 0 1765 799 1823
rect 857 1765 2271 1823
rect 2329 1765 3099 1823
rect 3157 1765 6227 1823
rect 6285 1765 6290 1823
rect 0 1760 6290 1765
rect 0 1547 4542 1552
rect 0 1489 4479 1547
rect 4537 1489 4542 1547
rect 0 1484 4542 1489
rect 518 1363 2794 1368
rect 518 1305 523 1363
rect 581 1305 1811 1363
rect 1869 1305 2731 1363
rect 2789 1305 2794 1363
rect 518 1300 2794 1305
rect 4658 1363 6382 1368
rect 4658 1305 4663 1363
rect 4721 1305 6227 1363
rect 6285 1305 6382 1363
rect 4658 1300 6382 1305
rect 978 1179 5278 1184
rect 978 1121 983 1179
rect 1041 1121 5215 1179
rect 5273 1121 5278 1179
rect 978 1116 5278 1121
rect 2082 995 6750 1000
rect 2082 937 2087 995
rect 2145 937 6687 995
rect 6745 937 6750 995
rect 2082 932 6750 937
rect 1254 719 4910 724
rect 1254 661 1259 719
rect 1317 661 4847 719
rect 4905 661 4910 719
rect 1254 656 4910 661
rect 0 535 7026 540
rect 0 477 1443 535
rect 1501 477 2915 535
rect 2973 477 6963 535
rect 7021 477 7026 535
rect 0 472 7026 477
rect 0 351 5646 356
rect 0 293 1903 351
rect 1961 293 2547 351
rect 2605 293 5215 351
rect 5273 293 5491 351
rect 5549 293 5646 351
rect 0 288 5646 293
rect 1162 167 7210 172
rect 1162 109 1167 167
rect 1225 109 2731 167
rect 2789 109 7055 167
rect 7113 109 7210 167
rect 1162 104 7210 109
use umpa_end  fill_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_1
timestamp 0
transform 1 0 92 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_34
timestamp 0
transform 1 0 3128 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_35
timestamp 0
transform 1 0 3220 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_36
timestamp 0
transform 1 0 3312 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_39
timestamp 0
transform 1 0 3588 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_40
timestamp 0
transform 1 0 3680 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_41
timestamp 0
transform 1 0 3772 0 1 0
box 0 -48 92 876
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
use umpa_end  fill_0_45
timestamp 0
transform 1 0 4140 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_46
timestamp 0
transform 1 0 4232 0 1 0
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
use umpa_end  fill_1_34
timestamp 0
transform 1 0 3128 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_35
timestamp 0
transform 1 0 3220 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_36
timestamp 0
transform 1 0 3312 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_39
timestamp 0
transform 1 0 3588 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_40
timestamp 0
transform 1 0 3680 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_41
timestamp 0
transform 1 0 3772 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_42
timestamp 0
transform 1 0 3864 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_43
timestamp 0
transform 1 0 3956 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_79
timestamp 0
transform 1 0 7268 0 -1 1656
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
use umpa_tap  fill_2_42
timestamp 0
transform 1 0 3864 0 1 1656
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
use umpa_end  fill_3_29
timestamp 0
transform 1 0 2668 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_41
timestamp 0
transform 1 0 3772 0 -1 3312
box 0 -48 276 876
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
transform -1 0 3128 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_A1_b
timestamp 0
transform 1 0 552 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A2_b
timestamp 0
transform 1 0 4968 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A3_b
timestamp 0
transform -1 0 5888 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_B0_b
timestamp 0
transform 1 0 2392 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_B1_b
timestamp 0
transform -1 0 4416 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B2_b
timestamp 0
transform -1 0 2576 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B3_b
timestamp 0
transform -1 0 3128 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_C0_b
timestamp 0
transform -1 0 2576 0 1 0
box 0 -48 368 876
use umpa_rinv_x2  i_C4
timestamp 0
transform 1 0 552 0 -1 3312
box 0 -48 1012 876
use umpa_rinv_x1  i_n3_b
timestamp 0
transform -1 0 3772 0 -1 3312
box 0 -48 828 876
use umpa_inv_x1  i_n6_b
timestamp 0
transform 1 0 2392 0 1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n7_b
timestamp 0
transform -1 0 4968 0 1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n8_b
timestamp 0
transform 1 0 1196 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_n12_b_b
timestamp 0
transform -1 0 736 0 -1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n13_b
timestamp 0
transform -1 0 7268 0 -1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n16_b
timestamp 0
transform 1 0 4692 0 1 0
box 0 -48 368 876
use umpa_rinv_x1  i_n17_b
timestamp 0
transform 1 0 5980 0 1 0
box 0 -48 828 876
use umpa_inv_x1  i_n18_b
timestamp 0
transform -1 0 736 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S0
timestamp 0
transform 1 0 552 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S1
timestamp 0
transform 1 0 4232 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S2
timestamp 0
transform -1 0 1380 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S3
timestamp 0
transform -1 0 736 0 -1 3312
box 0 -48 368 876
use umpa_tie  tie0
timestamp 0
transform -1 0 4876 0 1 0
box 0 -48 552 876
use umpa_tie  tie1
timestamp 0
transform -1 0 6624 0 -1 1656
box 0 -48 552 876
use umpa_tie  tie2
timestamp 0
transform -1 0 5888 0 1 1656
box 0 -48 552 876
use umpa_tie  tie3
timestamp 0
transform 1 0 5704 0 -1 3312
box 0 -48 552 876
use umpa_n1bsb  x1b
timestamp 0
transform 1 0 1564 0 -1 3312
box 0 -48 1104 876
use umpa_n1bsb  x2b
timestamp 0
transform 1 0 6256 0 -1 3312
box 0 -48 1104 876
use umpa_n1sb  x3
timestamp 0
transform 1 0 4048 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x4
timestamp 0
transform -1 0 5520 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x5
timestamp 0
transform 1 0 4416 0 -1 3312
box 0 -48 552 876
use umpa_c1sb  x6
timestamp 0
transform 1 0 1564 0 1 1656
box 0 -48 644 876
use umpa_n1sb  x7
timestamp 0
transform 1 0 6808 0 1 1656
box 0 -48 552 876
use umpa_c1sb  x8
timestamp 0
transform 1 0 368 0 1 1656
box 0 -48 644 876
use umpa_n1bsb  x9b
timestamp 0
transform 1 0 5888 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x10b
timestamp 0
transform 1 0 2760 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x11b
timestamp 0
transform 1 0 2024 0 -1 1656
box 0 -48 1104 876
use umpa_n1bsb  x12b
timestamp 0
transform 1 0 920 0 -1 1656
box 0 -48 1104 876
use umpa_n1sb  x13
timestamp 0
transform -1 0 6072 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x14
timestamp 0
transform -1 0 5520 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x15
timestamp 0
transform -1 0 5152 0 -1 1656
box 0 -48 552 876
use umpa_c1sb  x16
timestamp 0
transform 1 0 920 0 1 0
box 0 -48 644 876
use umpa_n1sb  x17
timestamp 0
transform -1 0 7360 0 1 0
box 0 -48 552 876
use umpa_c1sb  x18
timestamp 0
transform 1 0 1564 0 1 0
box 0 -48 644 876
use umpa_n1sb  x19
timestamp 0
transform -1 0 5980 0 1 0
box 0 -48 552 876
use umpa_n1sb  x20
timestamp 0
transform -1 0 5612 0 1 0
box 0 -48 552 876
<< labels >>
flabel metal2 7393 1629 7511 1683 0 FreeSans 160 0 0 0 VGND
port 15 nsew ground bidirectional
flabel metal2 217 1629 335 1683 0 FreeSans 160 0 0 0 VPWR
port 16 nsew power bidirectional
flabel metal3 0 472 68 540 0 FreeSans 160 0 0 0 A0
port 1 nsew signal input
flabel metal3 0 288 68 356 0 FreeSans 160 0 0 0 B0
port 2 nsew signal input
flabel metal1 0 663 54 717 0 FreeSans 160 0 0 0 S0
port 3 nsew signal output
flabel metal1 0 1307 54 1361 0 FreeSans 160 0 0 0 A1
port 4 nsew signal input
flabel metal1 0 1031 54 1085 0 FreeSans 160 0 0 0 B1
port 5 nsew signal input
flabel metal3 0 1484 68 1552 0 FreeSans 160 0 0 0 S1
port 6 nsew signal output
flabel metal3 0 1944 68 2012 0 FreeSans 160 0 0 0 A2
port 7 nsew signal input
flabel metal3 0 1760 68 1828 0 FreeSans 160 0 0 0 B2
port 8 nsew signal input
flabel metal1 0 2043 54 2097 0 FreeSans 160 0 0 0 S2
port 9 nsew signal output
flabel metal3 0 2772 68 2840 0 FreeSans 160 0 0 0 A3
port 10 nsew signal input
flabel metal1 0 2871 54 2925 0 FreeSans 160 0 0 0 B3
port 11 nsew signal input
flabel metal1 0 2595 54 2649 0 FreeSans 160 0 0 0 S3
port 12 nsew signal output
flabel metal2 47 0 137 282 0 FreeSans 160 0 0 0 C0
port 13 nsew signal input
flabel metal2 47 3214 137 3312 0 FreeSans 160 0 0 0 C4
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 7728 3312
<< end >>
