magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -39 220 87 543
<< psubdiff >>
rect -15 189 63 196
rect -15 173 -8 189
rect 8 173 40 189
rect 56 173 63 189
rect -15 134 63 173
rect -15 118 -8 134
rect 8 118 40 134
rect 56 118 63 134
rect -15 92 63 118
rect -15 76 -8 92
rect 8 76 40 92
rect 56 76 63 92
rect -15 50 63 76
rect -15 34 -8 50
rect 8 34 40 50
rect 56 34 63 50
rect -15 8 63 34
rect -15 -8 -8 8
rect 8 -8 40 8
rect 56 -8 63 8
rect -15 -15 63 -8
<< nsubdiff >>
rect -15 512 63 519
rect -15 496 -8 512
rect 8 496 40 512
rect 56 496 63 512
rect -15 470 63 496
rect -15 454 -8 470
rect 8 454 40 470
rect 56 454 63 470
rect -15 428 63 454
rect -15 412 -8 428
rect 8 412 40 428
rect 56 412 63 428
rect -15 386 63 412
rect -15 370 -8 386
rect 8 370 40 386
rect 56 370 63 386
rect -15 344 63 370
rect -15 328 -8 344
rect 8 328 40 344
rect 56 328 63 344
rect -15 302 63 328
rect -15 286 -8 302
rect 8 286 40 302
rect 56 286 63 302
rect -15 267 63 286
rect -15 251 -8 267
rect 8 251 40 267
rect 56 251 63 267
rect -15 244 63 251
<< psubdiffcont >>
rect -8 173 8 189
rect 40 173 56 189
rect -8 118 8 134
rect 40 118 56 134
rect -8 76 8 92
rect 40 76 56 92
rect -8 34 8 50
rect 40 34 56 50
rect -8 -8 8 8
rect 40 -8 56 8
<< nsubdiffcont >>
rect -8 496 8 512
rect 40 496 56 512
rect -8 454 8 470
rect 40 454 56 470
rect -8 412 8 428
rect 40 412 56 428
rect -8 370 8 386
rect 40 370 56 386
rect -8 328 8 344
rect 40 328 56 344
rect -8 286 8 302
rect 40 286 56 302
rect -8 251 8 267
rect 40 251 56 267
<< metal1 >>
rect -15 512 63 519
rect -15 496 -8 512
rect 8 496 40 512
rect 56 496 63 512
rect -15 489 63 496
rect -8 470 8 489
rect -8 428 8 454
rect -8 386 8 412
rect -8 344 8 370
rect -8 302 8 328
rect -8 267 8 286
rect -8 246 8 251
rect 40 470 56 489
rect 40 428 56 454
rect 40 386 56 412
rect 40 344 56 370
rect 40 302 56 328
rect 40 267 56 286
rect 40 246 56 251
rect -8 189 8 194
rect -8 134 8 173
rect -8 92 8 118
rect -8 50 8 76
rect -8 15 8 34
rect 40 189 56 194
rect 40 134 56 173
rect 40 92 56 118
rect 40 50 56 76
rect 40 15 56 34
rect -15 8 63 15
rect -15 -8 -8 8
rect 8 -8 40 8
rect 56 -8 63 8
rect -15 -15 63 -8
<< labels >>
rlabel metal1 -15 489 63 519 0 VDD
port 1 nsew power bidirectional
rlabel metal1 -15 -15 63 15 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 48 504
string LEFclass CORE SPACER
string LEFsite IxthalSite12T
string LEFsymmetry X Y
<< end >>
