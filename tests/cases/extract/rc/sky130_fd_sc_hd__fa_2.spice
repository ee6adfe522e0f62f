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
R0 A A.t0 5.118255e2
R1 A A.t1 3.987791e2
R2 A A.t2 4.883807e2
R3 A A.t3 4.765918e2
R4 A A.t4 7.471302e2
R5 A A.t5 8.039265e2
R6 A A.t6 6.507730e2
R7 A A.t7 6.973487e2
R8 A.t0 A.t4 8.493256e2
R9 A.t1 A.t5 8.722057e2
R10 A.t2 A.t6 9.141829e2
R11 A.t3 A.t7 8.914397e2
R12 B B.t0 7.642840e2
R13 B B.t1 9.021280e2
R14 B B.t2 3.877553e3
R15 B B.t3 7.739123e2
R16 B B.t4 4.281003e2
R17 B B.t5 4.962486e2
R18 B B.t6 1.214351e3
R19 B B.t7 4.334934e2
R20 B.t0 B.t4 8.825613e2
R21 B.t1 B.t2 6.343569e2
R22 B.t1 B.t5 9.656661e2
R23 B.t1 B.t6 2.363045e3
R24 B.t2 B.t5 4.150654e3
R25 B.t2 B.t6 1.015691e4
R26 B.t3 B.t7 8.745084e2
R27 B.t5 B.t6 8.551779e2
R28 CIN CIN.t0 8.054068e2
R29 CIN CIN.t1 1.183384e3
R30 CIN CIN.t2 1.305587e3
R31 CIN CIN.t3 4.596576e2
R32 CIN CIN.t4 6.786537e2
R33 CIN CIN.t5 1.762378e3
R34 CIN.t0 CIN.t1 9.388065e4
R35 CIN.t0 CIN.t2 1.035753e5
R36 CIN.t0 CIN.t3 8.634083e2
R37 CIN.t0 CIN.t4 5.383919e4
R38 CIN.t0 CIN.t5 1.398136e5
R39 CIN.t1 CIN.t2 9.895158e3
R40 CIN.t1 CIN.t3 5.357909e4
R41 CIN.t1 CIN.t4 7.595319e2
R42 CIN.t1 CIN.t5 1.335722e4
R43 CIN.t2 CIN.t3 5.911194e4
R44 CIN.t2 CIN.t4 5.674729e3
R45 CIN.t2 CIN.t5 6.594274e2
R46 CIN.t3 CIN.t4 3.072683e4
R47 CIN.t3 CIN.t5 7.979369e4
R48 CIN.t4 CIN.t5 7.660171e3
R49 COUT COUT.t0 6.186327e2
R50 COUT COUT.t1 6.186327e2
R51 COUT COUT.t2 6.076876e2
R52 COUT COUT.t3 6.076876e2
R53 COUT.t0 COUT.t1 5.558045e1
R54 COUT.t2 COUT.t3 5.197906e1
R55 SUM SUM.t0 7.792695e2
R56 SUM SUM.t1 7.792695e2
R57 SUM SUM.t2 2.320297e2
R58 SUM SUM.t3 4.382735e2
R59 SUM.t0 SUM.t1 5.507049e1
R60 SUM.t2 SUM.t3 8.066576e1
R61 VGND VGND.t0 4.561558e2
R62 VGND VGND.t1 4.241461e2
R63 VGND VGND.t10 5.151939e2
R64 VGND VGND.t2 4.589695e2
R65 VGND VGND.t3 2.509440e2
R66 VGND VGND.t4 4.115463e2
R67 VGND VGND.t5 4.589695e2
R68 VGND VGND.t6 2.887462e2
R69 VGND VGND.t7 4.561558e2
R70 VGND VGND.t8 3.020913e2
R71 VGND VGND.t9 5.152577e2
R72 VGND.t0 VGND.t1 2.463798e5
R73 VGND.t0 VGND.t10 7.330570e5
R74 VGND.t0 VGND.t2 2.589077e5
R75 VGND.t0 VGND.t3 1.031587e5
R76 VGND.t0 VGND.t4 5.855793e5
R77 VGND.t0 VGND.t5 2.589077e5
R78 VGND.t0 VGND.t6 2.546724e6
R79 VGND.t0 VGND.t7 8.439034e1
R80 VGND.t0 VGND.t8 1.754824e5
R81 VGND.t0 VGND.t9 2.993051e5
R82 VGND.t1 VGND.t10 7.132071e5
R83 VGND.t1 VGND.t2 1.531305e5
R84 VGND.t1 VGND.t3 1.026359e5
R85 VGND.t1 VGND.t4 5.697229e5
R86 VGND.t1 VGND.t5 1.531305e5
R87 VGND.t1 VGND.t6 2.392561e6
R88 VGND.t1 VGND.t7 2.463798e5
R89 VGND.t1 VGND.t8 5.850245e4
R90 VGND.t1 VGND.t9 9.418182e1
R91 VGND.t10 VGND.t2 7.716227e5
R92 VGND.t10 VGND.t3 4.209020e5
R93 VGND.t10 VGND.t4 9.591249e1
R94 VGND.t10 VGND.t5 7.716227e5
R95 VGND.t10 VGND.t6 5.472751e5
R96 VGND.t10 VGND.t7 7.330570e5
R97 VGND.t10 VGND.t8 5.079703e5
R98 VGND.t10 VGND.t9 8.664124e5
R99 VGND.t2 VGND.t3 7.838052e4
R100 VGND.t2 VGND.t4 6.163863e5
R101 VGND.t2 VGND.t5 8.438117e1
R102 VGND.t2 VGND.t6 2.588890e6
R103 VGND.t2 VGND.t7 2.589077e5
R104 VGND.t2 VGND.t8 1.092882e5
R105 VGND.t2 VGND.t9 1.860247e5
R106 VGND.t3 VGND.t4 3.362242e5
R107 VGND.t3 VGND.t5 7.838052e4
R108 VGND.t3 VGND.t6 1.414747e6
R109 VGND.t3 VGND.t7 1.031587e5
R110 VGND.t3 VGND.t8 7.311436e4
R111 VGND.t3 VGND.t9 1.246833e5
R112 VGND.t4 VGND.t5 6.163863e5
R113 VGND.t4 VGND.t6 4.371734e5
R114 VGND.t4 VGND.t7 5.855793e5
R115 VGND.t4 VGND.t8 4.057760e5
R116 VGND.t4 VGND.t9 6.921061e5
R117 VGND.t5 VGND.t6 2.588890e6
R118 VGND.t5 VGND.t7 2.589077e5
R119 VGND.t5 VGND.t8 1.092882e5
R120 VGND.t5 VGND.t9 1.860247e5
R121 VGND.t6 VGND.t7 2.546724e6
R122 VGND.t6 VGND.t8 1.704063e6
R123 VGND.t6 VGND.t9 2.906511e6
R124 VGND.t7 VGND.t8 1.754824e5
R125 VGND.t7 VGND.t9 2.993051e5
R126 VGND.t8 VGND.t9 7.106947e4
R127 VPWR VPWR.t0 1.302790e3
R128 VPWR VPWR.t1 1.266510e3
R129 VPWR VPWR.t10 9.980803e2
R130 VPWR VPWR.t2 1.262979e3
R131 VPWR VPWR.t3 1.266510e3
R132 VPWR VPWR.t4 3.686633e2
R133 VPWR VPWR.t5 1.750552e3
R134 VPWR VPWR.t6 1.220082e3
R135 VPWR VPWR.t7 3.564690e2
R136 VPWR VPWR.t8 3.849740e2
R137 VPWR VPWR.t9 1.262979e3
R138 VPWR.t0 VPWR.t1 5.512292e6
R139 VPWR.t0 VPWR.t10 4.344730e6
R140 VPWR.t0 VPWR.t2 5.274985e6
R141 VPWR.t0 VPWR.t3 5.512292e6
R142 VPWR.t0 VPWR.t4 1.604823e6
R143 VPWR.t0 VPWR.t5 7.620306e6
R144 VPWR.t0 VPWR.t6 9.423883e1
R145 VPWR.t0 VPWR.t7 1.577843e6
R146 VPWR.t0 VPWR.t8 1.671924e6
R147 VPWR.t0 VPWR.t9 5.274985e6
R148 VPWR.t1 VPWR.t10 1.009264e6
R149 VPWR.t1 VPWR.t2 1.996866e6
R150 VPWR.t1 VPWR.t3 8.596193e1
R151 VPWR.t1 VPWR.t4 3.732516e5
R152 VPWR.t1 VPWR.t5 1.770168e6
R153 VPWR.t1 VPWR.t6 5.162342e6
R154 VPWR.t1 VPWR.t7 8.737922e6
R155 VPWR.t1 VPWR.t8 3.371487e5
R156 VPWR.t1 VPWR.t9 1.996866e6
R157 VPWR.t10 VPWR.t2 1.620230e6
R158 VPWR.t10 VPWR.t3 1.009264e6
R159 VPWR.t10 VPWR.t4 1.494941e5
R160 VPWR.t10 VPWR.t5 9.397939e1
R161 VPWR.t10 VPWR.t6 4.068903e6
R162 VPWR.t10 VPWR.t7 6.886254e6
R163 VPWR.t10 VPWR.t8 3.749805e5
R164 VPWR.t10 VPWR.t9 1.620230e6
R165 VPWR.t2 VPWR.t3 1.996866e6
R166 VPWR.t2 VPWR.t4 5.984732e5
R167 VPWR.t2 VPWR.t5 2.841753e6
R168 VPWR.t2 VPWR.t6 4.940100e6
R169 VPWR.t2 VPWR.t7 8.625254e6
R170 VPWR.t2 VPWR.t8 4.439434e5
R171 VPWR.t2 VPWR.t9 8.737366e1
R172 VPWR.t3 VPWR.t4 3.732516e5
R173 VPWR.t3 VPWR.t5 1.770168e6
R174 VPWR.t3 VPWR.t6 5.162342e6
R175 VPWR.t3 VPWR.t7 8.737922e6
R176 VPWR.t3 VPWR.t8 3.371487e5
R177 VPWR.t3 VPWR.t9 1.996866e6
R178 VPWR.t4 VPWR.t5 2.622005e5
R179 VPWR.t4 VPWR.t6 1.502941e6
R180 VPWR.t4 VPWR.t7 2.543592e6
R181 VPWR.t4 VPWR.t8 1.385231e5
R182 VPWR.t4 VPWR.t9 5.984732e5
R183 VPWR.t5 VPWR.t6 7.136528e6
R184 VPWR.t5 VPWR.t7 1.207793e7
R185 VPWR.t5 VPWR.t8 6.576855e5
R186 VPWR.t5 VPWR.t9 2.841753e6
R187 VPWR.t6 VPWR.t7 1.477673e6
R188 VPWR.t6 VPWR.t8 1.565781e6
R189 VPWR.t6 VPWR.t9 4.940100e6
R190 VPWR.t7 VPWR.t8 2.654621e6
R191 VPWR.t7 VPWR.t9 8.625254e6
R192 VPWR.t8 VPWR.t9 4.439434e5
R193 a_1086_47# a_1086_47#.t0 6.849068e2
R194 a_1086_47# a_1086_47#.t1 1.487782e3
R195 a_1086_47# a_1086_47#.t2 6.849068e2
R196 a_1086_47# a_1086_47#.t3 1.434646e3
R197 a_1086_47# a_1086_47#.t4 4.815280e2
R198 a_1086_47# a_1086_47#.t5 4.351640e2
R199 a_1086_47# a_1086_47#.t6 6.742346e2
R200 a_1086_47# a_1086_47#.t7 6.337598e2
R201 a_1086_47#.t0 a_1086_47#.t2 1.212967e2
R202 a_1086_47#.t1 a_1086_47#.t3 8.717455e1
R203 a_1086_47#.t4 a_1086_47#.t5 1.156075e3
R204 a_1086_47#.t4 a_1086_47#.t6 7.827086e2
R205 a_1086_47#.t4 a_1086_47#.t7 1.683674e3
R206 a_1086_47#.t5 a_1086_47#.t6 1.618734e3
R207 a_1086_47#.t5 a_1086_47#.t7 7.958947e2
R208 a_1086_47#.t6 a_1086_47#.t7 2.357477e3
R209 a_1171_369# a_1171_369#.t0 9.623580e1
R210 a_1194_47# a_1194_47#.t1 6.000050e1
R211 a_1266_371# a_1266_371#.t1 1.219530e2
R212 a_1266_47# a_1266_47#.t1 9.428620e1
R213 a_289_371# a_289_371#.t1 9.224650e1
R214 a_294_47# a_294_47#.t1 9.285760e1
R215 a_473_371# a_473_371#.t0 2.612955e3
R216 a_473_371# a_473_371#.t1 2.612955e3
R217 a_473_371#.t0 a_473_371#.t1 8.581604e1
R218 a_473_47# a_473_47#.t0 1.033408e3
R219 a_473_47# a_473_47#.t1 1.033408e3
R220 a_473_47#.t0 a_473_47#.t1 8.013483e1
R221 a_80_21# a_80_21#.t0 1.060822e3
R222 a_80_21# a_80_21#.t1 4.101439e2
R223 a_80_21# a_80_21#.t2 1.493003e3
R224 a_80_21# a_80_21#.t3 4.101439e2
R225 a_80_21# a_80_21#.t4 4.511773e2
R226 a_80_21# a_80_21#.t5 9.095598e2
R227 a_80_21# a_80_21#.t6 1.104937e3
R228 a_80_21# a_80_21#.t7 1.162574e3
R229 a_80_21# a_80_21#.t8 1.676464e3
R230 a_80_21# a_80_21#.t9 1.763913e3
R231 a_80_21#.t0 a_80_21#.t2 1.072122e2
R232 a_80_21#.t0 a_80_21#.t6 1.111404e4
R233 a_80_21#.t0 a_80_21#.t7 1.169378e4
R234 a_80_21#.t0 a_80_21#.t8 1.686277e4
R235 a_80_21#.t0 a_80_21#.t9 1.774238e4
R236 a_80_21#.t1 a_80_21#.t3 8.515189e1
R237 a_80_21#.t2 a_80_21#.t6 1.564193e4
R238 a_80_21#.t2 a_80_21#.t7 1.645786e4
R239 a_80_21#.t2 a_80_21#.t8 2.373269e4
R240 a_80_21#.t2 a_80_21#.t9 2.497066e4
R241 a_80_21#.t4 a_80_21#.t5 8.044526e2
R242 a_80_21#.t6 a_80_21#.t7 7.876681e2
R243 a_80_21#.t6 a_80_21#.t8 6.310736e2
R244 a_80_21#.t6 a_80_21#.t9 1.195088e3
R245 a_80_21#.t7 a_80_21#.t8 1.195088e3
R246 a_80_21#.t7 a_80_21#.t9 6.228757e2
R247 a_80_21#.t8 a_80_21#.t9 1.813246e3
R248 a_829_369# a_829_369#.t0 4.925050e1
R249 a_829_369# a_829_369#.t1 2.559255e3
R250 a_829_369# a_829_369#.t2 4.155520e1
R251 a_829_369# a_829_369#.t3 2.559255e3
R252 a_829_369#.t1 a_829_369#.t3 8.448216e1
R253 a_829_47# a_829_47#.t0 4.571480e1
R254 a_829_47# a_829_47#.t1 9.562679e2
R255 a_829_47# a_829_47#.t2 3.857190e1
R256 a_829_47# a_829_47#.t3 9.562679e2
R257 a_829_47#.t1 a_829_47#.t3 8.038625e1
C0 A CIN 0.43843f
C1 A VNB 0.35465f
C2 A VPB 0.2202f
C3 A VPWR 0.06613f
C4 B A 0.79552f
C5 B CIN 0.57208f
C6 B VNB 0.34036f
C7 B VPB 0.28356f
C8 B VPWR 0.29642f
C9 CIN VNB 0.22087f
C10 CIN VPWR 0.05537f
C11 COUT A 0.00436f
C12 COUT B 0.00142f
C13 COUT VNB 0.05282f
C14 COUT VPB 0.00985f
C15 COUT VPWR 0.12844f
C16 SUM A 0.00372f
C17 SUM B 0.00243f
C18 SUM VGND 0.12107f
C19 SUM VNB 0.05482f
C20 SUM VPB 0.01485f
C21 SUM VPWR 0.12676f
C22 SUM a_1266_371# 0
C23 SUM a_1266_47# 0
C24 VGND A 0.09292f
C25 VGND B 0.06246f
C26 VGND CIN 0.06255f
C27 VGND COUT 0.10687f
C28 VGND VNB 0.91826f
C29 VGND VPB 0.00705f
C30 VGND VPWR 0.06191f
C31 VGND a_1194_47# 0
C32 VGND a_1266_47# 0.0033f
C33 VGND a_294_47# 0.00218f
C34 VGND a_829_47# 0.14966f
C35 VPB CIN 0.19375f
C36 VPB VNB 1.66792f
C37 VPB VPWR 0.2102f
C38 VPWR VNB 0.75883f
C39 a_1086_47# A 0.17566f
C40 a_1086_47# B 0.11339f
C41 a_1086_47# CIN 0.05966f
C42 a_1086_47# SUM 0.23157f
C43 a_1086_47# VGND 0.21969f
C44 a_1086_47# VNB 0.16236f
C45 a_1086_47# VPB 0.07939f
C46 a_1086_47# VPWR 0.25113f
C47 a_1086_47# a_1171_369# 0.01102f
C48 a_1086_47# a_1194_47# 0.00555f
C49 a_1086_47# a_1266_371# 0.01365f
C50 a_1086_47# a_1266_47# 0.00786f
C51 a_1086_47# a_80_21# 0.05287f
C52 a_1086_47# a_829_47# 0.02398f
C53 a_1171_369# A 0
C54 a_1171_369# B 0.00173f
C55 a_1171_369# CIN 0.00158f
C56 a_1171_369# VPWR 0.00191f
C57 a_1194_47# A 0
C58 a_1194_47# a_829_47# 0
C59 a_1266_371# B 0.00336f
C60 a_1266_371# CIN 0
C61 a_1266_371# VPWR 0.00253f
C62 a_1266_47# A 0
C63 a_1266_47# B 0
C64 a_1266_47# a_829_47# 0
C65 a_289_371# A 0.00186f
C66 a_289_371# B 0
C67 a_289_371# CIN 0
C68 a_289_371# COUT 0.00103f
C69 a_289_371# VGND 0
C70 a_289_371# VPWR 0.00744f
C71 a_289_371# a_80_21# 0.01042f
C72 a_294_47# A 0
C73 a_294_47# COUT 0
C74 a_473_371# A 0.01136f
C75 a_473_371# B 0.02873f
C76 a_473_371# CIN 0.08428f
C77 a_473_371# VNB 0
C78 a_473_371# VPB 0.01055f
C79 a_473_371# VPWR 0.17851f
C80 a_473_371# a_80_21# 0.04497f
C81 a_473_47# A 0.042f
C82 a_473_47# B 0.0196f
C83 a_473_47# CIN 0.03509f
C84 a_473_47# VGND 0.14409f
C85 a_473_47# VNB 0.01196f
C86 a_473_47# VPB 0.00128f
C87 a_473_47# a_80_21# 0.06661f
C88 a_473_47# a_829_47# 0.00854f
C89 a_80_21# A 0.75474f
C90 a_80_21# B 0.13387f
C91 a_80_21# CIN 0.2088f
C92 a_80_21# COUT 0.19957f
C93 a_80_21# SUM 0
C94 a_80_21# VGND 0.44055f
C95 a_80_21# VNB 0.25541f
C96 a_80_21# VPB 0.11744f
C97 a_80_21# VPWR 0.16019f
C98 a_80_21# a_1171_369# 0
C99 a_80_21# a_294_47# 0.00752f
C100 a_80_21# a_829_47# 0.03768f
C101 a_829_369# A 0.01177f
C102 a_829_369# B 0.01804f
C103 a_829_369# CIN 0.07983f
C104 a_829_369# VNB 0
C105 a_829_369# VPB 0.00814f
C106 a_829_369# VPWR 0.17792f
C107 a_829_369# a_1086_47# 0.02643f
C108 a_829_369# a_1171_369# 0
C109 a_829_369# a_1266_371# 0
C110 a_829_369# a_80_21# 0.00465f
C111 a_829_47# A 0.045f
C112 a_829_47# B 0.00662f
C113 a_829_47# CIN 0.04971f
C114 a_829_47# VNB 0.01146f
C115 a_829_47# VPB 0
.ends
