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
R0 A1_N A1_N.t0 4.304519e2
R1 A1_N A1_N.t1 6.143433e2
R2 A1_N.t0 A1_N.t1 6.769064e2
R3 A2_N A2_N.t0 4.425261e2
R4 A2_N A2_N.t1 6.315758e2
R5 A2_N.t0 A2_N.t1 6.651482e2
R6 B1 B1.t0 4.259085e2
R7 B1 B1.t1 6.133875e2
R8 B1.t0 B1.t1 6.524002e2
R9 B2 B2.t0 4.304890e2
R10 B2 B2.t1 6.143964e2
R11 B2.t0 B2.t1 6.768685e2
R12 VGND VGND.t0 3.467303e2
R13 VGND VGND.t1 1.522185e2
R14 VGND VGND.t2 1.797896e2
R15 VGND VGND.t3 1.579417e2
R16 VGND.t0 VGND.t1 4.296782e5
R17 VGND.t0 VGND.t2 2.132431e2
R18 VGND.t0 VGND.t3 1.418813e5
R19 VGND.t1 VGND.t2 1.766029e5
R20 VGND.t1 VGND.t3 7.340850e5
R21 VGND.t2 VGND.t3 8.133011e4
R22 VPWR VPWR.t0 1.246655e3
R23 VPWR VPWR.t1 3.341870e2
R24 VPWR VPWR.t2 1.246655e3
R25 VPWR.t0 VPWR.t2 5.435049e1
R26 Y Y.t0 4.027197e2
R27 Y Y.t1 4.027197e2
R28 Y Y.t2 3.254603e2
R29 Y.t0 Y.t1 5.313620e1
R30 Y.t0 Y.t2 2.678797e6
R31 Y.t1 Y.t2 2.678797e6
R32 a_109_297# a_109_297#.t1 4.137050e1
R33 a_109_47# a_109_47#.t0 5.824056e2
R34 a_109_47# a_109_47#.t1 5.824056e2
R35 a_109_47# a_109_47#.t2 2.763340e2
R36 a_109_47# a_109_47#.t3 4.925270e2
R37 a_109_47# a_109_47#.t4 7.472858e2
R38 a_109_47#.t0 a_109_47#.t1 5.207574e1
R39 a_109_47#.t3 a_109_47#.t4 4.912899e2
R40 a_397_297# a_397_297#.t0 1.995788e3
R41 a_397_297# a_397_297#.t1 1.995788e3
R42 a_397_297#.t0 a_397_297#.t1 5.390939e1
R43 a_481_47# a_481_47#.t1 4.984670e1
C0 A1_N VNB 0.10757f
C1 A1_N VPB 0.03306f
C2 A1_N VPWR 0.04981f
C3 A1_N a_109_297# 0
C4 A1_N a_109_47# 0.02247f
C5 A2_N A1_N 0.08416f
C6 A2_N VGND 0.01875f
C7 A2_N VNB 0.06376f
C8 A2_N VPB 0.03082f
C9 A2_N VPWR 0.01993f
C10 A2_N Y 0
C11 A2_N a_109_297# 0
C12 A2_N a_109_47# 0.14812f
C13 B1 VNB 0.11144f
C14 B1 VPWR 0.01796f
C15 B1 Y 0.00112f
C16 B1 a_397_297# 0.04392f
C17 B2 B1 0.11845f
C18 B2 VNB 0.06348f
C19 B2 VPWR 0.01964f
C20 B2 Y 0.07931f
C21 B2 a_397_297# 0.04577f
C22 B2 a_481_47# 0.00732f
C23 VGND A1_N 0.04923f
C24 VGND B1 0.04787f
C25 VGND B2 0.06782f
C26 VGND VNB 0.43542f
C27 VGND VPB 0.00874f
C28 VGND VPWR 0.06807f
C29 VGND Y 0.09814f
C30 VGND a_109_297# 0.00196f
C31 VGND a_109_47# 0.18858f
C32 VGND a_397_297# 0.00847f
C33 VGND a_481_47# 0.0066f
C34 VPB B1 0.03504f
C35 VPB B2 0.02724f
C36 VPB VNB 0.69336f
C37 VPB VPWR 0.08686f
C38 VPB Y 0.01123f
C39 VPB a_109_47# 0.06628f
C40 VPB a_397_297# 0.01011f
C41 VPWR VNB 0.34403f
C42 VPWR a_109_297# 0.01202f
C43 VPWR a_397_297# 0.17435f
C44 VPWR a_481_47# 0
C45 Y VNB 0.00878f
C46 Y VPWR 0.05959f
C47 Y a_397_297# 0.06055f
C48 Y a_481_47# 0.00172f
C49 a_109_47# B2 0.05803f
C50 a_109_47# VNB 0.11072f
C51 a_109_47# VPWR 0.09639f
C52 a_109_47# Y 0.1927f
C53 a_109_47# a_109_297# 0.00765f
C54 a_109_47# a_397_297# 0.00647f
C55 a_397_297# VNB 0.02629f
C56 a_481_47# a_397_297# 0
.ends
