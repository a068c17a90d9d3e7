magic
tech ihp-sg13g2
timestamp 1798143978
<< nwell >>
rect -62 -62 183 20140
<< hvpmos >>
rect 38 0 83 20000
<< hvpdiff >>
rect 0 0 11 20000
rect 27 0 38 20000
rect 11 0 27 7
rect 11 19993 27 20000
rect 83 0 94 20000
rect 110 0 121 20000
rect 94 0 110 7
rect 94 19993 110 20000
<< hvpdiffc >>
rect 11 7 27 19993
rect 94 7 110 19993
<< hvntap >>
rect 0 20060 11 20100
rect 27 20060 121 20100
rect 11 20060 27 20072
rect 11 20088 27 20100
<< hvntapc >>
rect 11 20072 27 20088
<< poly >>
rect 38 20000 83 20018
rect 38 -30 83 0
rect 38 -53 83 -46
rect 38 -46 53 -30
rect 69 -46 83 -30
<< polycont >>
rect 53 -46 69 -30
<< metal1 >>
rect 4 7 34 20060
rect 87 7 117 19993
rect 0 20060 121 20100
rect 0 -110 121 -30
<< via1 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 92 5250 112 5950
rect 92 15050 112 15750
<< metal2 >>
rect 4 4245 34 4955
rect 4 14045 34 14755
rect 87 5245 117 5955
rect 87 15045 117 15755
<< via2 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 92 5250 112 5950
rect 92 15050 112 15750
<< metal3 >>
rect 4 4245 34 4955
rect 4 14045 34 14755
rect 87 5245 117 5955
rect 87 15045 117 15755
<< via3 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 92 5250 112 5950
rect 92 15050 112 15750
<< metal4 >>
rect 4 4245 34 4955
rect 4 14045 34 14755
rect 87 5245 117 5955
rect 87 15045 117 15755
<< via4 >>
rect 9 4250 29 4950
rect 9 14050 29 14750
rect 92 5250 112 5950
rect 92 15050 112 15750
<< via5 >>
rect -12 4240 50 4960
rect -12 14040 50 14760
rect 71 5240 133 5960
rect 71 15040 133 15760
<< metal6 >>
rect -44 4200 165 5000
rect -44 14000 165 14800
rect -44 5200 165 6000
rect -44 15000 165 15800
<< end >>
