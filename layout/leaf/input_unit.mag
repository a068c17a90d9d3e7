magic
tech ihp-sg13g2
timestamp 1798176993
<< nwell >>
rect -72 -80 372 1072
<< hvpmos >>
rect 50 0 250 1000
<< hvpdiff >>
rect 0 0 17 1000
rect 33 0 50 1000
rect 17 0 33 10
rect 17 990 33 1000
rect 250 0 267 1000
rect 283 0 300 1000
rect 267 0 283 10
rect 267 990 283 1000
<< hvpdiffc >>
rect 17 10 33 990
rect 267 10 283 990
<< poly >>
rect 50 1000 250 1022
rect 50 -34 250 0
rect 50 -60 250 -50
rect 50 -50 70 -34
rect 230 -50 250 -34
<< polycont >>
rect 70 -50 230 -34
<< metal1 >>
rect 10 0 40 1000
rect 260 0 290 1000
rect 50 -60 250 -24
<< labels >>
rlabel metal1 10 0 40 1000 0 s
port 1 nsew
rlabel metal1 50 -60 250 -24 0 g
port 2 nsew
rlabel metal1 260 0 290 1000 0 d
port 3 nsew
<< end >>
