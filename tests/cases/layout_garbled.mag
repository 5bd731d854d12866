magic
tech sky130A
magscale 1 2
<< metal1 >>
rect 0 0 ten 20
<< properties >>
string FIXED_BBOX 0 0 10 20
<< end >>
