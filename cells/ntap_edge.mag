magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -36 -36 236 136
<< nsubdiff >>
rect 0 67 200 100
rect 0 33 33 67
rect 67 33 133 67
rect 167 33 200 67
rect 0 0 200 33
<< nsubdiffcont >>
rect 33 33 67 67
rect 133 33 167 67
<< locali >>
rect 0 67 200 100
rect 0 33 33 67
rect 67 33 133 67
rect 167 33 200 67
rect 0 0 200 33
<< viali >>
rect 33 33 67 67
rect 133 33 167 67
<< metal1 >>
rect 0 67 200 100
rect 0 33 33 67
rect 67 33 133 67
rect 167 33 200 67
rect 0 0 200 33
<< properties >>
string FIXED_BBOX 0 0 200 100
<< end >>
