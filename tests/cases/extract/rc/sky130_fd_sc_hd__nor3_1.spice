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
R0 A A.n0 1.707260e2
R1 A.n0 A.t0 1.567020e2
R2 A.n0 A.t1 2.290010e2
R3 B B.n0 1.655180e2
R4 B.n0 B.t0 1.692370e2
R5 B.n0 B.t1 2.415360e2
R6 C C.n0 1.562680e2
R7 C.n0 C.t0 1.587160e2
R8 C.n0 C.t1 2.310170e2
R9 VGND VGND.t0 2.863071e2
R10 VGND VGND.t1 4.378829e2
R11 VGND VGND.t2 4.378829e2
R12 VGND.t0 VGND.t1 1.960560e5
R13 VGND.t0 VGND.t2 1.960560e5
R14 VGND.t1 VGND.t2 5.286279e1
R15 VPWR VPWR.t0 3.453170e2
R16 Y Y.n2 2.763100e0
R17 Y.n0 Y.n1 1.929060e2
R18 Y.n0 Y.t0 2.492360e1
R19 Y.n0 Y.t1 2.492360e1
R20 Y.n1 Y.n2 1.694760e2
R21 Y.n1 Y.t2 2.763080e2
R22 Y.n2 Y.t3 2.232900e2
R23 a_109_297# a_109_297#.t1 5.319050e1
R24 a_193_297# a_193_297#.t1 5.319050e1
C0 A B 5.655000e-17
C1 A VGND 1.795800e-17
C2 A VNB 5.331200e-17
C3 A VPB 1.622361e-17
C4 A VPWR 1.885497e-17
C5 A Y 1.125600e-16
C6 A.n0 VGND 1.738060e-17
C7 A.n0 VNB 5.159786e-17
C8 A.n0 VPB 1.570197e-17
C9 A.n0 VPWR 1.824873e-17
C10 A.t0 VGND 4.960813e-18
C11 A.t0 VNB 1.472719e-17
C12 A.t0 VPB 4.481696e-18
C13 A.t0 VPWR 5.208596e-18
C14 A.t1 VGND 7.950592e-18
C15 A.t1 VNB 2.360296e-17
C16 A.t1 VPB 7.182721e-18
C17 A.t1 VPWR 8.347709e-18
C18 B C 9.363000e-17
C19 B VGND 8.518271e-18
C20 B VNB 2.671134e-17
C21 B VPB 1.271736e-17
C22 B VPWR 5.764846e-18
C23 B Y 2.040400e-16
C24 B a_109_297# 8.970000e-18
C25 B.n0 VGND 4.942240e-18
C26 B.n0 VNB 1.549773e-17
C27 B.n0 VPB 7.378518e-18
C28 B.n0 VPWR 3.344722e-18
C29 B.t0 VGND 2.194595e-18
C30 B.t0 VNB 6.881747e-18
C31 B.t0 VPB 3.276422e-18
C32 B.t0 VPWR 1.485220e-18
C33 B.t1 VGND 3.494894e-18
C34 B.t1 VNB 1.095919e-17
C35 B.t1 VPB 5.217704e-18
C36 B.t1 VPWR 2.365213e-18
C37 C VGND 3.633086e-18
C38 C VNB 2.410870e-17
C39 C VPB 8.033327e-18
C40 C VPWR 2.048651e-18
C41 C Y 9.403000e-17
C42 C.n0 VGND 6.953240e-18
C43 C.n0 VNB 4.614081e-17
C44 C.n0 VPB 1.537471e-17
C45 C.n0 VPWR 3.920843e-18
C46 C.t0 VGND 2.339159e-18
C47 C.t0 VNB 1.552236e-17
C48 C.t0 VPB 5.172249e-18
C49 C.t0 VPWR 1.319022e-18
C50 C.t1 VGND 3.744515e-18
C51 C.t1 VNB 2.484813e-17
C52 C.t1 VPB 8.279714e-18
C53 C.t1 VPWR 2.111484e-18
C54 VGND VNB 2.644800e-16
C55 VGND VPB 4.660000e-18
C56 VGND VPWR 4.065000e-17
C57 VGND Y 2.011215e-17
C58 VGND Y.n0 7.430834e-18
C59 VGND Y.n1 4.106260e-17
C60 VGND Y.n2 2.463738e-17
C61 VGND Y.t0 3.652346e-18
C62 VGND Y.t1 3.652346e-18
C63 VGND Y.t2 1.633998e-17
C64 VGND Y.t3 2.013237e-17
C65 VNB VPB 4.275700e-16
C66 VNB VPWR 2.306700e-16
C67 VNB Y 1.109676e-17
C68 VNB Y.n0 4.099920e-18
C69 VNB Y.n1 2.265605e-17
C70 VNB Y.n2 1.359353e-17
C71 VNB Y.t0 2.015161e-18
C72 VNB Y.t1 2.015161e-18
C73 VNB Y.t2 9.015490e-18
C74 VNB Y.t3 1.110792e-17
C75 VPB VPWR 5.275000e-17
C76 VPB Y 2.043213e-18
C77 VPB Y.n0 7.549060e-19
C78 VPB Y.n1 4.171590e-18
C79 VPB Y.n2 2.502936e-18
C80 VPB Y.t0 3.710455e-19
C81 VPB Y.t1 3.710455e-19
C82 VPB Y.t2 1.659995e-18
C83 VPB Y.t3 2.045268e-18
C84 VPWR Y 2.505285e-17
C85 VPWR Y.n0 9.256275e-18
C86 VPWR Y.n1 5.114993e-17
C87 VPWR Y.n2 3.068973e-17
C88 VPWR Y.t0 4.549573e-18
C89 VPWR Y.t1 4.549573e-18
C90 VPWR Y.t2 2.035402e-17
C91 VPWR Y.t3 2.507804e-17
C92 VPWR a_109_297# 1.170000e-18
C93 VPWR a_109_297#.t1 1.170000e-18
C94 VPWR a_193_297# 2.175000e-18
C95 VPWR a_193_297#.t1 2.175000e-18
C96 Y a_109_297# 1.118000e-17
C97 Y a_193_297# 1.531000e-17
.ends
