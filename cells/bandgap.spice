.subckt bandgap vin vss vref ibias
Xpd pgate pgate vin vin sg13_hv_pmos w=4u l=20u
Xpdc pcas pcas pgate vin sg13_hv_pmos w=4u l=2u
Xmn pcas o1 vss vss sg13_hv_nmos w=2u l=4u
Xpa0 na pgate vin vin sg13_hv_pmos w=4u l=20u
Xpac0 a pcas na vin sg13_hv_pmos w=4u l=2u
Xpb0 nb pgate vin vin sg13_hv_pmos w=4u l=20u
Xpbc0 b pcas nb vin sg13_hv_pmos w=4u l=2u
Xpc0 nc pgate vin vin sg13_hv_pmos w=4u l=20u
Xpcc0 vbg pcas nc vin sg13_hv_pmos w=4u l=2u
Xpc1 nc pgate vin vin sg13_hv_pmos w=4u l=20u
Xpcc1 vbg pcas nc vin sg13_hv_pmos w=4u l=2u
Xpc2 nc pgate vin vin sg13_hv_pmos w=4u l=20u
Xpcc2 vbg pcas nc vin sg13_hv_pmos w=4u l=2u
Xqa0 a a vss vss npn13G2 Nx=1 selft=0
Xqa1 a a vss vss npn13G2 Nx=1 selft=0
Xqa2 a a vss vss npn13G2 Nx=1 selft=0
Xqa3 a a vss vss npn13G2 Nx=1 selft=0
Xqa4 a a vss vss npn13G2 Nx=1 selft=0
Xqa5 a a vss vss npn13G2 Nx=1 selft=0
Xqa6 a a vss vss npn13G2 Nx=1 selft=0
Xqa7 a a vss vss npn13G2 Nx=1 selft=0
Xqa8 a a vss vss npn13G2 Nx=1 selft=0
Xqa9 a a vss vss npn13G2 Nx=1 selft=0
Xqa10 a a vss vss npn13G2 Nx=1 selft=0
Xqa11 a a vss vss npn13G2 Nx=1 selft=0
Xqa12 a a vss vss npn13G2 Nx=1 selft=0
Xqa13 a a vss vss npn13G2 Nx=1 selft=0
Xqa14 a a vss vss npn13G2 Nx=1 selft=0
Xqa15 a a vss vss npn13G2 Nx=1 selft=0
Xr10 b r1_1 vss rppd w=0.5u l=20u b=0
Xr11 r1_1 r1_2 vss rppd w=0.5u l=20u b=0
Xr12 r1_2 r1_3 vss rppd w=0.5u l=20u b=0
Xr13 r1_3 r1_4 vss rppd w=0.5u l=20u b=0
Xr14 r1_4 r1_5 vss rppd w=0.5u l=20u b=0
Xr15 r1_5 r1_6 vss rppd w=0.5u l=20u b=0
Xr16 r1_6 r1_7 vss rppd w=0.5u l=20u b=0
Xr17 r1_7 r1_8 vss rppd w=0.5u l=20u b=0
Xr18 r1_8 r1_9 vss rppd w=0.5u l=20u b=0
Xr19 r1_9 r1_10 vss rppd w=0.5u l=20u b=0
Xr110 r1_10 r1_11 vss rppd w=0.5u l=20u b=0
Xr111 r1_11 r1_12 vss rppd w=0.5u l=20u b=0
Xr112 r1_12 r1_13 vss rppd w=0.5u l=20u b=0
Xr113 r1_13 r1_14 vss rppd w=0.5u l=20u b=0
Xr114 r1_14 r1_15 vss rppd w=0.5u l=20u b=0
Xr115 r1_15 r1_16 vss rppd w=0.5u l=20u b=0
Xr116 r1_16 bq vss rppd w=0.5u l=20u b=0
Xqb0 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb1 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb2 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb3 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb4 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb5 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb6 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb7 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb8 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb9 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb10 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb11 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb12 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb13 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb14 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb15 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb16 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb17 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb18 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb19 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb20 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb21 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb22 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb23 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb24 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb25 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb26 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb27 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb28 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb29 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb30 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb31 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb32 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb33 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb34 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb35 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb36 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb37 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb38 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb39 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb40 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb41 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb42 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb43 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb44 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb45 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb46 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb47 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb48 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb49 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb50 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb51 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb52 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb53 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb54 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb55 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb56 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb57 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb58 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb59 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb60 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb61 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb62 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb63 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb64 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb65 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb66 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb67 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb68 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb69 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb70 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb71 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb72 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb73 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb74 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb75 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb76 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb77 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb78 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb79 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb80 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb81 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb82 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb83 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb84 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb85 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb86 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb87 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb88 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb89 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb90 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb91 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb92 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb93 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb94 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb95 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb96 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb97 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb98 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb99 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb100 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb101 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb102 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb103 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb104 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb105 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb106 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb107 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb108 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb109 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb110 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb111 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb112 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb113 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb114 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb115 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb116 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb117 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb118 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb119 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb120 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb121 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb122 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb123 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb124 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb125 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb126 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb127 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb128 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb129 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb130 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb131 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb132 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb133 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb134 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb135 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb136 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb137 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb138 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb139 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb140 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb141 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb142 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb143 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb144 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb145 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb146 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb147 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb148 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb149 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb150 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb151 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb152 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb153 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb154 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb155 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb156 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb157 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb158 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb159 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb160 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb161 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb162 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb163 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb164 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb165 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb166 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb167 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb168 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb169 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb170 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb171 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb172 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb173 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb174 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb175 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb176 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb177 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb178 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb179 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb180 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb181 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb182 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb183 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb184 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb185 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb186 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb187 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb188 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb189 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb190 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb191 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb192 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb193 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb194 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb195 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb196 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb197 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb198 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb199 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb200 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb201 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb202 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb203 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb204 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb205 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb206 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb207 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb208 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb209 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb210 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb211 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb212 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb213 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb214 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb215 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb216 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb217 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb218 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb219 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb220 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb221 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb222 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb223 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb224 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb225 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb226 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb227 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb228 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb229 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb230 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb231 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb232 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb233 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb234 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb235 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb236 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb237 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb238 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb239 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb240 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb241 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb242 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb243 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb244 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb245 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb246 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb247 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb248 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb249 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb250 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb251 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb252 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb253 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb254 bq bq vss vss npn13G2 Nx=1 selft=0
Xqb255 bq bq vss vss npn13G2 Nx=1 selft=0
Xr20 vbg r2_1 vss rppd w=0.5u l=20u b=0
Xr21 r2_1 r2_2 vss rppd w=0.5u l=20u b=0
Xr22 r2_2 r2_3 vss rppd w=0.5u l=20u b=0
Xr23 r2_3 r2_4 vss rppd w=0.5u l=20u b=0
Xr24 r2_4 r2_5 vss rppd w=0.5u l=20u b=0
Xr25 r2_5 r2_6 vss rppd w=0.5u l=20u b=0
Xr26 r2_6 r2_7 vss rppd w=0.5u l=20u b=0
Xr27 r2_7 r2_8 vss rppd w=0.5u l=20u b=0
Xr28 r2_8 r2_9 vss rppd w=0.5u l=20u b=0
Xr29 r2_9 r2_10 vss rppd w=0.5u l=20u b=0
Xr210 r2_10 r2_11 vss rppd w=0.5u l=20u b=0
Xr211 r2_11 r2_12 vss rppd w=0.5u l=20u b=0
Xr212 r2_12 r2_13 vss rppd w=0.5u l=20u b=0
Xr213 r2_13 r2_14 vss rppd w=0.5u l=20u b=0
Xr214 r2_14 r2_15 vss rppd w=0.5u l=20u b=0
Xr215 r2_15 r2_16 vss rppd w=0.5u l=20u b=0
Xr216 r2_16 r2_17 vss rppd w=0.5u l=20u b=0
Xr217 r2_17 r2_18 vss rppd w=0.5u l=20u b=0
Xr218 r2_18 r2_19 vss rppd w=0.5u l=20u b=0
Xr219 r2_19 r2_20 vss rppd w=0.5u l=20u b=0
Xr220 r2_20 r2_21 vss rppd w=0.5u l=20u b=0
Xr221 r2_21 r2_22 vss rppd w=0.5u l=20u b=0
Xr222 r2_22 r2_23 vss rppd w=0.5u l=20u b=0
Xr223 r2_23 r2_24 vss rppd w=0.5u l=20u b=0
Xr224 r2_24 r2_25 vss rppd w=0.5u l=20u b=0
Xr225 r2_25 r2_26 vss rppd w=0.5u l=20u b=0
Xr226 r2_26 r2_27 vss rppd w=0.5u l=20u b=0
Xr227 r2_27 r2_28 vss rppd w=0.5u l=20u b=0
Xr228 r2_28 r2_29 vss rppd w=0.5u l=20u b=0
Xr229 r2_29 r2_30 vss rppd w=0.5u l=20u b=0
Xr230 r2_30 r2_31 vss rppd w=0.5u l=20u b=0
Xr231 r2_31 r2_32 vss rppd w=0.5u l=20u b=0
Xr232 r2_32 cq vss rppd w=0.5u l=20u b=0
Xqc0 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc1 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc2 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc3 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc4 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc5 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc6 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc7 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc8 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc9 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc10 cq cq vss vss npn13G2 Nx=1 selft=0
Xqc11 cq cq vss vss npn13G2 Nx=1 selft=0
Xrt0 vbg rt_1 vss rppd w=0.5u l=20u b=0
Xrt1 rt_1 rt_2 vss rppd w=0.5u l=20u b=0
Xrt2 rt_2 rt_3 vss rppd w=0.5u l=20u b=0
Xrt3 rt_3 rt_4 vss rppd w=0.5u l=20u b=0
Xrt4 rt_4 rt_5 vss rppd w=0.5u l=20u b=0
Xrt5 rt_5 rt_6 vss rppd w=0.5u l=20u b=0
Xrt6 rt_6 rt_7 vss rppd w=0.5u l=20u b=0
Xrt7 rt_7 rt_8 vss rppd w=0.5u l=20u b=0
Xrt8 rt_8 rt_9 vss rppd w=0.5u l=20u b=0
Xrt9 rt_9 rt_10 vss rppd w=0.5u l=20u b=0
Xrt10 rt_10 rt_11 vss rppd w=0.5u l=20u b=0
Xrt11 rt_11 rt_12 vss rppd w=0.5u l=20u b=0
Xrt12 rt_12 rt_13 vss rppd w=0.5u l=20u b=0
Xrt13 rt_13 rt_14 vss rppd w=0.5u l=20u b=0
Xrt14 rt_14 rt_15 vss rppd w=0.5u l=20u b=0
Xrt15 rt_15 rt_16 vss rppd w=0.5u l=20u b=0
Xrt16 rt_16 rt_17 vss rppd w=0.5u l=20u b=0
Xrt17 rt_17 rt_18 vss rppd w=0.5u l=20u b=0
Xrt18 rt_18 rt_19 vss rppd w=0.5u l=20u b=0
Xrt19 rt_19 rt_20 vss rppd w=0.5u l=20u b=0
Xrt20 rt_20 rt_21 vss rppd w=0.5u l=20u b=0
Xrt21 rt_21 rt_22 vss rppd w=0.5u l=20u b=0
Xrt22 rt_22 rt_23 vss rppd w=0.5u l=20u b=0
Xrt23 rt_23 rt_24 vss rppd w=0.5u l=20u b=0
Xrt24 rt_24 rt_25 vss rppd w=0.5u l=20u b=0
Xrt25 rt_25 rt_26 vss rppd w=0.5u l=20u b=0
Xrt26 rt_26 rt_27 vss rppd w=0.5u l=20u b=0
Xrt27 rt_27 rt_28 vss rppd w=0.5u l=20u b=0
Xrt28 rt_28 rt_29 vss rppd w=0.5u l=20u b=0
Xrt29 rt_29 rt_30 vss rppd w=0.5u l=20u b=0
Xrt30 rt_30 rt_31 vss rppd w=0.5u l=20u b=0
Xrt31 rt_31 rt_32 vss rppd w=0.5u l=20u b=0
Xrt32 rt_32 rt_33 vss rppd w=0.5u l=20u b=0
Xrt33 rt_33 vref vss rppd w=0.5u l=20u b=0
Xrb0 vref rb_1 vss rppd w=0.5u l=20u b=0
Xrb1 rb_1 rb_2 vss rppd w=0.5u l=20u b=0
Xrb2 rb_2 rb_3 vss rppd w=0.5u l=20u b=0
Xrb3 rb_3 rb_4 vss rppd w=0.5u l=20u b=0
Xrb4 rb_4 rb_5 vss rppd w=0.5u l=20u b=0
Xrb5 rb_5 rb_6 vss rppd w=0.5u l=20u b=0
Xrb6 rb_6 rb_7 vss rppd w=0.5u l=20u b=0
Xrb7 rb_7 rb_8 vss rppd w=0.5u l=20u b=0
Xrb8 rb_8 rb_9 vss rppd w=0.5u l=20u b=0
Xrb9 rb_9 rb_10 vss rppd w=0.5u l=20u b=0
Xrb10 rb_10 rb_11 vss rppd w=0.5u l=20u b=0
Xrb11 rb_11 rb_12 vss rppd w=0.5u l=20u b=0
Xrb12 rb_12 rb_13 vss rppd w=0.5u l=20u b=0
Xrb13 rb_13 rb_14 vss rppd w=0.5u l=20u b=0
Xrb14 rb_14 rb_15 vss rppd w=0.5u l=20u b=0
Xrb15 rb_15 rb_16 vss rppd w=0.5u l=20u b=0
Xrb16 rb_16 rb_17 vss rppd w=0.5u l=20u b=0
Xrb17 rb_17 rb_18 vss rppd w=0.5u l=20u b=0
Xrb18 rb_18 rb_19 vss rppd w=0.5u l=20u b=0
Xrb19 rb_19 rb_20 vss rppd w=0.5u l=20u b=0
Xrb20 rb_20 rb_21 vss rppd w=0.5u l=20u b=0
Xrb21 rb_21 rb_22 vss rppd w=0.5u l=20u b=0
Xrb22 rb_22 rb_23 vss rppd w=0.5u l=20u b=0
Xrb23 rb_23 rb_24 vss rppd w=0.5u l=20u b=0
Xrb24 rb_24 rb_25 vss rppd w=0.5u l=20u b=0
Xrb25 rb_25 rb_26 vss rppd w=0.5u l=20u b=0
Xrb26 rb_26 rb_27 vss rppd w=0.5u l=20u b=0
Xrb27 rb_27 rb_28 vss rppd w=0.5u l=20u b=0
Xrb28 rb_28 rb_29 vss rppd w=0.5u l=20u b=0
Xrb29 rb_29 rb_30 vss rppd w=0.5u l=20u b=0
Xrb30 rb_30 rb_31 vss rppd w=0.5u l=20u b=0
Xrb31 rb_31 rb_32 vss rppd w=0.5u l=20u b=0
Xrb32 rb_32 rb_33 vss rppd w=0.5u l=20u b=0
Xrb33 rb_33 rb_34 vss rppd w=0.5u l=20u b=0
Xrb34 rb_34 rb_35 vss rppd w=0.5u l=20u b=0
Xrb35 rb_35 rb_36 vss rppd w=0.5u l=20u b=0
Xrb36 rb_36 rb_37 vss rppd w=0.5u l=20u b=0
Xrb37 rb_37 rb_38 vss rppd w=0.5u l=20u b=0
Xrb38 rb_38 rb_39 vss rppd w=0.5u l=20u b=0
Xrb39 rb_39 rb_40 vss rppd w=0.5u l=20u b=0
Xrb40 rb_40 rb_41 vss rppd w=0.5u l=20u b=0
Xrb41 rb_41 rb_42 vss rppd w=0.5u l=20u b=0
Xrb42 rb_42 rb_43 vss rppd w=0.5u l=20u b=0
Xrb43 rb_43 rb_44 vss rppd w=0.5u l=20u b=0
Xrb44 rb_44 rb_45 vss rppd w=0.5u l=20u b=0
Xrb45 rb_45 rb_46 vss rppd w=0.5u l=20u b=0
Xrb46 rb_46 rb_47 vss rppd w=0.5u l=20u b=0
Xrb47 rb_47 rb_48 vss rppd w=0.5u l=20u b=0
Xrb48 rb_48 rb_49 vss rppd w=0.5u l=20u b=0
Xrb49 rb_49 rb_50 vss rppd w=0.5u l=20u b=0
Xrb50 rb_50 rb_51 vss rppd w=0.5u l=20u b=0
Xrb51 rb_51 rb_52 vss rppd w=0.5u l=20u b=0
Xrb52 rb_52 rb_53 vss rppd w=0.5u l=20u b=0
Xrb53 rb_53 rb_54 vss rppd w=0.5u l=20u b=0
Xrb54 rb_54 rb_55 vss rppd w=0.5u l=20u b=0
Xrb55 rb_55 rb_56 vss rppd w=0.5u l=20u b=0
Xrb56 rb_56 rb_57 vss rppd w=0.5u l=20u b=0
Xrb57 rb_57 rb_58 vss rppd w=0.5u l=20u b=0
Xrb58 rb_58 rb_59 vss rppd w=0.5u l=20u b=0
Xrb59 rb_59 rb_60 vss rppd w=0.5u l=20u b=0
Xrb60 rb_60 rb_61 vss rppd w=0.5u l=20u b=0
Xrb61 rb_61 rb_62 vss rppd w=0.5u l=20u b=0
Xrb62 rb_62 rb_63 vss rppd w=0.5u l=20u b=0
Xrb63 rb_63 rb_64 vss rppd w=0.5u l=20u b=0
Xrb64 rb_64 rb_65 vss rppd w=0.5u l=20u b=0
Xrb65 rb_65 rb_66 vss rppd w=0.5u l=20u b=0
Xrb66 rb_66 rb_67 vss rppd w=0.5u l=20u b=0
Xrb67 rb_67 rb_68 vss rppd w=0.5u l=20u b=0
Xrb68 rb_68 rb_69 vss rppd w=0.5u l=20u b=0
Xrb69 rb_69 rb_70 vss rppd w=0.5u l=20u b=0
Xrb70 rb_70 rb_71 vss rppd w=0.5u l=20u b=0
Xrb71 rb_71 rb_72 vss rppd w=0.5u l=20u b=0
Xrb72 rb_72 rb_73 vss rppd w=0.5u l=20u b=0
Xrb73 rb_73 rb_74 vss rppd w=0.5u l=20u b=0
Xrb74 rb_74 rb_75 vss rppd w=0.5u l=20u b=0
Xrb75 rb_75 rb_76 vss rppd w=0.5u l=20u b=0
Xrb76 rb_76 rb_77 vss rppd w=0.5u l=20u b=0
Xrb77 rb_77 rb_78 vss rppd w=0.5u l=20u b=0
Xrb78 rb_78 rb_79 vss rppd w=0.5u l=20u b=0
Xrb79 rb_79 rb_80 vss rppd w=0.5u l=20u b=0
Xrb80 rb_80 rb_81 vss rppd w=0.5u l=20u b=0
Xrb81 rb_81 rb_82 vss rppd w=0.5u l=20u b=0
Xrb82 rb_82 rb_83 vss rppd w=0.5u l=20u b=0
Xrb83 rb_83 rb_84 vss rppd w=0.5u l=20u b=0
Xrb84 rb_84 rb_85 vss rppd w=0.5u l=20u b=0
Xrb85 rb_85 rb_86 vss rppd w=0.5u l=20u b=0
Xrb86 rb_86 rb_87 vss rppd w=0.5u l=20u b=0
Xrb87 rb_87 rb_88 vss rppd w=0.5u l=20u b=0
Xrb88 rb_88 rb_89 vss rppd w=0.5u l=20u b=0
Xrb89 rb_89 rb_90 vss rppd w=0.5u l=20u b=0
Xrb90 rb_90 rb_91 vss rppd w=0.5u l=20u b=0
Xrb91 rb_91 rb_92 vss rppd w=0.5u l=20u b=0
Xrb92 rb_92 rb_93 vss rppd w=0.5u l=20u b=0
Xrb93 rb_93 rb_94 vss rppd w=0.5u l=20u b=0
Xrb94 rb_94 rb_95 vss rppd w=0.5u l=20u b=0
Xrb95 rb_95 rb_96 vss rppd w=0.5u l=20u b=0
Xrb96 rb_96 vss vss rppd w=0.5u l=20u b=0
Xpt1 t1 pgate vin vin sg13_hv_pmos w=1u l=20u
Xma l1 a t1 vin sg13_hv_pmos w=40u l=20u
Xmb o1 b t1 vin sg13_hv_pmos w=40u l=20u
Xla l1 l1 vss vss sg13_hv_nmos w=2u l=80u
Xlb o1 l1 vss vss sg13_hv_nmos w=2u l=80u
Xcc10 o1 vss cap_cmim w=20u l=20u
Xcc11 o1 vss cap_cmim w=20u l=20u
Xpt2 t2 pgate vin vin sg13_hv_pmos w=1u l=20u
Xm2x l2 xi t2 vin sg13_hv_pmos w=4u l=4u
Xm2r o2 vref t2 vin sg13_hv_pmos w=4u l=4u
Xl2a l2 l2 vss vss sg13_hv_nmos w=2u l=4u
Xl2b o2 l2 vss vss sg13_hv_nmos w=2u l=4u
Xmi xi o2 ibias vin sg13_hv_pmos w=4u l=2u
Xcc20 o2 vss cap_cmim w=20u l=20u
Xri0 xi ri_1 vss rppd w=0.5u l=20u b=0
Xri1 ri_1 ri_2 vss rppd w=0.5u l=20u b=0
Xri2 ri_2 ri_3 vss rppd w=0.5u l=20u b=0
Xri3 ri_3 ri_4 vss rppd w=0.5u l=20u b=0
Xri4 ri_4 ri_5 vss rppd w=0.5u l=20u b=0
Xri5 ri_5 ri_6 vss rppd w=0.5u l=20u b=0
Xri6 ri_6 ri_7 vss rppd w=0.5u l=20u b=0
Xri7 ri_7 ri_8 vss rppd w=0.5u l=20u b=0
Xri8 ri_8 ri_9 vss rppd w=0.5u l=20u b=0
Xri9 ri_9 ri_10 vss rppd w=0.5u l=20u b=0
Xri10 ri_10 ri_11 vss rppd w=0.5u l=20u b=0
Xri11 ri_11 ri_12 vss rppd w=0.5u l=20u b=0
Xri12 ri_12 ri_13 vss rppd w=0.5u l=20u b=0
Xri13 ri_13 ri_14 vss rppd w=0.5u l=20u b=0
Xri14 ri_14 ri_15 vss rppd w=0.5u l=20u b=0
Xri15 ri_15 ri_16 vss rppd w=0.5u l=20u b=0
Xri16 ri_16 ri_17 vss rppd w=0.5u l=20u b=0
Xri17 ri_17 ri_18 vss rppd w=0.5u l=20u b=0
Xri18 ri_18 ri_19 vss rppd w=0.5u l=20u b=0
Xri19 ri_19 ri_20 vss rppd w=0.5u l=20u b=0
Xri20 ri_20 ri_21 vss rppd w=0.5u l=20u b=0
Xri21 ri_21 ri_22 vss rppd w=0.5u l=20u b=0
Xri22 ri_22 ri_23 vss rppd w=0.5u l=20u b=0
Xri23 ri_23 ri_24 vss rppd w=0.5u l=20u b=0
Xri24 ri_24 ri_25 vss rppd w=0.5u l=20u b=0
Xri25 ri_25 ri_26 vss rppd w=0.5u l=20u b=0
Xri26 ri_26 ri_27 vss rppd w=0.5u l=20u b=0
Xri27 ri_27 ri_28 vss rppd w=0.5u l=20u b=0
Xri28 ri_28 ri_29 vss rppd w=0.5u l=20u b=0
Xri29 ri_29 ri_30 vss rppd w=0.5u l=20u b=0
Xri30 ri_30 vss vss rppd w=0.5u l=20u b=0
Xpw0 vin vss w1 vin sg13_hv_pmos w=0.3u l=20u
Xpw1 w1 vss w2 vin sg13_hv_pmos w=0.3u l=20u
Xpw2 w2 vss w3 vin sg13_hv_pmos w=0.3u l=20u
Xpw3 w3 vss w4 vin sg13_hv_pmos w=0.3u l=20u
Xpw4 w4 vss w5 vin sg13_hv_pmos w=0.3u l=20u
Xpw5 w5 vss w6 vin sg13_hv_pmos w=0.3u l=20u
Xpw6 w6 vss w7 vin sg13_hv_pmos w=0.3u l=20u
Xpw7 w7 vss w8 vin sg13_hv_pmos w=0.3u l=20u
Xpw8 w8 vss w9 vin sg13_hv_pmos w=0.3u l=20u
Xpw9 w9 vss w10 vin sg13_hv_pmos w=0.3u l=20u
Xpw10 w10 vss w11 vin sg13_hv_pmos w=0.3u l=20u
Xpw11 w11 vss w12 vin sg13_hv_pmos w=0.3u l=20u
Xpw12 w12 vss w13 vin sg13_hv_pmos w=0.3u l=20u
Xpw13 w13 vss w14 vin sg13_hv_pmos w=0.3u l=20u
Xpw14 w14 vss w15 vin sg13_hv_pmos w=0.3u l=20u
Xpw15 w15 vss x vin sg13_hv_pmos w=0.3u l=20u
Xmdet x l1 vss vss sg13_hv_nmos w=20u l=20u
Xms pcas x vss vss sg13_hv_nmos w=1u l=1u
Xcx0 vin x cap_cmim w=20u l=20u
.ends bandgap
