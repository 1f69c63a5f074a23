magic
tech sky130A
magscale 1 2
timestamp 1797804907
<< checkpaint >>
rect -1650 -1737 4246 2277
<< nwell >>
rect -390 -477 2986 1017
<< mvpmos >>
rect 336 0 536 400
rect 604 0 804 400
rect 872 0 1072 400
rect 1140 0 1340 400
rect 1408 0 1608 400
rect 1676 0 1876 400
rect 1944 0 2144 400
rect 2212 0 2412 400
rect 2480 0 2680 400
<< mvpdiff >>
rect 0 377 336 400
rect 0 343 17 377
rect 51 343 285 377
rect 319 343 336 377
rect 0 297 336 343
rect 0 263 17 297
rect 51 263 285 297
rect 319 263 336 297
rect 0 217 336 263
rect 0 183 17 217
rect 51 183 285 217
rect 319 183 336 217
rect 0 137 336 183
rect 0 103 17 137
rect 51 103 285 137
rect 319 103 336 137
rect 0 57 336 103
rect 0 23 17 57
rect 51 23 285 57
rect 319 23 336 57
rect 0 0 336 23
rect 536 377 604 400
rect 536 343 553 377
rect 587 343 604 377
rect 536 297 604 343
rect 536 263 553 297
rect 587 263 604 297
rect 536 217 604 263
rect 536 183 553 217
rect 587 183 604 217
rect 536 137 604 183
rect 536 103 553 137
rect 587 103 604 137
rect 536 57 604 103
rect 536 23 553 57
rect 587 23 604 57
rect 536 0 604 23
rect 804 377 872 400
rect 804 343 821 377
rect 855 343 872 377
rect 804 297 872 343
rect 804 263 821 297
rect 855 263 872 297
rect 804 217 872 263
rect 804 183 821 217
rect 855 183 872 217
rect 804 137 872 183
rect 804 103 821 137
rect 855 103 872 137
rect 804 57 872 103
rect 804 23 821 57
rect 855 23 872 57
rect 804 0 872 23
rect 1072 377 1140 400
rect 1072 343 1089 377
rect 1123 343 1140 377
rect 1072 297 1140 343
rect 1072 263 1089 297
rect 1123 263 1140 297
rect 1072 217 1140 263
rect 1072 183 1089 217
rect 1123 183 1140 217
rect 1072 137 1140 183
rect 1072 103 1089 137
rect 1123 103 1140 137
rect 1072 57 1140 103
rect 1072 23 1089 57
rect 1123 23 1140 57
rect 1072 0 1140 23
rect 1340 377 1408 400
rect 1340 343 1357 377
rect 1391 343 1408 377
rect 1340 297 1408 343
rect 1340 263 1357 297
rect 1391 263 1408 297
rect 1340 217 1408 263
rect 1340 183 1357 217
rect 1391 183 1408 217
rect 1340 137 1408 183
rect 1340 103 1357 137
rect 1391 103 1408 137
rect 1340 57 1408 103
rect 1340 23 1357 57
rect 1391 23 1408 57
rect 1340 0 1408 23
rect 1608 377 1676 400
rect 1608 343 1625 377
rect 1659 343 1676 377
rect 1608 297 1676 343
rect 1608 263 1625 297
rect 1659 263 1676 297
rect 1608 217 1676 263
rect 1608 183 1625 217
rect 1659 183 1676 217
rect 1608 137 1676 183
rect 1608 103 1625 137
rect 1659 103 1676 137
rect 1608 57 1676 103
rect 1608 23 1625 57
rect 1659 23 1676 57
rect 1608 0 1676 23
rect 1876 377 1944 400
rect 1876 343 1893 377
rect 1927 343 1944 377
rect 1876 297 1944 343
rect 1876 263 1893 297
rect 1927 263 1944 297
rect 1876 217 1944 263
rect 1876 183 1893 217
rect 1927 183 1944 217
rect 1876 137 1944 183
rect 1876 103 1893 137
rect 1927 103 1944 137
rect 1876 57 1944 103
rect 1876 23 1893 57
rect 1927 23 1944 57
rect 1876 0 1944 23
rect 2144 377 2212 400
rect 2144 343 2161 377
rect 2195 343 2212 377
rect 2144 297 2212 343
rect 2144 263 2161 297
rect 2195 263 2212 297
rect 2144 217 2212 263
rect 2144 183 2161 217
rect 2195 183 2212 217
rect 2144 137 2212 183
rect 2144 103 2161 137
rect 2195 103 2212 137
rect 2144 57 2212 103
rect 2144 23 2161 57
rect 2195 23 2212 57
rect 2144 0 2212 23
rect 2412 377 2480 400
rect 2412 343 2429 377
rect 2463 343 2480 377
rect 2412 297 2480 343
rect 2412 263 2429 297
rect 2463 263 2480 297
rect 2412 217 2480 263
rect 2412 183 2429 217
rect 2463 183 2480 217
rect 2412 137 2480 183
rect 2412 103 2429 137
rect 2463 103 2480 137
rect 2412 57 2480 103
rect 2412 23 2429 57
rect 2463 23 2480 57
rect 2412 0 2480 23
rect 2680 377 2748 400
rect 2680 343 2697 377
rect 2731 343 2748 377
rect 2680 297 2748 343
rect 2680 263 2697 297
rect 2731 263 2748 297
rect 2680 217 2748 263
rect 2680 183 2697 217
rect 2731 183 2748 217
rect 2680 137 2748 183
rect 2680 103 2697 137
rect 2731 103 2748 137
rect 2680 57 2748 103
rect 2680 23 2697 57
rect 2731 23 2748 57
rect 2680 0 2748 23
<< mvpdiffc >>
rect 17 343 51 377
rect 285 343 319 377
rect 17 263 51 297
rect 285 263 319 297
rect 17 183 51 217
rect 285 183 319 217
rect 17 103 51 137
rect 285 103 319 137
rect 17 23 51 57
rect 285 23 319 57
rect 553 343 587 377
rect 553 263 587 297
rect 553 183 587 217
rect 553 103 587 137
rect 553 23 587 57
rect 821 343 855 377
rect 821 263 855 297
rect 821 183 855 217
rect 821 103 855 137
rect 821 23 855 57
rect 1089 343 1123 377
rect 1089 263 1123 297
rect 1089 183 1123 217
rect 1089 103 1123 137
rect 1089 23 1123 57
rect 1357 343 1391 377
rect 1357 263 1391 297
rect 1357 183 1391 217
rect 1357 103 1391 137
rect 1357 23 1391 57
rect 1625 343 1659 377
rect 1625 263 1659 297
rect 1625 183 1659 217
rect 1625 103 1659 137
rect 1625 23 1659 57
rect 1893 343 1927 377
rect 1893 263 1927 297
rect 1893 183 1927 217
rect 1893 103 1927 137
rect 1893 23 1927 57
rect 2161 343 2195 377
rect 2161 263 2195 297
rect 2161 183 2195 217
rect 2161 103 2195 137
rect 2161 23 2195 57
rect 2429 343 2463 377
rect 2429 263 2463 297
rect 2429 183 2463 217
rect 2429 103 2463 137
rect 2429 23 2463 57
rect 2697 343 2731 377
rect 2697 263 2731 297
rect 2697 183 2731 217
rect 2697 103 2731 137
rect 2697 23 2731 57
<< mvnsubdiff >>
rect -324 927 2920 951
rect -324 893 -299 927
rect -265 893 -219 927
rect -185 893 -139 927
rect -105 893 -59 927
rect -25 893 21 927
rect 55 893 101 927
rect 135 893 181 927
rect 215 893 261 927
rect 295 893 341 927
rect 375 893 421 927
rect 455 893 501 927
rect 535 893 581 927
rect 615 893 661 927
rect 695 893 741 927
rect 775 893 821 927
rect 855 893 901 927
rect 935 893 981 927
rect 1015 893 1061 927
rect 1095 893 1141 927
rect 1175 893 1221 927
rect 1255 893 1301 927
rect 1335 893 1381 927
rect 1415 893 1461 927
rect 1495 893 1541 927
rect 1575 893 1621 927
rect 1655 893 1701 927
rect 1735 893 1781 927
rect 1815 893 1861 927
rect 1895 893 1941 927
rect 1975 893 2021 927
rect 2055 893 2101 927
rect 2135 893 2181 927
rect 2215 893 2261 927
rect 2295 893 2341 927
rect 2375 893 2421 927
rect 2455 893 2501 927
rect 2535 893 2581 927
rect 2615 893 2661 927
rect 2695 893 2741 927
rect 2775 893 2821 927
rect 2855 893 2920 927
rect -324 869 2920 893
rect -324 747 -242 869
rect -324 713 -300 747
rect -266 713 -242 747
rect -324 667 -242 713
rect -324 633 -300 667
rect -266 633 -242 667
rect -324 587 -242 633
rect -324 553 -300 587
rect -266 553 -242 587
rect -324 507 -242 553
rect 2838 747 2920 869
rect 2838 713 2862 747
rect 2896 713 2920 747
rect 2838 667 2920 713
rect 2838 633 2862 667
rect 2896 633 2920 667
rect 2838 587 2920 633
rect 2838 553 2862 587
rect 2896 553 2920 587
rect -324 473 -300 507
rect -266 473 -242 507
rect -324 427 -242 473
rect -324 393 -300 427
rect -266 393 -242 427
rect 2838 507 2920 553
rect 2838 473 2862 507
rect 2896 473 2920 507
rect 2838 427 2920 473
rect -324 347 -242 393
rect -324 313 -300 347
rect -266 313 -242 347
rect -324 267 -242 313
rect -324 233 -300 267
rect -266 233 -242 267
rect -324 187 -242 233
rect -324 153 -300 187
rect -266 153 -242 187
rect -324 107 -242 153
rect -324 73 -300 107
rect -266 73 -242 107
rect -324 27 -242 73
rect -324 -7 -300 27
rect -266 -7 -242 27
rect 2838 393 2862 427
rect 2896 393 2920 427
rect 2838 347 2920 393
rect 2838 313 2862 347
rect 2896 313 2920 347
rect 2838 267 2920 313
rect 2838 233 2862 267
rect 2896 233 2920 267
rect 2838 187 2920 233
rect 2838 153 2862 187
rect 2896 153 2920 187
rect 2838 107 2920 153
rect 2838 73 2862 107
rect 2896 73 2920 107
rect 2838 27 2920 73
rect -324 -53 -242 -7
rect -324 -87 -300 -53
rect -266 -87 -242 -53
rect -324 -133 -242 -87
rect 2838 -7 2862 27
rect 2896 -7 2920 27
rect 2838 -53 2920 -7
rect 2838 -87 2862 -53
rect 2896 -87 2920 -53
rect -324 -167 -300 -133
rect -266 -167 -242 -133
rect -324 -213 -242 -167
rect -324 -247 -300 -213
rect -266 -247 -242 -213
rect -324 -329 -242 -247
rect 2838 -133 2920 -87
rect 2838 -167 2862 -133
rect 2896 -167 2920 -133
rect 2838 -213 2920 -167
rect 2838 -247 2862 -213
rect 2896 -247 2920 -213
rect 2838 -329 2920 -247
rect -324 -353 2920 -329
rect -324 -387 -299 -353
rect -265 -387 -219 -353
rect -185 -387 -139 -353
rect -105 -387 -59 -353
rect -25 -387 21 -353
rect 55 -387 101 -353
rect 135 -387 181 -353
rect 215 -387 261 -353
rect 295 -387 341 -353
rect 375 -387 421 -353
rect 455 -387 501 -353
rect 535 -387 581 -353
rect 615 -387 661 -353
rect 695 -387 741 -353
rect 775 -387 821 -353
rect 855 -387 901 -353
rect 935 -387 981 -353
rect 1015 -387 1061 -353
rect 1095 -387 1141 -353
rect 1175 -387 1221 -353
rect 1255 -387 1301 -353
rect 1335 -387 1381 -353
rect 1415 -387 1461 -353
rect 1495 -387 1541 -353
rect 1575 -387 1621 -353
rect 1655 -387 1701 -353
rect 1735 -387 1781 -353
rect 1815 -387 1861 -353
rect 1895 -387 1941 -353
rect 1975 -387 2021 -353
rect 2055 -387 2101 -353
rect 2135 -387 2181 -353
rect 2215 -387 2261 -353
rect 2295 -387 2341 -353
rect 2375 -387 2421 -353
rect 2455 -387 2501 -353
rect 2535 -387 2581 -353
rect 2615 -387 2661 -353
rect 2695 -387 2741 -353
rect 2775 -387 2821 -353
rect 2855 -387 2920 -353
rect -324 -411 2920 -387
<< mvnsubdiffcont >>
rect -299 893 -265 927
rect -219 893 -185 927
rect -139 893 -105 927
rect -59 893 -25 927
rect 21 893 55 927
rect 101 893 135 927
rect 181 893 215 927
rect 261 893 295 927
rect 341 893 375 927
rect 421 893 455 927
rect 501 893 535 927
rect 581 893 615 927
rect 661 893 695 927
rect 741 893 775 927
rect 821 893 855 927
rect 901 893 935 927
rect 981 893 1015 927
rect 1061 893 1095 927
rect 1141 893 1175 927
rect 1221 893 1255 927
rect 1301 893 1335 927
rect 1381 893 1415 927
rect 1461 893 1495 927
rect 1541 893 1575 927
rect 1621 893 1655 927
rect 1701 893 1735 927
rect 1781 893 1815 927
rect 1861 893 1895 927
rect 1941 893 1975 927
rect 2021 893 2055 927
rect 2101 893 2135 927
rect 2181 893 2215 927
rect 2261 893 2295 927
rect 2341 893 2375 927
rect 2421 893 2455 927
rect 2501 893 2535 927
rect 2581 893 2615 927
rect 2661 893 2695 927
rect 2741 893 2775 927
rect 2821 893 2855 927
rect -300 713 -266 747
rect -300 633 -266 667
rect -300 553 -266 587
rect 2862 713 2896 747
rect 2862 633 2896 667
rect 2862 553 2896 587
rect -300 473 -266 507
rect -300 393 -266 427
rect 2862 473 2896 507
rect -300 313 -266 347
rect -300 233 -266 267
rect -300 153 -266 187
rect -300 73 -266 107
rect -300 -7 -266 27
rect 2862 393 2896 427
rect 2862 313 2896 347
rect 2862 233 2896 267
rect 2862 153 2896 187
rect 2862 73 2896 107
rect -300 -87 -266 -53
rect 2862 -7 2896 27
rect 2862 -87 2896 -53
rect -300 -167 -266 -133
rect -300 -247 -266 -213
rect 2862 -167 2896 -133
rect 2862 -247 2896 -213
rect -299 -387 -265 -353
rect -219 -387 -185 -353
rect -139 -387 -105 -353
rect -59 -387 -25 -353
rect 21 -387 55 -353
rect 101 -387 135 -353
rect 181 -387 215 -353
rect 261 -387 295 -353
rect 341 -387 375 -353
rect 421 -387 455 -353
rect 501 -387 535 -353
rect 581 -387 615 -353
rect 661 -387 695 -353
rect 741 -387 775 -353
rect 821 -387 855 -353
rect 901 -387 935 -353
rect 981 -387 1015 -353
rect 1061 -387 1095 -353
rect 1141 -387 1175 -353
rect 1221 -387 1255 -353
rect 1301 -387 1335 -353
rect 1381 -387 1415 -353
rect 1461 -387 1495 -353
rect 1541 -387 1575 -353
rect 1621 -387 1655 -353
rect 1701 -387 1735 -353
rect 1781 -387 1815 -353
rect 1861 -387 1895 -353
rect 1941 -387 1975 -353
rect 2021 -387 2055 -353
rect 2101 -387 2135 -353
rect 2181 -387 2215 -353
rect 2261 -387 2295 -353
rect 2341 -387 2375 -353
rect 2421 -387 2455 -353
rect 2501 -387 2535 -353
rect 2581 -387 2615 -353
rect 2661 -387 2695 -353
rect 2741 -387 2775 -353
rect 2821 -387 2855 -353
<< poly >>
rect 336 497 536 513
rect 336 463 419 497
rect 453 463 536 497
rect 336 400 536 463
rect 604 497 804 513
rect 604 463 687 497
rect 721 463 804 497
rect 604 400 804 463
rect 872 497 1072 513
rect 872 463 955 497
rect 989 463 1072 497
rect 872 400 1072 463
rect 1140 497 1340 513
rect 1140 463 1223 497
rect 1257 463 1340 497
rect 1140 400 1340 463
rect 1408 497 1608 513
rect 1408 463 1491 497
rect 1525 463 1608 497
rect 1408 400 1608 463
rect 1676 497 1876 513
rect 1676 463 1759 497
rect 1793 463 1876 497
rect 1676 400 1876 463
rect 1944 497 2144 513
rect 1944 463 2027 497
rect 2061 463 2144 497
rect 1944 400 2144 463
rect 2212 497 2412 513
rect 2212 463 2295 497
rect 2329 463 2412 497
rect 2212 400 2412 463
rect 2480 400 2680 426
rect 336 -26 536 0
rect 604 -26 804 0
rect 872 -26 1072 0
rect 1140 -26 1340 0
rect 1408 -26 1608 0
rect 1676 -26 1876 0
rect 1944 -26 2144 0
rect 2212 -26 2412 0
rect 2480 -63 2680 0
rect 2480 -97 2563 -63
rect 2597 -97 2680 -63
rect 2480 -113 2680 -97
<< polycont >>
rect 419 463 453 497
rect 687 463 721 497
rect 955 463 989 497
rect 1223 463 1257 497
rect 1491 463 1525 497
rect 1759 463 1793 497
rect 2027 463 2061 497
rect 2295 463 2329 497
rect 2563 -97 2597 -63
<< locali >>
rect -324 927 2920 951
rect -324 893 -299 927
rect -265 893 -259 927
rect -225 893 -219 927
rect -185 893 -179 927
rect -145 893 -139 927
rect -105 893 -99 927
rect -65 893 -59 927
rect -25 893 -19 927
rect 15 893 21 927
rect 55 893 61 927
rect 95 893 101 927
rect 135 893 141 927
rect 175 893 181 927
rect 215 893 221 927
rect 255 893 261 927
rect 295 893 301 927
rect 335 893 341 927
rect 375 893 381 927
rect 415 893 421 927
rect 455 893 461 927
rect 495 893 501 927
rect 535 893 541 927
rect 575 893 581 927
rect 615 893 621 927
rect 655 893 661 927
rect 695 893 701 927
rect 735 893 741 927
rect 775 893 781 927
rect 815 893 821 927
rect 855 893 861 927
rect 895 893 901 927
rect 935 893 941 927
rect 975 893 981 927
rect 1015 893 1021 927
rect 1055 893 1061 927
rect 1095 893 1101 927
rect 1135 893 1141 927
rect 1175 893 1181 927
rect 1215 893 1221 927
rect 1255 893 1261 927
rect 1295 893 1301 927
rect 1335 893 1341 927
rect 1375 893 1381 927
rect 1415 893 1421 927
rect 1455 893 1461 927
rect 1495 893 1501 927
rect 1535 893 1541 927
rect 1575 893 1581 927
rect 1615 893 1621 927
rect 1655 893 1661 927
rect 1695 893 1701 927
rect 1735 893 1741 927
rect 1775 893 1781 927
rect 1815 893 1821 927
rect 1855 893 1861 927
rect 1895 893 1901 927
rect 1935 893 1941 927
rect 1975 893 1981 927
rect 2015 893 2021 927
rect 2055 893 2061 927
rect 2095 893 2101 927
rect 2135 893 2141 927
rect 2175 893 2181 927
rect 2215 893 2221 927
rect 2255 893 2261 927
rect 2295 893 2301 927
rect 2335 893 2341 927
rect 2375 893 2381 927
rect 2415 893 2421 927
rect 2455 893 2461 927
rect 2495 893 2501 927
rect 2535 893 2541 927
rect 2575 893 2581 927
rect 2615 893 2621 927
rect 2655 893 2661 927
rect 2695 893 2701 927
rect 2735 893 2741 927
rect 2775 893 2781 927
rect 2815 893 2821 927
rect 2855 893 2861 927
rect 2895 893 2920 927
rect -324 869 2920 893
rect -324 787 -242 869
rect -324 753 -300 787
rect -266 753 -242 787
rect -324 747 -242 753
rect -324 713 -300 747
rect -266 713 -242 747
rect -324 707 -242 713
rect -324 673 -300 707
rect -266 673 -242 707
rect -324 667 -242 673
rect -324 633 -300 667
rect -266 633 -242 667
rect -324 627 -242 633
rect -324 593 -300 627
rect -266 593 -242 627
rect -324 587 -242 593
rect -324 553 -300 587
rect -266 553 -242 587
rect -324 547 -242 553
rect -324 513 -300 547
rect -266 513 -242 547
rect -324 507 -242 513
rect -324 473 -300 507
rect -266 473 -242 507
rect 2838 787 2920 869
rect 2838 753 2862 787
rect 2896 753 2920 787
rect 2838 747 2920 753
rect 2838 713 2862 747
rect 2896 713 2920 747
rect 2838 707 2920 713
rect 2838 673 2862 707
rect 2896 673 2920 707
rect 2838 667 2920 673
rect 2838 633 2862 667
rect 2896 633 2920 667
rect 2838 627 2920 633
rect 2838 593 2862 627
rect 2896 593 2920 627
rect 2838 587 2920 593
rect 2838 553 2862 587
rect 2896 553 2920 587
rect 2838 547 2920 553
rect 2838 513 2862 547
rect 2896 513 2920 547
rect 2838 507 2920 513
rect -324 467 -242 473
rect -324 433 -300 467
rect -266 433 -242 467
rect -103 463 419 497
rect 453 463 687 497
rect 721 463 955 497
rect 989 463 1223 497
rect 1257 463 1491 497
rect 1525 463 1759 497
rect 1793 463 2027 497
rect 2061 463 2295 497
rect 2329 463 2352 497
rect 2838 473 2862 507
rect 2896 473 2920 507
rect 2838 467 2920 473
rect -324 427 -242 433
rect -324 393 -300 427
rect -266 393 -242 427
rect 2838 433 2862 467
rect 2896 433 2920 467
rect 2838 427 2920 433
rect -324 387 -242 393
rect -324 353 -300 387
rect -266 353 -242 387
rect -324 347 -242 353
rect -324 313 -300 347
rect -266 313 -242 347
rect -324 307 -242 313
rect -324 273 -300 307
rect -266 273 -242 307
rect -324 267 -242 273
rect -324 233 -300 267
rect -266 233 -242 267
rect -324 227 -242 233
rect -324 193 -300 227
rect -266 193 -242 227
rect -324 187 -242 193
rect -324 153 -300 187
rect -266 153 -242 187
rect -324 147 -242 153
rect -324 113 -300 147
rect -266 113 -242 147
rect -324 107 -242 113
rect -324 73 -300 107
rect -266 73 -242 107
rect -324 67 -242 73
rect -324 33 -300 67
rect -266 33 -242 67
rect -324 27 -242 33
rect -324 -7 -300 27
rect -266 -7 -242 27
rect 17 377 51 383
rect 17 337 51 343
rect 17 297 51 303
rect 17 257 51 263
rect 17 217 51 223
rect 17 177 51 183
rect 17 137 51 143
rect 17 97 51 103
rect 17 57 51 63
rect 17 -4 51 23
rect 285 377 319 383
rect 285 337 319 343
rect 285 297 319 303
rect 285 257 319 263
rect 285 217 319 223
rect 285 177 319 183
rect 285 137 319 143
rect 285 97 319 103
rect 285 57 319 63
rect 285 -4 319 23
rect 553 377 587 383
rect 553 337 587 343
rect 553 297 587 303
rect 553 257 587 263
rect 553 217 587 223
rect 553 177 587 183
rect 553 137 587 143
rect 553 97 587 103
rect 553 57 587 63
rect 553 -4 587 23
rect 821 377 855 383
rect 821 337 855 343
rect 821 297 855 303
rect 821 257 855 263
rect 821 217 855 223
rect 821 177 855 183
rect 821 137 855 143
rect 821 97 855 103
rect 821 57 855 63
rect 821 -4 855 23
rect 1089 377 1123 383
rect 1089 337 1123 343
rect 1089 297 1123 303
rect 1089 257 1123 263
rect 1089 217 1123 223
rect 1089 177 1123 183
rect 1089 137 1123 143
rect 1089 97 1123 103
rect 1089 57 1123 63
rect 1089 -4 1123 23
rect 1357 377 1391 383
rect 1357 337 1391 343
rect 1357 297 1391 303
rect 1357 257 1391 263
rect 1357 217 1391 223
rect 1357 177 1391 183
rect 1357 137 1391 143
rect 1357 97 1391 103
rect 1357 57 1391 63
rect 1357 -4 1391 23
rect 1625 377 1659 383
rect 1625 337 1659 343
rect 1625 297 1659 303
rect 1625 257 1659 263
rect 1625 217 1659 223
rect 1625 177 1659 183
rect 1625 137 1659 143
rect 1625 97 1659 103
rect 1625 57 1659 63
rect 1625 -4 1659 23
rect 1893 377 1927 383
rect 1893 337 1927 343
rect 1893 297 1927 303
rect 1893 257 1927 263
rect 1893 217 1927 223
rect 1893 177 1927 183
rect 1893 137 1927 143
rect 1893 97 1927 103
rect 1893 57 1927 63
rect 1893 -4 1927 23
rect 2161 377 2195 383
rect 2161 337 2195 343
rect 2161 297 2195 303
rect 2161 257 2195 263
rect 2161 217 2195 223
rect 2161 177 2195 183
rect 2161 137 2195 143
rect 2161 97 2195 103
rect 2161 57 2195 63
rect 2161 -4 2195 23
rect 2429 377 2463 383
rect 2429 337 2463 343
rect 2429 297 2463 303
rect 2429 257 2463 263
rect 2429 217 2463 223
rect 2429 177 2463 183
rect 2429 137 2463 143
rect 2429 97 2463 103
rect 2429 57 2463 63
rect 2429 -4 2463 23
rect 2697 377 2731 383
rect 2697 337 2731 343
rect 2697 297 2731 303
rect 2697 257 2731 263
rect 2697 217 2731 223
rect 2697 177 2731 183
rect 2697 137 2731 143
rect 2697 97 2731 103
rect 2697 57 2731 63
rect 2697 -4 2731 23
rect 2838 393 2862 427
rect 2896 393 2920 427
rect 2838 387 2920 393
rect 2838 353 2862 387
rect 2896 353 2920 387
rect 2838 347 2920 353
rect 2838 313 2862 347
rect 2896 313 2920 347
rect 2838 307 2920 313
rect 2838 273 2862 307
rect 2896 273 2920 307
rect 2838 267 2920 273
rect 2838 233 2862 267
rect 2896 233 2920 267
rect 2838 227 2920 233
rect 2838 193 2862 227
rect 2896 193 2920 227
rect 2838 187 2920 193
rect 2838 153 2862 187
rect 2896 153 2920 187
rect 2838 147 2920 153
rect 2838 113 2862 147
rect 2896 113 2920 147
rect 2838 107 2920 113
rect 2838 73 2862 107
rect 2896 73 2920 107
rect 2838 67 2920 73
rect 2838 33 2862 67
rect 2896 33 2920 67
rect 2838 27 2920 33
rect -324 -13 -242 -7
rect -324 -47 -300 -13
rect -266 -47 -242 -13
rect -324 -53 -242 -47
rect -324 -87 -300 -53
rect -266 -87 -242 -53
rect 2838 -7 2862 27
rect 2896 -7 2920 27
rect 2838 -13 2920 -7
rect 2838 -47 2862 -13
rect 2896 -47 2920 -13
rect 2838 -53 2920 -47
rect -324 -93 -242 -87
rect -324 -127 -300 -93
rect -266 -127 -242 -93
rect 134 -97 151 -63
rect 185 -97 202 -63
rect 2546 -97 2563 -63
rect 2597 -97 2614 -63
rect 2838 -87 2862 -53
rect 2896 -87 2920 -53
rect 2838 -93 2920 -87
rect -324 -133 -242 -127
rect -324 -167 -300 -133
rect -266 -167 -242 -133
rect -324 -173 -242 -167
rect -324 -207 -300 -173
rect -266 -207 -242 -173
rect -324 -213 -242 -207
rect -324 -247 -300 -213
rect -266 -247 -242 -213
rect -324 -329 -242 -247
rect 2838 -127 2862 -93
rect 2896 -127 2920 -93
rect 2838 -133 2920 -127
rect 2838 -167 2862 -133
rect 2896 -167 2920 -133
rect 2838 -173 2920 -167
rect 2838 -207 2862 -173
rect 2896 -207 2920 -173
rect 2838 -213 2920 -207
rect 2838 -247 2862 -213
rect 2896 -247 2920 -213
rect 2838 -329 2920 -247
rect -324 -353 2920 -329
rect -324 -387 -299 -353
rect -265 -387 -259 -353
rect -225 -387 -219 -353
rect -185 -387 -179 -353
rect -145 -387 -139 -353
rect -105 -387 -99 -353
rect -65 -387 -59 -353
rect -25 -387 -19 -353
rect 15 -387 21 -353
rect 55 -387 61 -353
rect 95 -387 101 -353
rect 135 -387 141 -353
rect 175 -387 181 -353
rect 215 -387 221 -353
rect 255 -387 261 -353
rect 295 -387 301 -353
rect 335 -387 341 -353
rect 375 -387 381 -353
rect 415 -387 421 -353
rect 455 -387 461 -353
rect 495 -387 501 -353
rect 535 -387 541 -353
rect 575 -387 581 -353
rect 615 -387 621 -353
rect 655 -387 661 -353
rect 695 -387 701 -353
rect 735 -387 741 -353
rect 775 -387 781 -353
rect 815 -387 821 -353
rect 855 -387 861 -353
rect 895 -387 901 -353
rect 935 -387 941 -353
rect 975 -387 981 -353
rect 1015 -387 1021 -353
rect 1055 -387 1061 -353
rect 1095 -387 1101 -353
rect 1135 -387 1141 -353
rect 1175 -387 1181 -353
rect 1215 -387 1221 -353
rect 1255 -387 1261 -353
rect 1295 -387 1301 -353
rect 1335 -387 1341 -353
rect 1375 -387 1381 -353
rect 1415 -387 1421 -353
rect 1455 -387 1461 -353
rect 1495 -387 1501 -353
rect 1535 -387 1541 -353
rect 1575 -387 1581 -353
rect 1615 -387 1621 -353
rect 1655 -387 1661 -353
rect 1695 -387 1701 -353
rect 1735 -387 1741 -353
rect 1775 -387 1781 -353
rect 1815 -387 1821 -353
rect 1855 -387 1861 -353
rect 1895 -387 1901 -353
rect 1935 -387 1941 -353
rect 1975 -387 1981 -353
rect 2015 -387 2021 -353
rect 2055 -387 2061 -353
rect 2095 -387 2101 -353
rect 2135 -387 2141 -353
rect 2175 -387 2181 -353
rect 2215 -387 2221 -353
rect 2255 -387 2261 -353
rect 2295 -387 2301 -353
rect 2335 -387 2341 -353
rect 2375 -387 2381 -353
rect 2415 -387 2421 -353
rect 2455 -387 2461 -353
rect 2495 -387 2501 -353
rect 2535 -387 2541 -353
rect 2575 -387 2581 -353
rect 2615 -387 2621 -353
rect 2655 -387 2661 -353
rect 2695 -387 2701 -353
rect 2735 -387 2741 -353
rect 2775 -387 2781 -353
rect 2815 -387 2821 -353
rect 2855 -387 2861 -353
rect 2895 -387 2920 -353
rect -324 -411 2920 -387
<< viali >>
rect -259 893 -225 927
rect -179 893 -145 927
rect -99 893 -65 927
rect -19 893 15 927
rect 61 893 95 927
rect 141 893 175 927
rect 221 893 255 927
rect 301 893 335 927
rect 381 893 415 927
rect 461 893 495 927
rect 541 893 575 927
rect 621 893 655 927
rect 701 893 735 927
rect 781 893 815 927
rect 861 893 895 927
rect 941 893 975 927
rect 1021 893 1055 927
rect 1101 893 1135 927
rect 1181 893 1215 927
rect 1261 893 1295 927
rect 1341 893 1375 927
rect 1421 893 1455 927
rect 1501 893 1535 927
rect 1581 893 1615 927
rect 1661 893 1695 927
rect 1741 893 1775 927
rect 1821 893 1855 927
rect 1901 893 1935 927
rect 1981 893 2015 927
rect 2061 893 2095 927
rect 2141 893 2175 927
rect 2221 893 2255 927
rect 2301 893 2335 927
rect 2381 893 2415 927
rect 2461 893 2495 927
rect 2541 893 2575 927
rect 2621 893 2655 927
rect 2701 893 2735 927
rect 2781 893 2815 927
rect 2861 893 2895 927
rect -300 753 -266 787
rect -300 673 -266 707
rect -300 593 -266 627
rect -300 513 -266 547
rect 2862 753 2896 787
rect 2862 673 2896 707
rect 2862 593 2896 627
rect 2862 513 2896 547
rect -300 433 -266 467
rect -137 463 -103 497
rect 2862 433 2896 467
rect -300 353 -266 387
rect -300 273 -266 307
rect -300 193 -266 227
rect -300 113 -266 147
rect -300 33 -266 67
rect 17 383 51 417
rect 17 303 51 337
rect 17 223 51 257
rect 17 143 51 177
rect 17 63 51 97
rect 285 383 319 417
rect 285 303 319 337
rect 285 223 319 257
rect 285 143 319 177
rect 285 63 319 97
rect 553 383 587 417
rect 553 303 587 337
rect 553 223 587 257
rect 553 143 587 177
rect 553 63 587 97
rect 821 383 855 417
rect 821 303 855 337
rect 821 223 855 257
rect 821 143 855 177
rect 821 63 855 97
rect 1089 383 1123 417
rect 1089 303 1123 337
rect 1089 223 1123 257
rect 1089 143 1123 177
rect 1089 63 1123 97
rect 1357 383 1391 417
rect 1357 303 1391 337
rect 1357 223 1391 257
rect 1357 143 1391 177
rect 1357 63 1391 97
rect 1625 383 1659 417
rect 1625 303 1659 337
rect 1625 223 1659 257
rect 1625 143 1659 177
rect 1625 63 1659 97
rect 1893 383 1927 417
rect 1893 303 1927 337
rect 1893 223 1927 257
rect 1893 143 1927 177
rect 1893 63 1927 97
rect 2161 383 2195 417
rect 2161 303 2195 337
rect 2161 223 2195 257
rect 2161 143 2195 177
rect 2161 63 2195 97
rect 2429 383 2463 417
rect 2429 303 2463 337
rect 2429 223 2463 257
rect 2429 143 2463 177
rect 2429 63 2463 97
rect 2697 383 2731 417
rect 2697 303 2731 337
rect 2697 223 2731 257
rect 2697 143 2731 177
rect 2697 63 2731 97
rect 2862 353 2896 387
rect 2862 273 2896 307
rect 2862 193 2896 227
rect 2862 113 2896 147
rect 2862 33 2896 67
rect -300 -47 -266 -13
rect 2862 -47 2896 -13
rect -300 -127 -266 -93
rect 151 -97 185 -63
rect 2563 -97 2597 -63
rect -300 -207 -266 -173
rect 2862 -127 2896 -93
rect 2862 -207 2896 -173
rect -259 -387 -225 -353
rect -179 -387 -145 -353
rect -99 -387 -65 -353
rect -19 -387 15 -353
rect 61 -387 95 -353
rect 141 -387 175 -353
rect 221 -387 255 -353
rect 301 -387 335 -353
rect 381 -387 415 -353
rect 461 -387 495 -353
rect 541 -387 575 -353
rect 621 -387 655 -353
rect 701 -387 735 -353
rect 781 -387 815 -353
rect 861 -387 895 -353
rect 941 -387 975 -353
rect 1021 -387 1055 -353
rect 1101 -387 1135 -353
rect 1181 -387 1215 -353
rect 1261 -387 1295 -353
rect 1341 -387 1375 -353
rect 1421 -387 1455 -353
rect 1501 -387 1535 -353
rect 1581 -387 1615 -353
rect 1661 -387 1695 -353
rect 1741 -387 1775 -353
rect 1821 -387 1855 -353
rect 1901 -387 1935 -353
rect 1981 -387 2015 -353
rect 2061 -387 2095 -353
rect 2141 -387 2175 -353
rect 2221 -387 2255 -353
rect 2301 -387 2335 -353
rect 2381 -387 2415 -353
rect 2461 -387 2495 -353
rect 2541 -387 2575 -353
rect 2621 -387 2655 -353
rect 2701 -387 2735 -353
rect 2781 -387 2815 -353
rect 2861 -387 2895 -353
<< metal1 >>
rect -324 927 2920 951
rect -324 893 -259 927
rect -225 893 -179 927
rect -145 893 -99 927
rect -65 893 -19 927
rect 15 893 61 927
rect 95 893 141 927
rect 175 893 221 927
rect 255 893 301 927
rect 335 893 381 927
rect 415 893 461 927
rect 495 893 541 927
rect 575 893 621 927
rect 655 893 701 927
rect 735 893 781 927
rect 815 893 861 927
rect 895 893 941 927
rect 975 893 1021 927
rect 1055 893 1101 927
rect 1135 893 1181 927
rect 1215 893 1261 927
rect 1295 893 1341 927
rect 1375 893 1421 927
rect 1455 893 1501 927
rect 1535 893 1581 927
rect 1615 893 1661 927
rect 1695 893 1741 927
rect 1775 893 1821 927
rect 1855 893 1901 927
rect 1935 893 1981 927
rect 2015 893 2061 927
rect 2095 893 2141 927
rect 2175 893 2221 927
rect 2255 893 2301 927
rect 2335 893 2381 927
rect 2415 893 2461 927
rect 2495 893 2541 927
rect 2575 893 2621 927
rect 2655 893 2701 927
rect 2735 893 2781 927
rect 2815 893 2861 927
rect 2895 893 2920 927
rect -324 869 2920 893
rect -324 787 -242 869
rect -324 753 -300 787
rect -266 753 -242 787
rect 2838 787 2920 869
rect -324 707 -242 753
rect 1074 773 1138 779
rect 1074 721 1080 773
rect 1132 721 1138 773
rect 1074 715 1138 721
rect 1610 773 1674 779
rect 1610 721 1616 773
rect 1668 721 1674 773
rect 1610 715 1674 721
rect 2838 753 2862 787
rect 2896 753 2920 787
rect -324 673 -300 707
rect -266 673 -242 707
rect -324 627 -242 673
rect -324 593 -300 627
rect -266 593 -242 627
rect -324 547 -242 593
rect -152 633 -88 639
rect -152 581 -146 633
rect -94 581 -88 633
rect -152 575 -88 581
rect 538 633 602 639
rect 538 581 544 633
rect 596 581 602 633
rect 538 575 602 581
rect -324 513 -300 547
rect -266 513 -242 547
rect -324 467 -242 513
rect -143 509 -97 575
rect -324 433 -300 467
rect -266 433 -242 467
rect -149 497 -91 509
rect -149 463 -137 497
rect -103 463 -91 497
rect -149 451 -91 463
rect -324 387 -242 433
rect -324 353 -300 387
rect -266 353 -242 387
rect -324 307 -242 353
rect -324 273 -300 307
rect -266 273 -242 307
rect -324 227 -242 273
rect -324 193 -300 227
rect -266 193 -242 227
rect -324 147 -242 193
rect -324 113 -300 147
rect -266 113 -242 147
rect -324 67 -242 113
rect -324 33 -300 67
rect -266 33 -242 67
rect -324 -13 -242 33
rect -324 -47 -300 -13
rect -266 -47 -242 -13
rect -324 -93 -242 -47
rect 11 417 57 430
rect 11 383 17 417
rect 51 383 57 417
rect 11 337 57 383
rect 11 303 17 337
rect 51 303 57 337
rect 11 257 57 303
rect 11 223 17 257
rect 51 223 57 257
rect 11 177 57 223
rect 11 143 17 177
rect 51 143 57 177
rect 11 97 57 143
rect 11 63 17 97
rect 51 63 57 97
rect 11 -51 57 63
rect 279 417 325 430
rect 279 383 285 417
rect 319 383 325 417
rect 279 337 325 383
rect 279 303 285 337
rect 319 303 325 337
rect 279 257 325 303
rect 279 223 285 257
rect 319 223 325 257
rect 279 177 325 223
rect 279 143 285 177
rect 319 143 325 177
rect 279 97 325 143
rect 279 63 285 97
rect 319 63 325 97
rect -324 -127 -300 -93
rect -266 -127 -242 -93
rect 5 -63 197 -51
rect 5 -97 151 -63
rect 185 -97 197 -63
rect 5 -109 197 -97
rect -324 -173 -242 -127
rect -324 -207 -300 -173
rect -266 -207 -242 -173
rect 11 -175 57 -109
rect 279 -175 325 63
rect 547 417 593 575
rect 547 383 553 417
rect 587 383 593 417
rect 547 337 593 383
rect 547 303 553 337
rect 587 303 593 337
rect 547 257 593 303
rect 547 223 553 257
rect 587 223 593 257
rect 547 177 593 223
rect 547 143 553 177
rect 587 143 593 177
rect 547 97 593 143
rect 547 63 553 97
rect 587 63 593 97
rect 547 51 593 63
rect 815 417 861 430
rect 815 383 821 417
rect 855 383 861 417
rect 815 337 861 383
rect 815 303 821 337
rect 855 303 861 337
rect 815 257 861 303
rect 815 223 821 257
rect 855 223 861 257
rect 815 177 861 223
rect 815 143 821 177
rect 855 143 861 177
rect 815 97 861 143
rect 815 63 821 97
rect 855 63 861 97
rect 815 -175 861 63
rect 1083 417 1129 715
rect 1083 383 1089 417
rect 1123 383 1129 417
rect 1083 337 1129 383
rect 1083 303 1089 337
rect 1123 303 1129 337
rect 1083 257 1129 303
rect 1083 223 1089 257
rect 1123 223 1129 257
rect 1083 177 1129 223
rect 1083 143 1089 177
rect 1123 143 1129 177
rect 1083 97 1129 143
rect 1083 63 1089 97
rect 1123 63 1129 97
rect 1083 51 1129 63
rect 1351 417 1397 430
rect 1351 383 1357 417
rect 1391 383 1397 417
rect 1351 337 1397 383
rect 1351 303 1357 337
rect 1391 303 1397 337
rect 1351 257 1397 303
rect 1351 223 1357 257
rect 1391 223 1397 257
rect 1351 177 1397 223
rect 1351 143 1357 177
rect 1391 143 1397 177
rect 1351 97 1397 143
rect 1351 63 1357 97
rect 1391 63 1397 97
rect 1351 -175 1397 63
rect 1619 417 1665 715
rect 2838 707 2920 753
rect 2838 673 2862 707
rect 2896 673 2920 707
rect 2146 633 2210 639
rect 2146 581 2152 633
rect 2204 581 2210 633
rect 2146 575 2210 581
rect 2838 627 2920 673
rect 2838 593 2862 627
rect 2896 593 2920 627
rect 1619 383 1625 417
rect 1659 383 1665 417
rect 1619 337 1665 383
rect 1619 303 1625 337
rect 1659 303 1665 337
rect 1619 257 1665 303
rect 1619 223 1625 257
rect 1659 223 1665 257
rect 1619 177 1665 223
rect 1619 143 1625 177
rect 1659 143 1665 177
rect 1619 97 1665 143
rect 1619 63 1625 97
rect 1659 63 1665 97
rect 1619 51 1665 63
rect 1887 417 1933 430
rect 1887 383 1893 417
rect 1927 383 1933 417
rect 1887 337 1933 383
rect 1887 303 1893 337
rect 1927 303 1933 337
rect 1887 257 1933 303
rect 1887 223 1893 257
rect 1927 223 1933 257
rect 1887 177 1933 223
rect 1887 143 1893 177
rect 1927 143 1933 177
rect 1887 97 1933 143
rect 1887 63 1893 97
rect 1927 63 1933 97
rect 1887 -175 1933 63
rect 2155 417 2201 575
rect 2838 547 2920 593
rect 2838 513 2862 547
rect 2896 513 2920 547
rect 2838 467 2920 513
rect 2838 433 2862 467
rect 2896 433 2920 467
rect 2155 383 2161 417
rect 2195 383 2201 417
rect 2155 337 2201 383
rect 2155 303 2161 337
rect 2195 303 2201 337
rect 2155 257 2201 303
rect 2155 223 2161 257
rect 2195 223 2201 257
rect 2155 177 2201 223
rect 2155 143 2161 177
rect 2195 143 2201 177
rect 2155 97 2201 143
rect 2155 63 2161 97
rect 2195 63 2201 97
rect 2155 51 2201 63
rect 2423 417 2469 430
rect 2423 383 2429 417
rect 2463 383 2469 417
rect 2423 337 2469 383
rect 2423 303 2429 337
rect 2463 303 2469 337
rect 2423 257 2469 303
rect 2423 223 2429 257
rect 2463 223 2469 257
rect 2423 177 2469 223
rect 2423 143 2429 177
rect 2463 143 2469 177
rect 2423 97 2469 143
rect 2423 63 2429 97
rect 2463 63 2469 97
rect 2423 -175 2469 63
rect 2691 417 2737 430
rect 2691 383 2697 417
rect 2731 383 2737 417
rect 2691 337 2737 383
rect 2691 303 2697 337
rect 2731 303 2737 337
rect 2691 257 2737 303
rect 2691 223 2697 257
rect 2731 223 2737 257
rect 2691 177 2737 223
rect 2691 143 2697 177
rect 2731 143 2737 177
rect 2691 97 2737 143
rect 2691 63 2697 97
rect 2731 63 2737 97
rect 2691 -51 2737 63
rect 2838 387 2920 433
rect 2838 353 2862 387
rect 2896 353 2920 387
rect 2838 307 2920 353
rect 2838 273 2862 307
rect 2896 273 2920 307
rect 2838 227 2920 273
rect 2838 193 2862 227
rect 2896 193 2920 227
rect 2838 147 2920 193
rect 2838 113 2862 147
rect 2896 113 2920 147
rect 2838 67 2920 113
rect 2838 33 2862 67
rect 2896 33 2920 67
rect 2838 -13 2920 33
rect 2838 -47 2862 -13
rect 2896 -47 2920 -13
rect 2551 -63 2743 -51
rect 2551 -97 2563 -63
rect 2597 -97 2743 -63
rect 2551 -109 2743 -97
rect 2838 -93 2920 -47
rect 2691 -175 2737 -109
rect 2838 -127 2862 -93
rect 2896 -127 2920 -93
rect 2838 -173 2920 -127
rect -324 -329 -242 -207
rect 2 -181 66 -175
rect 2 -233 8 -181
rect 60 -233 66 -181
rect 2 -239 66 -233
rect 270 -181 334 -175
rect 270 -233 276 -181
rect 328 -233 334 -181
rect 270 -239 334 -233
rect 806 -181 870 -175
rect 806 -233 812 -181
rect 864 -233 870 -181
rect 806 -239 870 -233
rect 1342 -181 1406 -175
rect 1342 -233 1348 -181
rect 1400 -233 1406 -181
rect 1342 -239 1406 -233
rect 1878 -181 1942 -175
rect 1878 -233 1884 -181
rect 1936 -233 1942 -181
rect 1878 -239 1942 -233
rect 2414 -181 2478 -175
rect 2414 -233 2420 -181
rect 2472 -233 2478 -181
rect 2414 -239 2478 -233
rect 2682 -181 2746 -175
rect 2682 -233 2688 -181
rect 2740 -233 2746 -181
rect 2682 -239 2746 -233
rect 2838 -207 2862 -173
rect 2896 -207 2920 -173
rect 2838 -329 2920 -207
rect -324 -353 2920 -329
rect -324 -387 -259 -353
rect -225 -387 -179 -353
rect -145 -387 -99 -353
rect -65 -387 -19 -353
rect 15 -387 61 -353
rect 95 -387 141 -353
rect 175 -387 221 -353
rect 255 -387 301 -353
rect 335 -387 381 -353
rect 415 -387 461 -353
rect 495 -387 541 -353
rect 575 -387 621 -353
rect 655 -387 701 -353
rect 735 -387 781 -353
rect 815 -387 861 -353
rect 895 -387 941 -353
rect 975 -387 1021 -353
rect 1055 -387 1101 -353
rect 1135 -387 1181 -353
rect 1215 -387 1261 -353
rect 1295 -387 1341 -353
rect 1375 -387 1421 -353
rect 1455 -387 1501 -353
rect 1535 -387 1581 -353
rect 1615 -387 1661 -353
rect 1695 -387 1741 -353
rect 1775 -387 1821 -353
rect 1855 -387 1901 -353
rect 1935 -387 1981 -353
rect 2015 -387 2061 -353
rect 2095 -387 2141 -353
rect 2175 -387 2221 -353
rect 2255 -387 2301 -353
rect 2335 -387 2381 -353
rect 2415 -387 2461 -353
rect 2495 -387 2541 -353
rect 2575 -387 2621 -353
rect 2655 -387 2701 -353
rect 2735 -387 2781 -353
rect 2815 -387 2861 -353
rect 2895 -387 2920 -353
rect -324 -411 2920 -387
<< via1 >>
rect 1080 721 1132 773
rect 1616 721 1668 773
rect -146 581 -94 633
rect 544 581 596 633
rect 2152 581 2204 633
rect 8 -233 60 -181
rect 276 -233 328 -181
rect 812 -233 864 -181
rect 1348 -233 1400 -181
rect 1884 -233 1936 -181
rect 2420 -233 2472 -181
rect 2688 -233 2740 -181
<< metal2 >>
rect 1074 777 1138 779
rect 1610 777 1674 779
rect 0 773 2748 777
rect 0 721 1080 773
rect 1132 721 1616 773
rect 1668 721 2748 773
rect 0 717 2748 721
rect 1074 715 1138 717
rect 1610 715 1674 717
rect -152 637 -88 639
rect 538 637 602 639
rect 2146 637 2210 639
rect -152 633 2748 637
rect -152 581 -146 633
rect -94 581 544 633
rect 596 581 2152 633
rect 2204 581 2748 633
rect -152 577 2748 581
rect -152 575 -88 577
rect 538 575 602 577
rect 2146 575 2210 577
rect 2 -177 66 -175
rect 270 -177 334 -175
rect 806 -177 870 -175
rect 1342 -177 1406 -175
rect 1878 -177 1942 -175
rect 2414 -177 2478 -175
rect 2682 -177 2746 -175
rect 0 -181 2748 -177
rect 0 -233 8 -181
rect 60 -233 276 -181
rect 328 -233 812 -181
rect 864 -233 1348 -181
rect 1400 -233 1884 -181
rect 1936 -233 2420 -181
rect 2472 -233 2688 -181
rect 2740 -233 2748 -181
rect 0 -237 2748 -233
rect 2 -239 66 -237
rect 270 -239 334 -237
rect 806 -239 870 -237
rect 1342 -239 1406 -237
rect 1878 -239 1942 -237
rect 2414 -239 2478 -237
rect 2682 -239 2746 -237
<< labels >>
rlabel metal2 2688 587 2728 627 0 D1
port 1 nsew
rlabel metal2 2688 727 2728 767 0 D2
port 2 nsew
rlabel metal2 2688 -227 2728 -187 0 S
port 3 nsew
rlabel metal1 -324 -411 2920 -329 0 B
port 4 nsew
<< end >>
