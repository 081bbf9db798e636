magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 60 60 1540 1540
<< mimcap >>
rect 100 1000 1500 1500
rect 100 600 600 1000
rect 1000 600 1500 1000
rect 100 100 1500 600
<< mimcapcontact >>
rect 600 600 1000 1000
<< metal4 >>
rect 580 580 1020 1020
<< properties >>
string FIXED_BBOX 0 0 1600 1600
<< end >>
