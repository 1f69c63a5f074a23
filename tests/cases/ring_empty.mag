magic
tech sky130A
magscale 1 2
timestamp 1797793677
<< checkpaint >>
rect -1342 -1342 2142 1942
<< mvpsubdiff >>
rect -82 658 882 682
rect -82 624 -37 658
rect -3 624 43 658
rect 77 624 123 658
rect 157 624 203 658
rect 237 624 283 658
rect 317 624 363 658
rect 397 624 443 658
rect 477 624 523 658
rect 557 624 603 658
rect 637 624 683 658
rect 717 624 763 658
rect 797 624 882 658
rect -82 600 882 624
rect -82 497 0 600
rect -82 463 -58 497
rect -24 463 0 497
rect -82 417 0 463
rect -82 383 -58 417
rect -24 383 0 417
rect -82 337 0 383
rect -82 303 -58 337
rect -24 303 0 337
rect -82 257 0 303
rect -82 223 -58 257
rect -24 223 0 257
rect -82 177 0 223
rect -82 143 -58 177
rect -24 143 0 177
rect -82 97 0 143
rect -82 63 -58 97
rect -24 63 0 97
rect -82 0 0 63
rect 800 497 882 600
rect 800 463 824 497
rect 858 463 882 497
rect 800 417 882 463
rect 800 383 824 417
rect 858 383 882 417
rect 800 337 882 383
rect 800 303 824 337
rect 858 303 882 337
rect 800 257 882 303
rect 800 223 824 257
rect 858 223 882 257
rect 800 177 882 223
rect 800 143 824 177
rect 858 143 882 177
rect 800 97 882 143
rect 800 63 824 97
rect 858 63 882 97
rect 800 0 882 63
rect -82 -24 882 0
rect -82 -58 -37 -24
rect -3 -58 43 -24
rect 77 -58 123 -24
rect 157 -58 203 -24
rect 237 -58 283 -24
rect 317 -58 363 -24
rect 397 -58 443 -24
rect 477 -58 523 -24
rect 557 -58 603 -24
rect 637 -58 683 -24
rect 717 -58 763 -24
rect 797 -58 882 -24
rect -82 -82 882 -58
<< mvpsubdiffcont >>
rect -37 624 -3 658
rect 43 624 77 658
rect 123 624 157 658
rect 203 624 237 658
rect 283 624 317 658
rect 363 624 397 658
rect 443 624 477 658
rect 523 624 557 658
rect 603 624 637 658
rect 683 624 717 658
rect 763 624 797 658
rect -58 463 -24 497
rect -58 383 -24 417
rect -58 303 -24 337
rect -58 223 -24 257
rect -58 143 -24 177
rect -58 63 -24 97
rect 824 463 858 497
rect 824 383 858 417
rect 824 303 858 337
rect 824 223 858 257
rect 824 143 858 177
rect 824 63 858 97
rect -37 -58 -3 -24
rect 43 -58 77 -24
rect 123 -58 157 -24
rect 203 -58 237 -24
rect 283 -58 317 -24
rect 363 -58 397 -24
rect 443 -58 477 -24
rect 523 -58 557 -24
rect 603 -58 637 -24
rect 683 -58 717 -24
rect 763 -58 797 -24
<< locali >>
rect -82 658 882 682
rect -82 624 -37 658
rect -3 624 3 658
rect 37 624 43 658
rect 77 624 83 658
rect 117 624 123 658
rect 157 624 163 658
rect 197 624 203 658
rect 237 624 243 658
rect 277 624 283 658
rect 317 624 323 658
rect 357 624 363 658
rect 397 624 403 658
rect 437 624 443 658
rect 477 624 483 658
rect 517 624 523 658
rect 557 624 563 658
rect 597 624 603 658
rect 637 624 643 658
rect 677 624 683 658
rect 717 624 723 658
rect 757 624 763 658
rect 797 624 803 658
rect 837 624 882 658
rect -82 600 882 624
rect -82 537 0 600
rect -82 503 -58 537
rect -24 503 0 537
rect -82 497 0 503
rect -82 463 -58 497
rect -24 463 0 497
rect -82 457 0 463
rect -82 423 -58 457
rect -24 423 0 457
rect -82 417 0 423
rect -82 383 -58 417
rect -24 383 0 417
rect -82 377 0 383
rect -82 343 -58 377
rect -24 343 0 377
rect -82 337 0 343
rect -82 303 -58 337
rect -24 303 0 337
rect -82 297 0 303
rect -82 263 -58 297
rect -24 263 0 297
rect -82 257 0 263
rect -82 223 -58 257
rect -24 223 0 257
rect -82 217 0 223
rect -82 183 -58 217
rect -24 183 0 217
rect -82 177 0 183
rect -82 143 -58 177
rect -24 143 0 177
rect -82 137 0 143
rect -82 103 -58 137
rect -24 103 0 137
rect -82 97 0 103
rect -82 63 -58 97
rect -24 63 0 97
rect -82 0 0 63
rect 800 537 882 600
rect 800 503 824 537
rect 858 503 882 537
rect 800 497 882 503
rect 800 463 824 497
rect 858 463 882 497
rect 800 457 882 463
rect 800 423 824 457
rect 858 423 882 457
rect 800 417 882 423
rect 800 383 824 417
rect 858 383 882 417
rect 800 377 882 383
rect 800 343 824 377
rect 858 343 882 377
rect 800 337 882 343
rect 800 303 824 337
rect 858 303 882 337
rect 800 297 882 303
rect 800 263 824 297
rect 858 263 882 297
rect 800 257 882 263
rect 800 223 824 257
rect 858 223 882 257
rect 800 217 882 223
rect 800 183 824 217
rect 858 183 882 217
rect 800 177 882 183
rect 800 143 824 177
rect 858 143 882 177
rect 800 137 882 143
rect 800 103 824 137
rect 858 103 882 137
rect 800 97 882 103
rect 800 63 824 97
rect 858 63 882 97
rect 800 0 882 63
rect -82 -24 882 0
rect -82 -58 -37 -24
rect -3 -58 3 -24
rect 37 -58 43 -24
rect 77 -58 83 -24
rect 117 -58 123 -24
rect 157 -58 163 -24
rect 197 -58 203 -24
rect 237 -58 243 -24
rect 277 -58 283 -24
rect 317 -58 323 -24
rect 357 -58 363 -24
rect 397 -58 403 -24
rect 437 -58 443 -24
rect 477 -58 483 -24
rect 517 -58 523 -24
rect 557 -58 563 -24
rect 597 -58 603 -24
rect 637 -58 643 -24
rect 677 -58 683 -24
rect 717 -58 723 -24
rect 757 -58 763 -24
rect 797 -58 803 -24
rect 837 -58 882 -24
rect -82 -82 882 -58
<< viali >>
rect 3 624 37 658
rect 83 624 117 658
rect 163 624 197 658
rect 243 624 277 658
rect 323 624 357 658
rect 403 624 437 658
rect 483 624 517 658
rect 563 624 597 658
rect 643 624 677 658
rect 723 624 757 658
rect 803 624 837 658
rect -58 503 -24 537
rect -58 423 -24 457
rect -58 343 -24 377
rect -58 263 -24 297
rect -58 183 -24 217
rect -58 103 -24 137
rect 824 503 858 537
rect 824 423 858 457
rect 824 343 858 377
rect 824 263 858 297
rect 824 183 858 217
rect 824 103 858 137
rect 3 -58 37 -24
rect 83 -58 117 -24
rect 163 -58 197 -24
rect 243 -58 277 -24
rect 323 -58 357 -24
rect 403 -58 437 -24
rect 483 -58 517 -24
rect 563 -58 597 -24
rect 643 -58 677 -24
rect 723 -58 757 -24
rect 803 -58 837 -24
<< metal1 >>
rect -82 658 882 682
rect -82 624 3 658
rect 37 624 83 658
rect 117 624 163 658
rect 197 624 243 658
rect 277 624 323 658
rect 357 624 403 658
rect 437 624 483 658
rect 517 624 563 658
rect 597 624 643 658
rect 677 624 723 658
rect 757 624 803 658
rect 837 624 882 658
rect -82 600 882 624
rect -82 537 0 600
rect -82 503 -58 537
rect -24 503 0 537
rect -82 457 0 503
rect -82 423 -58 457
rect -24 423 0 457
rect -82 377 0 423
rect -82 343 -58 377
rect -24 343 0 377
rect -82 297 0 343
rect -82 263 -58 297
rect -24 263 0 297
rect -82 217 0 263
rect -82 183 -58 217
rect -24 183 0 217
rect -82 137 0 183
rect -82 103 -58 137
rect -24 103 0 137
rect -82 0 0 103
rect 800 537 882 600
rect 800 503 824 537
rect 858 503 882 537
rect 800 457 882 503
rect 800 423 824 457
rect 858 423 882 457
rect 800 377 882 423
rect 800 343 824 377
rect 858 343 882 377
rect 800 297 882 343
rect 800 263 824 297
rect 858 263 882 297
rect 800 217 882 263
rect 800 183 824 217
rect 858 183 882 217
rect 800 137 882 183
rect 800 103 824 137
rect 858 103 882 137
rect 800 0 882 103
rect -82 -24 882 0
rect -82 -58 3 -24
rect 37 -58 83 -24
rect 117 -58 163 -24
rect 197 -58 243 -24
rect 277 -58 323 -24
rect 357 -58 403 -24
rect 437 -58 483 -24
rect 517 -58 563 -24
rect 597 -58 643 -24
rect 677 -58 723 -24
rect 757 -58 803 -24
rect 837 -58 882 -24
rect -82 -82 882 -58
<< labels >>
rlabel metal1 -82 -82 882 0 0 B
port 1 nsew
<< end >>
