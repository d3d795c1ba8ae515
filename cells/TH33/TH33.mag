magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1134 1086
<< nmos >>
rect 140 96 166 244
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 650 96 676 244
rect 752 96 778 244
rect 854 96 880 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
rect 446 655 472 879
rect 548 655 574 879
rect 650 655 676 879
rect 752 655 778 879
rect 854 655 880 879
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
rect 778 230 854 244
rect 778 110 800 230
rect 832 110 854 230
rect 778 96 854 110
rect 880 230 948 244
rect 880 110 902 230
rect 934 110 948 230
rect 880 96 948 110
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
rect 778 865 854 879
rect 778 669 800 865
rect 832 669 854 865
rect 778 655 854 669
rect 880 865 948 879
rect 880 669 902 865
rect 934 669 948 865
rect 880 655 948 669
<< ndiffc >>
rect 86 110 118 230
rect 188 110 220 230
rect 290 110 322 230
rect 392 110 424 230
rect 494 110 526 230
rect 596 110 628 230
rect 698 110 730 230
rect 800 110 832 230
rect 902 110 934 230
<< pdiffc >>
rect 86 669 118 865
rect 188 669 220 865
rect 290 669 322 865
rect 392 669 424 865
rect 494 669 526 865
rect 596 669 628 865
rect 698 669 730 865
rect 800 669 832 865
rect 902 669 934 865
<< psubdiff >>
rect -30 378 1086 392
rect -30 346 -16 378
rect 16 346 1040 378
rect 1072 346 1086 378
rect -30 332 1086 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 1026 268 1086 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 1026 236 1040 268
rect 1072 236 1086 268
rect 1026 184 1086 236
rect 1026 152 1040 184
rect 1072 152 1086 184
rect 1026 100 1086 152
rect -30 30 30 68
rect 1026 68 1040 100
rect 1072 68 1086 100
rect 1026 30 1086 68
rect -30 16 1086 30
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
rect 976 -16 1040 16
rect 1072 -16 1086 16
rect -30 -30 1086 -16
<< nsubdiff >>
rect -30 1024 1086 1038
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
rect 976 992 1040 1024
rect 1072 992 1086 1024
rect -30 978 1086 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 1026 940 1086 978
rect -30 856 30 908
rect 1026 908 1040 940
rect 1072 908 1086 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1026 856 1086 908
rect 1026 824 1040 856
rect 1072 824 1086 856
rect 1026 772 1086 824
rect 1026 740 1040 772
rect 1072 740 1086 772
rect 1026 688 1086 740
rect 1026 656 1040 688
rect 1072 656 1086 688
rect -30 572 -16 604
rect 16 572 30 604
rect 1026 604 1086 656
rect -30 548 30 572
rect 1026 572 1040 604
rect 1072 572 1086 604
rect 1026 548 1086 572
rect -30 534 1086 548
rect -30 502 -16 534
rect 16 502 1040 534
rect 1072 502 1086 534
rect -30 488 1086 502
<< psubdiffcont >>
rect -16 346 16 378
rect 1040 346 1072 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 1040 236 1072 268
rect 1040 152 1072 184
rect 1040 68 1072 100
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
rect 1040 -16 1072 16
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
rect 1040 992 1072 1024
rect -16 908 16 940
rect 1040 908 1072 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 1040 824 1072 856
rect 1040 740 1072 772
rect 1040 656 1072 688
rect -16 572 16 604
rect 1040 572 1072 604
rect -16 502 16 534
rect 1040 502 1072 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 446 879 472 915
rect 548 879 574 915
rect 650 879 676 915
rect 752 879 778 915
rect 854 879 880 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 446 641 472 655
rect 548 641 574 655
rect 650 641 676 655
rect 752 641 778 655
rect 854 641 880 655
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
rect 837 627 897 641
rect 837 595 851 627
rect 883 595 897 627
rect 837 581 897 595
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
rect 837 304 897 318
rect 837 272 851 304
rect 883 272 897 304
rect 837 258 897 272
rect 140 244 166 258
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 650 244 676 258
rect 752 244 778 258
rect 854 244 880 258
rect 140 60 166 96
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 650 60 676 96
rect 752 60 778 96
rect 854 60 880 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 443 595 475 627
rect 545 595 577 627
rect 647 595 679 627
rect 749 595 781 627
rect 851 595 883 627
rect 137 272 169 304
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 647 272 679 304
rect 749 272 781 304
rect 851 272 883 304
<< metal1 >>
rect -30 1024 1086 1038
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
rect 976 992 1040 1024
rect 1072 992 1086 1024
rect -30 978 1086 992
rect -16 940 16 978
rect -16 856 16 908
rect -16 772 16 824
rect -16 688 16 740
rect 76 865 128 978
rect 392 908 628 940
rect 392 865 424 908
rect 596 865 628 908
rect 790 865 842 978
rect 1040 940 1072 978
rect 76 669 86 865
rect 118 669 128 865
rect 178 669 188 865
rect 220 669 230 865
rect 280 669 290 865
rect 322 669 332 865
rect 382 669 392 865
rect 424 669 434 865
rect 484 861 494 865
rect 481 860 494 861
rect 526 861 536 865
rect 526 860 539 861
rect 481 820 490 860
rect 530 820 539 860
rect 481 819 494 820
rect 484 669 494 819
rect 526 819 539 820
rect 526 669 536 819
rect 586 777 596 865
rect 583 776 596 777
rect 628 777 638 865
rect 688 861 698 865
rect 685 860 698 861
rect 730 861 740 865
rect 730 860 743 861
rect 685 820 694 860
rect 734 820 743 860
rect 685 819 698 820
rect 628 776 641 777
rect 583 736 592 776
rect 632 736 641 776
rect 583 735 596 736
rect 586 669 596 735
rect 628 735 641 736
rect 628 669 638 735
rect 688 669 698 819
rect 730 819 743 820
rect 730 669 740 819
rect 790 669 800 865
rect 832 669 842 865
rect 892 777 902 865
rect 889 776 902 777
rect 934 777 944 865
rect 1040 856 1072 908
rect 934 776 947 777
rect 889 736 898 776
rect 938 736 947 776
rect 889 735 902 736
rect 892 669 902 735
rect 934 735 947 736
rect 1040 772 1072 824
rect 934 669 944 735
rect 1040 688 1072 740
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
rect 531 608 545 627
rect 577 608 591 627
rect 531 568 541 608
rect 581 568 591 608
rect 531 567 591 568
rect 633 595 647 627
rect 679 595 693 627
rect 633 567 693 595
rect 735 608 749 627
rect 781 609 795 627
rect 781 608 797 609
rect 735 568 748 608
rect 788 568 797 608
rect 735 567 797 568
rect 837 595 851 627
rect 883 595 897 627
rect 837 567 897 595
rect 1040 604 1072 656
rect -16 492 16 502
rect 137 441 169 567
rect 239 525 271 567
rect 341 525 373 567
rect 226 524 284 525
rect 226 484 235 524
rect 275 484 284 524
rect 226 483 284 484
rect 328 524 386 525
rect 328 484 337 524
rect 377 520 386 524
rect 443 520 475 567
rect 377 488 475 520
rect 377 484 386 488
rect 328 483 386 484
rect 67 440 169 441
rect 67 400 76 440
rect 116 436 169 440
rect 647 436 679 567
rect 736 524 794 525
rect 736 484 745 524
rect 785 520 794 524
rect 848 520 880 567
rect 785 488 880 520
rect 1040 534 1072 572
rect 1040 492 1072 502
rect 785 484 794 488
rect 736 483 794 484
rect 116 404 679 436
rect 116 400 169 404
rect 67 399 169 400
rect -16 378 16 388
rect 137 357 169 399
rect 647 357 679 404
rect 848 357 880 488
rect 1040 378 1072 388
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
rect 327 356 387 357
rect 327 316 337 356
rect 377 316 387 356
rect 327 304 387 316
rect 327 272 341 304
rect 373 272 387 304
rect 429 356 489 357
rect 429 316 439 356
rect 479 316 489 356
rect 429 304 489 316
rect 429 272 443 304
rect 475 272 489 304
rect 531 356 591 357
rect 531 316 541 356
rect 581 316 591 356
rect 531 304 591 316
rect 531 272 545 304
rect 577 272 591 304
rect 633 304 693 357
rect 633 272 647 304
rect 679 272 693 304
rect 735 356 797 357
rect 735 316 748 356
rect 788 316 797 356
rect 735 315 797 316
rect 735 304 795 315
rect 735 272 749 304
rect 781 272 795 304
rect 837 304 897 357
rect 837 272 851 304
rect 883 272 897 304
rect -16 184 16 236
rect 1040 268 1072 346
rect -16 100 16 152
rect -16 30 16 68
rect 76 110 86 230
rect 118 110 128 230
rect 178 110 188 230
rect 220 110 230 230
rect 280 110 290 230
rect 322 110 332 230
rect 382 189 392 230
rect 379 188 392 189
rect 424 189 434 230
rect 484 189 494 230
rect 424 188 437 189
rect 379 148 388 188
rect 428 148 437 188
rect 379 147 392 148
rect 382 110 392 147
rect 424 147 437 148
rect 481 188 494 189
rect 526 189 536 230
rect 586 189 596 230
rect 526 188 539 189
rect 481 148 490 188
rect 530 148 539 188
rect 481 147 494 148
rect 424 110 434 147
rect 484 110 494 147
rect 526 147 539 148
rect 583 188 596 189
rect 628 189 638 230
rect 688 189 698 230
rect 628 188 641 189
rect 583 148 592 188
rect 632 148 641 188
rect 583 147 596 148
rect 526 110 536 147
rect 586 110 596 147
rect 628 147 641 148
rect 685 188 698 189
rect 730 189 740 230
rect 730 188 743 189
rect 685 148 694 188
rect 734 148 743 188
rect 685 147 698 148
rect 628 110 638 147
rect 688 110 698 147
rect 730 147 743 148
rect 730 110 740 147
rect 790 110 800 230
rect 832 110 842 230
rect 892 189 902 230
rect 889 188 902 189
rect 934 189 944 230
rect 934 188 947 189
rect 889 148 898 188
rect 938 148 947 188
rect 889 147 902 148
rect 892 110 902 147
rect 934 147 947 148
rect 1040 184 1072 236
rect 934 110 944 147
rect 76 30 128 110
rect 790 30 842 110
rect 1040 100 1072 152
rect 1040 30 1072 68
rect -30 16 1086 30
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
rect 976 -16 1040 16
rect 1072 -16 1086 16
rect -30 -30 1086 -16
<< via1 >>
rect 490 820 494 860
rect 494 820 526 860
rect 526 820 530 860
rect 694 820 698 860
rect 698 820 730 860
rect 730 820 734 860
rect 592 736 596 776
rect 596 736 628 776
rect 628 736 632 776
rect 898 736 902 776
rect 902 736 934 776
rect 934 736 938 776
rect 541 595 545 608
rect 545 595 577 608
rect 577 595 581 608
rect 541 568 581 595
rect 748 595 749 608
rect 749 595 781 608
rect 781 595 788 608
rect 748 568 788 595
rect 235 484 275 524
rect 337 484 377 524
rect 76 400 116 440
rect 745 484 785 524
rect 235 316 275 356
rect 337 316 377 356
rect 439 316 479 356
rect 541 316 581 356
rect 748 316 788 356
rect 388 148 392 188
rect 392 148 424 188
rect 424 148 428 188
rect 490 148 494 188
rect 494 148 526 188
rect 526 148 530 188
rect 592 148 596 188
rect 596 148 628 188
rect 628 148 632 188
rect 694 148 698 188
rect 698 148 730 188
rect 730 148 734 188
rect 898 148 902 188
rect 902 148 934 188
rect 934 148 938 188
<< metal2 >>
rect 481 820 490 860
rect 530 820 694 860
rect 734 820 743 860
rect 583 736 592 776
rect 632 736 683 776
rect 259 608 317 609
rect 235 568 541 608
rect 581 568 590 608
rect 235 567 317 568
rect 235 524 275 567
rect 67 440 125 499
rect 226 484 235 524
rect 275 484 284 524
rect 328 484 337 524
rect 377 484 386 524
rect 67 400 76 440
rect 116 400 125 440
rect 67 399 125 400
rect 235 356 275 484
rect 337 357 377 484
rect 337 356 413 357
rect 541 356 581 568
rect 643 524 683 736
rect 847 736 898 776
rect 938 736 947 776
rect 847 608 887 736
rect 739 568 748 608
rect 788 568 887 608
rect 643 484 745 524
rect 785 484 794 524
rect 226 316 235 356
rect 275 316 284 356
rect 328 316 337 356
rect 377 316 439 356
rect 479 316 488 356
rect 532 316 541 356
rect 581 316 590 356
rect 355 315 413 316
rect 643 272 683 484
rect 847 440 887 568
rect 844 400 887 440
rect 739 316 748 356
rect 788 316 797 356
rect 748 273 788 316
rect 388 232 683 272
rect 739 272 797 273
rect 844 272 884 400
rect 739 232 884 272
rect 388 188 428 232
rect 592 188 632 232
rect 739 231 797 232
rect 844 188 884 232
rect 379 148 388 188
rect 428 148 437 188
rect 481 148 490 188
rect 530 148 539 188
rect 583 148 592 188
rect 632 148 641 188
rect 685 148 694 188
rect 734 148 743 188
rect 844 148 898 188
rect 938 148 947 188
rect 490 104 530 148
rect 694 104 734 148
rect 490 64 734 104
<< labels >>
rlabel metal2 355 315 413 357 0 A
port 1 nsew signal input
rlabel metal2 259 567 317 609 0 B
port 2 nsew signal input
rlabel metal2 67 399 125 441 0 C
port 3 nsew signal input
rlabel metal2 739 231 797 273 0 Z
port 4 nsew signal output
rlabel metal1 -30 978 1086 1038 0 VDD
port 5 nsew power bidirectional
rlabel metal1 -30 -30 1086 30 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
