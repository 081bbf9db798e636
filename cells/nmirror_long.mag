magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 96 100 896 500
<< ndiff >>
rect 38 488 96 500
rect 38 112 50 488
rect 84 112 96 488
rect 38 100 96 112
rect 896 488 954 500
rect 896 112 908 488
rect 942 112 954 488
rect 896 100 954 112
<< ndiffc >>
rect 50 112 84 488
rect 908 112 942 488
<< poly >>
rect 96 584 896 600
rect 96 550 479 584
rect 513 550 896 584
rect 96 500 896 550
rect 96 70 896 100
<< polycont >>
rect 479 550 513 584
<< locali >>
rect 479 534 513 550
rect 34 112 50 488
rect 84 112 100 488
rect 892 112 908 488
rect 942 112 958 488
<< viali >>
rect 479 584 513 618
rect 50 112 84 488
rect 908 112 942 488
<< metal1 >>
rect 467 618 525 630
rect 467 584 479 618
rect 513 584 525 618
rect 467 572 525 584
rect 44 488 90 500
rect 44 112 50 488
rect 84 112 90 488
rect 44 100 90 112
rect 902 488 948 500
rect 902 112 908 488
rect 942 112 948 488
rect 902 60 948 112
rect 0 0 992 60
<< properties >>
string FIXED_BBOX 0 0 992 660
<< end >>
