magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 654 1086
<< nmos >>
rect 140 96 166 244
rect 242 96 268 244
rect 344 96 370 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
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
rect 370 230 438 244
rect 370 110 392 230
rect 424 110 438 230
rect 370 96 438 110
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
rect 370 865 438 879
rect 370 669 392 865
rect 424 669 438 865
rect 370 655 438 669
<< ndiffc >>
rect 86 110 118 230
rect 188 110 220 230
rect 290 110 322 230
rect 392 110 424 230
<< pdiffc >>
rect 86 669 118 865
rect 188 669 220 865
rect 290 669 322 865
rect 392 669 424 865
<< psubdiff >>
rect -30 378 606 392
rect -30 346 -16 378
rect 16 346 560 378
rect 592 346 606 378
rect -30 332 606 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 546 268 606 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 546 236 560 268
rect 592 236 606 268
rect 546 184 606 236
rect 546 152 560 184
rect 592 152 606 184
rect 546 100 606 152
rect -30 30 30 68
rect 546 68 560 100
rect 592 68 606 100
rect 546 30 606 68
rect -30 16 606 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 464 16
rect 496 -16 560 16
rect 592 -16 606 16
rect -30 -30 606 -16
<< nsubdiff >>
rect -30 1024 606 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 464 1024
rect 496 992 560 1024
rect 592 992 606 1024
rect -30 978 606 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 546 940 606 978
rect -30 856 30 908
rect 546 908 560 940
rect 592 908 606 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 546 856 606 908
rect 546 824 560 856
rect 592 824 606 856
rect 546 772 606 824
rect 546 740 560 772
rect 592 740 606 772
rect 546 688 606 740
rect 546 656 560 688
rect 592 656 606 688
rect -30 572 -16 604
rect 16 572 30 604
rect 546 604 606 656
rect -30 548 30 572
rect 546 572 560 604
rect 592 572 606 604
rect 546 548 606 572
rect -30 534 606 548
rect -30 502 -16 534
rect 16 502 560 534
rect 592 502 606 534
rect -30 488 606 502
<< psubdiffcont >>
rect -16 346 16 378
rect 560 346 592 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 560 236 592 268
rect 560 152 592 184
rect 560 68 592 100
rect -16 -16 16 16
rect 80 -16 112 16
rect 176 -16 208 16
rect 272 -16 304 16
rect 368 -16 400 16
rect 464 -16 496 16
rect 560 -16 592 16
<< nsubdiffcont >>
rect -16 992 16 1024
rect 80 992 112 1024
rect 176 992 208 1024
rect 272 992 304 1024
rect 368 992 400 1024
rect 464 992 496 1024
rect 560 992 592 1024
rect -16 908 16 940
rect 560 908 592 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 560 824 592 856
rect 560 740 592 772
rect 560 656 592 688
rect -16 572 16 604
rect 560 572 592 604
rect -16 502 16 534
rect 560 502 592 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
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
rect 140 244 166 258
rect 242 244 268 258
rect 344 244 370 258
rect 140 60 166 96
rect 242 60 268 96
rect 344 60 370 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 137 272 169 304
rect 239 272 271 304
rect 341 272 373 304
<< metal1 >>
rect -30 1024 606 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 464 1024
rect 496 992 560 1024
rect 592 992 606 1024
rect -30 978 606 992
rect -16 940 16 978
rect -16 856 16 908
rect 280 865 332 978
rect 560 940 592 978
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
rect 424 777 434 865
rect 560 856 592 908
rect 424 776 488 777
rect 424 736 439 776
rect 479 736 488 776
rect 424 735 488 736
rect 560 772 592 824
rect 424 669 434 735
rect 560 688 592 740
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
rect 560 604 592 656
rect -16 492 16 502
rect -16 378 16 388
rect 137 357 169 567
rect 239 525 271 567
rect 226 524 284 525
rect 226 484 235 524
rect 275 484 284 524
rect 226 483 284 484
rect 239 357 271 483
rect 341 357 373 567
rect 560 534 592 572
rect 560 492 592 502
rect 560 378 592 388
rect -16 268 16 346
rect 123 356 183 357
rect 123 316 133 356
rect 173 316 183 356
rect 123 304 183 316
rect 123 272 137 304
rect 169 272 183 304
rect 225 304 285 357
rect 225 272 239 304
rect 271 272 285 304
rect 327 356 387 357
rect 327 316 337 356
rect 377 316 387 356
rect 327 304 387 316
rect 327 272 341 304
rect 373 272 387 304
rect -16 184 16 236
rect 560 268 592 346
rect -16 100 16 152
rect -16 30 16 68
rect 76 110 86 230
rect 118 110 128 230
rect 178 189 188 230
rect 175 188 188 189
rect 220 189 230 230
rect 220 188 233 189
rect 175 148 184 188
rect 224 148 233 188
rect 175 147 188 148
rect 178 110 188 147
rect 220 147 233 148
rect 220 110 230 147
rect 280 110 290 230
rect 322 110 332 230
rect 382 110 392 230
rect 424 189 434 230
rect 424 188 488 189
rect 424 148 439 188
rect 479 148 488 188
rect 424 147 488 148
rect 560 184 592 236
rect 424 110 434 147
rect 76 30 128 110
rect 280 30 332 110
rect 560 100 592 152
rect 560 30 592 68
rect -30 16 606 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 464 16
rect 496 -16 560 16
rect 592 -16 606 16
rect -30 -30 606 -16
<< via1 >>
rect 76 736 86 776
rect 86 736 116 776
rect 439 736 479 776
rect 235 484 275 524
rect 133 316 173 356
rect 337 316 377 356
rect 184 148 188 188
rect 188 148 220 188
rect 220 148 224 188
rect 439 148 479 188
<< metal2 >>
rect 67 736 76 776
rect 116 736 125 776
rect 430 736 439 776
rect 479 736 488 776
rect 76 608 116 736
rect 31 568 116 608
rect 31 188 71 568
rect 226 525 284 559
rect 226 524 317 525
rect 226 484 235 524
rect 275 484 317 524
rect 259 483 317 484
rect 124 357 182 387
rect 124 356 221 357
rect 124 316 133 356
rect 173 316 221 356
rect 163 315 221 316
rect 286 316 337 356
rect 377 316 386 356
rect 286 272 326 316
rect 184 232 326 272
rect 184 188 224 232
rect 439 189 479 736
rect 439 188 509 189
rect 31 148 184 188
rect 224 148 233 188
rect 430 148 439 188
rect 479 148 509 188
rect 451 147 509 148
<< labels >>
rlabel metal2 163 315 221 357 0 A
port 1 nsew signal input
rlabel metal2 259 483 317 525 0 B
port 2 nsew signal input
rlabel metal2 451 147 509 189 0 Z
port 3 nsew signal output
rlabel metal1 -30 978 606 1038 0 VDD
port 4 nsew power bidirectional
rlabel metal1 -30 -30 606 30 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
