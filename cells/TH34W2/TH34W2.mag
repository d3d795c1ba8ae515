magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 2094 1086
<< nmos >>
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 650 96 676 244
rect 752 96 778 244
rect 956 96 982 244
rect 1058 96 1084 244
rect 1160 96 1186 244
rect 1262 96 1288 244
rect 1466 96 1492 244
rect 1568 96 1594 244
rect 1670 96 1696 244
rect 1772 96 1798 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
rect 446 655 472 879
rect 650 655 676 879
rect 752 655 778 879
rect 854 655 880 879
rect 956 655 982 879
rect 1160 655 1186 879
rect 1262 655 1288 879
rect 1466 655 1492 879
rect 1568 655 1594 879
rect 1772 655 1798 879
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
rect 472 230 540 244
rect 472 110 494 230
rect 526 110 540 230
rect 472 96 540 110
rect 582 230 650 244
rect 582 110 596 230
rect 628 110 650 230
rect 582 96 650 110
rect 676 230 752 244
rect 676 110 698 230
rect 730 110 752 230
rect 676 96 752 110
rect 778 230 846 244
rect 778 110 800 230
rect 832 110 846 230
rect 778 96 846 110
rect 888 230 956 244
rect 888 110 902 230
rect 934 110 956 230
rect 888 96 956 110
rect 982 230 1058 244
rect 982 110 1004 230
rect 1036 110 1058 230
rect 982 96 1058 110
rect 1084 230 1160 244
rect 1084 110 1106 230
rect 1138 110 1160 230
rect 1084 96 1160 110
rect 1186 230 1262 244
rect 1186 110 1208 230
rect 1240 110 1262 230
rect 1186 96 1262 110
rect 1288 230 1356 244
rect 1288 110 1310 230
rect 1342 110 1356 230
rect 1288 96 1356 110
rect 1398 230 1466 244
rect 1398 110 1412 230
rect 1444 110 1466 230
rect 1398 96 1466 110
rect 1492 230 1568 244
rect 1492 110 1514 230
rect 1546 110 1568 230
rect 1492 96 1568 110
rect 1594 230 1670 244
rect 1594 110 1616 230
rect 1648 110 1670 230
rect 1594 96 1670 110
rect 1696 230 1772 244
rect 1696 110 1718 230
rect 1750 110 1772 230
rect 1696 96 1772 110
rect 1798 230 1866 244
rect 1798 110 1820 230
rect 1852 110 1866 230
rect 1798 96 1866 110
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
rect 582 865 650 879
rect 582 669 596 865
rect 628 669 650 865
rect 582 655 650 669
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
rect 1186 865 1262 879
rect 1186 669 1208 865
rect 1240 669 1262 865
rect 1186 655 1262 669
rect 1288 865 1356 879
rect 1288 669 1310 865
rect 1342 669 1356 865
rect 1288 655 1356 669
rect 1398 865 1466 879
rect 1398 669 1412 865
rect 1444 669 1466 865
rect 1398 655 1466 669
rect 1492 865 1568 879
rect 1492 669 1514 865
rect 1546 669 1568 865
rect 1492 655 1568 669
rect 1594 865 1662 879
rect 1594 669 1616 865
rect 1648 669 1662 865
rect 1594 655 1662 669
rect 1704 865 1772 879
rect 1704 669 1718 865
rect 1750 669 1772 865
rect 1704 655 1772 669
rect 1798 865 1866 879
rect 1798 669 1820 865
rect 1852 669 1866 865
rect 1798 655 1866 669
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
rect 1718 110 1750 230
rect 1820 110 1852 230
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
rect 1820 669 1852 865
<< psubdiff >>
rect -30 378 2046 392
rect -30 346 -16 378
rect 16 346 2000 378
rect 2032 346 2046 378
rect -30 332 2046 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 1986 268 2046 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 1986 236 2000 268
rect 2032 236 2046 268
rect 1986 184 2046 236
rect 1986 152 2000 184
rect 2032 152 2046 184
rect 1986 100 2046 152
rect -30 30 30 68
rect 1986 68 2000 100
rect 2032 68 2046 100
rect 1986 30 2046 68
rect -30 16 2046 30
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
rect 1936 -16 2000 16
rect 2032 -16 2046 16
rect -30 -30 2046 -16
<< nsubdiff >>
rect -30 1024 2046 1038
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
rect 1936 992 2000 1024
rect 2032 992 2046 1024
rect -30 978 2046 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 1986 940 2046 978
rect -30 856 30 908
rect 1986 908 2000 940
rect 2032 908 2046 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1986 856 2046 908
rect 1986 824 2000 856
rect 2032 824 2046 856
rect 1986 772 2046 824
rect 1986 740 2000 772
rect 2032 740 2046 772
rect 1986 688 2046 740
rect 1986 656 2000 688
rect 2032 656 2046 688
rect -30 572 -16 604
rect 16 572 30 604
rect 1986 604 2046 656
rect -30 548 30 572
rect 1986 572 2000 604
rect 2032 572 2046 604
rect 1986 548 2046 572
rect -30 534 2046 548
rect -30 502 -16 534
rect 16 502 2000 534
rect 2032 502 2046 534
rect -30 488 2046 502
<< psubdiffcont >>
rect -16 346 16 378
rect 2000 346 2032 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 2000 236 2032 268
rect 2000 152 2032 184
rect 2000 68 2032 100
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
rect 2000 -16 2032 16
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
rect 2000 992 2032 1024
rect -16 908 16 940
rect 2000 908 2032 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 2000 824 2032 856
rect 2000 740 2032 772
rect 2000 656 2032 688
rect -16 572 16 604
rect 2000 572 2032 604
rect -16 502 16 534
rect 2000 502 2032 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 446 879 472 915
rect 650 879 676 915
rect 752 879 778 915
rect 854 879 880 915
rect 956 879 982 915
rect 1160 879 1186 915
rect 1262 879 1288 915
rect 1466 879 1492 915
rect 1568 879 1594 915
rect 1772 879 1798 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 446 641 472 655
rect 650 641 676 655
rect 752 641 778 655
rect 854 641 880 655
rect 956 641 982 655
rect 1160 641 1186 655
rect 1262 641 1288 655
rect 1466 641 1492 655
rect 1568 641 1594 655
rect 1772 641 1798 655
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
rect 1245 627 1305 641
rect 1245 595 1259 627
rect 1291 595 1305 627
rect 1245 581 1305 595
rect 1449 627 1509 641
rect 1449 595 1463 627
rect 1495 595 1509 627
rect 1449 581 1509 595
rect 1551 627 1611 641
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 581 1611 595
rect 1755 627 1815 641
rect 1755 595 1769 627
rect 1801 595 1815 627
rect 1755 581 1815 595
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
rect 633 304 693 318
rect 633 272 647 304
rect 679 272 693 304
rect 633 258 693 272
rect 735 304 795 318
rect 735 272 749 304
rect 781 272 795 304
rect 735 258 795 272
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
rect 1245 304 1305 318
rect 1245 272 1259 304
rect 1291 272 1305 304
rect 1245 258 1305 272
rect 1449 304 1509 318
rect 1449 272 1463 304
rect 1495 272 1509 304
rect 1449 258 1509 272
rect 1551 304 1611 318
rect 1551 272 1565 304
rect 1597 272 1611 304
rect 1551 258 1611 272
rect 1653 304 1713 318
rect 1653 272 1667 304
rect 1699 272 1713 304
rect 1653 258 1713 272
rect 1755 304 1815 318
rect 1755 272 1769 304
rect 1801 272 1815 304
rect 1755 258 1815 272
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 650 244 676 258
rect 752 244 778 258
rect 956 244 982 258
rect 1058 244 1084 258
rect 1160 244 1186 258
rect 1262 244 1288 258
rect 1466 244 1492 258
rect 1568 244 1594 258
rect 1670 244 1696 258
rect 1772 244 1798 258
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 650 60 676 96
rect 752 60 778 96
rect 956 60 982 96
rect 1058 60 1084 96
rect 1160 60 1186 96
rect 1262 60 1288 96
rect 1466 60 1492 96
rect 1568 60 1594 96
rect 1670 60 1696 96
rect 1772 60 1798 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 443 595 475 627
rect 647 595 679 627
rect 749 595 781 627
rect 851 595 883 627
rect 953 595 985 627
rect 1157 595 1189 627
rect 1259 595 1291 627
rect 1463 595 1495 627
rect 1565 595 1597 627
rect 1769 595 1801 627
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 647 272 679 304
rect 749 272 781 304
rect 953 272 985 304
rect 1055 272 1087 304
rect 1157 272 1189 304
rect 1259 272 1291 304
rect 1463 272 1495 304
rect 1565 272 1597 304
rect 1667 272 1699 304
rect 1769 272 1801 304
<< metal1 >>
rect -30 1024 2046 1038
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
rect 1936 992 2000 1024
rect 2032 992 2046 1024
rect -30 978 2046 992
rect -16 940 16 978
rect -16 856 16 908
rect 86 908 832 940
rect 86 865 118 908
rect 494 865 526 908
rect 800 865 832 908
rect 994 865 1046 978
rect -16 772 16 824
rect -16 688 16 740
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
rect 280 669 290 865
rect 322 669 332 865
rect 382 669 392 865
rect 424 669 434 865
rect 484 669 494 865
rect 526 772 536 865
rect 586 772 596 865
rect 526 740 596 772
rect 526 669 536 740
rect 586 669 596 740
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
rect 892 777 902 865
rect 889 776 902 777
rect 934 777 944 865
rect 934 776 947 777
rect 889 736 898 776
rect 938 736 947 776
rect 889 735 902 736
rect 892 669 902 735
rect 934 735 947 736
rect 934 669 944 735
rect 994 669 1004 865
rect 1036 669 1046 865
rect 1096 865 1148 978
rect 1708 865 1760 978
rect 2000 940 2032 978
rect 1096 669 1106 865
rect 1138 669 1148 865
rect 1198 669 1208 865
rect 1240 669 1250 865
rect 1300 669 1310 865
rect 1342 772 1352 865
rect 1402 772 1412 865
rect 1342 740 1412 772
rect 1342 669 1352 740
rect 1402 669 1412 740
rect 1444 669 1454 865
rect 1504 669 1514 865
rect 1546 669 1556 865
rect 1606 861 1616 865
rect 1603 860 1616 861
rect 1648 861 1658 865
rect 1648 860 1661 861
rect 1603 820 1612 860
rect 1652 820 1661 860
rect 1603 819 1616 820
rect 1606 669 1616 819
rect 1648 819 1661 820
rect 1648 669 1658 819
rect 1708 669 1718 865
rect 1750 669 1760 865
rect 1810 777 1820 865
rect 1807 776 1820 777
rect 1852 777 1862 865
rect 2000 856 2032 908
rect 1852 776 1865 777
rect 1807 736 1816 776
rect 1856 736 1865 776
rect 1807 735 1820 736
rect 1810 669 1820 735
rect 1852 735 1865 736
rect 2000 772 2032 824
rect 1852 669 1862 735
rect 2000 688 2032 740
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
rect 633 595 647 627
rect 679 595 693 627
rect 633 567 693 595
rect 735 595 749 627
rect 781 595 795 627
rect 837 609 851 627
rect 735 567 795 595
rect 835 608 851 609
rect 883 608 897 627
rect 835 568 844 608
rect 884 568 897 608
rect 835 567 897 568
rect 939 595 953 627
rect 985 623 999 627
rect 985 618 1004 623
rect 985 614 1036 618
rect 985 609 1042 614
rect 985 608 1100 609
rect 985 595 1051 608
rect 939 568 1051 595
rect 1091 568 1100 608
rect 939 567 1100 568
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 567 1203 595
rect 1245 608 1259 627
rect 1291 608 1305 627
rect 1245 568 1255 608
rect 1295 568 1305 608
rect 1245 567 1305 568
rect 1449 595 1463 627
rect 1495 595 1509 627
rect 1449 567 1509 595
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 567 1611 595
rect 1654 608 1712 609
rect 1654 568 1663 608
rect 1703 568 1712 608
rect 1654 567 1712 568
rect 1755 595 1769 627
rect 1801 595 1815 627
rect 1755 567 1815 595
rect 2000 604 2032 656
rect 137 525 169 567
rect 239 525 271 567
rect 341 525 373 567
rect 443 525 475 567
rect -16 492 16 502
rect 124 524 182 525
rect 124 484 133 524
rect 173 484 182 524
rect 124 483 182 484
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
rect 647 520 679 567
rect 752 525 784 567
rect 430 483 488 484
rect 545 488 679 520
rect 739 524 797 525
rect 137 436 169 483
rect 137 404 373 436
rect -16 378 16 388
rect 341 357 373 404
rect 443 357 475 483
rect 545 436 577 488
rect 739 484 748 524
rect 788 484 797 524
rect 944 488 1036 567
rect 1157 525 1189 567
rect 1123 524 1189 525
rect 739 483 797 484
rect 1123 484 1132 524
rect 1172 520 1189 524
rect 1348 524 1406 525
rect 1348 520 1357 524
rect 1172 488 1357 520
rect 1172 484 1181 488
rect 1123 483 1181 484
rect 1348 484 1357 488
rect 1397 484 1406 524
rect 1348 483 1406 484
rect 1463 436 1495 567
rect 545 404 1495 436
rect 1565 520 1597 567
rect 1667 520 1699 567
rect 1565 488 1699 520
rect 1769 520 1801 567
rect 2000 534 2032 572
rect 1858 524 1916 525
rect 1858 520 1867 524
rect 1769 488 1867 520
rect 656 357 688 404
rect 1157 357 1189 404
rect 1565 357 1597 488
rect 1769 357 1801 488
rect 1858 484 1867 488
rect 1907 484 1916 524
rect 2000 492 2032 502
rect 1858 483 1916 484
rect 2000 378 2032 388
rect -16 268 16 346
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
rect 633 356 693 357
rect 633 316 643 356
rect 683 316 693 356
rect 633 304 693 316
rect 633 272 647 304
rect 679 272 693 304
rect 735 356 797 357
rect 735 316 748 356
rect 788 316 797 356
rect 735 315 797 316
rect 931 356 999 357
rect 931 316 940 356
rect 980 316 999 356
rect 931 315 999 316
rect 735 304 795 315
rect 735 272 749 304
rect 781 272 795 304
rect 939 304 999 315
rect 939 272 953 304
rect 985 272 999 304
rect 1041 356 1101 357
rect 1041 316 1051 356
rect 1091 316 1101 356
rect 1041 304 1101 316
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1143 304 1203 357
rect 1143 272 1157 304
rect 1189 272 1203 304
rect 1245 356 1305 357
rect 1245 316 1255 356
rect 1295 316 1305 356
rect 1245 304 1305 316
rect 1411 356 1509 357
rect 1411 316 1420 356
rect 1460 316 1509 356
rect 1411 315 1509 316
rect 1445 304 1509 315
rect 1245 272 1259 304
rect 1291 272 1305 304
rect 1449 272 1463 304
rect 1495 272 1509 304
rect 1551 304 1611 357
rect 1551 272 1565 304
rect 1597 272 1611 304
rect 1653 356 1713 357
rect 1653 316 1663 356
rect 1703 316 1713 356
rect 1653 304 1713 316
rect 1653 272 1667 304
rect 1699 272 1713 304
rect 1755 356 1815 357
rect 1755 316 1765 356
rect 1805 316 1815 356
rect 1755 304 1815 316
rect 1755 272 1769 304
rect 1801 272 1815 304
rect -16 184 16 236
rect 2000 268 2032 346
rect -16 100 16 152
rect 73 188 131 189
rect 73 148 82 188
rect 122 184 131 188
rect 178 184 188 230
rect 122 152 188 184
rect 122 148 131 152
rect 73 147 131 148
rect 178 110 188 152
rect 220 110 230 230
rect 280 189 290 230
rect 277 188 290 189
rect 322 189 332 230
rect 382 189 392 230
rect 322 188 335 189
rect 277 148 286 188
rect 326 148 335 188
rect 277 147 290 148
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
rect -16 30 16 68
rect 484 30 536 110
rect 586 110 596 230
rect 628 110 638 230
rect 688 189 698 230
rect 685 188 698 189
rect 730 189 740 230
rect 730 188 743 189
rect 685 148 694 188
rect 734 148 743 188
rect 685 147 698 148
rect 688 110 698 147
rect 730 147 743 148
rect 730 110 740 147
rect 790 110 800 230
rect 832 110 842 230
rect 586 30 638 110
rect 790 30 842 110
rect 892 110 902 230
rect 934 110 944 230
rect 994 110 1004 230
rect 1036 110 1046 230
rect 1096 110 1106 230
rect 1138 110 1148 230
rect 1198 189 1208 230
rect 1195 188 1208 189
rect 1240 189 1250 230
rect 1240 188 1253 189
rect 1195 148 1204 188
rect 1244 148 1253 188
rect 1195 147 1208 148
rect 1198 110 1208 147
rect 1240 147 1253 148
rect 1240 110 1250 147
rect 1300 110 1310 230
rect 1342 184 1352 230
rect 1402 189 1412 230
rect 1399 188 1412 189
rect 1444 189 1454 230
rect 1504 189 1514 230
rect 1444 188 1457 189
rect 1399 184 1408 188
rect 1342 152 1408 184
rect 1342 110 1352 152
rect 1399 148 1408 152
rect 1448 148 1457 188
rect 1399 147 1412 148
rect 1402 110 1412 147
rect 1444 147 1457 148
rect 1501 188 1514 189
rect 1546 189 1556 230
rect 1606 189 1616 230
rect 1546 188 1559 189
rect 1501 148 1510 188
rect 1550 148 1559 188
rect 1501 147 1514 148
rect 1444 110 1454 147
rect 1504 110 1514 147
rect 1546 147 1559 148
rect 1603 188 1616 189
rect 1648 189 1658 230
rect 1648 188 1661 189
rect 1603 148 1612 188
rect 1652 148 1661 188
rect 1603 147 1616 148
rect 1546 110 1556 147
rect 1606 110 1616 147
rect 1648 147 1661 148
rect 1648 110 1658 147
rect 1708 110 1718 230
rect 1750 110 1760 230
rect 1810 110 1820 230
rect 1852 189 1862 230
rect 1852 188 1916 189
rect 1852 148 1867 188
rect 1907 148 1916 188
rect 1852 147 1916 148
rect 2000 184 2032 236
rect 1852 110 1862 147
rect 892 30 944 110
rect 1708 30 1760 110
rect 2000 100 2032 152
rect 2000 30 2032 68
rect -30 16 2046 30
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
rect 1936 -16 2000 16
rect 2032 -16 2046 16
rect -30 -30 2046 -16
<< via1 >>
rect 184 820 188 860
rect 188 820 220 860
rect 220 820 224 860
rect 694 736 698 776
rect 698 736 730 776
rect 730 736 734 776
rect 898 736 902 776
rect 902 736 934 776
rect 934 736 938 776
rect 1612 820 1616 860
rect 1616 820 1648 860
rect 1648 820 1652 860
rect 1816 736 1820 776
rect 1820 736 1852 776
rect 1852 736 1856 776
rect 844 595 851 608
rect 851 595 883 608
rect 883 595 884 608
rect 844 568 884 595
rect 1051 568 1091 608
rect 1255 595 1259 608
rect 1259 595 1291 608
rect 1291 595 1295 608
rect 1255 568 1295 595
rect 1663 568 1703 608
rect 133 484 173 524
rect 235 484 275 524
rect 337 484 377 524
rect 439 484 479 524
rect 748 484 788 524
rect 1132 484 1172 524
rect 1357 484 1397 524
rect 1867 484 1907 524
rect 235 316 275 356
rect 643 316 683 356
rect 748 316 788 356
rect 940 316 980 356
rect 1051 316 1091 356
rect 1255 316 1295 356
rect 1420 316 1460 356
rect 1663 316 1703 356
rect 1765 316 1805 356
rect 82 148 122 188
rect 286 148 290 188
rect 290 148 322 188
rect 322 148 326 188
rect 388 148 392 188
rect 392 148 424 188
rect 424 148 428 188
rect 694 148 698 188
rect 698 148 730 188
rect 730 148 734 188
rect 1204 148 1208 188
rect 1208 148 1240 188
rect 1240 148 1244 188
rect 1408 148 1412 188
rect 1412 148 1444 188
rect 1444 148 1448 188
rect 1510 148 1514 188
rect 1514 148 1546 188
rect 1546 148 1550 188
rect 1612 148 1616 188
rect 1616 148 1648 188
rect 1648 148 1652 188
rect 1867 148 1907 188
<< metal2 >>
rect 286 904 1754 944
rect 286 860 326 904
rect 1612 860 1652 904
rect 1714 860 1754 904
rect 31 820 184 860
rect 224 820 326 860
rect 388 820 1091 860
rect 31 272 71 820
rect 388 692 428 820
rect 1051 776 1091 820
rect 1255 820 1499 860
rect 1603 820 1612 860
rect 1652 820 1661 860
rect 1714 820 1958 860
rect 1255 776 1295 820
rect 685 736 694 776
rect 734 736 898 776
rect 938 736 947 776
rect 1051 736 1295 776
rect 1459 776 1499 820
rect 1459 736 1703 776
rect 235 652 428 692
rect 694 652 938 692
rect 235 609 275 652
rect 163 608 275 609
rect 694 608 734 652
rect 847 608 938 652
rect 1153 652 1397 692
rect 1153 609 1193 652
rect 1123 608 1193 609
rect 1357 608 1397 652
rect 1663 608 1703 736
rect 1765 736 1816 776
rect 1856 736 1865 776
rect 133 568 275 608
rect 643 568 734 608
rect 835 568 844 608
rect 884 568 938 608
rect 1042 568 1051 608
rect 1091 568 1193 608
rect 1246 568 1255 608
rect 1295 568 1304 608
rect 1357 568 1550 608
rect 1654 568 1663 608
rect 1703 568 1712 608
rect 133 567 221 568
rect 133 524 173 567
rect 451 524 509 525
rect 643 524 683 568
rect 898 524 938 568
rect 1123 567 1181 568
rect 124 484 133 524
rect 173 484 182 524
rect 226 484 235 524
rect 275 484 284 524
rect 328 484 337 524
rect 377 484 386 524
rect 430 484 439 524
rect 479 484 683 524
rect 739 484 748 524
rect 788 484 797 524
rect 898 484 1132 524
rect 1172 484 1181 524
rect 235 357 275 484
rect 337 441 377 484
rect 451 483 509 484
rect 337 440 413 441
rect 748 440 788 484
rect 337 400 788 440
rect 355 399 413 400
rect 235 356 317 357
rect 748 356 788 400
rect 898 356 938 484
rect 1255 356 1295 568
rect 1510 524 1550 568
rect 1765 524 1805 736
rect 1918 608 1958 820
rect 1867 568 1958 608
rect 1867 524 1907 568
rect 1348 484 1357 524
rect 1397 484 1406 524
rect 1510 484 1805 524
rect 1858 484 1867 524
rect 1907 484 1916 524
rect 1357 356 1397 484
rect 1612 356 1652 484
rect 1765 440 1805 484
rect 1765 400 1907 440
rect 226 316 235 356
rect 275 316 377 356
rect 634 316 643 356
rect 683 316 692 356
rect 739 316 748 356
rect 788 316 797 356
rect 898 316 940 356
rect 980 316 989 356
rect 1042 316 1051 356
rect 1091 316 1255 356
rect 1295 316 1304 356
rect 1357 316 1420 356
rect 1460 316 1469 356
rect 1612 316 1663 356
rect 1703 316 1712 356
rect 1756 316 1765 356
rect 1805 316 1814 356
rect 259 315 377 316
rect 337 272 377 315
rect 643 272 683 316
rect 31 232 224 272
rect 337 232 683 272
rect 748 272 788 316
rect 748 232 836 272
rect 184 188 224 232
rect 796 188 836 232
rect 1051 188 1091 316
rect 1765 272 1805 316
rect 1204 232 1805 272
rect 1204 188 1244 232
rect 1510 188 1550 232
rect 1867 188 1907 400
rect 73 148 82 188
rect 122 148 131 188
rect 184 148 286 188
rect 326 148 335 188
rect 379 148 388 188
rect 428 148 694 188
rect 734 148 743 188
rect 796 148 1091 188
rect 1195 148 1204 188
rect 1244 148 1253 188
rect 1399 148 1408 188
rect 1448 148 1457 188
rect 1501 148 1510 188
rect 1550 148 1559 188
rect 1603 148 1612 188
rect 1652 148 1661 188
rect 1858 148 1867 188
rect 1907 148 1916 188
rect 82 104 122 148
rect 1408 104 1448 148
rect 1612 104 1652 148
rect 82 64 1652 104
<< labels >>
rlabel metal2 163 567 221 609 0 A
port 1 nsew signal input
rlabel metal2 259 315 317 357 0 B
port 2 nsew signal input
rlabel metal2 355 399 413 441 0 C
port 3 nsew signal input
rlabel metal2 451 483 509 525 0 D
port 4 nsew signal input
rlabel metal2 1123 567 1181 609 0 Z
port 5 nsew signal output
rlabel metal1 -30 978 2046 1038 0 VDD
port 6 nsew power bidirectional
rlabel metal1 -30 -30 2046 30 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2016 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
