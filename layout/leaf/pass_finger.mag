magic
tech ihp-sg13g2
timestamp 1798168047
<< nwell >>
rect -62 -62 188 20140
<< hvpmos >>
rect 38 0 88 20000
<< hvpdiff >>
rect 0 0 11 20000
rect 27 0 38 20000
rect 11 0 27 7
rect 11 19993 27 20000
rect 88 0 99 20000
rect 115 0 126 20000
rect 99 0 115 7
rect 99 19993 115 20000
<< hvpdiffc >>
rect 11 7 27 19993
rect 99 7 115 19993
<< hvntap >>
rect 0 20060 11 20100
rect 27 20060 126 20100
rect 11 20060 27 20072
rect 11 20088 27 20100
<< hvntapc >>
rect 11 20072 27 20088
<< poly >>
rect 38 20000 88 20018
rect 38 -30 88 0
rect 38 -53 88 -46
rect 38 -46 55 -30
rect 71 -46 88 -30
<< polycont >>
rect 55 -46 71 -30
<< metal1 >>
rect 4 7 34 20060
rect 92 7 122 19993
rect 0 20060 126 20100
rect 0 -110 126 -30
<< via1 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 97 5250 117 5950
rect 97 15050 117 15750
<< metal2 >>
rect 4 4245 34 4955
rect 4 14045 34 14755
rect 92 5245 122 5955
rect 92 15045 122 15755
<< via2 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 97 5250 117 5950
rect 97 15050 117 15750
<< metal3 >>
rect 4 4245 34 4955
rect 4 14045 34 14755
rect 92 5245 122 5955
rect 92 15045 122 15755
<< via3 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 97 5250 117 5950
rect 97 15050 117 15750
<< metal4 >>
rect 4 4245 34 4955
rect 4 14045 34 14755
rect 92 5245 122 5955
rect 92 15045 122 15755
<< via4 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 97 5250 117 5950
rect 97 15050 117 15750
<< via5 >>
rect -12 4240 50 4960
rect -12 14040 50 14760
rect 76 5240 138 5960
rect 76 15040 138 15760
<< metal6 >>
rect -44 4200 170 5000
rect -44 14000 170 14800
rect -44 5200 170 6000
rect -44 15000 170 15800
<< end >>
