magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1422 1086
<< nmos >>
rect 140 96 166 244
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 752 96 778 244
rect 854 96 880 244
rect 956 96 982 244
rect 1058 96 1084 244
rect 1160 96 1186 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
rect 446 655 472 879
rect 548 655 574 879
rect 650 655 676 879
rect 752 655 778 879
rect 854 655 880 879
rect 956 655 982 879
rect 1160 655 1186 879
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
rect 574 230 642 244
rect 574 110 596 230
rect 628 110 642 230
rect 574 96 642 110
rect 684 230 752 244
rect 684 110 698 230
rect 730 110 752 230
rect 684 96 752 110
rect 778 230 854 244
rect 778 110 800 230
rect 832 110 854 230
rect 778 96 854 110
rect 880 230 956 244
rect 880 110 902 230
rect 934 110 956 230
rect 880 96 956 110
rect 982 230 1058 244
rect 982 110 1004 230
rect 1036 110 1058 230
rect 982 96 1058 110
rect 1084 230 1160 244
rect 1084 110 1106 230
rect 1138 110 1160 230
rect 1084 96 1160 110
rect 1186 230 1254 244
rect 1186 110 1208 230
rect 1240 110 1254 230
rect 1186 96 1254 110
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
rect 880 865 956 879
rect 880 669 902 865
rect 934 669 956 865
rect 880 655 956 669
rect 982 865 1050 879
rect 982 669 1004 865
rect 1036 669 1050 865
rect 982 655 1050 669
rect 1092 865 1160 879
rect 1092 669 1106 865
rect 1138 669 1160 865
rect 1092 655 1160 669
rect 1186 865 1254 879
rect 1186 669 1208 865
rect 1240 669 1254 865
rect 1186 655 1254 669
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
rect 1004 110 1036 230
rect 1106 110 1138 230
rect 1208 110 1240 230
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
rect 1106 669 1138 865
rect 1208 669 1240 865
<< psubdiff >>
rect -30 378 1374 392
rect -30 346 -16 378
rect 16 346 1328 378
rect 1360 346 1374 378
rect -30 332 1374 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 1314 268 1374 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 1314 236 1328 268
rect 1360 236 1374 268
rect 1314 184 1374 236
rect 1314 152 1328 184
rect 1360 152 1374 184
rect 1314 100 1374 152
rect -30 30 30 68
rect 1314 68 1328 100
rect 1360 68 1374 100
rect 1314 30 1374 68
rect -30 16 1374 30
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
rect 1168 -16 1232 16
rect 1264 -16 1328 16
rect 1360 -16 1374 16
rect -30 -30 1374 -16
<< nsubdiff >>
rect -30 1024 1374 1038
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
rect 1168 992 1232 1024
rect 1264 992 1328 1024
rect 1360 992 1374 1024
rect -30 978 1374 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 1314 940 1374 978
rect -30 856 30 908
rect 1314 908 1328 940
rect 1360 908 1374 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1314 856 1374 908
rect 1314 824 1328 856
rect 1360 824 1374 856
rect 1314 772 1374 824
rect 1314 740 1328 772
rect 1360 740 1374 772
rect 1314 688 1374 740
rect 1314 656 1328 688
rect 1360 656 1374 688
rect -30 572 -16 604
rect 16 572 30 604
rect 1314 604 1374 656
rect -30 548 30 572
rect 1314 572 1328 604
rect 1360 572 1374 604
rect 1314 548 1374 572
rect -30 534 1374 548
rect -30 502 -16 534
rect 16 502 1328 534
rect 1360 502 1374 534
rect -30 488 1374 502
<< psubdiffcont >>
rect -16 346 16 378
rect 1328 346 1360 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 1328 236 1360 268
rect 1328 152 1360 184
rect 1328 68 1360 100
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
rect 1232 -16 1264 16
rect 1328 -16 1360 16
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
rect 1232 992 1264 1024
rect 1328 992 1360 1024
rect -16 908 16 940
rect 1328 908 1360 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 1328 824 1360 856
rect 1328 740 1360 772
rect 1328 656 1360 688
rect -16 572 16 604
rect 1328 572 1360 604
rect -16 502 16 534
rect 1328 502 1360 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 446 879 472 915
rect 548 879 574 915
rect 650 879 676 915
rect 752 879 778 915
rect 854 879 880 915
rect 956 879 982 915
rect 1160 879 1186 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 446 641 472 655
rect 548 641 574 655
rect 650 641 676 655
rect 752 641 778 655
rect 854 641 880 655
rect 956 641 982 655
rect 1160 641 1186 655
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
rect 939 627 999 641
rect 939 595 953 627
rect 985 595 999 627
rect 939 581 999 595
rect 1143 627 1203 641
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 581 1203 595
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
rect 1041 304 1101 318
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1041 258 1101 272
rect 1143 304 1203 318
rect 1143 272 1157 304
rect 1189 272 1203 304
rect 1143 258 1203 272
rect 140 244 166 258
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 752 244 778 258
rect 854 244 880 258
rect 956 244 982 258
rect 1058 244 1084 258
rect 1160 244 1186 258
rect 140 60 166 96
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 752 60 778 96
rect 854 60 880 96
rect 956 60 982 96
rect 1058 60 1084 96
rect 1160 60 1186 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 443 595 475 627
rect 545 595 577 627
rect 647 595 679 627
rect 749 595 781 627
rect 851 595 883 627
rect 953 595 985 627
rect 1157 595 1189 627
rect 137 272 169 304
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 749 272 781 304
rect 851 272 883 304
rect 953 272 985 304
rect 1055 272 1087 304
rect 1157 272 1189 304
<< metal1 >>
rect -30 1024 1374 1038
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
rect 1168 992 1232 1024
rect 1264 992 1328 1024
rect 1360 992 1374 1024
rect -30 978 1374 992
rect -16 940 16 978
rect -16 856 16 908
rect 178 865 230 978
rect 494 908 1036 940
rect 494 865 526 908
rect 1004 865 1036 908
rect 1198 865 1250 978
rect 76 861 86 865
rect -16 772 16 824
rect 67 860 86 861
rect 67 820 76 860
rect 67 819 86 820
rect -16 688 16 740
rect 76 669 86 819
rect 118 669 128 865
rect 178 669 188 865
rect 220 669 230 865
rect 280 669 290 865
rect 322 669 332 865
rect 382 669 392 865
rect 424 669 434 865
rect 484 669 494 865
rect 526 669 536 865
rect 586 669 596 865
rect 628 669 638 865
rect 688 777 698 865
rect 685 776 698 777
rect 730 777 740 865
rect 790 861 800 865
rect 787 860 800 861
rect 832 861 842 865
rect 832 860 845 861
rect 787 820 796 860
rect 836 820 845 860
rect 787 819 800 820
rect 730 776 743 777
rect 685 736 694 776
rect 734 736 743 776
rect 685 735 698 736
rect 688 669 698 735
rect 730 735 743 736
rect 730 669 740 735
rect 790 669 800 819
rect 832 819 845 820
rect 832 669 842 819
rect 892 777 902 865
rect 889 776 902 777
rect 934 777 944 865
rect 994 777 1004 865
rect 934 776 947 777
rect 889 736 898 776
rect 938 736 947 776
rect 889 735 902 736
rect 892 669 902 735
rect 934 735 947 736
rect 991 776 1004 777
rect 1036 777 1046 865
rect 1096 861 1106 865
rect 1093 860 1106 861
rect 1138 861 1148 865
rect 1138 860 1151 861
rect 1093 820 1102 860
rect 1142 820 1151 860
rect 1093 819 1106 820
rect 1036 776 1049 777
rect 991 736 1000 776
rect 1040 736 1049 776
rect 991 735 1004 736
rect 934 669 944 735
rect 994 669 1004 735
rect 1036 735 1049 736
rect 1036 669 1046 735
rect 1096 669 1106 819
rect 1138 819 1151 820
rect 1138 669 1148 819
rect 1198 669 1208 865
rect 1240 669 1250 865
rect 1328 940 1360 978
rect 1328 856 1360 908
rect 1328 772 1360 824
rect 1328 688 1360 740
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
rect 531 595 545 627
rect 577 595 591 627
rect 531 567 591 595
rect 633 595 647 627
rect 679 595 693 627
rect 633 567 693 595
rect 735 608 749 627
rect 781 608 795 627
rect 735 568 745 608
rect 785 568 795 608
rect 735 567 795 568
rect 837 595 851 627
rect 883 595 897 627
rect 837 567 897 595
rect 939 595 953 627
rect 985 595 999 627
rect 939 567 999 595
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 567 1203 595
rect 1328 604 1360 656
rect 137 525 169 567
rect -16 492 16 502
rect 124 524 182 525
rect 124 484 133 524
rect 173 484 182 524
rect 124 483 182 484
rect 239 436 271 567
rect 341 525 373 567
rect 328 524 386 525
rect 328 484 337 524
rect 377 484 386 524
rect 328 483 386 484
rect 137 404 271 436
rect -16 378 16 388
rect 137 357 169 404
rect 239 357 271 404
rect 341 357 373 483
rect 443 441 475 567
rect 545 525 577 567
rect 532 524 590 525
rect 532 484 541 524
rect 581 520 590 524
rect 656 520 688 567
rect 749 520 781 567
rect 581 484 592 520
rect 656 488 781 520
rect 532 483 592 484
rect 430 440 488 441
rect 430 400 439 440
rect 479 400 488 440
rect 560 436 592 483
rect 848 436 880 567
rect 944 525 976 567
rect 931 524 989 525
rect 931 484 940 524
rect 980 484 989 524
rect 931 483 989 484
rect 1042 524 1100 525
rect 1042 484 1051 524
rect 1091 520 1100 524
rect 1157 520 1189 567
rect 1091 488 1189 520
rect 1328 534 1360 572
rect 1328 492 1360 502
rect 1091 484 1100 488
rect 1042 483 1100 484
rect 430 399 488 400
rect 545 404 880 436
rect 443 357 475 399
rect 545 357 577 404
rect 848 357 880 404
rect 944 357 976 483
rect 1042 440 1100 441
rect 1042 400 1051 440
rect 1091 400 1100 440
rect 1042 399 1100 400
rect 1055 357 1087 399
rect 1157 357 1189 488
rect 1328 378 1360 388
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
rect 429 304 489 357
rect 429 272 443 304
rect 475 272 489 304
rect 531 304 591 357
rect 531 272 545 304
rect 577 272 591 304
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
rect 1041 304 1101 357
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1143 356 1203 357
rect 1143 316 1153 356
rect 1193 316 1203 356
rect 1143 304 1203 316
rect 1143 272 1157 304
rect 1189 272 1203 304
rect -16 184 16 236
rect 1328 268 1360 346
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
rect 892 189 902 230
rect 832 188 845 189
rect 787 148 796 188
rect 836 148 845 188
rect 787 147 800 148
rect 730 110 740 147
rect 790 110 800 147
rect 832 147 845 148
rect 889 188 902 189
rect 934 189 944 230
rect 994 189 1004 230
rect 934 188 947 189
rect 889 148 898 188
rect 938 148 947 188
rect 889 147 902 148
rect 832 110 842 147
rect 892 110 902 147
rect 934 147 947 148
rect 991 188 1004 189
rect 1036 189 1046 230
rect 1036 188 1049 189
rect 991 148 1000 188
rect 1040 148 1049 188
rect 991 147 1004 148
rect 934 110 944 147
rect 994 110 1004 147
rect 1036 147 1049 148
rect 1036 110 1046 147
rect 1096 110 1106 230
rect 1138 110 1148 230
rect 1198 110 1208 230
rect 1240 189 1250 230
rect 1240 188 1277 189
rect 1268 148 1277 188
rect 1240 147 1277 148
rect 1328 184 1360 236
rect 1240 110 1250 147
rect -16 30 16 68
rect 178 30 230 110
rect 586 30 638 110
rect 1096 30 1148 110
rect 1328 100 1360 152
rect 1328 30 1360 68
rect -30 16 1374 30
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
rect 1168 -16 1232 16
rect 1264 -16 1328 16
rect 1360 -16 1374 16
rect -30 -30 1374 -16
<< via1 >>
rect 76 820 86 860
rect 86 820 116 860
rect 796 820 800 860
rect 800 820 832 860
rect 832 820 836 860
rect 694 736 698 776
rect 698 736 730 776
rect 730 736 734 776
rect 898 736 902 776
rect 902 736 934 776
rect 934 736 938 776
rect 1102 820 1106 860
rect 1106 820 1138 860
rect 1138 820 1142 860
rect 1000 736 1004 776
rect 1004 736 1036 776
rect 1036 736 1040 776
rect 745 595 749 608
rect 749 595 781 608
rect 781 595 785 608
rect 745 568 785 595
rect 133 484 173 524
rect 337 484 377 524
rect 541 484 581 524
rect 439 400 479 440
rect 940 484 980 524
rect 1051 484 1091 524
rect 1051 400 1091 440
rect 235 316 275 356
rect 745 316 785 356
rect 1153 316 1193 356
rect 82 148 86 188
rect 86 148 118 188
rect 118 148 122 188
rect 388 148 392 188
rect 392 148 424 188
rect 424 148 428 188
rect 490 148 494 188
rect 494 148 526 188
rect 526 148 530 188
rect 694 148 698 188
rect 698 148 730 188
rect 730 148 734 188
rect 796 148 800 188
rect 800 148 832 188
rect 832 148 836 188
rect 898 148 902 188
rect 902 148 934 188
rect 934 148 938 188
rect 1000 148 1004 188
rect 1004 148 1036 188
rect 1036 148 1040 188
rect 1228 148 1240 188
rect 1240 148 1268 188
<< metal2 >>
rect 235 904 938 944
rect 31 820 76 860
rect 116 820 125 860
rect 31 440 71 820
rect 235 777 275 904
rect 898 860 938 904
rect 163 776 275 777
rect 592 820 796 860
rect 836 820 845 860
rect 898 820 1102 860
rect 1142 820 1151 860
rect 592 776 632 820
rect 133 736 275 776
rect 460 736 632 776
rect 685 736 694 776
rect 734 736 898 776
rect 938 736 947 776
rect 991 736 1000 776
rect 1040 736 1049 776
rect 133 735 221 736
rect 133 524 173 735
rect 460 692 500 736
rect 235 652 500 692
rect 643 652 887 692
rect 124 484 133 524
rect 173 484 182 524
rect 235 440 275 652
rect 355 524 413 525
rect 328 484 337 524
rect 377 484 541 524
rect 581 484 590 524
rect 355 483 413 484
rect 451 440 509 441
rect 643 440 683 652
rect 847 608 887 652
rect 1000 608 1040 736
rect 1102 692 1142 820
rect 1102 652 1193 692
rect 736 568 745 608
rect 785 568 794 608
rect 847 568 938 608
rect 1000 568 1091 608
rect 745 524 785 568
rect 898 524 938 568
rect 1051 524 1091 568
rect 745 484 836 524
rect 898 484 940 524
rect 980 484 989 524
rect 1042 484 1051 524
rect 1091 484 1100 524
rect 31 400 275 440
rect 430 400 439 440
rect 479 400 683 440
rect 451 399 509 400
rect 259 356 317 357
rect 796 356 836 484
rect 1153 440 1193 652
rect 1042 400 1051 440
rect 1091 400 1295 440
rect 226 316 235 356
rect 275 316 745 356
rect 785 316 836 356
rect 1000 316 1153 356
rect 1193 316 1202 356
rect 259 315 317 316
rect 1000 272 1040 316
rect 388 232 632 272
rect 388 188 428 232
rect 592 188 632 232
rect 694 232 1040 272
rect 694 188 734 232
rect 898 188 938 232
rect 1255 188 1295 400
rect 73 148 82 188
rect 122 148 326 188
rect 379 148 388 188
rect 428 148 437 188
rect 481 148 490 188
rect 530 148 539 188
rect 592 148 694 188
rect 734 148 743 188
rect 787 148 796 188
rect 836 148 845 188
rect 889 148 898 188
rect 938 148 947 188
rect 991 148 1000 188
rect 1040 148 1049 188
rect 1219 148 1228 188
rect 1268 148 1295 188
rect 286 104 326 148
rect 490 104 530 148
rect 286 64 530 104
rect 796 104 836 148
rect 1000 104 1040 148
rect 796 64 1040 104
<< labels >>
rlabel metal2 451 399 509 441 0 A
port 1 nsew signal input
rlabel metal2 355 483 413 525 0 B
port 2 nsew signal input
rlabel metal2 259 315 317 357 0 C
port 3 nsew signal input
rlabel metal2 163 735 221 777 0 Z
port 4 nsew signal output
rlabel metal1 -30 978 1374 1038 0 VDD
port 5 nsew power bidirectional
rlabel metal1 -30 -30 1374 30 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
