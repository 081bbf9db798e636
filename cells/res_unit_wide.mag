magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 65 84 203 516
rect 65 1108 203 1540
<< xpolyres >>
rect 65 516 203 1108
<< viali >>
rect 83 140 185 460
rect 83 1164 185 1484
<< metal1 >>
rect 65 460 203 516
rect 65 140 83 460
rect 185 140 203 460
rect 65 84 203 140
rect 65 1484 203 1540
rect 65 1164 83 1484
rect 185 1164 203 1484
rect 65 1108 203 1164
<< properties >>
string FIXED_BBOX 0 0 268 1624
<< end >>
