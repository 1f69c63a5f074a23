magic
tech sky130A
magscale 1 2
timestamp 1797793676
<< checkpaint >>
rect -586 1837 2334 1839
rect -1260 1569 3008 1837
rect -1409 1209 3008 1569
rect -1409 -1009 3157 1209
rect -1260 -1369 3157 -1009
rect -1260 -1497 3008 -1369
rect -1258 -1499 3006 -1497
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
rect -103 263 269 297
rect 303 263 437 297
rect 471 263 1277 297
rect 1311 263 1445 297
rect 1479 263 1502 297
rect 1596 263 1613 297
rect 1647 263 1664 297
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
rect 84 -97 101 -63
rect 135 -97 152 -63
rect 582 -97 605 -63
rect 639 -97 773 -63
rect 807 -97 941 -63
rect 975 -97 1109 -63
rect 1143 -97 1851 -63
<< viali >>
rect -137 263 -103 297
rect 1613 263 1647 297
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
rect 101 -97 135 -63
rect 1851 -97 1885 -63
<< metal1 >>
rect 674 573 738 579
rect 674 521 680 573
rect 732 521 738 573
rect 674 515 738 521
rect 1010 573 1074 579
rect 1010 521 1016 573
rect 1068 521 1074 573
rect 1010 515 1074 521
rect 338 433 402 439
rect 338 381 344 433
rect 396 381 402 433
rect 338 375 402 381
rect -149 297 -91 309
rect -149 263 -137 297
rect -103 263 -91 297
rect -149 251 -91 263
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
rect 5 -63 147 -51
rect 5 -97 101 -63
rect 135 -97 147 -63
rect 5 -109 147 -97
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
rect 1346 433 1410 439
rect 1346 381 1352 433
rect 1404 381 1410 433
rect 1346 375 1410 381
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
rect 1839 -63 1897 -51
rect 1839 -97 1851 -63
rect 1885 -97 1897 -63
rect 1839 -109 1897 -97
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
<< end >>
