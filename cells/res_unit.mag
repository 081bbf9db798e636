magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 65 84 135 516
rect 65 4884 135 5316
<< xpolyres >>
rect 65 516 135 4884
<< viali >>
rect 83 140 117 460
rect 83 4940 117 5260
<< metal1 >>
rect 65 460 135 516
rect 65 140 83 460
rect 117 140 135 460
rect 65 84 135 140
rect 65 5260 135 5316
rect 65 4940 83 5260
rect 117 4940 135 5260
rect 65 4884 135 4940
<< properties >>
string FIXED_BBOX 0 0 200 5400
<< end >>
