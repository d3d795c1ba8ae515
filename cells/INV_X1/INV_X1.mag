magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -78 440 462 1086
<< nmos >>
rect 140 96 166 244
<< pmos >>
rect 140 655 166 879
<< ndiff >>
rect 72 230 140 244
rect 72 110 86 230
rect 118 110 140 230
rect 72 96 140 110
rect 166 230 234 244
rect 166 110 188 230
rect 220 110 234 230
rect 166 96 234 110
<< pdiff >>
rect 72 865 140 879
rect 72 669 86 865
rect 118 669 140 865
rect 72 655 140 669
rect 166 865 234 879
rect 166 669 188 865
rect 220 669 234 865
rect 166 655 234 669
<< ndiffc >>
rect 86 110 118 230
rect 188 110 220 230
<< pdiffc >>
rect 86 669 118 865
rect 188 669 220 865
<< psubdiff >>
rect -30 378 414 392
rect -30 346 -16 378
rect 16 346 368 378
rect 400 346 414 378
rect -30 332 414 346
rect -30 268 30 332
rect -30 236 -16 268
rect 16 236 30 268
rect 354 268 414 332
rect -30 184 30 236
rect -30 152 -16 184
rect 16 152 30 184
rect -30 100 30 152
rect -30 68 -16 100
rect 16 68 30 100
rect 354 236 368 268
rect 400 236 414 268
rect 354 184 414 236
rect 354 152 368 184
rect 400 152 414 184
rect 354 100 414 152
rect -30 30 30 68
rect 354 68 368 100
rect 400 68 414 100
rect 354 30 414 68
rect -30 16 414 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 414 16
rect -30 -30 414 -16
<< nsubdiff >>
rect -30 1024 414 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 414 1024
rect -30 978 414 992
rect -30 940 30 978
rect -30 908 -16 940
rect 16 908 30 940
rect 354 940 414 978
rect -30 856 30 908
rect 354 908 368 940
rect 400 908 414 940
rect -30 824 -16 856
rect 16 824 30 856
rect -30 772 30 824
rect -30 740 -16 772
rect 16 740 30 772
rect -30 688 30 740
rect -30 656 -16 688
rect 16 656 30 688
rect -30 604 30 656
rect 354 856 414 908
rect 354 824 368 856
rect 400 824 414 856
rect 354 772 414 824
rect 354 740 368 772
rect 400 740 414 772
rect 354 688 414 740
rect 354 656 368 688
rect 400 656 414 688
rect -30 572 -16 604
rect 16 572 30 604
rect 354 604 414 656
rect -30 548 30 572
rect 354 572 368 604
rect 400 572 414 604
rect 354 548 414 572
rect -30 534 414 548
rect -30 502 -16 534
rect 16 502 368 534
rect 400 502 414 534
rect -30 488 414 502
<< psubdiffcont >>
rect -16 346 16 378
rect 368 346 400 378
rect -16 236 16 268
rect -16 152 16 184
rect -16 68 16 100
rect 368 236 400 268
rect 368 152 400 184
rect 368 68 400 100
rect -16 -16 16 16
rect 80 -16 112 16
rect 176 -16 208 16
rect 272 -16 304 16
rect 368 -16 400 16
<< nsubdiffcont >>
rect -16 992 16 1024
rect 80 992 112 1024
rect 176 992 208 1024
rect 272 992 304 1024
rect 368 992 400 1024
rect -16 908 16 940
rect 368 908 400 940
rect -16 824 16 856
rect -16 740 16 772
rect -16 656 16 688
rect 368 824 400 856
rect 368 740 400 772
rect 368 656 400 688
rect -16 572 16 604
rect 368 572 400 604
rect -16 502 16 534
rect 368 502 400 534
<< poly >>
rect 140 879 166 915
rect 140 641 166 655
rect 123 627 183 641
rect 123 595 137 627
rect 169 595 183 627
rect 123 581 183 595
rect 123 304 183 318
rect 123 272 137 304
rect 169 272 183 304
rect 123 258 183 272
rect 140 244 166 258
rect 140 60 166 96
<< polycont >>
rect 137 595 169 627
rect 137 272 169 304
<< metal1 >>
rect -30 1024 414 1038
rect -30 992 -16 1024
rect 16 992 80 1024
rect 112 992 176 1024
rect 208 992 272 1024
rect 304 992 368 1024
rect 400 992 414 1024
rect -30 978 414 992
rect -16 940 16 978
rect -16 856 16 908
rect -16 772 16 824
rect -16 688 16 740
rect 76 865 128 978
rect 368 940 400 978
rect 76 669 86 865
rect 118 669 128 865
rect 178 669 188 865
rect 220 772 230 865
rect 368 856 400 908
rect 368 772 400 824
rect 220 695 271 772
rect 220 688 272 695
rect 368 688 400 740
rect 220 669 304 688
rect 230 663 304 669
rect 239 656 304 663
rect -16 604 16 656
rect -16 534 16 572
rect 123 595 137 627
rect 169 595 183 627
rect 123 567 183 595
rect -16 492 16 502
rect 137 441 169 567
rect 137 440 221 441
rect 137 400 172 440
rect 212 400 221 440
rect 137 399 221 400
rect -16 378 16 388
rect 137 357 169 399
rect -16 268 16 346
rect 123 304 183 357
rect 123 272 137 304
rect 169 272 183 304
rect -16 184 16 236
rect -16 100 16 152
rect -16 30 16 68
rect 76 110 86 230
rect 118 110 128 230
rect 178 110 188 230
rect 220 189 230 230
rect 272 189 304 656
rect 368 604 400 656
rect 368 534 400 572
rect 368 492 400 502
rect 368 378 400 388
rect 368 268 400 346
rect 220 188 317 189
rect 220 148 268 188
rect 308 148 317 188
rect 220 147 317 148
rect 368 184 400 236
rect 220 110 230 147
rect 76 30 128 110
rect 368 100 400 152
rect 368 30 400 68
rect -30 16 414 30
rect -30 -16 -16 16
rect 16 -16 80 16
rect 112 -16 176 16
rect 208 -16 272 16
rect 304 -16 368 16
rect 400 -16 414 16
rect -30 -30 414 -16
<< via1 >>
rect 172 400 212 440
rect 268 148 308 188
<< metal2 >>
rect 163 440 221 499
rect 163 400 172 440
rect 212 400 221 440
rect 163 399 221 400
rect 259 188 317 247
rect 259 148 268 188
rect 308 148 317 188
rect 259 147 317 148
<< labels >>
rlabel metal2 163 399 221 441 0 A
port 1 nsew signal input
rlabel metal2 259 147 317 189 0 Y
port 2 nsew signal output
rlabel metal1 -30 978 414 1038 0 VDD
port 3 nsew power bidirectional
rlabel metal1 -30 -30 414 30 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 1008
string LEFclass CORE
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
