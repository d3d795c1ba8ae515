magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 2190 1086
<< nmos >>
rect 242 96 268 244
rect 344 96 370 244
rect 446 96 472 244
rect 752 96 778 244
rect 854 96 880 244
rect 956 96 982 244
rect 1058 96 1084 244
rect 1160 96 1186 244
rect 1262 96 1288 244
rect 1568 96 1594 244
rect 1670 96 1696 244
rect 1772 96 1798 244
rect 1874 96 1900 244
<< pmos >>
rect 140 655 166 879
rect 242 655 268 879
rect 344 655 370 879
rect 548 655 574 879
rect 650 655 676 879
rect 854 655 880 879
rect 956 655 982 879
rect 1058 655 1084 879
rect 1160 655 1186 879
rect 1262 655 1288 879
rect 1568 655 1594 879
rect 1670 655 1696 879
rect 1874 655 1900 879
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
rect 1186 230 1262 244
rect 1186 110 1208 230
rect 1240 110 1262 230
rect 1186 96 1262 110
rect 1288 230 1356 244
rect 1288 110 1310 230
rect 1342 110 1356 230
rect 1288 96 1356 110
rect 1500 230 1568 244
rect 1500 110 1514 230
rect 1546 110 1568 230
rect 1500 96 1568 110
rect 1594 230 1670 244
rect 1594 110 1616 230
rect 1648 110 1670 230
rect 1594 96 1670 110
rect 1696 230 1772 244
rect 1696 110 1718 230
rect 1750 110 1772 230
rect 1696 96 1772 110
rect 1798 230 1874 244
rect 1798 110 1820 230
rect 1852 110 1874 230
rect 1798 96 1874 110
rect 1900 230 1968 244
rect 1900 110 1922 230
rect 1954 110 1968 230
rect 1900 96 1968 110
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
rect 480 865 548 879
rect 480 669 494 865
rect 526 669 548 865
rect 480 655 548 669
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
rect 982 865 1058 879
rect 982 669 1004 865
rect 1036 669 1058 865
rect 982 655 1058 669
rect 1084 865 1160 879
rect 1084 669 1106 865
rect 1138 669 1160 865
rect 1084 655 1160 669
rect 1186 865 1262 879
rect 1186 669 1208 865
rect 1240 669 1262 865
rect 1186 655 1262 669
rect 1288 865 1356 879
rect 1288 669 1310 865
rect 1342 669 1356 865
rect 1288 655 1356 669
rect 1500 865 1568 879
rect 1500 669 1514 865
rect 1546 669 1568 865
rect 1500 655 1568 669
rect 1594 865 1670 879
rect 1594 669 1616 865
rect 1648 669 1670 865
rect 1594 655 1670 669
rect 1696 865 1764 879
rect 1696 669 1718 865
rect 1750 669 1764 865
rect 1696 655 1764 669
rect 1806 865 1874 879
rect 1806 669 1820 865
rect 1852 669 1874 865
rect 1806 655 1874 669
rect 1900 865 1968 879
rect 1900 669 1922 865
rect 1954 669 1968 865
rect 1900 655 1968 669
<< ndiffc >>
rect 188 110 220 230
rect 290 110 322 230
rect 392 110 424 230
rect 494 110 526 230
rect 698 110 730 230
rect 800 110 832 230
rect 902 110 934 230
rect 1004 110 1036 230
rect 1106 110 1138 230
rect 1208 110 1240 230
rect 1310 110 1342 230
rect 1514 110 1546 230
rect 1616 110 1648 230
rect 1718 110 1750 230
rect 1820 110 1852 230
rect 1922 110 1954 230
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
rect 1514 669 1546 865
rect 1616 669 1648 865
rect 1718 669 1750 865
rect 1820 669 1852 865
rect 1922 669 1954 865
<< psubdiff >>
rect -30 378 2142 392
rect -30 346 -16 378
rect 16 346 2096 378
rect 2128 346 2142 378
rect -30 332 2142 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 2082 268 2142 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 2082 236 2096 268
rect 2128 236 2142 268
rect 2082 184 2142 236
rect 2082 152 2096 184
rect 2128 152 2142 184
rect 2082 100 2142 152
rect -30 30 30 68
rect 2082 68 2096 100
rect 2128 68 2142 100
rect 2082 30 2142 68
rect -30 16 2142 30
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
rect 2032 -16 2096 16
rect 2128 -16 2142 16
rect -30 -30 2142 -16
<< nsubdiff >>
rect -30 1024 2142 1038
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
rect 2032 992 2096 1024
rect 2128 992 2142 1024
rect -30 978 2142 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 2082 940 2142 978
rect -30 856 30 908
rect 2082 908 2096 940
rect 2128 908 2142 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 2082 856 2142 908
rect 2082 824 2096 856
rect 2128 824 2142 856
rect 2082 772 2142 824
rect 2082 740 2096 772
rect 2128 740 2142 772
rect 2082 688 2142 740
rect 2082 656 2096 688
rect 2128 656 2142 688
rect -30 572 -16 604
rect 16 572 30 604
rect 2082 604 2142 656
rect -30 548 30 572
rect 2082 572 2096 604
rect 2128 572 2142 604
rect 2082 548 2142 572
rect -30 534 2142 548
rect -30 502 -16 534
rect 16 502 2096 534
rect 2128 502 2142 534
rect -30 488 2142 502
<< psubdiffcont >>
rect -16 346 16 378
rect 2096 346 2128 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 2096 236 2128 268
rect 2096 152 2128 184
rect 2096 68 2128 100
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
rect 2096 -16 2128 16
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
rect 2096 992 2128 1024
rect -16 908 16 940
rect 2096 908 2128 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 2096 824 2128 856
rect 2096 740 2128 772
rect 2096 656 2128 688
rect -16 572 16 604
rect 2096 572 2128 604
rect -16 502 16 534
rect 2096 502 2128 534
<< poly >>
rect 140 879 166 915
rect 242 879 268 915
rect 344 879 370 915
rect 548 879 574 915
rect 650 879 676 915
rect 854 879 880 915
rect 956 879 982 915
rect 1058 879 1084 915
rect 1160 879 1186 915
rect 1262 879 1288 915
rect 1568 879 1594 915
rect 1670 879 1696 915
rect 1874 879 1900 915
rect 140 641 166 655
rect 242 641 268 655
rect 344 641 370 655
rect 548 641 574 655
rect 650 641 676 655
rect 854 641 880 655
rect 956 641 982 655
rect 1058 641 1084 655
rect 1160 641 1186 655
rect 1262 641 1288 655
rect 1568 641 1594 655
rect 1670 641 1696 655
rect 1874 641 1900 655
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
rect 1041 627 1101 641
rect 1041 595 1055 627
rect 1087 595 1101 627
rect 1041 581 1101 595
rect 1143 627 1203 641
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 581 1203 595
rect 1245 627 1305 641
rect 1245 595 1259 627
rect 1291 595 1305 627
rect 1245 581 1305 595
rect 1551 627 1611 641
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 581 1611 595
rect 1653 627 1713 641
rect 1653 595 1667 627
rect 1699 595 1713 627
rect 1653 581 1713 595
rect 1857 627 1917 641
rect 1857 595 1871 627
rect 1903 595 1917 627
rect 1857 581 1917 595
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
rect 1245 304 1305 318
rect 1245 272 1259 304
rect 1291 272 1305 304
rect 1245 258 1305 272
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
rect 1857 304 1917 318
rect 1857 272 1871 304
rect 1903 272 1917 304
rect 1857 258 1917 272
rect 242 244 268 258
rect 344 244 370 258
rect 446 244 472 258
rect 752 244 778 258
rect 854 244 880 258
rect 956 244 982 258
rect 1058 244 1084 258
rect 1160 244 1186 258
rect 1262 244 1288 258
rect 1568 244 1594 258
rect 1670 244 1696 258
rect 1772 244 1798 258
rect 1874 244 1900 258
rect 242 60 268 96
rect 344 60 370 96
rect 446 60 472 96
rect 752 60 778 96
rect 854 60 880 96
rect 956 60 982 96
rect 1058 60 1084 96
rect 1160 60 1186 96
rect 1262 60 1288 96
rect 1568 60 1594 96
rect 1670 60 1696 96
rect 1772 60 1798 96
rect 1874 60 1900 96
<< polycont >>
rect 137 595 169 627
rect 239 595 271 627
rect 341 595 373 627
rect 545 595 577 627
rect 647 595 679 627
rect 851 595 883 627
rect 953 595 985 627
rect 1055 595 1087 627
rect 1157 595 1189 627
rect 1259 595 1291 627
rect 1565 595 1597 627
rect 1667 595 1699 627
rect 1871 595 1903 627
rect 239 272 271 304
rect 341 272 373 304
rect 443 272 475 304
rect 749 272 781 304
rect 851 272 883 304
rect 953 272 985 304
rect 1055 272 1087 304
rect 1157 272 1189 304
rect 1259 272 1291 304
rect 1565 272 1597 304
rect 1667 272 1699 304
rect 1769 272 1801 304
rect 1871 272 1903 304
<< metal1 >>
rect -30 1024 2142 1038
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
rect 2032 992 2096 1024
rect 2128 992 2142 1024
rect -30 978 2142 992
rect -16 940 16 978
rect -16 856 16 908
rect 86 908 934 940
rect 86 865 118 908
rect 596 865 628 908
rect 902 865 934 908
rect 1096 865 1148 978
rect 1424 908 1852 940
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
rect 424 772 434 865
rect 484 772 494 865
rect 424 740 494 772
rect 424 669 434 740
rect 484 669 494 740
rect 526 669 536 865
rect 586 669 596 865
rect 628 669 638 865
rect 688 669 698 865
rect 730 772 740 865
rect 790 861 800 865
rect 787 860 800 861
rect 832 861 842 865
rect 832 860 845 861
rect 787 820 796 860
rect 836 820 845 860
rect 787 819 800 820
rect 790 772 800 819
rect 730 740 800 772
rect 730 669 740 740
rect 790 669 800 740
rect 832 819 845 820
rect 832 669 842 819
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
rect 1300 669 1310 865
rect 1342 772 1352 865
rect 1424 861 1456 908
rect 1820 865 1852 908
rect 1912 865 1964 978
rect 1399 860 1457 861
rect 1399 820 1408 860
rect 1448 820 1457 860
rect 1399 819 1457 820
rect 1504 772 1514 865
rect 1342 740 1514 772
rect 1342 669 1352 740
rect 1504 669 1514 740
rect 1546 669 1556 865
rect 1606 669 1616 865
rect 1648 669 1658 865
rect 1708 861 1718 865
rect 1705 860 1718 861
rect 1750 861 1760 865
rect 1750 860 1763 861
rect 1705 820 1714 860
rect 1754 820 1763 860
rect 1705 819 1718 820
rect 1708 669 1718 819
rect 1750 819 1763 820
rect 1750 669 1760 819
rect 1810 777 1820 865
rect 1807 776 1820 777
rect 1852 777 1862 865
rect 1852 776 1865 777
rect 1807 736 1816 776
rect 1856 736 1865 776
rect 1807 735 1820 736
rect 1810 669 1820 735
rect 1852 735 1865 736
rect 1852 669 1862 735
rect 1912 669 1922 865
rect 1954 669 1964 865
rect 2096 940 2128 978
rect 2096 856 2128 908
rect 2096 772 2128 824
rect 2096 688 2128 740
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
rect 531 595 545 627
rect 577 595 591 627
rect 531 567 591 595
rect 633 595 647 627
rect 679 595 693 627
rect 837 609 851 627
rect 633 567 693 595
rect 835 608 851 609
rect 883 608 897 627
rect 835 568 844 608
rect 884 568 897 608
rect 835 567 897 568
rect 939 595 953 627
rect 985 595 999 627
rect 939 567 999 595
rect 1041 595 1055 627
rect 1087 595 1101 627
rect 1041 567 1101 595
rect 1143 595 1157 627
rect 1189 595 1203 627
rect 1143 567 1203 595
rect 1245 608 1259 627
rect 1291 608 1305 627
rect 1245 568 1255 608
rect 1295 568 1305 608
rect 1450 608 1508 609
rect 1450 604 1459 608
rect 1245 567 1305 568
rect 1361 572 1459 604
rect 137 520 169 567
rect 239 525 271 567
rect 341 525 373 567
rect -16 492 16 502
rect 86 488 169 520
rect 226 524 284 525
rect -16 378 16 388
rect 86 357 118 488
rect 226 484 235 524
rect 275 484 284 524
rect 341 524 437 525
rect 341 488 388 524
rect 226 483 284 484
rect 379 484 388 488
rect 428 484 437 524
rect 545 520 577 567
rect 379 483 437 484
rect 494 488 577 520
rect 656 520 688 567
rect 835 524 893 525
rect 656 488 784 520
rect 239 357 271 483
rect 494 436 526 488
rect 634 440 692 441
rect 634 436 643 440
rect 443 404 643 436
rect 443 357 475 404
rect 634 400 643 404
rect 683 400 692 440
rect 634 399 692 400
rect 752 436 784 488
rect 835 484 844 524
rect 884 520 893 524
rect 944 520 976 567
rect 1055 525 1087 567
rect 1042 524 1100 525
rect 884 488 985 520
rect 884 484 893 488
rect 835 483 893 484
rect 838 440 896 441
rect 838 436 847 440
rect 752 404 847 436
rect 752 357 784 404
rect 838 400 847 404
rect 887 400 896 440
rect 838 399 896 400
rect 953 436 985 488
rect 1042 484 1051 524
rect 1091 484 1100 524
rect 1042 483 1100 484
rect 1157 520 1189 567
rect 1361 520 1393 572
rect 1450 568 1459 572
rect 1499 568 1508 608
rect 1450 567 1508 568
rect 1551 595 1565 627
rect 1597 595 1611 627
rect 1551 567 1611 595
rect 1653 595 1667 627
rect 1699 595 1713 627
rect 1653 567 1713 595
rect 1857 595 1871 627
rect 1903 595 1917 627
rect 1857 567 1917 595
rect 2096 604 2128 656
rect 1565 520 1597 567
rect 1667 525 1699 567
rect 1871 525 1903 567
rect 2096 534 2128 572
rect 1157 488 1393 520
rect 1514 488 1597 520
rect 1654 524 1712 525
rect 1157 436 1189 488
rect 953 404 1189 436
rect 1246 440 1304 441
rect 953 357 985 404
rect 1246 400 1255 440
rect 1295 436 1304 440
rect 1514 436 1546 488
rect 1654 484 1663 524
rect 1703 484 1712 524
rect 1654 483 1712 484
rect 1871 524 1967 525
rect 1871 484 1918 524
rect 1958 484 1967 524
rect 2096 492 2128 502
rect 1871 483 1967 484
rect 1295 404 1546 436
rect 1295 400 1304 404
rect 1246 399 1304 400
rect 1667 357 1699 483
rect 1756 440 1814 441
rect 1756 400 1765 440
rect 1805 400 1814 440
rect 1756 399 1814 400
rect 1769 357 1801 399
rect 1871 357 1903 483
rect 2096 378 2128 388
rect -16 268 16 346
rect 73 356 131 357
rect 73 316 82 356
rect 122 316 131 356
rect 73 315 131 316
rect 225 304 285 357
rect 225 272 239 304
rect 271 272 285 304
rect 327 356 387 357
rect 327 316 337 356
rect 377 316 387 356
rect 327 304 387 316
rect 327 272 341 304
rect 373 272 387 304
rect 429 304 489 357
rect 429 272 443 304
rect 475 272 489 304
rect 735 304 795 357
rect 835 356 897 357
rect 835 316 844 356
rect 884 316 897 356
rect 835 315 897 316
rect 735 272 749 304
rect 781 272 795 304
rect 837 304 897 315
rect 837 272 851 304
rect 883 272 897 304
rect 939 304 999 357
rect 939 272 953 304
rect 985 272 999 304
rect 1041 356 1101 357
rect 1041 316 1051 356
rect 1091 316 1101 356
rect 1041 304 1101 316
rect 1041 272 1055 304
rect 1087 272 1101 304
rect 1143 356 1203 357
rect 1143 316 1153 356
rect 1193 316 1203 356
rect 1143 304 1203 316
rect 1143 272 1157 304
rect 1189 272 1203 304
rect 1245 356 1305 357
rect 1245 316 1255 356
rect 1295 316 1305 356
rect 1245 304 1305 316
rect 1245 272 1259 304
rect 1291 272 1305 304
rect 1551 356 1611 357
rect 1551 316 1561 356
rect 1601 316 1611 356
rect 1551 304 1611 316
rect 1551 272 1565 304
rect 1597 272 1611 304
rect 1653 304 1713 357
rect 1653 272 1667 304
rect 1699 272 1713 304
rect 1755 304 1815 357
rect 1755 272 1769 304
rect 1801 272 1815 304
rect 1857 356 1917 357
rect 1857 316 1867 356
rect 1907 316 1917 356
rect 1857 304 1917 316
rect 1857 272 1871 304
rect 1903 272 1917 304
rect -16 184 16 236
rect 2096 268 2128 346
rect 178 189 188 230
rect -16 100 16 152
rect 163 188 188 189
rect 163 148 172 188
rect 163 147 188 148
rect 178 110 188 147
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
rect 688 110 698 230
rect 730 110 740 230
rect 790 189 800 230
rect 787 188 800 189
rect 832 189 842 230
rect 832 188 845 189
rect 787 148 796 188
rect 836 148 845 188
rect 787 147 800 148
rect 790 110 800 147
rect 832 147 845 148
rect 832 110 842 147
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
rect 1504 189 1514 230
rect 1501 188 1514 189
rect 1546 189 1556 230
rect 1606 189 1616 230
rect 1546 188 1559 189
rect 1501 184 1510 188
rect 1342 152 1510 184
rect 1342 110 1352 152
rect 1501 148 1510 152
rect 1550 148 1559 188
rect 1501 147 1514 148
rect 1504 110 1514 147
rect 1546 147 1559 148
rect 1603 188 1616 189
rect 1648 189 1658 230
rect 1708 189 1718 230
rect 1648 188 1661 189
rect 1603 148 1612 188
rect 1652 148 1661 188
rect 1603 147 1616 148
rect 1546 110 1556 147
rect 1606 110 1616 147
rect 1648 147 1661 148
rect 1705 188 1718 189
rect 1750 189 1760 230
rect 1750 188 1763 189
rect 1705 148 1714 188
rect 1754 148 1763 188
rect 1705 147 1718 148
rect 1648 110 1658 147
rect 1708 110 1718 147
rect 1750 147 1763 148
rect 1750 110 1760 147
rect 1810 110 1820 230
rect 1852 110 1862 230
rect 1912 110 1922 230
rect 1954 189 1964 230
rect 1954 188 2045 189
rect 1954 148 1996 188
rect 2036 148 2045 188
rect 1954 147 2045 148
rect 2096 184 2128 236
rect 1954 110 1964 147
rect 688 30 740 110
rect 892 30 944 110
rect 1810 30 1862 110
rect 2096 100 2128 152
rect 2096 30 2128 68
rect -30 16 2142 30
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
rect 2032 -16 2096 16
rect 2128 -16 2142 16
rect -30 -30 2142 -16
<< via1 >>
rect 184 736 188 776
rect 188 736 220 776
rect 220 736 224 776
rect 796 820 800 860
rect 800 820 832 860
rect 832 820 836 860
rect 1000 820 1004 860
rect 1004 820 1036 860
rect 1036 820 1040 860
rect 1408 820 1448 860
rect 1714 820 1718 860
rect 1718 820 1750 860
rect 1750 820 1754 860
rect 1816 736 1820 776
rect 1820 736 1852 776
rect 1852 736 1856 776
rect 844 595 851 608
rect 851 595 883 608
rect 883 595 884 608
rect 844 568 884 595
rect 1255 595 1259 608
rect 1259 595 1291 608
rect 1291 595 1295 608
rect 1255 568 1295 595
rect 235 484 275 524
rect 388 484 428 524
rect 643 400 683 440
rect 844 484 884 524
rect 847 400 887 440
rect 1051 484 1091 524
rect 1459 568 1499 608
rect 1255 400 1295 440
rect 1663 484 1703 524
rect 1918 484 1958 524
rect 1765 400 1805 440
rect 82 316 122 356
rect 337 316 377 356
rect 844 316 884 356
rect 1051 316 1091 356
rect 1153 316 1193 356
rect 1255 316 1295 356
rect 1561 316 1601 356
rect 1867 316 1907 356
rect 172 148 188 188
rect 188 148 212 188
rect 286 148 290 188
rect 290 148 322 188
rect 322 148 326 188
rect 388 148 392 188
rect 392 148 424 188
rect 424 148 428 188
rect 796 148 800 188
rect 800 148 832 188
rect 832 148 836 188
rect 1204 148 1208 188
rect 1208 148 1240 188
rect 1240 148 1244 188
rect 1510 148 1514 188
rect 1514 148 1546 188
rect 1546 148 1550 188
rect 1612 148 1616 188
rect 1616 148 1648 188
rect 1648 148 1652 188
rect 1714 148 1718 188
rect 1718 148 1750 188
rect 1750 148 1754 188
rect 1996 148 2036 188
<< metal2 >>
rect 31 904 1550 944
rect 31 357 71 904
rect 286 820 479 860
rect 787 820 796 860
rect 836 820 1000 860
rect 1040 820 1049 860
rect 1153 820 1408 860
rect 1448 820 1457 860
rect 133 736 184 776
rect 224 736 233 776
rect 133 440 173 736
rect 286 525 326 820
rect 439 776 479 820
rect 439 736 989 776
rect 694 652 887 692
rect 694 608 734 652
rect 847 608 887 652
rect 490 568 734 608
rect 835 568 844 608
rect 884 568 893 608
rect 490 525 581 568
rect 259 524 326 525
rect 451 524 581 525
rect 226 484 235 524
rect 275 484 326 524
rect 379 484 388 524
rect 428 484 581 524
rect 259 483 317 484
rect 451 483 581 484
rect 133 400 479 440
rect 31 356 125 357
rect 31 316 82 356
rect 122 316 337 356
rect 377 316 386 356
rect 67 315 125 316
rect 82 272 122 315
rect 172 272 212 316
rect 439 272 479 400
rect 541 356 581 483
rect 745 484 844 524
rect 884 484 893 524
rect 643 440 701 441
rect 745 440 785 484
rect 949 440 989 736
rect 1153 525 1193 820
rect 1510 692 1550 904
rect 1612 904 2060 944
rect 1612 776 1652 904
rect 1705 820 1714 860
rect 1754 820 1958 860
rect 1612 736 1816 776
rect 1856 736 1865 776
rect 1510 652 1703 692
rect 1246 568 1255 608
rect 1295 568 1397 608
rect 1450 568 1459 608
rect 1499 568 1556 608
rect 1123 524 1193 525
rect 1042 484 1051 524
rect 1091 484 1193 524
rect 1123 483 1181 484
rect 634 400 643 440
rect 683 400 785 440
rect 838 400 847 440
rect 887 400 1255 440
rect 1295 400 1304 440
rect 643 399 701 400
rect 1153 356 1193 400
rect 1357 356 1397 568
rect 1516 524 1556 568
rect 1663 524 1703 652
rect 1516 484 1601 524
rect 1654 484 1663 524
rect 1703 484 1712 524
rect 1561 356 1601 484
rect 1816 440 1856 736
rect 1918 524 1958 820
rect 1909 484 1918 524
rect 1958 484 1967 524
rect 1756 400 1765 440
rect 1805 400 1856 440
rect 541 316 844 356
rect 884 316 1051 356
rect 1091 316 1100 356
rect 1144 316 1153 356
rect 1193 316 1202 356
rect 1246 316 1255 356
rect 1295 316 1397 356
rect 1552 316 1561 356
rect 1601 316 1610 356
rect 1816 316 1867 356
rect 1907 316 1916 356
rect 1051 272 1091 316
rect 1255 272 1295 316
rect 1816 272 1856 316
rect 82 232 212 272
rect 286 232 938 272
rect 1051 232 1295 272
rect 1408 232 1856 272
rect 286 188 326 232
rect 898 188 938 232
rect 1408 188 1448 232
rect 1612 188 1652 232
rect 2020 188 2060 904
rect 163 148 172 188
rect 212 148 221 188
rect 277 148 286 188
rect 326 148 335 188
rect 379 148 388 188
rect 428 148 796 188
rect 836 148 845 188
rect 898 148 1204 188
rect 1244 148 1448 188
rect 1501 148 1510 188
rect 1550 148 1559 188
rect 1603 148 1612 188
rect 1652 148 1661 188
rect 1705 148 1714 188
rect 1754 148 1763 188
rect 1987 148 1996 188
rect 2036 148 2060 188
rect 172 104 212 148
rect 1510 104 1550 148
rect 1714 104 1754 148
rect 172 64 1754 104
<< labels >>
rlabel metal2 67 315 125 357 0 A
port 1 nsew signal input
rlabel metal2 259 483 317 525 0 B
port 2 nsew signal input
rlabel metal2 451 483 509 525 0 C
port 3 nsew signal input
rlabel metal2 643 399 701 441 0 D
port 4 nsew signal input
rlabel metal2 1123 483 1181 525 0 Z
port 5 nsew signal output
rlabel metal1 -30 978 2142 1038 0 VDD
port 6 nsew power bidirectional
rlabel metal1 -30 -30 2142 30 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2112 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
