magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1038 1086
<< nmos >>
rect 140 96 166 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 650 96 676 244
rect 752 96 778 244
<< pmos >>
rect 140 655 166 879
rect 344 655 370 879
rect 446 655 472 879
rect 548 655 574 879
rect 650 655 676 879
rect 752 655 778 879
<< ndiff >>
rect 72 230 140 244
rect 72 110 86 230
rect 118 110 140 230
rect 72 96 140 110
rect 166 230 234 244
rect 166 110 188 230
rect 220 110 234 230
rect 166 96 234 110
rect 276 230 344 244
rect 276 110 290 230
rect 322 110 344 230
rect 276 96 344 110
rect 370 230 446 244
rect 370 110 392 230
rect 424 110 446 230
rect 370 96 446 110
rect 472 230 548 244
rect 472 110 494 230
rect 526 110 548 230
rect 472 96 548 110
rect 574 230 650 244
rect 574 110 596 230
rect 628 110 650 230
rect 574 96 650 110
rect 676 230 752 244
rect 676 110 698 230
rect 730 110 752 230
rect 676 96 752 110
rect 778 230 846 244
rect 778 110 800 230
rect 832 110 846 230
rect 778 96 846 110
<< pdiff >>
rect 72 865 140 879
rect 72 669 86 865
rect 118 669 140 865
rect 72 655 140 669
rect 166 865 234 879
rect 166 669 188 865
rect 220 669 234 865
rect 166 655 234 669
rect 276 865 344 879
rect 276 669 290 865
rect 322 669 344 865
rect 276 655 344 669
rect 370 865 446 879
rect 370 669 392 865
rect 424 669 446 865
rect 370 655 446 669
rect 472 865 548 879
rect 472 669 494 865
rect 526 669 548 865
rect 472 655 548 669
rect 574 865 650 879
rect 574 669 596 865
rect 628 669 650 865
rect 574 655 650 669
rect 676 865 752 879
rect 676 669 698 865
rect 730 669 752 865
rect 676 655 752 669
rect 778 865 846 879
rect 778 669 800 865
rect 832 669 846 865
rect 778 655 846 669
<< ndiffc >>
rect 86 110 118 230
rect 188 110 220 230
rect 290 110 322 230
rect 392 110 424 230
rect 494 110 526 230
rect 596 110 628 230
rect 698 110 730 230
rect 800 110 832 230
<< pdiffc >>
rect 86 669 118 865
rect 188 669 220 865
rect 290 669 322 865
rect 392 669 424 865
rect 494 669 526 865
rect 596 669 628 865
rect 698 669 730 865
rect 800 669 832 865
<< psubdiff >>
rect -30 378 990 392
rect -30 346 -16 378
rect 16 346 944 378
rect 976 346 990 378
rect -30 332 990 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 930 268 990 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 930 236 944 268
rect 976 236 990 268
rect 930 184 990 236
rect 930 152 944 184
rect 976 152 990 184
rect 930 100 990 152
rect -30 30 30 68
rect 930 68 944 100
rect 976 68 990 100
rect 930 30 990 68
rect -30 16 990 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 464 16
rect 496 -16 560 16
rect 592 -16 656 16
rect 688 -16 752 16
rect 784 -16 848 16
rect 880 -16 944 16
rect 976 -16 990 16
rect -30 -30 990 -16
<< nsubdiff >>
rect -30 1024 990 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 464 1024
rect 496 992 560 1024
rect 592 992 656 1024
rect 688 992 752 1024
rect 784 992 848 1024
rect 880 992 944 1024
rect 976 992 990 1024
rect -30 978 990 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 930 940 990 978
rect -30 856 30 908
rect 930 908 944 940
rect 976 908 990 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 930 856 990 908
rect 930 824 944 856
rect 976 824 990 856
rect 930 772 990 824
rect 930 740 944 772
rect 976 740 990 772
rect 930 688 990 740
rect 930 656 944 688
rect 976 656 990 688
rect -30 572 -16 604
rect 16 572 30 604
rect 930 604 990 656
rect -30 548 30 572
rect 930 572 944 604
rect 976 572 990 604
rect 930 548 990 572
rect -30 534 990 548
rect -30 502 -16 534
rect 16 502 944 534
rect 976 502 990 534
rect -30 488 990 502
<< psubdiffcont >>
rect -16 346 16 378
rect 944 346 976 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 944 236 976 268
rect 944 152 976 184
rect 944 68 976 100
rect -16 -16 16 16
rect 80 -16 112 16
rect 176 -16 208 16
rect 272 -16 304 16
rect 368 -16 400 16
rect 464 -16 496 16
rect 560 -16 592 16
rect 656 -16 688 16
rect 752 -16 784 16
rect 848 -16 880 16
rect 944 -16 976 16
<< nsubdiffcont >>
rect -16 992 16 1024
rect 80 992 112 1024
rect 176 992 208 1024
rect 272 992 304 1024
rect 368 992 400 1024
rect 464 992 496 1024
rect 560 992 592 1024
rect 656 992 688 1024
rect 752 992 784 1024
rect 848 992 880 1024
rect 944 992 976 1024
rect -16 908 16 940
rect 944 908 976 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 944 824 976 856
rect 944 740 976 772
rect 944 656 976 688
rect -16 572 16 604
rect 944 572 976 604
rect -16 502 16 534
rect 944 502 976 534
<< poly >>
rect 140 879 166 915
rect 344 879 370 915
rect 446 879 472 915
rect 548 879 574 915
rect 650 879 676 915
rect 752 879 778 915
rect 140 641 166 655
rect 344 641 370 655
rect 446 641 472 655
rect 548 641 574 655
rect 650 641 676 655
rect 752 641 778 655
rect 123 627 183 641
rect 123 595 137 627
rect 169 595 183 627
rect 123 581 183 595
rect 327 627 387 641
rect 327 595 341 627
rect 373 595 387 627
rect 327 581 387 595
rect 429 627 489 641
rect 429 595 443 627
rect 475 595 489 627
rect 429 581 489 595
rect 531 627 591 641
rect 531 595 545 627
rect 577 595 591 627
rect 531 581 591 595
rect 633 627 693 641
rect 633 595 647 627
rect 679 595 693 627
rect 633 581 693 595
rect 735 627 795 641
rect 735 595 749 627
rect 781 595 795 627
rect 735 581 795 595
rect 123 304 183 318
rect 123 272 137 304
rect 169 272 183 304
rect 123 258 183 272
rect 327 304 387 318
rect 327 272 341 304
rect 373 272 387 304
rect 327 258 387 272
rect 429 304 489 318
rect 429 272 443 304
rect 475 272 489 304
rect 429 258 489 272
rect 531 304 591 318
rect 531 272 545 304
rect 577 272 591 304
rect 531 258 591 272
rect 633 304 693 318
rect 633 272 647 304
rect 679 272 693 304
rect 633 258 693 272
rect 735 304 795 318
rect 735 272 749 304
rect 781 272 795 304
rect 735 258 795 272
rect 140 244 166 258
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 650 244 676 258
rect 752 244 778 258
rect 140 60 166 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 650 60 676 96
rect 752 60 778 96
<< polycont >>
rect 137 595 169 627
rect 341 595 373 627
rect 443 595 475 627
rect 545 595 577 627
rect 647 595 679 627
rect 749 595 781 627
rect 137 272 169 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 647 272 679 304
rect 749 272 781 304
<< metal1 >>
rect -30 1024 990 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 464 1024
rect 496 992 560 1024
rect 592 992 656 1024
rect 688 992 752 1024
rect 784 992 848 1024
rect 880 992 944 1024
rect 976 992 990 1024
rect -30 978 990 992
rect -16 940 16 978
rect -16 856 16 908
rect -16 772 16 824
rect -16 688 16 740
rect 76 865 128 978
rect 290 908 526 940
rect 290 865 322 908
rect 494 865 526 908
rect 688 865 740 978
rect 944 940 976 978
rect 76 669 86 865
rect 118 669 128 865
rect 178 861 188 865
rect 175 860 188 861
rect 220 861 230 865
rect 220 860 233 861
rect 175 820 184 860
rect 224 820 233 860
rect 175 819 188 820
rect 178 669 188 819
rect 220 819 233 820
rect 220 669 230 819
rect 280 777 290 865
rect 277 776 290 777
rect 322 777 332 865
rect 382 861 392 865
rect 379 860 392 861
rect 424 861 434 865
rect 424 860 437 861
rect 379 820 388 860
rect 428 820 437 860
rect 379 819 392 820
rect 322 776 335 777
rect 277 736 286 776
rect 326 736 335 776
rect 277 735 290 736
rect 280 669 290 735
rect 322 735 335 736
rect 322 669 332 735
rect 382 669 392 819
rect 424 819 437 820
rect 424 669 434 819
rect 484 669 494 865
rect 526 669 536 865
rect 586 669 596 865
rect 628 669 638 865
rect 688 669 698 865
rect 730 669 740 865
rect 790 777 800 865
rect 787 776 800 777
rect 832 777 842 865
rect 944 856 976 908
rect 832 776 845 777
rect 787 736 796 776
rect 836 736 845 776
rect 787 735 800 736
rect 790 669 800 735
rect 832 735 845 736
rect 944 772 976 824
rect 832 669 842 735
rect 944 688 976 740
rect -16 604 16 656
rect -16 534 16 572
rect 123 595 137 627
rect 169 595 183 627
rect 123 567 183 595
rect 226 608 284 609
rect 226 568 235 608
rect 275 568 284 608
rect 226 567 284 568
rect 327 595 341 627
rect 373 595 387 627
rect 327 567 387 595
rect 429 595 443 627
rect 475 595 489 627
rect 429 567 489 595
rect 531 608 545 627
rect 577 608 591 627
rect 531 568 541 608
rect 581 568 591 608
rect 531 567 591 568
rect 633 595 647 627
rect 679 595 693 627
rect 633 567 693 595
rect 735 595 749 627
rect 781 595 795 627
rect 735 567 795 595
rect 944 604 976 656
rect -16 492 16 502
rect 137 520 169 567
rect 239 520 271 567
rect 341 525 373 567
rect 137 488 271 520
rect 328 524 386 525
rect -16 378 16 388
rect 137 357 169 488
rect 328 484 337 524
rect 377 484 386 524
rect 443 520 475 567
rect 545 520 577 567
rect 443 488 577 520
rect 328 483 386 484
rect 341 357 373 483
rect 545 436 577 488
rect 443 404 577 436
rect 443 357 475 404
rect 545 357 577 404
rect 647 357 679 567
rect 749 357 781 567
rect 944 534 976 572
rect 944 492 976 502
rect 944 378 976 388
rect -16 268 16 346
rect 123 304 183 357
rect 123 272 137 304
rect 169 272 183 304
rect 327 304 387 357
rect 327 272 341 304
rect 373 272 387 304
rect 429 304 489 357
rect 429 272 443 304
rect 475 272 489 304
rect 531 304 591 357
rect 531 272 545 304
rect 577 272 591 304
rect 633 356 693 357
rect 633 316 643 356
rect 683 316 693 356
rect 633 304 693 316
rect 633 272 647 304
rect 679 272 693 304
rect 735 356 795 357
rect 735 316 745 356
rect 785 316 795 356
rect 735 304 795 316
rect 735 272 749 304
rect 781 272 795 304
rect -16 184 16 236
rect 944 268 976 346
rect -16 100 16 152
rect -16 30 16 68
rect 76 110 86 230
rect 118 110 128 230
rect 178 189 188 230
rect 175 188 188 189
rect 220 189 230 230
rect 280 189 290 230
rect 220 188 233 189
rect 175 148 184 188
rect 224 148 233 188
rect 175 147 188 148
rect 178 110 188 147
rect 220 147 233 148
rect 277 188 290 189
rect 322 189 332 230
rect 382 189 392 230
rect 322 188 335 189
rect 277 148 286 188
rect 326 148 335 188
rect 277 147 290 148
rect 220 110 230 147
rect 280 110 290 147
rect 322 147 335 148
rect 379 188 392 189
rect 424 189 434 230
rect 484 189 494 230
rect 424 188 437 189
rect 379 148 388 188
rect 428 148 437 188
rect 379 147 392 148
rect 322 110 332 147
rect 382 110 392 147
rect 424 147 437 148
rect 481 188 494 189
rect 526 189 536 230
rect 526 188 539 189
rect 481 148 490 188
rect 530 148 539 188
rect 481 147 494 148
rect 424 110 434 147
rect 484 110 494 147
rect 526 147 539 148
rect 526 110 536 147
rect 586 110 596 230
rect 628 110 638 230
rect 688 110 698 230
rect 730 110 740 230
rect 790 110 800 230
rect 832 189 842 230
rect 832 188 896 189
rect 832 148 847 188
rect 887 148 896 188
rect 832 147 896 148
rect 944 184 976 236
rect 832 110 842 147
rect 76 30 128 110
rect 688 30 740 110
rect 944 100 976 152
rect 944 30 976 68
rect -30 16 990 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 464 16
rect 496 -16 560 16
rect 592 -16 656 16
rect 688 -16 752 16
rect 784 -16 848 16
rect 880 -16 944 16
rect 976 -16 990 16
rect -30 -30 990 -16
<< via1 >>
rect 184 820 188 860
rect 188 820 220 860
rect 220 820 224 860
rect 388 820 392 860
rect 392 820 424 860
rect 424 820 428 860
rect 286 736 290 776
rect 290 736 322 776
rect 322 736 326 776
rect 796 736 800 776
rect 800 736 832 776
rect 832 736 836 776
rect 235 568 275 608
rect 541 595 545 608
rect 545 595 577 608
rect 577 595 581 608
rect 541 568 581 595
rect 337 484 377 524
rect 643 316 683 356
rect 745 316 785 356
rect 184 148 188 188
rect 188 148 220 188
rect 220 148 224 188
rect 286 148 290 188
rect 290 148 322 188
rect 322 148 326 188
rect 388 148 392 188
rect 392 148 424 188
rect 424 148 428 188
rect 490 148 494 188
rect 494 148 526 188
rect 526 148 530 188
rect 847 148 887 188
<< metal2 >>
rect 175 820 184 860
rect 224 820 388 860
rect 428 820 437 860
rect 133 736 286 776
rect 326 736 335 776
rect 541 736 796 776
rect 836 736 845 776
rect 133 524 173 736
rect 259 692 317 693
rect 541 692 581 736
rect 235 652 581 692
rect 796 692 836 736
rect 796 652 884 692
rect 235 651 317 652
rect 235 608 275 651
rect 547 608 605 609
rect 226 568 235 608
rect 275 568 284 608
rect 532 568 541 608
rect 581 568 674 608
rect 547 567 605 568
rect 355 524 413 525
rect 133 484 212 524
rect 328 484 337 524
rect 377 484 596 524
rect 172 440 212 484
rect 355 483 413 484
rect 172 400 275 440
rect 235 356 275 400
rect 556 356 596 484
rect 844 440 884 652
rect 844 400 938 440
rect 235 316 308 356
rect 556 316 643 356
rect 683 316 692 356
rect 736 316 745 356
rect 785 316 794 356
rect 268 272 308 316
rect 745 272 785 316
rect 268 232 785 272
rect 286 188 326 232
rect 490 188 530 232
rect 898 188 938 400
rect 175 148 184 188
rect 224 148 233 188
rect 277 148 286 188
rect 326 148 335 188
rect 379 148 388 188
rect 428 148 437 188
rect 481 148 490 188
rect 530 148 539 188
rect 838 148 847 188
rect 887 148 938 188
rect 184 104 224 148
rect 388 104 428 148
rect 184 64 428 104
<< labels >>
rlabel metal2 547 567 605 609 0 A
port 1 nsew signal input
rlabel metal2 355 483 413 525 0 B
port 2 nsew signal input
rlabel metal2 259 651 317 693 0 Z
port 3 nsew signal output
rlabel metal1 -30 978 990 1038 0 VDD
port 4 nsew power bidirectional
rlabel metal1 -30 -30 990 30 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 960 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
