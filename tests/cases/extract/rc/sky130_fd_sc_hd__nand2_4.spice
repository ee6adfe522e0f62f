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
R0 A A.n3 1.586560e2
R1 A A.n6 5.487571e0
R2 A.n0 A.n5 3.067320e1
R3 A.n0 A.t0 1.397800e2
R4 A.n0 A.t4 2.120810e2
R5 A.n1 A.n2 6.134600e1
R6 A.n1 A.t3 1.397800e2
R7 A.n1 A.t7 2.120810e2
R8 A.n2 A.n3 3.067320e1
R9 A.n2 A.t2 1.397800e2
R10 A.n2 A.t6 2.120810e2
R11 A.n3 A.n4 3.067320e1
R12 A.n4 A.n5 3.067320e1
R13 A.n4 A.t1 1.397800e2
R14 A.n4 A.t5 2.120810e2
R15 A.n5 A.n6 1.520000e2
R16 B B.n0 1.536500e0
R17 B B.n10 5.125000e-1
R18 B B.n3 4.661172e0
R19 B B.n4 3.038980e0
R20 B.n0 B.n10 2.150450e1
R21 B.n0 B.n7 1.520000e2
R22 B.n1 B.n9 3.067320e1
R23 B.n1 B.t0 1.397800e2
R24 B.n1 B.t4 2.120810e2
R25 B.n10 B.n9 1.520000e2
R26 B.n2 B.n3 1.804820e2
R27 B.n2 B.n5 3.067320e1
R28 B.n2 B.t3 1.397800e2
R29 B.n2 B.t7 2.120810e2
R30 B.n4 B.n5 1.520000e2
R31 B.n5 B.n6 3.067320e1
R32 B.n6 B.n7 3.067320e1
R33 B.n6 B.t2 1.397800e2
R34 B.n6 B.t6 2.120810e2
R35 B.n7 B.n8 3.067320e1
R36 B.n8 B.n9 3.067320e1
R37 B.n8 B.t1 1.397800e2
R38 B.n8 B.t5 2.120810e2
R39 VGND VGND.t0 4.546490e2
R40 VGND VGND.t1 4.546490e2
R41 VGND VGND.t2 4.615371e2
R42 VGND VGND.t3 4.615371e2
R43 VGND.t0 VGND.t1 5.274539e1
R44 VGND.t0 VGND.t2 3.916079e5
R45 VGND.t0 VGND.t3 3.916079e5
R46 VGND.t1 VGND.t2 3.916079e5
R47 VGND.t1 VGND.t3 3.916079e5
R48 VGND.t2 VGND.t3 5.269976e1
R49 VPWR VPWR.t0 6.995819e2
R50 VPWR VPWR.t1 3.537215e2
R51 VPWR VPWR.t2 6.995819e2
R52 VPWR VPWR.t3 2.577161e2
R53 VPWR VPWR.t4 6.901911e2
R54 VPWR VPWR.t5 6.964893e2
R55 VPWR VPWR.t6 6.964893e2
R56 VPWR VPWR.t7 6.901911e2
R57 VPWR.t0 VPWR.t1 2.083378e5
R58 VPWR.t0 VPWR.t2 5.530861e1
R59 VPWR.t0 VPWR.t3 3.356426e6
R60 VPWR.t0 VPWR.t4 1.804960e6
R61 VPWR.t0 VPWR.t5 5.026210e5
R62 VPWR.t0 VPWR.t6 5.026210e5
R63 VPWR.t0 VPWR.t7 1.804960e6
R64 VPWR.t1 VPWR.t2 2.083378e5
R65 VPWR.t1 VPWR.t3 1.725181e6
R66 VPWR.t1 VPWR.t4 9.776851e5
R67 VPWR.t1 VPWR.t5 5.042976e5
R68 VPWR.t1 VPWR.t6 5.042976e5
R69 VPWR.t1 VPWR.t7 9.776851e5
R70 VPWR.t2 VPWR.t3 3.356426e6
R71 VPWR.t2 VPWR.t4 1.804960e6
R72 VPWR.t2 VPWR.t5 5.026210e5
R73 VPWR.t2 VPWR.t6 5.026210e5
R74 VPWR.t2 VPWR.t7 1.804960e6
R75 VPWR.t3 VPWR.t4 3.567684e5
R76 VPWR.t3 VPWR.t5 2.413737e6
R77 VPWR.t3 VPWR.t6 2.413737e6
R78 VPWR.t3 VPWR.t7 3.567684e5
R79 VPWR.t4 VPWR.t5 6.992150e5
R80 VPWR.t4 VPWR.t6 6.992150e5
R81 VPWR.t4 VPWR.t7 5.533471e1
R82 VPWR.t5 VPWR.t6 5.531687e1
R83 VPWR.t5 VPWR.t7 6.992150e5
R84 VPWR.t6 VPWR.t7 6.992150e5
R85 Y Y.n5 2.296520e1
R86 Y Y.n6 1.102077e0
R87 Y Y.n9 1.889430e1
R88 Y.n0 Y.n2 2.020950e2
R89 Y.n0 Y.t0 2.659550e1
R90 Y.n0 Y.t9 2.659550e1
R91 Y.n1 Y.n2 2.561030e2
R92 Y.n1 Y.t3 2.659550e1
R93 Y.n1 Y.t5 2.659550e1
R94 Y.n2 Y.n6 1.392990e1
R95 Y.n3 Y.n5 2.436800e2
R96 Y.n3 Y.t7 2.659550e1
R97 Y.n3 Y.t8 2.659550e1
R98 Y.n4 Y.n5 2.052800e2
R99 Y.n4 Y.t10 2.659550e1
R100 Y.n4 Y.t11 2.659550e1
R101 Y.n7 Y.n9 2.418470e2
R102 Y.n7 Y.t1 2.492360e1
R103 Y.n7 Y.t6 2.492360e1
R104 Y.n8 Y.n9 1.850000e2
R105 Y.n8 Y.t2 2.492360e1
R106 Y.n8 Y.t4 2.492360e1
R107 a_27_47# a_27_47#.n2 9.917590e1
R108 a_27_47# a_27_47#.n5 4.727980e1
R109 a_27_47# a_27_47#.t0 1.725480e2
R110 a_27_47#.n0 a_27_47#.n5 8.834460e1
R111 a_27_47#.n0 a_27_47#.t3 2.492360e1
R112 a_27_47#.n0 a_27_47#.t4 2.492360e1
R113 a_27_47#.n2 a_27_47#.t1 2.492360e1
R114 a_27_47#.n2 a_27_47#.t2 2.492360e1
R115 a_27_47#.n3 a_27_47#.n4 1.850000e2
R116 a_27_47#.n3 a_27_47#.t5 2.492360e1
R117 a_27_47#.n3 a_27_47#.t6 2.492360e1
R118 a_27_47#.n4 a_27_47#.n5 5.535690e1
R119 a_27_47#.n4 a_27_47#.t7 1.830960e2
C0 A B 5.096000e-17
C1 A VGND 7.187070e-18
C2 A VNB 4.335474e-17
C3 A VPB 2.104879e-17
C4 A VPWR 1.597072e-17
C5 A Y 2.643500e-16
C6 A a_27_47# 6.635000e-17
C7 A.n0 VGND 3.389509e-18
C8 A.n0 VNB 2.044662e-17
C9 A.n0 VPB 9.926864e-18
C10 A.n0 VPWR 7.531984e-18
C11 A.n1 VGND 4.219377e-18
C12 A.n1 VNB 2.545265e-17
C13 A.n1 VPB 1.235730e-17
C14 A.n1 VPWR 9.376071e-18
C15 A.n2 VGND 4.456482e-18
C16 A.n2 VNB 2.688295e-17
C17 A.n2 VPB 1.305171e-17
C18 A.n2 VPWR 9.902954e-18
C19 A.n3 VGND 1.717505e-18
C20 A.n3 VNB 1.036055e-17
C21 A.n3 VPB 5.030062e-18
C22 A.n3 VPWR 3.816548e-18
C23 A.n4 VGND 3.626614e-18
C24 A.n4 VNB 2.187692e-17
C25 A.n4 VPB 1.062127e-17
C26 A.n4 VPWR 8.058866e-18
C27 A.n5 VGND 1.659729e-18
C28 A.n5 VNB 1.001202e-17
C29 A.n5 VPB 4.860853e-18
C30 A.n5 VPWR 3.688160e-18
C31 A.n6 VGND 1.377122e-18
C32 A.n6 VNB 8.307249e-18
C33 A.n6 VPB 4.033182e-18
C34 A.n6 VPWR 3.060167e-18
C35 A.t0 VGND 1.481904e-18
C36 A.t0 VNB 8.939324e-18
C37 A.t0 VPB 4.340055e-18
C38 A.t0 VPWR 3.293006e-18
C39 A.t1 VGND 1.481904e-18
C40 A.t1 VNB 8.939324e-18
C41 A.t1 VPB 4.340055e-18
C42 A.t1 VPWR 3.293006e-18
C43 A.t2 VGND 1.481904e-18
C44 A.t2 VNB 8.939324e-18
C45 A.t2 VPB 4.340055e-18
C46 A.t2 VPWR 3.293006e-18
C47 A.t3 VGND 1.481904e-18
C48 A.t3 VNB 8.939324e-18
C49 A.t3 VPB 4.340055e-18
C50 A.t3 VPWR 3.293006e-18
C51 A.t4 VGND 2.514744e-18
C52 A.t4 VNB 1.516975e-17
C53 A.t4 VPB 7.364936e-18
C54 A.t4 VPWR 5.588127e-18
C55 A.t5 VGND 2.514744e-18
C56 A.t5 VNB 1.516975e-17
C57 A.t5 VPB 7.364936e-18
C58 A.t5 VPWR 5.588127e-18
C59 A.t6 VGND 2.514744e-18
C60 A.t6 VNB 1.516975e-17
C61 A.t6 VPB 7.364936e-18
C62 A.t6 VPWR 5.588127e-18
C63 A.t7 VGND 2.514744e-18
C64 A.t7 VNB 1.516975e-17
C65 A.t7 VPB 7.364936e-18
C66 A.t7 VPWR 5.588127e-18
C67 B VGND 6.035354e-18
C68 B VNB 2.608342e-17
C69 B VPB 1.229567e-17
C70 B VPWR 9.754079e-18
C71 B Y 2.001000e-16
C72 B a_27_47# 2.037200e-16
C73 B.n0 VGND 1.886048e-18
C74 B.n0 VNB 8.151068e-18
C75 B.n0 VPB 3.842396e-18
C76 B.n0 VPWR 3.048150e-18
C77 B.n1 VGND 4.745295e-18
C78 B.n1 VNB 2.050808e-17
C79 B.n1 VPB 9.667465e-18
C80 B.n1 VPWR 7.669142e-18
C81 B.n10 VGND 1.802220e-18
C82 B.n10 VNB 7.788781e-18
C83 B.n10 VPB 3.671615e-18
C84 B.n10 VPWR 2.912670e-18
C85 B.n2 VGND 7.440403e-18
C86 B.n2 VNB 3.215572e-17
C87 B.n2 VPB 1.515814e-17
C88 B.n2 VPWR 1.202486e-17
C89 B.n3 VGND 2.386322e-18
C90 B.n3 VNB 1.031314e-17
C91 B.n3 VPB 4.861592e-18
C92 B.n3 VPWR 3.856672e-18
C93 B.n4 VGND 1.927958e-18
C94 B.n4 VNB 8.332193e-18
C95 B.n4 VPB 3.927778e-18
C96 B.n4 VPWR 3.115883e-18
C97 B.n5 VGND 2.323613e-18
C98 B.n5 VNB 1.004212e-17
C99 B.n5 VPB 4.733836e-18
C100 B.n5 VPWR 3.755324e-18
C101 B.n6 VGND 5.077239e-18
C102 B.n6 VNB 2.194266e-17
C103 B.n6 VPB 1.034373e-17
C104 B.n6 VPWR 8.205615e-18
C105 B.n7 VGND 2.323613e-18
C106 B.n7 VNB 1.004212e-17
C107 B.n7 VPB 4.733836e-18
C108 B.n7 VPWR 3.755324e-18
C109 B.n8 VGND 5.077239e-18
C110 B.n8 VNB 2.194266e-17
C111 B.n8 VPB 1.034373e-17
C112 B.n8 VPWR 8.205615e-18
C113 B.n9 VGND 2.323613e-18
C114 B.n9 VNB 1.004212e-17
C115 B.n9 VPB 4.733836e-18
C116 B.n9 VPWR 3.755324e-18
C117 B.t0 VGND 2.074651e-18
C118 B.t0 VNB 8.966167e-18
C119 B.t0 VPB 4.226632e-18
C120 B.t0 VPWR 3.352962e-18
C121 B.t1 VGND 2.074651e-18
C122 B.t1 VNB 8.966167e-18
C123 B.t1 VPB 4.226632e-18
C124 B.t1 VPWR 3.352962e-18
C125 B.t2 VGND 2.074651e-18
C126 B.t2 VNB 8.966167e-18
C127 B.t2 VPB 4.226632e-18
C128 B.t2 VPWR 3.352962e-18
C129 B.t3 VGND 2.074651e-18
C130 B.t3 VNB 8.966167e-18
C131 B.t3 VPB 4.226632e-18
C132 B.t3 VPWR 3.352962e-18
C133 B.t4 VGND 3.520620e-18
C134 B.t4 VNB 1.521531e-17
C135 B.t4 VPB 7.172466e-18
C136 B.t4 VPWR 5.689874e-18
C137 B.t5 VGND 3.520620e-18
C138 B.t5 VNB 1.521531e-17
C139 B.t5 VPB 7.172466e-18
C140 B.t5 VPWR 5.689874e-18
C141 B.t6 VGND 3.520620e-18
C142 B.t6 VNB 1.521531e-17
C143 B.t6 VPB 7.172466e-18
C144 B.t6 VPWR 5.689874e-18
C145 B.t7 VGND 3.520620e-18
C146 B.t7 VNB 1.521531e-17
C147 B.t7 VPB 7.172466e-18
C148 B.t7 VPWR 5.689874e-18
C149 VGND VNB 4.768100e-16
C150 VGND VPB 9.060000e-18
C151 VGND VPWR 8.405000e-17
C152 VGND Y 2.105200e-18
C153 VGND Y.n0 1.039492e-18
C154 VGND Y.n1 1.582126e-18
C155 VGND Y.n2 4.396030e-18
C156 VGND Y.n3 1.460809e-18
C157 VGND Y.n4 1.069486e-18
C158 VGND Y.n5 4.759978e-18
C159 VGND Y.n6 3.194938e-19
C160 VGND Y.n7 7.799573e-19
C161 VGND Y.n8 6.254461e-19
C162 VGND Y.n9 1.442182e-18
C163 VGND Y.t0 4.811132e-19
C164 VGND Y.t1 3.127239e-19
C165 VGND Y.t10 4.811132e-19
C166 VGND Y.t11 4.811132e-19
C167 VGND Y.t2 3.127239e-19
C168 VGND Y.t3 4.811132e-19
C169 VGND Y.t4 3.127239e-19
C170 VGND Y.t5 4.811132e-19
C171 VGND Y.t6 3.127239e-19
C172 VGND Y.t7 4.811132e-19
C173 VGND Y.t8 4.811132e-19
C174 VGND Y.t9 4.811132e-19
C175 VGND a_27_47# 1.281958e-16
C176 VGND a_27_47#.n0 1.987487e-17
C177 VGND a_27_47#.n2 2.263225e-17
C178 VGND a_27_47#.n3 1.987487e-17
C179 VGND a_27_47#.n4 8.671917e-17
C180 VGND a_27_47#.n5 5.277026e-17
C181 VGND a_27_47#.t0 4.545333e-17
C182 VGND a_27_47#.t1 9.937407e-18
C183 VGND a_27_47#.t2 9.937407e-18
C184 VGND a_27_47#.t3 9.937407e-18
C185 VGND a_27_47#.t4 9.937407e-18
C186 VGND a_27_47#.t5 9.937407e-18
C187 VGND a_27_47#.t6 9.937407e-18
C188 VGND a_27_47#.t7 4.675504e-17
C189 VNB VPB 8.705500e-16
C190 VNB VPWR 4.389200e-16
C191 VNB Y 2.474548e-18
C192 VNB Y.n0 1.221866e-18
C193 VNB Y.n1 1.859704e-18
C194 VNB Y.n2 5.167294e-18
C195 VNB Y.n3 1.717102e-18
C196 VNB Y.n4 1.257123e-18
C197 VNB Y.n5 5.595096e-18
C198 VNB Y.n6 3.755476e-19
C199 VNB Y.n7 9.167975e-19
C200 VNB Y.n8 7.351779e-19
C201 VNB Y.n9 1.695206e-18
C202 VNB Y.t0 5.655224e-19
C203 VNB Y.t1 3.675900e-19
C204 VNB Y.t10 5.655224e-19
C205 VNB Y.t11 5.655224e-19
C206 VNB Y.t2 3.675900e-19
C207 VNB Y.t3 5.655224e-19
C208 VNB Y.t4 3.675900e-19
C209 VNB Y.t5 5.655224e-19
C210 VNB Y.t6 3.675900e-19
C211 VNB Y.t7 5.655224e-19
C212 VNB Y.t8 5.655224e-19
C213 VNB Y.t9 5.655224e-19
C214 VNB a_27_47# 1.756540e-17
C215 VNB a_27_47#.n0 2.723257e-18
C216 VNB a_27_47#.n2 3.101073e-18
C217 VNB a_27_47#.n3 2.723257e-18
C218 VNB a_27_47#.n4 1.188227e-17
C219 VNB a_27_47#.n5 7.230587e-18
C220 VNB a_27_47#.t0 6.228021e-18
C221 VNB a_27_47#.t1 1.361625e-18
C222 VNB a_27_47#.t2 1.361625e-18
C223 VNB a_27_47#.t3 1.361625e-18
C224 VNB a_27_47#.t4 1.361625e-18
C225 VNB a_27_47#.t5 1.361625e-18
C226 VNB a_27_47#.t6 1.361625e-18
C227 VNB a_27_47#.t7 6.406382e-18
C228 VPB VPWR 1.324900e-16
C229 VPB Y 1.693201e-18
C230 VPB Y.n0 8.360578e-19
C231 VPB Y.n1 1.272496e-18
C232 VPB Y.n2 3.535704e-18
C233 VPB Y.n3 1.174921e-18
C234 VPB Y.n4 8.601823e-19
C235 VPB Y.n5 3.828427e-18
C236 VPB Y.n6 2.569672e-19
C237 VPB Y.n7 6.273157e-19
C238 VPB Y.n8 5.030431e-19
C239 VPB Y.n9 1.159940e-18
C240 VPB Y.t0 3.869569e-19
C241 VPB Y.t1 2.515223e-19
C242 VPB Y.t10 3.869569e-19
C243 VPB Y.t11 3.869569e-19
C244 VPB Y.t2 2.515223e-19
C245 VPB Y.t3 3.869569e-19
C246 VPB Y.t4 2.515223e-19
C247 VPB Y.t5 3.869569e-19
C248 VPB Y.t6 2.515223e-19
C249 VPB Y.t7 3.869569e-19
C250 VPB Y.t8 3.869569e-19
C251 VPB Y.t9 3.869569e-19
C252 VPWR Y 6.234308e-17
C253 VPWR Y.n0 3.078335e-17
C254 VPWR Y.n1 4.685287e-17
C255 VPWR Y.n2 1.301834e-16
C256 VPWR Y.n3 4.326019e-17
C257 VPWR Y.n4 3.167161e-17
C258 VPWR Y.n5 1.409613e-16
C259 VPWR Y.n6 9.461443e-18
C260 VPWR Y.n7 2.309754e-17
C261 VPWR Y.n8 1.852187e-17
C262 VPWR Y.n9 4.270857e-17
C263 VPWR Y.t0 1.424762e-17
C264 VPWR Y.t1 9.260961e-18
C265 VPWR Y.t10 1.424762e-17
C266 VPWR Y.t11 1.424762e-17
C267 VPWR Y.t2 9.260961e-18
C268 VPWR Y.t3 1.424762e-17
C269 VPWR Y.t4 9.260961e-18
C270 VPWR Y.t5 1.424762e-17
C271 VPWR Y.t6 9.260961e-18
C272 VPWR Y.t7 1.424762e-17
C273 VPWR Y.t8 1.424762e-17
C274 VPWR Y.t9 1.424762e-17
C275 VPWR a_27_47# 1.918015e-18
C276 VPWR a_27_47#.n0 2.973600e-19
C277 VPWR a_27_47#.n2 3.386148e-19
C278 VPWR a_27_47#.n3 2.973600e-19
C279 VPWR a_27_47#.n4 1.297458e-18
C280 VPWR a_27_47#.n5 7.895280e-19
C281 VPWR a_27_47#.t0 6.800550e-19
C282 VPWR a_27_47#.t1 1.486796e-19
C283 VPWR a_27_47#.t2 1.486796e-19
C284 VPWR a_27_47#.t3 1.486796e-19
C285 VPWR a_27_47#.t4 1.486796e-19
C286 VPWR a_27_47#.t5 1.486796e-19
C287 VPWR a_27_47#.t6 1.486796e-19
C288 VPWR a_27_47#.t7 6.995307e-19
C289 Y a_27_47# 1.757200e-16
.ends
