magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1998 1086
<< nmos >>
rect 140 96 166 244
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 650 96 676 244
rect 752 96 778 244
rect 854 96 880 244
rect 956 96 982 244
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
rect 1058 655 1084 879
rect 1160 655 1186 879
rect 1364 655 1390 879
rect 1466 655 1492 879
rect 1568 655 1594 879
rect 1670 655 1696 879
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
rect 880 230 956 244
rect 880 110 902 230
rect 934 110 956 230
rect 880 96 956 110
rect 982 230 1050 244
rect 982 110 1004 230
rect 1036 110 1050 230
rect 982 96 1050 110
rect 1092 230 1160 244
rect 1092 110 1106 230
rect 1138 110 1160 230
rect 1092 96 1160 110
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
rect 1296 865 1364 879
rect 1296 669 1310 865
rect 1342 669 1364 865
rect 1296 655 1364 669
rect 1390 865 1466 879
rect 1390 669 1412 865
rect 1444 669 1466 865
rect 1390 655 1466 669
rect 1492 865 1568 879
rect 1492 669 1514 865
rect 1546 669 1568 865
rect 1492 655 1568 669
rect 1594 865 1670 879
rect 1594 669 1616 865
rect 1648 669 1670 865
rect 1594 655 1670 669
rect 1696 865 1764 879
rect 1696 669 1718 865
rect 1750 669 1764 865
rect 1696 655 1764 669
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
rect 1310 669 1342 865
rect 1412 669 1444 865
rect 1514 669 1546 865
rect 1616 669 1648 865
rect 1718 669 1750 865
<< psubdiff >>
rect -30 378 1950 392
rect -30 346 -16 378
rect 16 346 1904 378
rect 1936 346 1950 378
rect -30 332 1950 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 1890 268 1950 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 1890 236 1904 268
rect 1936 236 1950 268
rect 1890 184 1950 236
rect 1890 152 1904 184
rect 1936 152 1950 184
rect 1890 100 1950 152
rect -30 30 30 68
rect 1890 68 1904 100
rect 1936 68 1950 100
rect 1890 30 1950 68
rect -30 16 1950 30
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
rect 1360 -16 1424 16
rect 1456 -16 1520 16
rect 1552 -16 1616 16
rect 1648 -16 1712 16
rect 1744 -16 1808 16
rect 1840 -16 1904 16
rect 1936 -16 1950 16
rect -30 -30 1950 -16
<< nsubdiff >>
rect -30 1024 1950 1038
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
rect 1360 992 1424 1024
rect 1456 992 1520 1024
rect 1552 992 1616 1024
rect 1648 992 1712 1024
rect 1744 992 1808 1024
rect 1840 992 1904 1024
rect 1936 992 1950 1024
rect -30 978 1950 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 1890 940 1950 978
rect -30 856 30 908
rect 1890 908 1904 940
rect 1936 908 1950 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1890 856 1950 908
rect 1890 824 1904 856
rect 1936 824 1950 856
rect 1890 772 1950 824
rect 1890 740 1904 772
rect 1936 740 1950 772
rect 1890 688 1950 740
rect 1890 656 1904 688
rect 1936 656 1950 688
rect -30 572 -16 604
rect 16 572 30 604
rect 1890 604 1950 656
rect -30 548 30 572
rect 1890 572 1904 604
rect 1936 572 1950 604
rect 1890 548 1950 572
rect -30 534 1950 548
rect -30 502 -16 534
rect 16 502 1904 534
rect 1936 502 1950 534
rect -30 488 1950 502
<< psubdiffcont >>
rect -16 346 16 378
rect 1904 346 1936 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 1904 236 1936 268
rect 1904 152 1936 184
rect 1904 68 1936 100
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
rect 1424 -16 1456 16
rect 1520 -16 1552 16
rect 1616 -16 1648 16
rect 1712 -16 1744 16
rect 1808 -16 1840 16
rect 1904 -16 1936 16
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
rect 1424 992 1456 1024
rect 1520 992 1552 1024
rect 1616 992 1648 1024
rect 1712 992 1744 1024
rect 1808 992 1840 1024
rect 1904 992 1936 1024
rect -16 908 16 940
rect 1904 908 1936 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 1904 824 1936 856
rect 1904 740 1936 772
rect 1904 656 1936 688
rect -16 572 16 604
rect 1904 572 1936 604
rect -16 502 16 534
rect 1904 502 1936 534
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
rect 1058 879 1084 915
rect 1160 879 1186 915
rect 1364 879 1390 915
rect 1466 879 1492 915
rect 1568 879 1594 915
rect 1670 879 1696 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 446 641 472 655
rect 548 641 574 655
rect 650 641 676 655
rect 752 641 778 655
rect 854 641 880 655
rect 956 641 982 655
rect 1058 641 1084 655
rect 1160 641 1186 655
rect 1364 641 1390 655
rect 1466 641 1492 655
rect 1568 641 1594 655
rect 1670 641 1696 655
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
rect 1041 627 1101 641
rect 1041 595 1055 627
rect 1087 595 1101 627
rect 1041 581 1101 595
rect 1143 627 1203 641
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 581 1203 595
rect 1347 627 1407 641
rect 1347 595 1361 627
rect 1393 595 1407 627
rect 1347 581 1407 595
rect 1449 627 1509 641
rect 1449 595 1463 627
rect 1495 595 1509 627
rect 1449 581 1509 595
rect 1551 627 1611 641
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 581 1611 595
rect 1653 627 1713 641
rect 1653 595 1667 627
rect 1699 595 1713 627
rect 1653 581 1713 595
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
rect 939 304 999 318
rect 939 272 953 304
rect 985 272 999 304
rect 939 258 999 272
rect 1143 304 1203 318
rect 1143 272 1157 304
rect 1189 272 1203 304
rect 1143 258 1203 272
rect 140 244 166 258
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 650 244 676 258
rect 752 244 778 258
rect 854 244 880 258
rect 956 244 982 258
rect 1160 244 1186 258
rect 140 60 166 96
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 650 60 676 96
rect 752 60 778 96
rect 854 60 880 96
rect 956 60 982 96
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
rect 1055 595 1087 627
rect 1157 595 1189 627
rect 1361 595 1393 627
rect 1463 595 1495 627
rect 1565 595 1597 627
rect 1667 595 1699 627
rect 137 272 169 304
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 647 272 679 304
rect 749 272 781 304
rect 851 272 883 304
rect 953 272 985 304
rect 1157 272 1189 304
<< metal1 >>
rect -30 1024 1950 1038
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
rect 1360 992 1424 1024
rect 1456 992 1520 1024
rect 1552 992 1616 1024
rect 1648 992 1712 1024
rect 1744 992 1808 1024
rect 1840 992 1904 1024
rect 1936 992 1950 1024
rect -30 978 1950 992
rect -16 940 16 978
rect -16 856 16 908
rect 86 908 628 940
rect 86 865 118 908
rect 596 865 628 908
rect 892 865 944 978
rect 1096 865 1148 978
rect 1904 940 1936 978
rect 1208 908 1648 940
rect 1208 865 1240 908
rect 1412 865 1444 908
rect 1616 865 1648 908
rect -16 772 16 824
rect 76 777 86 865
rect -16 688 16 740
rect 73 776 86 777
rect 118 777 128 865
rect 118 776 131 777
rect 73 736 82 776
rect 122 736 131 776
rect 73 735 86 736
rect 76 669 86 735
rect 118 735 131 736
rect 118 669 128 735
rect 178 669 188 865
rect 220 669 230 865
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
rect 484 777 494 865
rect 481 776 494 777
rect 526 777 536 865
rect 526 776 539 777
rect 481 736 490 776
rect 530 736 539 776
rect 481 735 494 736
rect 484 669 494 735
rect 526 735 539 736
rect 526 669 536 735
rect 586 669 596 865
rect 628 669 638 865
rect 688 669 698 865
rect 730 669 740 865
rect 790 669 800 865
rect 832 669 842 865
rect 892 669 902 865
rect 934 669 944 865
rect 994 861 1004 865
rect 991 860 1004 861
rect 1036 861 1046 865
rect 1036 860 1049 861
rect 991 820 1000 860
rect 1040 820 1049 860
rect 991 819 1004 820
rect 994 669 1004 819
rect 1036 819 1049 820
rect 1036 669 1046 819
rect 1096 669 1106 865
rect 1138 669 1148 865
rect 1198 669 1208 865
rect 1240 669 1250 865
rect 1300 777 1310 865
rect 1297 776 1310 777
rect 1342 777 1352 865
rect 1342 776 1355 777
rect 1297 736 1306 776
rect 1346 736 1355 776
rect 1297 735 1310 736
rect 1300 669 1310 735
rect 1342 735 1355 736
rect 1342 669 1352 735
rect 1402 669 1412 865
rect 1444 669 1454 865
rect 1504 777 1514 865
rect 1501 776 1514 777
rect 1546 777 1556 865
rect 1546 776 1559 777
rect 1501 736 1510 776
rect 1550 736 1559 776
rect 1501 735 1514 736
rect 1504 669 1514 735
rect 1546 735 1559 736
rect 1546 669 1556 735
rect 1606 669 1616 865
rect 1648 669 1658 865
rect 1708 777 1718 865
rect 1699 776 1718 777
rect 1699 736 1708 776
rect 1699 735 1718 736
rect 1708 669 1718 735
rect 1750 669 1760 865
rect 1904 856 1936 908
rect 1904 772 1936 824
rect 1904 688 1936 740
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
rect 1347 595 1361 627
rect 1393 595 1407 627
rect 1347 567 1407 595
rect 1449 595 1463 627
rect 1495 595 1509 627
rect 1449 567 1509 595
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 567 1611 595
rect 1653 595 1667 627
rect 1699 595 1713 627
rect 1653 567 1713 595
rect 1904 604 1936 656
rect -16 492 16 502
rect 137 436 169 567
rect 239 525 271 567
rect 341 525 373 567
rect 443 525 475 567
rect 226 524 284 525
rect 226 484 235 524
rect 275 484 284 524
rect 226 483 284 484
rect 328 524 386 525
rect 328 484 337 524
rect 377 484 386 524
rect 328 483 386 484
rect 430 524 488 525
rect 430 484 439 524
rect 479 484 488 524
rect 430 483 488 484
rect 545 520 577 567
rect 647 525 679 567
rect 643 524 701 525
rect 643 520 652 524
rect 545 488 652 520
rect 341 436 373 483
rect 545 436 577 488
rect 643 484 652 488
rect 692 484 701 524
rect 953 520 985 567
rect 1055 520 1087 567
rect 1157 525 1189 567
rect 643 483 701 484
rect 752 488 1087 520
rect 752 436 784 488
rect 137 404 373 436
rect -16 378 16 388
rect 137 357 169 404
rect 341 357 373 404
rect 443 404 577 436
rect 656 404 784 436
rect 835 440 893 441
rect 443 357 475 404
rect 656 357 688 404
rect 835 400 844 440
rect 884 400 893 440
rect 1055 436 1087 488
rect 1144 524 1202 525
rect 1144 484 1153 524
rect 1193 520 1202 524
rect 1361 520 1393 567
rect 1193 488 1393 520
rect 1463 520 1495 567
rect 1565 520 1597 567
rect 1667 520 1699 567
rect 1463 488 1699 520
rect 1904 534 1936 572
rect 1904 492 1936 502
rect 1193 484 1202 488
rect 1144 483 1202 484
rect 1297 440 1355 441
rect 1297 436 1306 440
rect 1055 404 1306 436
rect 835 399 893 400
rect 1297 400 1306 404
rect 1346 436 1355 440
rect 1463 436 1495 488
rect 1346 404 1495 436
rect 1346 400 1355 404
rect 1297 399 1355 400
rect 848 357 880 399
rect 1904 378 1936 388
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
rect 939 356 999 357
rect 939 316 949 356
rect 989 316 999 356
rect 939 304 999 316
rect 1123 356 1203 357
rect 1123 316 1132 356
rect 1172 316 1203 356
rect 1123 315 1203 316
rect 939 272 953 304
rect 985 272 999 304
rect 1143 304 1203 315
rect 1143 272 1157 304
rect 1189 272 1203 304
rect -16 184 16 236
rect 1904 268 1936 346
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
rect 1096 189 1106 230
rect 1036 188 1049 189
rect 991 148 1000 188
rect 1040 148 1049 188
rect 991 147 1004 148
rect 934 110 944 147
rect 994 110 1004 147
rect 1036 147 1049 148
rect 1093 188 1106 189
rect 1138 189 1148 230
rect 1138 188 1151 189
rect 1093 148 1102 188
rect 1142 148 1151 188
rect 1093 147 1106 148
rect 1036 110 1046 147
rect 1096 110 1106 147
rect 1138 147 1151 148
rect 1138 110 1148 147
rect 1198 110 1208 230
rect 1240 184 1250 230
rect 1501 188 1559 189
rect 1501 184 1510 188
rect 1240 152 1510 184
rect 1240 110 1250 152
rect 1501 148 1510 152
rect 1550 148 1559 188
rect 1501 147 1559 148
rect 1904 184 1936 236
rect -16 30 16 68
rect 178 30 230 110
rect 586 30 638 110
rect 1198 30 1250 110
rect 1904 100 1936 152
rect 1904 30 1936 68
rect -30 16 1950 30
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
rect 1360 -16 1424 16
rect 1456 -16 1520 16
rect 1552 -16 1616 16
rect 1648 -16 1712 16
rect 1744 -16 1808 16
rect 1840 -16 1904 16
rect 1936 -16 1950 16
rect -30 -30 1950 -16
<< via1 >>
rect 82 736 86 776
rect 86 736 118 776
rect 118 736 122 776
rect 388 820 392 860
rect 392 820 424 860
rect 424 820 428 860
rect 286 736 290 776
rect 290 736 322 776
rect 322 736 326 776
rect 490 736 494 776
rect 494 736 526 776
rect 526 736 530 776
rect 1000 820 1004 860
rect 1004 820 1036 860
rect 1036 820 1040 860
rect 1306 736 1310 776
rect 1310 736 1342 776
rect 1342 736 1346 776
rect 1510 736 1514 776
rect 1514 736 1546 776
rect 1546 736 1550 776
rect 1708 736 1718 776
rect 1718 736 1748 776
rect 745 595 749 608
rect 749 595 781 608
rect 781 595 785 608
rect 745 568 785 595
rect 847 595 851 608
rect 851 595 883 608
rect 883 595 887 608
rect 847 568 887 595
rect 235 484 275 524
rect 337 484 377 524
rect 439 484 479 524
rect 652 484 692 524
rect 844 400 884 440
rect 1153 484 1193 524
rect 1306 400 1346 440
rect 235 316 275 356
rect 541 316 581 356
rect 748 316 788 356
rect 949 316 989 356
rect 1132 316 1172 356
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
rect 1102 148 1106 188
rect 1106 148 1138 188
rect 1138 148 1142 188
rect 1510 148 1550 188
<< metal2 >>
rect 379 820 388 860
rect 428 820 1000 860
rect 1040 820 1049 860
rect 73 736 82 776
rect 122 736 131 776
rect 277 736 286 776
rect 326 736 490 776
rect 530 736 539 776
rect 1297 736 1306 776
rect 1346 736 1355 776
rect 1501 736 1510 776
rect 1550 736 1708 776
rect 1748 736 1757 776
rect 82 272 122 736
rect 235 652 887 692
rect 235 524 275 652
rect 355 608 413 609
rect 847 608 887 652
rect 337 568 745 608
rect 785 568 794 608
rect 838 568 847 608
rect 887 568 980 608
rect 337 567 413 568
rect 337 524 377 567
rect 226 484 235 524
rect 275 484 284 524
rect 328 484 337 524
rect 377 484 386 524
rect 430 484 439 524
rect 479 484 488 524
rect 235 441 275 484
rect 235 440 317 441
rect 439 440 479 484
rect 235 400 479 440
rect 541 440 581 568
rect 643 524 701 525
rect 940 524 980 568
rect 643 484 652 524
rect 692 484 788 524
rect 940 484 989 524
rect 1144 484 1153 524
rect 1193 484 1202 524
rect 643 483 701 484
rect 748 440 788 484
rect 541 400 683 440
rect 748 400 844 440
rect 884 400 893 440
rect 235 399 317 400
rect 235 356 275 399
rect 439 356 479 400
rect 643 356 683 400
rect 949 356 989 484
rect 1153 440 1193 484
rect 1306 440 1346 736
rect 1132 400 1193 440
rect 1297 400 1306 440
rect 1346 400 1355 440
rect 1132 356 1172 400
rect 226 316 235 356
rect 275 316 284 356
rect 439 316 541 356
rect 581 316 590 356
rect 643 316 748 356
rect 788 316 797 356
rect 940 316 949 356
rect 989 316 998 356
rect 1123 316 1132 356
rect 1172 316 1181 356
rect 1132 272 1172 316
rect 82 232 1172 272
rect 388 188 428 232
rect 796 188 836 232
rect 1000 188 1040 232
rect 1306 188 1346 400
rect 1510 188 1550 736
rect 73 148 82 188
rect 122 148 173 188
rect 379 148 388 188
rect 428 148 437 188
rect 481 148 490 188
rect 530 148 539 188
rect 685 148 694 188
rect 734 148 743 188
rect 787 148 796 188
rect 836 148 845 188
rect 889 148 898 188
rect 938 148 947 188
rect 991 148 1000 188
rect 1040 148 1049 188
rect 1093 148 1102 188
rect 1142 148 1151 188
rect 1255 148 1346 188
rect 1501 148 1510 188
rect 1550 148 1559 188
rect 133 104 173 148
rect 490 104 530 148
rect 133 64 530 104
rect 694 104 734 148
rect 898 104 938 148
rect 694 64 938 104
rect 1102 105 1142 148
rect 1102 104 1181 105
rect 1255 104 1295 148
rect 1102 64 1295 104
rect 1123 63 1181 64
<< labels >>
rlabel metal2 643 483 701 525 0 A
port 1 nsew signal input
rlabel metal2 355 567 413 609 0 B
port 2 nsew signal input
rlabel metal2 259 399 317 441 0 C
port 3 nsew signal input
rlabel metal2 1123 63 1181 105 0 Z
port 4 nsew signal output
rlabel metal1 -30 978 1950 1038 0 VDD
port 5 nsew power bidirectional
rlabel metal1 -30 -30 1950 30 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1920 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
