* riage RC netlist of sky130_fd_sc_hd__inv_1: transistors and resistors from Magic extresist,
* capacitors from the C-only extraction (each net's total kept), body nets
* one node, plain wiring nodes removed exactly (src/extract/rc.rs)
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.26 sd=0 nrd=0 nrs=0
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.26 sd=0 nrd=0 nrs=0
R0 A A.t0 4.258563e2
R1 A A.t1 6.203901e2
R2 A.t0 A.t1 6.188573e2
R3 VGND VGND.t0 1.669510e2
R4 VPWR VPWR.t0 2.649040e2
R5 Y Y.t0 1.528890e2
R6 Y Y.t1 2.364745e2
C0 A VNB 0.13301f
C1 A VPB 0.04506f
C2 VGND A 0.04768f
C3 VGND VNB 0.24421f
C4 VGND VPB 0.01319f
C5 VGND VPWR 0.03401f
C6 VGND Y 0.09986f
C7 VPB VNB 0.33898f
C8 VPWR A 0.04571f
C9 VPWR VNB 0.20582f
C10 VPWR VPB 0.06649f
C11 Y A 0.0476f
C12 Y VNB 0.0961f
C13 Y VPB 0.01774f
C14 Y VPWR 0.12759f
.ends
