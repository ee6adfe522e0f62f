* riage RC netlist of sky130_fd_sc_hd__mux2_1: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 VPWR.t0 a_505_21#.t3 a_535_374# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0693 pd=0.75 as=0.0441 ps=0.63 w=0.42 l=0.15 sa=2.75 sb=0.76 sd=0 nrd=0 nrs=0
X1 a_505_21#.t1 S.t2 VPWR.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1176 pd=1.4 as=0.0693 ps=0.75 w=0.42 l=0.15 sa=3.23 sb=0.28 sd=0 nrd=0 nrs=0
X2 a_218_374#.t1 S.t3 VPWR.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07665 pd=0.785 as=0.15835 ps=1.395 w=0.42 l=0.15 sa=0.805 sb=2.705 sd=0 nrd=0 nrs=0
X3 VGND.t2 a_505_21#.t2 a_439_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1449 pd=1.11 as=0.0693 ps=0.75 w=0.42 l=0.15 sa=2.39 sb=1.1 sd=0 nrd=0 nrs=0
X4 a_76_199#.t1 A0.t1 a_218_374# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1932 pd=1.34 as=0.07665 ps=0.785 w=0.42 l=0.15 sa=1.32 sb=2.19 sd=0 nrd=0 nrs=0
X5 a_505_21#.t0 S.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1449 ps=1.11 w=0.42 l=0.15 sa=3.23 sb=0.26 sd=0 nrd=0 nrs=0
X6 a_439_47#.t1 A0.t0 a_76_199#.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.09975 ps=0.895 w=0.42 l=0.15 sa=1.91 sb=1.58 sd=0 nrd=0 nrs=0
X7 a_535_374#.t1 A1.t1 a_76_199#.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.1932 ps=1.34 w=0.42 l=0.15 sa=2.39 sb=1.12 sd=0 nrd=0 nrs=0
X8 a_76_199#.t3 A1.t0 a_218_47# VNB sky130_fd_pr__nfet_01v8 ad=0.09975 pd=0.895 as=0.0693 ps=0.75 w=0.42 l=0.15 sa=1.285 sb=2.205 sd=0 nrd=0 nrs=0
X9 a_218_47#.t1 S.t1 VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.11285 ps=1.045 w=0.42 l=0.15 sa=0.805 sb=2.685 sd=0 nrd=0 nrs=0
X10 VPWR.t1 a_76_199#.t5 X.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15835 pd=1.395 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.463312 sd=0 nrd=0 nrs=0
X11 VGND.t3 a_76_199#.t4 X.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.11285 pd=1.045 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.723872 sd=0 nrd=0 nrs=0
R0 A0 A0.n0 1.540970e2
R1 A0.n0 A0.t0 1.483500e2
R2 A0.n0 A0.t1 4.712890e2
R3 A1 A1.n0 2.964260e1
R4 A1.n0 A1.t0 4.144320e2
R5 A1.n0 A1.t1 3.003490e2
R6 S S.n0 1.526740e2
R7 S S.n1 4.280050e2
R8 S.n0 S.t0 3.299020e2
R9 S.n0 S.t2 1.483500e2
R10 S.n1 S.t1 2.061900e2
R11 S.n1 S.t3 2.720620e2
R12 VGND VGND.t0 2.182891e2
R13 VGND VGND.t1 8.817014e2
R14 VGND VGND.t2 2.825200e2
R15 VGND VGND.t3 3.018175e2
R16 VGND.t0 VGND.t1 1.297814e6
R17 VGND.t0 VGND.t2 2.742636e2
R18 VGND.t0 VGND.t3 4.442580e5
R19 VGND.t1 VGND.t2 1.674576e6
R20 VGND.t1 VGND.t3 1.089017e2
R21 VGND.t2 VGND.t3 5.732283e5
R22 VPWR VPWR.t0 1.551077e3
R23 VPWR VPWR.t1 3.276160e2
R24 VPWR VPWR.t2 1.407306e3
R25 VPWR VPWR.t3 1.215711e3
R26 VPWR.t0 VPWR.t1 3.499414e6
R27 VPWR.t0 VPWR.t2 1.503207e7
R28 VPWR.t0 VPWR.t3 1.639646e2
R29 VPWR.t1 VPWR.t2 1.669104e2
R30 VPWR.t1 VPWR.t3 2.742788e6
R31 VPWR.t2 VPWR.t3 1.178191e7
R32 X X.n0 3.020462e0
R33 X X.n1 2.510300e0
R34 X X.n2 5.932160e2
R35 X X.n3 4.776620e0
R36 X.n0 X.n2 5.850000e2
R37 X.n1 X.n3 7.432070e1
R38 X.n1 X.t0 2.099230e2
R39 X.n2 X.n3 5.850000e2
R40 X.n2 X.t1 2.659550e1
R41 a_218_374# a_218_374#.t1 1.712020e2
R42 a_218_47# a_218_47#.t1 9.428620e1
R43 a_439_47# a_439_47#.t1 9.428620e1
R44 a_505_21# a_505_21#.n0 2.020710e2
R45 a_505_21# a_505_21#.t0 2.465600e2
R46 a_505_21# a_505_21#.t1 7.034710e2
R47 a_505_21#.n0 a_505_21#.t2 2.095970e2
R48 a_505_21#.n0 a_505_21#.t3 3.298050e2
R49 a_535_374# a_535_374#.t1 9.850050e1
R50 a_76_199# a_76_199#.n0 2.064030e2
R51 a_76_199# a_76_199#.n1 2.235300e2
R52 a_76_199# a_76_199#.n3 3.900170e2
R53 a_76_199#.n0 a_76_199#.t0 9.428620e1
R54 a_76_199#.n0 a_76_199#.t3 4.142910e1
R55 a_76_199#.n1 a_76_199#.t4 1.692370e2
R56 a_76_199#.n1 a_76_199#.t5 2.415360e2
R57 a_76_199#.n3 a_76_199#.t1 1.944900e2
R58 a_76_199#.n3 a_76_199#.t2 2.145200e2
C0 A0 A1 2.668000e-16
C1 A0 S 3.411000e-17
C2 A0 VGND 1.951642e-17
C3 A0 VNB 4.456294e-17
C4 A0 VPB 4.704774e-17
C5 A0 VPWR 3.230670e-18
C6 A0 a_439_47# 3.690000e-18
C7 A0 a_505_21# 3.829000e-17
C8 A0 a_76_199# 5.456000e-17
C9 A0.n0 VGND 1.320661e-17
C10 A0.n0 VNB 3.015540e-17
C11 A0.n0 VPB 3.183684e-17
C12 A0.n0 VPWR 2.186169e-18
C13 A0.t0 VGND 3.066901e-18
C14 A0.t0 VNB 7.002826e-18
C15 A0.t0 VPB 7.393298e-18
C16 A0.t0 VPWR 5.076824e-19
C17 A0.t1 VGND 8.430061e-18
C18 A0.t1 VNB 1.924883e-17
C19 A0.t1 VPB 2.032213e-17
C20 A0.t1 VPWR 1.395478e-18
C21 A1 S 8.722000e-17
C22 A1 VGND 1.658153e-17
C23 A1 VNB 2.324308e-17
C24 A1 VPB 1.592590e-17
C25 A1 VPWR 2.493149e-18
C26 A1 a_439_47# 4.980000e-18
C27 A1 a_505_21# 9.927000e-17
C28 A1 a_76_199# 1.866700e-16
C29 A1.n0 VGND 3.449311e-17
C30 A1.n0 VNB 4.835056e-17
C31 A1.n0 VPB 3.312926e-17
C32 A1.n0 VPWR 5.186282e-18
C33 A1.t0 VGND 1.607998e-17
C34 A1.t0 VNB 2.254004e-17
C35 A1.t0 VPB 1.544418e-17
C36 A1.t0 VPWR 2.417738e-18
C37 A1.t1 VGND 8.465387e-18
C38 A1.t1 VNB 1.186632e-17
C39 A1.t1 VPB 8.130667e-18
C40 A1.t1 VPWR 1.272831e-18
C41 S VGND 1.636359e-17
C42 S VNB 8.176041e-17
C43 S VPB 7.034864e-17
C44 S VPWR 1.636523e-16
C45 S X 8.500000e-18
C46 S a_218_374# 6.880000e-18
C47 S a_505_21# 1.975100e-16
C48 S a_535_374# 5.260000e-18
C49 S a_76_199# 3.181600e-16
C50 S.n0 VGND 4.647066e-18
C51 S.n0 VNB 2.321899e-17
C52 S.n0 VPB 1.997818e-17
C53 S.n0 VPWR 4.647533e-17
C54 S.n1 VGND 1.111945e-17
C55 S.n1 VNB 5.555818e-17
C56 S.n1 VPB 4.780360e-17
C57 S.n1 VPWR 1.112057e-16
C58 S.t0 VGND 2.486044e-18
C59 S.t0 VNB 1.242148e-17
C60 S.t0 VPB 1.068774e-17
C61 S.t0 VPWR 2.486294e-17
C62 S.t1 VGND 1.714442e-18
C63 S.t1 VNB 8.566183e-18
C64 S.t1 VPB 7.370551e-18
C65 S.t1 VPWR 1.714614e-17
C66 S.t2 VGND 1.366678e-18
C67 S.t2 VNB 6.828583e-18
C68 S.t2 VPB 5.875478e-18
C69 S.t2 VPWR 1.366815e-17
C70 S.t3 VGND 2.122727e-18
C71 S.t3 VNB 1.060617e-17
C72 S.t3 VPB 9.125808e-18
C73 S.t3 VPWR 2.122940e-17
C74 VGND VNB 4.929300e-16
C75 VGND VPB 1.346000e-17
C76 VGND VPWR 8.036000e-17
C77 VGND X 1.412226e-17
C78 VGND X.n0 3.344449e-18
C79 VGND X.n1 8.847640e-18
C80 VGND X.n2 1.137309e-17
C81 VGND X.n3 8.810539e-18
C82 VGND X.t0 9.056272e-18
C83 VGND X.t1 3.965749e-18
C84 VGND a_218_47# 2.455000e-18
C85 VGND a_218_47#.t1 2.455000e-18
C86 VGND a_439_47# 1.795000e-18
C87 VGND a_439_47#.t1 1.795000e-18
C88 VGND a_505_21# 7.061207e-17
C89 VGND a_505_21#.n0 1.991049e-17
C90 VGND a_505_21#.t0 9.234461e-18
C91 VGND a_505_21#.t1 1.216970e-17
C92 VGND a_505_21#.t2 5.841068e-18
C93 VGND a_505_21#.t3 7.892203e-18
C94 VGND a_76_199# 6.365685e-17
C95 VGND a_76_199#.n0 1.030773e-17
C96 VGND a_76_199#.n1 1.825735e-17
C97 VGND a_76_199#.n3 2.277356e-17
C98 VGND a_76_199#.t0 6.247445e-18
C99 VGND a_76_199#.t1 9.419670e-18
C100 VGND a_76_199#.t2 1.018791e-17
C101 VGND a_76_199#.t3 2.745095e-18
C102 VGND a_76_199#.t4 6.439487e-18
C103 VGND a_76_199#.t5 1.025491e-17
C104 VNB VPB 8.705500e-16
C105 VNB VPWR 4.018400e-16
C106 VNB X 2.156302e-17
C107 VNB X.n0 5.106578e-18
C108 VNB X.n1 1.350930e-17
C109 VNB X.n2 1.736536e-17
C110 VNB X.n3 1.345265e-17
C111 VNB X.t0 1.382786e-17
C112 VNB X.t1 6.055229e-18
C113 VNB a_505_21# 1.192864e-16
C114 VNB a_505_21#.n0 3.363520e-17
C115 VNB a_505_21#.t0 1.559996e-17
C116 VNB a_505_21#.t1 2.055853e-17
C117 VNB a_505_21#.t2 9.867435e-18
C118 VNB a_505_21#.t3 1.333246e-17
C119 VNB a_76_199# 4.103204e-17
C120 VNB a_76_199#.n0 6.644176e-18
C121 VNB a_76_199#.n1 1.176835e-17
C122 VNB a_76_199#.n3 1.467942e-17
C123 VNB a_76_199#.t0 4.026989e-18
C124 VNB a_76_199#.t1 6.071747e-18
C125 VNB a_76_199#.t2 6.566940e-18
C126 VNB a_76_199#.t3 1.769438e-18
C127 VNB a_76_199#.t4 4.150776e-18
C128 VNB a_76_199#.t5 6.610124e-18
C129 VPB VPWR 1.265300e-16
C130 VPB X 2.859094e-18
C131 VPB X.n0 6.770935e-19
C132 VPB X.n1 1.791231e-18
C133 VPB X.n2 2.302515e-18
C134 VPB X.n3 1.783720e-18
C135 VPB X.t0 1.833469e-18
C136 VPB X.t1 8.028776e-19
C137 VPB a_505_21# 4.410023e-17
C138 VPB a_505_21#.n0 1.243495e-17
C139 VPB a_505_21#.t0 5.767313e-18
C140 VPB a_505_21#.t1 7.600496e-18
C141 VPB a_505_21#.t2 3.647994e-18
C142 VPB a_505_21#.t3 4.929016e-18
C143 VPB a_76_199# 1.997592e-17
C144 VPB a_76_199#.n0 3.234631e-18
C145 VPB a_76_199#.n1 5.729269e-18
C146 VPB a_76_199#.n3 7.146483e-18
C147 VPB a_76_199#.t0 1.960487e-18
C148 VPB a_76_199#.t1 2.955951e-18
C149 VPB a_76_199#.t2 3.197029e-18
C150 VPB a_76_199#.t3 8.614277e-19
C151 VPB a_76_199#.t4 2.020751e-18
C152 VPB a_76_199#.t5 3.218053e-18
C153 VPWR X 3.035385e-17
C154 VPWR X.n0 7.188430e-18
C155 VPWR X.n1 1.901678e-17
C156 VPWR X.n2 2.444488e-17
C157 VPWR X.n3 1.893703e-17
C158 VPWR X.t0 1.946520e-17
C159 VPWR X.t1 8.523828e-18
C160 VPWR a_218_374# 8.850000e-19
C161 VPWR a_218_374#.t1 8.850000e-19
C162 VPWR a_505_21# 4.746057e-17
C163 VPWR a_505_21#.n0 1.338246e-17
C164 VPWR a_505_21#.t0 6.206769e-18
C165 VPWR a_505_21#.t1 8.179637e-18
C166 VPWR a_505_21#.t2 3.925963e-18
C167 VPWR a_505_21#.t3 5.304595e-18
C168 VPWR a_76_199# 2.297429e-17
C169 VPWR a_76_199#.n0 3.720147e-18
C170 VPWR a_76_199#.n1 6.589229e-18
C171 VPWR a_76_199#.n3 8.219166e-18
C172 VPWR a_76_199#.t0 2.254755e-18
C173 VPWR a_76_199#.t1 3.399638e-18
C174 VPWR a_76_199#.t2 3.676902e-18
C175 VPWR a_76_199#.t3 9.907275e-19
C176 VPWR a_76_199#.t4 2.324065e-18
C177 VPWR a_76_199#.t5 3.701081e-18
C178 X a_76_199# 7.897000e-17
C179 a_218_374# a_76_199# 5.570000e-18
C180 a_218_47# a_76_199# 7.830000e-18
.ends
