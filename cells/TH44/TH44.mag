magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1422 1086
<< nmos >>
rect 140 96 166 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 650 96 676 244
rect 752 96 778 244
rect 854 96 880 244
rect 956 96 982 244
rect 1058 96 1084 244
rect 1160 96 1186 244
<< pmos >>
rect 140 655 166 879
rect 344 655 370 879
rect 446 655 472 879
rect 548 655 574 879
rect 650 655 676 879
rect 752 655 778 879
rect 854 655 880 879
rect 956 655 982 879
rect 1058 655 1084 879
rect 1160 655 1186 879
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
rect 778 865 854 879
rect 778 669 800 865
rect 832 669 854 865
rect 778 655 854 669
rect 880 865 956 879
rect 880 669 902 865
rect 934 669 956 865
rect 880 655 956 669
rect 982 865 1058 879
rect 982 669 1004 865
rect 1036 669 1058 865
rect 982 655 1058 669
rect 1084 865 1160 879
rect 1084 669 1106 865
rect 1138 669 1160 865
rect 1084 655 1160 669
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
rect 344 879 370 915
rect 446 879 472 915
rect 548 879 574 915
rect 650 879 676 915
rect 752 879 778 915
rect 854 879 880 915
rect 956 879 982 915
rect 1058 879 1084 915
rect 1160 879 1186 915
rect 140 641 166 655
rect 344 641 370 655
rect 446 641 472 655
rect 548 641 574 655
rect 650 641 676 655
rect 752 641 778 655
rect 854 641 880 655
rect 956 641 982 655
rect 1058 641 1084 655
rect 1160 641 1186 655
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
rect 837 627 897 641
rect 837 595 851 627
rect 883 595 897 627
rect 837 581 897 595
rect 939 627 999 641
rect 939 595 953 627
rect 985 595 999 627
rect 939 581 999 595
rect 1041 627 1101 641
rect 1041 595 1055 627
rect 1087 595 1101 627
rect 1041 581 1101 595
rect 1143 627 1203 641
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 581 1203 595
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
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 650 244 676 258
rect 752 244 778 258
rect 854 244 880 258
rect 956 244 982 258
rect 1058 244 1084 258
rect 1160 244 1186 258
rect 140 60 166 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 650 60 676 96
rect 752 60 778 96
rect 854 60 880 96
rect 956 60 982 96
rect 1058 60 1084 96
rect 1160 60 1186 96
<< polycont >>
rect 137 595 169 627
rect 341 595 373 627
rect 443 595 475 627
rect 545 595 577 627
rect 647 595 679 627
rect 749 595 781 627
rect 851 595 883 627
rect 953 595 985 627
rect 1055 595 1087 627
rect 1157 595 1189 627
rect 137 272 169 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 647 272 679 304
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
rect -16 772 16 824
rect -16 688 16 740
rect 76 865 128 978
rect 290 908 730 940
rect 290 865 322 908
rect 494 865 526 908
rect 698 865 730 908
rect 1096 865 1148 978
rect 1328 940 1360 978
rect 76 669 86 865
rect 118 669 128 865
rect 178 777 188 865
rect 175 776 188 777
rect 220 777 230 865
rect 220 776 233 777
rect 175 736 184 776
rect 224 736 233 776
rect 175 735 188 736
rect 178 669 188 735
rect 220 735 233 736
rect 220 669 230 735
rect 280 669 290 865
rect 322 669 332 865
rect 382 861 392 865
rect 379 860 392 861
rect 424 861 434 865
rect 424 860 437 861
rect 379 820 388 860
rect 428 820 437 860
rect 379 819 392 820
rect 382 669 392 819
rect 424 819 437 820
rect 424 669 434 819
rect 484 777 494 865
rect 481 776 494 777
rect 526 777 536 865
rect 586 861 596 865
rect 583 860 596 861
rect 628 861 638 865
rect 628 860 641 861
rect 583 820 592 860
rect 632 820 641 860
rect 583 819 596 820
rect 526 776 539 777
rect 481 736 490 776
rect 530 736 539 776
rect 481 735 494 736
rect 484 669 494 735
rect 526 735 539 736
rect 526 669 536 735
rect 586 669 596 819
rect 628 819 641 820
rect 628 669 638 819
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
rect 1036 669 1046 865
rect 1096 669 1106 865
rect 1138 669 1148 865
rect 1198 861 1208 865
rect 1195 860 1208 861
rect 1240 861 1250 865
rect 1240 860 1253 861
rect 1195 820 1204 860
rect 1244 820 1253 860
rect 1195 819 1208 820
rect 1198 669 1208 819
rect 1240 819 1253 820
rect 1328 856 1360 908
rect 1240 669 1250 819
rect 1328 772 1360 824
rect 1328 688 1360 740
rect -16 604 16 656
rect -16 534 16 572
rect 123 595 137 627
rect 169 595 183 627
rect 123 567 183 595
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
rect 735 595 749 627
rect 781 595 795 627
rect 735 567 795 595
rect 837 608 851 627
rect 883 608 897 627
rect 837 568 847 608
rect 887 568 897 608
rect 837 567 897 568
rect 939 595 953 627
rect 985 595 999 627
rect 939 567 999 595
rect 1041 595 1055 627
rect 1087 595 1101 627
rect 1041 567 1101 595
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 567 1203 595
rect 1328 604 1360 656
rect 137 525 169 567
rect -16 492 16 502
rect 73 524 169 525
rect 73 484 82 524
rect 122 484 169 524
rect 73 483 169 484
rect -16 378 16 388
rect 137 357 169 483
rect 341 357 373 567
rect 443 436 475 567
rect 545 525 577 567
rect 532 524 590 525
rect 532 484 541 524
rect 581 484 590 524
rect 656 520 688 567
rect 749 520 781 567
rect 656 488 781 520
rect 532 483 590 484
rect 634 440 692 441
rect 634 436 643 440
rect 443 404 643 436
rect 443 357 475 404
rect 634 400 643 404
rect 683 400 692 440
rect 634 399 692 400
rect 749 357 781 488
rect 848 357 880 567
rect 953 357 985 567
rect 1055 525 1087 567
rect 1042 524 1100 525
rect 1042 484 1051 524
rect 1091 484 1100 524
rect 1042 483 1100 484
rect 1055 357 1087 483
rect 1157 441 1189 567
rect 1328 534 1360 572
rect 1328 492 1360 502
rect 1144 440 1202 441
rect 1144 400 1153 440
rect 1193 400 1202 440
rect 1144 399 1202 400
rect 1157 357 1189 399
rect 1328 378 1360 388
rect -16 268 16 346
rect 123 304 183 357
rect 123 272 137 304
rect 169 272 183 304
rect 327 356 387 357
rect 327 316 337 356
rect 377 316 387 356
rect 327 304 387 316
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
rect 837 304 897 357
rect 837 272 851 304
rect 883 272 897 304
rect 939 356 999 357
rect 939 316 949 356
rect 989 316 999 356
rect 939 304 999 316
rect 939 272 953 304
rect 985 272 999 304
rect 1041 304 1101 357
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1143 304 1203 357
rect 1143 272 1157 304
rect 1189 272 1203 304
rect -16 184 16 236
rect 1328 268 1360 346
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
rect 892 110 902 230
rect 934 110 944 230
rect 994 110 1004 230
rect 1036 110 1046 230
rect 1096 110 1106 230
rect 1138 110 1148 230
rect 1198 110 1208 230
rect 1240 189 1250 230
rect 1240 188 1277 189
rect 1268 148 1277 188
rect 1240 147 1277 148
rect 1328 184 1360 236
rect 1240 110 1250 147
rect 76 30 128 110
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
rect 184 736 188 776
rect 188 736 220 776
rect 220 736 224 776
rect 388 820 392 860
rect 392 820 424 860
rect 424 820 428 860
rect 592 820 596 860
rect 596 820 628 860
rect 628 820 632 860
rect 490 736 494 776
rect 494 736 526 776
rect 526 736 530 776
rect 694 736 698 776
rect 698 736 730 776
rect 730 736 734 776
rect 1204 820 1208 860
rect 1208 820 1240 860
rect 1240 820 1244 860
rect 847 595 851 608
rect 851 595 883 608
rect 883 595 887 608
rect 847 568 887 595
rect 82 484 122 524
rect 541 484 581 524
rect 643 400 683 440
rect 1051 484 1091 524
rect 1153 400 1193 440
rect 337 316 377 356
rect 541 316 581 356
rect 643 316 683 356
rect 745 316 785 356
rect 949 316 989 356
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
rect 592 148 596 188
rect 596 148 628 188
rect 628 148 632 188
rect 694 148 698 188
rect 698 148 730 188
rect 730 148 734 188
rect 1228 148 1240 188
rect 1240 148 1268 188
<< metal2 >>
rect 163 944 221 945
rect 82 904 734 944
rect 82 903 221 904
rect 82 524 122 903
rect 694 860 734 904
rect 235 820 388 860
rect 428 820 592 860
rect 632 820 641 860
rect 694 820 1204 860
rect 1244 820 1253 860
rect 235 776 275 820
rect 175 736 184 776
rect 224 736 275 776
rect 388 736 490 776
rect 530 736 539 776
rect 685 736 694 776
rect 734 736 1091 776
rect 388 692 428 736
rect 1051 692 1091 736
rect 1204 692 1244 820
rect 184 652 428 692
rect 490 652 989 692
rect 1051 652 1142 692
rect 1204 652 1295 692
rect 73 484 82 524
rect 122 484 131 524
rect 184 440 224 652
rect 490 608 530 652
rect 439 568 530 608
rect 838 568 847 608
rect 887 568 896 608
rect 439 524 479 568
rect 547 524 605 525
rect 847 524 887 568
rect 133 400 224 440
rect 388 484 479 524
rect 532 484 541 524
rect 581 484 887 524
rect 949 524 989 652
rect 1102 608 1142 652
rect 1102 568 1193 608
rect 949 484 1051 524
rect 1091 484 1100 524
rect 133 272 173 400
rect 388 357 428 484
rect 355 356 428 357
rect 541 483 605 484
rect 541 356 581 483
rect 643 440 701 441
rect 1153 440 1193 568
rect 634 400 643 440
rect 683 400 980 440
rect 643 399 701 400
rect 643 356 701 357
rect 940 356 980 400
rect 1132 400 1153 440
rect 1193 400 1202 440
rect 328 316 337 356
rect 377 316 428 356
rect 532 316 541 356
rect 581 316 590 356
rect 634 316 643 356
rect 683 316 745 356
rect 785 316 794 356
rect 940 316 949 356
rect 989 316 998 356
rect 355 315 413 316
rect 643 315 701 316
rect 1132 272 1172 400
rect 133 232 326 272
rect 286 188 326 232
rect 388 232 632 272
rect 388 188 428 232
rect 592 188 632 232
rect 1000 232 1172 272
rect 1000 188 1040 232
rect 1255 188 1295 652
rect 175 148 184 188
rect 224 148 233 188
rect 277 148 286 188
rect 326 148 335 188
rect 379 148 388 188
rect 428 148 437 188
rect 481 148 490 188
rect 530 148 539 188
rect 583 148 592 188
rect 632 148 641 188
rect 685 148 694 188
rect 734 148 1040 188
rect 1219 148 1228 188
rect 1268 148 1295 188
rect 184 104 224 148
rect 388 104 428 148
rect 184 64 428 104
rect 490 104 530 148
rect 694 104 734 148
rect 490 64 734 104
<< labels >>
rlabel metal2 643 315 701 357 0 A
port 1 nsew signal input
rlabel metal2 547 483 605 525 0 B
port 2 nsew signal input
rlabel metal2 643 399 701 441 0 C
port 3 nsew signal input
rlabel metal2 355 315 413 357 0 D
port 4 nsew signal input
rlabel metal2 163 903 221 945 0 Z
port 5 nsew signal output
rlabel metal1 -30 978 1374 1038 0 VDD
port 6 nsew power bidirectional
rlabel metal1 -30 -30 1374 30 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
