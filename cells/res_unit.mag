magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 65 84 135 516
rect 65 2184 135 2616
<< xpolyres >>
rect 65 516 135 2184
<< viali >>
rect 83 140 117 460
rect 83 2240 117 2560
<< metal1 >>
rect 65 460 135 516
rect 65 140 83 460
rect 117 140 135 460
rect 65 84 135 140
rect 65 2560 135 2616
rect 65 2240 83 2560
rect 117 2240 135 2560
rect 65 2184 135 2240
<< properties >>
string FIXED_BBOX 0 0 200 2700
<< end >>
