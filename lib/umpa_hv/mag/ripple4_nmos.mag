magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1308 9356 4620
<< viali >>
rect 627 3157 661 3191
rect 1915 3157 1949 3191
rect 2099 3157 2133 3191
rect 3203 3157 3237 3191
rect 3755 3157 3789 3191
rect 4215 3157 4249 3191
rect 7159 3157 7193 3191
rect 627 3065 661 3099
rect 1915 3065 1949 3099
rect 3755 3065 3789 3099
rect 4215 3065 4249 3099
rect 4583 3065 4617 3099
rect 6055 3065 6089 3099
rect 6331 3065 6365 3099
rect 7159 3065 7193 3099
rect 1547 2973 1581 3007
rect 3111 2973 3145 3007
rect 4491 2973 4525 3007
rect 5503 2973 5537 3007
rect 5687 2973 5721 3007
rect 5871 2973 5905 3007
rect 6055 2973 6089 3007
rect 6331 2973 6365 3007
rect 7343 2973 7377 3007
rect 1547 2881 1581 2915
rect 1823 2881 1857 2915
rect 2191 2881 2225 2915
rect 2835 2881 2869 2915
rect 3111 2881 3145 2915
rect 5687 2881 5721 2915
rect 6975 2881 7009 2915
rect 7343 2881 7377 2915
rect 1823 2789 1857 2823
rect 2191 2789 2225 2823
rect 2835 2789 2869 2823
rect 5319 2789 5353 2823
rect 6423 2789 6457 2823
rect 6699 2789 6733 2823
rect 6975 2789 7009 2823
rect 1455 2697 1489 2731
rect 2927 2697 2961 2731
rect 4307 2697 4341 2731
rect 5135 2697 5169 2731
rect 5319 2697 5353 2731
rect 5595 2697 5629 2731
rect 5779 2697 5813 2731
rect 5963 2697 5997 2731
rect 6423 2697 6457 2731
rect 6791 2697 6825 2731
rect 7067 2697 7101 2731
rect 7251 2697 7285 2731
rect 535 2605 569 2639
rect 1455 2605 1489 2639
rect 2927 2605 2961 2639
rect 4307 2605 4341 2639
rect 5411 2605 5445 2639
rect 5595 2605 5629 2639
rect 5963 2605 5997 2639
rect 6791 2605 6825 2639
rect 7251 2605 7285 2639
rect 443 2329 477 2363
rect 5043 2329 5077 2363
rect 6883 2329 6917 2363
rect 7251 2329 7285 2363
rect 443 2237 477 2271
rect 1731 2237 1765 2271
rect 2743 2237 2777 2271
rect 5043 2237 5077 2271
rect 6791 2237 6825 2271
rect 719 2145 753 2179
rect 1455 2145 1489 2179
rect 2743 2145 2777 2179
rect 3019 2145 3053 2179
rect 4951 2145 4985 2179
rect 5319 2145 5353 2179
rect 5687 2145 5721 2179
rect 6791 2145 6825 2179
rect 7435 2145 7469 2179
rect 719 2053 753 2087
rect 1455 2053 1489 2087
rect 2927 2053 2961 2087
rect 3111 2053 3145 2087
rect 3387 2053 3421 2087
rect 4031 2053 4065 2087
rect 4951 2053 4985 2087
rect 5319 2053 5353 2087
rect 5687 2053 5721 2087
rect 5963 2053 5997 2087
rect 6607 2053 6641 2087
rect 811 1961 845 1995
rect 1823 1961 1857 1995
rect 2927 1961 2961 1995
rect 3111 1961 3145 1995
rect 6055 1961 6089 1995
rect 6607 1961 6641 1995
rect 7159 1961 7193 1995
rect 535 1869 569 1903
rect 811 1869 845 1903
rect 1547 1869 1581 1903
rect 1823 1869 1857 1903
rect 2375 1869 2409 1903
rect 2835 1869 2869 1903
rect 3203 1869 3237 1903
rect 3479 1869 3513 1903
rect 5411 1869 5445 1903
rect 5779 1869 5813 1903
rect 6055 1869 6089 1903
rect 6699 1869 6733 1903
rect 6975 1869 7009 1903
rect 7527 1869 7561 1903
rect 535 1777 569 1811
rect 2375 1777 2409 1811
rect 2835 1777 2869 1811
rect 3203 1777 3237 1811
rect 5779 1777 5813 1811
rect 7527 1777 7561 1811
rect 903 1501 937 1535
rect 1271 1501 1305 1535
rect 1639 1501 1673 1535
rect 2743 1501 2777 1535
rect 2927 1501 2961 1535
rect 5411 1501 5445 1535
rect 5595 1501 5629 1535
rect 7251 1501 7285 1535
rect 903 1409 937 1443
rect 1271 1409 1305 1443
rect 1547 1409 1581 1443
rect 2467 1409 2501 1443
rect 2743 1409 2777 1443
rect 2927 1409 2961 1443
rect 3295 1409 3329 1443
rect 4491 1409 4525 1443
rect 5043 1409 5077 1443
rect 5227 1409 5261 1443
rect 5411 1409 5445 1443
rect 5595 1409 5629 1443
rect 6147 1409 6181 1443
rect 6883 1409 6917 1443
rect 7251 1409 7285 1443
rect 1547 1317 1581 1351
rect 2467 1317 2501 1351
rect 3203 1317 3237 1351
rect 4675 1317 4709 1351
rect 5227 1317 5261 1351
rect 6883 1317 6917 1351
rect 1363 1225 1397 1259
rect 2375 1225 2409 1259
rect 3019 1225 3053 1259
rect 3203 1225 3237 1259
rect 4675 1225 4709 1259
rect 4859 1225 4893 1259
rect 6791 1225 6825 1259
rect 995 1133 1029 1167
rect 1363 1133 1397 1167
rect 2375 1133 2409 1167
rect 3019 1133 3053 1167
rect 4399 1133 4433 1167
rect 4583 1133 4617 1167
rect 4859 1133 4893 1167
rect 5135 1133 5169 1167
rect 5319 1133 5353 1167
rect 5503 1133 5537 1167
rect 5871 1133 5905 1167
rect 6055 1133 6089 1167
rect 6791 1133 6825 1167
rect 2191 1041 2225 1075
rect 2651 1041 2685 1075
rect 3847 1041 3881 1075
rect 4307 1041 4341 1075
rect 4583 1041 4617 1075
rect 4951 1041 4985 1075
rect 5503 1041 5537 1075
rect 5779 1041 5813 1075
rect 7159 1041 7193 1075
rect 2651 949 2685 983
rect 4307 949 4341 983
rect 7159 949 7193 983
rect 903 673 937 707
rect 1823 673 1857 707
rect 2375 673 2409 707
rect 2743 673 2777 707
rect 3295 673 3329 707
rect 3571 673 3605 707
rect 4307 673 4341 707
rect 903 581 937 615
rect 1271 581 1305 615
rect 1639 581 1673 615
rect 1823 581 1857 615
rect 2191 581 2225 615
rect 2375 581 2409 615
rect 2559 581 2593 615
rect 2743 581 2777 615
rect 3111 581 3145 615
rect 3295 581 3329 615
rect 3571 581 3605 615
rect 4307 581 4341 615
rect 4491 581 4525 615
rect 995 489 1029 523
rect 1639 489 1673 523
rect 2191 489 2225 523
rect 2559 489 2593 523
rect 2835 489 2869 523
rect 3387 489 3421 523
rect 3663 489 3697 523
rect 627 397 661 431
rect 995 397 1029 431
rect 1547 397 1581 431
rect 2283 397 2317 431
rect 3387 397 3421 431
rect 5135 397 5169 431
rect 5871 397 5905 431
rect 1179 305 1213 339
rect 1547 305 1581 339
rect 1731 305 1765 339
rect 4583 305 4617 339
rect 5871 305 5905 339
rect 535 213 569 247
rect 1179 213 1213 247
rect 1455 213 1489 247
rect 1731 213 1765 247
rect 1915 213 1949 247
rect 2099 213 2133 247
rect 2467 213 2501 247
rect 2651 213 2685 247
rect 3019 213 3053 247
rect 3203 213 3237 247
rect 4215 213 4249 247
rect 4583 213 4617 247
rect 5779 213 5813 247
rect 1455 121 1489 155
rect 1915 121 1949 155
rect 2467 121 2501 155
rect 2651 121 2685 155
rect 3019 121 3053 155
rect 3203 121 3237 155
rect 4215 121 4249 155
rect 5779 121 5813 155
<< metal1 >>
rect 7753 3304 7887 3312
rect 7753 3250 7761 3304
rect 7879 3250 7887 3304
rect 7753 3242 7887 3250
rect 57 3147 65 3201
rect 119 3147 127 3201
rect 57 3109 127 3147
rect 611 3191 677 3201
rect 611 3157 627 3191
rect 661 3157 677 3191
rect 611 3109 677 3157
rect 1899 3191 1965 3201
rect 1899 3157 1915 3191
rect 1949 3157 1965 3191
rect 1899 3109 1965 3157
rect 2081 3147 2089 3201
rect 2143 3147 2151 3201
rect 3093 3147 3101 3201
rect 3155 3191 3255 3201
rect 3155 3157 3203 3191
rect 3237 3157 3255 3191
rect 3155 3147 3255 3157
rect 3739 3191 3805 3201
rect 3739 3157 3755 3191
rect 3789 3157 3805 3191
rect 3739 3109 3805 3157
rect 4197 3191 7211 3201
rect 4197 3157 4215 3191
rect 4249 3157 7159 3191
rect 7193 3157 7211 3191
rect 4197 3147 7211 3157
rect 57 3055 65 3109
rect 119 3099 679 3109
rect 119 3065 627 3099
rect 661 3065 679 3099
rect 119 3055 679 3065
rect 1897 3099 3807 3109
rect 1897 3065 1915 3099
rect 1949 3065 3755 3099
rect 3789 3065 3807 3099
rect 1897 3055 3807 3065
rect 4199 3099 4265 3147
rect 4199 3065 4215 3099
rect 4249 3065 4265 3099
rect 4199 3055 4265 3065
rect 4565 3055 4573 3109
rect 4627 3055 4635 3109
rect 4933 3055 4941 3109
rect 4995 3099 6107 3109
rect 4995 3065 6055 3099
rect 6089 3065 6107 3099
rect 4995 3055 6107 3065
rect 6315 3099 6381 3109
rect 6315 3065 6331 3099
rect 6365 3065 6381 3099
rect 4933 3017 5003 3055
rect 0 3007 4543 3017
rect 0 2973 1547 3007
rect 1581 2973 3111 3007
rect 3145 2973 4491 3007
rect 4525 2973 4543 3007
rect 0 2963 4543 2973
rect 4933 2963 4941 3017
rect 4995 2963 5003 3017
rect 5485 2963 5493 3017
rect 5547 2963 5555 3017
rect 5671 3007 5737 3017
rect 5671 2973 5687 3007
rect 5721 2973 5737 3007
rect 1531 2915 1597 2963
rect 1531 2881 1547 2915
rect 1581 2881 1597 2915
rect 1531 2871 1597 2881
rect 1807 2915 1873 2925
rect 1807 2881 1823 2915
rect 1857 2881 1873 2915
rect 1807 2833 1873 2881
rect 2173 2915 2887 2925
rect 2173 2881 2191 2915
rect 2225 2881 2835 2915
rect 2869 2881 2887 2915
rect 2173 2871 2887 2881
rect 3095 2915 3161 2963
rect 5671 2925 5737 2973
rect 5853 2963 5861 3017
rect 5915 2963 5923 3017
rect 6039 3007 6105 3055
rect 6315 3017 6381 3065
rect 7143 3099 7209 3147
rect 7143 3065 7159 3099
rect 7193 3065 7209 3099
rect 7143 3055 7209 3065
rect 6039 2973 6055 3007
rect 6089 2973 6105 3007
rect 6039 2963 6105 2973
rect 6313 3007 7395 3017
rect 6313 2973 6331 3007
rect 6365 2973 7343 3007
rect 7377 2973 7395 3007
rect 6313 2963 7395 2973
rect 3095 2881 3111 2915
rect 3145 2881 3161 2915
rect 3095 2871 3161 2881
rect 4197 2871 4205 2925
rect 4259 2915 7027 2925
rect 4259 2881 5687 2915
rect 5721 2881 6975 2915
rect 7009 2881 7027 2915
rect 4259 2871 7027 2881
rect 7327 2915 7393 2963
rect 7327 2881 7343 2915
rect 7377 2881 7393 2915
rect 7327 2871 7393 2881
rect 0 2823 1875 2833
rect 0 2789 1823 2823
rect 1857 2789 1875 2823
rect 0 2779 1875 2789
rect 2175 2823 2241 2871
rect 2175 2789 2191 2823
rect 2225 2789 2241 2823
rect 2175 2779 2241 2789
rect 2819 2823 2885 2871
rect 2819 2789 2835 2823
rect 2869 2789 2885 2823
rect 2819 2779 2885 2789
rect 4197 2833 4267 2871
rect 4197 2779 4205 2833
rect 4259 2779 4267 2833
rect 5301 2823 6475 2833
rect 5301 2789 5319 2823
rect 5353 2789 6423 2823
rect 6457 2789 6475 2823
rect 5301 2779 6475 2789
rect 6681 2779 6689 2833
rect 6743 2779 6751 2833
rect 6959 2823 7025 2871
rect 6959 2789 6975 2823
rect 7009 2789 7025 2823
rect 6959 2779 7025 2789
rect 1437 2731 4359 2741
rect 1437 2697 1455 2731
rect 1489 2697 2927 2731
rect 2961 2697 4307 2731
rect 4341 2697 4359 2731
rect 1437 2687 4359 2697
rect 5117 2687 5125 2741
rect 5179 2687 5187 2741
rect 5303 2731 5369 2779
rect 5303 2697 5319 2731
rect 5353 2697 5369 2731
rect 5303 2687 5369 2697
rect 5579 2731 5645 2741
rect 5579 2697 5595 2731
rect 5629 2697 5645 2731
rect 517 2639 617 2649
rect 517 2605 535 2639
rect 569 2605 617 2639
rect 517 2595 617 2605
rect 671 2595 679 2649
rect 1439 2639 1505 2687
rect 1439 2605 1455 2639
rect 1489 2605 1505 2639
rect 1439 2595 1505 2605
rect 2911 2639 2977 2687
rect 2911 2605 2927 2639
rect 2961 2605 2977 2639
rect 2911 2595 2977 2605
rect 4291 2639 4357 2687
rect 5579 2649 5645 2697
rect 5761 2687 5769 2741
rect 5823 2687 5831 2741
rect 5947 2731 6013 2741
rect 5947 2697 5963 2731
rect 5997 2697 6013 2731
rect 5947 2649 6013 2697
rect 6407 2731 6473 2779
rect 6407 2697 6423 2731
rect 6457 2697 6473 2731
rect 6407 2687 6473 2697
rect 6775 2731 6841 2741
rect 6775 2697 6791 2731
rect 6825 2697 6841 2731
rect 6775 2649 6841 2697
rect 6957 2687 6965 2741
rect 7019 2731 7119 2741
rect 7019 2697 7067 2731
rect 7101 2697 7119 2731
rect 7019 2687 7119 2697
rect 7235 2731 7301 2741
rect 7235 2697 7251 2731
rect 7285 2697 7301 2731
rect 7235 2649 7301 2697
rect 4291 2605 4307 2639
rect 4341 2605 4357 2639
rect 4291 2595 4357 2605
rect 5393 2595 5401 2649
rect 5455 2595 5463 2649
rect 5577 2639 7303 2649
rect 5577 2605 5595 2639
rect 5629 2605 5963 2639
rect 5997 2605 6791 2639
rect 6825 2605 7251 2639
rect 7285 2605 7303 2639
rect 5577 2595 7303 2605
rect 0 2363 495 2373
rect 0 2329 443 2363
rect 477 2329 495 2363
rect 0 2319 495 2329
rect 4197 2319 4205 2373
rect 4259 2319 4267 2373
rect 427 2271 493 2319
rect 4197 2281 4267 2319
rect 5027 2363 5093 2373
rect 5027 2329 5043 2363
rect 5077 2329 5093 2363
rect 5027 2281 5093 2329
rect 6865 2319 6873 2373
rect 6927 2319 6935 2373
rect 7233 2319 7241 2373
rect 7295 2319 7303 2373
rect 427 2237 443 2271
rect 477 2237 493 2271
rect 427 2227 493 2237
rect 1713 2227 1721 2281
rect 1775 2227 1783 2281
rect 2725 2227 2733 2281
rect 2787 2227 2795 2281
rect 4197 2227 4205 2281
rect 4259 2271 6843 2281
rect 4259 2237 5043 2271
rect 5077 2237 6791 2271
rect 6825 2237 6843 2271
rect 4259 2227 6843 2237
rect 2725 2189 2795 2227
rect 703 2179 769 2189
rect 703 2145 719 2179
rect 753 2145 769 2179
rect 703 2097 769 2145
rect 1439 2179 1505 2189
rect 1439 2145 1455 2179
rect 1489 2145 1505 2179
rect 1439 2097 1505 2145
rect 2725 2135 2733 2189
rect 2787 2135 2795 2189
rect 3001 2135 3009 2189
rect 3063 2135 3071 2189
rect 4933 2135 4941 2189
rect 4995 2135 5003 2189
rect 4933 2097 5003 2135
rect 5303 2179 5369 2189
rect 5303 2145 5319 2179
rect 5353 2145 5369 2179
rect 5303 2097 5369 2145
rect 5671 2179 5737 2189
rect 5671 2145 5687 2179
rect 5721 2145 5737 2179
rect 5671 2097 5737 2145
rect 6775 2179 6841 2227
rect 6775 2145 6791 2179
rect 6825 2145 6841 2179
rect 6775 2135 6841 2145
rect 7325 2135 7333 2189
rect 7387 2179 7487 2189
rect 7387 2145 7435 2179
rect 7469 2145 7487 2179
rect 7387 2135 7487 2145
rect 701 2087 2979 2097
rect 701 2053 719 2087
rect 753 2053 1455 2087
rect 1489 2053 2927 2087
rect 2961 2053 2979 2087
rect 701 2043 2979 2053
rect 3093 2043 3101 2097
rect 3155 2043 3163 2097
rect 3369 2043 3377 2097
rect 3431 2043 3439 2097
rect 4013 2043 4021 2097
rect 4075 2043 4083 2097
rect 4933 2043 4941 2097
rect 4995 2043 5003 2097
rect 5301 2087 5739 2097
rect 5301 2053 5319 2087
rect 5353 2053 5687 2087
rect 5721 2053 5739 2087
rect 5301 2043 5739 2053
rect 5945 2087 6045 2097
rect 5945 2053 5963 2087
rect 5997 2053 6045 2087
rect 5945 2043 6045 2053
rect 6099 2043 6107 2097
rect 6591 2087 6657 2097
rect 6591 2053 6607 2087
rect 6641 2053 6657 2087
rect 793 1995 1875 2005
rect 793 1961 811 1995
rect 845 1961 1823 1995
rect 1857 1961 1875 1995
rect 793 1951 1875 1961
rect 2911 1995 2977 2043
rect 2911 1961 2927 1995
rect 2961 1961 2977 1995
rect 2911 1951 2977 1961
rect 3093 2005 3163 2043
rect 6591 2005 6657 2053
rect 3093 1951 3101 2005
rect 3155 1995 6107 2005
rect 3155 1961 6055 1995
rect 6089 1961 6107 1995
rect 3155 1951 6107 1961
rect 6589 1995 6659 2005
rect 6589 1961 6607 1995
rect 6641 1961 6659 1995
rect 6589 1951 6659 1961
rect 7141 1951 7149 2005
rect 7203 1951 7211 2005
rect 519 1903 585 1913
rect 519 1869 535 1903
rect 569 1869 585 1903
rect 519 1821 585 1869
rect 795 1903 861 1951
rect 795 1869 811 1903
rect 845 1869 861 1903
rect 795 1859 861 1869
rect 1529 1859 1537 1913
rect 1591 1859 1599 1913
rect 1807 1903 1873 1951
rect 1807 1869 1823 1903
rect 1857 1869 1873 1903
rect 1807 1859 1873 1869
rect 2359 1903 2425 1913
rect 2359 1869 2375 1903
rect 2409 1869 2425 1903
rect 2359 1821 2425 1869
rect 2819 1903 2885 1913
rect 2819 1869 2835 1903
rect 2869 1869 2885 1903
rect 2819 1821 2885 1869
rect 3187 1903 3253 1913
rect 3187 1869 3203 1903
rect 3237 1869 3253 1903
rect 3187 1821 3253 1869
rect 3461 1903 5463 1913
rect 3461 1869 3479 1903
rect 3513 1869 5411 1903
rect 5445 1869 5463 1903
rect 3461 1859 5463 1869
rect 5763 1903 5829 1913
rect 5763 1869 5779 1903
rect 5813 1869 5829 1903
rect 5763 1821 5829 1869
rect 6039 1903 6105 1951
rect 6039 1869 6055 1903
rect 6089 1869 6105 1903
rect 6039 1859 6105 1869
rect 6681 1903 6781 1913
rect 6681 1869 6699 1903
rect 6733 1869 6781 1903
rect 6681 1859 6781 1869
rect 6835 1859 6843 1913
rect 6957 1859 6965 1913
rect 7019 1859 7027 1913
rect 7511 1903 7577 1913
rect 7511 1869 7527 1903
rect 7561 1869 7577 1903
rect 7511 1821 7577 1869
rect 517 1811 2427 1821
rect 517 1777 535 1811
rect 569 1777 2375 1811
rect 2409 1777 2427 1811
rect 517 1767 2427 1777
rect 2817 1811 7579 1821
rect 2817 1777 2835 1811
rect 2869 1777 3203 1811
rect 3237 1777 5779 1811
rect 5813 1777 7527 1811
rect 7561 1777 7579 1811
rect 2817 1767 7579 1777
rect 885 1535 1323 1545
rect 885 1501 903 1535
rect 937 1501 1271 1535
rect 1305 1501 1323 1535
rect 885 1491 1323 1501
rect 1621 1491 1629 1545
rect 1683 1491 1691 1545
rect 2725 1491 2733 1545
rect 2787 1491 2795 1545
rect 2909 1535 5463 1545
rect 2909 1501 2927 1535
rect 2961 1501 5411 1535
rect 5445 1501 5463 1535
rect 2909 1491 5463 1501
rect 5577 1535 7303 1545
rect 5577 1501 5595 1535
rect 5629 1501 7251 1535
rect 7285 1501 7303 1535
rect 5577 1491 7303 1501
rect 887 1443 953 1491
rect 887 1409 903 1443
rect 937 1409 953 1443
rect 887 1399 953 1409
rect 1255 1443 1321 1491
rect 2725 1453 2795 1491
rect 1255 1409 1271 1443
rect 1305 1409 1321 1443
rect 1255 1399 1321 1409
rect 1531 1443 1597 1453
rect 1531 1409 1547 1443
rect 1581 1409 1597 1443
rect 1531 1361 1597 1409
rect 2451 1443 2517 1453
rect 2451 1409 2467 1443
rect 2501 1409 2517 1443
rect 2451 1361 2517 1409
rect 2725 1399 2733 1453
rect 2787 1399 2795 1453
rect 2911 1443 2977 1491
rect 2911 1409 2927 1443
rect 2961 1409 2977 1443
rect 2911 1399 2977 1409
rect 3277 1443 4543 1453
rect 3277 1409 3295 1443
rect 3329 1409 4491 1443
rect 4525 1409 4543 1443
rect 3277 1399 4543 1409
rect 5025 1399 5033 1453
rect 5087 1399 5095 1453
rect 5211 1443 5277 1453
rect 5211 1409 5227 1443
rect 5261 1409 5277 1443
rect 5211 1361 5277 1409
rect 5395 1443 5461 1491
rect 5395 1409 5411 1443
rect 5445 1409 5461 1443
rect 5395 1399 5461 1409
rect 5579 1443 5645 1491
rect 5579 1409 5595 1443
rect 5629 1409 5645 1443
rect 5579 1399 5645 1409
rect 6129 1399 6137 1453
rect 6191 1399 6199 1453
rect 6867 1443 6933 1453
rect 6867 1409 6883 1443
rect 6917 1409 6933 1443
rect 6867 1361 6933 1409
rect 7235 1443 7301 1491
rect 7235 1409 7251 1443
rect 7285 1409 7301 1443
rect 7235 1399 7301 1409
rect 0 1351 3255 1361
rect 0 1317 1547 1351
rect 1581 1317 2467 1351
rect 2501 1317 3203 1351
rect 3237 1317 3255 1351
rect 0 1307 3255 1317
rect 4013 1307 4021 1361
rect 4075 1351 6935 1361
rect 4075 1317 4675 1351
rect 4709 1317 5227 1351
rect 5261 1317 6883 1351
rect 6917 1317 6935 1351
rect 4075 1307 6935 1317
rect 1345 1259 3071 1269
rect 1345 1225 1363 1259
rect 1397 1225 2375 1259
rect 2409 1225 3019 1259
rect 3053 1225 3071 1259
rect 1345 1215 3071 1225
rect 3187 1259 3253 1307
rect 3187 1225 3203 1259
rect 3237 1225 3253 1259
rect 3187 1215 3253 1225
rect 4013 1269 4083 1307
rect 4013 1215 4021 1269
rect 4075 1215 4083 1269
rect 4659 1259 4725 1307
rect 4659 1225 4675 1259
rect 4709 1225 4725 1259
rect 4659 1215 4725 1225
rect 4841 1259 6843 1269
rect 4841 1225 4859 1259
rect 4893 1225 6791 1259
rect 6825 1225 6843 1259
rect 4841 1215 6843 1225
rect 977 1167 1077 1177
rect 977 1133 995 1167
rect 1029 1133 1077 1167
rect 977 1123 1077 1133
rect 1131 1123 1139 1177
rect 1347 1167 1413 1215
rect 1347 1133 1363 1167
rect 1397 1133 1413 1167
rect 1347 1123 1413 1133
rect 2359 1167 2425 1215
rect 2359 1133 2375 1167
rect 2409 1133 2425 1167
rect 2359 1123 2425 1133
rect 3003 1167 3069 1215
rect 3003 1133 3019 1167
rect 3053 1133 3069 1167
rect 3003 1123 3069 1133
rect 4289 1123 4297 1177
rect 4351 1167 4451 1177
rect 4351 1133 4399 1167
rect 4433 1133 4451 1167
rect 4351 1123 4451 1133
rect 4567 1167 4633 1177
rect 4567 1133 4583 1167
rect 4617 1133 4633 1167
rect 4567 1085 4633 1133
rect 4843 1167 4909 1215
rect 4843 1133 4859 1167
rect 4893 1133 4909 1167
rect 4843 1123 4909 1133
rect 5117 1123 5125 1177
rect 5179 1123 5187 1177
rect 5301 1123 5309 1177
rect 5363 1123 5371 1177
rect 5487 1167 5553 1177
rect 5487 1133 5503 1167
rect 5537 1133 5553 1167
rect 5487 1085 5553 1133
rect 5761 1123 5769 1177
rect 5823 1167 5923 1177
rect 5823 1133 5871 1167
rect 5905 1133 5923 1167
rect 5823 1123 5923 1133
rect 6037 1123 6045 1177
rect 6099 1123 6107 1177
rect 6775 1167 6841 1215
rect 6775 1133 6791 1167
rect 6825 1133 6841 1167
rect 6775 1123 6841 1133
rect 2173 1031 2181 1085
rect 2235 1031 2243 1085
rect 2633 1075 3101 1085
rect 2633 1041 2651 1075
rect 2685 1041 3101 1075
rect 2633 1031 3101 1041
rect 3155 1075 3899 1085
rect 3155 1041 3847 1075
rect 3881 1041 3899 1075
rect 3155 1031 3899 1041
rect 4291 1075 4357 1085
rect 4291 1041 4307 1075
rect 4341 1041 4357 1075
rect 2635 983 2701 1031
rect 2635 949 2651 983
rect 2685 949 2701 983
rect 2635 939 2701 949
rect 3093 993 3163 1031
rect 4291 993 4357 1041
rect 4565 1075 5831 1085
rect 4565 1041 4583 1075
rect 4617 1041 4951 1075
rect 4985 1041 5503 1075
rect 5537 1041 5779 1075
rect 5813 1041 5831 1075
rect 4565 1031 5831 1041
rect 7143 1075 7209 1085
rect 7143 1041 7159 1075
rect 7193 1041 7209 1075
rect 7143 993 7209 1041
rect 3093 939 3101 993
rect 3155 939 3163 993
rect 4289 983 7211 993
rect 4289 949 4307 983
rect 4341 949 7159 983
rect 7193 949 7211 983
rect 4289 939 7211 949
rect 0 707 2795 717
rect 0 673 903 707
rect 937 673 1823 707
rect 1857 673 2375 707
rect 2409 673 2743 707
rect 2777 673 2795 707
rect 0 663 2795 673
rect 3279 707 3345 717
rect 3279 673 3295 707
rect 3329 673 3345 707
rect 887 615 953 663
rect 887 581 903 615
rect 937 581 953 615
rect 887 571 953 581
rect 1253 615 1353 625
rect 1253 581 1271 615
rect 1305 581 1353 615
rect 1253 571 1353 581
rect 1407 571 1415 625
rect 1623 615 1689 625
rect 1623 581 1639 615
rect 1673 581 1689 615
rect 1623 533 1689 581
rect 1807 615 1873 663
rect 1807 581 1823 615
rect 1857 581 1873 615
rect 1807 571 1873 581
rect 2175 615 2241 625
rect 2175 581 2191 615
rect 2225 581 2241 615
rect 2175 533 2241 581
rect 2359 615 2425 663
rect 2359 581 2375 615
rect 2409 581 2425 615
rect 2359 571 2425 581
rect 2543 615 2609 625
rect 2543 581 2559 615
rect 2593 581 2609 615
rect 2543 533 2609 581
rect 2727 615 2793 663
rect 3279 625 3345 673
rect 3555 707 3621 717
rect 3555 673 3571 707
rect 3605 673 3621 707
rect 3555 625 3621 673
rect 4291 707 4357 717
rect 4291 673 4307 707
rect 4341 673 4357 707
rect 4291 625 4357 673
rect 2727 581 2743 615
rect 2777 581 2793 615
rect 2727 571 2793 581
rect 3001 571 3009 625
rect 3063 615 3163 625
rect 3063 581 3111 615
rect 3145 581 3163 615
rect 3063 571 3163 581
rect 3277 615 4359 625
rect 3277 581 3295 615
rect 3329 581 3571 615
rect 3605 581 4307 615
rect 4341 581 4359 615
rect 3277 571 4359 581
rect 4473 571 4481 625
rect 4535 571 4543 625
rect 977 523 2611 533
rect 977 489 995 523
rect 1029 489 1639 523
rect 1673 489 2191 523
rect 2225 489 2559 523
rect 2593 489 2611 523
rect 977 479 2611 489
rect 2817 479 2825 533
rect 2879 479 2887 533
rect 3371 523 3437 533
rect 3371 489 3387 523
rect 3421 489 3437 523
rect 609 387 617 441
rect 671 387 679 441
rect 979 431 1045 479
rect 3371 441 3437 489
rect 3645 479 3653 533
rect 3707 479 3715 533
rect 979 397 995 431
rect 1029 397 1045 431
rect 979 387 1045 397
rect 1531 431 1597 441
rect 1531 397 1547 431
rect 1581 397 1597 431
rect 1531 349 1597 397
rect 2265 431 3439 441
rect 2265 397 2283 431
rect 2317 397 3387 431
rect 3421 397 3439 431
rect 2265 387 3439 397
rect 5025 387 5033 441
rect 5087 431 5187 441
rect 5087 397 5135 431
rect 5169 397 5187 431
rect 5087 387 5187 397
rect 5855 431 5921 441
rect 5855 397 5871 431
rect 5905 397 5921 431
rect 5855 349 5921 397
rect 0 339 1231 349
rect 0 305 1179 339
rect 1213 305 1231 339
rect 0 295 1231 305
rect 1529 339 1599 349
rect 1529 305 1547 339
rect 1581 305 1599 339
rect 1529 295 1599 305
rect 1713 339 5923 349
rect 1713 305 1731 339
rect 1765 305 4583 339
rect 4617 305 5871 339
rect 5905 305 5923 339
rect 1713 295 5923 305
rect 57 203 65 257
rect 119 203 127 257
rect 517 203 525 257
rect 579 203 587 257
rect 1163 247 1229 295
rect 1163 213 1179 247
rect 1213 213 1229 247
rect 1163 203 1229 213
rect 1439 247 1505 257
rect 1439 213 1455 247
rect 1489 213 1505 247
rect 57 165 127 203
rect 1439 165 1505 213
rect 1715 247 1781 295
rect 1715 213 1731 247
rect 1765 213 1781 247
rect 1715 203 1781 213
rect 1899 247 1965 257
rect 1899 213 1915 247
rect 1949 213 1965 247
rect 1899 165 1965 213
rect 2081 203 2089 257
rect 2143 203 2151 257
rect 2451 247 2517 257
rect 2451 213 2467 247
rect 2501 213 2517 247
rect 2451 165 2517 213
rect 2635 247 2701 257
rect 2635 213 2651 247
rect 2685 213 2701 247
rect 2635 165 2701 213
rect 3003 247 3069 257
rect 3003 213 3019 247
rect 3053 213 3069 247
rect 3003 165 3069 213
rect 3187 247 3253 257
rect 3187 213 3203 247
rect 3237 213 3253 247
rect 3187 165 3253 213
rect 4013 203 4021 257
rect 4075 203 4083 257
rect 4013 165 4083 203
rect 4199 247 4265 257
rect 4199 213 4215 247
rect 4249 213 4265 247
rect 4199 165 4265 213
rect 4567 247 4633 295
rect 4567 213 4583 247
rect 4617 213 4633 247
rect 4567 203 4633 213
rect 5763 247 5829 257
rect 5763 213 5779 247
rect 5813 213 5829 247
rect 5763 165 5829 213
rect 57 111 65 165
rect 119 155 2519 165
rect 119 121 1455 155
rect 1489 121 1915 155
rect 1949 121 2467 155
rect 2501 121 2519 155
rect 119 111 2519 121
rect 2633 155 3071 165
rect 2633 121 2651 155
rect 2685 121 3019 155
rect 3053 121 3071 155
rect 2633 111 3071 121
rect 3185 155 4021 165
rect 3185 121 3203 155
rect 3237 121 4021 155
rect 3185 111 4021 121
rect 4075 111 4083 165
rect 4197 155 5831 165
rect 4197 121 4215 155
rect 4249 121 5779 155
rect 5813 121 5831 155
rect 4197 111 5831 121
rect 7753 62 7887 70
rect 7753 8 7761 62
rect 7879 8 7887 62
rect 7753 0 7887 8
<< via1 >>
rect 7761 3250 7879 3304
rect 65 3147 119 3201
rect 2089 3191 2143 3201
rect 2089 3157 2099 3191
rect 2099 3157 2133 3191
rect 2133 3157 2143 3191
rect 2089 3147 2143 3157
rect 3101 3147 3155 3201
rect 65 3055 119 3109
rect 4573 3099 4627 3109
rect 4573 3065 4583 3099
rect 4583 3065 4617 3099
rect 4617 3065 4627 3099
rect 4573 3055 4627 3065
rect 4941 3055 4995 3109
rect 4941 2963 4995 3017
rect 5493 3007 5547 3017
rect 5493 2973 5503 3007
rect 5503 2973 5537 3007
rect 5537 2973 5547 3007
rect 5493 2963 5547 2973
rect 5861 3007 5915 3017
rect 5861 2973 5871 3007
rect 5871 2973 5905 3007
rect 5905 2973 5915 3007
rect 5861 2963 5915 2973
rect 4205 2871 4259 2925
rect 4205 2779 4259 2833
rect 6689 2823 6743 2833
rect 6689 2789 6699 2823
rect 6699 2789 6733 2823
rect 6733 2789 6743 2823
rect 6689 2779 6743 2789
rect 5125 2731 5179 2741
rect 5125 2697 5135 2731
rect 5135 2697 5169 2731
rect 5169 2697 5179 2731
rect 5125 2687 5179 2697
rect 617 2595 671 2649
rect 5769 2731 5823 2741
rect 5769 2697 5779 2731
rect 5779 2697 5813 2731
rect 5813 2697 5823 2731
rect 5769 2687 5823 2697
rect 6965 2687 7019 2741
rect 5401 2639 5455 2649
rect 5401 2605 5411 2639
rect 5411 2605 5445 2639
rect 5445 2605 5455 2639
rect 5401 2595 5455 2605
rect 217 2457 335 2511
rect 4205 2319 4259 2373
rect 6873 2363 6927 2373
rect 6873 2329 6883 2363
rect 6883 2329 6917 2363
rect 6917 2329 6927 2363
rect 6873 2319 6927 2329
rect 7241 2363 7295 2373
rect 7241 2329 7251 2363
rect 7251 2329 7285 2363
rect 7285 2329 7295 2363
rect 7241 2319 7295 2329
rect 1721 2271 1775 2281
rect 1721 2237 1731 2271
rect 1731 2237 1765 2271
rect 1765 2237 1775 2271
rect 1721 2227 1775 2237
rect 2733 2271 2787 2281
rect 2733 2237 2743 2271
rect 2743 2237 2777 2271
rect 2777 2237 2787 2271
rect 2733 2227 2787 2237
rect 4205 2227 4259 2281
rect 2733 2179 2787 2189
rect 2733 2145 2743 2179
rect 2743 2145 2777 2179
rect 2777 2145 2787 2179
rect 2733 2135 2787 2145
rect 3009 2179 3063 2189
rect 3009 2145 3019 2179
rect 3019 2145 3053 2179
rect 3053 2145 3063 2179
rect 3009 2135 3063 2145
rect 4941 2179 4995 2189
rect 4941 2145 4951 2179
rect 4951 2145 4985 2179
rect 4985 2145 4995 2179
rect 4941 2135 4995 2145
rect 7333 2135 7387 2189
rect 3101 2087 3155 2097
rect 3101 2053 3111 2087
rect 3111 2053 3145 2087
rect 3145 2053 3155 2087
rect 3101 2043 3155 2053
rect 3377 2087 3431 2097
rect 3377 2053 3387 2087
rect 3387 2053 3421 2087
rect 3421 2053 3431 2087
rect 3377 2043 3431 2053
rect 4021 2087 4075 2097
rect 4021 2053 4031 2087
rect 4031 2053 4065 2087
rect 4065 2053 4075 2087
rect 4021 2043 4075 2053
rect 4941 2087 4995 2097
rect 4941 2053 4951 2087
rect 4951 2053 4985 2087
rect 4985 2053 4995 2087
rect 4941 2043 4995 2053
rect 6045 2043 6099 2097
rect 3101 1995 3155 2005
rect 3101 1961 3111 1995
rect 3111 1961 3145 1995
rect 3145 1961 3155 1995
rect 3101 1951 3155 1961
rect 7149 1995 7203 2005
rect 7149 1961 7159 1995
rect 7159 1961 7193 1995
rect 7193 1961 7203 1995
rect 7149 1951 7203 1961
rect 1537 1903 1591 1913
rect 1537 1869 1547 1903
rect 1547 1869 1581 1903
rect 1581 1869 1591 1903
rect 1537 1859 1591 1869
rect 6781 1859 6835 1913
rect 6965 1903 7019 1913
rect 6965 1869 6975 1903
rect 6975 1869 7009 1903
rect 7009 1869 7019 1903
rect 6965 1859 7019 1869
rect 7761 1629 7879 1683
rect 1629 1535 1683 1545
rect 1629 1501 1639 1535
rect 1639 1501 1673 1535
rect 1673 1501 1683 1535
rect 1629 1491 1683 1501
rect 2733 1535 2787 1545
rect 2733 1501 2743 1535
rect 2743 1501 2777 1535
rect 2777 1501 2787 1535
rect 2733 1491 2787 1501
rect 2733 1443 2787 1453
rect 2733 1409 2743 1443
rect 2743 1409 2777 1443
rect 2777 1409 2787 1443
rect 2733 1399 2787 1409
rect 5033 1443 5087 1453
rect 5033 1409 5043 1443
rect 5043 1409 5077 1443
rect 5077 1409 5087 1443
rect 5033 1399 5087 1409
rect 6137 1443 6191 1453
rect 6137 1409 6147 1443
rect 6147 1409 6181 1443
rect 6181 1409 6191 1443
rect 6137 1399 6191 1409
rect 4021 1307 4075 1361
rect 4021 1215 4075 1269
rect 1077 1123 1131 1177
rect 4297 1123 4351 1177
rect 5125 1167 5179 1177
rect 5125 1133 5135 1167
rect 5135 1133 5169 1167
rect 5169 1133 5179 1167
rect 5125 1123 5179 1133
rect 5309 1167 5363 1177
rect 5309 1133 5319 1167
rect 5319 1133 5353 1167
rect 5353 1133 5363 1167
rect 5309 1123 5363 1133
rect 5769 1123 5823 1177
rect 6045 1167 6099 1177
rect 6045 1133 6055 1167
rect 6055 1133 6089 1167
rect 6089 1133 6099 1167
rect 6045 1123 6099 1133
rect 2181 1075 2235 1085
rect 2181 1041 2191 1075
rect 2191 1041 2225 1075
rect 2225 1041 2235 1075
rect 2181 1031 2235 1041
rect 3101 1031 3155 1085
rect 3101 939 3155 993
rect 217 801 335 855
rect 1353 571 1407 625
rect 3009 571 3063 625
rect 4481 615 4535 625
rect 4481 581 4491 615
rect 4491 581 4525 615
rect 4525 581 4535 615
rect 4481 571 4535 581
rect 2825 523 2879 533
rect 2825 489 2835 523
rect 2835 489 2869 523
rect 2869 489 2879 523
rect 2825 479 2879 489
rect 617 431 671 441
rect 617 397 627 431
rect 627 397 661 431
rect 661 397 671 431
rect 617 387 671 397
rect 3653 523 3707 533
rect 3653 489 3663 523
rect 3663 489 3697 523
rect 3697 489 3707 523
rect 3653 479 3707 489
rect 5033 387 5087 441
rect 65 203 119 257
rect 525 247 579 257
rect 525 213 535 247
rect 535 213 569 247
rect 569 213 579 247
rect 525 203 579 213
rect 2089 247 2143 257
rect 2089 213 2099 247
rect 2099 213 2133 247
rect 2133 213 2143 247
rect 2089 203 2143 213
rect 4021 203 4075 257
rect 65 111 119 165
rect 4021 111 4075 165
rect 7761 8 7879 62
<< metal2 >>
rect 47 3214 137 3312
rect 65 3201 119 3214
rect 65 3109 119 3147
rect 65 3042 119 3055
rect 217 2511 335 3312
rect 7761 3304 7879 3312
rect 2087 3203 2145 3214
rect 2087 3134 2145 3145
rect 3099 3203 3157 3214
rect 3099 3134 3157 3145
rect 5859 3203 5917 3214
rect 5859 3134 5917 3145
rect 4573 3109 4627 3117
rect 4573 3030 4627 3055
rect 4941 3109 4995 3122
rect 4571 3019 4629 3030
rect 4571 2950 4629 2961
rect 4941 3017 4995 3055
rect 4205 2925 4259 2938
rect 615 2835 673 2846
rect 615 2766 673 2777
rect 4205 2833 4259 2871
rect 617 2649 671 2766
rect 617 2587 671 2595
rect 217 855 335 2457
rect 1719 2375 1777 2386
rect 1719 2306 1777 2317
rect 4205 2373 4259 2779
rect 1721 2281 1775 2306
rect 1721 2219 1775 2227
rect 2733 2281 2787 2294
rect 2733 2189 2787 2227
rect 4205 2281 4259 2319
rect 4205 2214 4259 2227
rect 1537 1913 1591 1921
rect 1537 1834 1591 1859
rect 1535 1823 1593 1834
rect 1535 1754 1593 1765
rect 1629 1545 1683 1553
rect 1629 1374 1683 1491
rect 2733 1545 2787 2135
rect 3007 2191 3065 2202
rect 3007 2122 3065 2133
rect 3375 2191 3433 2202
rect 3375 2122 3433 2133
rect 4941 2189 4995 2963
rect 5491 3019 5549 3030
rect 5491 2950 5549 2961
rect 5861 3017 5915 3134
rect 5861 2955 5915 2963
rect 5123 2835 5181 2846
rect 5123 2766 5181 2777
rect 6689 2833 6743 2841
rect 5125 2741 5179 2766
rect 5125 2679 5179 2687
rect 5769 2741 5823 2749
rect 5769 2662 5823 2687
rect 6689 2662 6743 2779
rect 6965 2741 7019 2749
rect 6965 2662 7019 2687
rect 5399 2651 5457 2662
rect 5399 2582 5457 2593
rect 5767 2651 5825 2662
rect 5767 2582 5825 2593
rect 6687 2651 6745 2662
rect 6687 2582 6745 2593
rect 6963 2651 7021 2662
rect 6963 2582 7021 2593
rect 6871 2375 6929 2386
rect 6871 2306 6929 2317
rect 7239 2375 7297 2386
rect 7239 2306 7297 2317
rect 2733 1453 2787 1491
rect 2733 1386 2787 1399
rect 3101 2097 3155 2110
rect 3101 2005 3155 2043
rect 3377 2097 3431 2122
rect 3377 2035 3431 2043
rect 4021 2097 4075 2105
rect 4021 2018 4075 2043
rect 4941 2097 4995 2135
rect 6043 2191 6101 2202
rect 6043 2122 6101 2133
rect 7331 2191 7389 2202
rect 7331 2122 7389 2133
rect 4941 2030 4995 2043
rect 6045 2097 6099 2122
rect 6045 2035 6099 2043
rect 1075 1363 1133 1374
rect 1075 1294 1133 1305
rect 1627 1363 1685 1374
rect 1627 1294 1685 1305
rect 1077 1177 1131 1294
rect 1077 1115 1131 1123
rect 2181 1085 2235 1093
rect 2181 1006 2235 1031
rect 3101 1085 3155 1951
rect 4019 2007 4077 2018
rect 4019 1938 4077 1949
rect 6963 2007 7021 2018
rect 6963 1938 7021 1949
rect 7149 2005 7203 2013
rect 6781 1913 6835 1921
rect 6781 1834 6835 1859
rect 6965 1913 7019 1938
rect 6965 1851 7019 1859
rect 7149 1834 7203 1951
rect 6779 1823 6837 1834
rect 6779 1754 6837 1765
rect 7147 1823 7205 1834
rect 7147 1754 7205 1765
rect 7761 1683 7879 3250
rect 6135 1547 6193 1558
rect 6135 1478 6193 1489
rect 5033 1453 5087 1461
rect 5033 1374 5087 1399
rect 6137 1453 6191 1478
rect 6137 1391 6191 1399
rect 2179 995 2237 1006
rect 2179 926 2237 937
rect 3101 993 3155 1031
rect 3101 926 3155 939
rect 4021 1361 4075 1374
rect 4021 1269 4075 1307
rect 5031 1363 5089 1374
rect 5031 1294 5089 1305
rect 65 257 119 270
rect 65 165 119 203
rect 65 98 119 111
rect 47 0 137 98
rect 217 0 335 801
rect 3007 719 3065 730
rect 3007 650 3065 661
rect 3651 719 3709 730
rect 3651 650 3709 661
rect 1353 625 1407 633
rect 1353 546 1407 571
rect 3009 625 3063 650
rect 3009 563 3063 571
rect 1351 535 1409 546
rect 1351 466 1409 477
rect 2825 533 2879 541
rect 617 441 671 449
rect 617 362 671 387
rect 2825 362 2879 479
rect 3653 533 3707 650
rect 3653 471 3707 479
rect 615 351 673 362
rect 615 282 673 293
rect 2823 351 2881 362
rect 2823 282 2881 293
rect 525 257 579 265
rect 525 178 579 203
rect 2089 257 2143 265
rect 2089 178 2143 203
rect 4021 257 4075 1215
rect 4295 1179 4353 1190
rect 4295 1110 4353 1121
rect 5123 1179 5181 1190
rect 5123 1110 5181 1121
rect 5307 1179 5365 1190
rect 5307 1110 5365 1121
rect 5767 1179 5825 1190
rect 5767 1110 5825 1121
rect 6045 1177 6099 1185
rect 6045 1006 6099 1123
rect 6043 995 6101 1006
rect 6043 926 6101 937
rect 4479 719 4537 730
rect 4479 650 4537 661
rect 4481 625 4535 650
rect 4481 563 4535 571
rect 5031 535 5089 546
rect 5031 466 5089 477
rect 5033 441 5087 466
rect 5033 379 5087 387
rect 523 167 581 178
rect 523 98 581 109
rect 2087 167 2145 178
rect 2087 98 2145 109
rect 4021 165 4075 203
rect 4021 98 4075 111
rect 7761 62 7879 1629
rect 7761 0 7879 8
<< via2 >>
rect 2087 3201 2145 3203
rect 2087 3147 2089 3201
rect 2089 3147 2143 3201
rect 2143 3147 2145 3201
rect 2087 3145 2145 3147
rect 3099 3201 3157 3203
rect 3099 3147 3101 3201
rect 3101 3147 3155 3201
rect 3155 3147 3157 3201
rect 3099 3145 3157 3147
rect 5859 3145 5917 3203
rect 4571 2961 4629 3019
rect 615 2777 673 2835
rect 1719 2317 1777 2375
rect 1535 1765 1593 1823
rect 3007 2189 3065 2191
rect 3007 2135 3009 2189
rect 3009 2135 3063 2189
rect 3063 2135 3065 2189
rect 3007 2133 3065 2135
rect 3375 2133 3433 2191
rect 5491 3017 5549 3019
rect 5491 2963 5493 3017
rect 5493 2963 5547 3017
rect 5547 2963 5549 3017
rect 5491 2961 5549 2963
rect 5123 2777 5181 2835
rect 5399 2649 5457 2651
rect 5399 2595 5401 2649
rect 5401 2595 5455 2649
rect 5455 2595 5457 2649
rect 5399 2593 5457 2595
rect 5767 2593 5825 2651
rect 6687 2593 6745 2651
rect 6963 2593 7021 2651
rect 6871 2373 6929 2375
rect 6871 2319 6873 2373
rect 6873 2319 6927 2373
rect 6927 2319 6929 2373
rect 6871 2317 6929 2319
rect 7239 2373 7297 2375
rect 7239 2319 7241 2373
rect 7241 2319 7295 2373
rect 7295 2319 7297 2373
rect 7239 2317 7297 2319
rect 6043 2133 6101 2191
rect 7331 2189 7389 2191
rect 7331 2135 7333 2189
rect 7333 2135 7387 2189
rect 7387 2135 7389 2189
rect 7331 2133 7389 2135
rect 1075 1305 1133 1363
rect 1627 1305 1685 1363
rect 4019 1949 4077 2007
rect 6963 1949 7021 2007
rect 6779 1765 6837 1823
rect 7147 1765 7205 1823
rect 6135 1489 6193 1547
rect 2179 937 2237 995
rect 5031 1305 5089 1363
rect 3007 661 3065 719
rect 3651 661 3709 719
rect 1351 477 1409 535
rect 615 293 673 351
rect 2823 293 2881 351
rect 4295 1177 4353 1179
rect 4295 1123 4297 1177
rect 4297 1123 4351 1177
rect 4351 1123 4353 1177
rect 4295 1121 4353 1123
rect 5123 1177 5181 1179
rect 5123 1123 5125 1177
rect 5125 1123 5179 1177
rect 5179 1123 5181 1177
rect 5123 1121 5181 1123
rect 5307 1177 5365 1179
rect 5307 1123 5309 1177
rect 5309 1123 5363 1177
rect 5363 1123 5365 1177
rect 5307 1121 5365 1123
rect 5767 1177 5825 1179
rect 5767 1123 5769 1177
rect 5769 1123 5823 1177
rect 5823 1123 5825 1177
rect 5767 1121 5825 1123
rect 6043 937 6101 995
rect 4479 661 4537 719
rect 5031 477 5089 535
rect 523 109 581 167
rect 2087 109 2145 167
<< metal3 >>
rect 2082 3203 5922 3208
rect 2082 3145 2087 3203
rect 2145 3145 3099 3203
rect 3157 3145 5859 3203
rect 5917 3145 5922 3203
rect 2082 3140 5922 3145
rect 4566 3019 5554 3024
rect 4566 2961 4571 3019
rect 4629 2961 5491 3019
rect 5549 2961 5554 3019
rect 4566 2956 5554 2961
rect 518 2835 5186 2840
rect 518 2777 615 2835
rect 673 2777 5123 2835
rect 5181 2777 5186 2835
rect 518 2772 5186 2777
rect 0 2651 7118 2656
rect 0 2593 5399 2651
rect 5457 2593 5767 2651
rect 5825 2593 6687 2651
rect 6745 2593 6963 2651
rect 7021 2593 7118 2651
rect 0 2588 7118 2593
rect 0 2375 7302 2380
rect 0 2317 1719 2375
rect 1777 2317 6871 2375
rect 6929 2317 7239 2375
rect 7297 2317 7302 2375
rect 0 2312 7302 2317
rect 0 2191 7486 2196
rect 0 2133 3007 2191
rect 3065 2133 3375 2191
rect 3433 2133 6043 2191
rect 6101 2133 7331 2191
rect 7389 2133 7486 2191
rect 0 2128 7486 2133
rect 4014 2007 7026 2012
rect 4014 1949 4019 2007
rect 4077 1949 6963 2007
rect 7021 1949 7026 2007
rect 4014 1944 7026 1949
rect 1530 1823 7210 1828
rect 1530 1765 1535 1823
rect 1593 1765 6779 1823
rect 6837 1765 7147 1823
rect 7205 1765 7210 1823
rect 1530 1760 7210 1765
rect 0 1547 6198 1552
rect 0 1489 6135 1547
rect 6193 1489 6198 1547
rect 0 1484 6198 1489
rect 978 1363 5094 1368
rect 978 1305 1075 1363
rect 1133 1305 1627 1363
rect 1685 1305 5031 1363
rect 5089 1305 5094 1363
rect 978 1300 5094 1305
rect 0 1179 5922 1184
rect 0 1121 4295 1179
rect 4353 1121 5123 1179
rect 5181 1121 5307 1179
rect 5365 1121 5767 1179
rect 5825 1121 5922 1179
rect 0 1116 5922 1121
rect 2174 995 6106 1000
rect 2174 937 2179 995
rect 2237 937 6043 995
rect 6101 937 6106 995
rect 2174 932 6106 937
rect 0 719 4542 724
rect 0 661 3007 719
rect 3065 661 3651 719
rect 3709 661 4479 719
rect 4537 661 4542 719
rect 0 656 4542 661
rect 1254 535 5186 540
rect 1254 477 1351 535
rect 1409 477 5031 535
rect 5089 477 5186 535
rect 1254 472 5186 477
rect 610 351 2886 356
rect 610 293 615 351
rect 673 293 2823 351
rect 2881 293 2886 351
rect 610 288 2886 293
rect 518 167 2150 172
rect 518 109 523 167
rect 581 109 2087 167
rect 2145 109 2150 167
rect 518 104 2150 109
use umpa_end  fill_0_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -48 92 876
use umpa_tap  fill_0_1
timestamp 0
transform 1 0 92 0 1 0
box 0 -48 276 876
use umpa_tap  fill_0_42
timestamp 0
transform 1 0 3864 0 1 0
box 0 -48 276 876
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
use umpa_tap  fill_0_84
timestamp 0
transform 1 0 7728 0 1 0
box 0 -48 276 876
use umpa_end  fill_0_87
timestamp 0
transform 1 0 8004 0 1 0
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
use umpa_end  fill_1_81
timestamp 0
transform 1 0 7452 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_82
timestamp 0
transform 1 0 7544 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_1_83
timestamp 0
transform 1 0 7636 0 -1 1656
box 0 -48 92 876
use umpa_tap  fill_1_84
timestamp 0
transform 1 0 7728 0 -1 1656
box 0 -48 276 876
use umpa_end  fill_1_87
timestamp 0
transform 1 0 8004 0 -1 1656
box 0 -48 92 876
use umpa_end  fill_2_0
timestamp 0
transform 1 0 0 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_1
timestamp 0
transform 1 0 92 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_27
timestamp 0
transform 1 0 2484 0 1 1656
box 0 -48 92 876
use umpa_end  fill_2_28
timestamp 0
transform 1 0 2576 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_45
timestamp 0
transform 1 0 4140 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_83
timestamp 0
transform 1 0 7636 0 1 1656
box 0 -48 92 876
use umpa_tap  fill_2_84
timestamp 0
transform 1 0 7728 0 1 1656
box 0 -48 276 876
use umpa_end  fill_2_87
timestamp 0
transform 1 0 8004 0 1 1656
box 0 -48 92 876
use umpa_end  fill_3_0
timestamp 0
transform 1 0 0 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_1
timestamp 0
transform 1 0 92 0 -1 3312
box 0 -48 276 876
use umpa_tap  fill_3_42
timestamp 0
transform 1 0 3864 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_81
timestamp 0
transform 1 0 7452 0 -1 3312
box 0 -48 92 876
use umpa_end  fill_3_82
timestamp 0
transform 1 0 7544 0 -1 3312
box 0 -48 92 876
use umpa_end  fill_3_83
timestamp 0
transform 1 0 7636 0 -1 3312
box 0 -48 92 876
use umpa_tap  fill_3_84
timestamp 0
transform 1 0 7728 0 -1 3312
box 0 -48 276 876
use umpa_end  fill_3_87
timestamp 0
transform 1 0 8004 0 -1 3312
box 0 -48 92 876
use umpa_inv_x1  i_A0_b
timestamp 0
transform -1 0 3864 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_A1_b
timestamp 0
transform -1 0 2668 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A2_b
timestamp 0
transform -1 0 7452 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_A3_b
timestamp 0
transform -1 0 1748 0 -1 3312
box 0 -48 368 876
use umpa_inv_x1  i_B0_b
timestamp 0
transform 1 0 736 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_B1_b
timestamp 0
transform -1 0 6072 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B2_b
timestamp 0
transform 1 0 7268 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_B3_b
timestamp 0
transform 1 0 6532 0 -1 3312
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
transform -1 0 2760 0 -1 3312
box 0 -48 828 876
use umpa_rinv_x1  i_n7_b
timestamp 0
transform 1 0 4416 0 1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n8_b
timestamp 0
transform -1 0 1380 0 1 1656
box 0 -48 828 876
use umpa_inv_x1  i_n12_b_b
timestamp 0
transform 1 0 2484 0 -1 1656
box 0 -48 368 876
use umpa_rinv_x1  i_n13_b
timestamp 0
transform 1 0 368 0 -1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n17_b
timestamp 0
transform 1 0 6256 0 -1 1656
box 0 -48 828 876
use umpa_rinv_x1  i_n18_b
timestamp 0
transform 1 0 5244 0 1 0
box 0 -48 828 876
use umpa_inv_x1  i_S0
timestamp 0
transform -1 0 1472 0 1 0
box 0 -48 368 876
use umpa_inv_x1  i_S1
timestamp 0
transform 1 0 5888 0 -1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S2
timestamp 0
transform -1 0 736 0 1 1656
box 0 -48 368 876
use umpa_inv_x1  i_S3
timestamp 0
transform -1 0 2116 0 -1 3312
box 0 -48 368 876
use umpa_tie  tie0
timestamp 0
transform -1 0 920 0 1 0
box 0 -48 552 876
use umpa_tie  tie1
timestamp 0
transform 1 0 6900 0 -1 1656
box 0 -48 552 876
use umpa_tie  tie2
timestamp 0
transform 1 0 5060 0 1 1656
box 0 -48 552 876
use umpa_tie  tie3
timestamp 0
transform -1 0 6716 0 -1 3312
box 0 -48 552 876
use umpa_n1bsb  x1b
timestamp 0
transform 1 0 2760 0 -1 3312
box 0 -48 1104 876
use umpa_n1bsb  x2b
timestamp 0
transform 1 0 4140 0 -1 3312
box 0 -48 1104 876
use umpa_n1sb  x3
timestamp 0
transform -1 0 6164 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x4
timestamp 0
transform -1 0 7452 0 -1 3312
box 0 -48 552 876
use umpa_n1sb  x5
timestamp 0
transform -1 0 5796 0 -1 3312
box 0 -48 552 876
use umpa_n1bsb  x6b
timestamp 0
transform 1 0 1380 0 1 1656
box 0 -48 1104 876
use umpa_n1sb  x7
timestamp 0
transform 1 0 6532 0 1 1656
box 0 -48 552 876
use umpa_n1sb  x8
timestamp 0
transform 1 0 2668 0 1 1656
box 0 -48 552 876
use umpa_n1bsb  x9b
timestamp 0
transform 1 0 5612 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x10b
timestamp 0
transform 1 0 3036 0 1 1656
box 0 -48 1104 876
use umpa_n1bsb  x11b
timestamp 0
transform 1 0 1196 0 -1 1656
box 0 -48 1104 876
use umpa_n1bsb  x12b
timestamp 0
transform 1 0 2852 0 -1 1656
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
transform -1 0 4784 0 -1 1656
box 0 -48 552 876
use umpa_n1bsb  x16b
timestamp 0
transform 1 0 4140 0 1 0
box 0 -48 1104 876
use umpa_n1sb  x17
timestamp 0
transform -1 0 3496 0 1 0
box 0 -48 552 876
use umpa_n1sb  x18
timestamp 0
transform 1 0 1472 0 1 0
box 0 -48 552 876
use umpa_n1sb  x19
timestamp 0
transform 1 0 2024 0 1 0
box 0 -48 552 876
use umpa_n1sb  x20
timestamp 0
transform 1 0 2392 0 1 0
box 0 -48 552 876
<< labels >>
flabel metal2 7761 1629 7879 1683 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal2 217 1629 335 1683 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
flabel metal3 0 656 68 724 0 FreeSans 160 0 0 0 A0
port 3 nsew signal input
flabel metal1 0 663 54 717 0 FreeSans 160 0 0 0 B0
port 4 nsew signal input
flabel metal1 0 295 54 349 0 FreeSans 160 0 0 0 S0
port 5 nsew signal output
flabel metal1 0 1307 54 1361 0 FreeSans 160 0 0 0 A1
port 6 nsew signal input
flabel metal3 0 1116 68 1184 0 FreeSans 160 0 0 0 B1
port 7 nsew signal input
flabel metal3 0 1484 68 1552 0 FreeSans 160 0 0 0 S1
port 8 nsew signal output
flabel metal3 0 2312 68 2380 0 FreeSans 160 0 0 0 A2
port 9 nsew signal input
flabel metal3 0 2128 68 2196 0 FreeSans 160 0 0 0 B2
port 10 nsew signal input
flabel metal1 0 2319 54 2373 0 FreeSans 160 0 0 0 S2
port 11 nsew signal output
flabel metal1 0 2963 54 3017 0 FreeSans 160 0 0 0 A3
port 12 nsew signal input
flabel metal3 0 2588 68 2656 0 FreeSans 160 0 0 0 B3
port 13 nsew signal input
flabel metal1 0 2779 54 2833 0 FreeSans 160 0 0 0 S3
port 14 nsew signal output
flabel metal2 47 0 137 98 0 FreeSans 160 0 0 0 C0
port 15 nsew signal input
flabel metal2 47 3214 137 3312 0 FreeSans 160 0 0 0 C4
port 16 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 8096 3312
<< end >>
