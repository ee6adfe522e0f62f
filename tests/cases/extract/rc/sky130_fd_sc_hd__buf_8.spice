* riage RC netlist of sky130_fd_sc_hd__buf_8: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
X0 X.t10 a_27_47#.t7 VGND.t7 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=4.04 sb=0.68 sd=0 nrd=0 nrs=0
X1 X.t11 a_27_47#.t8 VGND.t8 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=3.62 sb=1.1 sd=0 nrd=0 nrs=0
X2 X.t6 a_27_47#.t9 VGND.t6 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=3.2 sb=1.52 sd=0 nrd=0 nrs=0
X3 VPWR.t6 a_27_47#.t15 X.t7 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=4.04 sb=0.68 sd=0 nrd=0 nrs=0
X4 X.t5 a_27_47#.t16 VPWR.t5 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=3.62 sb=1.1 sd=0 nrd=0 nrs=0
X5 VGND.t0 a_27_47#.t6 X.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=4.46 sb=0.26 sd=0 nrd=0 nrs=0
X6 VPWR.t2 A.t3 a_27_47#.t5 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.1 sb=3.62 sd=0 nrd=0 nrs=0
X7 VPWR.t8 a_27_47#.t14 X.t9 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=4.46 sb=0.26 sd=0 nrd=0 nrs=0
X8 a_27_47#.t4 A.t4 VPWR.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=4.04 sd=0 nrd=0 nrs=0
X9 X.t13 a_27_47#.t17 VPWR.t9 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=3.2 sb=1.52 sd=0 nrd=0 nrs=0
X10 a_27_47#.t2 A.t0 VGND.t5 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.1 sb=3.62 sd=0 nrd=0 nrs=0
X11 X.t15 a_27_47#.t10 VGND.t10 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.78 sb=1.94 sd=0 nrd=0 nrs=0
X12 VPWR.t7 a_27_47#.t18 X.t8 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=2.78 sb=1.94 sd=0 nrd=0 nrs=0
X13 X.t3 a_27_47#.t19 VPWR.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=2.36 sb=2.36 sd=0 nrd=0 nrs=0
X14 VGND.t3 A.t1 a_27_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=4.04 sd=0 nrd=0 nrs=0
X15 VGND.t9 a_27_47#.t11 X.t12 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.36 sb=2.36 sd=0 nrd=0 nrs=0
X16 VPWR.t0 a_27_47#.t20 X.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.94 sb=2.78 sd=0 nrd=0 nrs=0
X17 VGND.t2 a_27_47#.t12 X.t4 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.94 sb=2.78 sd=0 nrd=0 nrs=0
X18 VGND.t1 a_27_47#.t13 X.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.52 sb=3.2 sd=0 nrd=0 nrs=0
X19 X.t14 a_27_47#.t21 VPWR.t10 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.52 sb=3.2 sd=0 nrd=0 nrs=0
X20 VPWR.t4 A.t5 a_27_47#.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=4.46 sd=0 nrd=0 nrs=0
X21 VGND.t4 A.t2 a_27_47#.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=4.46 sd=0 nrd=0 nrs=0
R0 A A.t0 6.581461e2
R1 A A.t1 4.268102e2
R2 A A.t2 3.714526e2
R3 A A.t3 9.765974e2
R4 A A.t4 6.333270e2
R5 A A.t5 5.357435e2
R6 A.t0 A.t1 1.461824e3
R7 A.t0 A.t2 3.825775e3
R8 A.t0 A.t3 6.927751e2
R9 A.t0 A.t4 2.169144e3
R10 A.t0 A.t5 5.517889e3
R11 A.t1 A.t2 1.896113e3
R12 A.t1 A.t3 2.169144e3
R13 A.t1 A.t4 1.074617e3
R14 A.t1 A.t5 2.734750e3
R15 A.t2 A.t3 5.676918e3
R16 A.t2 A.t4 2.813568e3
R17 A.t2 A.t5 1.160196e3
R18 A.t3 A.t4 3.218709e3
R19 A.t3 A.t5 8.187780e3
R20 A.t4 A.t5 4.057990e3
R21 VGND VGND.t0 1.592183e2
R22 VGND VGND.t1 4.434026e2
R23 VGND VGND.t10 4.486853e2
R24 VGND VGND.t2 4.455778e2
R25 VGND VGND.t3 4.399587e2
R26 VGND VGND.t4 4.399587e2
R27 VGND VGND.t5 4.434026e2
R28 VGND VGND.t6 4.486853e2
R29 VGND VGND.t7 4.481167e2
R30 VGND VGND.t8 4.481167e2
R31 VGND VGND.t9 4.455778e2
R32 VGND.t0 VGND.t1 1.714491e5
R33 VGND.t0 VGND.t10 8.062085e4
R34 VGND.t0 VGND.t2 1.100821e5
R35 VGND.t0 VGND.t3 3.970998e5
R36 VGND.t0 VGND.t4 3.970998e5
R37 VGND.t0 VGND.t5 1.714491e5
R38 VGND.t0 VGND.t6 8.062085e4
R39 VGND.t0 VGND.t7 4.767259e4
R40 VGND.t0 VGND.t8 4.767259e4
R41 VGND.t0 VGND.t9 1.100821e5
R42 VGND.t1 VGND.t10 4.316805e5
R43 VGND.t1 VGND.t2 2.303595e5
R44 VGND.t1 VGND.t3 3.386230e5
R45 VGND.t1 VGND.t4 3.386230e5
R46 VGND.t1 VGND.t5 5.285679e1
R47 VGND.t1 VGND.t6 4.316805e5
R48 VGND.t1 VGND.t7 4.779792e5
R49 VGND.t1 VGND.t8 4.779792e5
R50 VGND.t1 VGND.t9 2.303595e5
R51 VGND.t10 VGND.t2 1.572687e5
R52 VGND.t10 VGND.t3 1.097969e6
R53 VGND.t10 VGND.t4 1.097969e6
R54 VGND.t10 VGND.t5 4.316805e5
R55 VGND.t10 VGND.t6 5.284251e1
R56 VGND.t10 VGND.t7 1.429848e5
R57 VGND.t10 VGND.t8 1.429848e5
R58 VGND.t10 VGND.t9 1.572687e5
R59 VGND.t2 VGND.t3 9.463133e5
R60 VGND.t2 VGND.t4 9.463133e5
R61 VGND.t2 VGND.t5 2.303595e5
R62 VGND.t2 VGND.t6 1.572687e5
R63 VGND.t2 VGND.t7 2.874521e5
R64 VGND.t2 VGND.t8 2.874521e5
R65 VGND.t2 VGND.t9 5.285582e1
R66 VGND.t3 VGND.t4 5.286038e1
R67 VGND.t3 VGND.t5 3.386230e5
R68 VGND.t3 VGND.t6 1.097969e6
R69 VGND.t3 VGND.t7 1.115915e6
R70 VGND.t3 VGND.t8 1.115915e6
R71 VGND.t3 VGND.t9 9.463133e5
R72 VGND.t4 VGND.t5 3.386230e5
R73 VGND.t4 VGND.t6 1.097969e6
R74 VGND.t4 VGND.t7 1.115915e6
R75 VGND.t4 VGND.t8 1.115915e6
R76 VGND.t4 VGND.t9 9.463133e5
R77 VGND.t5 VGND.t6 4.316805e5
R78 VGND.t5 VGND.t7 4.779792e5
R79 VGND.t5 VGND.t8 4.779792e5
R80 VGND.t5 VGND.t9 2.303595e5
R81 VGND.t6 VGND.t7 1.429848e5
R82 VGND.t6 VGND.t8 1.429848e5
R83 VGND.t6 VGND.t9 1.572687e5
R84 VGND.t7 VGND.t8 5.284972e1
R85 VGND.t7 VGND.t9 2.874521e5
R86 VGND.t8 VGND.t9 2.874521e5
R87 VPWR VPWR.t0 6.669482e2
R88 VPWR VPWR.t1 6.669482e2
R89 VPWR VPWR.t10 6.952353e2
R90 VPWR VPWR.t2 6.952353e2
R91 VPWR VPWR.t3 6.851540e2
R92 VPWR VPWR.t4 6.851540e2
R93 VPWR VPWR.t5 6.694558e2
R94 VPWR VPWR.t6 6.694558e2
R95 VPWR VPWR.t7 6.701042e2
R96 VPWR VPWR.t8 2.531078e2
R97 VPWR VPWR.t9 6.701042e2
R98 VPWR.t0 VPWR.t1 5.542588e1
R99 VPWR.t0 VPWR.t10 5.998067e5
R100 VPWR.t0 VPWR.t2 5.998067e5
R101 VPWR.t0 VPWR.t3 2.448330e6
R102 VPWR.t0 VPWR.t4 2.448330e6
R103 VPWR.t0 VPWR.t5 6.422758e5
R104 VPWR.t0 VPWR.t6 6.422758e5
R105 VPWR.t0 VPWR.t7 3.531839e5
R106 VPWR.t0 VPWR.t8 2.616686e5
R107 VPWR.t0 VPWR.t9 3.531839e5
R108 VPWR.t1 VPWR.t10 5.998067e5
R109 VPWR.t1 VPWR.t2 5.998067e5
R110 VPWR.t1 VPWR.t3 2.448330e6
R111 VPWR.t1 VPWR.t4 2.448330e6
R112 VPWR.t1 VPWR.t5 6.422758e5
R113 VPWR.t1 VPWR.t6 6.422758e5
R114 VPWR.t1 VPWR.t7 3.531839e5
R115 VPWR.t1 VPWR.t8 2.616686e5
R116 VPWR.t1 VPWR.t9 3.531839e5
R117 VPWR.t10 VPWR.t2 5.532447e1
R118 VPWR.t10 VPWR.t3 8.557206e5
R119 VPWR.t10 VPWR.t4 8.557206e5
R120 VPWR.t10 VPWR.t5 1.145084e6
R121 VPWR.t10 VPWR.t6 1.145084e6
R122 VPWR.t10 VPWR.t7 1.048870e6
R123 VPWR.t10 VPWR.t8 4.364877e5
R124 VPWR.t10 VPWR.t9 1.048870e6
R125 VPWR.t2 VPWR.t3 8.557206e5
R126 VPWR.t2 VPWR.t4 8.557206e5
R127 VPWR.t2 VPWR.t5 1.145084e6
R128 VPWR.t2 VPWR.t6 1.145084e6
R129 VPWR.t2 VPWR.t7 1.048870e6
R130 VPWR.t2 VPWR.t8 4.364877e5
R131 VPWR.t2 VPWR.t9 1.048870e6
R132 VPWR.t3 VPWR.t4 5.534777e1
R133 VPWR.t3 VPWR.t5 2.644179e6
R134 VPWR.t3 VPWR.t6 2.644179e6
R135 VPWR.t3 VPWR.t7 2.626221e6
R136 VPWR.t3 VPWR.t8 1.000397e6
R137 VPWR.t3 VPWR.t9 2.626221e6
R138 VPWR.t4 VPWR.t5 2.644179e6
R139 VPWR.t4 VPWR.t6 2.644179e6
R140 VPWR.t4 VPWR.t7 2.626221e6
R141 VPWR.t4 VPWR.t8 1.000397e6
R142 VPWR.t4 VPWR.t9 2.626221e6
R143 VPWR.t5 VPWR.t6 5.542311e1
R144 VPWR.t5 VPWR.t7 3.222602e5
R145 VPWR.t5 VPWR.t8 1.143895e5
R146 VPWR.t5 VPWR.t9 3.222602e5
R147 VPWR.t6 VPWR.t7 3.222602e5
R148 VPWR.t6 VPWR.t8 1.143895e5
R149 VPWR.t6 VPWR.t9 3.222602e5
R150 VPWR.t7 VPWR.t8 1.924694e5
R151 VPWR.t7 VPWR.t9 5.541961e1
R152 VPWR.t8 VPWR.t9 1.924694e5
R153 X X.t0 1.490398e3
R154 X X.t1 4.242896e2
R155 X X.t10 4.242896e2
R156 X X.t11 6.487201e2
R157 X X.t12 9.933148e2
R158 X X.t13 9.190504e2
R159 X X.t14 1.490398e3
R160 X X.t15 9.933148e2
R161 X X.t2 1.291575e3
R162 X X.t3 1.247609e3
R163 X X.t4 1.291575e3
R164 X X.t5 9.190504e2
R165 X X.t6 6.487201e2
R166 X X.t7 6.820035e2
R167 X X.t8 1.247609e3
R168 X X.t9 6.820035e2
R169 X.t0 X.t13 1.749735e4
R170 X.t0 X.t14 5.473816e1
R171 X.t0 X.t3 7.440285e3
R172 X.t0 X.t5 1.749735e4
R173 X.t0 X.t7 2.300177e5
R174 X.t0 X.t8 7.440285e3
R175 X.t0 X.t9 2.300177e5
R176 X.t1 X.t10 5.295806e1
R177 X.t11 X.t12 7.931089e3
R178 X.t11 X.t15 7.931089e3
R179 X.t11 X.t2 1.031254e4
R180 X.t11 X.t4 1.031254e4
R181 X.t11 X.t6 5.244525e1
R182 X.t12 X.t15 5.211175e1
R183 X.t12 X.t2 4.126672e3
R184 X.t12 X.t4 4.126672e3
R185 X.t12 X.t6 7.931089e3
R186 X.t13 X.t14 1.749735e4
R187 X.t13 X.t3 1.464700e4
R188 X.t13 X.t5 5.517650e1
R189 X.t13 X.t7 1.418399e5
R190 X.t13 X.t8 1.464700e4
R191 X.t13 X.t9 1.418399e5
R192 X.t14 X.t3 7.440285e3
R193 X.t14 X.t5 1.749735e4
R194 X.t14 X.t7 2.300177e5
R195 X.t14 X.t8 7.440285e3
R196 X.t14 X.t9 2.300177e5
R197 X.t15 X.t2 4.126672e3
R198 X.t15 X.t4 4.126672e3
R199 X.t15 X.t6 7.931089e3
R200 X.t2 X.t4 5.171998e1
R201 X.t2 X.t6 1.031254e4
R202 X.t3 X.t5 1.464700e4
R203 X.t3 X.t7 1.925473e5
R204 X.t3 X.t8 5.497062e1
R205 X.t3 X.t9 1.925473e5
R206 X.t4 X.t6 1.031254e4
R207 X.t5 X.t7 1.418399e5
R208 X.t5 X.t8 1.464700e4
R209 X.t5 X.t9 1.418399e5
R210 X.t7 X.t8 1.925473e5
R211 X.t7 X.t9 5.540029e1
R212 X.t8 X.t9 1.925473e5
R213 a_27_47# a_27_47#.t0 6.684316e2
R214 a_27_47# a_27_47#.t1 9.834022e2
R215 a_27_47# a_27_47#.t10 1.856674e3
R216 a_27_47# a_27_47#.t11 1.380405e3
R217 a_27_47# a_27_47#.t12 1.086409e3
R218 a_27_47# a_27_47#.t13 1.097459e3
R219 a_27_47# a_27_47#.t14 1.845453e4
R220 a_27_47# a_27_47#.t15 1.002986e4
R221 a_27_47# a_27_47#.t16 4.820397e3
R222 a_27_47# a_27_47#.t17 3.610959e3
R223 a_27_47# a_27_47#.t18 2.755046e3
R224 a_27_47# a_27_47#.t19 2.048329e3
R225 a_27_47# a_27_47#.t2 9.834022e2
R226 a_27_47# a_27_47#.t20 1.612080e3
R227 a_27_47# a_27_47#.t21 1.628477e3
R228 a_27_47# a_27_47#.t3 2.710510e2
R229 a_27_47# a_27_47#.t4 4.387075e2
R230 a_27_47# a_27_47#.t5 4.387075e2
R231 a_27_47# a_27_47#.t6 1.243683e4
R232 a_27_47# a_27_47#.t7 6.759298e3
R233 a_27_47# a_27_47#.t8 3.248550e3
R234 a_27_47# a_27_47#.t9 2.433488e3
R235 a_27_47#.t0 a_27_47#.t1 2.582514e3
R236 a_27_47#.t0 a_27_47#.t10 1.926342e4
R237 a_27_47#.t0 a_27_47#.t11 1.432202e4
R238 a_27_47#.t0 a_27_47#.t12 1.127174e4
R239 a_27_47#.t0 a_27_47#.t13 1.138639e4
R240 a_27_47#.t0 a_27_47#.t14 1.914699e5
R241 a_27_47#.t0 a_27_47#.t15 1.040621e5
R242 a_27_47#.t0 a_27_47#.t16 5.001273e4
R243 a_27_47#.t0 a_27_47#.t17 3.746452e4
R244 a_27_47#.t0 a_27_47#.t18 2.858424e4
R245 a_27_47#.t0 a_27_47#.t19 2.125189e4
R246 a_27_47#.t0 a_27_47#.t2 2.582514e3
R247 a_27_47#.t0 a_27_47#.t20 1.672570e4
R248 a_27_47#.t0 a_27_47#.t21 1.689582e4
R249 a_27_47#.t0 a_27_47#.t6 1.290350e5
R250 a_27_47#.t0 a_27_47#.t7 7.012926e4
R251 a_27_47#.t0 a_27_47#.t8 3.370445e4
R252 a_27_47#.t0 a_27_47#.t9 2.524800e4
R253 a_27_47#.t1 a_27_47#.t10 2.834050e4
R254 a_27_47#.t1 a_27_47#.t11 2.107068e4
R255 a_27_47#.t1 a_27_47#.t12 1.658309e4
R256 a_27_47#.t1 a_27_47#.t13 1.675175e4
R257 a_27_47#.t1 a_27_47#.t14 2.816922e5
R258 a_27_47#.t1 a_27_47#.t15 1.530970e5
R259 a_27_47#.t1 a_27_47#.t16 7.357915e4
R260 a_27_47#.t1 a_27_47#.t17 5.511812e4
R261 a_27_47#.t1 a_27_47#.t18 4.205337e4
R262 a_27_47#.t1 a_27_47#.t19 3.126596e4
R263 a_27_47#.t1 a_27_47#.t2 5.225305e1
R264 a_27_47#.t1 a_27_47#.t20 2.460699e4
R265 a_27_47#.t1 a_27_47#.t21 2.485728e4
R266 a_27_47#.t1 a_27_47#.t6 1.898373e5
R267 a_27_47#.t1 a_27_47#.t7 1.031748e5
R268 a_27_47#.t1 a_27_47#.t8 4.958628e4
R269 a_27_47#.t1 a_27_47#.t9 3.714507e4
R270 a_27_47#.t10 a_27_47#.t11 1.724607e3
R271 a_27_47#.t10 a_27_47#.t12 3.759763e3
R272 a_27_47#.t10 a_27_47#.t13 6.591610e3
R273 a_27_47#.t10 a_27_47#.t14 2.016033e4
R274 a_27_47#.t10 a_27_47#.t15 1.095694e4
R275 a_27_47#.t10 a_27_47#.t16 4.987550e3
R276 a_27_47#.t10 a_27_47#.t17 2.461893e3
R277 a_27_47#.t10 a_27_47#.t18 9.916354e2
R278 a_27_47#.t10 a_27_47#.t19 2.559078e3
R279 a_27_47#.t10 a_27_47#.t2 2.834050e4
R280 a_27_47#.t10 a_27_47#.t20 5.578966e3
R281 a_27_47#.t10 a_27_47#.t21 9.781033e3
R282 a_27_47#.t10 a_27_47#.t6 1.358640e4
R283 a_27_47#.t10 a_27_47#.t7 7.384077e3
R284 a_27_47#.t10 a_27_47#.t8 3.361198e3
R285 a_27_47#.t10 a_27_47#.t9 1.659113e3
R286 a_27_47#.t11 a_27_47#.t12 1.761056e3
R287 a_27_47#.t11 a_27_47#.t13 3.378009e3
R288 a_27_47#.t11 a_27_47#.t14 3.505310e4
R289 a_27_47#.t11 a_27_47#.t15 1.905103e4
R290 a_27_47#.t11 a_27_47#.t16 8.900910e3
R291 a_27_47#.t11 a_27_47#.t17 5.238702e3
R292 a_27_47#.t11 a_27_47#.t18 2.559078e3
R293 a_27_47#.t11 a_27_47#.t19 1.021224e3
R294 a_27_47#.t11 a_27_47#.t2 2.107068e4
R295 a_27_47#.t11 a_27_47#.t20 2.613163e3
R296 a_27_47#.t11 a_27_47#.t21 5.012496e3
R297 a_27_47#.t11 a_27_47#.t6 2.362290e4
R298 a_27_47#.t11 a_27_47#.t7 1.283882e4
R299 a_27_47#.t11 a_27_47#.t8 5.998479e3
R300 a_27_47#.t11 a_27_47#.t9 3.530453e3
R301 a_27_47#.t12 a_27_47#.t13 1.428142e3
R302 a_27_47#.t12 a_27_47#.t14 5.729003e4
R303 a_27_47#.t12 a_27_47#.t15 3.113658e4
R304 a_27_47#.t12 a_27_47#.t16 1.474875e4
R305 a_27_47#.t12 a_27_47#.t17 9.682344e3
R306 a_27_47#.t12 a_27_47#.t18 5.578966e3
R307 a_27_47#.t12 a_27_47#.t19 2.613163e3
R308 a_27_47#.t12 a_27_47#.t2 1.658309e4
R309 a_27_47#.t12 a_27_47#.t20 1.015144e3
R310 a_27_47#.t12 a_27_47#.t21 2.119165e3
R311 a_27_47#.t12 a_27_47#.t6 3.860876e4
R312 a_27_47#.t12 a_27_47#.t7 2.098349e4
R313 a_27_47#.t12 a_27_47#.t8 9.939443e3
R314 a_27_47#.t12 a_27_47#.t9 6.525102e3
R315 a_27_47#.t13 a_27_47#.t14 8.936783e4
R316 a_27_47#.t13 a_27_47#.t15 4.857056e4
R317 a_27_47#.t13 a_27_47#.t16 2.311246e4
R318 a_27_47#.t13 a_27_47#.t17 1.578569e4
R319 a_27_47#.t13 a_27_47#.t18 9.781033e3
R320 a_27_47#.t13 a_27_47#.t19 5.012496e3
R321 a_27_47#.t13 a_27_47#.t2 1.675175e4
R322 a_27_47#.t13 a_27_47#.t20 2.119165e3
R323 a_27_47#.t13 a_27_47#.t21 7.506914e2
R324 a_27_47#.t13 a_27_47#.t6 6.022655e4
R325 a_27_47#.t13 a_27_47#.t7 3.273255e4
R326 a_27_47#.t13 a_27_47#.t8 1.557590e4
R327 a_27_47#.t13 a_27_47#.t9 1.063825e4
R328 a_27_47#.t14 a_27_47#.t15 2.335227e3
R329 a_27_47#.t14 a_27_47#.t16 6.257032e3
R330 a_27_47#.t14 a_27_47#.t17 1.484668e4
R331 a_27_47#.t14 a_27_47#.t18 2.991512e4
R332 a_27_47#.t14 a_27_47#.t19 5.201393e4
R333 a_27_47#.t14 a_27_47#.t2 2.816922e5
R334 a_27_47#.t14 a_27_47#.t20 8.501045e4
R335 a_27_47#.t14 a_27_47#.t21 1.326094e5
R336 a_27_47#.t14 a_27_47#.t6 6.347740e2
R337 a_27_47#.t14 a_27_47#.t7 1.573750e3
R338 a_27_47#.t14 a_27_47#.t8 4.216724e3
R339 a_27_47#.t14 a_27_47#.t9 1.000544e4
R340 a_27_47#.t15 a_27_47#.t16 3.400637e3
R341 a_27_47#.t15 a_27_47#.t17 8.069027e3
R342 a_27_47#.t15 a_27_47#.t18 1.625858e4
R343 a_27_47#.t15 a_27_47#.t19 2.826907e4
R344 a_27_47#.t15 a_27_47#.t2 1.530970e5
R345 a_27_47#.t15 a_27_47#.t20 4.620236e4
R346 a_27_47#.t15 a_27_47#.t21 7.207196e4
R347 a_27_47#.t15 a_27_47#.t6 1.573750e3
R348 a_27_47#.t15 a_27_47#.t7 8.553181e2
R349 a_27_47#.t15 a_27_47#.t8 2.291749e3
R350 a_27_47#.t15 a_27_47#.t9 5.437859e3
R351 a_27_47#.t16 a_27_47#.t17 3.546835e3
R352 a_27_47#.t16 a_27_47#.t18 7.400831e3
R353 a_27_47#.t16 a_27_47#.t19 1.320771e4
R354 a_27_47#.t16 a_27_47#.t2 7.357915e4
R355 a_27_47#.t16 a_27_47#.t20 2.188510e4
R356 a_27_47#.t16 a_27_47#.t21 3.429568e4
R357 a_27_47#.t16 a_27_47#.t6 4.216724e3
R358 a_27_47#.t16 a_27_47#.t7 2.291749e3
R359 a_27_47#.t16 a_27_47#.t8 9.741829e2
R360 a_27_47#.t16 a_27_47#.t9 2.390275e3
R361 a_27_47#.t17 a_27_47#.t18 3.653107e3
R362 a_27_47#.t17 a_27_47#.t19 7.773505e3
R363 a_27_47#.t17 a_27_47#.t2 5.511812e4
R364 a_27_47#.t17 a_27_47#.t20 1.436725e4
R365 a_27_47#.t17 a_27_47#.t21 2.342376e4
R366 a_27_47#.t17 a_27_47#.t6 1.000544e4
R367 a_27_47#.t17 a_27_47#.t7 5.437859e3
R368 a_27_47#.t17 a_27_47#.t8 2.390275e3
R369 a_27_47#.t17 a_27_47#.t9 9.752116e2
R370 a_27_47#.t18 a_27_47#.t19 3.797316e3
R371 a_27_47#.t18 a_27_47#.t2 4.205337e4
R372 a_27_47#.t18 a_27_47#.t20 8.278411e3
R373 a_27_47#.t18 a_27_47#.t21 1.451369e4
R374 a_27_47#.t18 a_27_47#.t6 2.016033e4
R375 a_27_47#.t18 a_27_47#.t7 1.095694e4
R376 a_27_47#.t18 a_27_47#.t8 4.987550e3
R377 a_27_47#.t18 a_27_47#.t9 2.461893e3
R378 a_27_47#.t19 a_27_47#.t2 3.126596e4
R379 a_27_47#.t19 a_27_47#.t20 3.877570e3
R380 a_27_47#.t19 a_27_47#.t21 7.437847e3
R381 a_27_47#.t19 a_27_47#.t6 3.505310e4
R382 a_27_47#.t19 a_27_47#.t7 1.905103e4
R383 a_27_47#.t19 a_27_47#.t8 8.900910e3
R384 a_27_47#.t19 a_27_47#.t9 5.238702e3
R385 a_27_47#.t2 a_27_47#.t20 2.460699e4
R386 a_27_47#.t2 a_27_47#.t21 2.485728e4
R387 a_27_47#.t2 a_27_47#.t6 1.898373e5
R388 a_27_47#.t2 a_27_47#.t7 1.031748e5
R389 a_27_47#.t2 a_27_47#.t8 4.958628e4
R390 a_27_47#.t2 a_27_47#.t9 3.714507e4
R391 a_27_47#.t20 a_27_47#.t21 3.144546e3
R392 a_27_47#.t20 a_27_47#.t6 5.729003e4
R393 a_27_47#.t20 a_27_47#.t7 3.113658e4
R394 a_27_47#.t20 a_27_47#.t8 1.474875e4
R395 a_27_47#.t20 a_27_47#.t9 9.682344e3
R396 a_27_47#.t21 a_27_47#.t6 8.936783e4
R397 a_27_47#.t21 a_27_47#.t7 4.857056e4
R398 a_27_47#.t21 a_27_47#.t8 2.311246e4
R399 a_27_47#.t21 a_27_47#.t9 1.578569e4
R400 a_27_47#.t4 a_27_47#.t5 5.662366e1
R401 a_27_47#.t6 a_27_47#.t7 1.060578e3
R402 a_27_47#.t6 a_27_47#.t8 2.841724e3
R403 a_27_47#.t6 a_27_47#.t9 6.742840e3
R404 a_27_47#.t7 a_27_47#.t8 1.544450e3
R405 a_27_47#.t7 a_27_47#.t9 3.664669e3
R406 a_27_47#.t8 a_27_47#.t9 1.610848e3
C0 A VNB 0.22137f
C1 A VPB 0.09948f
C2 A a_27_47# 0.37115f
C3 VGND A 0.05434f
C4 VGND VNB 0.64441f
C5 VGND VPB 0.0157f
C6 VGND VPWR 0.13027f
C7 VGND X 0.49192f
C8 VGND a_27_47# 0.37269f
C9 VPB VNB 1.13634f
C10 VPB a_27_47# 0.27037f
C11 VPWR A 0.05651f
C12 VPWR VNB 0.52584f
C13 VPWR VPB 0.15673f
C14 VPWR X 0.67673f
C15 VPWR a_27_47# 0.48697f
C16 X A 0.0016f
C17 X VNB 0.0315f
C18 X VPB 0.03528f
C19 X a_27_47# 0.67077f
C20 a_27_47# VNB 0.56045f
.ends
