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
R0 A A.n1 7.307355e0
R1 A.n0 A.n1 1.520000e2
R2 A.n0 A.t0 1.650290e2
R3 A.n0 A.t1 2.373280e2
R4 TE_B TE_B.n4 1.673210e2
R5 TE_B.n0 TE_B.n1 1.349600e2
R6 TE_B.n0 TE_B.t1 3.100870e2
R7 TE_B.n0 TE_B.t2 1.751270e2
R8 TE_B.n1 TE_B.n2 1.349600e2
R9 TE_B.n1 TE_B.t3 1.751270e2
R10 TE_B.n2 TE_B.n3 1.866030e2
R11 TE_B.n2 TE_B.t4 1.751270e2
R12 TE_B.n3 TE_B.n4 2.219790e1
R13 TE_B.n3 TE_B.t5 1.942800e2
R14 TE_B.n4 TE_B.t0 3.658130e2
R15 VGND VGND.t0 4.377674e2
R16 VGND VGND.t1 4.379172e2
R17 VGND VGND.t2 5.758323e2
R18 VGND VGND.t3 3.239087e2
R19 VGND VGND.t4 4.377674e2
R20 VGND VGND.t5 4.379172e2
R21 VGND.t0 VGND.t1 1.841654e5
R22 VGND.t0 VGND.t2 1.558533e6
R23 VGND.t0 VGND.t3 8.766830e5
R24 VGND.t0 VGND.t4 5.287417e1
R25 VGND.t0 VGND.t5 1.841654e5
R26 VGND.t1 VGND.t2 1.672002e6
R27 VGND.t1 VGND.t3 9.405100e5
R28 VGND.t1 VGND.t4 1.841654e5
R29 VGND.t1 VGND.t5 5.287291e1
R30 VGND.t2 VGND.t3 7.501194e1
R31 VGND.t2 VGND.t4 1.558533e6
R32 VGND.t2 VGND.t5 1.672002e6
R33 VGND.t3 VGND.t4 8.766830e5
R34 VGND.t3 VGND.t5 9.405100e5
R35 VGND.t4 VGND.t5 1.841654e5
R36 VPWR VPWR.t0 1.241015e3
R37 VPWR VPWR.t1 7.080150e2
R38 VPWR VPWR.t2 1.241015e3
R39 VPWR VPWR.t3 1.241410e3
R40 VPWR VPWR.t4 1.241410e3
R41 VPWR VPWR.t5 6.195143e2
R42 VPWR.t0 VPWR.t1 4.156256e6
R43 VPWR.t0 VPWR.t2 5.790925e1
R44 VPWR.t0 VPWR.t3 1.667876e6
R45 VPWR.t0 VPWR.t4 1.667876e6
R46 VPWR.t0 VPWR.t5 3.636731e6
R47 VPWR.t1 VPWR.t2 4.156256e6
R48 VPWR.t1 VPWR.t3 5.569781e6
R49 VPWR.t1 VPWR.t4 5.569781e6
R50 VPWR.t1 VPWR.t5 7.823215e1
R51 VPWR.t2 VPWR.t3 1.667876e6
R52 VPWR.t2 VPWR.t4 1.667876e6
R53 VPWR.t2 VPWR.t5 3.636731e6
R54 VPWR.t3 VPWR.t4 5.790860e1
R55 VPWR.t3 VPWR.t5 4.873567e6
R56 VPWR.t4 VPWR.t5 4.873567e6
R57 Z Z.n2 2.880050e1
R58 Z Z.n4 1.051455e1
R59 Z Z.n6 3.021472e0
R60 Z Z.n7 2.187943e0
R61 Z.n0 Z.n2 2.298000e2
R62 Z.n0 Z.t4 2.492360e1
R63 Z.n0 Z.t6 2.492360e1
R64 Z.n1 Z.n2 1.850000e2
R65 Z.n1 Z.t5 2.492360e1
R66 Z.n1 Z.t7 2.492360e1
R67 Z.n3 Z.n4 5.850000e2
R68 Z.n3 Z.t2 2.659550e1
R69 Z.n3 Z.t3 2.659550e1
R70 Z.n5 Z.n6 5.850000e2
R71 Z.n5 Z.t0 2.659550e1
R72 Z.n5 Z.t1 2.659550e1
R73 a_214_47# a_214_47#.n2 2.685620e2
R74 a_214_47# a_214_47#.t0 2.500620e2
R75 a_214_47# a_214_47#.t1 3.691780e2
R76 a_214_47#.n0 a_214_47#.n1 1.349600e2
R77 a_214_47#.n0 a_214_47#.t4 1.285340e2
R78 a_214_47#.n0 a_214_47#.t5 2.634930e2
R79 a_214_47#.n1 a_214_47#.n2 1.092540e2
R80 a_214_47#.n1 a_214_47#.t3 1.285340e2
R81 a_214_47#.n2 a_214_47#.t2 1.394880e2
R82 a_27_47# a_27_47#.n11 2.221350e1
R83 a_27_47# a_27_47#.t0 2.493510e2
R84 a_27_47# a_27_47#.t1 3.641420e2
R85 a_27_47#.n1 a_27_47#.n3 1.694090e2
R86 a_27_47#.n1 a_27_47#.n6 1.606720e1
R87 a_27_47#.n1 a_27_47#.n7 5.891160e1
R88 a_27_47#.n10 a_27_47#.n11 1.594240e2
R89 a_27_47#.n10 a_27_47#.n8 4.820050e1
R90 a_27_47#.n10 a_27_47#.n9 2.677830e1
R91 a_27_47#.n11 a_27_47#.n5 9.984500e0
R92 a_27_47#.n2 a_27_47#.n3 1.520000e2
R93 a_27_47#.n2 a_27_47#.n4 6.069680e1
R94 a_27_47#.n2 a_27_47#.n7 1.785690e0
R95 a_27_47#.n3 a_27_47#.n5 1.740850e1
R96 a_27_47#.n4 a_27_47#.n5 1.520000e2
R97 a_27_47#.n4 a_27_47#.n8 1.249680e1
R98 a_27_47#.n6 a_27_47#.t2 1.494210e2
R99 a_27_47#.n6 a_27_47#.t6 2.217200e2
R100 a_27_47#.n7 a_27_47#.t3 1.494210e2
R101 a_27_47#.n7 a_27_47#.t7 2.217200e2
R102 a_27_47#.n8 a_27_47#.t4 1.494210e2
R103 a_27_47#.n8 a_27_47#.t8 2.217200e2
R104 a_27_47#.n9 a_27_47#.t5 1.494210e2
R105 a_27_47#.n9 a_27_47#.t9 2.217200e2
R106 a_320_309# a_320_309#.n2 2.391630e1
R107 a_320_309# a_320_309#.n4 2.925000e2
R108 a_320_309# a_320_309#.t0 3.379590e2
R109 a_320_309#.n0 a_320_309#.n5 5.996830e2
R110 a_320_309#.n0 a_320_309#.t5 2.829310e1
R111 a_320_309#.n0 a_320_309#.t6 2.829310e1
R112 a_320_309#.n1 a_320_309#.n2 1.462500e2
R113 a_320_309#.n1 a_320_309#.t3 4.989790e1
R114 a_320_309#.n1 a_320_309#.t7 8.278240e1
R115 a_320_309#.n2 a_320_309#.n5 5.376690e1
R116 a_320_309#.n4 a_320_309#.t1 2.659550e1
R117 a_320_309#.n4 a_320_309#.t2 2.659550e1
R118 a_320_309#.n5 a_320_309#.t4 8.628090e2
R119 a_393_47# a_393_47#.n0 1.921540e2
R120 a_393_47# a_393_47#.n2 5.692740e1
R121 a_393_47# a_393_47#.t4 2.671580e2
R122 a_393_47#.n0 a_393_47#.t0 2.492360e1
R123 a_393_47#.n0 a_393_47#.t5 2.492360e1
R124 a_393_47#.n1 a_393_47#.n2 1.850000e2
R125 a_393_47#.n1 a_393_47#.t1 3.600050e1
R126 a_393_47#.n1 a_393_47#.t6 3.600050e1
R127 a_393_47#.n2 a_393_47#.n4 6.013260e1
R128 a_393_47#.n3 a_393_47#.n4 1.850000e2
R129 a_393_47#.n3 a_393_47#.t2 2.492360e1
R130 a_393_47#.n3 a_393_47#.t3 2.492360e1
R131 a_393_47#.n4 a_393_47#.t7 3.273050e2
C0 A TE_B 1.074800e-16
C1 A VGND 1.228225e-17
C2 A VNB 2.415715e-17
C3 A VPB 9.465615e-18
C4 A VPWR 1.323900e-17
C5 A a_214_47# 1.161000e-17
C6 A a_27_47# 1.249700e-16
C7 A.n0 VGND 1.255946e-17
C8 A.n0 VNB 2.470238e-17
C9 A.n0 VPB 9.679254e-18
C10 A.n0 VPWR 1.353780e-17
C11 A.n1 VGND 7.326255e-18
C12 A.n1 VNB 1.440953e-17
C13 A.n1 VPB 5.646156e-18
C14 A.n1 VPWR 7.896945e-18
C15 A.t0 VGND 5.263633e-18
C16 A.t0 VNB 1.035269e-17
C17 A.t0 VPB 4.056547e-18
C18 A.t0 VPWR 5.673652e-18
C19 A.t1 VGND 8.398397e-18
C20 A.t1 VNB 1.651825e-17
C21 A.t1 VPB 6.472428e-18
C22 A.t1 VPWR 9.052604e-18
C23 TE_B VGND 3.787550e-18
C24 TE_B VNB 2.622878e-17
C25 TE_B VPB 2.823703e-17
C26 TE_B VPWR 1.134286e-17
C27 TE_B Z 4.535000e-17
C28 TE_B a_214_47# 2.409800e-16
C29 TE_B a_27_47# 4.636000e-17
C30 TE_B a_320_309# 5.174000e-17
C31 TE_B a_393_47# 1.890000e-18
C32 TE_B.n0 VGND 2.807868e-18
C33 TE_B.n0 VNB 1.944448e-17
C34 TE_B.n0 VPB 2.093328e-17
C35 TE_B.n0 VPWR 8.408935e-18
C36 TE_B.n1 VGND 1.930247e-18
C37 TE_B.n1 VNB 1.336696e-17
C38 TE_B.n1 VPB 1.439042e-17
C39 TE_B.n1 VPWR 5.780658e-18
C40 TE_B.n2 VGND 2.262327e-18
C41 TE_B.n2 VNB 1.566662e-17
C42 TE_B.n2 VPB 1.686616e-17
C43 TE_B.n2 VPWR 6.775164e-18
C44 TE_B.n3 VGND 2.961009e-18
C45 TE_B.n3 VNB 2.050499e-17
C46 TE_B.n3 VPB 2.207499e-17
C47 TE_B.n3 VPWR 8.867559e-18
C48 TE_B.n4 VGND 2.031968e-18
C49 TE_B.n4 VNB 1.407138e-17
C50 TE_B.n4 VPB 1.514877e-17
C51 TE_B.n4 VPWR 6.085288e-18
C52 TE_B.t0 VGND 1.628774e-18
C53 TE_B.t0 VNB 1.127926e-17
C54 TE_B.t0 VPB 1.214288e-17
C55 TE_B.t0 VPWR 4.877814e-18
C56 TE_B.t1 VGND 2.383589e-18
C57 TE_B.t1 VNB 1.650636e-17
C58 TE_B.t1 VPB 1.777019e-17
C59 TE_B.t1 VPWR 7.138317e-18
C60 TE_B.t2 VGND 1.707258e-18
C61 TE_B.t2 VNB 1.182276e-17
C62 TE_B.t2 VPB 1.272799e-17
C63 TE_B.t2 VPWR 5.112855e-18
C64 TE_B.t3 VGND 1.707258e-18
C65 TE_B.t3 VNB 1.182276e-17
C66 TE_B.t3 VPB 1.272799e-17
C67 TE_B.t3 VPWR 5.112855e-18
C68 TE_B.t4 VGND 1.707258e-18
C69 TE_B.t4 VNB 1.182276e-17
C70 TE_B.t4 VPB 1.272799e-17
C71 TE_B.t4 VPWR 5.112855e-18
C72 TE_B.t5 VGND 1.884895e-18
C73 TE_B.t5 VNB 1.305290e-17
C74 TE_B.t5 VPB 1.405231e-17
C75 TE_B.t5 VPWR 5.644838e-18
C76 VGND VNB 6.616700e-16
C77 VGND VPB 4.930000e-18
C78 VGND VPWR 3.420000e-17
C79 VGND Z 1.347927e-17
C80 VGND Z.n0 1.403918e-18
C81 VGND Z.n1 1.070121e-18
C82 VGND Z.n2 3.397919e-18
C83 VGND Z.n3 1.646341e-18
C84 VGND Z.n4 1.570731e-18
C85 VGND Z.n5 1.646341e-18
C86 VGND Z.n6 7.853665e-19
C87 VGND Z.n7 9.170725e-19
C88 VGND Z.t0 8.231704e-19
C89 VGND Z.t1 8.231704e-19
C90 VGND Z.t2 8.231704e-19
C91 VGND Z.t3 8.231704e-19
C92 VGND Z.t4 5.350607e-19
C93 VGND Z.t5 5.350607e-19
C94 VGND Z.t6 5.350607e-19
C95 VGND Z.t7 5.350607e-19
C96 VGND a_214_47# 8.381702e-17
C97 VGND a_214_47#.n0 9.358852e-18
C98 VGND a_214_47#.n1 6.336946e-18
C99 VGND a_214_47#.n2 1.902831e-17
C100 VGND a_214_47#.t0 1.399245e-17
C101 VGND a_214_47#.t1 2.047717e-17
C102 VGND a_214_47#.t2 4.558081e-18
C103 VGND a_214_47#.t3 4.315682e-18
C104 VGND a_214_47#.t4 4.315682e-18
C105 VGND a_214_47#.t5 7.029803e-18
C106 VGND a_27_47# 6.923000e-17
C107 VGND a_27_47#.n1 5.426114e-18
C108 VGND a_27_47#.n10 4.907248e-18
C109 VGND a_27_47#.n11 3.737554e-17
C110 VGND a_27_47#.n2 3.820685e-18
C111 VGND a_27_47#.n3 1.421908e-17
C112 VGND a_27_47#.n4 4.475661e-18
C113 VGND a_27_47#.n5 5.407580e-18
C114 VGND a_27_47#.n6 9.624491e-18
C115 VGND a_27_47#.n7 1.071612e-17
C116 VGND a_27_47#.n8 1.071612e-17
C117 VGND a_27_47#.n9 1.027947e-17
C118 VGND a_27_47#.t0 1.440554e-17
C119 VGND a_27_47#.t1 2.211611e-17
C120 VGND a_27_47#.t2 5.185214e-18
C121 VGND a_27_47#.t3 5.185214e-18
C122 VGND a_27_47#.t4 5.185214e-18
C123 VGND a_27_47#.t5 5.185214e-18
C124 VGND a_27_47#.t6 8.672350e-18
C125 VGND a_27_47#.t7 8.672350e-18
C126 VGND a_27_47#.t8 8.672350e-18
C127 VGND a_27_47#.t9 8.672350e-18
C128 VGND a_320_309# 1.059631e-18
C129 VGND a_320_309#.n0 1.411885e-19
C130 VGND a_320_309#.n1 5.785103e-19
C131 VGND a_320_309#.n2 6.109604e-19
C132 VGND a_320_309#.n4 1.489181e-19
C133 VGND a_320_309#.n5 5.061460e-19
C134 VGND a_320_309#.t0 3.165666e-19
C135 VGND a_320_309#.t1 7.445921e-20
C136 VGND a_320_309#.t2 7.445921e-20
C137 VGND a_320_309#.t3 4.457300e-20
C138 VGND a_320_309#.t4 2.598152e-19
C139 VGND a_320_309#.t5 6.999159e-20
C140 VGND a_320_309#.t6 6.999159e-20
C141 VGND a_320_309#.t7 2.047900e-19
C142 VGND a_393_47# 1.023091e-16
C143 VGND a_393_47#.n0 2.084833e-17
C144 VGND a_393_47#.n1 2.940905e-17
C145 VGND a_393_47#.n2 6.523437e-17
C146 VGND a_393_47#.n3 2.036012e-17
C147 VGND a_393_47#.n4 6.495586e-17
C148 VGND a_393_47#.t0 1.018006e-17
C149 VGND a_393_47#.t1 1.470452e-17
C150 VGND a_393_47#.t2 1.018006e-17
C151 VGND a_393_47#.t3 1.018006e-17
C152 VGND a_393_47#.t4 4.759475e-17
C153 VGND a_393_47#.t5 1.018006e-17
C154 VGND a_393_47#.t6 1.470452e-17
C155 VGND a_393_47#.t7 4.285921e-17
C156 VNB VPB 1.224940e-15
C157 VNB VPWR 5.342900e-16
C158 VNB Z 2.636949e-17
C159 VNB Z.n0 2.746485e-18
C160 VNB Z.n1 2.093478e-18
C161 VNB Z.n2 6.647348e-18
C162 VNB Z.n3 3.220736e-18
C163 VNB Z.n4 3.072820e-18
C164 VNB Z.n5 3.220736e-18
C165 VNB Z.n6 1.536412e-18
C166 VNB Z.n7 1.794069e-18
C167 VNB Z.t0 1.610368e-18
C168 VNB Z.t1 1.610368e-18
C169 VNB Z.t2 1.610368e-18
C170 VNB Z.t3 1.610368e-18
C171 VNB Z.t4 1.046739e-18
C172 VNB Z.t5 1.046739e-18
C173 VNB Z.t6 1.046739e-18
C174 VNB Z.t7 1.046739e-18
C175 VNB a_214_47# 1.237587e-16
C176 VNB a_214_47#.n0 1.381866e-17
C177 VNB a_214_47#.n1 9.356717e-18
C178 VNB a_214_47#.n2 2.809595e-17
C179 VNB a_214_47#.t0 2.066033e-17
C180 VNB a_214_47#.t1 3.023524e-17
C181 VNB a_214_47#.t2 6.730162e-18
C182 VNB a_214_47#.t3 6.372252e-18
C183 VNB a_214_47#.t4 6.372252e-18
C184 VNB a_214_47#.t5 1.037974e-17
C185 VNB a_27_47# 8.829033e-17
C186 VNB a_27_47#.n1 6.920027e-18
C187 VNB a_27_47#.n10 6.258307e-18
C188 VNB a_27_47#.n11 4.766574e-17
C189 VNB a_27_47#.n2 4.872593e-18
C190 VNB a_27_47#.n3 1.813386e-17
C191 VNB a_27_47#.n4 5.707896e-18
C192 VNB a_27_47#.n5 6.896390e-18
C193 VNB a_27_47#.n6 1.227430e-17
C194 VNB a_27_47#.n7 1.366647e-17
C195 VNB a_27_47#.n8 1.366647e-17
C196 VNB a_27_47#.n9 1.310960e-17
C197 VNB a_27_47#.t0 1.837166e-17
C198 VNB a_27_47#.t1 2.820509e-17
C199 VNB a_27_47#.t2 6.612803e-18
C200 VNB a_27_47#.t3 6.612803e-18
C201 VNB a_27_47#.t4 6.612803e-18
C202 VNB a_27_47#.t5 6.612803e-18
C203 VNB a_27_47#.t6 1.106001e-17
C204 VNB a_27_47#.t7 1.106001e-17
C205 VNB a_27_47#.t8 1.106001e-17
C206 VNB a_27_47#.t9 1.106001e-17
C207 VNB a_320_309# 5.173340e-18
C208 VNB a_320_309#.n0 6.893120e-19
C209 VNB a_320_309#.n1 2.824409e-18
C210 VNB a_320_309#.n2 2.982838e-18
C211 VNB a_320_309#.n4 7.270494e-19
C212 VNB a_320_309#.n5 2.471112e-18
C213 VNB a_320_309#.t0 1.545545e-18
C214 VNB a_320_309#.t1 3.635256e-19
C215 VNB a_320_309#.t2 3.635256e-19
C216 VNB a_320_309#.t3 2.176148e-19
C217 VNB a_320_309#.t4 1.268473e-18
C218 VNB a_320_309#.t5 3.417137e-19
C219 VNB a_320_309#.t6 3.417137e-19
C220 VNB a_320_309#.t7 9.998279e-19
C221 VNB a_393_47# 5.394558e-18
C222 VNB a_393_47#.n0 1.099292e-18
C223 VNB a_393_47#.n1 1.550682e-18
C224 VNB a_393_47#.n2 3.439681e-18
C225 VNB a_393_47#.n3 1.073549e-18
C226 VNB a_393_47#.n4 3.424996e-18
C227 VNB a_393_47#.t0 5.367747e-19
C228 VNB a_393_47#.t1 7.753409e-19
C229 VNB a_393_47#.t2 5.367747e-19
C230 VNB a_393_47#.t3 5.367747e-19
C231 VNB a_393_47#.t4 2.509578e-18
C232 VNB a_393_47#.t5 5.367747e-19
C233 VNB a_393_47#.t6 7.753409e-19
C234 VNB a_393_47#.t7 2.259883e-18
C235 VPB VPWR 1.281600e-16
C236 VPB Z 8.874387e-18
C237 VPB Z.n0 9.243021e-19
C238 VPB Z.n1 7.045392e-19
C239 VPB Z.n2 2.237099e-18
C240 VPB Z.n3 1.083907e-18
C241 VPB Z.n4 1.034127e-18
C242 VPB Z.n5 1.083907e-18
C243 VPB Z.n6 5.170643e-19
C244 VPB Z.n7 6.037760e-19
C245 VPB Z.t0 5.419534e-19
C246 VPB Z.t1 5.419534e-19
C247 VPB Z.t2 5.419534e-19
C248 VPB Z.t3 5.419534e-19
C249 VPB Z.t4 3.522696e-19
C250 VPB Z.t5 3.522696e-19
C251 VPB Z.t6 3.522696e-19
C252 VPB Z.t7 3.522696e-19
C253 VPB a_214_47# 1.859912e-17
C254 VPB a_214_47#.n0 2.076743e-18
C255 VPB a_214_47#.n1 1.406178e-18
C256 VPB a_214_47#.n2 4.222411e-18
C257 VPB a_214_47#.t0 3.104945e-18
C258 VPB a_214_47#.t1 4.543915e-18
C259 VPB a_214_47#.t2 1.011445e-18
C260 VPB a_214_47#.t3 9.576565e-19
C261 VPB a_214_47#.t4 9.576565e-19
C262 VPB a_214_47#.t5 1.559924e-18
C263 VPB a_27_47# 3.563173e-17
C264 VPB a_27_47#.n1 2.792747e-18
C265 VPB a_27_47#.n10 2.525693e-18
C266 VPB a_27_47#.n11 1.923668e-17
C267 VPB a_27_47#.n2 1.966454e-18
C268 VPB a_27_47#.n3 7.318364e-18
C269 VPB a_27_47#.n4 2.303562e-18
C270 VPB a_27_47#.n5 2.783208e-18
C271 VPB a_27_47#.n6 4.953594e-18
C272 VPB a_27_47#.n7 5.515439e-18
C273 VPB a_27_47#.n8 5.515439e-18
C274 VPB a_27_47#.n9 5.290701e-18
C275 VPB a_27_47#.t0 7.414335e-18
C276 VPB a_27_47#.t1 1.138286e-17
C277 VPB a_27_47#.t2 2.668759e-18
C278 VPB a_27_47#.t3 2.668759e-18
C279 VPB a_27_47#.t4 2.668759e-18
C280 VPB a_27_47#.t5 2.668759e-18
C281 VPB a_27_47#.t6 4.463540e-18
C282 VPB a_27_47#.t7 4.463540e-18
C283 VPB a_27_47#.t8 4.463540e-18
C284 VPB a_27_47#.t9 4.463540e-18
C285 VPB a_320_309# 5.522305e-18
C286 VPB a_320_309#.n0 7.358091e-19
C287 VPB a_320_309#.n1 3.014928e-18
C288 VPB a_320_309#.n2 3.184044e-18
C289 VPB a_320_309#.n4 7.760922e-19
C290 VPB a_320_309#.n5 2.637799e-18
C291 VPB a_320_309#.t0 1.649799e-18
C292 VPB a_320_309#.t1 3.880470e-19
C293 VPB a_320_309#.t2 3.880470e-19
C294 VPB a_320_309#.t3 2.322939e-19
C295 VPB a_320_309#.t4 1.354037e-18
C296 VPB a_320_309#.t5 3.647639e-19
C297 VPB a_320_309#.t6 3.647639e-19
C298 VPB a_320_309#.t7 1.067271e-18
C299 VPWR Z 1.396082e-17
C300 VPWR Z.n0 1.454074e-18
C301 VPWR Z.n1 1.108352e-18
C302 VPWR Z.n2 3.519312e-18
C303 VPWR Z.n3 1.705158e-18
C304 VPWR Z.n4 1.626846e-18
C305 VPWR Z.n5 1.705158e-18
C306 VPWR Z.n6 8.134243e-19
C307 VPWR Z.n7 9.498355e-19
C308 VPWR Z.t0 8.525788e-19
C309 VPWR Z.t1 8.525788e-19
C310 VPWR Z.t2 8.525788e-19
C311 VPWR Z.t3 8.525788e-19
C312 VPWR Z.t4 5.541761e-19
C313 VPWR Z.t5 5.541761e-19
C314 VPWR Z.t6 5.541761e-19
C315 VPWR Z.t7 5.541761e-19
C316 VPWR a_214_47# 4.829773e-17
C317 VPWR a_214_47#.n0 5.392834e-18
C318 VPWR a_214_47#.n1 3.651527e-18
C319 VPWR a_214_47#.n2 1.096465e-17
C320 VPWR a_214_47#.t0 8.062842e-18
C321 VPWR a_214_47#.t1 1.179952e-17
C322 VPWR a_214_47#.t2 2.626495e-18
C323 VPWR a_214_47#.t3 2.486818e-18
C324 VPWR a_214_47#.t4 2.486818e-18
C325 VPWR a_214_47#.t5 4.050770e-18
C326 VPWR a_27_47# 6.493906e-17
C327 VPWR a_27_47#.n1 5.089798e-18
C328 VPWR a_27_47#.n10 4.603092e-18
C329 VPWR a_27_47#.n11 3.505897e-17
C330 VPWR a_27_47#.n2 3.583875e-18
C331 VPWR a_27_47#.n3 1.333776e-17
C332 VPWR a_27_47#.n4 4.198256e-18
C333 VPWR a_27_47#.n5 5.072413e-18
C334 VPWR a_27_47#.n6 9.027956e-18
C335 VPWR a_27_47#.n7 1.005192e-17
C336 VPWR a_27_47#.n8 1.005192e-17
C337 VPWR a_27_47#.n9 9.642336e-18
C338 VPWR a_27_47#.t0 1.351267e-17
C339 VPWR a_27_47#.t1 2.074533e-17
C340 VPWR a_27_47#.t2 4.863830e-18
C341 VPWR a_27_47#.t3 4.863830e-18
C342 VPWR a_27_47#.t4 4.863830e-18
C343 VPWR a_27_47#.t5 4.863830e-18
C344 VPWR a_27_47#.t6 8.134830e-18
C345 VPWR a_27_47#.t7 8.134830e-18
C346 VPWR a_27_47#.t8 8.134830e-18
C347 VPWR a_27_47#.t9 8.134830e-18
C348 VPWR a_320_309# 1.413359e-16
C349 VPWR a_320_309#.n0 1.883203e-17
C350 VPWR a_320_309#.n1 7.716298e-17
C351 VPWR a_320_309#.n2 8.149125e-17
C352 VPWR a_320_309#.n4 1.986302e-17
C353 VPWR a_320_309#.n5 6.751087e-17
C354 VPWR a_320_309#.t0 4.222436e-17
C355 VPWR a_320_309#.t1 9.931534e-18
C356 VPWR a_320_309#.t2 9.931534e-18
C357 VPWR a_320_309#.t3 5.945245e-18
C358 VPWR a_320_309#.t4 3.465472e-17
C359 VPWR a_320_309#.t5 9.335633e-18
C360 VPWR a_320_309#.t6 9.335633e-18
C361 VPWR a_320_309#.t7 2.731534e-17
C362 VPWR a_393_47# 3.552244e-19
C363 VPWR a_393_47#.n0 7.238690e-20
C364 VPWR a_393_47#.n1 1.021103e-19
C365 VPWR a_393_47#.n2 2.264984e-19
C366 VPWR a_393_47#.n3 7.069180e-20
C367 VPWR a_393_47#.n4 2.255315e-19
C368 VPWR a_393_47#.t0 3.534590e-20
C369 VPWR a_393_47#.t1 5.105517e-20
C370 VPWR a_393_47#.t2 3.534590e-20
C371 VPWR a_393_47#.t3 3.534590e-20
C372 VPWR a_393_47#.t4 1.652524e-19
C373 VPWR a_393_47#.t5 3.534590e-20
C374 VPWR a_393_47#.t6 5.105517e-20
C375 VPWR a_393_47#.t7 1.488103e-19
C376 Z a_214_47# 1.868900e-16
C377 Z a_27_47# 3.803200e-16
C378 Z a_320_309# 3.779700e-16
C379 Z a_393_47# 1.788400e-16
C380 a_214_47# a_27_47# 1.679000e-16
C381 a_214_47# a_320_309# 6.782000e-17
C382 a_214_47# a_393_47# 2.653800e-16
C383 a_27_47# a_320_309# 7.488000e-17
C384 a_27_47# a_393_47# 7.219000e-17
.ends
