* schematic of the case, for its port order
.subckt pair vss in out bias
xinput out in tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=3
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xload out bias vss sky130_fd_pr__res_high_po w=1.41 l=3.14
.ends pair
