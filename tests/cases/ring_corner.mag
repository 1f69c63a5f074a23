magic
tech sky130A
magscale 1 2
timestamp 1797793677
<< checkpaint >>
rect -1542 -1542 1946 1742
<< mvnmos >>
rect 68 0 168 200
rect 236 0 336 200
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
<< mvndiffc >>
rect 17 123 51 157
rect 17 43 51 77
rect 185 123 219 157
rect 185 43 219 77
rect 353 123 387 157
rect 353 43 387 77
<< mvpsubdiff >>
rect -282 458 686 482
rect -282 424 -155 458
rect -121 424 -75 458
rect -41 424 5 458
rect 39 424 85 458
rect 119 424 165 458
rect 199 424 245 458
rect 279 424 325 458
rect 359 424 405 458
rect 439 424 485 458
rect 519 424 686 458
rect -282 400 686 424
rect -282 297 -200 400
rect -282 263 -258 297
rect -224 263 -200 297
rect -282 217 -200 263
rect 604 297 686 400
rect 604 263 628 297
rect 662 263 686 297
rect -282 183 -258 217
rect -224 183 -200 217
rect 604 217 686 263
rect -282 137 -200 183
rect -282 103 -258 137
rect -224 103 -200 137
rect -282 57 -200 103
rect -282 23 -258 57
rect -224 23 -200 57
rect -282 -23 -200 23
rect 604 183 628 217
rect 662 183 686 217
rect 604 137 686 183
rect 604 103 628 137
rect 662 103 686 137
rect 604 57 686 103
rect 604 23 628 57
rect 662 23 686 57
rect -282 -57 -258 -23
rect -224 -57 -200 -23
rect 604 -23 686 23
rect -282 -103 -200 -57
rect -282 -137 -258 -103
rect -224 -137 -200 -103
rect -282 -200 -200 -137
rect 604 -57 628 -23
rect 662 -57 686 -23
rect 604 -103 686 -57
rect 604 -137 628 -103
rect 662 -137 686 -103
rect 604 -200 686 -137
rect -282 -224 604 -200
rect -282 -258 -155 -224
rect -121 -258 -75 -224
rect -41 -258 5 -224
rect 39 -258 85 -224
rect 119 -258 165 -224
rect 199 -258 245 -224
rect 279 -258 325 -224
rect 359 -258 405 -224
rect 439 -258 485 -224
rect 519 -258 604 -224
rect -282 -282 604 -258
<< mvpsubdiffcont >>
rect -155 424 -121 458
rect -75 424 -41 458
rect 5 424 39 458
rect 85 424 119 458
rect 165 424 199 458
rect 245 424 279 458
rect 325 424 359 458
rect 405 424 439 458
rect 485 424 519 458
rect -258 263 -224 297
rect 628 263 662 297
rect -258 183 -224 217
rect -258 103 -224 137
rect -258 23 -224 57
rect 628 183 662 217
rect 628 103 662 137
rect 628 23 662 57
rect -258 -57 -224 -23
rect -258 -137 -224 -103
rect 628 -57 662 -23
rect 628 -137 662 -103
rect -155 -258 -121 -224
rect -75 -258 -41 -224
rect 5 -258 39 -224
rect 85 -258 119 -224
rect 165 -258 199 -224
rect 245 -258 279 -224
rect 325 -258 359 -224
rect 405 -258 439 -224
rect 485 -258 519 -224
<< poly >>
rect 68 200 168 226
rect 236 200 336 226
rect 68 -26 168 0
rect 236 -26 336 0
<< locali >>
rect -282 458 686 482
rect -282 424 -155 458
rect -121 424 -115 458
rect -81 424 -75 458
rect -41 424 -35 458
rect -1 424 5 458
rect 39 424 45 458
rect 79 424 85 458
rect 119 424 125 458
rect 159 424 165 458
rect 199 424 205 458
rect 239 424 245 458
rect 279 424 285 458
rect 319 424 325 458
rect 359 424 365 458
rect 399 424 405 458
rect 439 424 445 458
rect 479 424 485 458
rect 519 424 525 458
rect 559 424 686 458
rect -282 400 686 424
rect -282 337 -200 400
rect -282 303 -258 337
rect -224 303 -200 337
rect -282 297 -200 303
rect -282 263 -258 297
rect -224 263 -200 297
rect -282 257 -200 263
rect -282 223 -258 257
rect -224 223 -200 257
rect -282 217 -200 223
rect -282 183 -258 217
rect -224 183 -200 217
rect 604 337 686 400
rect 604 303 628 337
rect 662 303 686 337
rect 604 297 686 303
rect 604 263 628 297
rect 662 263 686 297
rect 604 257 686 263
rect 604 223 628 257
rect 662 223 686 257
rect 604 217 686 223
rect -282 177 -200 183
rect -282 143 -258 177
rect -224 143 -200 177
rect -282 137 -200 143
rect -282 103 -258 137
rect -224 103 -200 137
rect -282 97 -200 103
rect -282 63 -258 97
rect -224 63 -200 97
rect -282 57 -200 63
rect -282 23 -258 57
rect -224 23 -200 57
rect -282 17 -200 23
rect -282 -17 -258 17
rect -224 -17 -200 17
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
rect 604 183 628 217
rect 662 183 686 217
rect 604 177 686 183
rect 604 143 628 177
rect 662 143 686 177
rect 604 137 686 143
rect 604 103 628 137
rect 662 103 686 137
rect 604 97 686 103
rect 604 63 628 97
rect 662 63 686 97
rect 604 57 686 63
rect 604 23 628 57
rect 662 23 686 57
rect 604 17 686 23
rect -282 -23 -200 -17
rect -282 -57 -258 -23
rect -224 -57 -200 -23
rect -282 -63 -200 -57
rect -282 -97 -258 -63
rect -224 -97 -200 -63
rect -282 -103 -200 -97
rect -282 -137 -258 -103
rect -224 -137 -200 -103
rect -282 -200 -200 -137
rect 604 -17 628 17
rect 662 -17 686 17
rect 604 -23 686 -17
rect 604 -57 628 -23
rect 662 -57 686 -23
rect 604 -63 686 -57
rect 604 -97 628 -63
rect 662 -97 686 -63
rect 604 -103 686 -97
rect 604 -137 628 -103
rect 662 -137 686 -103
rect 604 -200 686 -137
rect -282 -224 686 -200
rect -282 -258 -155 -224
rect -121 -258 -115 -224
rect -81 -258 -75 -224
rect -41 -258 -35 -224
rect -1 -258 5 -224
rect 39 -258 45 -224
rect 79 -258 85 -224
rect 119 -258 125 -224
rect 159 -258 165 -224
rect 199 -258 205 -224
rect 239 -258 245 -224
rect 279 -258 285 -224
rect 319 -258 325 -224
rect 359 -258 365 -224
rect 399 -258 405 -224
rect 439 -258 445 -224
rect 479 -258 485 -224
rect 519 -258 525 -224
rect 559 -258 686 -224
rect -282 -282 686 -258
<< viali >>
rect -115 424 -81 458
rect -35 424 -1 458
rect 45 424 79 458
rect 125 424 159 458
rect 205 424 239 458
rect 285 424 319 458
rect 365 424 399 458
rect 445 424 479 458
rect 525 424 559 458
rect -258 303 -224 337
rect -258 223 -224 257
rect 628 303 662 337
rect 628 223 662 257
rect -258 143 -224 177
rect -258 63 -224 97
rect -258 -17 -224 17
rect 17 163 51 197
rect 17 83 51 117
rect 185 163 219 197
rect 185 83 219 117
rect 353 163 387 197
rect 353 83 387 117
rect 628 143 662 177
rect 628 63 662 97
rect -258 -97 -224 -63
rect 628 -17 662 17
rect 628 -97 662 -63
rect -115 -258 -81 -224
rect -35 -258 -1 -224
rect 45 -258 79 -224
rect 125 -258 159 -224
rect 205 -258 239 -224
rect 285 -258 319 -224
rect 365 -258 399 -224
rect 445 -258 479 -224
rect 525 -258 559 -224
<< metal1 >>
rect -282 458 686 482
rect -282 424 -115 458
rect -81 424 -35 458
rect -1 424 45 458
rect 79 424 125 458
rect 159 424 205 458
rect 239 424 285 458
rect 319 424 365 458
rect 399 424 445 458
rect 479 424 525 458
rect 559 424 686 458
rect -282 400 686 424
rect -282 337 -200 400
rect -282 303 -258 337
rect -224 303 -200 337
rect -282 257 -200 303
rect -282 223 -258 257
rect -224 223 -200 257
rect -282 177 -200 223
rect 604 337 686 400
rect 604 303 628 337
rect 662 303 686 337
rect 604 257 686 303
rect 604 223 628 257
rect 662 223 686 257
rect -282 143 -258 177
rect -224 143 -200 177
rect 604 177 686 223
rect -282 97 -200 143
rect 604 143 628 177
rect 662 143 686 177
rect -282 63 -258 97
rect -224 63 -200 97
rect 604 97 686 143
rect -282 17 -200 63
rect -282 -17 -258 17
rect -224 -17 -200 17
rect -282 -63 -200 -17
rect -282 -97 -258 -63
rect -224 -97 -200 -63
rect -282 -200 -200 -97
rect 604 63 628 97
rect 662 63 686 97
rect 604 17 686 63
rect 604 -17 628 17
rect 662 -17 686 17
rect 604 -63 686 -17
rect 604 -97 628 -63
rect 662 -97 686 -63
rect 604 -200 686 -97
rect -282 -224 686 -200
rect -282 -258 -115 -224
rect -81 -258 -35 -224
rect -1 -258 45 -224
rect 79 -258 125 -224
rect 159 -258 205 -224
rect 239 -258 285 -224
rect 319 -258 365 -224
rect 399 -258 445 -224
rect 479 -258 525 -224
rect 559 -258 686 -224
rect -282 -282 686 -258
<< labels >>
rlabel metal1 -282 400 -200 482 0 B
port 1 nsew
<< end >>
