magic
tech ihp-sg13g2
timestamp 1798176993
<< poly >>
rect 0 -50 50 -36
rect 0 -36 17 -20
rect 33 -36 50 -20
rect 0 -20 50 0
rect 0 2000 50 2020
rect 0 2020 17 2036
rect 33 2020 50 2036
rect 0 2036 50 2050
<< polycont >>
rect 17 -36 33 -20
rect 17 2020 33 2036
<< ppolyres >>
rect 0 0 50 2000
<< metal1 >>
rect 0 -50 50 -6
rect 0 2006 50 2050
<< labels >>
rlabel metal1 0 -50 50 -6 0 a
port 1 nsew
rlabel metal1 0 2006 50 2050 0 b
port 2 nsew
<< end >>
