magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 392 660
<< pmoslvt >>
rect 96 100 296 500
<< pdiff >>
rect 38 488 96 500
rect 38 112 50 488
rect 84 112 96 488
rect 38 100 96 112
rect 296 488 354 500
rect 296 112 308 488
rect 342 112 354 488
rect 296 100 354 112
<< pdiffc >>
rect 50 112 84 488
rect 308 112 342 488
<< poly >>
rect 96 584 296 600
rect 96 550 179 584
rect 213 550 296 584
rect 96 500 296 550
rect 96 70 296 100
<< polycont >>
rect 179 550 213 584
<< locali >>
rect 179 534 213 550
rect 34 112 50 488
rect 84 112 100 488
rect 292 112 308 488
rect 342 112 358 488
<< viali >>
rect 179 584 213 618
rect 50 112 84 488
rect 308 112 342 488
<< metal1 >>
rect 167 618 225 630
rect 167 584 179 618
rect 213 584 225 618
rect 167 572 225 584
rect 44 488 90 500
rect 44 112 50 488
rect 84 112 90 488
rect 44 100 90 112
rect 302 488 348 500
rect 302 112 308 488
rect 342 112 348 488
rect 302 60 348 112
rect 0 0 392 60
<< properties >>
string FIXED_BBOX 0 0 392 660
<< end >>
