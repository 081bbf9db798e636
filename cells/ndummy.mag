magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 96 100 196 500
<< ndiff >>
rect 38 488 96 500
rect 38 112 50 488
rect 84 112 96 488
rect 38 100 96 112
rect 196 488 254 500
rect 196 112 208 488
rect 242 112 254 488
rect 196 100 254 112
<< ndiffc >>
rect 50 112 84 488
rect 208 112 242 488
<< poly >>
rect 96 584 196 600
rect 96 550 129 584
rect 163 550 196 584
rect 96 500 196 550
rect 96 70 196 100
<< polycont >>
rect 129 550 163 584
<< locali >>
rect 129 534 163 550
rect 34 112 50 488
rect 84 112 100 488
rect 192 112 208 488
rect 242 112 258 488
<< viali >>
rect 129 584 163 618
rect 50 112 84 488
rect 208 112 242 488
<< metal1 >>
rect 44 618 248 630
rect 44 584 129 618
rect 163 584 248 618
rect 44 572 248 584
rect 44 488 90 572
rect 44 112 50 488
rect 84 112 90 488
rect 44 100 90 112
rect 202 488 248 572
rect 202 112 208 488
rect 242 112 248 488
rect 202 100 248 112
<< properties >>
string FIXED_BBOX 0 0 292 660
<< end >>
