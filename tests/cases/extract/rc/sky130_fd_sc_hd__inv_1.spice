* riage RC netlist of sky130_fd_sc_hd__inv_1: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.26 sd=0 nrd=0 nrs=0
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.26 sd=0 nrd=0 nrs=0
R0 A A.n0 1.586670e2
R1 A.n0 A.t0 1.582750e2
R2 A.n0 A.t1 2.305760e2
R3 VGND VGND.t0 1.669510e2
R4 VPWR VPWR.t0 2.649040e2
R5 Y Y.n0 9.145459e-1
R6 Y Y.t0 1.528890e2
R7 Y.n0 Y.t1 2.355600e2
C0 A VGND 7.800191e-18
C1 A VNB 2.175972e-17
C2 A VPB 7.371573e-18
C3 A VPWR 7.477910e-18
C4 A Y 4.760000e-17
C5 A.n0 VGND 2.145602e-17
C6 A.n0 VNB 5.985456e-17
C7 A.n0 VPB 2.027702e-17
C8 A.n0 VPWR 2.056952e-17
C9 A.t0 VGND 7.082808e-18
C10 A.t0 VNB 1.975848e-17
C11 A.t0 VPB 6.693610e-18
C12 A.t0 VPWR 6.790166e-18
C13 A.t1 VGND 1.134098e-17
C14 A.t1 VNB 3.163724e-17
C15 A.t1 VPB 1.071780e-17
C16 A.t1 VPWR 1.087240e-17
C17 VGND VNB 2.442100e-16
C18 VGND VPB 1.319000e-17
C19 VGND VPWR 3.401000e-17
C20 VGND Y 3.103624e-17
C21 VGND Y.n0 3.058481e-17
C22 VGND Y.t0 1.508428e-17
C23 VGND Y.t1 2.315466e-17
C24 VNB VPB 3.389800e-16
C25 VNB VPWR 2.058200e-16
C26 VNB Y 2.986765e-17
C27 VNB Y.n0 2.943321e-17
C28 VNB Y.t0 1.451632e-17
C29 VNB Y.t1 2.228283e-17
C30 VPB VPWR 6.649000e-17
C31 VPB Y 5.513549e-18
C32 VPB Y.n0 5.433352e-18
C33 VPB Y.t0 2.679703e-18
C34 VPB Y.t1 4.113396e-18
C35 VPWR Y 3.965466e-17
C36 VPWR Y.n0 3.907787e-17
C37 VPWR Y.t0 1.927302e-17
C38 VPWR Y.t1 2.958445e-17
.ends
