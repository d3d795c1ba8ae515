magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 750 1086
<< nmos >>
rect 140 96 166 244
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
rect 446 655 472 879
<< ndiff >>
rect 72 230 140 244
rect 72 110 86 230
rect 118 110 140 230
rect 72 96 140 110
rect 166 230 242 244
rect 166 110 188 230
rect 220 110 242 230
rect 166 96 242 110
rect 268 230 344 244
rect 268 110 290 230
rect 322 110 344 230
rect 268 96 344 110
rect 370 230 446 244
rect 370 110 392 230
rect 424 110 446 230
rect 370 96 446 110
rect 472 230 540 244
rect 472 110 494 230
rect 526 110 540 230
rect 472 96 540 110
<< pdiff >>
rect 72 865 140 879
rect 72 669 86 865
rect 118 669 140 865
rect 72 655 140 669
rect 166 865 242 879
rect 166 669 188 865
rect 220 669 242 865
rect 166 655 242 669
rect 268 865 344 879
rect 268 669 290 865
rect 322 669 344 865
rect 268 655 344 669
rect 370 865 446 879
rect 370 669 392 865
rect 424 669 446 865
rect 370 655 446 669
rect 472 865 540 879
rect 472 669 494 865
rect 526 669 540 865
rect 472 655 540 669
<< ndiffc >>
rect 86 110 118 230
rect 188 110 220 230
rect 290 110 322 230
rect 392 110 424 230
rect 494 110 526 230
<< pdiffc >>
rect 86 669 118 865
rect 188 669 220 865
rect 290 669 322 865
rect 392 669 424 865
rect 494 669 526 865
<< psubdiff >>
rect -30 378 702 392
rect -30 346 -16 378
rect 16 346 656 378
rect 688 346 702 378
rect -30 332 702 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 642 268 702 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 642 236 656 268
rect 688 236 702 268
rect 642 184 702 236
rect 642 152 656 184
rect 688 152 702 184
rect 642 100 702 152
rect -30 30 30 68
rect 642 68 656 100
rect 688 68 702 100
rect 642 30 702 68
rect -30 16 702 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 464 16
rect 496 -16 560 16
rect 592 -16 656 16
rect 688 -16 702 16
rect -30 -30 702 -16
<< nsubdiff >>
rect -30 1024 702 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 464 1024
rect 496 992 560 1024
rect 592 992 656 1024
rect 688 992 702 1024
rect -30 978 702 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 642 940 702 978
rect -30 856 30 908
rect 642 908 656 940
rect 688 908 702 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 642 856 702 908
rect 642 824 656 856
rect 688 824 702 856
rect 642 772 702 824
rect 642 740 656 772
rect 688 740 702 772
rect 642 688 702 740
rect 642 656 656 688
rect 688 656 702 688
rect -30 572 -16 604
rect 16 572 30 604
rect 642 604 702 656
rect -30 548 30 572
rect 642 572 656 604
rect 688 572 702 604
rect 642 548 702 572
rect -30 534 702 548
rect -30 502 -16 534
rect 16 502 656 534
rect 688 502 702 534
rect -30 488 702 502
<< psubdiffcont >>
rect -16 346 16 378
rect 656 346 688 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 656 236 688 268
rect 656 152 688 184
rect 656 68 688 100
rect -16 -16 16 16
rect 80 -16 112 16
rect 176 -16 208 16
rect 272 -16 304 16
rect 368 -16 400 16
rect 464 -16 496 16
rect 560 -16 592 16
rect 656 -16 688 16
<< nsubdiffcont >>
rect -16 992 16 1024
rect 80 992 112 1024
rect 176 992 208 1024
rect 272 992 304 1024
rect 368 992 400 1024
rect 464 992 496 1024
rect 560 992 592 1024
rect 656 992 688 1024
rect -16 908 16 940
rect 656 908 688 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 656 824 688 856
rect 656 740 688 772
rect 656 656 688 688
rect -16 572 16 604
rect 656 572 688 604
rect -16 502 16 534
rect 656 502 688 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 446 879 472 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 446 641 472 655
rect 123 627 183 641
rect 123 595 137 627
rect 169 595 183 627
rect 123 581 183 595
rect 225 627 285 641
rect 225 595 239 627
rect 271 595 285 627
rect 225 581 285 595
rect 327 627 387 641
rect 327 595 341 627
rect 373 595 387 627
rect 327 581 387 595
rect 429 627 489 641
rect 429 595 443 627
rect 475 595 489 627
rect 429 581 489 595
rect 123 304 183 318
rect 123 272 137 304
rect 169 272 183 304
rect 123 258 183 272
rect 225 304 285 318
rect 225 272 239 304
rect 271 272 285 304
rect 225 258 285 272
rect 327 304 387 318
rect 327 272 341 304
rect 373 272 387 304
rect 327 258 387 272
rect 429 304 489 318
rect 429 272 443 304
rect 475 272 489 304
rect 429 258 489 272
rect 140 244 166 258
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 140 60 166 96
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 443 595 475 627
rect 137 272 169 304
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
<< metal1 >>
rect -30 1024 702 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 464 1024
rect 496 992 560 1024
rect 592 992 656 1024
rect 688 992 702 1024
rect -30 978 702 992
rect -16 940 16 978
rect -16 856 16 908
rect 382 865 434 978
rect 656 940 688 978
rect -16 772 16 824
rect 76 777 86 865
rect -16 688 16 740
rect 67 776 86 777
rect 67 736 76 776
rect 67 735 86 736
rect 76 669 86 735
rect 118 669 128 865
rect 178 669 188 865
rect 220 669 230 865
rect 280 669 290 865
rect 322 669 332 865
rect 382 669 392 865
rect 424 669 434 865
rect 484 669 494 865
rect 526 777 536 865
rect 656 856 688 908
rect 526 776 590 777
rect 526 736 541 776
rect 581 736 590 776
rect 526 735 590 736
rect 656 772 688 824
rect 526 669 536 735
rect 656 688 688 740
rect -16 604 16 656
rect -16 534 16 572
rect 123 595 137 627
rect 169 595 183 627
rect 123 567 183 595
rect 225 595 239 627
rect 271 595 285 627
rect 225 567 285 595
rect 327 595 341 627
rect 373 595 387 627
rect 327 567 387 595
rect 429 595 443 627
rect 475 595 489 627
rect 429 567 489 595
rect 656 604 688 656
rect -16 492 16 502
rect 137 441 169 567
rect 124 440 182 441
rect 124 400 133 440
rect 173 400 182 440
rect 124 399 182 400
rect -16 378 16 388
rect 137 357 169 399
rect 239 357 271 567
rect 341 441 373 567
rect 328 440 386 441
rect 328 400 337 440
rect 377 400 386 440
rect 328 399 386 400
rect 341 357 373 399
rect 443 357 475 567
rect 656 534 688 572
rect 656 492 688 502
rect 656 378 688 388
rect -16 268 16 346
rect 123 304 183 357
rect 123 272 137 304
rect 169 272 183 304
rect 225 356 285 357
rect 225 316 235 356
rect 275 316 285 356
rect 225 304 285 316
rect 225 272 239 304
rect 271 272 285 304
rect 327 304 387 357
rect 327 272 341 304
rect 373 272 387 304
rect 429 356 489 357
rect 429 316 439 356
rect 479 316 489 356
rect 429 304 489 316
rect 429 272 443 304
rect 475 272 489 304
rect -16 184 16 236
rect 656 268 688 346
rect 76 189 86 230
rect -16 100 16 152
rect 73 188 86 189
rect 118 189 128 230
rect 118 188 131 189
rect 73 148 82 188
rect 122 148 131 188
rect 73 147 86 148
rect 76 110 86 147
rect 118 147 131 148
rect 118 110 128 147
rect 178 110 188 230
rect 220 110 230 230
rect 280 189 290 230
rect 277 188 290 189
rect 322 189 332 230
rect 322 188 335 189
rect 277 148 286 188
rect 326 148 335 188
rect 277 147 290 148
rect 280 110 290 147
rect 322 147 335 148
rect 322 110 332 147
rect 382 110 392 230
rect 424 110 434 230
rect 484 110 494 230
rect 526 189 536 230
rect 526 188 590 189
rect 526 148 541 188
rect 581 148 590 188
rect 526 147 590 148
rect 656 184 688 236
rect 526 110 536 147
rect -16 30 16 68
rect 178 30 230 110
rect 382 30 434 110
rect 656 100 688 152
rect 656 30 688 68
rect -30 16 702 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 464 16
rect 496 -16 560 16
rect 592 -16 656 16
rect 688 -16 702 16
rect -30 -30 702 -16
<< via1 >>
rect 76 736 86 776
rect 86 736 116 776
rect 541 736 581 776
rect 133 400 173 440
rect 337 400 377 440
rect 235 316 275 356
rect 439 316 479 356
rect 82 148 86 188
rect 86 148 118 188
rect 118 148 122 188
rect 286 148 290 188
rect 290 148 322 188
rect 322 148 326 188
rect 541 148 581 188
<< metal2 >>
rect 31 736 76 776
rect 116 736 125 776
rect 532 736 541 776
rect 581 736 590 776
rect 31 356 71 736
rect 124 441 182 471
rect 328 441 386 480
rect 124 440 221 441
rect 124 400 133 440
rect 173 400 221 440
rect 328 440 413 441
rect 328 400 337 440
rect 377 400 413 440
rect 163 399 221 400
rect 355 399 413 400
rect 259 356 317 357
rect 31 316 122 356
rect 226 316 235 356
rect 275 316 368 356
rect 430 316 439 356
rect 479 316 488 356
rect 82 188 122 316
rect 259 315 317 316
rect 439 272 479 316
rect 286 232 479 272
rect 286 188 326 232
rect 541 189 581 736
rect 541 188 605 189
rect 73 148 82 188
rect 122 148 286 188
rect 326 148 335 188
rect 532 148 541 188
rect 581 148 605 188
rect 547 147 605 148
<< labels >>
rlabel metal2 163 399 221 441 0 A
port 1 nsew signal input
rlabel metal2 259 315 317 357 0 B
port 2 nsew signal input
rlabel metal2 355 399 413 441 0 C
port 3 nsew signal input
rlabel metal2 547 147 605 189 0 Z
port 4 nsew signal output
rlabel metal1 -30 978 702 1038 0 VDD
port 5 nsew power bidirectional
rlabel metal1 -30 -30 702 30 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
