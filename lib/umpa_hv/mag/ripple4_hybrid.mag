magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 11012 4620
<< viali >>
rect 4675 3157 4709 3191
rect 5227 3157 5261 3191
rect 5411 3157 5445 3191
rect 6147 3157 6181 3191
rect 6515 3157 6549 3191
rect 7159 3157 7193 3191
rect 7435 3157 7469 3191
rect 7619 3157 7653 3191
rect 535 3065 569 3099
rect 2375 3065 2409 3099
rect 3111 3065 3145 3099
rect 4675 3065 4709 3099
rect 5227 3065 5261 3099
rect 5411 3065 5445 3099
rect 5687 3065 5721 3099
rect 6147 3065 6181 3099
rect 6515 3065 6549 3099
rect 6699 3065 6733 3099
rect 7067 3065 7101 3099
rect 7435 3065 7469 3099
rect 535 2973 569 3007
rect 3111 2973 3145 3007
rect 3939 2973 3973 3007
rect 4951 2973 4985 3007
rect 5135 2973 5169 3007
rect 5503 2973 5537 3007
rect 5687 2973 5721 3007
rect 627 2881 661 2915
rect 1547 2881 1581 2915
rect 2283 2881 2317 2915
rect 3939 2881 3973 2915
rect 4951 2881 4985 2915
rect 5135 2881 5169 2915
rect 7711 2881 7745 2915
rect 8723 2881 8757 2915
rect 627 2789 661 2823
rect 1547 2789 1581 2823
rect 2283 2789 2317 2823
rect 3203 2789 3237 2823
rect 4031 2789 4065 2823
rect 5319 2789 5353 2823
rect 5871 2789 5905 2823
rect 6055 2789 6089 2823
rect 6423 2789 6457 2823
rect 6607 2789 6641 2823
rect 6791 2789 6825 2823
rect 7343 2789 7377 2823
rect 7527 2789 7561 2823
rect 7711 2789 7745 2823
rect 8723 2789 8757 2823
rect 1639 2697 1673 2731
rect 4031 2697 4065 2731
rect 4767 2697 4801 2731
rect 5043 2697 5077 2731
rect 5319 2697 5353 2731
rect 5595 2697 5629 2731
rect 5871 2697 5905 2731
rect 6055 2697 6089 2731
rect 6791 2697 6825 2731
rect 7343 2697 7377 2731
rect 8631 2697 8665 2731
rect 1639 2605 1673 2639
rect 4767 2605 4801 2639
rect 5043 2605 5077 2639
rect 5595 2605 5629 2639
rect 5963 2605 5997 2639
rect 6239 2605 6273 2639
rect 627 2329 661 2363
rect 995 2329 1029 2363
rect 1271 2329 1305 2363
rect 3111 2329 3145 2363
rect 6147 2329 6181 2363
rect 6331 2329 6365 2363
rect 7251 2329 7285 2363
rect 8999 2329 9033 2363
rect 627 2237 661 2271
rect 995 2237 1029 2271
rect 1271 2237 1305 2271
rect 1639 2237 1673 2271
rect 3111 2237 3145 2271
rect 4123 2237 4157 2271
rect 4859 2237 4893 2271
rect 5043 2237 5077 2271
rect 6147 2237 6181 2271
rect 6331 2237 6365 2271
rect 7251 2237 7285 2271
rect 8079 2237 8113 2271
rect 8999 2237 9033 2271
rect 535 2145 569 2179
rect 3019 2145 3053 2179
rect 4675 2145 4709 2179
rect 5043 2145 5077 2179
rect 5963 2145 5997 2179
rect 6515 2145 6549 2179
rect 6699 2145 6733 2179
rect 8171 2145 8205 2179
rect 8907 2145 8941 2179
rect 535 2053 569 2087
rect 2375 2053 2409 2087
rect 3019 2053 3053 2087
rect 3755 2053 3789 2087
rect 3939 2053 3973 2087
rect 4675 2053 4709 2087
rect 5963 2053 5997 2087
rect 6515 2053 6549 2087
rect 6699 2053 6733 2087
rect 6883 2053 6917 2087
rect 7343 2053 7377 2087
rect 8171 2053 8205 2087
rect 8907 2053 8941 2087
rect 903 1961 937 1995
rect 1915 1961 1949 1995
rect 2375 1961 2409 1995
rect 3479 1961 3513 1995
rect 3755 1961 3789 1995
rect 3939 1961 3973 1995
rect 5779 1961 5813 1995
rect 6239 1961 6273 1995
rect 6607 1961 6641 1995
rect 6883 1961 6917 1995
rect 7343 1961 7377 1995
rect 1915 1869 1949 1903
rect 3479 1869 3513 1903
rect 5319 1869 5353 1903
rect 5779 1869 5813 1903
rect 6055 1869 6089 1903
rect 6239 1869 6273 1903
rect 6607 1869 6641 1903
rect 6791 1869 6825 1903
rect 5319 1777 5353 1811
rect 5687 1777 5721 1811
rect 6055 1777 6089 1811
rect 6791 1777 6825 1811
rect 1547 1501 1581 1535
rect 4491 1501 4525 1535
rect 6239 1501 6273 1535
rect 7251 1501 7285 1535
rect 1087 1409 1121 1443
rect 1363 1409 1397 1443
rect 1547 1409 1581 1443
rect 1731 1409 1765 1443
rect 2467 1409 2501 1443
rect 3111 1409 3145 1443
rect 3295 1409 3329 1443
rect 4123 1409 4157 1443
rect 4307 1409 4341 1443
rect 4491 1409 4525 1443
rect 5227 1409 5261 1443
rect 5687 1409 5721 1443
rect 6239 1409 6273 1443
rect 6423 1409 6457 1443
rect 7251 1409 7285 1443
rect 7803 1409 7837 1443
rect 1087 1317 1121 1351
rect 1363 1317 1397 1351
rect 1731 1317 1765 1351
rect 2467 1317 2501 1351
rect 2743 1317 2777 1351
rect 2927 1317 2961 1351
rect 3111 1317 3145 1351
rect 3295 1317 3329 1351
rect 4123 1317 4157 1351
rect 4307 1317 4341 1351
rect 5227 1317 5261 1351
rect 5687 1317 5721 1351
rect 6423 1317 6457 1351
rect 8815 1317 8849 1351
rect 627 1225 661 1259
rect 2375 1225 2409 1259
rect 2743 1225 2777 1259
rect 2927 1225 2961 1259
rect 6607 1225 6641 1259
rect 7343 1225 7377 1259
rect 8815 1225 8849 1259
rect 627 1133 661 1167
rect 1455 1133 1489 1167
rect 2835 1133 2869 1167
rect 3203 1133 3237 1167
rect 3479 1133 3513 1167
rect 4215 1133 4249 1167
rect 5135 1133 5169 1167
rect 5595 1133 5629 1167
rect 5963 1133 5997 1167
rect 6607 1133 6641 1167
rect 7343 1133 7377 1167
rect 7711 1133 7745 1167
rect 8723 1133 8757 1167
rect 535 1041 569 1075
rect 995 1041 1029 1075
rect 1455 1041 1489 1075
rect 1639 1041 1673 1075
rect 2835 1041 2869 1075
rect 3019 1041 3053 1075
rect 3203 1041 3237 1075
rect 3387 1041 3421 1075
rect 4399 1041 4433 1075
rect 5135 1041 5169 1075
rect 5595 1041 5629 1075
rect 6055 1041 6089 1075
rect 6331 1041 6365 1075
rect 6515 1041 6549 1075
rect 7711 1041 7745 1075
rect 8723 1041 8757 1075
rect 535 949 569 983
rect 1639 949 1673 983
rect 3019 949 3053 983
rect 3387 949 3421 983
rect 4399 949 4433 983
rect 6055 949 6089 983
rect 6331 949 6365 983
rect 3847 673 3881 707
rect 6883 673 6917 707
rect 627 581 661 615
rect 1271 581 1305 615
rect 1915 581 1949 615
rect 2651 581 2685 615
rect 2927 581 2961 615
rect 3847 581 3881 615
rect 4307 581 4341 615
rect 4675 581 4709 615
rect 5411 581 5445 615
rect 5963 581 5997 615
rect 6607 581 6641 615
rect 6883 581 6917 615
rect 627 489 661 523
rect 903 489 937 523
rect 2927 489 2961 523
rect 4307 489 4341 523
rect 4491 489 4525 523
rect 4675 489 4709 523
rect 5043 489 5077 523
rect 5411 489 5445 523
rect 5963 489 5997 523
rect 6239 489 6273 523
rect 6423 489 6457 523
rect 6607 489 6641 523
rect 4491 397 4525 431
rect 5043 397 5077 431
rect 5871 397 5905 431
rect 6239 397 6273 431
rect 995 305 1029 339
rect 3111 305 3145 339
rect 4123 305 4157 339
rect 5503 305 5537 339
rect 5871 305 5905 339
rect 535 213 569 247
rect 995 213 1029 247
rect 2375 213 2409 247
rect 3111 213 3145 247
rect 3295 213 3329 247
rect 4123 213 4157 247
rect 4859 213 4893 247
rect 5503 213 5537 247
rect 535 121 569 155
rect 2375 121 2409 155
rect 3295 121 3329 155
rect 4859 121 4893 155
<< metal1 >>
rect 9409 3304 9543 3312
rect 9409 3250 9417 3304
rect 9535 3250 9543 3304
rect 9409 3242 9543 3250
rect 0 3191 6199 3201
rect 0 3157 4675 3191
rect 4709 3157 5227 3191
rect 5261 3157 5411 3191
rect 5445 3157 6147 3191
rect 6181 3157 6199 3191
rect 0 3147 6199 3157
rect 6497 3191 7487 3201
rect 6497 3157 6515 3191
rect 6549 3157 7159 3191
rect 7193 3157 7435 3191
rect 7469 3157 7487 3191
rect 6497 3147 7487 3157
rect 7601 3147 7609 3201
rect 7663 3147 7671 3201
rect 519 3099 585 3109
rect 519 3065 535 3099
rect 569 3065 585 3099
rect 519 3017 585 3065
rect 2357 3055 2365 3109
rect 2419 3055 2427 3109
rect 3095 3099 3161 3109
rect 3095 3065 3111 3099
rect 3145 3065 3161 3099
rect 3095 3017 3161 3065
rect 4659 3099 4725 3147
rect 4659 3065 4675 3099
rect 4709 3065 4725 3099
rect 4659 3055 4725 3065
rect 5211 3099 5277 3147
rect 5211 3065 5227 3099
rect 5261 3065 5277 3099
rect 5211 3055 5277 3065
rect 5395 3099 5461 3147
rect 5395 3065 5411 3099
rect 5445 3065 5461 3099
rect 5395 3055 5461 3065
rect 5671 3099 5737 3109
rect 5671 3065 5687 3099
rect 5721 3065 5737 3099
rect 5671 3017 5737 3065
rect 6131 3099 6197 3147
rect 6131 3065 6147 3099
rect 6181 3065 6197 3099
rect 6131 3055 6197 3065
rect 6499 3099 6565 3147
rect 6499 3065 6515 3099
rect 6549 3065 6565 3099
rect 6499 3055 6565 3065
rect 6681 3055 6689 3109
rect 6743 3055 6751 3109
rect 7049 3055 7057 3109
rect 7111 3055 7119 3109
rect 7419 3099 7485 3147
rect 7419 3065 7435 3099
rect 7469 3065 7485 3099
rect 7419 3055 7485 3065
rect 57 2963 65 3017
rect 119 2963 127 3017
rect 517 3007 3163 3017
rect 517 2973 535 3007
rect 569 2973 3111 3007
rect 3145 2973 3163 3007
rect 517 2963 3163 2973
rect 3923 3007 3989 3017
rect 3923 2973 3939 3007
rect 3973 2973 3989 3007
rect 57 2925 127 2963
rect 3923 2925 3989 2973
rect 4935 3007 5001 3017
rect 4935 2973 4951 3007
rect 4985 2973 5001 3007
rect 4935 2925 5001 2973
rect 5119 3007 5185 3017
rect 5119 2973 5135 3007
rect 5169 2973 5185 3007
rect 5119 2925 5185 2973
rect 5485 2963 5493 3017
rect 5547 2963 5555 3017
rect 5669 3007 8989 3017
rect 5669 2973 5687 3007
rect 5721 2973 8989 3007
rect 5669 2963 8989 2973
rect 9043 2963 9051 3017
rect 8981 2925 9051 2963
rect 57 2871 65 2925
rect 119 2915 679 2925
rect 119 2881 627 2915
rect 661 2881 679 2915
rect 119 2871 679 2881
rect 1529 2915 2335 2925
rect 1529 2881 1547 2915
rect 1581 2881 2283 2915
rect 2317 2881 2335 2915
rect 1529 2871 2335 2881
rect 3921 2915 5003 2925
rect 3921 2881 3939 2915
rect 3973 2881 4951 2915
rect 4985 2881 5003 2915
rect 3921 2871 5003 2881
rect 5117 2915 8775 2925
rect 5117 2881 5135 2915
rect 5169 2881 7711 2915
rect 7745 2881 8723 2915
rect 8757 2881 8775 2915
rect 5117 2871 8775 2881
rect 8981 2871 8989 2925
rect 9043 2871 9051 2925
rect 611 2823 677 2871
rect 611 2789 627 2823
rect 661 2789 677 2823
rect 611 2779 677 2789
rect 1531 2823 1597 2871
rect 1531 2789 1547 2823
rect 1581 2789 1597 2823
rect 1531 2779 1597 2789
rect 2267 2823 2333 2871
rect 2267 2789 2283 2823
rect 2317 2789 2333 2823
rect 2267 2779 2333 2789
rect 3185 2779 3193 2833
rect 3247 2779 3255 2833
rect 4013 2779 4021 2833
rect 4075 2823 5923 2833
rect 4075 2789 5319 2823
rect 5353 2789 5871 2823
rect 5905 2789 5923 2823
rect 4075 2779 5923 2789
rect 6039 2823 6105 2833
rect 6039 2789 6055 2823
rect 6089 2789 6105 2823
rect 4013 2741 4083 2779
rect 1623 2731 1689 2741
rect 1623 2697 1639 2731
rect 1673 2697 1689 2731
rect 1623 2649 1689 2697
rect 4013 2687 4021 2741
rect 4075 2687 4083 2741
rect 4751 2731 4817 2741
rect 4751 2697 4767 2731
rect 4801 2697 4817 2731
rect 4751 2649 4817 2697
rect 5027 2731 5093 2741
rect 5027 2697 5043 2731
rect 5077 2697 5093 2731
rect 5027 2649 5093 2697
rect 5303 2731 5369 2779
rect 5303 2697 5319 2731
rect 5353 2697 5369 2731
rect 5303 2687 5369 2697
rect 5579 2731 5645 2741
rect 5579 2697 5595 2731
rect 5629 2697 5645 2731
rect 5579 2649 5645 2697
rect 5855 2731 5921 2779
rect 6039 2741 6105 2789
rect 6313 2779 6321 2833
rect 6375 2823 6475 2833
rect 6375 2789 6423 2823
rect 6457 2789 6475 2823
rect 6375 2779 6475 2789
rect 6589 2779 6597 2833
rect 6651 2779 6659 2833
rect 6775 2823 6841 2833
rect 6775 2789 6791 2823
rect 6825 2789 6841 2823
rect 6775 2741 6841 2789
rect 7327 2823 7393 2833
rect 7327 2789 7343 2823
rect 7377 2789 7393 2823
rect 7327 2741 7393 2789
rect 7509 2779 7517 2833
rect 7571 2779 7579 2833
rect 7695 2823 7761 2871
rect 7695 2789 7711 2823
rect 7745 2789 7761 2823
rect 7695 2779 7761 2789
rect 8707 2823 8773 2871
rect 8707 2789 8723 2823
rect 8757 2789 8773 2823
rect 8707 2779 8773 2789
rect 5855 2697 5871 2731
rect 5905 2697 5921 2731
rect 5855 2687 5921 2697
rect 6037 2731 6843 2741
rect 6037 2697 6055 2731
rect 6089 2697 6791 2731
rect 6825 2697 6843 2731
rect 6037 2687 6843 2697
rect 7325 2731 8683 2741
rect 7325 2697 7343 2731
rect 7377 2697 8631 2731
rect 8665 2697 8683 2731
rect 7325 2687 8683 2697
rect 8797 2687 8805 2741
rect 8859 2687 8867 2741
rect 8797 2649 8867 2687
rect 0 2639 1691 2649
rect 0 2605 1639 2639
rect 1673 2605 1691 2639
rect 0 2595 1691 2605
rect 4749 2639 6015 2649
rect 4749 2605 4767 2639
rect 4801 2605 5043 2639
rect 5077 2605 5595 2639
rect 5629 2605 5963 2639
rect 5997 2605 6015 2639
rect 4749 2595 6015 2605
rect 6221 2639 8805 2649
rect 6221 2605 6239 2639
rect 6273 2605 8805 2639
rect 6221 2595 8805 2605
rect 8859 2595 8867 2649
rect 0 2363 679 2373
rect 0 2329 627 2363
rect 661 2329 679 2363
rect 0 2319 679 2329
rect 977 2363 1323 2373
rect 977 2329 995 2363
rect 1029 2329 1271 2363
rect 1305 2329 1323 2363
rect 977 2319 1323 2329
rect 3093 2363 6199 2373
rect 3093 2329 3111 2363
rect 3145 2329 6147 2363
rect 6181 2329 6199 2363
rect 3093 2319 6199 2329
rect 6313 2363 7303 2373
rect 6313 2329 6331 2363
rect 6365 2329 7251 2363
rect 7285 2329 7303 2363
rect 6313 2319 7303 2329
rect 8981 2319 8989 2373
rect 9043 2319 9051 2373
rect 611 2271 677 2319
rect 611 2237 627 2271
rect 661 2237 677 2271
rect 611 2227 677 2237
rect 979 2271 1045 2319
rect 979 2237 995 2271
rect 1029 2237 1045 2271
rect 979 2227 1045 2237
rect 1255 2271 1321 2319
rect 1255 2237 1271 2271
rect 1305 2237 1321 2271
rect 1255 2227 1321 2237
rect 1621 2227 1629 2281
rect 1683 2227 1691 2281
rect 3095 2271 3161 2319
rect 3095 2237 3111 2271
rect 3145 2237 3161 2271
rect 3095 2227 3161 2237
rect 4105 2227 4113 2281
rect 4167 2227 4175 2281
rect 4841 2227 4849 2281
rect 4903 2227 4911 2281
rect 5027 2271 5093 2281
rect 5027 2237 5043 2271
rect 5077 2237 5093 2271
rect 5027 2189 5093 2237
rect 5669 2227 5677 2281
rect 5731 2227 5739 2281
rect 6131 2271 6197 2319
rect 6131 2237 6147 2271
rect 6181 2237 6197 2271
rect 6131 2227 6197 2237
rect 6315 2271 6381 2319
rect 6315 2237 6331 2271
rect 6365 2237 6381 2271
rect 6315 2227 6381 2237
rect 7235 2271 7301 2319
rect 8981 2281 9051 2319
rect 7235 2237 7251 2271
rect 7285 2237 7301 2271
rect 7235 2227 7301 2237
rect 7969 2227 7977 2281
rect 8031 2271 8131 2281
rect 8031 2237 8079 2271
rect 8113 2237 8131 2271
rect 8031 2227 8131 2237
rect 8797 2227 8805 2281
rect 8859 2227 8867 2281
rect 8981 2227 8989 2281
rect 9043 2227 9051 2281
rect 5669 2189 5739 2227
rect 8797 2189 8867 2227
rect 519 2179 585 2189
rect 519 2145 535 2179
rect 569 2145 585 2179
rect 519 2097 585 2145
rect 3003 2179 3069 2189
rect 3003 2145 3019 2179
rect 3053 2145 3069 2179
rect 3003 2097 3069 2145
rect 4659 2179 4725 2189
rect 4659 2145 4675 2179
rect 4709 2145 4725 2179
rect 4659 2097 4725 2145
rect 5025 2179 5677 2189
rect 5025 2145 5043 2179
rect 5077 2145 5677 2179
rect 5025 2135 5677 2145
rect 5731 2135 5739 2189
rect 5947 2179 6013 2189
rect 5947 2145 5963 2179
rect 5997 2145 6013 2179
rect 5947 2097 6013 2145
rect 6499 2179 6565 2189
rect 6499 2145 6515 2179
rect 6549 2145 6565 2179
rect 6499 2097 6565 2145
rect 6681 2179 8223 2189
rect 6681 2145 6699 2179
rect 6733 2145 8171 2179
rect 8205 2145 8223 2179
rect 6681 2135 8223 2145
rect 8797 2135 8805 2189
rect 8859 2179 8959 2189
rect 8859 2145 8907 2179
rect 8941 2145 8959 2179
rect 8859 2135 8959 2145
rect 517 2087 2427 2097
rect 517 2053 535 2087
rect 569 2053 2375 2087
rect 2409 2053 2427 2087
rect 517 2043 2427 2053
rect 3001 2087 3807 2097
rect 3001 2053 3019 2087
rect 3053 2053 3755 2087
rect 3789 2053 3807 2087
rect 3001 2043 3807 2053
rect 3923 2087 3989 2097
rect 3923 2053 3939 2087
rect 3973 2053 3989 2087
rect 885 1951 893 2005
rect 947 1951 955 2005
rect 1899 1995 1965 2005
rect 1899 1961 1915 1995
rect 1949 1961 1965 1995
rect 1899 1913 1965 1961
rect 2359 1995 2425 2043
rect 2359 1961 2375 1995
rect 2409 1961 2425 1995
rect 2359 1951 2425 1961
rect 3463 1995 3529 2005
rect 3463 1961 3479 1995
rect 3513 1961 3529 1995
rect 3463 1913 3529 1961
rect 3739 1995 3805 2043
rect 3923 2005 3989 2053
rect 4657 2087 5493 2097
rect 4657 2053 4675 2087
rect 4709 2053 5493 2087
rect 4657 2043 5493 2053
rect 5547 2087 6567 2097
rect 5547 2053 5963 2087
rect 5997 2053 6515 2087
rect 6549 2053 6567 2087
rect 5547 2043 6567 2053
rect 6683 2087 6749 2135
rect 6683 2053 6699 2087
rect 6733 2053 6749 2087
rect 6683 2043 6749 2053
rect 6865 2087 7395 2097
rect 6865 2053 6883 2087
rect 6917 2053 7343 2087
rect 7377 2053 7395 2087
rect 6865 2043 7395 2053
rect 8155 2087 8221 2135
rect 8155 2053 8171 2087
rect 8205 2053 8221 2087
rect 8155 2043 8221 2053
rect 8891 2087 8957 2135
rect 8891 2053 8907 2087
rect 8941 2053 8957 2087
rect 8891 2043 8957 2053
rect 5485 2005 5555 2043
rect 3739 1961 3755 1995
rect 3789 1961 3805 1995
rect 3739 1951 3805 1961
rect 3921 1995 4021 2005
rect 3921 1961 3939 1995
rect 3973 1961 4021 1995
rect 3921 1951 4021 1961
rect 4075 1951 4083 2005
rect 5485 1951 5493 2005
rect 5547 1951 5555 2005
rect 5761 1995 6659 2005
rect 5761 1961 5779 1995
rect 5813 1961 6239 1995
rect 6273 1961 6607 1995
rect 6641 1961 6659 1995
rect 5761 1951 6659 1961
rect 6867 1995 6933 2043
rect 6867 1961 6883 1995
rect 6917 1961 6933 1995
rect 6867 1951 6933 1961
rect 7327 1995 7393 2043
rect 7327 1961 7343 1995
rect 7377 1961 7393 1995
rect 7327 1951 7393 1961
rect 4013 1913 4083 1951
rect 0 1903 3531 1913
rect 0 1869 1915 1903
rect 1949 1869 3479 1903
rect 3513 1869 3531 1903
rect 0 1859 3531 1869
rect 4013 1859 4021 1913
rect 4075 1859 4083 1913
rect 5303 1903 5369 1913
rect 5303 1869 5319 1903
rect 5353 1869 5369 1903
rect 5303 1821 5369 1869
rect 5763 1903 5829 1951
rect 5763 1869 5779 1903
rect 5813 1869 5829 1903
rect 5763 1859 5829 1869
rect 6039 1903 6105 1913
rect 6039 1869 6055 1903
rect 6089 1869 6105 1903
rect 6039 1821 6105 1869
rect 6223 1903 6289 1951
rect 6223 1869 6239 1903
rect 6273 1869 6289 1903
rect 6223 1859 6289 1869
rect 6591 1903 6657 1951
rect 6591 1869 6607 1903
rect 6641 1869 6657 1903
rect 6591 1859 6657 1869
rect 6775 1903 6841 1913
rect 6775 1869 6791 1903
rect 6825 1869 6841 1903
rect 6775 1821 6841 1869
rect 0 1811 6843 1821
rect 0 1777 5319 1811
rect 5353 1777 5687 1811
rect 5721 1777 6055 1811
rect 6089 1777 6791 1811
rect 6825 1777 6843 1811
rect 0 1767 6843 1777
rect 1529 1535 4543 1545
rect 1529 1501 1547 1535
rect 1581 1501 4491 1535
rect 4525 1501 4543 1535
rect 1529 1491 4543 1501
rect 6221 1535 7303 1545
rect 6221 1501 6239 1535
rect 6273 1501 7251 1535
rect 7285 1501 7303 1535
rect 6221 1491 7303 1501
rect 1069 1443 1415 1453
rect 1069 1409 1087 1443
rect 1121 1409 1363 1443
rect 1397 1409 1415 1443
rect 1069 1399 1415 1409
rect 1531 1443 1597 1491
rect 1531 1409 1547 1443
rect 1581 1409 1597 1443
rect 1531 1399 1597 1409
rect 1713 1443 3101 1453
rect 1713 1409 1731 1443
rect 1765 1409 2467 1443
rect 2501 1409 3101 1443
rect 1713 1399 3101 1409
rect 3155 1399 3163 1453
rect 3277 1443 4175 1453
rect 3277 1409 3295 1443
rect 3329 1409 4123 1443
rect 4157 1409 4175 1443
rect 3277 1399 4175 1409
rect 4291 1443 4357 1453
rect 4291 1409 4307 1443
rect 4341 1409 4357 1443
rect 1071 1351 1137 1399
rect 1071 1317 1087 1351
rect 1121 1317 1137 1351
rect 1071 1307 1137 1317
rect 1347 1351 1413 1399
rect 1347 1317 1363 1351
rect 1397 1317 1413 1351
rect 1347 1307 1413 1317
rect 1715 1351 1781 1399
rect 1715 1317 1731 1351
rect 1765 1317 1781 1351
rect 1715 1307 1781 1317
rect 2451 1351 2517 1399
rect 3093 1361 3163 1399
rect 2451 1317 2467 1351
rect 2501 1317 2517 1351
rect 2451 1307 2517 1317
rect 2727 1351 2793 1361
rect 2727 1317 2743 1351
rect 2777 1317 2793 1351
rect 2727 1269 2793 1317
rect 2911 1351 2977 1361
rect 2911 1317 2927 1351
rect 2961 1317 2977 1351
rect 2911 1269 2977 1317
rect 3093 1307 3101 1361
rect 3155 1307 3163 1361
rect 3279 1351 3345 1399
rect 3279 1317 3295 1351
rect 3329 1317 3345 1351
rect 3279 1307 3345 1317
rect 4107 1351 4173 1399
rect 4291 1361 4357 1409
rect 4475 1443 4541 1491
rect 4475 1409 4491 1443
rect 4525 1409 4541 1443
rect 4475 1399 4541 1409
rect 5211 1443 5277 1453
rect 5211 1409 5227 1443
rect 5261 1409 5277 1443
rect 5211 1361 5277 1409
rect 5669 1399 5677 1453
rect 5731 1399 5739 1453
rect 6223 1443 6289 1491
rect 6223 1409 6239 1443
rect 6273 1409 6289 1443
rect 6223 1399 6289 1409
rect 6407 1443 6473 1453
rect 6407 1409 6423 1443
rect 6457 1409 6473 1443
rect 5669 1361 5739 1399
rect 6407 1361 6473 1409
rect 7235 1443 7301 1491
rect 7235 1409 7251 1443
rect 7285 1409 7301 1443
rect 7235 1399 7301 1409
rect 7693 1399 7701 1453
rect 7755 1443 7855 1453
rect 7755 1409 7803 1443
rect 7837 1409 7855 1443
rect 7755 1399 7855 1409
rect 4107 1317 4123 1351
rect 4157 1317 4173 1351
rect 4107 1307 4173 1317
rect 4289 1351 5279 1361
rect 4289 1317 4307 1351
rect 4341 1317 5227 1351
rect 5261 1317 5279 1351
rect 4289 1307 5279 1317
rect 5669 1307 5677 1361
rect 5731 1307 5739 1361
rect 6405 1351 8867 1361
rect 6405 1317 6423 1351
rect 6457 1317 8815 1351
rect 8849 1317 8867 1351
rect 6405 1307 8867 1317
rect 611 1259 677 1269
rect 611 1225 627 1259
rect 661 1225 677 1259
rect 611 1177 677 1225
rect 2357 1259 2795 1269
rect 2357 1225 2375 1259
rect 2409 1225 2743 1259
rect 2777 1225 2795 1259
rect 2357 1215 2795 1225
rect 2909 1259 7395 1269
rect 2909 1225 2927 1259
rect 2961 1225 6607 1259
rect 6641 1225 7343 1259
rect 7377 1225 7395 1259
rect 2909 1215 7395 1225
rect 8799 1259 8865 1307
rect 8799 1225 8815 1259
rect 8849 1225 8865 1259
rect 8799 1215 8865 1225
rect 609 1167 3255 1177
rect 609 1133 627 1167
rect 661 1133 1455 1167
rect 1489 1133 2835 1167
rect 2869 1133 3203 1167
rect 3237 1133 3255 1167
rect 609 1123 3255 1133
rect 3369 1123 3377 1177
rect 3431 1167 3531 1177
rect 3431 1133 3479 1167
rect 3513 1133 3531 1167
rect 3431 1123 3531 1133
rect 4105 1123 4113 1177
rect 4167 1167 4267 1177
rect 4167 1133 4215 1167
rect 4249 1133 4267 1167
rect 4167 1123 4267 1133
rect 5117 1167 5493 1177
rect 5117 1133 5135 1167
rect 5169 1133 5493 1167
rect 5117 1123 5493 1133
rect 5547 1167 5647 1177
rect 5547 1133 5595 1167
rect 5629 1133 5647 1167
rect 5547 1123 5647 1133
rect 5853 1123 5861 1177
rect 5915 1167 6015 1177
rect 5915 1133 5963 1167
rect 5997 1133 6015 1167
rect 5915 1123 6015 1133
rect 6591 1167 6657 1215
rect 6591 1133 6607 1167
rect 6641 1133 6657 1167
rect 6591 1123 6657 1133
rect 7327 1167 7393 1215
rect 7327 1133 7343 1167
rect 7377 1133 7393 1167
rect 7327 1123 7393 1133
rect 7693 1167 8775 1177
rect 7693 1133 7711 1167
rect 7745 1133 8723 1167
rect 8757 1133 8775 1167
rect 7693 1123 8775 1133
rect 519 1075 585 1085
rect 519 1041 535 1075
rect 569 1041 585 1075
rect 519 993 585 1041
rect 977 1075 1077 1085
rect 977 1041 995 1075
rect 1029 1041 1077 1075
rect 977 1031 1077 1041
rect 1131 1031 1139 1085
rect 1439 1075 1505 1123
rect 1439 1041 1455 1075
rect 1489 1041 1505 1075
rect 1439 1031 1505 1041
rect 1623 1075 1689 1085
rect 1623 1041 1639 1075
rect 1673 1041 1689 1075
rect 1623 993 1689 1041
rect 2819 1075 2885 1123
rect 2819 1041 2835 1075
rect 2869 1041 2885 1075
rect 2819 1031 2885 1041
rect 3003 1075 3069 1085
rect 3003 1041 3019 1075
rect 3053 1041 3069 1075
rect 3003 993 3069 1041
rect 3187 1075 3253 1123
rect 3187 1041 3203 1075
rect 3237 1041 3253 1075
rect 3187 1031 3253 1041
rect 3371 1075 3437 1085
rect 3371 1041 3387 1075
rect 3421 1041 3437 1075
rect 3371 993 3437 1041
rect 4383 1075 4449 1085
rect 4383 1041 4399 1075
rect 4433 1041 4449 1075
rect 4383 993 4449 1041
rect 5119 1075 5185 1123
rect 5119 1041 5135 1075
rect 5169 1041 5185 1075
rect 5119 1031 5185 1041
rect 5579 1075 5645 1123
rect 5579 1041 5595 1075
rect 5629 1041 5645 1075
rect 5579 1031 5645 1041
rect 6039 1075 6105 1085
rect 6039 1041 6055 1075
rect 6089 1041 6105 1075
rect 6039 993 6105 1041
rect 6315 1075 6381 1085
rect 6315 1041 6331 1075
rect 6365 1041 6381 1075
rect 6315 993 6381 1041
rect 6497 1031 6505 1085
rect 6559 1031 6567 1085
rect 7695 1075 7761 1123
rect 7695 1041 7711 1075
rect 7745 1041 7761 1075
rect 7695 1031 7761 1041
rect 8707 1075 8773 1123
rect 8707 1041 8723 1075
rect 8757 1041 8773 1075
rect 8707 1031 8773 1041
rect 0 983 3439 993
rect 0 949 535 983
rect 569 949 1639 983
rect 1673 949 3019 983
rect 3053 949 3387 983
rect 3421 949 3439 983
rect 0 939 3439 949
rect 4381 983 6383 993
rect 4381 949 4399 983
rect 4433 949 6055 983
rect 6089 949 6331 983
rect 6365 949 6383 983
rect 4381 939 6383 949
rect 0 707 6935 717
rect 0 673 3847 707
rect 3881 673 6883 707
rect 6917 673 6935 707
rect 0 663 6935 673
rect 0 615 679 625
rect 0 581 627 615
rect 661 581 679 615
rect 0 571 679 581
rect 1253 571 1261 625
rect 1315 571 1323 625
rect 1897 615 1997 625
rect 1897 581 1915 615
rect 1949 581 1997 615
rect 1897 571 1997 581
rect 2051 571 2059 625
rect 2633 571 2641 625
rect 2695 571 2703 625
rect 2911 615 2977 625
rect 2911 581 2927 615
rect 2961 581 2977 615
rect 57 479 65 533
rect 119 479 127 533
rect 611 523 677 571
rect 2911 533 2977 581
rect 3831 615 3897 663
rect 3831 581 3847 615
rect 3881 581 3897 615
rect 3831 571 3897 581
rect 4291 615 4357 625
rect 4291 581 4307 615
rect 4341 581 4357 615
rect 4291 533 4357 581
rect 4657 615 5463 625
rect 4657 581 4675 615
rect 4709 581 5411 615
rect 5445 581 5463 615
rect 4657 571 5463 581
rect 5945 615 6659 625
rect 5945 581 5963 615
rect 5997 581 6607 615
rect 6641 581 6659 615
rect 5945 571 6659 581
rect 6867 615 6933 663
rect 6867 581 6883 615
rect 6917 581 6933 615
rect 6867 571 6933 581
rect 611 489 627 523
rect 661 489 677 523
rect 611 479 677 489
rect 885 479 893 533
rect 947 479 955 533
rect 2909 523 4359 533
rect 2909 489 2927 523
rect 2961 489 4307 523
rect 4341 489 4359 523
rect 2909 479 4359 489
rect 4475 523 4541 533
rect 4475 489 4491 523
rect 4525 489 4541 523
rect 57 441 127 479
rect 4475 441 4541 489
rect 4659 523 4725 571
rect 4659 489 4675 523
rect 4709 489 4725 523
rect 4659 479 4725 489
rect 5027 523 5093 533
rect 5027 489 5043 523
rect 5077 489 5093 523
rect 5027 441 5093 489
rect 5395 523 5461 571
rect 5395 489 5411 523
rect 5445 489 5461 523
rect 5395 479 5461 489
rect 5947 523 6013 571
rect 5947 489 5963 523
rect 5997 489 6013 523
rect 5947 479 6013 489
rect 6223 523 6289 533
rect 6223 489 6239 523
rect 6273 489 6289 523
rect 6223 441 6289 489
rect 6405 479 6413 533
rect 6467 479 6475 533
rect 6591 523 6657 571
rect 6591 489 6607 523
rect 6641 489 6657 523
rect 6591 479 6657 489
rect 57 387 65 441
rect 119 431 6291 441
rect 119 397 4491 431
rect 4525 397 5043 431
rect 5077 397 5871 431
rect 5905 397 6239 431
rect 6273 397 6291 431
rect 119 387 6291 397
rect 977 339 1691 349
rect 977 305 995 339
rect 1029 305 1691 339
rect 977 295 1691 305
rect 3095 339 3161 349
rect 3095 305 3111 339
rect 3145 305 3161 339
rect 519 247 585 257
rect 519 213 535 247
rect 569 213 585 247
rect 519 165 585 213
rect 979 247 1045 295
rect 3095 257 3161 305
rect 4105 339 5555 349
rect 4105 305 4123 339
rect 4157 305 5503 339
rect 5537 305 5555 339
rect 4105 295 5555 305
rect 5855 339 5921 387
rect 5855 305 5871 339
rect 5905 305 5921 339
rect 5855 295 5921 305
rect 979 213 995 247
rect 1029 213 1045 247
rect 979 203 1045 213
rect 2359 247 2425 257
rect 2359 213 2375 247
rect 2409 213 2425 247
rect 2359 165 2425 213
rect 3093 203 3101 257
rect 3155 203 3163 257
rect 3093 165 3163 203
rect 3279 247 3345 257
rect 3279 213 3295 247
rect 3329 213 3345 247
rect 3279 165 3345 213
rect 4107 247 4173 295
rect 4107 213 4123 247
rect 4157 213 4173 247
rect 4107 203 4173 213
rect 4843 247 4909 257
rect 4843 213 4859 247
rect 4893 213 4909 247
rect 4843 165 4909 213
rect 5487 247 5553 295
rect 5487 213 5503 247
rect 5537 213 5553 247
rect 5487 203 5553 213
rect 517 155 2427 165
rect 517 121 535 155
rect 569 121 2375 155
rect 2409 121 2427 155
rect 517 111 2427 121
rect 3093 111 3101 165
rect 3155 111 3163 165
rect 3277 155 4911 165
rect 3277 121 3295 155
rect 3329 121 4859 155
rect 4893 121 4911 155
rect 3277 111 4911 121
rect 9409 62 9543 70
rect 9409 8 9417 62
rect 9535 8 9543 62
rect 9409 0 9543 8
<< via1 >>
rect 9417 3250 9535 3304
rect 7609 3191 7663 3201
rect 7609 3157 7619 3191
rect 7619 3157 7653 3191
rect 7653 3157 7663 3191
rect 7609 3147 7663 3157
rect 2365 3099 2419 3109
rect 2365 3065 2375 3099
rect 2375 3065 2409 3099
rect 2409 3065 2419 3099
rect 2365 3055 2419 3065
rect 6689 3099 6743 3109
rect 6689 3065 6699 3099
rect 6699 3065 6733 3099
rect 6733 3065 6743 3099
rect 6689 3055 6743 3065
rect 7057 3099 7111 3109
rect 7057 3065 7067 3099
rect 7067 3065 7101 3099
rect 7101 3065 7111 3099
rect 7057 3055 7111 3065
rect 65 2963 119 3017
rect 5493 3007 5547 3017
rect 5493 2973 5503 3007
rect 5503 2973 5537 3007
rect 5537 2973 5547 3007
rect 5493 2963 5547 2973
rect 8989 2963 9043 3017
rect 65 2871 119 2925
rect 8989 2871 9043 2925
rect 3193 2823 3247 2833
rect 3193 2789 3203 2823
rect 3203 2789 3237 2823
rect 3237 2789 3247 2823
rect 3193 2779 3247 2789
rect 4021 2823 4075 2833
rect 4021 2789 4031 2823
rect 4031 2789 4065 2823
rect 4065 2789 4075 2823
rect 4021 2779 4075 2789
rect 4021 2731 4075 2741
rect 4021 2697 4031 2731
rect 4031 2697 4065 2731
rect 4065 2697 4075 2731
rect 4021 2687 4075 2697
rect 6321 2779 6375 2833
rect 6597 2823 6651 2833
rect 6597 2789 6607 2823
rect 6607 2789 6641 2823
rect 6641 2789 6651 2823
rect 6597 2779 6651 2789
rect 7517 2823 7571 2833
rect 7517 2789 7527 2823
rect 7527 2789 7561 2823
rect 7561 2789 7571 2823
rect 7517 2779 7571 2789
rect 8805 2687 8859 2741
rect 8805 2595 8859 2649
rect 217 2457 335 2511
rect 8989 2363 9043 2373
rect 8989 2329 8999 2363
rect 8999 2329 9033 2363
rect 9033 2329 9043 2363
rect 8989 2319 9043 2329
rect 1629 2271 1683 2281
rect 1629 2237 1639 2271
rect 1639 2237 1673 2271
rect 1673 2237 1683 2271
rect 1629 2227 1683 2237
rect 4113 2271 4167 2281
rect 4113 2237 4123 2271
rect 4123 2237 4157 2271
rect 4157 2237 4167 2271
rect 4113 2227 4167 2237
rect 4849 2271 4903 2281
rect 4849 2237 4859 2271
rect 4859 2237 4893 2271
rect 4893 2237 4903 2271
rect 4849 2227 4903 2237
rect 5677 2227 5731 2281
rect 7977 2227 8031 2281
rect 8805 2227 8859 2281
rect 8989 2271 9043 2281
rect 8989 2237 8999 2271
rect 8999 2237 9033 2271
rect 9033 2237 9043 2271
rect 8989 2227 9043 2237
rect 5677 2135 5731 2189
rect 8805 2135 8859 2189
rect 893 1995 947 2005
rect 893 1961 903 1995
rect 903 1961 937 1995
rect 937 1961 947 1995
rect 893 1951 947 1961
rect 5493 2043 5547 2097
rect 4021 1951 4075 2005
rect 5493 1951 5547 2005
rect 4021 1859 4075 1913
rect 9417 1629 9535 1683
rect 3101 1443 3155 1453
rect 3101 1409 3111 1443
rect 3111 1409 3145 1443
rect 3145 1409 3155 1443
rect 3101 1399 3155 1409
rect 3101 1351 3155 1361
rect 3101 1317 3111 1351
rect 3111 1317 3145 1351
rect 3145 1317 3155 1351
rect 3101 1307 3155 1317
rect 5677 1443 5731 1453
rect 5677 1409 5687 1443
rect 5687 1409 5721 1443
rect 5721 1409 5731 1443
rect 5677 1399 5731 1409
rect 7701 1399 7755 1453
rect 5677 1351 5731 1361
rect 5677 1317 5687 1351
rect 5687 1317 5721 1351
rect 5721 1317 5731 1351
rect 5677 1307 5731 1317
rect 3377 1123 3431 1177
rect 4113 1123 4167 1177
rect 5493 1123 5547 1177
rect 5861 1123 5915 1177
rect 1077 1031 1131 1085
rect 6505 1075 6559 1085
rect 6505 1041 6515 1075
rect 6515 1041 6549 1075
rect 6549 1041 6559 1075
rect 6505 1031 6559 1041
rect 217 801 335 855
rect 1261 615 1315 625
rect 1261 581 1271 615
rect 1271 581 1305 615
rect 1305 581 1315 615
rect 1261 571 1315 581
rect 1997 571 2051 625
rect 2641 615 2695 625
rect 2641 581 2651 615
rect 2651 581 2685 615
rect 2685 581 2695 615
rect 2641 571 2695 581
rect 65 479 119 533
rect 893 523 947 533
rect 893 489 903 523
rect 903 489 937 523
rect 937 489 947 523
rect 893 479 947 489
rect 6413 523 6467 533
rect 6413 489 6423 523
rect 6423 489 6457 523
rect 6457 489 6467 523
rect 6413 479 6467 489
rect 65 387 119 441
rect 3101 247 3155 257
rect 3101 213 3111 247
rect 3111 213 3145 247
rect 3145 213 3155 247
rect 3101 203 3155 213
rect 3101 111 3155 165
rect 9417 8 9535 62
<< metal2 >>
rect 47 3030 137 3312
rect 65 3017 119 3030
rect 65 2925 119 2963
rect 65 2858 119 2871
rect 217 2511 335 3312
rect 9417 3304 9535 3312
rect 6687 3203 6745 3214
rect 6687 3134 6745 3145
rect 7055 3203 7113 3214
rect 7055 3134 7113 3145
rect 7607 3203 7665 3214
rect 7607 3134 7665 3145
rect 2365 3109 2419 3117
rect 2365 3030 2419 3055
rect 6689 3109 6743 3134
rect 6689 3047 6743 3055
rect 7057 3109 7111 3134
rect 7057 3047 7111 3055
rect 2363 3019 2421 3030
rect 2363 2950 2421 2961
rect 5493 3017 5547 3025
rect 5493 2846 5547 2963
rect 7515 3019 7573 3030
rect 7515 2950 7573 2961
rect 8989 3017 9043 3030
rect 3193 2833 3247 2841
rect 3193 2662 3247 2779
rect 4021 2833 4075 2846
rect 4021 2741 4075 2779
rect 5491 2835 5549 2846
rect 5491 2766 5549 2777
rect 6319 2835 6377 2846
rect 6319 2766 6377 2777
rect 6597 2833 6651 2841
rect 3191 2651 3249 2662
rect 3191 2582 3249 2593
rect 217 855 335 2457
rect 1629 2281 1683 2289
rect 1629 2202 1683 2227
rect 891 2191 949 2202
rect 891 2122 949 2133
rect 1627 2191 1685 2202
rect 1627 2122 1685 2133
rect 893 2005 947 2122
rect 893 1943 947 1951
rect 4021 2005 4075 2687
rect 6597 2662 6651 2779
rect 7517 2833 7571 2950
rect 7517 2771 7571 2779
rect 8989 2925 9043 2963
rect 8805 2741 8859 2754
rect 6595 2651 6653 2662
rect 6595 2582 6653 2593
rect 8805 2649 8859 2687
rect 4111 2375 4169 2386
rect 4111 2306 4169 2317
rect 7975 2375 8033 2386
rect 7975 2306 8033 2317
rect 4113 2281 4167 2306
rect 4113 2219 4167 2227
rect 4849 2281 4903 2289
rect 4849 2202 4903 2227
rect 5677 2281 5731 2294
rect 4847 2191 4905 2202
rect 4847 2122 4905 2133
rect 5677 2189 5731 2227
rect 7977 2281 8031 2306
rect 7977 2219 8031 2227
rect 8805 2281 8859 2595
rect 4021 1913 4075 1951
rect 4021 1846 4075 1859
rect 5493 2097 5547 2110
rect 5493 2005 5547 2043
rect 3101 1453 3155 1466
rect 3101 1361 3155 1399
rect 1077 1085 1131 1093
rect 1077 1006 1131 1031
rect 1075 995 1133 1006
rect 1075 926 1133 937
rect 65 533 119 546
rect 65 441 119 479
rect 65 374 119 387
rect 47 0 137 374
rect 217 0 335 801
rect 891 719 949 730
rect 891 650 949 661
rect 1259 719 1317 730
rect 1259 650 1317 661
rect 893 533 947 650
rect 1261 625 1315 650
rect 1261 563 1315 571
rect 1997 625 2051 633
rect 1997 546 2051 571
rect 2641 625 2695 633
rect 2641 546 2695 571
rect 893 471 947 479
rect 1995 535 2053 546
rect 1995 466 2053 477
rect 2639 535 2697 546
rect 2639 466 2697 477
rect 3101 257 3155 1307
rect 3377 1177 3431 1185
rect 3377 1006 3431 1123
rect 4111 1179 4169 1190
rect 4111 1110 4169 1121
rect 5493 1177 5547 1951
rect 5677 1453 5731 2135
rect 8805 2189 8859 2227
rect 8989 2373 9043 2871
rect 8989 2281 9043 2319
rect 8989 2214 9043 2227
rect 8805 2122 8859 2135
rect 9417 1683 9535 3250
rect 7699 1547 7757 1558
rect 7699 1478 7757 1489
rect 5677 1361 5731 1399
rect 7701 1453 7755 1478
rect 7701 1391 7755 1399
rect 5677 1294 5731 1307
rect 5493 1110 5547 1123
rect 5859 1179 5917 1190
rect 5859 1110 5917 1121
rect 6503 1179 6561 1190
rect 6503 1110 6561 1121
rect 6505 1085 6559 1110
rect 6505 1023 6559 1031
rect 3375 995 3433 1006
rect 3375 926 3433 937
rect 6411 719 6469 730
rect 6411 650 6469 661
rect 6413 533 6467 650
rect 6413 471 6467 479
rect 3101 165 3155 203
rect 3101 98 3155 111
rect 9417 62 9535 1629
rect 9417 0 9535 8
<< via2 >>
rect 6687 3145 6745 3203
rect 7055 3145 7113 3203
rect 7607 3201 7665 3203
rect 7607 3147 7609 3201
rect 7609 3147 7663 3201
rect 7663 3147 7665 3201
rect 7607 3145 7665 3147
rect 2363 2961 2421 3019
rect 7515 2961 7573 3019
rect 5491 2777 5549 2835
rect 6319 2833 6377 2835
rect 6319 2779 6321 2833
rect 6321 2779 6375 2833
rect 6375 2779 6377 2833
rect 6319 2777 6377 2779
rect 3191 2593 3249 2651
rect 891 2133 949 2191
rect 1627 2133 1685 2191
rect 6595 2593 6653 2651
rect 4111 2317 4169 2375
rect 7975 2317 8033 2375
rect 4847 2133 4905 2191
rect 1075 937 1133 995
rect 891 661 949 719
rect 1259 661 1317 719
rect 1995 477 2053 535
rect 2639 477 2697 535
rect 4111 1177 4169 1179
rect 4111 1123 4113 1177
rect 4113 1123 4167 1177
rect 4167 1123 4169 1177
rect 4111 1121 4169 1123
rect 7699 1489 7757 1547
rect 5859 1177 5917 1179
rect 5859 1123 5861 1177
rect 5861 1123 5915 1177
rect 5915 1123 5917 1177
rect 5859 1121 5917 1123
rect 6503 1121 6561 1179
rect 3375 937 3433 995
rect 6411 661 6469 719
<< metal3 >>
rect 0 3203 7670 3208
rect 0 3145 6687 3203
rect 6745 3145 7055 3203
rect 7113 3145 7607 3203
rect 7665 3145 7670 3203
rect 0 3140 7670 3145
rect 2358 3019 7578 3024
rect 2358 2961 2363 3019
rect 2421 2961 7515 3019
rect 7573 2961 7578 3019
rect 2358 2956 7578 2961
rect 5486 2835 6474 2840
rect 5486 2777 5491 2835
rect 5549 2777 6319 2835
rect 6377 2777 6474 2835
rect 5486 2772 6474 2777
rect 3186 2651 6658 2656
rect 3186 2593 3191 2651
rect 3249 2593 6595 2651
rect 6653 2593 6658 2651
rect 3186 2588 6658 2593
rect 4106 2375 8130 2380
rect 4106 2317 4111 2375
rect 4169 2317 7975 2375
rect 8033 2317 8130 2375
rect 4106 2312 8130 2317
rect 886 2191 4910 2196
rect 886 2133 891 2191
rect 949 2133 1627 2191
rect 1685 2133 4847 2191
rect 4905 2133 4910 2191
rect 886 2128 4910 2133
rect 0 1547 7854 1552
rect 0 1489 7699 1547
rect 7757 1489 7854 1547
rect 0 1484 7854 1489
rect 0 1179 6566 1184
rect 0 1121 4111 1179
rect 4169 1121 5859 1179
rect 5917 1121 6503 1179
rect 6561 1121 6566 1179
rect 0 1116 6566 1121
rect 978 995 3530 1000
rect 978 937 1075 995
rect 1133 937 3375 995
rect 3433 937 3530 995
rect 978 932 3530 937
rect 886 719 6474 724
rect 886 661 891 719
rect 949 661 1259 719
rect 1317 661 6411 719
rect 6469 661 6474 719
rect 886 656 6474 661
rect 0 535 2702 540
rect 0 477 1995 535
rect 2053 477 2639 535
rect 2697 477 2702 535
rect 0 472 2702 477
use umpa_end  fill_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_1
timestamp 0
transform 1 0 92 0 1 0
box 0 -48 276 876
use umpa_tap  fill_0_37
timestamp 0
transform 1 0 3404 0 1 0
box 0 -48 276 876
use umpa_tap  fill_0_77
timestamp 0
transform 1 0 7084 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_80
timestamp 0
transform 1 0 7360 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_81
timestamp 0
transform 1 0 7452 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_82
timestamp 0
transform 1 0 7544 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_83
timestamp 0
transform 1 0 7636 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_84
timestamp 0
transform 1 0 7728 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_85
timestamp 0
transform 1 0 7820 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_86
timestamp 0
transform 1 0 7912 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_87
timestamp 0
transform 1 0 8004 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_88
timestamp 0
transform 1 0 8096 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_89
timestamp 0
transform 1 0 8188 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_90
timestamp 0
transform 1 0 8280 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_91
timestamp 0
transform 1 0 8372 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_92
timestamp 0
transform 1 0 8464 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_93
timestamp 0
transform 1 0 8556 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_94
timestamp 0
transform 1 0 8648 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_95
timestamp 0
transform 1 0 8740 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_96
timestamp 0
transform 1 0 8832 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_97
timestamp 0
transform 1 0 8924 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_98
timestamp 0
transform 1 0 9016 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_99
timestamp 0
transform 1 0 9108 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_100
timestamp 0
transform 1 0 9200 0 1 0
box 0 -48 92 876
use umpa_end  fill_0_101
timestamp 0
transform 1 0 9292 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_102
timestamp 0
transform 1 0 9384 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_105
timestamp 0
transform 1 0 9660 0 1 0
box 0 -48 92 876
use umpa_end  fill_1_0
timestamp 0
transform 1 0 0 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_1
timestamp 0
transform 1 0 92 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_39
timestamp 0
transform 1 0 3588 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_40
timestamp 0
transform 1 0 3680 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_41
timestamp 0
transform 1 0 3772 0 -1 1656
box 0 -48 276 876
use umpa_tap  fill_1_86
timestamp 0
transform 1 0 7912 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_98
timestamp 0
transform 1 0 9016 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_99
timestamp 0
transform 1 0 9108 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_100
timestamp 0
transform 1 0 9200 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_101
timestamp 0
transform 1 0 9292 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_102
timestamp 0
transform 1 0 9384 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_105
timestamp 0
transform 1 0 9660 0 -1 1656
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
use umpa_tap  fill_2_91
timestamp 0
transform 1 0 8372 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_100
timestamp 0
transform 1 0 9200 0 1 1656
box 0 -48 92 876
use umpa_end  fill_2_101
timestamp 0
transform 1 0 9292 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_102
timestamp 0
transform 1 0 9384 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_105
timestamp 0
transform 1 0 9660 0 1 1656
box 0 -48 92 876
use umpa_end  fill_3_0
timestamp 0
transform 1 0 0 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_1
timestamp 0
transform 1 0 92 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_46
timestamp 0
transform 1 0 4232 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_85
timestamp 0
transform 1 0 7820 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_97
timestamp 0
transform 1 0 8924 0 -1 3312
box 0 -48 92 876
use umpa_end  fill_3_98
timestamp 0
transform 1 0 9016 0 -1 3312
box 0 -48 92 876
use umpa_end  fill_3_99
timestamp 0
transform 1 0 9108 0 -1 3312
box 0 -48 92 876
use umpa_end  fill_3_100
timestamp 0
transform 1 0 9200 0 -1 3312
box 0 -48 92 876
use umpa_end  fill_3_101
timestamp 0
transform 1 0 9292 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_102
timestamp 0
transform 1 0 9384 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_105
timestamp 0
transform 1 0 9660 0 -1 3312
box 0 -48 92 876
use umpa_inv_x1  i_A1_b
timestamp 0
transform 1 0 5796 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A3_b
timestamp 0
transform 1 0 6900 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_B1_b
timestamp 0
transform 1 0 368 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B2_b
timestamp 0
transform 1 0 5520 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B3_b
timestamp 0
transform 1 0 4508 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_C0_b
timestamp 0
transform 1 0 5704 0 1 0
box 0 -48 368 876
use umpa_rinv_x2  i_C4
timestamp 0
transform 1 0 368 0 -1 3312
box 0 -48 1012 876
use umpa_rinv_x1  i_n1_b
timestamp 0
transform 1 0 1748 0 -1 3312
box 0 -48 828 876
use umpa_rinv_x1  i_n2_b
timestamp 0
transform 1 0 2576 0 -1 3312
box 0 -48 828 876
use umpa_rinv_x1  i_n3_b
timestamp 0
transform 1 0 8096 0 -1 3312
box 0 -48 828 876
use umpa_rinv_x1  i_n7_b
timestamp 0
transform 1 0 3404 0 -1 3312
box 0 -48 828 876
use umpa_inv_x1  i_n8_b
timestamp 0
transform 1 0 736 0 1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n9_b
timestamp 0
transform 1 0 2484 0 1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n10_b
timestamp 0
transform 1 0 7544 0 1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n11_b
timestamp 0
transform 1 0 8188 0 -1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n12_b_b
timestamp 0
transform 1 0 5428 0 -1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n12_b
timestamp 0
transform 1 0 4600 0 -1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n13_b
timestamp 0
transform 1 0 6716 0 -1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n17_b
timestamp 0
transform 1 0 1840 0 -1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n18_b
timestamp 0
transform 1 0 736 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S0
timestamp 0
transform 1 0 368 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S1
timestamp 0
transform 1 0 7544 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S2
timestamp 0
transform 1 0 368 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S3
timestamp 0
transform 1 0 1380 0 -1 3312
box 0 -48 368 876
use umpa_tie  tie0
timestamp 0
transform 1 0 5152 0 1 0
box 0 -48 552 876
use umpa_tie  tie1
timestamp 0
transform 1 0 736 0 -1 1656
box 0 -48 552 876
use umpa_tie  tie2
timestamp 0
transform 1 0 6992 0 1 1656
box 0 -48 552 876
use umpa_tie  tie3
timestamp 0
transform 1 0 8648 0 1 1656
box 0 -48 552 876
use umpa_n1sb  x1
timestamp 0
transform 1 0 7268 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x2
timestamp 0
transform 1 0 6348 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x3
timestamp 0
transform 1 0 4876 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x4
timestamp 0
transform -1 0 5796 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x5
timestamp 0
transform 1 0 5796 0 -1 3312
box 0 -48 552 876
use umpa_c1b  x6b
timestamp 0
transform 1 0 1104 0 1 1656
box 0 -48 1380 876
use umpa_n1  x7
timestamp 0
transform 1 0 3312 0 1 1656
box 0 -48 920 876
use umpa_c1  x8
timestamp 0
transform 1 0 4508 0 1 1656
box 0 -48 1012 876
use umpa_n1sb  x9
timestamp 0
transform -1 0 6440 0 1 1656
box 0 -48 552 876
use umpa_n1sb  x10
timestamp 0
transform 1 0 6440 0 1 1656
box 0 -48 552 876
use umpa_n1sb  x11
timestamp 0
transform 1 0 6164 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x12
timestamp 0
transform -1 0 4600 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x13
timestamp 0
transform 1 0 2668 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x14
timestamp 0
transform 1 0 1288 0 -1 1656
box 0 -48 552 876
use umpa_n1sb  x15
timestamp 0
transform 1 0 3036 0 -1 1656
box 0 -48 552 876
use umpa_c1b  x16b
timestamp 0
transform 1 0 1104 0 1 0
box 0 -48 1380 876
use umpa_n1  x17
timestamp 0
transform 1 0 2484 0 1 0
box 0 -48 920 876
use umpa_c1  x18
timestamp 0
transform 1 0 6072 0 1 0
box 0 -48 1012 876
use umpa_n2  x19_20
timestamp 0
transform 1 0 3680 0 1 0
box 0 -48 1472 876
<< labels >>
flabel metal2 9417 1629 9535 1683 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal2 217 1629 335 1683 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel metal3 0 472 68 540 0 FreeSans 160 0 0 0 A0
port 3 nsew signal input
flabel metal1 0 663 54 717 0 FreeSans 160 0 0 0 B0
port 4 nsew signal input
flabel metal1 0 571 54 625 0 FreeSans 160 0 0 0 S0
port 5 nsew signal output
flabel metal3 0 1116 68 1184 0 FreeSans 160 0 0 0 A1
port 6 nsew signal input
flabel metal1 0 939 54 993 0 FreeSans 160 0 0 0 B1
port 7 nsew signal input
flabel metal3 0 1484 68 1552 0 FreeSans 160 0 0 0 S1
port 8 nsew signal output
flabel metal1 0 1859 54 1913 0 FreeSans 160 0 0 0 A2
port 9 nsew signal input
flabel metal1 0 1767 54 1821 0 FreeSans 160 0 0 0 B2
port 10 nsew signal input
flabel metal1 0 2319 54 2373 0 FreeSans 160 0 0 0 S2
port 11 nsew signal output
flabel metal3 0 3140 68 3208 0 FreeSans 160 0 0 0 A3
port 12 nsew signal input
flabel metal1 0 3147 54 3201 0 FreeSans 160 0 0 0 B3
port 13 nsew signal input
flabel metal1 0 2595 54 2649 0 FreeSans 160 0 0 0 S3
port 14 nsew signal output
flabel metal2 47 0 137 374 0 FreeSans 160 0 0 0 C0
port 15 nsew signal input
flabel metal2 47 3030 137 3312 0 FreeSans 160 0 0 0 C4
port 16 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 9752 3312
<< end >>
