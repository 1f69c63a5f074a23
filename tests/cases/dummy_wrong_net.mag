magic
tech sky130A
magscale 1 2
timestamp 1797804907
<< checkpaint >>
rect -1581 -1671 3329 2011
<< mvnmos >>
rect 68 0 168 200
rect 236 0 336 200
rect 404 0 504 200
rect 572 0 672 200
rect 740 0 840 200
rect 908 0 1008 200
rect 1076 0 1176 200
rect 1244 0 1344 200
rect 1412 0 1512 200
rect 1580 0 1680 200
<< mvndiff >>
rect 0 157 68 200
rect 0 123 17 157
rect 51 123 68 157
rect 0 77 68 123
rect 0 43 17 77
rect 51 43 68 77
rect 0 0 68 43
rect 168 157 236 200
rect 168 123 185 157
rect 219 123 236 157
rect 168 77 236 123
rect 168 43 185 77
rect 219 43 236 77
rect 168 0 236 43
rect 336 157 404 200
rect 336 123 353 157
rect 387 123 404 157
rect 336 77 404 123
rect 336 43 353 77
rect 387 43 404 77
rect 336 0 404 43
rect 504 157 572 200
rect 504 123 521 157
rect 555 123 572 157
rect 504 77 572 123
rect 504 43 521 77
rect 555 43 572 77
rect 504 0 572 43
rect 672 157 740 200
rect 672 123 689 157
rect 723 123 740 157
rect 672 77 740 123
rect 672 43 689 77
rect 723 43 740 77
rect 672 0 740 43
rect 840 157 908 200
rect 840 123 857 157
rect 891 123 908 157
rect 840 77 908 123
rect 840 43 857 77
rect 891 43 908 77
rect 840 0 908 43
rect 1008 157 1076 200
rect 1008 123 1025 157
rect 1059 123 1076 157
rect 1008 77 1076 123
rect 1008 43 1025 77
rect 1059 43 1076 77
rect 1008 0 1076 43
rect 1176 157 1244 200
rect 1176 123 1193 157
rect 1227 123 1244 157
rect 1176 77 1244 123
rect 1176 43 1193 77
rect 1227 43 1244 77
rect 1176 0 1244 43
rect 1344 157 1412 200
rect 1344 123 1361 157
rect 1395 123 1412 157
rect 1344 77 1412 123
rect 1344 43 1361 77
rect 1395 43 1412 77
rect 1344 0 1412 43
rect 1512 157 1580 200
rect 1512 123 1529 157
rect 1563 123 1580 157
rect 1512 77 1580 123
rect 1512 43 1529 77
rect 1563 43 1580 77
rect 1512 0 1580 43
rect 1680 157 1748 200
rect 1680 123 1697 157
rect 1731 123 1748 157
rect 1680 77 1748 123
rect 1680 43 1697 77
rect 1731 43 1748 77
rect 1680 0 1748 43
<< mvndiffc >>
rect 17 123 51 157
rect 17 43 51 77
rect 185 123 219 157
rect 185 43 219 77
rect 353 123 387 157
rect 353 43 387 77
rect 521 123 555 157
rect 521 43 555 77
rect 689 123 723 157
rect 689 43 723 77
rect 857 123 891 157
rect 857 43 891 77
rect 1025 123 1059 157
rect 1025 43 1059 77
rect 1193 123 1227 157
rect 1193 43 1227 77
rect 1361 123 1395 157
rect 1361 43 1395 77
rect 1529 123 1563 157
rect 1529 43 1563 77
rect 1697 123 1731 157
rect 1697 43 1731 77
<< mvpsubdiff >>
rect -321 727 2069 751
rect -321 693 -283 727
rect -249 693 -203 727
rect -169 693 -123 727
rect -89 693 -43 727
rect -9 693 37 727
rect 71 693 117 727
rect 151 693 197 727
rect 231 693 277 727
rect 311 693 357 727
rect 391 693 437 727
rect 471 693 517 727
rect 551 693 597 727
rect 631 693 677 727
rect 711 693 757 727
rect 791 693 837 727
rect 871 693 917 727
rect 951 693 997 727
rect 1031 693 1077 727
rect 1111 693 1157 727
rect 1191 693 1237 727
rect 1271 693 1317 727
rect 1351 693 1397 727
rect 1431 693 1477 727
rect 1511 693 1557 727
rect 1591 693 1637 727
rect 1671 693 1717 727
rect 1751 693 1797 727
rect 1831 693 1877 727
rect 1911 693 1957 727
rect 1991 693 2069 727
rect -321 669 2069 693
rect -321 567 -239 669
rect -321 533 -297 567
rect -263 533 -239 567
rect -321 487 -239 533
rect -321 453 -297 487
rect -263 453 -239 487
rect -321 407 -239 453
rect -321 373 -297 407
rect -263 373 -239 407
rect -321 327 -239 373
rect -321 293 -297 327
rect -263 293 -239 327
rect 1987 567 2069 669
rect 1987 533 2011 567
rect 2045 533 2069 567
rect 1987 487 2069 533
rect 1987 453 2011 487
rect 2045 453 2069 487
rect 1987 407 2069 453
rect 1987 373 2011 407
rect 2045 373 2069 407
rect 1987 327 2069 373
rect -321 247 -239 293
rect -321 213 -297 247
rect -263 213 -239 247
rect -321 167 -239 213
rect 1987 293 2011 327
rect 2045 293 2069 327
rect 1987 247 2069 293
rect 1987 213 2011 247
rect 2045 213 2069 247
rect -321 133 -297 167
rect -263 133 -239 167
rect -321 87 -239 133
rect -321 53 -297 87
rect -263 53 -239 87
rect -321 7 -239 53
rect -321 -27 -297 7
rect -263 -27 -239 7
rect 1987 167 2069 213
rect 1987 133 2011 167
rect 2045 133 2069 167
rect 1987 87 2069 133
rect 1987 53 2011 87
rect 2045 53 2069 87
rect 1987 7 2069 53
rect -321 -73 -239 -27
rect -321 -107 -297 -73
rect -263 -107 -239 -73
rect -321 -153 -239 -107
rect 1987 -27 2011 7
rect 2045 -27 2069 7
rect 1987 -73 2069 -27
rect 1987 -107 2011 -73
rect 2045 -107 2069 -73
rect -321 -187 -297 -153
rect -263 -187 -239 -153
rect -321 -233 -239 -187
rect -321 -267 -297 -233
rect -263 -267 -239 -233
rect -321 -329 -239 -267
rect 1987 -153 2069 -107
rect 1987 -187 2011 -153
rect 2045 -187 2069 -153
rect 1987 -233 2069 -187
rect 1987 -267 2011 -233
rect 2045 -267 2069 -233
rect 1987 -329 2069 -267
rect -321 -353 2069 -329
rect -321 -387 -283 -353
rect -249 -387 -203 -353
rect -169 -387 -123 -353
rect -89 -387 -43 -353
rect -9 -387 37 -353
rect 71 -387 117 -353
rect 151 -387 197 -353
rect 231 -387 277 -353
rect 311 -387 357 -353
rect 391 -387 437 -353
rect 471 -387 517 -353
rect 551 -387 597 -353
rect 631 -387 677 -353
rect 711 -387 757 -353
rect 791 -387 837 -353
rect 871 -387 917 -353
rect 951 -387 997 -353
rect 1031 -387 1077 -353
rect 1111 -387 1157 -353
rect 1191 -387 1237 -353
rect 1271 -387 1317 -353
rect 1351 -387 1397 -353
rect 1431 -387 1477 -353
rect 1511 -387 1557 -353
rect 1591 -387 1637 -353
rect 1671 -387 1717 -353
rect 1751 -387 1797 -353
rect 1831 -387 1877 -353
rect 1911 -387 1957 -353
rect 1991 -387 2069 -353
rect -321 -411 2069 -387
<< mvpsubdiffcont >>
rect -283 693 -249 727
rect -203 693 -169 727
rect -123 693 -89 727
rect -43 693 -9 727
rect 37 693 71 727
rect 117 693 151 727
rect 197 693 231 727
rect 277 693 311 727
rect 357 693 391 727
rect 437 693 471 727
rect 517 693 551 727
rect 597 693 631 727
rect 677 693 711 727
rect 757 693 791 727
rect 837 693 871 727
rect 917 693 951 727
rect 997 693 1031 727
rect 1077 693 1111 727
rect 1157 693 1191 727
rect 1237 693 1271 727
rect 1317 693 1351 727
rect 1397 693 1431 727
rect 1477 693 1511 727
rect 1557 693 1591 727
rect 1637 693 1671 727
rect 1717 693 1751 727
rect 1797 693 1831 727
rect 1877 693 1911 727
rect 1957 693 1991 727
rect -297 533 -263 567
rect -297 453 -263 487
rect -297 373 -263 407
rect -297 293 -263 327
rect 2011 533 2045 567
rect 2011 453 2045 487
rect 2011 373 2045 407
rect -297 213 -263 247
rect 2011 293 2045 327
rect 2011 213 2045 247
rect -297 133 -263 167
rect -297 53 -263 87
rect -297 -27 -263 7
rect 2011 133 2045 167
rect 2011 53 2045 87
rect -297 -107 -263 -73
rect 2011 -27 2045 7
rect 2011 -107 2045 -73
rect -297 -187 -263 -153
rect -297 -267 -263 -233
rect 2011 -187 2045 -153
rect 2011 -267 2045 -233
rect -283 -387 -249 -353
rect -203 -387 -169 -353
rect -123 -387 -89 -353
rect -43 -387 -9 -353
rect 37 -387 71 -353
rect 117 -387 151 -353
rect 197 -387 231 -353
rect 277 -387 311 -353
rect 357 -387 391 -353
rect 437 -387 471 -353
rect 517 -387 551 -353
rect 597 -387 631 -353
rect 677 -387 711 -353
rect 757 -387 791 -353
rect 837 -387 871 -353
rect 917 -387 951 -353
rect 997 -387 1031 -353
rect 1077 -387 1111 -353
rect 1157 -387 1191 -353
rect 1237 -387 1271 -353
rect 1317 -387 1351 -353
rect 1397 -387 1431 -353
rect 1477 -387 1511 -353
rect 1557 -387 1591 -353
rect 1637 -387 1671 -353
rect 1717 -387 1751 -353
rect 1797 -387 1831 -353
rect 1877 -387 1911 -353
rect 1957 -387 1991 -353
<< poly >>
rect 236 297 336 313
rect 236 263 269 297
rect 303 263 336 297
rect 68 200 168 226
rect 236 200 336 263
rect 404 297 504 313
rect 404 263 437 297
rect 471 263 504 297
rect 404 200 504 263
rect 1244 297 1344 313
rect 1244 263 1277 297
rect 1311 263 1344 297
rect 572 200 672 226
rect 740 200 840 226
rect 908 200 1008 226
rect 1076 200 1176 226
rect 1244 200 1344 263
rect 1412 297 1512 313
rect 1412 263 1445 297
rect 1479 263 1512 297
rect 1412 200 1512 263
rect 1580 297 1680 313
rect 1580 263 1613 297
rect 1647 263 1680 297
rect 1580 200 1680 263
rect 68 -63 168 0
rect 236 -26 336 0
rect 404 -26 504 0
rect 68 -97 101 -63
rect 135 -97 168 -63
rect 68 -113 168 -97
rect 572 -63 672 0
rect 572 -97 605 -63
rect 639 -97 672 -63
rect 572 -113 672 -97
rect 740 -63 840 0
rect 740 -97 773 -63
rect 807 -97 840 -63
rect 740 -113 840 -97
rect 908 -63 1008 0
rect 908 -97 941 -63
rect 975 -97 1008 -63
rect 908 -113 1008 -97
rect 1076 -63 1176 0
rect 1244 -26 1344 0
rect 1412 -26 1512 0
rect 1580 -26 1680 0
rect 1076 -97 1109 -63
rect 1143 -97 1176 -63
rect 1076 -113 1176 -97
<< polycont >>
rect 269 263 303 297
rect 437 263 471 297
rect 1277 263 1311 297
rect 1445 263 1479 297
rect 1613 263 1647 297
rect 101 -97 135 -63
rect 605 -97 639 -63
rect 773 -97 807 -63
rect 941 -97 975 -63
rect 1109 -97 1143 -63
<< locali >>
rect -321 727 2069 751
rect -321 693 -283 727
rect -249 693 -243 727
rect -209 693 -203 727
rect -169 693 -163 727
rect -129 693 -123 727
rect -89 693 -83 727
rect -49 693 -43 727
rect -9 693 -3 727
rect 31 693 37 727
rect 71 693 77 727
rect 111 693 117 727
rect 151 693 157 727
rect 191 693 197 727
rect 231 693 237 727
rect 271 693 277 727
rect 311 693 317 727
rect 351 693 357 727
rect 391 693 397 727
rect 431 693 437 727
rect 471 693 477 727
rect 511 693 517 727
rect 551 693 557 727
rect 591 693 597 727
rect 631 693 637 727
rect 671 693 677 727
rect 711 693 717 727
rect 751 693 757 727
rect 791 693 797 727
rect 831 693 837 727
rect 871 693 877 727
rect 911 693 917 727
rect 951 693 957 727
rect 991 693 997 727
rect 1031 693 1037 727
rect 1071 693 1077 727
rect 1111 693 1117 727
rect 1151 693 1157 727
rect 1191 693 1197 727
rect 1231 693 1237 727
rect 1271 693 1277 727
rect 1311 693 1317 727
rect 1351 693 1357 727
rect 1391 693 1397 727
rect 1431 693 1437 727
rect 1471 693 1477 727
rect 1511 693 1517 727
rect 1551 693 1557 727
rect 1591 693 1597 727
rect 1631 693 1637 727
rect 1671 693 1677 727
rect 1711 693 1717 727
rect 1751 693 1757 727
rect 1791 693 1797 727
rect 1831 693 1837 727
rect 1871 693 1877 727
rect 1911 693 1917 727
rect 1951 693 1957 727
rect 1991 693 1997 727
rect 2031 693 2069 727
rect -321 669 2069 693
rect -321 607 -239 669
rect -321 573 -297 607
rect -263 573 -239 607
rect -321 567 -239 573
rect -321 533 -297 567
rect -263 533 -239 567
rect -321 527 -239 533
rect -321 493 -297 527
rect -263 493 -239 527
rect -321 487 -239 493
rect -321 453 -297 487
rect -263 453 -239 487
rect -321 447 -239 453
rect -321 413 -297 447
rect -263 413 -239 447
rect -321 407 -239 413
rect -321 373 -297 407
rect -263 373 -239 407
rect -321 367 -239 373
rect -321 333 -297 367
rect -263 333 -239 367
rect -321 327 -239 333
rect -321 293 -297 327
rect -263 293 -239 327
rect 1987 607 2069 669
rect 1987 573 2011 607
rect 2045 573 2069 607
rect 1987 567 2069 573
rect 1987 533 2011 567
rect 2045 533 2069 567
rect 1987 527 2069 533
rect 1987 493 2011 527
rect 2045 493 2069 527
rect 1987 487 2069 493
rect 1987 453 2011 487
rect 2045 453 2069 487
rect 1987 447 2069 453
rect 1987 413 2011 447
rect 2045 413 2069 447
rect 1987 407 2069 413
rect 1987 373 2011 407
rect 2045 373 2069 407
rect 1987 367 2069 373
rect 1987 333 2011 367
rect 2045 333 2069 367
rect 1987 327 2069 333
rect -321 287 -239 293
rect -321 253 -297 287
rect -263 253 -239 287
rect -103 263 269 297
rect 303 263 437 297
rect 471 263 1277 297
rect 1311 263 1445 297
rect 1479 263 1502 297
rect 1596 263 1613 297
rect 1647 263 1664 297
rect 1987 293 2011 327
rect 2045 293 2069 327
rect 1987 287 2069 293
rect -321 247 -239 253
rect -321 213 -297 247
rect -263 213 -239 247
rect -321 207 -239 213
rect -321 173 -297 207
rect -263 173 -239 207
rect 1987 253 2011 287
rect 2045 253 2069 287
rect 1987 247 2069 253
rect 1987 213 2011 247
rect 2045 213 2069 247
rect 1987 207 2069 213
rect -321 167 -239 173
rect -321 133 -297 167
rect -263 133 -239 167
rect -321 127 -239 133
rect -321 93 -297 127
rect -263 93 -239 127
rect -321 87 -239 93
rect -321 53 -297 87
rect -263 53 -239 87
rect -321 47 -239 53
rect -321 13 -297 47
rect -263 13 -239 47
rect -321 7 -239 13
rect -321 -27 -297 7
rect -263 -27 -239 7
rect 17 157 51 163
rect 17 117 51 123
rect 17 77 51 83
rect 17 -4 51 43
rect 185 157 219 163
rect 185 117 219 123
rect 185 77 219 83
rect 185 -4 219 43
rect 353 157 387 163
rect 353 117 387 123
rect 353 77 387 83
rect 353 -4 387 43
rect 521 157 555 163
rect 521 117 555 123
rect 521 77 555 83
rect 521 -4 555 43
rect 689 157 723 163
rect 689 117 723 123
rect 689 77 723 83
rect 689 -4 723 43
rect 857 157 891 163
rect 857 117 891 123
rect 857 77 891 83
rect 857 -4 891 43
rect 1025 157 1059 163
rect 1025 117 1059 123
rect 1025 77 1059 83
rect 1025 -4 1059 43
rect 1193 157 1227 163
rect 1193 117 1227 123
rect 1193 77 1227 83
rect 1193 -4 1227 43
rect 1361 157 1395 163
rect 1361 117 1395 123
rect 1361 77 1395 83
rect 1361 -4 1395 43
rect 1529 157 1563 163
rect 1529 117 1563 123
rect 1529 77 1563 83
rect 1529 -4 1563 43
rect 1697 157 1731 163
rect 1697 117 1731 123
rect 1697 77 1731 83
rect 1697 -4 1731 43
rect 1987 173 2011 207
rect 2045 173 2069 207
rect 1987 167 2069 173
rect 1987 133 2011 167
rect 2045 133 2069 167
rect 1987 127 2069 133
rect 1987 93 2011 127
rect 2045 93 2069 127
rect 1987 87 2069 93
rect 1987 53 2011 87
rect 2045 53 2069 87
rect 1987 47 2069 53
rect 1987 13 2011 47
rect 2045 13 2069 47
rect 1987 7 2069 13
rect -321 -33 -239 -27
rect -321 -67 -297 -33
rect -263 -67 -239 -33
rect 1987 -27 2011 7
rect 2045 -27 2069 7
rect 1987 -33 2069 -27
rect -321 -73 -239 -67
rect -321 -107 -297 -73
rect -263 -107 -239 -73
rect 84 -97 101 -63
rect 135 -97 605 -63
rect 639 -97 773 -63
rect 807 -97 941 -63
rect 975 -97 1109 -63
rect 1143 -97 1851 -63
rect 1987 -67 2011 -33
rect 2045 -67 2069 -33
rect 1987 -73 2069 -67
rect -321 -113 -239 -107
rect -321 -147 -297 -113
rect -263 -147 -239 -113
rect -321 -153 -239 -147
rect -321 -187 -297 -153
rect -263 -187 -239 -153
rect -321 -193 -239 -187
rect -321 -227 -297 -193
rect -263 -227 -239 -193
rect -321 -233 -239 -227
rect -321 -267 -297 -233
rect -263 -267 -239 -233
rect -321 -329 -239 -267
rect 1987 -107 2011 -73
rect 2045 -107 2069 -73
rect 1987 -113 2069 -107
rect 1987 -147 2011 -113
rect 2045 -147 2069 -113
rect 1987 -153 2069 -147
rect 1987 -187 2011 -153
rect 2045 -187 2069 -153
rect 1987 -193 2069 -187
rect 1987 -227 2011 -193
rect 2045 -227 2069 -193
rect 1987 -233 2069 -227
rect 1987 -267 2011 -233
rect 2045 -267 2069 -233
rect 1987 -329 2069 -267
rect -321 -353 2069 -329
rect -321 -387 -283 -353
rect -249 -387 -243 -353
rect -209 -387 -203 -353
rect -169 -387 -163 -353
rect -129 -387 -123 -353
rect -89 -387 -83 -353
rect -49 -387 -43 -353
rect -9 -387 -3 -353
rect 31 -387 37 -353
rect 71 -387 77 -353
rect 111 -387 117 -353
rect 151 -387 157 -353
rect 191 -387 197 -353
rect 231 -387 237 -353
rect 271 -387 277 -353
rect 311 -387 317 -353
rect 351 -387 357 -353
rect 391 -387 397 -353
rect 431 -387 437 -353
rect 471 -387 477 -353
rect 511 -387 517 -353
rect 551 -387 557 -353
rect 591 -387 597 -353
rect 631 -387 637 -353
rect 671 -387 677 -353
rect 711 -387 717 -353
rect 751 -387 757 -353
rect 791 -387 797 -353
rect 831 -387 837 -353
rect 871 -387 877 -353
rect 911 -387 917 -353
rect 951 -387 957 -353
rect 991 -387 997 -353
rect 1031 -387 1037 -353
rect 1071 -387 1077 -353
rect 1111 -387 1117 -353
rect 1151 -387 1157 -353
rect 1191 -387 1197 -353
rect 1231 -387 1237 -353
rect 1271 -387 1277 -353
rect 1311 -387 1317 -353
rect 1351 -387 1357 -353
rect 1391 -387 1397 -353
rect 1431 -387 1437 -353
rect 1471 -387 1477 -353
rect 1511 -387 1517 -353
rect 1551 -387 1557 -353
rect 1591 -387 1597 -353
rect 1631 -387 1637 -353
rect 1671 -387 1677 -353
rect 1711 -387 1717 -353
rect 1751 -387 1757 -353
rect 1791 -387 1797 -353
rect 1831 -387 1837 -353
rect 1871 -387 1877 -353
rect 1911 -387 1917 -353
rect 1951 -387 1957 -353
rect 1991 -387 1997 -353
rect 2031 -387 2069 -353
rect -321 -411 2069 -387
<< viali >>
rect -243 693 -209 727
rect -163 693 -129 727
rect -83 693 -49 727
rect -3 693 31 727
rect 77 693 111 727
rect 157 693 191 727
rect 237 693 271 727
rect 317 693 351 727
rect 397 693 431 727
rect 477 693 511 727
rect 557 693 591 727
rect 637 693 671 727
rect 717 693 751 727
rect 797 693 831 727
rect 877 693 911 727
rect 957 693 991 727
rect 1037 693 1071 727
rect 1117 693 1151 727
rect 1197 693 1231 727
rect 1277 693 1311 727
rect 1357 693 1391 727
rect 1437 693 1471 727
rect 1517 693 1551 727
rect 1597 693 1631 727
rect 1677 693 1711 727
rect 1757 693 1791 727
rect 1837 693 1871 727
rect 1917 693 1951 727
rect 1997 693 2031 727
rect -297 573 -263 607
rect -297 493 -263 527
rect -297 413 -263 447
rect -297 333 -263 367
rect 2011 573 2045 607
rect 2011 493 2045 527
rect 2011 413 2045 447
rect 2011 333 2045 367
rect -297 253 -263 287
rect -137 263 -103 297
rect 1613 263 1647 297
rect -297 173 -263 207
rect 2011 253 2045 287
rect -297 93 -263 127
rect -297 13 -263 47
rect 17 163 51 197
rect 17 83 51 117
rect 185 163 219 197
rect 185 83 219 117
rect 353 163 387 197
rect 353 83 387 117
rect 521 163 555 197
rect 521 83 555 117
rect 689 163 723 197
rect 689 83 723 117
rect 857 163 891 197
rect 857 83 891 117
rect 1025 163 1059 197
rect 1025 83 1059 117
rect 1193 163 1227 197
rect 1193 83 1227 117
rect 1361 163 1395 197
rect 1361 83 1395 117
rect 1529 163 1563 197
rect 1529 83 1563 117
rect 1697 163 1731 197
rect 1697 83 1731 117
rect 2011 173 2045 207
rect 2011 93 2045 127
rect 2011 13 2045 47
rect -297 -67 -263 -33
rect 1851 -97 1885 -63
rect 2011 -67 2045 -33
rect -297 -147 -263 -113
rect -297 -227 -263 -193
rect 2011 -147 2045 -113
rect 2011 -227 2045 -193
rect -243 -387 -209 -353
rect -163 -387 -129 -353
rect -83 -387 -49 -353
rect -3 -387 31 -353
rect 77 -387 111 -353
rect 157 -387 191 -353
rect 237 -387 271 -353
rect 317 -387 351 -353
rect 397 -387 431 -353
rect 477 -387 511 -353
rect 557 -387 591 -353
rect 637 -387 671 -353
rect 717 -387 751 -353
rect 797 -387 831 -353
rect 877 -387 911 -353
rect 957 -387 991 -353
rect 1037 -387 1071 -353
rect 1117 -387 1151 -353
rect 1197 -387 1231 -353
rect 1277 -387 1311 -353
rect 1357 -387 1391 -353
rect 1437 -387 1471 -353
rect 1517 -387 1551 -353
rect 1597 -387 1631 -353
rect 1677 -387 1711 -353
rect 1757 -387 1791 -353
rect 1837 -387 1871 -353
rect 1917 -387 1951 -353
rect 1997 -387 2031 -353
<< metal1 >>
rect -321 727 2069 751
rect -321 693 -243 727
rect -209 693 -163 727
rect -129 693 -83 727
rect -49 693 -3 727
rect 31 693 77 727
rect 111 693 157 727
rect 191 693 237 727
rect 271 693 317 727
rect 351 693 397 727
rect 431 693 477 727
rect 511 693 557 727
rect 591 693 637 727
rect 671 693 717 727
rect 751 693 797 727
rect 831 693 877 727
rect 911 693 957 727
rect 991 693 1037 727
rect 1071 693 1117 727
rect 1151 693 1197 727
rect 1231 693 1277 727
rect 1311 693 1357 727
rect 1391 693 1437 727
rect 1471 693 1517 727
rect 1551 693 1597 727
rect 1631 693 1677 727
rect 1711 693 1757 727
rect 1791 693 1837 727
rect 1871 693 1917 727
rect 1951 693 1997 727
rect 2031 693 2069 727
rect -321 669 2069 693
rect -321 607 -239 669
rect -321 573 -297 607
rect -263 573 -239 607
rect 1987 607 2069 669
rect -321 527 -239 573
rect -321 493 -297 527
rect -263 493 -239 527
rect 674 573 738 579
rect 674 521 680 573
rect 732 521 738 573
rect 674 515 738 521
rect 1010 573 1074 579
rect 1010 521 1016 573
rect 1068 521 1074 573
rect 1010 515 1074 521
rect 1987 573 2011 607
rect 2045 573 2069 607
rect 1987 527 2069 573
rect -321 447 -239 493
rect -321 413 -297 447
rect -263 413 -239 447
rect -321 367 -239 413
rect 338 433 402 439
rect 338 381 344 433
rect 396 381 402 433
rect 338 375 402 381
rect -321 333 -297 367
rect -263 333 -239 367
rect -321 287 -239 333
rect -321 253 -297 287
rect -263 253 -239 287
rect -321 207 -239 253
rect -149 297 -91 309
rect -149 263 -137 297
rect -103 263 -91 297
rect -149 251 -91 263
rect -321 173 -297 207
rect -263 173 -239 207
rect -321 127 -239 173
rect -321 93 -297 127
rect -263 93 -239 127
rect -321 47 -239 93
rect -321 13 -297 47
rect -263 13 -239 47
rect -321 -33 -239 13
rect -321 -67 -297 -33
rect -263 -67 -239 -33
rect 11 197 57 309
rect 11 163 17 197
rect 51 163 57 197
rect 11 117 57 163
rect 11 83 17 117
rect 51 83 57 117
rect 11 -51 57 83
rect 179 197 225 309
rect 179 163 185 197
rect 219 163 225 197
rect 179 117 225 163
rect 179 83 185 117
rect 219 83 225 117
rect -321 -113 -239 -67
rect 5 -63 147 -51
rect 5 -97 101 -63
rect 135 -97 147 -63
rect 5 -109 147 -97
rect -321 -147 -297 -113
rect -263 -147 -239 -113
rect -321 -193 -239 -147
rect 11 -175 57 -109
rect 179 -175 225 83
rect 347 197 393 375
rect 347 163 353 197
rect 387 163 393 197
rect 347 117 393 163
rect 347 83 353 117
rect 387 83 393 117
rect 347 71 393 83
rect 515 197 561 309
rect 515 163 521 197
rect 555 163 561 197
rect 515 117 561 163
rect 515 83 521 117
rect 555 83 561 117
rect 515 -175 561 83
rect 683 197 729 515
rect 683 163 689 197
rect 723 163 729 197
rect 683 117 729 163
rect 683 83 689 117
rect 723 83 729 117
rect 683 71 729 83
rect 851 197 897 309
rect 851 163 857 197
rect 891 163 897 197
rect 851 117 897 163
rect 851 83 857 117
rect 891 83 897 117
rect 851 -175 897 83
rect 1019 197 1065 515
rect 1987 493 2011 527
rect 2045 493 2069 527
rect 1987 447 2069 493
rect 1346 433 1410 439
rect 1346 381 1352 433
rect 1404 381 1410 433
rect 1346 375 1410 381
rect 1987 413 2011 447
rect 2045 413 2069 447
rect 1019 163 1025 197
rect 1059 163 1065 197
rect 1019 117 1065 163
rect 1019 83 1025 117
rect 1059 83 1065 117
rect 1019 71 1065 83
rect 1187 197 1233 309
rect 1187 163 1193 197
rect 1227 163 1233 197
rect 1187 117 1233 163
rect 1187 83 1193 117
rect 1227 83 1233 117
rect 1187 -175 1233 83
rect 1355 197 1401 375
rect 1987 367 2069 413
rect 1987 333 2011 367
rect 2045 333 2069 367
rect 1355 163 1361 197
rect 1395 163 1401 197
rect 1355 117 1401 163
rect 1355 83 1361 117
rect 1395 83 1401 117
rect 1355 71 1401 83
rect 1523 197 1569 309
rect 1601 297 1743 309
rect 1601 263 1613 297
rect 1647 263 1743 297
rect 1601 251 1743 263
rect 1987 287 2069 333
rect 1987 253 2011 287
rect 2045 253 2069 287
rect 1523 163 1529 197
rect 1563 163 1569 197
rect 1523 117 1569 163
rect 1523 83 1529 117
rect 1563 83 1569 117
rect 1523 -175 1569 83
rect 1691 197 1737 251
rect 1691 163 1697 197
rect 1731 163 1737 197
rect 1691 117 1737 163
rect 1691 83 1697 117
rect 1731 83 1737 117
rect 1691 -175 1737 83
rect 1987 207 2069 253
rect 1987 173 2011 207
rect 2045 173 2069 207
rect 1987 127 2069 173
rect 1987 93 2011 127
rect 2045 93 2069 127
rect 1987 47 2069 93
rect 1987 13 2011 47
rect 2045 13 2069 47
rect 1987 -33 2069 13
rect 1839 -63 1897 -51
rect 1839 -97 1851 -63
rect 1885 -97 1897 -63
rect 1839 -109 1897 -97
rect 1987 -67 2011 -33
rect 2045 -67 2069 -33
rect 1987 -113 2069 -67
rect 1987 -147 2011 -113
rect 2045 -147 2069 -113
rect -321 -227 -297 -193
rect -263 -227 -239 -193
rect -321 -329 -239 -227
rect 2 -181 66 -175
rect 2 -233 8 -181
rect 60 -233 66 -181
rect 2 -239 66 -233
rect 170 -181 234 -175
rect 170 -233 176 -181
rect 228 -233 234 -181
rect 170 -239 234 -233
rect 506 -181 570 -175
rect 506 -233 512 -181
rect 564 -233 570 -181
rect 506 -239 570 -233
rect 842 -181 906 -175
rect 842 -233 848 -181
rect 900 -233 906 -181
rect 842 -239 906 -233
rect 1178 -181 1242 -175
rect 1178 -233 1184 -181
rect 1236 -233 1242 -181
rect 1178 -239 1242 -233
rect 1514 -181 1578 -175
rect 1514 -233 1520 -181
rect 1572 -233 1578 -181
rect 1514 -239 1578 -233
rect 1682 -181 1746 -175
rect 1682 -233 1688 -181
rect 1740 -233 1746 -181
rect 1682 -239 1746 -233
rect 1987 -193 2069 -147
rect 1987 -227 2011 -193
rect 2045 -227 2069 -193
rect 1987 -329 2069 -227
rect -321 -353 2069 -329
rect -321 -387 -243 -353
rect -209 -387 -163 -353
rect -129 -387 -83 -353
rect -49 -387 -3 -353
rect 31 -387 77 -353
rect 111 -387 157 -353
rect 191 -387 237 -353
rect 271 -387 317 -353
rect 351 -387 397 -353
rect 431 -387 477 -353
rect 511 -387 557 -353
rect 591 -387 637 -353
rect 671 -387 717 -353
rect 751 -387 797 -353
rect 831 -387 877 -353
rect 911 -387 957 -353
rect 991 -387 1037 -353
rect 1071 -387 1117 -353
rect 1151 -387 1197 -353
rect 1231 -387 1277 -353
rect 1311 -387 1357 -353
rect 1391 -387 1437 -353
rect 1471 -387 1517 -353
rect 1551 -387 1597 -353
rect 1631 -387 1677 -353
rect 1711 -387 1757 -353
rect 1791 -387 1837 -353
rect 1871 -387 1917 -353
rect 1951 -387 1997 -353
rect 2031 -387 2069 -353
rect -321 -411 2069 -387
<< via1 >>
rect 680 521 732 573
rect 1016 521 1068 573
rect 344 381 396 433
rect 1352 381 1404 433
rect 8 -233 60 -181
rect 176 -233 228 -181
rect 512 -233 564 -181
rect 848 -233 900 -181
rect 1184 -233 1236 -181
rect 1520 -233 1572 -181
rect 1688 -233 1740 -181
<< metal2 >>
rect 674 577 738 579
rect 1010 577 1074 579
rect 0 573 1748 577
rect 0 521 680 573
rect 732 521 1016 573
rect 1068 521 1748 573
rect 0 517 1748 521
rect 674 515 738 517
rect 1010 515 1074 517
rect 338 437 402 439
rect 1346 437 1410 439
rect 0 433 1748 437
rect 0 381 344 433
rect 396 381 1352 433
rect 1404 381 1748 433
rect 0 377 1748 381
rect 338 375 402 377
rect 1346 375 1410 377
rect 2 -177 66 -175
rect 170 -177 234 -175
rect 506 -177 570 -175
rect 842 -177 906 -175
rect 1178 -177 1242 -175
rect 1514 -177 1578 -175
rect 1682 -177 1746 -175
rect 0 -181 1748 -177
rect 0 -233 8 -181
rect 60 -233 176 -181
rect 228 -233 512 -181
rect 564 -233 848 -181
rect 900 -233 1184 -181
rect 1236 -233 1520 -181
rect 1572 -233 1688 -181
rect 1740 -233 1748 -181
rect 0 -237 1748 -233
rect 2 -239 66 -237
rect 170 -239 234 -237
rect 506 -239 570 -237
rect 842 -239 906 -237
rect 1178 -239 1242 -237
rect 1514 -239 1578 -237
rect 1682 -239 1746 -237
<< labels >>
rlabel metal1 -149 251 -91 309 0 GA
port 1 nsew
rlabel metal1 1839 -109 1897 -51 0 GB
port 2 nsew
rlabel metal2 1358 387 1398 427 0 DA
port 3 nsew
rlabel metal2 1022 527 1062 567 0 DB
port 4 nsew
rlabel metal2 0 -227 40 -187 0 S
port 5 nsew
rlabel metal1 -321 -411 2069 -329 0 B
port 6 nsew
<< end >>
