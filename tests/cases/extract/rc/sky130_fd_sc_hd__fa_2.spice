* riage RC netlist of sky130_fd_sc_hd__fa_2: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
X0 a_1171_369#.t0 CIN.t3 a_1086_47#.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.10362 pd=0.965 as=0.088 ps=0.915 w=0.64 l=0.15 sa=1.97 sb=1.980282 sd=0 nrd=0 nrs=0
X1 VGND.t5 CIN.t1 a_829_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=0.68 sb=3.54 sd=0 nrd=0 nrs=0
X2 VGND.t8 a_1086_47#.t4 SUM.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.12675 ps=1.04 w=0.65 l=0.15 sa=1.696376 sb=0.26 sd=0 nrd=0 nrs=0
X3 COUT.t1 a_80_21#.t9 VPWR.t7 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=1.338734 sd=0 nrd=0 nrs=0
X4 a_829_369#.t2 A.t5 VPWR.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0944 pd=0.935 as=0.0864 ps=0.91 w=0.64 l=0.15 sa=1.1 sb=2.963714 sd=0 nrd=0 nrs=0
X5 VPWR.t1 CIN.t4 a_829_369#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.0864 ps=0.91 w=0.64 l=0.15 sa=0.68 sb=3.395532 sd=0 nrd=0 nrs=0
X6 a_473_371# B.t6 VPWR.t9 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1638 pd=1.78 as=0.08505 ps=0.9 w=0.63 l=0.15 sa=2.915 sb=0.26 sd=0 nrd=0 nrs=0
X7 a_294_47# A.t3 VGND.t4 VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.745 as=0.1034 ps=1 w=0.42 l=0.15 sa=1.18 sb=1.995 sd=0 nrd=0 nrs=0
X8 VPWR.t2 A.t6 a_473_371#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.08505 pd=0.9 as=0.08505 ps=0.9 w=0.63 l=0.15 sa=2.495 sb=0.68 sd=0 nrd=0 nrs=0
X9 a_829_369#.t3 B.t5 VPWR.t8 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15 sa=0.26 sb=3.822542 sd=0 nrd=0 nrs=0
X10 a_829_47#.t3 B.t1 VGND.t3 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15 sa=0.26 sb=3.96 sd=0 nrd=0 nrs=0
X11 a_829_47#.t2 A.t1 VGND.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.06195 pd=0.715 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=1.1 sb=3.12 sd=0 nrd=0 nrs=0
X12 a_473_371#.t0 CIN.t5 a_80_21#.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.08505 pd=0.9 as=0.10238 ps=0.955 w=0.63 l=0.15 sa=2.075 sb=1.1 sd=0 nrd=0 nrs=0
X13 a_473_47#.t0 CIN.t2 a_80_21#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=2.075 sb=1.1 sd=0 nrd=0 nrs=0
X14 a_473_47# B.t2 VGND.t7 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=2.915 sb=0.26 sd=0 nrd=0 nrs=0
X15 VPWR.t4 a_1086_47#.t6 SUM.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=1.449538 sb=0.26 sd=0 nrd=0 nrs=0
X16 VGND.t10 a_80_21#.t6 COUT.t3 VNB sky130_fd_pr__nfet_01v8 ad=0.1034 pd=1 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=0.689714 sd=0 nrd=0 nrs=0
X17 COUT.t2 a_80_21#.t7 VGND.t6 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=1.385333 sd=0 nrd=0 nrs=0
X18 SUM.t1 a_1086_47#.t7 VPWR.t10 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.14863 ps=1.325 w=1 l=0.15 sa=0.684486 sb=0.68 sd=0 nrd=0 nrs=0
X19 a_80_21#.t2 B.t7 a_289_371#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.10238 pd=0.955 as=0.09292 ps=0.925 w=0.63 l=0.15 sa=1.6 sb=1.575 sd=0 nrd=0 nrs=0
X20 a_80_21#.t3 B.t3 a_294_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.06825 ps=0.745 w=0.42 l=0.15 sa=1.655 sb=1.52 sd=0 nrd=0 nrs=0
X21 VGND.t0 A.t2 a_473_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15 sa=2.495 sb=0.68 sd=0 nrd=0 nrs=0
X22 SUM.t3 a_1086_47#.t5 VGND.t9 VNB sky130_fd_pr__nfet_01v8 ad=0.12675 pd=1.04 as=0.10235 ps=0.995 w=0.65 l=0.15 sa=0.730713 sb=0.8 sd=0 nrd=0 nrs=0
X23 VPWR.t6 a_80_21#.t8 COUT.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14863 pd=1.325 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=0.647753 sd=0 nrd=0 nrs=0
X24 a_289_371# A.t7 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09292 pd=0.925 as=0.14863 ps=1.325 w=0.63 l=0.15 sa=1.155 sb=2.02 sd=0 nrd=0 nrs=0
X25 a_1194_47# CIN.t0 a_1086_47#.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0819 ps=0.81 w=0.42 l=0.15 sa=2.085 sb=2.135 sd=0 nrd=0 nrs=0
X26 a_1086_47#.t0 a_80_21#.t4 a_829_47#.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.06195 ps=0.715 w=0.42 l=0.15 sa=1.545 sb=2.675 sd=0 nrd=0 nrs=0
X27 VGND.t1 A.t0 a_1266_47# VNB sky130_fd_pr__nfet_01v8 ad=0.10235 pd=0.995 as=0.0693 ps=0.75 w=0.42 l=0.15 sa=2.925 sb=1.295 sd=0 nrd=0 nrs=0
X28 a_1266_371#.t1 B.t4 a_1171_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12285 pd=1.02 as=0.10362 ps=0.965 w=0.63 l=0.15 sa=2.445 sb=1.695 sd=0 nrd=0 nrs=0
X29 VPWR.t5 A.t4 a_1266_371# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14863 pd=1.325 as=0.12285 ps=1.02 w=0.63 l=0.15 sa=2.985 sb=1.155 sd=0 nrd=0 nrs=0
X30 a_1266_47#.t1 B.t0 a_1194_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15 sa=2.445 sb=1.775 sd=0 nrd=0 nrs=0
X31 a_1086_47#.t1 a_80_21#.t5 a_829_369#.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.088 pd=0.915 as=0.0944 ps=0.935 w=0.64 l=0.15 sa=1.545 sb=2.492308 sd=0 nrd=0 nrs=0
R0 A A.n0 1.609150e2
R1 A A.n1 7.883020e-2
R2 A A.n11 3.297470e0
R3 A A.n12 7.930430e-2
R4 A A.n2 2.048502e-1
R5 A A.n4 3.551109e0
R6 A A.n5 7.439229e-1
R7 A A.n7 3.022720e0
R8 A A.n8 7.930430e-2
R9 A A.n9 7.227764e-1
R10 A.n0 A.t3 2.057020e2
R11 A.n0 A.t7 3.009830e2
R12 A.n1 A.n2 7.930430e-2
R13 A.n10 A.n11 1.520000e2
R14 A.n10 A.t2 2.174360e2
R15 A.n10 A.t6 2.897360e2
R16 A.n11 A.n12 1.783380e1
R17 A.n12 A.n9 7.930430e-2
R18 A.n3 A.n4 1.778290e2
R19 A.n3 A.t0 2.061900e2
R20 A.n3 A.t4 3.009830e2
R21 A.n5 A.n8 7.930430e-2
R22 A.n6 A.n7 1.520000e2
R23 A.n6 A.t1 1.676300e2
R24 A.n6 A.t5 3.379370e2
R25 A.n7 A.n8 1.463380e1
R26 B B.n0 1.611430e2
R27 B B.n1 7.884924e-2
R28 B B.n10 7.930430e-2
R29 B B.n2 2.189267e-1
R30 B B.n4 5.686179e0
R31 B B.n5 1.026554e0
R32 B B.n9 1.032310e1
R33 B.n0 B.t3 3.250820e2
R34 B.n0 B.t7 1.820890e2
R35 B.n1 B.n2 7.930430e-2
R36 B.n10 B.n5 7.930430e-2
R37 B.n10 B.n9 1.033280e1
R38 B.n3 B.n4 1.520000e2
R39 B.n3 B.t0 3.250820e2
R40 B.n3 B.t4 1.820890e2
R41 B.n6 B.n8 2.249380e1
R42 B.n6 B.t5 1.365670e2
R43 B.n6 B.t6 3.341880e2
R44 B.n7 B.n8 1.738410e2
R45 B.n7 B.t1 9.158050e1
R46 B.n7 B.t2 3.936340e2
R47 B.n8 B.n9 1.520000e2
R48 CIN CIN.n4 9.472500e0
R49 CIN.n0 CIN.n2 3.433320e2
R50 CIN.n0 CIN.t2 2.158290e2
R51 CIN.n0 CIN.t5 2.913420e2
R52 CIN.n1 CIN.n2 1.520000e2
R53 CIN.n1 CIN.t1 3.203150e2
R54 CIN.n1 CIN.t4 1.836960e2
R55 CIN.n2 CIN.n4 8.487200e1
R56 CIN.n3 CIN.n4 1.560960e2
R57 CIN.n3 CIN.t0 3.218700e2
R58 CIN.n3 CIN.t3 1.836960e2
R59 COUT COUT.n0 5.956680e2
R60 COUT COUT.n1 2.913820e2
R61 COUT COUT.n2 4.642001e0
R62 COUT COUT.n3 1.005760e1
R63 COUT.n0 COUT.n3 5.850000e2
R64 COUT.n0 COUT.t0 2.659550e1
R65 COUT.n0 COUT.t1 2.659550e1
R66 COUT.n1 COUT.t2 2.492360e1
R67 COUT.n1 COUT.t3 2.492360e1
R68 COUT.n2 COUT.n3 6.100240e-1
R69 SUM SUM.n0 3.763370e2
R70 SUM SUM.n1 1.354150e2
R71 SUM.n0 SUM.t0 2.659550e1
R72 SUM.n0 SUM.t1 2.659550e1
R73 SUM.n1 SUM.t2 2.492360e1
R74 SUM.n1 SUM.t3 4.707740e1
R75 VGND VGND.t0 4.561558e2
R76 VGND VGND.t1 4.241461e2
R77 VGND VGND.t10 5.151939e2
R78 VGND VGND.t2 4.589695e2
R79 VGND VGND.t3 2.509440e2
R80 VGND VGND.t4 4.115463e2
R81 VGND VGND.t5 4.589695e2
R82 VGND VGND.t6 2.887462e2
R83 VGND VGND.t7 4.561558e2
R84 VGND VGND.t8 3.020913e2
R85 VGND VGND.t9 5.152577e2
R86 VGND.t0 VGND.t1 2.463798e5
R87 VGND.t0 VGND.t10 7.330570e5
R88 VGND.t0 VGND.t2 2.589077e5
R89 VGND.t0 VGND.t3 1.031587e5
R90 VGND.t0 VGND.t4 5.855793e5
R91 VGND.t0 VGND.t5 2.589077e5
R92 VGND.t0 VGND.t6 2.546724e6
R93 VGND.t0 VGND.t7 8.439034e1
R94 VGND.t0 VGND.t8 1.754824e5
R95 VGND.t0 VGND.t9 2.993051e5
R96 VGND.t1 VGND.t10 7.132071e5
R97 VGND.t1 VGND.t2 1.531305e5
R98 VGND.t1 VGND.t3 1.026359e5
R99 VGND.t1 VGND.t4 5.697229e5
R100 VGND.t1 VGND.t5 1.531305e5
R101 VGND.t1 VGND.t6 2.392561e6
R102 VGND.t1 VGND.t7 2.463798e5
R103 VGND.t1 VGND.t8 5.850245e4
R104 VGND.t1 VGND.t9 9.418182e1
R105 VGND.t10 VGND.t2 7.716227e5
R106 VGND.t10 VGND.t3 4.209020e5
R107 VGND.t10 VGND.t4 9.591249e1
R108 VGND.t10 VGND.t5 7.716227e5
R109 VGND.t10 VGND.t6 5.472751e5
R110 VGND.t10 VGND.t7 7.330570e5
R111 VGND.t10 VGND.t8 5.079703e5
R112 VGND.t10 VGND.t9 8.664124e5
R113 VGND.t2 VGND.t3 7.838052e4
R114 VGND.t2 VGND.t4 6.163863e5
R115 VGND.t2 VGND.t5 8.438117e1
R116 VGND.t2 VGND.t6 2.588890e6
R117 VGND.t2 VGND.t7 2.589077e5
R118 VGND.t2 VGND.t8 1.092882e5
R119 VGND.t2 VGND.t9 1.860247e5
R120 VGND.t3 VGND.t4 3.362242e5
R121 VGND.t3 VGND.t5 7.838052e4
R122 VGND.t3 VGND.t6 1.414747e6
R123 VGND.t3 VGND.t7 1.031587e5
R124 VGND.t3 VGND.t8 7.311436e4
R125 VGND.t3 VGND.t9 1.246833e5
R126 VGND.t4 VGND.t5 6.163863e5
R127 VGND.t4 VGND.t6 4.371734e5
R128 VGND.t4 VGND.t7 5.855793e5
R129 VGND.t4 VGND.t8 4.057760e5
R130 VGND.t4 VGND.t9 6.921061e5
R131 VGND.t5 VGND.t6 2.588890e6
R132 VGND.t5 VGND.t7 2.589077e5
R133 VGND.t5 VGND.t8 1.092882e5
R134 VGND.t5 VGND.t9 1.860247e5
R135 VGND.t6 VGND.t7 2.546724e6
R136 VGND.t6 VGND.t8 1.704063e6
R137 VGND.t6 VGND.t9 2.906511e6
R138 VGND.t7 VGND.t8 1.754824e5
R139 VGND.t7 VGND.t9 2.993051e5
R140 VGND.t8 VGND.t9 7.106947e4
R141 VPWR VPWR.t0 1.302790e3
R142 VPWR VPWR.t1 1.266510e3
R143 VPWR VPWR.t10 9.980803e2
R144 VPWR VPWR.t2 1.262979e3
R145 VPWR VPWR.t3 1.266510e3
R146 VPWR VPWR.t4 3.686633e2
R147 VPWR VPWR.t5 1.750552e3
R148 VPWR VPWR.t6 1.220082e3
R149 VPWR VPWR.t7 3.564690e2
R150 VPWR VPWR.t8 3.849740e2
R151 VPWR VPWR.t9 1.262979e3
R152 VPWR.t0 VPWR.t1 5.512292e6
R153 VPWR.t0 VPWR.t10 4.344730e6
R154 VPWR.t0 VPWR.t2 5.274985e6
R155 VPWR.t0 VPWR.t3 5.512292e6
R156 VPWR.t0 VPWR.t4 1.604823e6
R157 VPWR.t0 VPWR.t5 7.620306e6
R158 VPWR.t0 VPWR.t6 9.423883e1
R159 VPWR.t0 VPWR.t7 1.577843e6
R160 VPWR.t0 VPWR.t8 1.671924e6
R161 VPWR.t0 VPWR.t9 5.274985e6
R162 VPWR.t1 VPWR.t10 1.009264e6
R163 VPWR.t1 VPWR.t2 1.996866e6
R164 VPWR.t1 VPWR.t3 8.596193e1
R165 VPWR.t1 VPWR.t4 3.732516e5
R166 VPWR.t1 VPWR.t5 1.770168e6
R167 VPWR.t1 VPWR.t6 5.162342e6
R168 VPWR.t1 VPWR.t7 8.737922e6
R169 VPWR.t1 VPWR.t8 3.371487e5
R170 VPWR.t1 VPWR.t9 1.996866e6
R171 VPWR.t10 VPWR.t2 1.620230e6
R172 VPWR.t10 VPWR.t3 1.009264e6
R173 VPWR.t10 VPWR.t4 1.494941e5
R174 VPWR.t10 VPWR.t5 9.397939e1
R175 VPWR.t10 VPWR.t6 4.068903e6
R176 VPWR.t10 VPWR.t7 6.886254e6
R177 VPWR.t10 VPWR.t8 3.749805e5
R178 VPWR.t10 VPWR.t9 1.620230e6
R179 VPWR.t2 VPWR.t3 1.996866e6
R180 VPWR.t2 VPWR.t4 5.984732e5
R181 VPWR.t2 VPWR.t5 2.841753e6
R182 VPWR.t2 VPWR.t6 4.940100e6
R183 VPWR.t2 VPWR.t7 8.625254e6
R184 VPWR.t2 VPWR.t8 4.439434e5
R185 VPWR.t2 VPWR.t9 8.737366e1
R186 VPWR.t3 VPWR.t4 3.732516e5
R187 VPWR.t3 VPWR.t5 1.770168e6
R188 VPWR.t3 VPWR.t6 5.162342e6
R189 VPWR.t3 VPWR.t7 8.737922e6
R190 VPWR.t3 VPWR.t8 3.371487e5
R191 VPWR.t3 VPWR.t9 1.996866e6
R192 VPWR.t4 VPWR.t5 2.622005e5
R193 VPWR.t4 VPWR.t6 1.502941e6
R194 VPWR.t4 VPWR.t7 2.543592e6
R195 VPWR.t4 VPWR.t8 1.385231e5
R196 VPWR.t4 VPWR.t9 5.984732e5
R197 VPWR.t5 VPWR.t6 7.136528e6
R198 VPWR.t5 VPWR.t7 1.207793e7
R199 VPWR.t5 VPWR.t8 6.576855e5
R200 VPWR.t5 VPWR.t9 2.841753e6
R201 VPWR.t6 VPWR.t7 1.477673e6
R202 VPWR.t6 VPWR.t8 1.565781e6
R203 VPWR.t6 VPWR.t9 4.940100e6
R204 VPWR.t7 VPWR.t8 2.654621e6
R205 VPWR.t7 VPWR.t9 8.625254e6
R206 VPWR.t8 VPWR.t9 4.439434e5
R207 a_1086_47# a_1086_47#.n0 3.145960e2
R208 a_1086_47# a_1086_47#.n1 7.092100e2
R209 a_1086_47# a_1086_47#.n3 7.720300e1
R210 a_1086_47#.n0 a_1086_47#.t0 5.571480e1
R211 a_1086_47#.n0 a_1086_47#.t2 5.571480e1
R212 a_1086_47#.n1 a_1086_47#.t1 4.309430e1
R213 a_1086_47#.n1 a_1086_47#.t3 4.155520e1
R214 a_1086_47#.n3 a_1086_47#.n4 3.128940e1
R215 a_1086_47#.n3 a_1086_47#.n5 2.355550e1
R216 a_1086_47#.n4 a_1086_47#.t4 1.514650e2
R217 a_1086_47#.n4 a_1086_47#.t6 2.120810e2
R218 a_1086_47#.n5 a_1086_47#.t5 1.456230e2
R219 a_1086_47#.n5 a_1086_47#.t7 2.120810e2
R220 a_1171_369# a_1171_369#.t0 9.623580e1
R221 a_1194_47# a_1194_47#.t1 6.000050e1
R222 a_1266_371# a_1266_371#.t1 1.219530e2
R223 a_1266_47# a_1266_47#.t1 9.428620e1
R224 a_289_371# a_289_371#.t1 9.224650e1
R225 a_294_47# a_294_47#.t1 9.285760e1
R226 a_473_371# a_473_371#.n0 1.285370e3
R227 a_473_371#.n0 a_473_371#.t0 4.221480e1
R228 a_473_371#.n0 a_473_371#.t1 4.221480e1
R229 a_473_47# a_473_47#.n0 4.974180e2
R230 a_473_47#.n0 a_473_47#.t0 3.857190e1
R231 a_473_47#.n0 a_473_47#.t1 3.857190e1
R232 a_80_21# a_80_21#.n0 1.857860e2
R233 a_80_21# a_80_21#.n2 7.131200e1
R234 a_80_21# a_80_21#.n6 1.895320e2
R235 a_80_21#.n0 a_80_21#.t1 3.857190e1
R236 a_80_21#.n0 a_80_21#.t3 3.857190e1
R237 a_80_21#.n1 a_80_21#.n2 3.946610e2
R238 a_80_21#.n1 a_80_21#.t0 4.221480e1
R239 a_80_21#.n1 a_80_21#.t2 5.941320e1
R240 a_80_21#.n2 a_80_21#.n5 1.734590e2
R241 a_80_21#.n3 a_80_21#.n5 2.775200e1
R242 a_80_21#.n3 a_80_21#.t6 1.397800e2
R243 a_80_21#.n3 a_80_21#.t8 2.120810e2
R244 a_80_21#.n4 a_80_21#.n5 3.359440e1
R245 a_80_21#.n4 a_80_21#.t7 1.397800e2
R246 a_80_21#.n4 a_80_21#.t9 2.120810e2
R247 a_80_21#.n6 a_80_21#.t4 1.676300e2
R248 a_80_21#.n6 a_80_21#.t5 3.379370e2
R249 a_829_369# a_829_369#.n1 1.258850e3
R250 a_829_369# a_829_369#.t0 4.925050e1
R251 a_829_369# a_829_369#.t2 4.155520e1
R252 a_829_369#.n1 a_829_369#.t1 4.155520e1
R253 a_829_369#.n1 a_829_369#.t3 4.155520e1
R254 a_829_47# a_829_47#.n1 4.588480e2
R255 a_829_47# a_829_47#.t0 4.571480e1
R256 a_829_47# a_829_47#.t2 3.857190e1
R257 a_829_47#.n1 a_829_47#.t1 3.857190e1
R258 a_829_47#.n1 a_829_47#.t3 3.857190e1
C0 A B 7.955200e-16
C1 A CIN 4.384300e-16
C2 A COUT 4.360000e-18
C3 A SUM 3.720000e-18
C4 A VGND 3.536264e-17
C5 A VNB 1.349694e-16
C6 A VPB 8.380168e-17
C7 A VPWR 2.516714e-17
C8 A a_1086_47# 1.756600e-16
C9 A a_289_371# 1.860000e-18
C10 A a_473_371# 1.136000e-17
C11 A a_473_47# 4.200000e-17
C12 A a_80_21# 7.547400e-16
C13 A a_829_369# 1.177000e-17
C14 A a_829_47# 4.500000e-17
C15 A.n0 VGND 3.963481e-18
C16 A.n0 VNB 1.512751e-17
C17 A.n0 VPB 9.392580e-18
C18 A.n0 VPWR 2.820760e-18
C19 A.n1 VGND 1.078841e-18
C20 A.n1 VNB 4.117639e-18
C21 A.n1 VPB 2.556616e-18
C22 A.n1 VPWR 7.677976e-19
C23 A.n10 VGND 3.896350e-18
C24 A.n10 VNB 1.487129e-17
C25 A.n10 VPB 9.233495e-18
C26 A.n10 VPWR 2.772984e-18
C27 A.n11 VGND 1.853632e-18
C28 A.n11 VNB 7.074801e-18
C29 A.n11 VPB 4.392701e-18
C30 A.n11 VPWR 1.319207e-18
C31 A.n12 VGND 1.417389e-18
C32 A.n12 VNB 5.409784e-18
C33 A.n12 VPB 3.358902e-18
C34 A.n12 VPWR 1.008738e-18
C35 A.n2 VGND 2.503136e-18
C36 A.n2 VNB 9.553778e-18
C37 A.n2 VPB 5.931882e-18
C38 A.n2 VPWR 1.781450e-18
C39 A.n3 VGND 4.297283e-18
C40 A.n3 VNB 1.640154e-17
C41 A.n3 VPB 1.018362e-17
C42 A.n3 VPWR 3.058322e-18
C43 A.n4 VGND 4.510633e-18
C44 A.n4 VNB 1.721584e-17
C45 A.n4 VPB 1.068921e-17
C46 A.n4 VPWR 3.210161e-18
C47 A.n5 VGND 7.514894e-18
C48 A.n5 VNB 2.868228e-17
C49 A.n5 VPB 1.780865e-17
C50 A.n5 VPWR 5.348256e-18
C51 A.n6 VGND 3.879293e-18
C52 A.n6 VNB 1.480619e-17
C53 A.n6 VPB 9.193073e-18
C54 A.n6 VPWR 2.760844e-18
C55 A.n7 VGND 1.743664e-18
C56 A.n7 VNB 6.655085e-18
C57 A.n7 VPB 4.132101e-18
C58 A.n7 VPWR 1.240944e-18
C59 A.n8 VGND 1.200863e-18
C60 A.n8 VNB 4.583363e-18
C61 A.n8 VPB 2.845782e-18
C62 A.n8 VPWR 8.546392e-19
C63 A.n9 VGND 5.380246e-18
C64 A.n9 VNB 2.053492e-17
C65 A.n9 VPB 1.275000e-17
C66 A.n9 VPWR 3.829054e-18
C67 A.t0 VGND 1.377244e-18
C68 A.t0 VNB 5.256559e-18
C69 A.t0 VPB 3.263765e-18
C70 A.t0 VPWR 9.801670e-19
C71 A.t1 VGND 1.189547e-18
C72 A.t1 VNB 4.540174e-18
C73 A.t1 VPB 2.818966e-18
C74 A.t1 VPWR 8.465859e-19
C75 A.t2 VGND 1.432736e-18
C76 A.t2 VNB 5.468359e-18
C77 A.t2 VPB 3.395270e-18
C78 A.t2 VPWR 1.019660e-18
C79 A.t3 VGND 1.375776e-18
C80 A.t3 VNB 5.250956e-18
C81 A.t3 VPB 3.260286e-18
C82 A.t3 VPWR 9.791223e-19
C83 A.t4 VGND 2.198884e-18
C84 A.t4 VNB 8.392534e-18
C85 A.t4 VPB 5.210873e-18
C86 A.t4 VPWR 1.564918e-18
C87 A.t5 VGND 2.402417e-18
C88 A.t5 VNB 9.169361e-18
C89 A.t5 VPB 5.693200e-18
C90 A.t5 VPWR 1.709770e-18
C91 A.t6 VGND 2.142171e-18
C92 A.t6 VNB 8.176074e-18
C93 A.t6 VPB 5.076474e-18
C94 A.t6 VPWR 1.524556e-18
C95 A.t7 VGND 2.198884e-18
C96 A.t7 VNB 8.392534e-18
C97 A.t7 VPB 5.210873e-18
C98 A.t7 VPWR 1.564918e-18
C99 B CIN 5.720800e-16
C100 B COUT 1.420000e-18
C101 B SUM 2.430000e-18
C102 B VGND 2.370375e-17
C103 B VNB 1.291676e-16
C104 B VPB 1.076119e-16
C105 B VPWR 1.124923e-16
C106 B a_1086_47# 1.133900e-16
C107 B a_1171_369# 1.730000e-18
C108 B a_1266_371# 3.360000e-18
C109 B a_473_371# 2.873000e-17
C110 B a_473_47# 1.960000e-17
C111 B a_80_21# 1.338700e-16
C112 B a_829_369# 1.804000e-17
C113 B a_829_47# 6.620000e-18
C114 B.n0 VGND 3.122394e-18
C115 B.n0 VNB 1.701470e-17
C116 B.n0 VPB 1.417525e-17
C117 B.n0 VPWR 1.481813e-17
C118 B.n1 VGND 7.552503e-19
C119 B.n1 VNB 4.115546e-18
C120 B.n1 VPB 3.428735e-18
C121 B.n1 VPWR 3.584235e-18
C122 B.n10 VGND 6.619191e-19
C123 B.n10 VNB 3.606961e-18
C124 B.n10 VPB 3.005024e-18
C125 B.n10 VPWR 3.141308e-18
C126 B.n2 VGND 2.553502e-18
C127 B.n2 VNB 1.391467e-17
C128 B.n2 VPB 1.159256e-17
C129 B.n2 VPWR 1.211830e-17
C130 B.n3 VGND 3.061383e-18
C131 B.n3 VNB 1.668223e-17
C132 B.n3 VPB 1.389827e-17
C133 B.n3 VPWR 1.452858e-17
C134 B.n4 VGND 1.970264e-18
C135 B.n4 VNB 1.073646e-17
C136 B.n4 VPB 8.944733e-18
C137 B.n4 VPWR 9.350394e-18
C138 B.n5 VGND 5.912367e-18
C139 B.n5 VNB 3.221795e-17
C140 B.n5 VPB 2.684135e-17
C141 B.n5 VPWR 2.805866e-17
C142 B.n6 VGND 2.951510e-18
C143 B.n6 VNB 1.608351e-17
C144 B.n6 VPB 1.339946e-17
C145 B.n6 VPWR 1.400715e-17
C146 B.n7 VGND 2.970502e-18
C147 B.n7 VNB 1.618700e-17
C148 B.n7 VPB 1.348568e-17
C149 B.n7 VPWR 1.409728e-17
C150 B.n8 VGND 2.123756e-18
C151 B.n8 VNB 1.157287e-17
C152 B.n8 VPB 9.641565e-18
C153 B.n8 VPWR 1.007883e-17
C154 B.n9 VGND 1.480844e-18
C155 B.n9 VNB 8.069485e-18
C156 B.n9 VPB 6.722832e-18
C157 B.n9 VPWR 7.027726e-18
C158 B.t0 VGND 1.552010e-18
C159 B.t0 VNB 8.457285e-18
C160 B.t0 VPB 7.045915e-18
C161 B.t0 VPWR 7.365461e-18
C162 B.t1 VGND 5.802414e-19
C163 B.t1 VNB 3.161879e-18
C164 B.t1 VPB 2.634218e-18
C165 B.t1 VPWR 2.753685e-18
C166 B.t2 VGND 1.956001e-18
C167 B.t2 VNB 1.065874e-17
C168 B.t2 VPB 8.879983e-18
C169 B.t2 VPWR 9.282708e-18
C170 B.t3 VGND 1.552010e-18
C171 B.t3 VNB 8.457285e-18
C172 B.t3 VPB 7.045915e-18
C173 B.t3 VPWR 7.365461e-18
C174 B.t4 VGND 1.264642e-18
C175 B.t4 VNB 6.891349e-18
C176 B.t4 VPB 5.741306e-18
C177 B.t4 VPWR 6.001685e-18
C178 B.t5 VGND 1.064131e-18
C179 B.t5 VNB 5.798713e-18
C180 B.t5 VPB 4.831011e-18
C181 B.t5 VPWR 5.050107e-18
C182 B.t6 VGND 1.958879e-18
C183 B.t6 VNB 1.067442e-17
C184 B.t6 VPB 8.893047e-18
C185 B.t6 VPWR 9.296364e-18
C186 B.t7 VGND 1.264642e-18
C187 B.t7 VNB 6.891349e-18
C188 B.t7 VPB 5.741306e-18
C189 B.t7 VPWR 6.001685e-18
C190 CIN VGND 1.900831e-18
C191 CIN VNB 6.712013e-18
C192 CIN VPB 5.887864e-18
C193 CIN VPWR 1.682638e-18
C194 CIN a_1086_47# 5.966000e-17
C195 CIN a_1171_369# 1.580000e-18
C196 CIN a_473_371# 8.428000e-17
C197 CIN a_473_47# 3.509000e-17
C198 CIN a_80_21# 2.088000e-16
C199 CIN a_829_369# 7.983000e-17
C200 CIN a_829_47# 4.971000e-17
C201 CIN.n0 VGND 1.046593e-17
C202 CIN.n0 VNB 3.695620e-17
C203 CIN.n0 VPB 3.241846e-17
C204 CIN.n0 VPWR 9.264567e-18
C205 CIN.n1 VGND 5.094412e-18
C206 CIN.n1 VNB 1.798885e-17
C207 CIN.n1 VPB 1.578005e-17
C208 CIN.n1 VPWR 4.509634e-18
C209 CIN.n2 VGND 2.063818e-17
C210 CIN.n2 VNB 7.287539e-17
C211 CIN.n2 VPB 6.392723e-17
C212 CIN.n2 VPWR 1.826916e-17
C213 CIN.n3 VGND 5.128711e-18
C214 CIN.n3 VNB 1.810997e-17
C215 CIN.n3 VPB 1.588629e-17
C216 CIN.n3 VPWR 4.539996e-18
C217 CIN.n4 VGND 5.212149e-18
C218 CIN.n4 VNB 1.840459e-17
C219 CIN.n4 VPB 1.614475e-17
C220 CIN.n4 VPWR 4.613856e-18
C221 CIN.t0 VGND 2.564400e-18
C222 CIN.t0 VNB 9.055139e-18
C223 CIN.t0 VPB 7.943284e-18
C224 CIN.t0 VPWR 2.270037e-18
C225 CIN.t1 VGND 2.581498e-18
C226 CIN.t1 VNB 9.115516e-18
C227 CIN.t1 VPB 7.996247e-18
C228 CIN.t1 VPWR 2.285173e-18
C229 CIN.t2 VGND 1.867571e-18
C230 CIN.t2 VNB 6.594570e-18
C231 CIN.t2 VPB 5.784841e-18
C232 CIN.t2 VPWR 1.653196e-18
C233 CIN.t3 VGND 2.138906e-18
C234 CIN.t3 VNB 7.552680e-18
C235 CIN.t3 VPB 6.625308e-18
C236 CIN.t3 VPWR 1.893385e-18
C237 CIN.t4 VGND 2.138906e-18
C238 CIN.t4 VNB 7.552680e-18
C239 CIN.t4 VPB 6.625308e-18
C240 CIN.t4 VPWR 1.893385e-18
C241 CIN.t5 VGND 2.818500e-18
C242 CIN.t5 VNB 9.952393e-18
C243 CIN.t5 VPB 8.730367e-18
C244 CIN.t5 VPWR 2.494970e-18
C245 COUT VGND 4.870618e-17
C246 COUT VNB 2.407280e-17
C247 COUT VPB 4.489154e-18
C248 COUT VPWR 5.853675e-17
C249 COUT a_289_371# 1.030000e-18
C250 COUT a_80_21# 1.995700e-16
C251 COUT.n0 VGND 1.317187e-17
C252 COUT.n0 VNB 6.510138e-18
C253 COUT.n0 VPB 1.214026e-18
C254 COUT.n0 VPWR 1.583041e-17
C255 COUT.n1 VGND 1.789236e-17
C256 COUT.n1 VNB 8.843215e-18
C257 COUT.n1 VPB 1.649104e-18
C258 COUT.n1 VPWR 2.150365e-17
C259 COUT.n2 VGND 3.737450e-18
C260 COUT.n2 VNB 1.847217e-18
C261 COUT.n2 VPB 3.444735e-19
C262 COUT.n2 VPWR 4.491794e-18
C263 COUT.n3 VGND 1.780318e-18
C264 COUT.n3 VNB 8.799137e-19
C265 COUT.n3 VPB 1.640884e-19
C266 COUT.n3 VPWR 2.139646e-18
C267 COUT.t0 VGND 6.539949e-18
C268 COUT.t0 VNB 3.232339e-18
C269 COUT.t0 VPB 6.027744e-19
C270 COUT.t0 VPWR 7.859933e-18
C271 COUT.t1 VGND 6.539949e-18
C272 COUT.t1 VNB 3.232339e-18
C273 COUT.t1 VPB 6.027744e-19
C274 COUT.t1 VPWR 7.859933e-18
C275 COUT.t2 VGND 4.250960e-18
C276 COUT.t2 VNB 2.101017e-18
C277 COUT.t2 VPB 3.918027e-19
C278 COUT.t2 VPWR 5.108948e-18
C279 COUT.t3 VGND 4.250960e-18
C280 COUT.t3 VNB 2.101017e-18
C281 COUT.t3 VPB 3.918027e-19
C282 COUT.t3 VPWR 5.108948e-18
C283 SUM VGND 5.484570e-17
C284 SUM VNB 2.483391e-17
C285 SUM VPB 6.727172e-18
C286 SUM VPWR 5.742332e-17
C287 SUM a_1086_47# 2.315700e-16
C288 SUM.n0 VGND 1.913236e-17
C289 SUM.n0 VNB 8.663055e-18
C290 SUM.n0 VPB 2.346705e-18
C291 SUM.n0 VPWR 2.003154e-17
C292 SUM.n1 VGND 1.948250e-17
C293 SUM.n1 VNB 8.821598e-18
C294 SUM.n1 VPB 2.389652e-18
C295 SUM.n1 VPWR 2.039814e-17
C296 SUM.t0 VGND 7.119912e-18
C297 SUM.t0 VNB 3.223867e-18
C298 SUM.t0 VPB 8.733022e-19
C299 SUM.t0 VPWR 7.454531e-18
C300 SUM.t1 VGND 7.119912e-18
C301 SUM.t1 VNB 3.223867e-18
C302 SUM.t1 VPB 8.733022e-19
C303 SUM.t1 VPWR 7.454531e-18
C304 SUM.t2 VGND 4.627939e-18
C305 SUM.t2 VNB 2.095512e-18
C306 SUM.t2 VPB 5.676460e-19
C307 SUM.t2 VPWR 4.845441e-18
C308 SUM.t3 VGND 8.741669e-18
C309 SUM.t3 VNB 3.958192e-18
C310 SUM.t3 VPB 1.072221e-18
C311 SUM.t3 VPWR 9.152506e-18
C312 VGND VNB 9.182600e-16
C313 VGND VPB 7.050000e-18
C314 VGND VPWR 6.191000e-17
C315 VGND a_1086_47# 9.878703e-17
C316 VGND a_1086_47#.n0 1.846505e-17
C317 VGND a_1086_47#.n1 1.559814e-17
C318 VGND a_1086_47#.n3 3.316174e-18
C319 VGND a_1086_47#.n4 1.826157e-17
C320 VGND a_1086_47#.n5 1.645633e-17
C321 VGND a_1086_47#.t0 3.906094e-18
C322 VGND a_1086_47#.t1 4.273325e-18
C323 VGND a_1086_47#.t2 3.906094e-18
C324 VGND a_1086_47#.t3 4.120715e-18
C325 VGND a_1086_47#.t4 6.421388e-18
C326 VGND a_1086_47#.t5 6.146880e-18
C327 VGND a_1086_47#.t6 1.001561e-17
C328 VGND a_1086_47#.t7 1.001561e-17
C329 VGND a_1266_47# 1.650000e-18
C330 VGND a_1266_47#.t1 1.650000e-18
C331 VGND a_294_47# 1.090000e-18
C332 VGND a_294_47#.t1 1.090000e-18
C333 VGND a_473_47# 6.653121e-17
C334 VGND a_473_47#.n0 6.174712e-17
C335 VGND a_473_47#.t0 7.905834e-18
C336 VGND a_473_47#.t1 7.905834e-18
C337 VGND a_80_21# 1.576099e-16
C338 VGND a_80_21#.n0 7.679005e-18
C339 VGND a_80_21#.n1 2.500038e-17
C340 VGND a_80_21#.n2 7.921597e-17
C341 VGND a_80_21#.n3 1.863887e-17
C342 VGND a_80_21#.n4 1.952884e-17
C343 VGND a_80_21#.n5 1.021675e-17
C344 VGND a_80_21#.n6 3.428685e-17
C345 VGND a_80_21#.t0 5.734260e-18
C346 VGND a_80_21#.t1 3.822840e-18
C347 VGND a_80_21#.t2 8.070427e-18
C348 VGND a_80_21#.t3 3.822840e-18
C349 VGND a_80_21#.t4 7.258819e-18
C350 VGND a_80_21#.t5 1.465992e-17
C351 VGND a_80_21#.t6 8.343493e-18
C352 VGND a_80_21#.t7 8.343493e-18
C353 VGND a_80_21#.t8 1.415866e-17
C354 VGND a_80_21#.t9 1.415866e-17
C355 VGND a_829_47# 5.886133e-17
C356 VGND a_829_47#.n1 5.738275e-17
C357 VGND a_829_47#.t0 9.462881e-18
C358 VGND a_829_47#.t1 7.984345e-18
C359 VGND a_829_47#.t2 7.984345e-18
C360 VGND a_829_47#.t3 7.984345e-18
C361 VNB VPB 1.667920e-15
C362 VNB VPWR 7.588300e-16
C363 VNB a_1086_47# 7.300770e-17
C364 VNB a_1086_47#.n0 1.364643e-17
C365 VNB a_1086_47#.n1 1.152767e-17
C366 VNB a_1086_47#.n3 2.450790e-18
C367 VNB a_1086_47#.n4 1.349605e-17
C368 VNB a_1086_47#.n5 1.216191e-17
C369 VNB a_1086_47#.t0 2.886765e-18
C370 VNB a_1086_47#.t1 3.158164e-18
C371 VNB a_1086_47#.t2 2.886765e-18
C372 VNB a_1086_47#.t3 3.045379e-18
C373 VNB a_1086_47#.t4 4.745672e-18
C374 VNB a_1086_47#.t5 4.542799e-18
C375 VNB a_1086_47#.t6 7.401951e-18
C376 VNB a_1086_47#.t7 7.401951e-18
C377 VNB a_473_47# 5.522335e-18
C378 VNB a_473_47#.n0 5.125238e-18
C379 VNB a_473_47#.t0 6.562133e-19
C380 VNB a_473_47#.t1 6.562133e-19
C381 VNB a_80_21# 9.137476e-17
C382 VNB a_80_21#.n0 4.451923e-18
C383 VNB a_80_21#.n1 1.449403e-17
C384 VNB a_80_21#.n2 4.592566e-17
C385 VNB a_80_21#.n3 1.080593e-17
C386 VNB a_80_21#.n4 1.132190e-17
C387 VNB a_80_21#.n5 5.923188e-18
C388 VNB a_80_21#.n6 1.987789e-17
C389 VNB a_80_21#.t0 3.324452e-18
C390 VNB a_80_21#.t1 2.216301e-18
C391 VNB a_80_21#.t2 4.678851e-18
C392 VNB a_80_21#.t3 2.216301e-18
C393 VNB a_80_21#.t4 4.208319e-18
C394 VNB a_80_21#.t5 8.499128e-18
C395 VNB a_80_21#.t6 4.837162e-18
C396 VNB a_80_21#.t7 4.837162e-18
C397 VNB a_80_21#.t8 8.208518e-18
C398 VNB a_80_21#.t9 8.208518e-18
C399 VNB a_829_47# 4.507222e-18
C400 VNB a_829_47#.n1 4.394002e-18
C401 VNB a_829_47#.t0 7.246066e-19
C402 VNB a_829_47#.t1 6.113898e-19
C403 VNB a_829_47#.t2 6.113898e-19
C404 VNB a_829_47#.t3 6.113898e-19
C405 VPB VPWR 2.102000e-16
C406 VPB a_1086_47# 3.569895e-17
C407 VPB a_1086_47#.n0 6.672767e-18
C408 VPB a_1086_47#.n1 5.636743e-18
C409 VPB a_1086_47#.n3 1.198375e-18
C410 VPB a_1086_47#.n4 6.599234e-18
C411 VPB a_1086_47#.n5 5.946870e-18
C412 VPB a_1086_47#.t0 1.411556e-18
C413 VPB a_1086_47#.t1 1.544264e-18
C414 VPB a_1086_47#.t2 1.411556e-18
C415 VPB a_1086_47#.t3 1.489115e-18
C416 VPB a_1086_47#.t4 2.320515e-18
C417 VPB a_1086_47#.t5 2.221316e-18
C418 VPB a_1086_47#.t6 3.619370e-18
C419 VPB a_1086_47#.t7 3.619370e-18
C420 VPB a_473_371# 5.092512e-18
C421 VPB a_473_371#.n0 4.102952e-18
C422 VPB a_473_371#.t0 6.772679e-19
C423 VPB a_473_371#.t1 6.772679e-19
C424 VPB a_473_47# 5.910192e-19
C425 VPB a_473_47#.n0 5.485205e-19
C426 VPB a_473_47#.t0 7.023018e-20
C427 VPB a_473_47#.t1 7.023018e-20
C428 VPB a_80_21# 4.201500e-17
C429 VPB a_80_21#.n0 2.047037e-18
C430 VPB a_80_21#.n1 6.664498e-18
C431 VPB a_80_21#.n2 2.111707e-17
C432 VPB a_80_21#.n3 4.968672e-18
C433 VPB a_80_21#.n4 5.205918e-18
C434 VPB a_80_21#.n5 2.723540e-18
C435 VPB a_80_21#.n6 9.140047e-18
C436 VPB a_80_21#.t0 1.528615e-18
C437 VPB a_80_21#.t1 1.019077e-18
C438 VPB a_80_21#.t2 2.151381e-18
C439 VPB a_80_21#.t3 1.019077e-18
C440 VPB a_80_21#.t4 1.935026e-18
C441 VPB a_80_21#.t5 3.907982e-18
C442 VPB a_80_21#.t6 2.224174e-18
C443 VPB a_80_21#.t7 2.224174e-18
C444 VPB a_80_21#.t8 3.774356e-18
C445 VPB a_80_21#.t9 3.774356e-18
C446 VPB a_829_369# 2.997414e-18
C447 VPB a_829_369#.n1 2.898099e-18
C448 VPB a_829_369#.t0 6.356063e-19
C449 VPB a_829_369#.t1 5.362938e-19
C450 VPB a_829_369#.t2 5.362938e-19
C451 VPB a_829_369#.t3 5.362938e-19
C452 VPWR a_1086_47# 1.129245e-16
C453 VPWR a_1086_47#.n0 2.110759e-17
C454 VPWR a_1086_47#.n1 1.783040e-17
C455 VPWR a_1086_47#.n3 3.790754e-18
C456 VPWR a_1086_47#.n4 2.087499e-17
C457 VPWR a_1086_47#.n5 1.881141e-17
C458 VPWR a_1086_47#.t0 4.465098e-18
C459 VPWR a_1086_47#.t1 4.884884e-18
C460 VPWR a_1086_47#.t2 4.465098e-18
C461 VPWR a_1086_47#.t3 4.710434e-18
C462 VPWR a_1086_47#.t4 7.340358e-18
C463 VPWR a_1086_47#.t5 7.026565e-18
C464 VPWR a_1086_47#.t6 1.144895e-17
C465 VPWR a_1086_47#.t7 1.144895e-17
C466 VPWR a_1171_369# 1.044059e-18
C467 VPWR a_1171_369#.t0 8.659411e-19
C468 VPWR a_1266_371# 1.265000e-18
C469 VPWR a_1266_371#.t1 1.265000e-18
C470 VPWR a_289_371# 3.720000e-18
C471 VPWR a_289_371#.t1 3.720000e-18
C472 VPWR a_473_371# 8.616724e-17
C473 VPWR a_473_371#.n0 6.942350e-17
C474 VPWR a_473_371#.t0 1.145963e-17
C475 VPWR a_473_371#.t1 1.145963e-17
C476 VPWR a_80_21# 5.730912e-17
C477 VPWR a_80_21#.n0 2.792191e-18
C478 VPWR a_80_21#.n1 9.090479e-18
C479 VPWR a_80_21#.n2 2.880401e-17
C480 VPWR a_80_21#.n3 6.777347e-18
C481 VPWR a_80_21#.n4 7.100954e-18
C482 VPWR a_80_21#.n5 3.714951e-18
C483 VPWR a_80_21#.n6 1.246717e-17
C484 VPWR a_80_21#.t0 2.085055e-18
C485 VPWR a_80_21#.t1 1.390037e-18
C486 VPWR a_80_21#.t2 2.934518e-18
C487 VPWR a_80_21#.t3 1.390037e-18
C488 VPWR a_80_21#.t4 2.639406e-18
C489 VPWR a_80_21#.t5 5.330548e-18
C490 VPWR a_80_21#.t6 3.033808e-18
C491 VPWR a_80_21#.t7 3.033808e-18
C492 VPWR a_80_21#.t8 5.148281e-18
C493 VPWR a_80_21#.t9 5.148281e-18
C494 VPWR a_829_369# 6.551595e-17
C495 VPWR a_829_369#.n1 6.334517e-17
C496 VPWR a_829_369#.t0 1.389276e-17
C497 VPWR a_829_369#.t1 1.172204e-17
C498 VPWR a_829_369#.t2 1.172204e-17
C499 VPWR a_829_369#.t3 1.172204e-17
C500 a_1086_47# a_1171_369# 1.102000e-17
C501 a_1086_47# a_1194_47# 5.550000e-18
C502 a_1086_47# a_1266_371# 1.365000e-17
C503 a_1086_47# a_1266_47# 7.860000e-18
C504 a_1086_47# a_80_21# 5.287000e-17
C505 a_1086_47# a_829_369# 2.643000e-17
C506 a_1086_47# a_829_47# 2.398000e-17
C507 a_289_371# a_80_21# 1.042000e-17
C508 a_294_47# a_80_21# 7.520000e-18
C509 a_473_371# a_80_21# 4.497000e-17
C510 a_473_47# a_80_21# 6.661000e-17
C511 a_473_47# a_829_47# 8.540000e-18
C512 a_80_21# a_829_369# 4.650000e-18
C513 a_80_21# a_829_47# 3.768000e-17
.ends
