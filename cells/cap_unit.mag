magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 60 60 1540 1540
<< mimcap >>
rect 100 1460 1500 1500
rect 100 140 140 1460
rect 1460 140 1500 1460
rect 100 100 1500 140
<< mimcapcontact >>
rect 140 140 1460 1460
<< metal4 >>
rect 100 1460 1500 1500
rect 100 140 140 1460
rect 1460 140 1500 1460
rect 100 100 1500 140
<< properties >>
string FIXED_BBOX 0 0 1600 1600
<< end >>
