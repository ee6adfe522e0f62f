* riage RC netlist of sky130_fd_sc_hd__nand2_4: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__nand2_4 A B VGND VNB VPB VPWR Y
X0 a_27_47#.t6 A.t1 Y.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.78 sb=0.68 sd=0 nrd=0 nrs=0
X1 a_27_47#.t7 A.t0 Y.t6 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=3.2 sb=0.26 sd=0 nrd=0 nrs=0
X2 Y.t5 A.t5 VPWR.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=2.78 sb=0.68 sd=0 nrd=0 nrs=0
X3 VPWR.t6 B.t4 Y.t10 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.52 sb=1.94 sd=0 nrd=0 nrs=0
X4 Y.t11 B.t5 VPWR.t7 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.1 sb=2.36 sd=0 nrd=0 nrs=0
X5 VPWR.t4 B.t6 Y.t8 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=2.78 sd=0 nrd=0 nrs=0
X6 a_27_47#.t3 B.t0 VGND.t3 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.52 sb=1.94 sd=0 nrd=0 nrs=0
X7 a_27_47#.t2 B.t1 VGND.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.1 sb=2.36 sd=0 nrd=0 nrs=0
X8 VPWR.t1 A.t4 Y.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=3.2 sb=0.26 sd=0 nrd=0 nrs=0
X9 VGND.t0 B.t2 a_27_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=2.78 sd=0 nrd=0 nrs=0
X10 Y.t4 A.t2 a_27_47#.t5 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.36 sb=1.1 sd=0 nrd=0 nrs=0
X11 Y.t0 A.t6 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=2.36 sb=1.1 sd=0 nrd=0 nrs=0
X12 Y.t2 A.t3 a_27_47#.t4 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.94 sb=1.52 sd=0 nrd=0 nrs=0
X13 VPWR.t5 A.t7 Y.t9 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=1.94 sb=1.52 sd=0 nrd=0 nrs=0
X14 Y.t7 B.t7 VPWR.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=3.2 sd=0 nrd=0 nrs=0
X15 VGND.t1 B.t3 a_27_47#.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=3.2 sd=0 nrd=0 nrs=0
R0 A A.t0 6.296573e2
R1 A A.t1 5.639750e2
R2 A A.t2 7.774843e2
R3 A A.t3 1.343596e3
R4 A A.t4 9.553467e2
R5 A A.t5 8.556902e2
R6 A A.t6 1.179637e3
R7 A A.t7 2.038569e3
R8 A.t0 A.t1 1.318542e3
R9 A.t0 A.t2 3.235608e3
R10 A.t0 A.t3 5.591560e3
R11 A.t0 A.t4 7.195865e2
R12 A.t0 A.t5 2.000556e3
R13 A.t0 A.t6 4.909221e3
R14 A.t0 A.t7 8.483786e3
R15 A.t1 A.t2 1.622825e3
R16 A.t1 A.t3 2.804458e3
R17 A.t1 A.t4 2.000556e3
R18 A.t1 A.t5 1.003383e3
R19 A.t1 A.t6 2.462229e3
R20 A.t1 A.t7 4.255059e3
R21 A.t2 A.t3 1.044640e3
R22 A.t2 A.t4 4.909221e3
R23 A.t2 A.t5 2.462229e3
R24 A.t2 A.t6 9.171626e2
R25 A.t2 A.t7 1.584979e3
R26 A.t3 A.t4 8.483786e3
R27 A.t3 A.t5 4.255059e3
R28 A.t3 A.t6 1.584979e3
R29 A.t3 A.t7 6.399782e2
R30 A.t4 A.t5 3.035341e3
R31 A.t4 A.t6 7.448508e3
R32 A.t4 A.t7 1.287201e4
R33 A.t5 A.t6 3.735814e3
R34 A.t5 A.t7 6.455982e3
R35 A.t6 A.t7 2.404807e3
R36 B B.t0 5.456684e2
R37 B B.t1 4.482159e2
R38 B B.t2 4.093659e2
R39 B B.t3 3.654764e2
R40 B B.t4 8.279145e2
R41 B B.t5 6.800550e2
R42 B B.t6 6.211097e2
R43 B B.t7 5.545186e2
R44 B.t0 B.t1 1.357853e3
R45 B.t0 B.t2 3.769180e3
R46 B.t0 B.t3 8.903294e3
R47 B.t0 B.t4 7.247800e2
R48 B.t0 B.t5 2.060201e3
R49 B.t0 B.t6 5.718783e3
R50 B.t0 B.t7 1.350851e4
R51 B.t1 B.t2 1.882378e3
R52 B.t1 B.t3 4.446421e3
R53 B.t1 B.t4 2.060201e3
R54 B.t1 B.t5 1.028843e3
R55 B.t1 B.t6 2.856035e3
R56 B.t1 B.t7 6.746326e3
R57 B.t2 B.t3 1.645572e3
R58 B.t2 B.t4 5.718783e3
R59 B.t2 B.t5 2.856035e3
R60 B.t2 B.t6 1.056987e3
R61 B.t2 B.t7 2.496741e3
R62 B.t3 B.t4 1.350851e4
R63 B.t3 B.t5 6.746326e3
R64 B.t3 B.t6 2.496741e3
R65 B.t3 B.t7 8.831655e2
R66 B.t4 B.t5 3.125837e3
R67 B.t4 B.t6 8.676815e3
R68 B.t4 B.t7 2.049577e4
R69 B.t5 B.t6 4.333315e3
R70 B.t5 B.t7 1.023585e4
R71 B.t6 B.t7 3.788177e3
R72 VGND VGND.t0 4.546490e2
R73 VGND VGND.t1 4.546490e2
R74 VGND VGND.t2 4.615371e2
R75 VGND VGND.t3 4.615371e2
R76 VGND.t0 VGND.t1 5.274539e1
R77 VGND.t0 VGND.t2 3.916079e5
R78 VGND.t0 VGND.t3 3.916079e5
R79 VGND.t1 VGND.t2 3.916079e5
R80 VGND.t1 VGND.t3 3.916079e5
R81 VGND.t2 VGND.t3 5.269976e1
R82 VPWR VPWR.t0 6.995819e2
R83 VPWR VPWR.t1 3.537215e2
R84 VPWR VPWR.t2 6.995819e2
R85 VPWR VPWR.t3 2.577161e2
R86 VPWR VPWR.t4 6.901911e2
R87 VPWR VPWR.t5 6.964893e2
R88 VPWR VPWR.t6 6.964893e2
R89 VPWR VPWR.t7 6.901911e2
R90 VPWR.t0 VPWR.t1 2.083378e5
R91 VPWR.t0 VPWR.t2 5.530861e1
R92 VPWR.t0 VPWR.t3 3.356426e6
R93 VPWR.t0 VPWR.t4 1.804960e6
R94 VPWR.t0 VPWR.t5 5.026210e5
R95 VPWR.t0 VPWR.t6 5.026210e5
R96 VPWR.t0 VPWR.t7 1.804960e6
R97 VPWR.t1 VPWR.t2 2.083378e5
R98 VPWR.t1 VPWR.t3 1.725181e6
R99 VPWR.t1 VPWR.t4 9.776851e5
R100 VPWR.t1 VPWR.t5 5.042976e5
R101 VPWR.t1 VPWR.t6 5.042976e5
R102 VPWR.t1 VPWR.t7 9.776851e5
R103 VPWR.t2 VPWR.t3 3.356426e6
R104 VPWR.t2 VPWR.t4 1.804960e6
R105 VPWR.t2 VPWR.t5 5.026210e5
R106 VPWR.t2 VPWR.t6 5.026210e5
R107 VPWR.t2 VPWR.t7 1.804960e6
R108 VPWR.t3 VPWR.t4 3.567684e5
R109 VPWR.t3 VPWR.t5 2.413737e6
R110 VPWR.t3 VPWR.t6 2.413737e6
R111 VPWR.t3 VPWR.t7 3.567684e5
R112 VPWR.t4 VPWR.t5 6.992150e5
R113 VPWR.t4 VPWR.t6 6.992150e5
R114 VPWR.t4 VPWR.t7 5.533471e1
R115 VPWR.t5 VPWR.t6 5.531687e1
R116 VPWR.t5 VPWR.t7 6.992150e5
R117 VPWR.t6 VPWR.t7 6.992150e5
R118 Y Y.t0 4.848864e2
R119 Y Y.t1 5.950737e2
R120 Y Y.t10 5.221530e2
R121 Y Y.t11 5.221530e2
R122 Y Y.t2 4.620537e2
R123 Y Y.t3 6.064677e2
R124 Y Y.t4 4.620537e2
R125 Y Y.t5 6.064677e2
R126 Y Y.t6 5.950737e2
R127 Y Y.t7 6.138854e2
R128 Y Y.t8 6.138854e2
R129 Y Y.t9 4.848864e2
R130 Y.t0 Y.t3 1.738012e4
R131 Y.t0 Y.t5 1.738012e4
R132 Y.t0 Y.t9 5.646060e1
R133 Y.t1 Y.t2 1.243807e4
R134 Y.t1 Y.t4 1.243807e4
R135 Y.t1 Y.t6 5.224476e1
R136 Y.t10 Y.t11 5.631574e1
R137 Y.t10 Y.t7 1.168565e4
R138 Y.t10 Y.t8 1.168565e4
R139 Y.t11 Y.t7 1.168565e4
R140 Y.t11 Y.t8 1.168565e4
R141 Y.t2 Y.t4 5.291346e1
R142 Y.t2 Y.t6 1.243807e4
R143 Y.t3 Y.t5 5.580921e1
R144 Y.t3 Y.t9 1.738012e4
R145 Y.t4 Y.t6 1.243807e4
R146 Y.t5 Y.t9 1.738012e4
R147 Y.t7 Y.t8 5.586557e1
R148 a_27_47# a_27_47#.t0 1.725480e2
R149 a_27_47# a_27_47#.t1 2.232754e2
R150 a_27_47# a_27_47#.t2 2.232754e2
R151 a_27_47# a_27_47#.t3 3.595680e2
R152 a_27_47# a_27_47#.t4 3.595680e2
R153 a_27_47# a_27_47#.t5 1.114729e3
R154 a_27_47# a_27_47#.t6 1.114729e3
R155 a_27_47# a_27_47#.t7 5.168149e2
R156 a_27_47#.t1 a_27_47#.t2 5.611068e1
R157 a_27_47#.t3 a_27_47#.t4 5.484411e1
R158 a_27_47#.t3 a_27_47#.t5 4.753481e3
R159 a_27_47#.t3 a_27_47#.t6 4.753481e3
R160 a_27_47#.t3 a_27_47#.t7 2.203827e3
R161 a_27_47#.t4 a_27_47#.t5 4.753481e3
R162 a_27_47#.t4 a_27_47#.t6 4.753481e3
R163 a_27_47#.t4 a_27_47#.t7 2.203827e3
R164 a_27_47#.t5 a_27_47#.t6 5.239070e1
R165 a_27_47#.t5 a_27_47#.t7 1.587111e3
R166 a_27_47#.t6 a_27_47#.t7 1.587111e3
C0 A VGND 0.04362f
C1 A VNB 0.26313f
C2 A VPB 0.12775f
C3 A Y 0.26435f
C4 A a_27_47# 0.06635f
C5 B A 0.05096f
C6 B VGND 0.06573f
C7 B VNB 0.28407f
C8 B VPB 0.13391f
C9 B Y 0.2001f
C10 B a_27_47# 0.20372f
C11 VGND VNB 0.47681f
C12 VGND Y 0.02468f
C13 VPB VGND 0.00906f
C14 VPB VNB 0.87055f
C15 VPB Y 0.01985f
C16 VPB a_27_47# 0
C17 VPWR A 0.09693f
C18 VPWR B 0.10623f
C19 VPWR VGND 0.08405f
C20 VPWR VNB 0.43892f
C21 VPWR VPB 0.13249f
C22 VPWR Y 0.73087f
C23 VPWR a_27_47# 0.00721f
C24 Y VNB 0.02901f
C25 a_27_47# VGND 0.4819f
C26 a_27_47# VNB 0.06603f
C27 a_27_47# Y 0.17572f
.ends
