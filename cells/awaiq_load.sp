* awaiq_load: output termination shared by both branches
.subckt awaiq_load rfp rfn ctap vss

* load resistors, 1 kOhm each side
* w 1.41 keeps the head under a quarter of the value
xrp rfp ctap vss sky130_fd_pr__res_high_po w=1.41 l=3.14
xrn rfn ctap vss sky130_fd_pr__res_high_po w=1.41 l=3.14

* output capacitors, 200 fF each side
* top plate on the output so the bottom plate sits on vss
xcp rfp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn rfn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends awaiq_load
