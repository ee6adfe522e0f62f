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
R0 A0 A0.t0 3.509529e2
R1 A0 A0.t1 1.114932e3
R2 A0.t0 A0.t1 1.073351e3
R3 A1 A1.t0 4.849765e2
R4 A1 A1.t1 3.514743e2
R5 A1.t0 A1.t1 4.913948e3
R6 S S.t0 8.220937e2
R7 S S.t1 9.585709e2
R8 S S.t2 3.696783e2
R9 S S.t3 1.264808e3
R10 S.t0 S.t2 7.988106e2
R11 S.t1 S.t3 6.093170e2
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
R32 X X.t0 2.124027e2
R33 X X.t1 2.233925e2
R34 X.t0 X.t1 9.671510e5
R35 a_218_374# a_218_374#.t1 1.712020e2
R36 a_218_47# a_218_47#.t1 9.428620e1
R37 a_439_47# a_439_47#.t1 9.428620e1
R38 a_505_21# a_505_21#.t0 2.465600e2
R39 a_505_21# a_505_21#.t1 7.034710e2
R40 a_505_21# a_505_21#.t2 5.400877e2
R41 a_505_21# a_505_21#.t3 8.498387e2
R42 a_505_21#.t2 a_505_21#.t3 8.814904e2
R43 a_535_374# a_535_374#.t1 9.850050e1
R44 a_76_199# a_76_199#.t0 7.704304e2
R45 a_76_199# a_76_199#.t1 9.381076e2
R46 a_76_199# a_76_199#.t2 1.034721e3
R47 a_76_199# a_76_199#.t3 3.385250e2
R48 a_76_199# a_76_199#.t4 5.493877e2
R49 a_76_199# a_76_199#.t5 7.840893e2
R50 a_76_199#.t0 a_76_199#.t3 1.546404e2
R51 a_76_199#.t1 a_76_199#.t2 5.159848e2
R52 a_76_199#.t4 a_76_199#.t5 5.936425e2
C0 A0 S 0.03411f
C1 A0 VNB 0.10097f
C2 A0 VPB 0.1066f
C3 A0 VPWR 0.00732f
C4 A0 a_439_47# 0.00369f
C5 A0 a_505_21# 0.03829f
C6 A0 a_76_199# 0.05456f
C7 A1 A0 0.2668f
C8 A1 S 0.08722f
C9 A1 VNB 0.106f
C10 A1 VPB 0.07263f
C11 A1 VPWR 0.01137f
C12 A1 a_439_47# 0.00498f
C13 A1 a_505_21# 0.09927f
C14 A1 a_76_199# 0.18667f
C15 S VNB 0.19896f
C16 S VPWR 0.39824f
C17 S a_218_374# 0.00688f
C18 S a_505_21# 0.19751f
C19 S a_76_199# 0.31816f
C20 VGND A0 0.04422f
C21 VGND A1 0.07562f
C22 VGND S 0.03982f
C23 VGND VNB 0.49293f
C24 VGND VPB 0.01346f
C25 VGND VPWR 0.08036f
C26 VGND X 0.05952f
C27 VGND a_218_374# 0
C28 VGND a_218_47# 0.00491f
C29 VGND a_439_47# 0.00359f
C30 VGND a_505_21# 0.12566f
C31 VGND a_535_374# 0
C32 VGND a_76_199# 0.16029f
C33 VPB S 0.17119f
C34 VPB VNB 0.87055f
C35 VPB VPWR 0.12653f
C36 VPB X 0.01205f
C37 VPB a_505_21# 0.07848f
C38 VPB a_76_199# 0.0503f
C39 VPWR VNB 0.40184f
C40 VPWR a_218_374# 0.00177f
C41 VPWR a_505_21# 0.08446f
C42 VPWR a_76_199# 0.05785f
C43 X S 0.0085f
C44 X VNB 0.09088f
C45 X VPWR 0.12793f
C46 X a_76_199# 0.07897f
C47 a_218_374# a_76_199# 0.00557f
C48 a_218_47# VPWR 0
C49 a_218_47# X 0
C50 a_218_47# a_76_199# 0.00783f
C51 a_439_47# VPWR 0
C52 a_505_21# VNB 0.21228f
C53 a_535_374# S 0.00526f
C54 a_535_374# VPWR 0
C55 a_535_374# a_76_199# 0
C56 a_76_199# VNB 0.10332f
.ends
