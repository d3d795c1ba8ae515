magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 1902 1086
<< nmos >>
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 548 96 574 244
rect 650 96 676 244
rect 752 96 778 244
rect 854 96 880 244
rect 956 96 982 244
rect 1058 96 1084 244
rect 1262 96 1288 244
rect 1364 96 1390 244
rect 1466 96 1492 244
rect 1568 96 1594 244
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
rect 1262 655 1288 879
rect 1364 655 1390 879
rect 1568 655 1594 879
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
rect 982 230 1058 244
rect 982 110 1004 230
rect 1036 110 1058 230
rect 982 96 1058 110
rect 1084 230 1152 244
rect 1084 110 1106 230
rect 1138 110 1152 230
rect 1084 96 1152 110
rect 1194 230 1262 244
rect 1194 110 1208 230
rect 1240 110 1262 230
rect 1194 96 1262 110
rect 1288 230 1364 244
rect 1288 110 1310 230
rect 1342 110 1364 230
rect 1288 96 1364 110
rect 1390 230 1466 244
rect 1390 110 1412 230
rect 1444 110 1466 230
rect 1390 96 1466 110
rect 1492 230 1568 244
rect 1492 110 1514 230
rect 1546 110 1568 230
rect 1492 96 1568 110
rect 1594 230 1662 244
rect 1594 110 1616 230
rect 1648 110 1662 230
rect 1594 96 1662 110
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
rect 1084 865 1152 879
rect 1084 669 1106 865
rect 1138 669 1152 865
rect 1084 655 1152 669
rect 1194 865 1262 879
rect 1194 669 1208 865
rect 1240 669 1262 865
rect 1194 655 1262 669
rect 1288 865 1364 879
rect 1288 669 1310 865
rect 1342 669 1364 865
rect 1288 655 1364 669
rect 1390 865 1458 879
rect 1390 669 1412 865
rect 1444 669 1458 865
rect 1390 655 1458 669
rect 1500 865 1568 879
rect 1500 669 1514 865
rect 1546 669 1568 865
rect 1500 655 1568 669
rect 1594 865 1662 879
rect 1594 669 1616 865
rect 1648 669 1662 865
rect 1594 655 1662 669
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
rect 1106 110 1138 230
rect 1208 110 1240 230
rect 1310 110 1342 230
rect 1412 110 1444 230
rect 1514 110 1546 230
rect 1616 110 1648 230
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
<< psubdiff >>
rect -30 378 1854 392
rect -30 346 -16 378
rect 16 346 1808 378
rect 1840 346 1854 378
rect -30 332 1854 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 1794 268 1854 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 1794 236 1808 268
rect 1840 236 1854 268
rect 1794 184 1854 236
rect 1794 152 1808 184
rect 1840 152 1854 184
rect 1794 100 1854 152
rect -30 30 30 68
rect 1794 68 1808 100
rect 1840 68 1854 100
rect 1794 30 1854 68
rect -30 16 1854 30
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
rect 1840 -16 1854 16
rect -30 -30 1854 -16
<< nsubdiff >>
rect -30 1024 1854 1038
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
rect 1840 992 1854 1024
rect -30 978 1854 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 1794 940 1854 978
rect -30 856 30 908
rect 1794 908 1808 940
rect 1840 908 1854 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1794 856 1854 908
rect 1794 824 1808 856
rect 1840 824 1854 856
rect 1794 772 1854 824
rect 1794 740 1808 772
rect 1840 740 1854 772
rect 1794 688 1854 740
rect 1794 656 1808 688
rect 1840 656 1854 688
rect -30 572 -16 604
rect 16 572 30 604
rect 1794 604 1854 656
rect -30 548 30 572
rect 1794 572 1808 604
rect 1840 572 1854 604
rect 1794 548 1854 572
rect -30 534 1854 548
rect -30 502 -16 534
rect 16 502 1808 534
rect 1840 502 1854 534
rect -30 488 1854 502
<< psubdiffcont >>
rect -16 346 16 378
rect 1808 346 1840 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 1808 236 1840 268
rect 1808 152 1840 184
rect 1808 68 1840 100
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
rect -16 908 16 940
rect 1808 908 1840 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 1808 824 1840 856
rect 1808 740 1840 772
rect 1808 656 1840 688
rect -16 572 16 604
rect 1808 572 1840 604
rect -16 502 16 534
rect 1808 502 1840 534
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
rect 1262 879 1288 915
rect 1364 879 1390 915
rect 1568 879 1594 915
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
rect 1262 641 1288 655
rect 1364 641 1390 655
rect 1568 641 1594 655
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
rect 1245 627 1305 641
rect 1245 595 1259 627
rect 1291 595 1305 627
rect 1245 581 1305 595
rect 1347 627 1407 641
rect 1347 595 1361 627
rect 1393 595 1407 627
rect 1347 581 1407 595
rect 1551 627 1611 641
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 581 1611 595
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
rect 1041 304 1101 318
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1041 258 1101 272
rect 1245 304 1305 318
rect 1245 272 1259 304
rect 1291 272 1305 304
rect 1245 258 1305 272
rect 1347 304 1407 318
rect 1347 272 1361 304
rect 1393 272 1407 304
rect 1347 258 1407 272
rect 1449 304 1509 318
rect 1449 272 1463 304
rect 1495 272 1509 304
rect 1449 258 1509 272
rect 1551 304 1611 318
rect 1551 272 1565 304
rect 1597 272 1611 304
rect 1551 258 1611 272
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 548 244 574 258
rect 650 244 676 258
rect 752 244 778 258
rect 854 244 880 258
rect 956 244 982 258
rect 1058 244 1084 258
rect 1262 244 1288 258
rect 1364 244 1390 258
rect 1466 244 1492 258
rect 1568 244 1594 258
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 548 60 574 96
rect 650 60 676 96
rect 752 60 778 96
rect 854 60 880 96
rect 956 60 982 96
rect 1058 60 1084 96
rect 1262 60 1288 96
rect 1364 60 1390 96
rect 1466 60 1492 96
rect 1568 60 1594 96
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
rect 1259 595 1291 627
rect 1361 595 1393 627
rect 1565 595 1597 627
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 545 272 577 304
rect 647 272 679 304
rect 749 272 781 304
rect 851 272 883 304
rect 953 272 985 304
rect 1055 272 1087 304
rect 1259 272 1291 304
rect 1361 272 1393 304
rect 1463 272 1495 304
rect 1565 272 1597 304
<< metal1 >>
rect -30 1024 1854 1038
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
rect 1840 992 1854 1024
rect -30 978 1854 992
rect -16 940 16 978
rect -16 856 16 908
rect 86 908 730 940
rect 86 865 118 908
rect 494 865 526 908
rect 698 865 730 908
rect 892 865 944 978
rect 1504 865 1556 978
rect 1808 940 1840 978
rect -16 772 16 824
rect -16 688 16 740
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
rect 382 669 392 865
rect 424 669 434 865
rect 484 669 494 865
rect 526 669 536 865
rect 586 777 596 865
rect 583 776 596 777
rect 628 777 638 865
rect 628 776 641 777
rect 583 736 592 776
rect 632 736 641 776
rect 583 735 596 736
rect 586 669 596 735
rect 628 735 641 736
rect 628 669 638 735
rect 688 669 698 865
rect 730 669 740 865
rect 790 777 800 865
rect 787 776 800 777
rect 832 777 842 865
rect 832 776 845 777
rect 787 736 796 776
rect 836 736 845 776
rect 787 735 800 736
rect 790 669 800 735
rect 832 735 845 736
rect 832 669 842 735
rect 892 669 902 865
rect 934 669 944 865
rect 994 669 1004 865
rect 1036 669 1046 865
rect 1096 669 1106 865
rect 1138 772 1148 865
rect 1198 772 1208 865
rect 1138 740 1208 772
rect 1138 669 1148 740
rect 1198 669 1208 740
rect 1240 669 1250 865
rect 1300 669 1310 865
rect 1342 669 1352 865
rect 1402 861 1412 865
rect 1399 860 1412 861
rect 1444 861 1454 865
rect 1444 860 1457 861
rect 1399 820 1408 860
rect 1448 820 1457 860
rect 1399 819 1412 820
rect 1402 669 1412 819
rect 1444 819 1457 820
rect 1444 669 1454 819
rect 1504 669 1514 865
rect 1546 669 1556 865
rect 1606 669 1616 865
rect 1648 772 1658 865
rect 1808 856 1840 908
rect 1808 772 1840 824
rect 1648 669 1699 772
rect 1658 663 1699 669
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
rect 939 595 953 627
rect 985 595 999 627
rect 939 567 999 595
rect 1041 595 1055 627
rect 1087 609 1101 627
rect 1245 609 1259 627
rect 1087 608 1151 609
rect 1087 595 1102 608
rect 1041 568 1102 595
rect 1142 568 1151 608
rect 1041 567 1151 568
rect 1195 608 1259 609
rect 1195 568 1204 608
rect 1244 595 1259 608
rect 1291 595 1305 627
rect 1244 568 1305 595
rect 1195 567 1305 568
rect 1347 595 1361 627
rect 1393 616 1407 627
rect 1393 604 1412 616
rect 1551 609 1565 627
rect 1501 608 1565 609
rect 1393 595 1444 604
rect 1347 567 1444 595
rect 1501 568 1510 608
rect 1550 595 1565 608
rect 1597 595 1611 627
rect 1550 568 1611 595
rect 1501 567 1611 568
rect -16 492 16 502
rect 137 436 169 567
rect 239 525 271 567
rect 341 525 373 567
rect 226 524 284 525
rect 226 484 235 524
rect 275 484 284 524
rect 226 483 284 484
rect 328 524 386 525
rect 328 484 337 524
rect 377 484 386 524
rect 328 483 386 484
rect 443 441 475 567
rect 532 524 590 525
rect 532 484 541 524
rect 581 520 590 524
rect 647 520 679 567
rect 581 488 679 520
rect 581 484 590 488
rect 532 483 590 484
rect 443 440 539 441
rect 80 404 373 436
rect -16 378 16 388
rect -16 268 16 346
rect -16 184 16 236
rect 80 189 112 404
rect 341 357 373 404
rect 443 400 490 440
rect 530 400 539 440
rect 443 399 539 400
rect 647 436 679 488
rect 736 524 794 525
rect 736 484 745 524
rect 785 520 794 524
rect 848 520 880 567
rect 953 525 985 567
rect 785 488 880 520
rect 940 524 998 525
rect 785 484 794 488
rect 736 483 794 484
rect 940 484 949 524
rect 989 520 998 524
rect 1412 520 1444 567
rect 1552 524 1610 525
rect 1552 520 1561 524
rect 989 488 1264 520
rect 989 484 998 488
rect 940 483 998 484
rect 1027 440 1100 441
rect 1027 436 1051 440
rect 647 404 1051 436
rect 443 357 475 399
rect 647 357 679 404
rect 848 357 880 404
rect 1027 400 1051 404
rect 1091 400 1100 440
rect 1027 399 1100 400
rect 1055 357 1087 399
rect 1232 357 1264 488
rect 1361 488 1561 520
rect 1361 357 1393 488
rect 1552 484 1561 488
rect 1601 484 1610 524
rect 1552 483 1610 484
rect 1667 436 1699 663
rect 1808 688 1840 740
rect 1808 604 1840 656
rect 1808 534 1840 572
rect 1808 492 1840 502
rect 1463 404 1699 436
rect 1463 357 1495 404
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
rect 735 316 745 356
rect 785 316 797 356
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
rect 939 272 953 304
rect 985 272 999 304
rect 1041 304 1101 357
rect 1232 320 1305 357
rect 1241 304 1305 320
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1245 272 1259 304
rect 1291 272 1305 304
rect 1347 304 1407 357
rect 1347 272 1361 304
rect 1393 272 1407 304
rect 1449 356 1509 357
rect 1449 316 1459 356
rect 1499 316 1509 356
rect 1449 304 1509 316
rect 1449 272 1463 304
rect 1495 272 1509 304
rect 1551 356 1611 357
rect 1551 316 1561 356
rect 1601 316 1611 356
rect 1667 352 1699 404
rect 1808 378 1840 388
rect 1667 320 1744 352
rect 1551 304 1611 316
rect 1551 272 1565 304
rect 1597 272 1611 304
rect 178 189 188 230
rect -16 100 16 152
rect 67 188 125 189
rect 67 148 76 188
rect 116 148 125 188
rect 67 147 125 148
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
rect 586 189 596 230
rect 583 188 596 189
rect 628 189 638 230
rect 628 188 641 189
rect 583 148 592 188
rect 632 148 641 188
rect 583 147 596 148
rect 586 110 596 147
rect 628 147 641 148
rect 628 110 638 147
rect 688 110 698 230
rect 730 110 740 230
rect 790 110 800 230
rect 832 110 842 230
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
rect 1036 110 1046 147
rect 1096 110 1106 230
rect 1138 184 1148 230
rect 1198 189 1208 230
rect 1195 188 1208 189
rect 1240 189 1250 230
rect 1300 189 1310 230
rect 1240 188 1253 189
rect 1195 184 1204 188
rect 1138 152 1204 184
rect 1138 110 1148 152
rect 1195 148 1204 152
rect 1244 148 1253 188
rect 1195 147 1208 148
rect 1198 110 1208 147
rect 1240 147 1253 148
rect 1297 188 1310 189
rect 1342 189 1352 230
rect 1402 189 1412 230
rect 1342 188 1355 189
rect 1297 148 1306 188
rect 1346 148 1355 188
rect 1297 147 1310 148
rect 1240 110 1250 147
rect 1300 110 1310 147
rect 1342 147 1355 148
rect 1399 188 1412 189
rect 1444 189 1454 230
rect 1444 188 1457 189
rect 1399 148 1408 188
rect 1448 148 1457 188
rect 1399 147 1412 148
rect 1342 110 1352 147
rect 1402 110 1412 147
rect 1444 147 1457 148
rect 1444 110 1454 147
rect 1504 110 1514 230
rect 1546 110 1556 230
rect 1606 189 1616 230
rect 1603 147 1616 189
rect 1606 110 1616 147
rect 1648 189 1658 230
rect 1648 184 1661 189
rect 1712 184 1744 320
rect 1648 152 1744 184
rect 1808 268 1840 346
rect 1808 184 1840 236
rect 1648 147 1661 152
rect 1648 110 1658 147
rect -16 30 16 68
rect 484 30 536 110
rect 688 30 740 110
rect 1504 30 1556 110
rect 1808 100 1840 152
rect 1808 30 1840 68
rect -30 16 1854 30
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
rect 1840 -16 1854 16
rect -30 -30 1854 -16
<< via1 >>
rect 184 736 188 776
rect 188 736 220 776
rect 220 736 224 776
rect 592 736 596 776
rect 596 736 628 776
rect 628 736 632 776
rect 796 736 800 776
rect 800 736 832 776
rect 832 736 836 776
rect 1408 820 1412 860
rect 1412 820 1444 860
rect 1444 820 1448 860
rect 541 595 545 608
rect 545 595 577 608
rect 577 595 581 608
rect 541 568 581 595
rect 748 595 749 608
rect 749 595 781 608
rect 781 595 788 608
rect 748 568 788 595
rect 1102 568 1142 608
rect 1204 568 1244 608
rect 1510 568 1550 608
rect 235 484 275 524
rect 337 484 377 524
rect 541 484 581 524
rect 490 400 530 440
rect 745 484 785 524
rect 949 484 989 524
rect 1051 400 1091 440
rect 1561 484 1601 524
rect 235 316 275 356
rect 541 316 581 356
rect 745 316 785 356
rect 949 316 989 356
rect 1459 316 1499 356
rect 1561 316 1601 356
rect 76 148 116 188
rect 184 148 188 188
rect 188 148 220 188
rect 220 148 224 188
rect 286 148 290 188
rect 290 148 322 188
rect 322 148 326 188
rect 388 148 392 188
rect 392 148 424 188
rect 424 148 428 188
rect 592 148 596 188
rect 596 148 628 188
rect 628 148 632 188
rect 1000 148 1004 188
rect 1004 148 1036 188
rect 1036 148 1040 188
rect 1204 148 1208 188
rect 1208 148 1240 188
rect 1240 148 1244 188
rect 1306 148 1310 188
rect 1310 148 1342 188
rect 1342 148 1346 188
rect 1408 148 1412 188
rect 1412 148 1444 188
rect 1444 148 1448 188
<< metal2 >>
rect 172 904 1550 944
rect 172 860 212 904
rect 1510 860 1550 904
rect 82 820 212 860
rect 490 820 1408 860
rect 1448 820 1457 860
rect 1510 820 1601 860
rect 82 776 122 820
rect 490 776 530 820
rect 1408 776 1448 820
rect 1561 776 1601 820
rect 31 736 122 776
rect 175 736 184 776
rect 224 736 530 776
rect 583 736 592 776
rect 632 736 796 776
rect 836 736 845 776
rect 1153 736 1346 776
rect 1408 736 1499 776
rect 1561 736 1652 776
rect 31 188 71 736
rect 184 692 224 736
rect 1153 692 1193 736
rect 133 652 224 692
rect 643 652 1193 692
rect 1306 692 1346 736
rect 1459 692 1499 736
rect 1306 652 1397 692
rect 133 272 173 652
rect 235 568 541 608
rect 581 568 590 608
rect 235 524 275 568
rect 643 524 683 652
rect 739 568 748 608
rect 788 568 989 608
rect 226 484 235 524
rect 275 484 284 524
rect 328 484 337 524
rect 377 484 541 524
rect 581 484 590 524
rect 643 484 745 524
rect 785 484 794 524
rect 235 440 275 484
rect 847 440 887 568
rect 949 524 989 568
rect 1051 568 1102 608
rect 1142 568 1151 608
rect 1195 568 1204 608
rect 1244 568 1253 608
rect 940 484 949 524
rect 989 484 998 524
rect 1051 440 1091 568
rect 1204 440 1244 568
rect 235 400 404 440
rect 481 400 490 440
rect 530 400 683 440
rect 235 356 275 400
rect 364 356 404 400
rect 643 356 683 400
rect 748 400 887 440
rect 1042 400 1051 440
rect 1091 400 1100 440
rect 1153 400 1244 440
rect 748 356 788 400
rect 1153 356 1193 400
rect 226 316 235 356
rect 275 316 284 356
rect 364 316 428 356
rect 532 316 541 356
rect 581 316 590 356
rect 643 316 745 356
rect 785 316 794 356
rect 898 316 949 356
rect 989 316 1193 356
rect 1357 356 1397 652
rect 1459 608 1550 692
rect 1459 568 1510 608
rect 1550 568 1559 608
rect 1459 440 1499 568
rect 1612 524 1652 736
rect 1552 484 1561 524
rect 1601 484 1652 524
rect 1459 400 1601 440
rect 1561 356 1601 400
rect 1357 316 1459 356
rect 1499 316 1508 356
rect 1552 316 1561 356
rect 1601 316 1610 356
rect 388 272 428 316
rect 541 272 581 316
rect 898 272 938 316
rect 1561 272 1601 316
rect 133 232 326 272
rect 388 232 938 272
rect 1102 232 1601 272
rect 286 188 326 232
rect 1102 188 1142 232
rect 1306 188 1346 232
rect 31 148 76 188
rect 116 148 125 188
rect 175 148 184 188
rect 224 148 233 188
rect 277 148 286 188
rect 326 148 335 188
rect 379 148 388 188
rect 428 148 592 188
rect 632 148 641 188
rect 991 148 1000 188
rect 1040 148 1142 188
rect 1195 148 1204 188
rect 1244 148 1253 188
rect 1297 148 1306 188
rect 1346 148 1355 188
rect 1399 148 1408 188
rect 1448 148 1457 188
rect 184 104 224 148
rect 1204 104 1244 148
rect 1408 104 1448 148
rect 184 64 1448 104
<< labels >>
rlabel metal1 67 147 125 189 0 A
port 1 nsew signal input
rlabel metal1 1219 567 1277 609 0 B
port 2 nsew signal input
rlabel metal1 1027 399 1085 441 0 C
port 3 nsew signal input
rlabel metal1 739 315 797 357 0 D
port 4 nsew signal input
rlabel metal1 1603 147 1661 189 0 Z
port 5 nsew signal output
rlabel metal1 -30 978 1854 1038 0 VDD
port 6 nsew power bidirectional
rlabel metal1 -30 -30 1854 30 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1824 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
