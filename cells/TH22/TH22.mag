magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 420 1614 1086
<< nmos >>
rect 179 108 205 208
rect 371 108 397 208
rect 563 108 589 208
rect 755 108 781 208
rect 1139 108 1165 208
rect 1331 108 1357 208
<< pmos >>
rect 179 632 205 856
rect 371 632 397 856
rect 563 632 589 856
rect 755 632 781 856
rect 1139 632 1165 856
rect 1331 632 1357 856
<< ndiff >>
rect 111 194 179 208
rect 111 122 125 194
rect 157 122 179 194
rect 111 108 179 122
rect 205 194 371 208
rect 205 122 227 194
rect 259 122 317 194
rect 349 122 371 194
rect 205 108 371 122
rect 397 194 563 208
rect 397 122 419 194
rect 451 122 509 194
rect 541 122 563 194
rect 397 108 563 122
rect 589 194 755 208
rect 589 122 611 194
rect 643 122 701 194
rect 733 122 755 194
rect 589 108 755 122
rect 781 194 849 208
rect 781 122 803 194
rect 835 122 849 194
rect 781 108 849 122
rect 1071 194 1139 208
rect 1071 122 1085 194
rect 1117 122 1139 194
rect 1071 108 1139 122
rect 1165 194 1331 208
rect 1165 122 1187 194
rect 1219 122 1277 194
rect 1309 122 1331 194
rect 1165 108 1331 122
rect 1357 194 1425 208
rect 1357 122 1379 194
rect 1411 122 1425 194
rect 1357 108 1425 122
<< pdiff >>
rect 111 842 179 856
rect 111 646 125 842
rect 157 646 179 842
rect 111 632 179 646
rect 205 842 371 856
rect 205 646 227 842
rect 259 646 317 842
rect 349 646 371 842
rect 205 632 371 646
rect 397 842 563 856
rect 397 646 419 842
rect 451 646 509 842
rect 541 646 563 842
rect 397 632 563 646
rect 589 842 755 856
rect 589 646 611 842
rect 643 646 701 842
rect 733 646 755 842
rect 589 632 755 646
rect 781 842 849 856
rect 781 646 803 842
rect 835 646 849 842
rect 781 632 849 646
rect 1071 842 1139 856
rect 1071 646 1085 842
rect 1117 646 1139 842
rect 1071 632 1139 646
rect 1165 842 1331 856
rect 1165 646 1187 842
rect 1219 646 1277 842
rect 1309 646 1331 842
rect 1165 632 1331 646
rect 1357 842 1425 856
rect 1357 646 1379 842
rect 1411 646 1425 842
rect 1357 632 1425 646
<< ndiffc >>
rect 125 122 157 194
rect 227 122 259 194
rect 317 122 349 194
rect 419 122 451 194
rect 509 122 541 194
rect 611 122 643 194
rect 701 122 733 194
rect 803 122 835 194
rect 1085 122 1117 194
rect 1187 122 1219 194
rect 1277 122 1309 194
rect 1379 122 1411 194
<< pdiffc >>
rect 125 646 157 842
rect 227 646 259 842
rect 317 646 349 842
rect 419 646 451 842
rect 509 646 541 842
rect 611 646 643 842
rect 701 646 733 842
rect 803 646 835 842
rect 1085 646 1117 842
rect 1187 646 1219 842
rect 1277 646 1309 842
rect 1379 646 1411 842
<< psubdiff >>
rect -30 352 1566 366
rect -30 320 -16 352
rect 16 320 80 352
rect 112 320 176 352
rect 208 320 272 352
rect 304 320 368 352
rect 400 320 464 352
rect 496 320 560 352
rect 592 320 656 352
rect 688 320 752 352
rect 784 320 848 352
rect 880 320 944 352
rect 976 320 1040 352
rect 1072 320 1136 352
rect 1168 320 1232 352
rect 1264 320 1328 352
rect 1360 320 1424 352
rect 1456 320 1520 352
rect 1552 320 1566 352
rect -30 306 1566 320
rect -30 268 30 306
rect -30 236 -16 268
rect 16 236 30 268
rect -30 184 30 236
rect 1506 268 1566 306
rect 1506 236 1520 268
rect 1552 236 1566 268
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect 1506 184 1566 236
rect 1506 152 1520 184
rect 1552 152 1566 184
rect -30 68 -16 100
rect 16 68 30 100
rect 1506 100 1566 152
rect -30 30 30 68
rect 1506 68 1520 100
rect 1552 68 1566 100
rect 1506 30 1566 68
rect -30 16 1566 30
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
rect 1552 -16 1566 16
rect -30 -30 1566 -16
<< nsubdiff >>
rect -30 1024 1566 1038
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
rect 1552 992 1566 1024
rect -30 978 1566 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect -30 856 30 908
rect 1506 940 1566 978
rect 1506 908 1520 940
rect 1552 908 1566 940
rect 1506 856 1566 908
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 1506 824 1520 856
rect 1552 824 1566 856
rect 1506 772 1566 824
rect 1506 740 1520 772
rect 1552 740 1566 772
rect 1506 688 1566 740
rect 1506 656 1520 688
rect 1552 656 1566 688
rect -30 572 -16 604
rect 16 572 30 604
rect -30 534 30 572
rect 1506 604 1566 656
rect 1506 572 1520 604
rect 1552 572 1566 604
rect 1506 534 1566 572
rect -30 520 1566 534
rect -30 488 -16 520
rect 16 488 80 520
rect 112 488 176 520
rect 208 488 272 520
rect 304 488 368 520
rect 400 488 464 520
rect 496 488 560 520
rect 592 488 656 520
rect 688 488 752 520
rect 784 488 848 520
rect 880 488 944 520
rect 976 488 1040 520
rect 1072 488 1136 520
rect 1168 488 1232 520
rect 1264 488 1328 520
rect 1360 488 1424 520
rect 1456 488 1520 520
rect 1552 488 1566 520
rect -30 474 1566 488
<< psubdiffcont >>
rect -16 320 16 352
rect 80 320 112 352
rect 176 320 208 352
rect 272 320 304 352
rect 368 320 400 352
rect 464 320 496 352
rect 560 320 592 352
rect 656 320 688 352
rect 752 320 784 352
rect 848 320 880 352
rect 944 320 976 352
rect 1040 320 1072 352
rect 1136 320 1168 352
rect 1232 320 1264 352
rect 1328 320 1360 352
rect 1424 320 1456 352
rect 1520 320 1552 352
rect -16 236 16 268
rect 1520 236 1552 268
rect -16 152 16 184
rect 1520 152 1552 184
rect -16 68 16 100
rect 1520 68 1552 100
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
rect -16 908 16 940
rect 1520 908 1552 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 1520 824 1552 856
rect 1520 740 1552 772
rect 1520 656 1552 688
rect -16 572 16 604
rect 1520 572 1552 604
rect -16 488 16 520
rect 80 488 112 520
rect 176 488 208 520
rect 272 488 304 520
rect 368 488 400 520
rect 464 488 496 520
rect 560 488 592 520
rect 656 488 688 520
rect 752 488 784 520
rect 848 488 880 520
rect 944 488 976 520
rect 1040 488 1072 520
rect 1136 488 1168 520
rect 1232 488 1264 520
rect 1328 488 1360 520
rect 1424 488 1456 520
rect 1520 488 1552 520
<< poly >>
rect 179 856 205 892
rect 371 856 397 892
rect 563 856 589 892
rect 755 856 781 892
rect 1139 856 1165 892
rect 1331 856 1357 892
rect 179 618 205 632
rect 371 618 397 632
rect 563 618 589 632
rect 755 618 781 632
rect 1139 618 1165 632
rect 1331 618 1357 632
rect 162 604 222 618
rect 162 572 176 604
rect 208 572 222 604
rect 162 558 222 572
rect 354 604 414 618
rect 354 572 368 604
rect 400 572 414 604
rect 354 558 414 572
rect 546 604 606 618
rect 546 572 560 604
rect 592 572 606 604
rect 546 558 606 572
rect 738 604 798 618
rect 738 572 752 604
rect 784 572 798 604
rect 738 558 798 572
rect 1122 604 1182 618
rect 1122 572 1136 604
rect 1168 572 1182 604
rect 1122 558 1182 572
rect 1314 604 1374 618
rect 1314 572 1328 604
rect 1360 572 1374 604
rect 1314 558 1374 572
rect 162 268 222 282
rect 162 236 176 268
rect 208 236 222 268
rect 162 222 222 236
rect 354 268 414 282
rect 354 236 368 268
rect 400 236 414 268
rect 354 222 414 236
rect 546 268 606 282
rect 546 236 560 268
rect 592 236 606 268
rect 546 222 606 236
rect 738 268 798 282
rect 738 236 752 268
rect 784 236 798 268
rect 738 222 798 236
rect 1122 268 1182 282
rect 1122 236 1136 268
rect 1168 236 1182 268
rect 1122 222 1182 236
rect 1314 268 1374 282
rect 1314 236 1328 268
rect 1360 236 1374 268
rect 1314 222 1374 236
rect 179 208 205 222
rect 371 208 397 222
rect 563 208 589 222
rect 755 208 781 222
rect 1139 208 1165 222
rect 1331 208 1357 222
rect 179 72 205 108
rect 371 72 397 108
rect 563 72 589 108
rect 755 72 781 108
rect 1139 72 1165 108
rect 1331 72 1357 108
<< polycont >>
rect 176 572 208 604
rect 368 572 400 604
rect 560 572 592 604
rect 752 572 784 604
rect 1136 572 1168 604
rect 1328 572 1360 604
rect 176 236 208 268
rect 368 236 400 268
rect 560 236 592 268
rect 752 236 784 268
rect 1136 236 1168 268
rect 1328 236 1360 268
<< metal1 >>
rect -30 1024 1566 1038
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
rect 1552 992 1566 1024
rect -30 978 1566 992
rect -16 940 16 978
rect -16 856 16 908
rect -16 772 16 824
rect -16 688 16 740
rect -16 604 16 656
rect 67 842 167 978
rect 464 908 880 940
rect 464 861 496 908
rect 848 861 880 908
rect 67 646 125 842
rect 157 646 167 842
rect 217 842 359 861
rect 217 646 227 842
rect 259 646 317 842
rect 349 646 359 842
rect 409 842 551 861
rect 409 646 419 842
rect 451 646 509 842
rect 541 646 551 842
rect 601 860 743 861
rect 601 842 652 860
rect 601 646 611 842
rect 643 820 652 842
rect 692 842 743 860
rect 692 820 701 842
rect 643 646 701 820
rect 733 646 743 842
rect 793 842 893 861
rect 793 646 803 842
rect 835 692 893 842
rect 835 652 844 692
rect 884 652 893 692
rect 835 646 893 652
rect 1027 842 1127 861
rect 1027 776 1085 842
rect 1027 736 1036 776
rect 1076 736 1085 776
rect 1027 646 1085 736
rect 1117 646 1127 842
rect 1177 842 1319 978
rect 1520 940 1552 978
rect 1177 646 1187 842
rect 1219 646 1277 842
rect 1309 646 1319 842
rect 1369 860 1469 861
rect 1369 842 1420 860
rect 1369 646 1379 842
rect 1411 820 1420 842
rect 1460 820 1469 860
rect 1411 646 1469 820
rect 1520 856 1552 908
rect 1520 772 1552 824
rect 1520 688 1552 740
rect -16 520 16 572
rect 149 608 235 609
rect 149 568 172 608
rect 212 568 235 608
rect 149 567 235 568
rect 341 608 427 609
rect 341 568 364 608
rect 404 568 427 608
rect 341 567 427 568
rect 533 608 619 609
rect 533 568 556 608
rect 596 568 619 608
rect 533 567 619 568
rect 725 608 811 609
rect 725 568 748 608
rect 788 568 811 608
rect 725 567 811 568
rect 1109 608 1195 609
rect 1109 568 1132 608
rect 1172 568 1195 608
rect 1109 567 1195 568
rect 1301 608 1387 609
rect 1301 568 1324 608
rect 1364 568 1387 608
rect 1301 567 1387 568
rect 1520 604 1552 656
rect 1520 520 1552 572
rect -30 488 -16 520
rect 16 488 80 520
rect 112 488 176 520
rect 208 488 272 520
rect 304 488 368 520
rect 400 488 464 520
rect 496 488 560 520
rect 592 488 656 520
rect 688 488 752 520
rect 784 488 848 520
rect 880 488 944 520
rect 976 488 1040 520
rect 1072 488 1136 520
rect 1168 488 1232 520
rect 1264 488 1328 520
rect 1360 488 1424 520
rect 1456 488 1520 520
rect 1552 488 1566 520
rect 643 440 701 441
rect 643 400 652 440
rect 692 436 701 440
rect 1411 440 1469 441
rect 1411 436 1420 440
rect 692 404 1420 436
rect 692 400 701 404
rect 643 399 701 400
rect 1411 400 1420 404
rect 1460 400 1469 440
rect 1411 399 1469 400
rect -30 320 -16 352
rect 16 320 80 352
rect 112 320 176 352
rect 208 320 272 352
rect 304 320 368 352
rect 400 320 464 352
rect 496 320 560 352
rect 592 320 656 352
rect 688 320 752 352
rect 784 320 848 352
rect 880 320 944 352
rect 976 320 1040 352
rect 1072 320 1136 352
rect 1168 320 1232 352
rect 1264 320 1328 352
rect 1360 320 1424 352
rect 1456 320 1520 352
rect 1552 320 1566 352
rect -16 268 16 320
rect -16 184 16 236
rect 149 272 235 273
rect 149 232 172 272
rect 212 232 235 272
rect 149 231 235 232
rect 341 272 427 273
rect 341 232 364 272
rect 404 232 427 272
rect 341 231 427 232
rect 533 272 619 273
rect 533 232 556 272
rect 596 232 619 272
rect 533 231 619 232
rect 725 272 811 273
rect 725 232 748 272
rect 788 232 811 272
rect 725 231 811 232
rect 1109 272 1195 273
rect 1109 232 1132 272
rect 1172 232 1195 272
rect 1109 231 1195 232
rect 1301 272 1387 273
rect 1301 232 1324 272
rect 1364 232 1387 272
rect 1301 231 1387 232
rect 1520 268 1552 320
rect -16 100 16 152
rect -16 30 16 68
rect 67 122 125 194
rect 157 122 167 194
rect 217 122 227 194
rect 259 122 317 194
rect 349 122 359 194
rect 409 122 419 194
rect 451 188 509 194
rect 451 148 460 188
rect 500 148 509 188
rect 451 122 509 148
rect 541 122 551 194
rect 601 122 611 194
rect 643 188 701 194
rect 643 148 652 188
rect 692 148 701 188
rect 643 122 701 148
rect 733 122 743 194
rect 793 122 803 194
rect 835 188 893 194
rect 835 148 844 188
rect 884 148 893 188
rect 835 122 893 148
rect 1027 188 1085 194
rect 1027 148 1036 188
rect 1076 148 1085 188
rect 1027 122 1085 148
rect 1117 122 1127 194
rect 1177 122 1187 194
rect 1219 122 1277 194
rect 1309 122 1319 194
rect 1369 122 1379 194
rect 1411 188 1469 194
rect 1411 148 1420 188
rect 1460 148 1469 188
rect 1411 122 1469 148
rect 1520 184 1552 236
rect 67 30 167 122
rect 1177 30 1319 122
rect 1520 100 1552 152
rect 1520 30 1552 68
rect -30 16 1566 30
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
rect 1552 -16 1566 16
rect -30 -30 1566 -16
<< via1 >>
rect 652 820 692 860
rect 844 652 884 692
rect 1036 736 1076 776
rect 1420 820 1460 860
rect 172 604 212 608
rect 172 572 176 604
rect 176 572 208 604
rect 208 572 212 604
rect 172 568 212 572
rect 364 604 404 608
rect 364 572 368 604
rect 368 572 400 604
rect 400 572 404 604
rect 364 568 404 572
rect 556 604 596 608
rect 556 572 560 604
rect 560 572 592 604
rect 592 572 596 604
rect 556 568 596 572
rect 748 604 788 608
rect 748 572 752 604
rect 752 572 784 604
rect 784 572 788 604
rect 748 568 788 572
rect 1132 604 1172 608
rect 1132 572 1136 604
rect 1136 572 1168 604
rect 1168 572 1172 604
rect 1132 568 1172 572
rect 1324 604 1364 608
rect 1324 572 1328 604
rect 1328 572 1360 604
rect 1360 572 1364 604
rect 1324 568 1364 572
rect 652 400 692 440
rect 1420 400 1460 440
rect 172 268 212 272
rect 172 236 176 268
rect 176 236 208 268
rect 208 236 212 268
rect 172 232 212 236
rect 364 268 404 272
rect 364 236 368 268
rect 368 236 400 268
rect 400 236 404 268
rect 364 232 404 236
rect 556 268 596 272
rect 556 236 560 268
rect 560 236 592 268
rect 592 236 596 268
rect 556 232 596 236
rect 748 268 788 272
rect 748 236 752 268
rect 752 236 784 268
rect 784 236 788 268
rect 748 232 788 236
rect 1132 268 1172 272
rect 1132 236 1136 268
rect 1136 236 1168 268
rect 1168 236 1172 268
rect 1132 232 1172 236
rect 1324 268 1364 272
rect 1324 236 1328 268
rect 1328 236 1360 268
rect 1360 236 1364 268
rect 1324 232 1364 236
rect 460 148 500 188
rect 652 148 692 188
rect 844 148 884 188
rect 1036 148 1076 188
rect 1420 148 1460 188
<< metal2 >>
rect 643 820 652 860
rect 692 820 1420 860
rect 1460 820 1469 860
rect 1027 736 1036 776
rect 1076 736 1268 776
rect 268 652 788 692
rect 835 652 844 692
rect 884 652 893 692
rect 268 608 308 652
rect 748 608 788 652
rect 844 608 884 652
rect 1228 608 1268 736
rect 163 568 172 608
rect 212 568 308 608
rect 355 568 364 608
rect 404 568 556 608
rect 596 568 605 608
rect 739 568 748 608
rect 788 568 797 608
rect 844 568 1132 608
rect 1172 568 1181 608
rect 1228 568 1324 608
rect 1364 568 1373 608
rect 172 272 212 568
rect 364 272 404 568
rect 643 400 652 440
rect 692 400 701 440
rect 163 232 172 272
rect 212 232 221 272
rect 355 232 364 272
rect 404 232 556 272
rect 596 232 605 272
rect 652 188 692 400
rect 748 272 788 568
rect 1132 272 1172 568
rect 1324 272 1364 568
rect 1411 400 1420 440
rect 1460 400 1469 440
rect 739 232 748 272
rect 788 232 797 272
rect 940 232 1132 272
rect 1172 232 1181 272
rect 1315 232 1324 272
rect 1364 232 1373 272
rect 940 188 980 232
rect 1324 188 1364 232
rect 1420 188 1460 400
rect 451 148 460 188
rect 500 148 596 188
rect 643 148 652 188
rect 692 148 701 188
rect 835 148 844 188
rect 884 148 980 188
rect 1027 148 1036 188
rect 1076 148 1364 188
rect 1411 148 1420 188
rect 1460 148 1469 188
rect 556 104 596 148
rect 844 104 884 148
rect 556 64 884 104
<< labels >>
rlabel metal2 355 568 413 608 0 A
port 1 nsew signal input
rlabel metal2 163 568 221 608 0 B
port 2 nsew signal input
rlabel metal1 1027 651 1085 693 0 Z
port 3 nsew signal output
rlabel metal1 -30 978 1566 1038 0 VDD
port 4 nsew power bidirectional
rlabel metal1 -30 -30 1566 30 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1536 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
