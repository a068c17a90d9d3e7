magic
tech ihp-sg13g2
timestamp 1798176993
<< metal5 >>
rect -60 -60 2060 2060
<< mimcap >>
rect 0 0 2000 50
rect 0 1950 2000 2000
rect 0 50 50 1950
rect 1950 50 2000 1950
<< mimcapcontact >>
rect 50 50 1950 1950
<< metal6 >>
rect 50 50 1950 1950
<< labels >>
rlabel metal6 50 50 1950 1950 0 top
port 1 nsew
rlabel metal5 -60 -60 2060 -20 0 bottom
port 2 nsew
<< end >>
