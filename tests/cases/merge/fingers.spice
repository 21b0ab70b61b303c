* three fingers of one device, one flipped, a dummy and the wiring
.subckt pair out in bias vss
X0 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.15
X1 tail in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=1.5 as=0.5 ps=3 w=2 l=0.15
X2 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.25 ps=1.5 w=2 l=0.15
X3 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=1.5 as=0.25 ps=1.5 w=2 l=0.15
X5 out bias vss sky130_fd_pr__res_high_po_1p41 l=3.14
C0 out vss 12.5f
C1 in out 0.75f
C2 tail vss 3.1f
.ends
