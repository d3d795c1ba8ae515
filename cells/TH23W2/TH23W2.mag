magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1230 1086
<< nmos >>
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 650 96 676 244
rect 752 96 778 244
rect 854 96 880 244
rect 956 96 982 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
rect 446 655 472 879
rect 548 655 574 879
rect 650 655 676 879
rect 854 655 880 879
rect 956 655 982 879
<< ndiff >>
rect 174 230 242 244
rect 174 110 188 230
rect 220 110 242 230
rect 174 96 242 110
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
rect 880 230 956 244
rect 880 110 902 230
rect 934 110 956 230
rect 880 96 956 110
rect 982 230 1050 244
rect 982 110 1004 230
rect 1036 110 1050 230
rect 982 96 1050 110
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
rect 676 865 744 879
rect 676 669 698 865
rect 730 669 744 865
rect 676 655 744 669
rect 786 865 854 879
rect 786 669 800 865
rect 832 669 854 865
rect 786 655 854 669
rect 880 865 956 879
rect 880 669 902 865
rect 934 669 956 865
rect 880 655 956 669
rect 982 865 1050 879
rect 982 669 1004 865
rect 1036 669 1050 865
rect 982 655 1050 669
<< ndiffc >>
rect 188 110 220 230
rect 290 110 322 230
rect 392 110 424 230
rect 494 110 526 230
rect 596 110 628 230
rect 698 110 730 230
rect 800 110 832 230
rect 902 110 934 230
rect 1004 110 1036 230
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
rect 1004 669 1036 865
<< psubdiff >>
rect -30 378 1182 392
rect -30 346 -16 378
rect 16 346 1136 378
rect 1168 346 1182 378
rect -30 332 1182 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 1122 268 1182 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 1122 236 1136 268
rect 1168 236 1182 268
rect 1122 184 1182 236
rect 1122 152 1136 184
rect 1168 152 1182 184
rect 1122 100 1182 152
rect -30 30 30 68
rect 1122 68 1136 100
rect 1168 68 1182 100
rect 1122 30 1182 68
rect -30 16 1182 30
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
rect 1072 -16 1136 16
rect 1168 -16 1182 16
rect -30 -30 1182 -16
<< nsubdiff >>
rect -30 1024 1182 1038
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
rect 1072 992 1136 1024
rect 1168 992 1182 1024
rect -30 978 1182 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 1122 940 1182 978
rect -30 856 30 908
rect 1122 908 1136 940
rect 1168 908 1182 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1122 856 1182 908
rect 1122 824 1136 856
rect 1168 824 1182 856
rect 1122 772 1182 824
rect 1122 740 1136 772
rect 1168 740 1182 772
rect 1122 688 1182 740
rect 1122 656 1136 688
rect 1168 656 1182 688
rect -30 572 -16 604
rect 16 572 30 604
rect 1122 604 1182 656
rect -30 548 30 572
rect 1122 572 1136 604
rect 1168 572 1182 604
rect 1122 548 1182 572
rect -30 534 1182 548
rect -30 502 -16 534
rect 16 502 1136 534
rect 1168 502 1182 534
rect -30 488 1182 502
<< psubdiffcont >>
rect -16 346 16 378
rect 1136 346 1168 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 1136 236 1168 268
rect 1136 152 1168 184
rect 1136 68 1168 100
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
rect 1136 -16 1168 16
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
rect 1136 992 1168 1024
rect -16 908 16 940
rect 1136 908 1168 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 1136 824 1168 856
rect 1136 740 1168 772
rect 1136 656 1168 688
rect -16 572 16 604
rect 1136 572 1168 604
rect -16 502 16 534
rect 1136 502 1168 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 446 879 472 915
rect 548 879 574 915
rect 650 879 676 915
rect 854 879 880 915
rect 956 879 982 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 446 641 472 655
rect 548 641 574 655
rect 650 641 676 655
rect 854 641 880 655
rect 956 641 982 655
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
rect 837 627 897 641
rect 837 595 851 627
rect 883 595 897 627
rect 837 581 897 595
rect 939 627 999 641
rect 939 595 953 627
rect 985 595 999 627
rect 939 581 999 595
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
rect 939 304 999 318
rect 939 272 953 304
rect 985 272 999 304
rect 939 258 999 272
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 650 244 676 258
rect 752 244 778 258
rect 854 244 880 258
rect 956 244 982 258
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 650 60 676 96
rect 752 60 778 96
rect 854 60 880 96
rect 956 60 982 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 443 595 475 627
rect 545 595 577 627
rect 647 595 679 627
rect 851 595 883 627
rect 953 595 985 627
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 647 272 679 304
rect 749 272 781 304
rect 851 272 883 304
rect 953 272 985 304
<< metal1 >>
rect -30 1024 1182 1038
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
rect 1072 992 1136 1024
rect 1168 992 1182 1024
rect -30 978 1182 992
rect -16 940 16 978
rect -16 856 16 908
rect -16 772 16 824
rect -16 688 16 740
rect 76 865 128 978
rect 596 908 832 940
rect 596 865 628 908
rect 800 865 832 908
rect 892 865 944 978
rect 1136 940 1168 978
rect 76 669 86 865
rect 118 669 128 865
rect 178 669 188 865
rect 220 669 230 865
rect 280 669 290 865
rect 322 669 332 865
rect 382 777 392 865
rect 379 776 392 777
rect 424 777 434 865
rect 484 777 494 865
rect 424 776 437 777
rect 379 736 388 776
rect 428 736 437 776
rect 379 735 392 736
rect 382 669 392 735
rect 424 735 437 736
rect 481 776 494 777
rect 526 777 536 865
rect 526 776 539 777
rect 481 736 490 776
rect 530 736 539 776
rect 481 735 494 736
rect 424 669 434 735
rect 484 669 494 735
rect 526 735 539 736
rect 526 669 536 735
rect 586 669 596 865
rect 628 669 638 865
rect 688 777 698 865
rect 685 776 698 777
rect 730 777 740 865
rect 730 776 743 777
rect 685 736 694 776
rect 734 736 743 776
rect 685 735 698 736
rect 688 669 698 735
rect 730 735 743 736
rect 730 669 740 735
rect 790 669 800 865
rect 832 669 842 865
rect 892 669 902 865
rect 934 669 944 865
rect 994 669 1004 865
rect 1036 772 1046 865
rect 1136 856 1168 908
rect 1136 772 1168 824
rect 1036 669 1087 772
rect 1046 663 1087 669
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
rect 837 595 851 627
rect 883 595 897 627
rect 837 567 897 595
rect 939 595 953 627
rect 985 595 999 627
rect 1055 609 1087 663
rect 1136 688 1168 740
rect 939 567 999 595
rect 1042 608 1100 609
rect 1042 568 1051 608
rect 1091 568 1100 608
rect 1042 567 1100 568
rect 1136 604 1168 656
rect 137 525 169 567
rect -16 492 16 502
rect 124 524 182 525
rect 124 484 133 524
rect 173 484 182 524
rect 124 483 182 484
rect 239 441 271 567
rect 341 525 373 567
rect 443 525 475 567
rect 341 524 475 525
rect 341 484 364 524
rect 404 488 475 524
rect 404 484 413 488
rect 341 483 413 484
rect 226 440 284 441
rect 226 400 235 440
rect 275 400 284 440
rect 226 399 284 400
rect 341 436 373 483
rect 532 440 590 441
rect 341 404 475 436
rect -16 378 16 388
rect 239 357 271 399
rect 341 357 373 404
rect 443 357 475 404
rect 532 400 541 440
rect 581 436 590 440
rect 647 436 679 567
rect 848 441 880 567
rect 944 525 976 567
rect 1136 534 1168 572
rect 931 524 989 525
rect 931 484 940 524
rect 980 484 989 524
rect 1136 492 1168 502
rect 931 483 989 484
rect 581 404 679 436
rect 581 400 590 404
rect 532 399 590 400
rect 647 357 679 404
rect 835 440 893 441
rect 835 400 844 440
rect 884 400 893 440
rect 835 399 893 400
rect 848 357 880 399
rect 944 357 976 483
rect 1136 378 1168 388
rect -16 268 16 346
rect 225 304 285 357
rect 225 272 239 304
rect 271 272 285 304
rect 327 304 387 357
rect 327 272 341 304
rect 373 272 387 304
rect 429 304 489 357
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
rect 735 356 795 357
rect 735 316 745 356
rect 785 316 795 356
rect 735 304 795 316
rect 735 272 749 304
rect 781 272 795 304
rect 837 304 897 357
rect 837 272 851 304
rect 883 272 897 304
rect 939 304 999 357
rect 939 272 953 304
rect 985 272 999 304
rect -16 184 16 236
rect 1136 268 1168 346
rect 178 189 188 230
rect -16 100 16 152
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
rect 424 188 437 189
rect 379 148 388 188
rect 428 148 437 188
rect 379 147 392 148
rect 322 110 332 147
rect 382 110 392 147
rect 424 147 437 148
rect 424 110 434 147
rect 484 110 494 230
rect 526 110 536 230
rect 586 110 596 230
rect 628 110 638 230
rect 688 189 698 230
rect 685 188 698 189
rect 730 189 740 230
rect 790 189 800 230
rect 730 188 743 189
rect 685 148 694 188
rect 734 148 743 188
rect 685 147 698 148
rect 688 110 698 147
rect 730 147 743 148
rect 787 188 800 189
rect 832 189 842 230
rect 832 188 845 189
rect 787 148 796 188
rect 836 148 845 188
rect 787 147 800 148
rect 730 110 740 147
rect 790 110 800 147
rect 832 147 845 148
rect 832 110 842 147
rect 892 110 902 230
rect 934 110 944 230
rect 994 189 1004 230
rect 991 188 1004 189
rect 1036 189 1046 230
rect 1036 188 1049 189
rect 991 148 1000 188
rect 1040 148 1049 188
rect 991 147 1004 148
rect 994 110 1004 147
rect 1036 147 1049 148
rect 1136 184 1168 236
rect 1036 110 1046 147
rect -16 30 16 68
rect 484 30 536 110
rect 892 30 944 110
rect 1136 100 1168 152
rect 1136 30 1168 68
rect -30 16 1182 30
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
rect 1072 -16 1136 16
rect 1168 -16 1182 16
rect -30 -30 1182 -16
<< via1 >>
rect 388 736 392 776
rect 392 736 424 776
rect 424 736 428 776
rect 490 736 494 776
rect 494 736 526 776
rect 526 736 530 776
rect 694 736 698 776
rect 698 736 730 776
rect 730 736 734 776
rect 541 595 545 608
rect 545 595 577 608
rect 577 595 581 608
rect 541 568 581 595
rect 1051 568 1091 608
rect 133 484 173 524
rect 364 484 404 524
rect 235 400 275 440
rect 541 400 581 440
rect 940 484 980 524
rect 844 400 884 440
rect 541 316 581 356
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
rect 694 148 698 188
rect 698 148 730 188
rect 730 148 734 188
rect 796 148 800 188
rect 800 148 832 188
rect 832 148 836 188
rect 1000 148 1004 188
rect 1004 148 1036 188
rect 1036 148 1040 188
<< metal2 >>
rect 31 736 388 776
rect 428 736 437 776
rect 481 736 490 776
rect 530 736 694 776
rect 734 736 743 776
rect 31 440 71 736
rect 388 692 428 736
rect 388 652 938 692
rect 163 608 221 609
rect 898 608 938 652
rect 133 568 541 608
rect 581 568 683 608
rect 898 568 980 608
rect 1042 568 1051 608
rect 1091 568 1100 608
rect 133 567 221 568
rect 133 524 173 567
rect 355 524 413 525
rect 124 484 133 524
rect 173 484 182 524
rect 355 484 364 524
rect 404 484 497 524
rect 355 483 413 484
rect 259 440 317 441
rect 31 400 173 440
rect 226 400 235 440
rect 275 400 541 440
rect 581 400 590 440
rect 133 356 173 400
rect 259 399 317 400
rect 643 356 683 568
rect 940 524 980 568
rect 931 484 940 524
rect 980 484 989 524
rect 835 440 893 441
rect 1051 440 1091 568
rect 835 400 844 440
rect 884 400 1091 440
rect 835 399 938 400
rect 133 316 224 356
rect 532 316 541 356
rect 581 316 683 356
rect 736 316 745 356
rect 785 316 794 356
rect 184 272 224 316
rect 643 272 683 316
rect 745 272 785 316
rect 184 232 428 272
rect 643 232 785 272
rect 184 188 224 232
rect 388 188 428 232
rect 898 188 938 399
rect 175 148 184 188
rect 224 148 233 188
rect 277 148 286 188
rect 326 148 335 188
rect 379 148 388 188
rect 428 148 694 188
rect 734 148 743 188
rect 787 148 796 188
rect 836 148 845 188
rect 898 148 1000 188
rect 1040 148 1049 188
rect 286 104 326 148
rect 796 104 836 148
rect 286 64 836 104
<< labels >>
rlabel metal2 355 483 413 525 0 A
port 1 nsew signal input
rlabel metal2 259 399 317 441 0 B
port 2 nsew signal input
rlabel metal2 163 567 221 609 0 C
port 3 nsew signal input
rlabel metal2 835 399 893 441 0 Z
port 4 nsew signal output
rlabel metal1 -30 978 1182 1038 0 VDD
port 5 nsew power bidirectional
rlabel metal1 -30 -30 1182 30 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1152 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
