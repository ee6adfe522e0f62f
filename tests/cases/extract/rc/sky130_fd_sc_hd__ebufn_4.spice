* riage RC netlist of sky130_fd_sc_hd__ebufn_4: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z
X0 a_214_47#.t1 TE_B.t5 VPWR.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1875 ps=1.375 w=1 l=0.15 sa=0.785 sb=0.26 sd=0 nrd=0 nrs=0
X1 Z.t3 a_27_47#.t9 a_320_309#.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.37525 ps=1.755 w=1 l=0.15 sa=2.120533 sb=1.54 sd=0 nrd=0 nrs=0
X2 VGND.t4 a_214_47#.t5 a_393_47#.t4 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=3.34 sd=0 nrd=0 nrs=0
X3 a_320_309#.t7 TE_B.t1 VPWR.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.37525 pd=1.755 as=0.1269 ps=1.21 w=0.94 l=0.15 sa=1.52 sb=2.445 sd=0 nrd=0 nrs=0
X4 VGND.t5 a_214_47#.t3 a_393_47#.t5 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.1 sb=2.5 sd=0 nrd=0 nrs=0
X5 VPWR.t4 TE_B.t2 a_320_309#.t6 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 sa=1.1 sb=2.865 sd=0 nrd=0 nrs=0
X6 a_320_309#.t5 TE_B.t3 VPWR.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.1269 ps=1.21 w=0.94 l=0.15 sa=0.68 sb=3.285 sd=0 nrd=0 nrs=0
X7 a_393_47#.t0 a_214_47#.t4 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=2.92 sd=0 nrd=0 nrs=0
X8 Z.t6 a_27_47#.t5 a_393_47#.t6 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.12675 ps=1.04 w=0.65 l=0.15 sa=2.06 sb=1.54 sd=0 nrd=0 nrs=0
X9 VPWR.t0 TE_B.t4 a_320_309#.t4 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1269 pd=1.21 as=0.2444 ps=2.4 w=0.94 l=0.15 sa=0.26 sb=3.705 sd=0 nrd=0 nrs=0
X10 a_393_47#.t1 a_214_47#.t2 VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.12675 pd=1.04 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.52 sb=2.08 sd=0 nrd=0 nrs=0
X11 Z.t5 a_27_47#.t3 a_393_47#.t3 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.9 sb=0.7 sd=0 nrd=0 nrs=0
X12 a_393_47#.t7 a_27_47#.t2 Z.t7 VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=3.32 sb=0.28 sd=0 nrd=0 nrs=0
X13 a_214_47#.t0 TE_B.t0 VGND.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.12188 ps=1.025 w=0.65 l=0.15 sa=0.785 sb=0.26 sd=0 nrd=0 nrs=0
X14 Z.t1 a_27_47#.t7 a_320_309#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=3.059259 sb=0.7 sd=0 nrd=0 nrs=0
X15 a_320_309#.t0 a_27_47#.t6 Z.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.135 ps=1.27 w=1 l=0.15 sa=3.499279 sb=0.28 sd=0 nrd=0 nrs=0
X16 a_393_47#.t2 a_27_47#.t4 Z.t4 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=2.48 sb=1.12 sd=0 nrd=0 nrs=0
X17 a_320_309#.t2 a_27_47#.t8 Z.t2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=2.606097 sb=1.12 sd=0 nrd=0 nrs=0
X18 VPWR.t5 A.t1 a_27_47#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1875 pd=1.375 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.785 sd=0 nrd=0 nrs=0
X19 VGND.t3 A.t0 a_27_47#.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.12188 pd=1.025 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.785 sd=0 nrd=0 nrs=0
R0 A A.t0 4.351127e2
R1 A A.t1 6.257351e2
R2 A.t0 A.t1 6.482088e2
R3 TE_B TE_B.t0 9.763018e2
R4 TE_B TE_B.t1 1.437282e4
R5 TE_B TE_B.t2 8.117298e3
R6 TE_B TE_B.t3 3.679857e3
R7 TE_B TE_B.t4 1.587989e3
R8 TE_B TE_B.t5 6.177977e2
R9 TE_B.t0 TE_B.t1 3.142322e4
R10 TE_B.t0 TE_B.t2 1.774680e4
R11 TE_B.t0 TE_B.t3 8.045251e3
R12 TE_B.t0 TE_B.t4 3.471813e3
R13 TE_B.t0 TE_B.t5 1.350688e3
R14 TE_B.t1 TE_B.t2 7.149935e2
R15 TE_B.t1 TE_B.t3 1.666874e3
R16 TE_B.t1 TE_B.t4 3.794146e3
R17 TE_B.t1 TE_B.t5 1.398468e4
R18 TE_B.t2 TE_B.t3 9.413957e2
R19 TE_B.t2 TE_B.t4 2.142810e3
R20 TE_B.t2 TE_B.t5 7.898092e3
R21 TE_B.t3 TE_B.t4 9.714110e2
R22 TE_B.t3 TE_B.t5 3.580483e3
R23 TE_B.t4 TE_B.t5 1.545106e3
R24 VGND VGND.t0 4.377674e2
R25 VGND VGND.t1 4.379172e2
R26 VGND VGND.t2 5.758323e2
R27 VGND VGND.t3 3.239087e2
R28 VGND VGND.t4 4.377674e2
R29 VGND VGND.t5 4.379172e2
R30 VGND.t0 VGND.t1 1.841654e5
R31 VGND.t0 VGND.t2 1.558533e6
R32 VGND.t0 VGND.t3 8.766830e5
R33 VGND.t0 VGND.t4 5.287417e1
R34 VGND.t0 VGND.t5 1.841654e5
R35 VGND.t1 VGND.t2 1.672002e6
R36 VGND.t1 VGND.t3 9.405100e5
R37 VGND.t1 VGND.t4 1.841654e5
R38 VGND.t1 VGND.t5 5.287291e1
R39 VGND.t2 VGND.t3 7.501194e1
R40 VGND.t2 VGND.t4 1.558533e6
R41 VGND.t2 VGND.t5 1.672002e6
R42 VGND.t3 VGND.t4 8.766830e5
R43 VGND.t3 VGND.t5 9.405100e5
R44 VGND.t4 VGND.t5 1.841654e5
R45 VPWR VPWR.t0 1.241015e3
R46 VPWR VPWR.t1 7.080150e2
R47 VPWR VPWR.t2 1.241015e3
R48 VPWR VPWR.t3 1.241410e3
R49 VPWR VPWR.t4 1.241410e3
R50 VPWR VPWR.t5 6.195143e2
R51 VPWR.t0 VPWR.t1 4.156256e6
R52 VPWR.t0 VPWR.t2 5.790925e1
R53 VPWR.t0 VPWR.t3 1.667876e6
R54 VPWR.t0 VPWR.t4 1.667876e6
R55 VPWR.t0 VPWR.t5 3.636731e6
R56 VPWR.t1 VPWR.t2 4.156256e6
R57 VPWR.t1 VPWR.t3 5.569781e6
R58 VPWR.t1 VPWR.t4 5.569781e6
R59 VPWR.t1 VPWR.t5 7.823215e1
R60 VPWR.t2 VPWR.t3 1.667876e6
R61 VPWR.t2 VPWR.t4 1.667876e6
R62 VPWR.t2 VPWR.t5 3.636731e6
R63 VPWR.t3 VPWR.t4 5.790860e1
R64 VPWR.t3 VPWR.t5 4.873567e6
R65 VPWR.t4 VPWR.t5 4.873567e6
R66 Z Z.t0 1.202638e3
R67 Z Z.t1 1.202638e3
R68 Z Z.t2 1.217625e3
R69 Z Z.t3 1.217625e3
R70 Z Z.t4 6.127941e2
R71 Z Z.t5 4.994738e2
R72 Z Z.t6 6.127941e2
R73 Z Z.t7 4.994738e2
R74 Z.t0 Z.t1 5.439388e1
R75 Z.t2 Z.t3 5.437875e1
R76 Z.t4 Z.t5 8.402869e3
R77 Z.t4 Z.t6 5.228385e1
R78 Z.t4 Z.t7 8.402869e3
R79 Z.t5 Z.t6 8.402869e3
R80 Z.t5 Z.t7 5.279483e1
R81 Z.t6 Z.t7 8.402869e3
R82 a_214_47# a_214_47#.t0 2.500620e2
R83 a_214_47# a_214_47#.t1 3.691780e2
R84 a_214_47# a_214_47#.t2 6.046246e2
R85 a_214_47# a_214_47#.t3 1.305709e3
R86 a_214_47# a_214_47#.t4 3.345475e3
R87 a_214_47# a_214_47#.t5 6.858179e3
R88 a_214_47#.t2 a_214_47#.t3 6.781701e2
R89 a_214_47#.t2 a_214_47#.t4 1.737601e3
R90 a_214_47#.t2 a_214_47#.t5 3.562059e3
R91 a_214_47#.t3 a_214_47#.t4 7.310969e2
R92 a_214_47#.t3 a_214_47#.t5 1.498739e3
R93 a_214_47#.t4 a_214_47#.t5 5.507561e2
R94 a_27_47# a_27_47#.t0 2.493510e2
R95 a_27_47# a_27_47#.t1 3.641420e2
R96 a_27_47# a_27_47#.t2 7.272547e2
R97 a_27_47# a_27_47#.t3 6.025577e2
R98 a_27_47# a_27_47#.t4 5.875581e2
R99 a_27_47# a_27_47#.t5 6.851401e2
R100 a_27_47# a_27_47#.t6 1.079145e3
R101 a_27_47# a_27_47#.t7 8.941119e2
R102 a_27_47# a_27_47#.t8 8.718545e2
R103 a_27_47# a_27_47#.t9 1.016653e3
R104 a_27_47#.t2 a_27_47#.t3 1.385724e3
R105 a_27_47#.t2 a_27_47#.t4 3.336655e3
R106 a_27_47#.t2 a_27_47#.t5 6.176962e3
R107 a_27_47#.t2 a_27_47#.t6 7.443788e2
R108 a_27_47#.t2 a_27_47#.t7 2.056223e3
R109 a_27_47#.t2 a_27_47#.t8 4.951132e3
R110 a_27_47#.t2 a_27_47#.t9 9.165753e3
R111 a_27_47#.t3 a_27_47#.t4 1.811613e3
R112 a_27_47#.t3 a_27_47#.t5 3.563751e3
R113 a_27_47#.t3 a_27_47#.t6 2.056223e3
R114 a_27_47#.t3 a_27_47#.t7 1.021646e3
R115 a_27_47#.t3 a_27_47#.t8 2.688182e3
R116 a_27_47#.t3 a_27_47#.t9 5.288111e3
R117 a_27_47#.t4 a_27_47#.t5 1.465447e3
R118 a_27_47#.t4 a_27_47#.t6 4.951132e3
R119 a_27_47#.t4 a_27_47#.t7 2.688182e3
R120 a_27_47#.t4 a_27_47#.t8 1.025281e3
R121 a_27_47#.t4 a_27_47#.t9 2.174520e3
R122 a_27_47#.t5 a_27_47#.t6 9.165753e3
R123 a_27_47#.t5 a_27_47#.t7 5.288111e3
R124 a_27_47#.t5 a_27_47#.t8 2.174520e3
R125 a_27_47#.t5 a_27_47#.t9 7.414540e2
R126 a_27_47#.t6 a_27_47#.t7 3.051149e3
R127 a_27_47#.t6 a_27_47#.t8 7.346791e3
R128 a_27_47#.t6 a_27_47#.t9 1.360070e4
R129 a_27_47#.t7 a_27_47#.t8 3.988888e3
R130 a_27_47#.t7 a_27_47#.t9 7.846822e3
R131 a_27_47#.t8 a_27_47#.t9 3.226685e3
R132 a_320_309# a_320_309#.t0 3.379590e2
R133 a_320_309# a_320_309#.t1 6.115955e2
R134 a_320_309# a_320_309#.t2 6.115955e2
R135 a_320_309# a_320_309#.t3 3.391198e2
R136 a_320_309# a_320_309#.t4 1.183456e3
R137 a_320_309# a_320_309#.t5 1.683896e3
R138 a_320_309# a_320_309#.t6 1.683896e3
R139 a_320_309# a_320_309#.t7 5.626119e2
R140 a_320_309#.t1 a_320_309#.t2 5.560919e1
R141 a_320_309#.t3 a_320_309#.t4 1.406816e4
R142 a_320_309#.t3 a_320_309#.t5 2.001706e4
R143 a_320_309#.t3 a_320_309#.t6 2.001706e4
R144 a_320_309#.t3 a_320_309#.t7 1.571430e2
R145 a_320_309#.t4 a_320_309#.t5 1.710629e4
R146 a_320_309#.t4 a_320_309#.t6 1.710629e4
R147 a_320_309#.t4 a_320_309#.t7 2.333958e4
R148 a_320_309#.t5 a_320_309#.t6 5.778356e1
R149 a_320_309#.t5 a_320_309#.t7 3.320902e4
R150 a_320_309#.t6 a_320_309#.t7 3.320902e4
R151 a_393_47# a_393_47#.t0 4.092316e2
R152 a_393_47# a_393_47#.t1 6.459518e2
R153 a_393_47# a_393_47#.t2 9.351085e2
R154 a_393_47# a_393_47#.t3 9.351085e2
R155 a_393_47# a_393_47#.t4 2.671580e2
R156 a_393_47# a_393_47#.t5 4.092316e2
R157 a_393_47# a_393_47#.t6 6.459518e2
R158 a_393_47# a_393_47#.t7 7.749998e2
R159 a_393_47#.t0 a_393_47#.t5 5.307995e1
R160 a_393_47#.t1 a_393_47#.t2 6.669100e3
R161 a_393_47#.t1 a_393_47#.t3 6.669100e3
R162 a_393_47#.t1 a_393_47#.t6 7.767450e1
R163 a_393_47#.t1 a_393_47#.t7 5.527220e3
R164 a_393_47#.t2 a_393_47#.t3 5.219783e1
R165 a_393_47#.t2 a_393_47#.t6 6.669100e3
R166 a_393_47#.t2 a_393_47#.t7 2.285386e3
R167 a_393_47#.t3 a_393_47#.t6 6.669100e3
R168 a_393_47#.t3 a_393_47#.t7 2.285386e3
R169 a_393_47#.t6 a_393_47#.t7 5.527220e3
C0 A VGND 0.04583f
C1 A VNB 0.09014f
C2 A VPB 0.03532f
C3 A a_214_47# 0.01161f
C4 A a_27_47# 0.12497f
C5 TE_B A 0.10748f
C6 TE_B VGND 0.0268f
C7 TE_B VNB 0.18559f
C8 TE_B VPB 0.1998f
C9 TE_B a_214_47# 0.24098f
C10 TE_B a_27_47# 0.04636f
C11 TE_B a_320_309# 0.05174f
C12 TE_B a_393_47# 0.00189f
C13 VGND VNB 0.66167f
C14 VGND VPB 0.00493f
C15 VGND a_393_47# 0.4637f
C16 VPB VNB 1.22494f
C17 VPB a_393_47# 0
C18 VPWR A 0.0494f
C19 VPWR TE_B 0.08026f
C20 VPWR VGND 0.0342f
C21 VPWR VNB 0.53429f
C22 VPWR VPB 0.12816f
C23 VPWR a_214_47# 0.09982f
C24 VPWR a_27_47# 0.26091f
C25 VPWR a_320_309# 0.55487f
C26 VPWR a_393_47# 0.00161f
C27 Z TE_B 0.04535f
C28 Z VGND 0.03135f
C29 Z VNB 0.06133f
C30 Z VPB 0.02064f
C31 Z VPWR 0.03247f
C32 Z a_214_47# 0.18689f
C33 Z a_27_47# 0.38032f
C34 Z a_320_309# 0.37797f
C35 Z a_393_47# 0.17884f
C36 a_214_47# VGND 0.17323f
C37 a_214_47# VNB 0.25578f
C38 a_214_47# VPB 0.03844f
C39 a_214_47# a_393_47# 0.26538f
C40 a_27_47# VGND 0.27815f
C41 a_27_47# VNB 0.35473f
C42 a_27_47# VPB 0.14316f
C43 a_27_47# a_214_47# 0.1679f
C44 a_27_47# a_393_47# 0.07219f
C45 a_320_309# VGND 0.00416f
C46 a_320_309# VNB 0.02031f
C47 a_320_309# VPB 0.02168f
C48 a_320_309# a_214_47# 0.06782f
C49 a_320_309# a_27_47# 0.07488f
C50 a_393_47# VNB 0.02445f
.ends
