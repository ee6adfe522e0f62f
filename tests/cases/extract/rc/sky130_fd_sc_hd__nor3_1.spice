* riage RC netlist of sky130_fd_sc_hd__nor3_1: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__nor3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR.t0 A.t1 a_193_297#.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 sa=1.1 sb=0.26 sd=0 nrd=0 nrs=0
X1 a_193_297# B.t1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 sa=0.68 sb=0.68 sd=0 nrd=0 nrs=0
X2 Y.t1 B.t0 VGND.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=0.68 sb=0.68 sd=0 nrd=0 nrs=0
X3 VGND.t0 A.t0 Y.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 sa=1.1 sb=0.26 sd=0 nrd=0 nrs=0
X4 a_109_297#.t1 C.t1 Y.t3 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=1.1 sd=0 nrd=0 nrs=0
X5 VGND.t2 C.t0 Y.t2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=1.1 sd=0 nrd=0 nrs=0
R0 A A.t0 4.442533e2
R1 A A.t1 6.492224e2
R2 A.t0 A.t1 5.958931e2
R3 B B.t0 4.507285e2
R4 B B.t1 6.432822e2
R5 B.t0 B.t1 6.577360e2
R6 C C.t0 4.223451e2
R7 C C.t1 6.147388e2
R8 C.t0 C.t1 6.243690e2
R9 VGND VGND.t0 2.863071e2
R10 VGND VGND.t1 4.378829e2
R11 VGND VGND.t2 4.378829e2
R12 VGND.t0 VGND.t1 1.960560e5
R13 VGND.t0 VGND.t2 1.960560e5
R14 VGND.t1 VGND.t2 5.286279e1
R15 VPWR VPWR.t0 3.453170e2
R16 Y Y.t0 1.023644e3
R17 Y Y.t1 1.023644e3
R18 Y Y.t2 6.886207e2
R19 Y Y.t3 2.282007e2
R20 Y.t0 Y.t1 5.192479e1
R21 Y.t0 Y.t2 1.622388e3
R22 Y.t0 Y.t3 8.272212e4
R23 Y.t1 Y.t2 1.622388e3
R24 Y.t1 Y.t3 8.272212e4
R25 Y.t2 Y.t3 5.564841e4
R26 a_109_297# a_109_297#.t1 5.319050e1
R27 a_193_297# a_193_297#.t1 5.319050e1
C0 A B 0.05655f
C1 A VNB 0.14324f
C2 B C 0.09363f
C3 B VNB 0.06005f
C4 C VNB 0.11062f
C5 VGND A 0.04825f
C6 VGND B 0.01915f
C7 VGND C 0.01667f
C8 VGND VNB 0.26448f
C9 VGND VPB 0.00466f
C10 VGND VPWR 0.04065f
C11 VGND Y 0.13702f
C12 VGND a_109_297# 0
C13 VGND a_193_297# 0
C14 VPB A 0.04359f
C15 VPB B 0.02859f
C16 VPB C 0.03686f
C17 VPB VNB 0.42757f
C18 VPWR A 0.05066f
C19 VPWR B 0.01296f
C20 VPWR C 0.0094f
C21 VPWR VNB 0.23067f
C22 VPWR VPB 0.05275f
C23 VPWR Y 0.17068f
C24 VPWR a_109_297# 0.00234f
C25 VPWR a_193_297# 0.00435f
C26 Y A 0.11256f
C27 Y B 0.20404f
C28 Y C 0.09403f
C29 Y VNB 0.0756f
C30 Y VPB 0.01392f
C31 Y a_109_297# 0.01118f
C32 Y a_193_297# 0.01531f
C33 a_109_297# B 0.00897f
C34 a_193_297# B 0
.ends
