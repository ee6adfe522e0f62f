* riage RC netlist of sky130_fd_sc_hd__a2bb2oi_1: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__a2bb2oi_1 A1_N A2_N B1 B2 VGND VNB VPB VPWR Y
X0 a_109_47#.t2 A2_N.t1 a_109_297#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15 sa=0.62 sb=0.26 sd=0 nrd=0 nrs=0
X1 a_397_297# B1.t1 VPWR.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=1.18 sb=0.26 sd=0 nrd=0 nrs=0
X2 VPWR.t0 B2.t1 a_397_297#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.76 sb=0.68 sd=0 nrd=0 nrs=0
X3 VGND.t2 A2_N.t0 a_109_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.28275 pd=1.52 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=2.12 sd=0 nrd=0 nrs=0
X4 a_397_297#.t0 a_109_47#.t4 Y.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.34 ps=2.68 w=1 l=0.15 sa=0.34 sb=1.1 sd=0 nrd=0 nrs=0
X5 a_481_47# B2.t0 Y.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.12 sb=0.68 sd=0 nrd=0 nrs=0
X6 Y.t0 a_109_47#.t3 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.28275 ps=1.52 w=0.65 l=0.15 sa=1.7 sb=1.1 sd=0 nrd=0 nrs=0
X7 VGND.t3 B1.t0 a_481_47#.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.54 sb=0.26 sd=0 nrd=0 nrs=0
X8 a_109_297# A1_N.t1 VPWR.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.62 sd=0 nrd=0 nrs=0
X9 a_109_47#.t0 A1_N.t0 VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=2.54 sd=0 nrd=0 nrs=0
R0 A1_N A1_N.n1 1.595275e0
R1 A1_N.n0 A1_N.n1 1.520000e2
R2 A1_N.n0 A1_N.t0 1.692370e2
R3 A1_N.n0 A1_N.t1 2.415360e2
R4 A2_N A2_N.n0 1.606950e2
R5 A2_N.n0 A2_N.t0 1.692370e2
R6 A2_N.n0 A2_N.t1 2.415360e2
R7 B1 B1.n0 1.544290e2
R8 B1.n0 B1.t0 1.642510e2
R9 B1.n0 B1.t1 2.365520e2
R10 B2 B2.n1 1.617127e0
R11 B2.n0 B2.n1 1.520000e2
R12 B2.n0 B2.t0 1.692370e2
R13 B2.n0 B2.t1 2.415360e2
R14 VGND VGND.t0 3.467303e2
R15 VGND VGND.t1 1.522185e2
R16 VGND VGND.t2 1.797896e2
R17 VGND VGND.t3 1.579417e2
R18 VGND.t0 VGND.t1 4.296782e5
R19 VGND.t0 VGND.t2 2.132431e2
R20 VGND.t0 VGND.t3 1.418813e5
R21 VGND.t1 VGND.t2 1.766029e5
R22 VGND.t1 VGND.t3 7.340850e5
R23 VGND.t2 VGND.t3 8.133011e4
R24 VPWR VPWR.t0 1.246655e3
R25 VPWR VPWR.t1 3.341870e2
R26 VPWR VPWR.t2 1.246655e3
R27 VPWR.t0 VPWR.t2 5.435049e1
R28 Y Y.n0 2.580640e0
R29 Y Y.n1 6.024030e0
R30 Y Y.n3 4.019100e0
R31 Y.n0 Y.n1 3.361410e0
R32 Y.n0 Y.t2 3.233730e2
R33 Y.n1 Y.n3 9.974770e1
R34 Y.n2 Y.n3 1.850000e2
R35 Y.n2 Y.t0 2.492360e1
R36 Y.n2 Y.t1 2.492360e1
R37 a_109_297# a_109_297#.t1 4.137050e1
R38 a_109_47# a_109_47#.n0 2.787410e2
R39 a_109_47# a_109_47#.n1 2.126150e2
R40 a_109_47# a_109_47#.t2 2.763340e2
R41 a_109_47#.n0 a_109_47#.t0 2.492360e1
R42 a_109_47#.n0 a_109_47#.t1 2.492360e1
R43 a_109_47#.n1 a_109_47#.t3 1.397800e2
R44 a_109_47#.n1 a_109_47#.t4 2.120810e2
R45 a_397_297# a_397_297#.n0 9.845960e2
R46 a_397_297#.n0 a_397_297#.t0 2.659550e1
R47 a_397_297#.n0 a_397_297#.t1 2.659550e1
R48 a_481_47# a_481_47#.t1 4.984670e1
C0 A1_N A2_N 8.416000e-17
C1 A1_N VGND 1.444368e-17
C2 A1_N VNB 3.156017e-17
C3 A1_N VPB 9.699537e-18
C4 A1_N VPWR 1.461385e-17
C5 A1_N a_109_47# 2.247000e-17
C6 A1_N.n0 VGND 1.326535e-17
C7 A1_N.n0 VNB 2.898544e-17
C8 A1_N.n0 VPB 8.908234e-18
C9 A1_N.n0 VPWR 1.342163e-17
C10 A1_N.n1 VGND 5.456503e-18
C11 A1_N.n1 VNB 1.192273e-17
C12 A1_N.n1 VPB 3.664270e-18
C13 A1_N.n1 VPWR 5.520789e-18
C14 A1_N.t0 VGND 6.196509e-18
C15 A1_N.t0 VNB 1.353968e-17
C16 A1_N.t0 VPB 4.161215e-18
C17 A1_N.t0 VPWR 6.269513e-18
C18 A1_N.t1 VGND 9.867956e-18
C19 A1_N.t1 VNB 2.156197e-17
C20 A1_N.t1 VPB 6.626744e-18
C21 A1_N.t1 VPWR 9.984214e-18
C22 A2_N VGND 5.247544e-18
C23 A2_N VNB 1.784445e-17
C24 A2_N VPB 8.625563e-18
C25 A2_N VPWR 5.577789e-18
C26 A2_N a_109_47# 1.481200e-16
C27 A2_N.n0 VGND 6.186036e-18
C28 A2_N.n0 VNB 2.103582e-17
C29 A2_N.n0 VPB 1.016819e-17
C30 A2_N.n0 VPWR 6.575344e-18
C31 A2_N.t0 VGND 2.822144e-18
C32 A2_N.t0 VNB 9.596794e-18
C33 A2_N.t0 VPB 4.638852e-18
C34 A2_N.t0 VPWR 2.999751e-18
C35 A2_N.t1 VGND 4.494276e-18
C36 A2_N.t1 VNB 1.528294e-17
C37 A2_N.t1 VPB 7.387392e-18
C38 A2_N.t1 VPWR 4.777116e-18
C39 B1 B2 1.184500e-16
C40 B1 VGND 1.586143e-17
C41 B1 VNB 3.692497e-17
C42 B1 VPB 1.161029e-17
C43 B1 VPWR 5.950937e-18
C44 B1 Y 1.120000e-18
C45 B1 a_397_297# 4.392000e-17
C46 B1.n0 VGND 1.560938e-17
C47 B1.n0 VNB 3.633819e-17
C48 B1.n0 VPB 1.142579e-17
C49 B1.n0 VPWR 5.856370e-18
C50 B1.t0 VGND 6.316737e-18
C51 B1.t0 VNB 1.470518e-17
C52 B1.t0 VPB 4.623740e-18
C53 B1.t0 VPWR 2.369931e-18
C54 B1.t1 VGND 1.008245e-17
C55 B1.t1 VNB 2.347166e-17
C56 B1.t1 VPB 7.380178e-18
C57 B1.t1 VPWR 3.782762e-18
C58 B2 VGND 2.678184e-17
C59 B2 VNB 2.506800e-17
C60 B2 VPB 1.075697e-17
C61 B2 VPWR 7.755757e-18
C62 B2 Y 7.931000e-17
C63 B2 a_109_47# 5.803000e-17
C64 B2 a_397_297# 4.577000e-17
C65 B2 a_481_47# 7.320000e-18
C66 B2.n0 VGND 1.568364e-17
C67 B2.n0 VNB 1.467999e-17
C68 B2.n0 VPB 6.299355e-18
C69 B2.n0 VPWR 4.541826e-18
C70 B2.n1 VGND 6.361486e-18
C71 B2.n1 VNB 5.954396e-18
C72 B2.n1 VPB 2.555100e-18
C73 B2.n1 VPWR 1.842223e-18
C74 B2.t0 VGND 7.326139e-18
C75 B2.t0 VNB 6.857318e-18
C76 B2.t0 VPB 2.942554e-18
C77 B2.t0 VPWR 2.121577e-18
C78 B2.t1 VGND 1.166689e-17
C79 B2.t1 VNB 1.092029e-17
C80 B2.t1 VPB 4.686024e-18
C81 B2.t1 VPWR 3.378617e-18
C82 VGND VNB 4.354200e-16
C83 VGND VPB 8.740000e-18
C84 VGND VPWR 6.807000e-17
C85 VGND Y 2.289426e-17
C86 VGND Y.n0 2.473910e-18
C87 VGND Y.n1 1.328184e-17
C88 VGND Y.n2 7.181736e-18
C89 VGND Y.n3 1.938078e-17
C90 VGND Y.t0 3.590858e-18
C91 VGND Y.t1 3.590858e-18
C92 VGND Y.t2 2.574576e-17
C93 VGND a_109_297# 9.800000e-19
C94 VGND a_109_297#.t1 9.800000e-19
C95 VGND a_109_47# 7.610609e-17
C96 VGND a_109_47#.n0 1.691561e-17
C97 VGND a_109_47#.n1 2.970598e-17
C98 VGND a_109_47#.t0 5.064862e-18
C99 VGND a_109_47#.t1 5.064862e-18
C100 VGND a_109_47#.t2 3.645881e-17
C101 VGND a_109_47#.t3 7.142754e-18
C102 VGND a_109_47#.t4 1.212103e-17
C103 VGND a_397_297# 4.687535e-18
C104 VGND a_397_297#.n0 2.586515e-18
C105 VGND a_397_297#.t0 5.979752e-19
C106 VGND a_397_297#.t1 5.979752e-19
C107 VGND a_481_47# 3.300000e-18
C108 VGND a_481_47#.t1 3.300000e-18
C109 VNB VPB 6.933600e-16
C110 VNB VPWR 3.440300e-16
C111 VNB Y 2.048213e-18
C112 VNB Y.n0 2.213259e-19
C113 VNB Y.n1 1.188247e-18
C114 VNB Y.n2 6.425071e-19
C115 VNB Y.n3 1.733883e-18
C116 VNB Y.t0 3.212527e-19
C117 VNB Y.t1 3.212527e-19
C118 VNB Y.t2 2.303319e-18
C119 VNB a_109_47# 4.468378e-17
C120 VNB a_109_47#.n0 9.931575e-18
C121 VNB a_109_47#.n1 1.744112e-17
C122 VNB a_109_47#.t0 2.973706e-18
C123 VNB a_109_47#.t1 2.973706e-18
C124 VNB a_109_47#.t2 2.140587e-17
C125 VNB a_109_47#.t3 4.193688e-18
C126 VNB a_109_47#.t4 7.116558e-18
C127 VNB a_397_297# 1.454962e-17
C128 VNB a_397_297#.n0 8.028273e-18
C129 VNB a_397_297#.t0 1.856053e-18
C130 VNB a_397_297#.t1 1.856053e-18
C131 VPB VPWR 8.686000e-17
C132 VPB Y 2.619753e-18
C133 VPB Y.n0 2.830855e-19
C134 VPB Y.n1 1.519819e-18
C135 VPB Y.n2 8.217943e-19
C136 VPB Y.n3 2.217711e-18
C137 VPB Y.t0 4.108961e-19
C138 VPB Y.t1 4.108961e-19
C139 VPB Y.t2 2.946045e-18
C140 VPB a_109_47# 2.674892e-17
C141 VPB a_109_47#.n0 5.945311e-18
C142 VPB a_109_47#.n1 1.044073e-17
C143 VPB a_109_47#.t0 1.780141e-18
C144 VPB a_109_47#.t1 1.780141e-18
C145 VPB a_109_47#.t2 1.281414e-17
C146 VPB a_109_47#.t3 2.510456e-18
C147 VPB a_109_47#.t4 4.260165e-18
C148 VPB a_397_297# 5.595157e-18
C149 VPB a_397_297#.n0 3.087328e-18
C150 VPB a_397_297#.t0 7.137579e-19
C151 VPB a_397_297#.t1 7.137579e-19
C152 VPWR Y 1.390125e-17
C153 VPWR Y.n0 1.502143e-18
C154 VPWR Y.n1 8.064652e-18
C155 VPWR Y.n2 4.360706e-18
C156 VPWR Y.n3 1.176789e-17
C157 VPWR Y.t0 2.180347e-18
C158 VPWR Y.t1 2.180347e-18
C159 VPWR Y.t2 1.563266e-17
C160 VPWR a_109_297# 6.010000e-18
C161 VPWR a_109_297#.t1 6.010000e-18
C162 VPWR a_109_47# 3.890055e-17
C163 VPWR a_109_47#.n0 8.646175e-18
C164 VPWR a_109_47#.n1 1.518379e-17
C165 VPWR a_109_47#.t0 2.588833e-18
C166 VPWR a_109_47#.t1 2.588833e-18
C167 VPWR a_109_47#.t2 1.863540e-17
C168 VPWR a_109_47#.t3 3.650917e-18
C169 VPWR a_109_47#.t4 6.195493e-18
C170 VPWR a_397_297# 9.649017e-17
C171 VPWR a_397_297#.n0 5.324189e-17
C172 VPWR a_397_297#.t0 1.230897e-17
C173 VPWR a_397_297#.t1 1.230897e-17
C174 Y a_109_47# 1.927000e-16
C175 Y a_397_297# 6.055000e-17
C176 Y a_481_47# 1.720000e-18
C177 a_109_297# a_109_47# 7.650000e-18
C178 a_109_47# a_397_297# 6.470000e-18
.ends
