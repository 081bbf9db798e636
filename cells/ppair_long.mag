magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 1050 660
<< pmoslvt >>
rect 96 100 496 500
rect 554 100 954 500
<< pdiff >>
rect 38 488 96 500
rect 38 112 50 488
rect 84 112 96 488
rect 38 100 96 112
rect 496 488 554 500
rect 496 112 508 488
rect 542 112 554 488
rect 496 100 554 112
rect 954 488 1012 500
rect 954 112 966 488
rect 1000 112 1012 488
rect 954 100 1012 112
<< pdiffc >>
rect 50 112 84 488
rect 508 112 542 488
rect 966 112 1000 488
<< poly >>
rect 96 584 496 600
rect 96 550 279 584
rect 313 550 496 584
rect 96 500 496 550
rect 96 70 496 100
rect 554 584 954 600
rect 554 550 737 584
rect 771 550 954 584
rect 554 500 954 550
rect 554 70 954 100
<< polycont >>
rect 279 550 313 584
rect 737 550 771 584
<< locali >>
rect 279 534 313 550
rect 737 534 771 550
rect 34 112 50 488
rect 84 112 100 488
rect 492 112 508 488
rect 542 112 558 488
rect 950 112 966 488
rect 1000 112 1016 488
<< viali >>
rect 279 584 313 618
rect 737 584 771 618
rect 50 112 84 488
rect 508 112 542 488
rect 966 112 1000 488
<< metal1 >>
rect 267 618 325 630
rect 267 584 279 618
rect 313 584 325 618
rect 267 572 325 584
rect 725 618 783 630
rect 725 584 737 618
rect 771 584 783 618
rect 725 572 783 584
rect 44 488 90 500
rect 44 112 50 488
rect 84 112 90 488
rect 44 100 90 112
rect 502 488 548 500
rect 502 112 508 488
rect 542 112 548 488
rect 502 100 548 112
rect 960 488 1006 500
rect 960 112 966 488
rect 1000 112 1006 488
rect 960 100 1006 112
<< properties >>
string FIXED_BBOX 0 0 1050 660
<< end >>
