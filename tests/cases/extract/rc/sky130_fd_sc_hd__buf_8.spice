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
R0 A A.n0 2.240500e0
R1 A A.n2 6.577668e0
R2 A A.n7 5.440500e0
R3 A.n0 A.n4 1.520000e2
R4 A.n0 A.n7 2.176050e1
R5 A.n1 A.n6 5.801900e1
R6 A.n1 A.t0 1.494210e2
R7 A.n1 A.t3 2.217200e2
R8 A.n2 A.n3 1.520000e2
R9 A.n3 A.n4 1.785240e1
R10 A.n3 A.t2 1.634640e2
R11 A.n3 A.t5 2.357630e2
R12 A.n4 A.n5 4.373750e1
R13 A.n5 A.n6 1.695980e1
R14 A.n5 A.t1 1.494210e2
R15 A.n5 A.t4 2.217200e2
R16 A.n6 A.n7 1.520000e2
R17 VGND VGND.t0 1.592183e2
R18 VGND VGND.t1 4.434026e2
R19 VGND VGND.t10 4.486853e2
R20 VGND VGND.t2 4.455778e2
R21 VGND VGND.t3 4.399587e2
R22 VGND VGND.t4 4.399587e2
R23 VGND VGND.t5 4.434026e2
R24 VGND VGND.t6 4.486853e2
R25 VGND VGND.t7 4.481167e2
R26 VGND VGND.t8 4.481167e2
R27 VGND VGND.t9 4.455778e2
R28 VGND.t0 VGND.t1 1.714491e5
R29 VGND.t0 VGND.t10 8.062085e4
R30 VGND.t0 VGND.t2 1.100821e5
R31 VGND.t0 VGND.t3 3.970998e5
R32 VGND.t0 VGND.t4 3.970998e5
R33 VGND.t0 VGND.t5 1.714491e5
R34 VGND.t0 VGND.t6 8.062085e4
R35 VGND.t0 VGND.t7 4.767259e4
R36 VGND.t0 VGND.t8 4.767259e4
R37 VGND.t0 VGND.t9 1.100821e5
R38 VGND.t1 VGND.t10 4.316805e5
R39 VGND.t1 VGND.t2 2.303595e5
R40 VGND.t1 VGND.t3 3.386230e5
R41 VGND.t1 VGND.t4 3.386230e5
R42 VGND.t1 VGND.t5 5.285679e1
R43 VGND.t1 VGND.t6 4.316805e5
R44 VGND.t1 VGND.t7 4.779792e5
R45 VGND.t1 VGND.t8 4.779792e5
R46 VGND.t1 VGND.t9 2.303595e5
R47 VGND.t10 VGND.t2 1.572687e5
R48 VGND.t10 VGND.t3 1.097969e6
R49 VGND.t10 VGND.t4 1.097969e6
R50 VGND.t10 VGND.t5 4.316805e5
R51 VGND.t10 VGND.t6 5.284251e1
R52 VGND.t10 VGND.t7 1.429848e5
R53 VGND.t10 VGND.t8 1.429848e5
R54 VGND.t10 VGND.t9 1.572687e5
R55 VGND.t2 VGND.t3 9.463133e5
R56 VGND.t2 VGND.t4 9.463133e5
R57 VGND.t2 VGND.t5 2.303595e5
R58 VGND.t2 VGND.t6 1.572687e5
R59 VGND.t2 VGND.t7 2.874521e5
R60 VGND.t2 VGND.t8 2.874521e5
R61 VGND.t2 VGND.t9 5.285582e1
R62 VGND.t3 VGND.t4 5.286038e1
R63 VGND.t3 VGND.t5 3.386230e5
R64 VGND.t3 VGND.t6 1.097969e6
R65 VGND.t3 VGND.t7 1.115915e6
R66 VGND.t3 VGND.t8 1.115915e6
R67 VGND.t3 VGND.t9 9.463133e5
R68 VGND.t4 VGND.t5 3.386230e5
R69 VGND.t4 VGND.t6 1.097969e6
R70 VGND.t4 VGND.t7 1.115915e6
R71 VGND.t4 VGND.t8 1.115915e6
R72 VGND.t4 VGND.t9 9.463133e5
R73 VGND.t5 VGND.t6 4.316805e5
R74 VGND.t5 VGND.t7 4.779792e5
R75 VGND.t5 VGND.t8 4.779792e5
R76 VGND.t5 VGND.t9 2.303595e5
R77 VGND.t6 VGND.t7 1.429848e5
R78 VGND.t6 VGND.t8 1.429848e5
R79 VGND.t6 VGND.t9 1.572687e5
R80 VGND.t7 VGND.t8 5.284972e1
R81 VGND.t7 VGND.t9 2.874521e5
R82 VGND.t8 VGND.t9 2.874521e5
R83 VPWR VPWR.t0 6.669482e2
R84 VPWR VPWR.t1 6.669482e2
R85 VPWR VPWR.t10 6.952353e2
R86 VPWR VPWR.t2 6.952353e2
R87 VPWR VPWR.t3 6.851540e2
R88 VPWR VPWR.t4 6.851540e2
R89 VPWR VPWR.t5 6.694558e2
R90 VPWR VPWR.t6 6.694558e2
R91 VPWR VPWR.t7 6.701042e2
R92 VPWR VPWR.t8 2.531078e2
R93 VPWR VPWR.t9 6.701042e2
R94 VPWR.t0 VPWR.t1 5.542588e1
R95 VPWR.t0 VPWR.t10 5.998067e5
R96 VPWR.t0 VPWR.t2 5.998067e5
R97 VPWR.t0 VPWR.t3 2.448330e6
R98 VPWR.t0 VPWR.t4 2.448330e6
R99 VPWR.t0 VPWR.t5 6.422758e5
R100 VPWR.t0 VPWR.t6 6.422758e5
R101 VPWR.t0 VPWR.t7 3.531839e5
R102 VPWR.t0 VPWR.t8 2.616686e5
R103 VPWR.t0 VPWR.t9 3.531839e5
R104 VPWR.t1 VPWR.t10 5.998067e5
R105 VPWR.t1 VPWR.t2 5.998067e5
R106 VPWR.t1 VPWR.t3 2.448330e6
R107 VPWR.t1 VPWR.t4 2.448330e6
R108 VPWR.t1 VPWR.t5 6.422758e5
R109 VPWR.t1 VPWR.t6 6.422758e5
R110 VPWR.t1 VPWR.t7 3.531839e5
R111 VPWR.t1 VPWR.t8 2.616686e5
R112 VPWR.t1 VPWR.t9 3.531839e5
R113 VPWR.t10 VPWR.t2 5.532447e1
R114 VPWR.t10 VPWR.t3 8.557206e5
R115 VPWR.t10 VPWR.t4 8.557206e5
R116 VPWR.t10 VPWR.t5 1.145084e6
R117 VPWR.t10 VPWR.t6 1.145084e6
R118 VPWR.t10 VPWR.t7 1.048870e6
R119 VPWR.t10 VPWR.t8 4.364877e5
R120 VPWR.t10 VPWR.t9 1.048870e6
R121 VPWR.t2 VPWR.t3 8.557206e5
R122 VPWR.t2 VPWR.t4 8.557206e5
R123 VPWR.t2 VPWR.t5 1.145084e6
R124 VPWR.t2 VPWR.t6 1.145084e6
R125 VPWR.t2 VPWR.t7 1.048870e6
R126 VPWR.t2 VPWR.t8 4.364877e5
R127 VPWR.t2 VPWR.t9 1.048870e6
R128 VPWR.t3 VPWR.t4 5.534777e1
R129 VPWR.t3 VPWR.t5 2.644179e6
R130 VPWR.t3 VPWR.t6 2.644179e6
R131 VPWR.t3 VPWR.t7 2.626221e6
R132 VPWR.t3 VPWR.t8 1.000397e6
R133 VPWR.t3 VPWR.t9 2.626221e6
R134 VPWR.t4 VPWR.t5 2.644179e6
R135 VPWR.t4 VPWR.t6 2.644179e6
R136 VPWR.t4 VPWR.t7 2.626221e6
R137 VPWR.t4 VPWR.t8 1.000397e6
R138 VPWR.t4 VPWR.t9 2.626221e6
R139 VPWR.t5 VPWR.t6 5.542311e1
R140 VPWR.t5 VPWR.t7 3.222602e5
R141 VPWR.t5 VPWR.t8 1.143895e5
R142 VPWR.t5 VPWR.t9 3.222602e5
R143 VPWR.t6 VPWR.t7 3.222602e5
R144 VPWR.t6 VPWR.t8 1.143895e5
R145 VPWR.t6 VPWR.t9 3.222602e5
R146 VPWR.t7 VPWR.t8 1.924694e5
R147 VPWR.t7 VPWR.t9 5.541961e1
R148 VPWR.t8 VPWR.t9 1.924694e5
R149 X X.n11 4.267170e0
R150 X X.n12 2.314549e0
R151 X X.n13 1.996830e2
R152 X.n0 X.n4 1.981770e2
R153 X.n0 X.t11 2.492360e1
R154 X.n0 X.t6 2.492360e1
R155 X.n1 X.n3 1.981770e2
R156 X.n1 X.t12 2.492360e1
R157 X.n1 X.t15 2.492360e1
R158 X.n10 X.n11 3.159850e2
R159 X.n10 X.t7 2.659550e1
R160 X.n10 X.t9 2.659550e1
R161 X.n11 X.n9 5.044760e1
R162 X.n12 X.n4 5.044760e1
R163 X.n13 X.t1 2.492360e1
R164 X.n13 X.t10 2.492360e1
R165 X.n2 X.n3 2.614250e2
R166 X.n2 X.t2 2.492360e1
R167 X.n2 X.t4 2.492360e1
R168 X.n3 X.n4 6.324760e1
R169 X.n5 X.n9 3.117170e2
R170 X.n5 X.t13 2.659550e1
R171 X.n5 X.t5 2.659550e1
R172 X.n6 X.n8 3.117170e2
R173 X.n6 X.t3 2.659550e1
R174 X.n6 X.t8 2.659550e1
R175 X.n7 X.n8 3.749660e2
R176 X.n7 X.t0 2.659550e1
R177 X.n7 X.t14 2.659550e1
R178 X.n8 X.n9 6.324760e1
R179 a_27_47# a_27_47#.n2 2.060560e2
R180 a_27_47# a_27_47#.n24 3.873390e1
R181 a_27_47# a_27_47#.t3 2.710510e2
R182 a_27_47#.n0 a_27_47#.n25 1.981770e2
R183 a_27_47#.n0 a_27_47#.t1 2.492360e1
R184 a_27_47#.n0 a_27_47#.t2 2.492360e1
R185 a_27_47#.n10 a_27_47#.n11 1.520000e2
R186 a_27_47#.n10 a_27_47#.n12 6.069680e1
R187 a_27_47#.n10 a_27_47#.n19 8.926430e0
R188 a_27_47#.n11 a_27_47#.n13 2.560050e1
R189 a_27_47#.n11 a_27_47#.n9 2.560050e1
R190 a_27_47#.n12 a_27_47#.n13 1.520000e2
R191 a_27_47#.n12 a_27_47#.n20 5.356060e0
R192 a_27_47#.n13 a_27_47#.n23 2.560050e1
R193 a_27_47#.n14 a_27_47#.n15 7.497830e1
R194 a_27_47#.n14 a_27_47#.t14 2.217200e2
R195 a_27_47#.n14 a_27_47#.t6 1.494210e2
R196 a_27_47#.n15 a_27_47#.n3 6.605230e1
R197 a_27_47#.n15 a_27_47#.t15 2.217200e2
R198 a_27_47#.n15 a_27_47#.t7 1.494210e2
R199 a_27_47#.n16 a_27_47#.n3 8.926430e0
R200 a_27_47#.n16 a_27_47#.n4 5.177090e1
R201 a_27_47#.n16 a_27_47#.t16 2.217200e2
R202 a_27_47#.n16 a_27_47#.t8 1.494210e2
R203 a_27_47#.n17 a_27_47#.n4 2.320790e1
R204 a_27_47#.n17 a_27_47#.n6 3.748940e1
R205 a_27_47#.n17 a_27_47#.t17 2.217200e2
R206 a_27_47#.n17 a_27_47#.t9 1.494210e2
R207 a_27_47#.n18 a_27_47#.n6 3.748940e1
R208 a_27_47#.n18 a_27_47#.n8 2.320790e1
R209 a_27_47#.n18 a_27_47#.t10 1.494210e2
R210 a_27_47#.n18 a_27_47#.t18 2.217200e2
R211 a_27_47#.n19 a_27_47#.n8 5.177090e1
R212 a_27_47#.n19 a_27_47#.t11 1.494210e2
R213 a_27_47#.n19 a_27_47#.t19 2.217200e2
R214 a_27_47#.n2 a_27_47#.t4 2.659550e1
R215 a_27_47#.n2 a_27_47#.t5 2.659550e1
R216 a_27_47#.n20 a_27_47#.n22 5.534120e1
R217 a_27_47#.n20 a_27_47#.t12 1.494210e2
R218 a_27_47#.n20 a_27_47#.t20 2.217200e2
R219 a_27_47#.n21 a_27_47#.n22 1.963750e1
R220 a_27_47#.n21 a_27_47#.t13 1.494210e2
R221 a_27_47#.n21 a_27_47#.t21 2.217200e2
R222 a_27_47#.n22 a_27_47#.n23 1.520000e2
R223 a_27_47#.n23 a_27_47#.n24 1.844760e1
R224 a_27_47#.n24 a_27_47#.n25 4.896320e1
R225 a_27_47#.n25 a_27_47#.t0 2.863480e2
R226 a_27_47#.n3 a_27_47#.n5 1.776010e2
R227 a_27_47#.n4 a_27_47#.n5 1.520000e2
R228 a_27_47#.n5 a_27_47#.n7 2.560050e1
R229 a_27_47#.n6 a_27_47#.n7 1.520000e2
R230 a_27_47#.n7 a_27_47#.n9 2.560050e1
R231 a_27_47#.n8 a_27_47#.n9 1.520000e2
C0 A VGND 3.825611e-18
C1 A VNB 1.558475e-17
C2 A VPB 7.003530e-18
C3 A VPWR 3.978382e-18
C4 A X 1.600000e-18
C5 A a_27_47# 3.711500e-16
C6 A.n0 VGND 1.526177e-18
C7 A.n0 VNB 6.217331e-18
C8 A.n0 VPB 2.793965e-18
C9 A.n0 VPWR 1.587123e-18
C10 A.n1 VGND 6.135228e-18
C11 A.n1 VNB 2.499366e-17
C12 A.n1 VPB 1.123174e-17
C13 A.n1 VPWR 6.380231e-18
C14 A.n2 VGND 1.872107e-18
C15 A.n2 VNB 7.626578e-18
C16 A.n2 VPB 3.427257e-18
C17 A.n2 VPWR 1.946867e-18
C18 A.n3 VGND 8.279715e-18
C19 A.n3 VNB 3.372986e-17
C20 A.n3 VPB 1.515764e-17
C21 A.n3 VPWR 8.610355e-18
C22 A.n4 VGND 1.895508e-18
C23 A.n4 VNB 7.721909e-18
C24 A.n4 VPB 3.470098e-18
C25 A.n4 VPWR 1.971202e-18
C26 A.n5 VGND 5.393509e-18
C27 A.n5 VNB 2.197205e-17
C28 A.n5 VPB 9.873874e-18
C29 A.n5 VPWR 5.608893e-18
C30 A.n6 VGND 2.307578e-18
C31 A.n6 VNB 9.400598e-18
C32 A.n6 VPB 4.224473e-18
C33 A.n6 VPWR 2.399728e-18
C34 A.n7 VGND 1.729668e-18
C35 A.n7 VNB 7.046311e-18
C36 A.n7 VPB 3.166495e-18
C37 A.n7 VPWR 1.798740e-18
C38 A.t0 VGND 2.609762e-18
C39 A.t0 VNB 1.063163e-17
C40 A.t0 VPB 4.777680e-18
C41 A.t0 VPWR 2.713980e-18
C42 A.t1 VGND 2.609762e-18
C43 A.t1 VNB 1.063163e-17
C44 A.t1 VPB 4.777680e-18
C45 A.t1 VPWR 2.713980e-18
C46 A.t2 VGND 2.851957e-18
C47 A.t2 VNB 1.161829e-17
C48 A.t2 VPB 5.221065e-18
C49 A.t2 VPWR 2.965846e-18
C50 A.t3 VGND 4.364863e-18
C51 A.t3 VNB 1.778155e-17
C52 A.t3 VPB 7.990735e-18
C53 A.t3 VPWR 4.539168e-18
C54 A.t4 VGND 4.364863e-18
C55 A.t4 VNB 1.778155e-17
C56 A.t4 VPB 7.990735e-18
C57 A.t4 VPWR 4.539168e-18
C58 A.t5 VGND 4.573693e-18
C59 A.t5 VNB 1.863229e-17
C60 A.t5 VPB 8.373041e-18
C61 A.t5 VPWR 4.756338e-18
C62 VGND VNB 6.444100e-16
C63 VGND VPB 1.570000e-17
C64 VGND VPWR 1.302700e-16
C65 VGND X 2.961216e-17
C66 VGND X.n0 1.212976e-17
C67 VGND X.n1 1.212976e-17
C68 VGND X.n10 1.920152e-17
C69 VGND X.n11 2.934104e-17
C70 VGND X.n12 1.319404e-17
C71 VGND X.n13 1.221015e-17
C72 VGND X.n2 1.731904e-17
C73 VGND X.n3 4.520224e-17
C74 VGND X.n4 2.704122e-17
C75 VGND X.n5 1.894147e-17
C76 VGND X.n6 1.894147e-17
C77 VGND X.n7 2.385509e-17
C78 VGND X.n8 6.084138e-17
C79 VGND X.n9 3.472302e-17
C80 VGND X.t0 8.881569e-18
C81 VGND X.t1 5.773012e-18
C82 VGND X.t10 5.773012e-18
C83 VGND X.t11 5.773012e-18
C84 VGND X.t12 5.773012e-18
C85 VGND X.t13 8.881569e-18
C86 VGND X.t14 8.881569e-18
C87 VGND X.t15 5.773012e-18
C88 VGND X.t2 5.773012e-18
C89 VGND X.t3 8.881569e-18
C90 VGND X.t4 5.773012e-18
C91 VGND X.t5 8.881569e-18
C92 VGND X.t6 5.773012e-18
C93 VGND X.t7 8.881569e-18
C94 VGND X.t8 8.881569e-18
C95 VGND X.t9 8.881569e-18
C96 VGND a_27_47# 5.082838e-17
C97 VGND a_27_47#.n0 6.238872e-18
C98 VGND a_27_47#.n10 3.565361e-18
C99 VGND a_27_47#.n11 3.914105e-18
C100 VGND a_27_47#.n12 3.382513e-18
C101 VGND a_27_47#.n13 3.914105e-18
C102 VGND a_27_47#.n14 1.107700e-17
C103 VGND a_27_47#.n15 1.308822e-17
C104 VGND a_27_47#.n16 8.974344e-18
C105 VGND a_27_47#.n17 8.974344e-18
C106 VGND a_27_47#.n18 8.974344e-18
C107 VGND a_27_47#.n19 8.974344e-18
C108 VGND a_27_47#.n2 1.028708e-17
C109 VGND a_27_47#.n20 8.974344e-18
C110 VGND a_27_47#.n21 8.242984e-18
C111 VGND a_27_47#.n22 3.839617e-18
C112 VGND a_27_47#.n23 3.367292e-18
C113 VGND a_27_47#.n24 9.243573e-18
C114 VGND a_27_47#.n25 2.368334e-17
C115 VGND a_27_47#.n3 4.395525e-18
C116 VGND a_27_47#.n4 3.839617e-18
C117 VGND a_27_47#.n5 7.214751e-18
C118 VGND a_27_47#.n6 3.839617e-18
C119 VGND a_27_47#.n7 3.914105e-18
C120 VGND a_27_47#.n8 3.839617e-18
C121 VGND a_27_47#.n9 3.914105e-18
C122 VGND a_27_47#.t0 1.341939e-17
C123 VGND a_27_47#.t1 2.971137e-18
C124 VGND a_27_47#.t10 4.342434e-18
C125 VGND a_27_47#.t11 4.342434e-18
C126 VGND a_27_47#.t12 4.342434e-18
C127 VGND a_27_47#.t13 4.342434e-18
C128 VGND a_27_47#.t14 7.262763e-18
C129 VGND a_27_47#.t15 7.262763e-18
C130 VGND a_27_47#.t16 7.262763e-18
C131 VGND a_27_47#.t17 7.262763e-18
C132 VGND a_27_47#.t18 7.262763e-18
C133 VGND a_27_47#.t19 7.262763e-18
C134 VGND a_27_47#.t2 2.971137e-18
C135 VGND a_27_47#.t20 7.262763e-18
C136 VGND a_27_47#.t21 7.262763e-18
C137 VGND a_27_47#.t3 2.084331e-17
C138 VGND a_27_47#.t4 4.570978e-18
C139 VGND a_27_47#.t5 4.570978e-18
C140 VGND a_27_47#.t6 4.342434e-18
C141 VGND a_27_47#.t7 4.342434e-18
C142 VGND a_27_47#.t8 4.342434e-18
C143 VGND a_27_47#.t9 4.342434e-18
C144 VNB VPB 1.136340e-15
C145 VNB VPWR 5.258400e-16
C146 VNB X 1.896209e-18
C147 VNB X.n0 7.767269e-19
C148 VNB X.n1 7.767269e-19
C149 VNB X.n10 1.229566e-18
C150 VNB X.n11 1.878848e-18
C151 VNB X.n12 8.448780e-19
C152 VNB X.n13 7.818742e-19
C153 VNB X.n2 1.109021e-18
C154 VNB X.n3 2.894517e-18
C155 VNB X.n4 1.731579e-18
C156 VNB X.n5 1.212913e-18
C157 VNB X.n6 1.212913e-18
C158 VNB X.n7 1.527556e-18
C159 VNB X.n8 3.895966e-18
C160 VNB X.n9 2.223482e-18
C161 VNB X.t0 5.687295e-19
C162 VNB X.t1 3.696737e-19
C163 VNB X.t10 3.696737e-19
C164 VNB X.t11 3.696737e-19
C165 VNB X.t12 3.696737e-19
C166 VNB X.t13 5.687295e-19
C167 VNB X.t14 5.687295e-19
C168 VNB X.t15 3.696737e-19
C169 VNB X.t2 3.696737e-19
C170 VNB X.t3 5.687295e-19
C171 VNB X.t4 3.696737e-19
C172 VNB X.t5 5.687295e-19
C173 VNB X.t6 3.696737e-19
C174 VNB X.t7 5.687295e-19
C175 VNB X.t8 5.687295e-19
C176 VNB X.t9 5.687295e-19
C177 VNB a_27_47# 7.643554e-17
C178 VNB a_27_47#.n0 9.381995e-18
C179 VNB a_27_47#.n10 5.361579e-18
C180 VNB a_27_47#.n11 5.886019e-18
C181 VNB a_27_47#.n12 5.086611e-18
C182 VNB a_27_47#.n13 5.886019e-18
C183 VNB a_27_47#.n14 1.665756e-17
C184 VNB a_27_47#.n15 1.968202e-17
C185 VNB a_27_47#.n16 1.349559e-17
C186 VNB a_27_47#.n17 1.349559e-17
C187 VNB a_27_47#.n18 1.349559e-17
C188 VNB a_27_47#.n19 1.349559e-17
C189 VNB a_27_47#.n2 1.546967e-17
C190 VNB a_27_47#.n20 1.349559e-17
C191 VNB a_27_47#.n21 1.239577e-17
C192 VNB a_27_47#.n22 5.774004e-18
C193 VNB a_27_47#.n23 5.063723e-18
C194 VNB a_27_47#.n24 1.390045e-17
C195 VNB a_27_47#.n25 3.561492e-17
C196 VNB a_27_47#.n3 6.609976e-18
C197 VNB a_27_47#.n4 5.774004e-18
C198 VNB a_27_47#.n5 1.084952e-17
C199 VNB a_27_47#.n6 5.774004e-18
C200 VNB a_27_47#.n7 5.886019e-18
C201 VNB a_27_47#.n8 5.774004e-18
C202 VNB a_27_47#.n9 5.886019e-18
C203 VNB a_27_47#.t0 2.018004e-17
C204 VNB a_27_47#.t1 4.467987e-18
C205 VNB a_27_47#.t10 6.530138e-18
C206 VNB a_27_47#.t11 6.530138e-18
C207 VNB a_27_47#.t12 6.530138e-18
C208 VNB a_27_47#.t13 6.530138e-18
C209 VNB a_27_47#.t14 1.092172e-17
C210 VNB a_27_47#.t15 1.092172e-17
C211 VNB a_27_47#.t16 1.092172e-17
C212 VNB a_27_47#.t17 1.092172e-17
C213 VNB a_27_47#.t18 1.092172e-17
C214 VNB a_27_47#.t19 1.092172e-17
C215 VNB a_27_47#.t2 4.467987e-18
C216 VNB a_27_47#.t20 1.092172e-17
C217 VNB a_27_47#.t21 1.092172e-17
C218 VNB a_27_47#.t3 3.134411e-17
C219 VNB a_27_47#.t4 6.873821e-18
C220 VNB a_27_47#.t5 6.873821e-18
C221 VNB a_27_47#.t6 6.530138e-18
C222 VNB a_27_47#.t7 6.530138e-18
C223 VNB a_27_47#.t8 6.530138e-18
C224 VNB a_27_47#.t9 6.530138e-18
C225 VPB VPWR 1.567300e-16
C226 VPB X 2.123754e-18
C227 VPB X.n0 8.699341e-19
C228 VPB X.n1 8.699341e-19
C229 VPB X.n10 1.377113e-18
C230 VPB X.n11 2.104310e-18
C231 VPB X.n12 9.462633e-19
C232 VPB X.n13 8.756991e-19
C233 VPB X.n2 1.242104e-18
C234 VPB X.n3 3.241859e-18
C235 VPB X.n4 1.939369e-18
C236 VPB X.n5 1.358463e-18
C237 VPB X.n6 1.358463e-18
C238 VPB X.n7 1.710863e-18
C239 VPB X.n8 4.363481e-18
C240 VPB X.n9 2.490299e-18
C241 VPB X.t0 6.369771e-19
C242 VPB X.t1 4.140345e-19
C243 VPB X.t10 4.140345e-19
C244 VPB X.t11 4.140345e-19
C245 VPB X.t12 4.140345e-19
C246 VPB X.t13 6.369771e-19
C247 VPB X.t14 6.369771e-19
C248 VPB X.t15 4.140345e-19
C249 VPB X.t2 4.140345e-19
C250 VPB X.t3 6.369771e-19
C251 VPB X.t4 4.140345e-19
C252 VPB X.t5 6.369771e-19
C253 VPB X.t6 4.140345e-19
C254 VPB X.t7 6.369771e-19
C255 VPB X.t8 6.369771e-19
C256 VPB X.t9 6.369771e-19
C257 VPB a_27_47# 3.687372e-17
C258 VPB a_27_47#.n0 4.526024e-18
C259 VPB a_27_47#.n10 2.586511e-18
C260 VPB a_27_47#.n11 2.839509e-18
C261 VPB a_27_47#.n12 2.453862e-18
C262 VPB a_27_47#.n13 2.839509e-18
C263 VPB a_27_47#.n14 8.035871e-18
C264 VPB a_27_47#.n15 9.494919e-18
C265 VPB a_27_47#.n16 6.510487e-18
C266 VPB a_27_47#.n17 6.510487e-18
C267 VPB a_27_47#.n18 6.510487e-18
C268 VPB a_27_47#.n19 6.510487e-18
C269 VPB a_27_47#.n2 7.462816e-18
C270 VPB a_27_47#.n20 6.510487e-18
C271 VPB a_27_47#.n21 5.979918e-18
C272 VPB a_27_47#.n22 2.785471e-18
C273 VPB a_27_47#.n23 2.442821e-18
C274 VPB a_27_47#.n24 6.705800e-18
C275 VPB a_27_47#.n25 1.718121e-17
C276 VPB a_27_47#.n3 3.188757e-18
C277 VPB a_27_47#.n4 2.785471e-18
C278 VPB a_27_47#.n5 5.233981e-18
C279 VPB a_27_47#.n6 2.785471e-18
C280 VPB a_27_47#.n7 2.839509e-18
C281 VPB a_27_47#.n8 2.785471e-18
C282 VPB a_27_47#.n9 2.839509e-18
C283 VPB a_27_47#.t0 9.735170e-18
C284 VPB a_27_47#.t1 2.155428e-18
C285 VPB a_27_47#.t10 3.150243e-18
C286 VPB a_27_47#.t11 3.150243e-18
C287 VPB a_27_47#.t12 3.150243e-18
C288 VPB a_27_47#.t13 3.150243e-18
C289 VPB a_27_47#.t14 5.268811e-18
C290 VPB a_27_47#.t15 5.268811e-18
C291 VPB a_27_47#.t16 5.268811e-18
C292 VPB a_27_47#.t17 5.268811e-18
C293 VPB a_27_47#.t18 5.268811e-18
C294 VPB a_27_47#.t19 5.268811e-18
C295 VPB a_27_47#.t2 2.155428e-18
C296 VPB a_27_47#.t20 5.268811e-18
C297 VPB a_27_47#.t21 5.268811e-18
C298 VPB a_27_47#.t3 1.512090e-17
C299 VPB a_27_47#.t4 3.316041e-18
C300 VPB a_27_47#.t5 3.316041e-18
C301 VPB a_27_47#.t6 3.150243e-18
C302 VPB a_27_47#.t7 3.150243e-18
C303 VPB a_27_47#.t8 3.150243e-18
C304 VPB a_27_47#.t9 3.150243e-18
C305 VPWR X 4.073719e-17
C306 VPWR X.n0 1.668681e-17
C307 VPWR X.n1 1.668681e-17
C308 VPWR X.n10 2.641536e-17
C309 VPWR X.n11 4.036421e-17
C310 VPWR X.n12 1.815093e-17
C311 VPWR X.n13 1.679739e-17
C312 VPWR X.n2 2.382564e-17
C313 VPWR X.n3 6.218432e-17
C314 VPWR X.n4 3.720037e-17
C315 VPWR X.n5 2.605761e-17
C316 VPWR X.n6 2.605761e-17
C317 VPWR X.n7 3.281723e-17
C318 VPWR X.n8 8.369894e-17
C319 VPWR X.n9 4.776815e-17
C320 VPWR X.t0 1.221830e-17
C321 VPWR X.t1 7.941882e-18
C322 VPWR X.t10 7.941882e-18
C323 VPWR X.t11 7.941882e-18
C324 VPWR X.t12 7.941882e-18
C325 VPWR X.t13 1.221830e-17
C326 VPWR X.t14 1.221830e-17
C327 VPWR X.t15 7.941882e-18
C328 VPWR X.t2 7.941882e-18
C329 VPWR X.t3 1.221830e-17
C330 VPWR X.t4 7.941882e-18
C331 VPWR X.t5 1.221830e-17
C332 VPWR X.t6 7.941882e-18
C333 VPWR X.t7 1.221830e-17
C334 VPWR X.t8 1.221830e-17
C335 VPWR X.t9 1.221830e-17
C336 VPWR a_27_47# 6.641416e-17
C337 VPWR a_27_47#.n0 8.151932e-18
C338 VPWR a_27_47#.n10 4.658628e-18
C339 VPWR a_27_47#.n11 5.114309e-18
C340 VPWR a_27_47#.n12 4.419711e-18
C341 VPWR a_27_47#.n13 5.114309e-18
C342 VPWR a_27_47#.n14 1.447360e-17
C343 VPWR a_27_47#.n15 1.710153e-17
C344 VPWR a_27_47#.n16 1.172620e-17
C345 VPWR a_27_47#.n17 1.172620e-17
C346 VPWR a_27_47#.n18 1.172620e-17
C347 VPWR a_27_47#.n19 1.172620e-17
C348 VPWR a_27_47#.n2 1.344146e-17
C349 VPWR a_27_47#.n20 1.172620e-17
C350 VPWR a_27_47#.n21 1.077058e-17
C351 VPWR a_27_47#.n22 5.016980e-18
C352 VPWR a_27_47#.n23 4.399824e-18
C353 VPWR a_27_47#.n24 1.207798e-17
C354 VPWR a_27_47#.n25 3.094549e-17
C355 VPWR a_27_47#.n3 5.743349e-18
C356 VPWR a_27_47#.n4 5.016980e-18
C357 VPWR a_27_47#.n5 9.427051e-18
C358 VPWR a_27_47#.n6 5.016980e-18
C359 VPWR a_27_47#.n7 5.114309e-18
C360 VPWR a_27_47#.n8 5.016980e-18
C361 VPWR a_27_47#.n9 5.114309e-18
C362 VPWR a_27_47#.t0 1.753425e-17
C363 VPWR a_27_47#.t1 3.882194e-18
C364 VPWR a_27_47#.t10 5.673979e-18
C365 VPWR a_27_47#.t11 5.673979e-18
C366 VPWR a_27_47#.t12 5.673979e-18
C367 VPWR a_27_47#.t13 5.673979e-18
C368 VPWR a_27_47#.t14 9.489784e-18
C369 VPWR a_27_47#.t15 9.489784e-18
C370 VPWR a_27_47#.t16 9.489784e-18
C371 VPWR a_27_47#.t17 9.489784e-18
C372 VPWR a_27_47#.t18 9.489784e-18
C373 VPWR a_27_47#.t19 9.489784e-18
C374 VPWR a_27_47#.t2 3.882194e-18
C375 VPWR a_27_47#.t20 9.489784e-18
C376 VPWR a_27_47#.t21 9.489784e-18
C377 VPWR a_27_47#.t3 2.723461e-17
C378 VPWR a_27_47#.t4 5.972602e-18
C379 VPWR a_27_47#.t5 5.972602e-18
C380 VPWR a_27_47#.t6 5.673979e-18
C381 VPWR a_27_47#.t7 5.673979e-18
C382 VPWR a_27_47#.t8 5.673979e-18
C383 VPWR a_27_47#.t9 5.673979e-18
C384 X a_27_47# 6.707700e-16
.ends
