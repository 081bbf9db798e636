magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 450 660
<< pmoslvt >>
rect 96 100 196 500
rect 254 100 354 500
<< pdiff >>
rect 38 488 96 500
rect 38 112 50 488
rect 84 112 96 488
rect 38 100 96 112
rect 196 488 254 500
rect 196 112 208 488
rect 242 112 254 488
rect 196 100 254 112
rect 354 488 412 500
rect 354 112 366 488
rect 400 112 412 488
rect 354 100 412 112
<< pdiffc >>
rect 50 112 84 488
rect 208 112 242 488
rect 366 112 400 488
<< poly >>
rect 96 584 196 600
rect 96 550 129 584
rect 163 550 196 584
rect 96 500 196 550
rect 96 70 196 100
rect 254 584 354 600
rect 254 550 287 584
rect 321 550 354 584
rect 254 500 354 550
rect 254 70 354 100
<< polycont >>
rect 129 550 163 584
rect 287 550 321 584
<< locali >>
rect 129 534 163 550
rect 287 534 321 550
rect 34 112 50 488
rect 84 112 100 488
rect 192 112 208 488
rect 242 112 258 488
rect 350 112 366 488
rect 400 112 416 488
<< viali >>
rect 129 584 163 618
rect 287 584 321 618
rect 50 112 84 488
rect 208 112 242 488
rect 366 112 400 488
<< metal1 >>
rect 117 618 175 630
rect 117 584 129 618
rect 163 584 175 618
rect 117 572 175 584
rect 275 618 333 630
rect 275 584 287 618
rect 321 584 333 618
rect 275 572 333 584
rect 44 488 90 500
rect 44 112 50 488
rect 84 112 90 488
rect 44 100 90 112
rect 202 488 248 500
rect 202 112 208 488
rect 242 112 248 488
rect 202 100 248 112
rect 360 488 406 500
rect 360 112 366 488
rect 400 112 406 488
rect 360 100 406 112
<< properties >>
string FIXED_BBOX 0 0 450 660
<< end >>
