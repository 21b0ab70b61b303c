* awaiq_lobuf: lo buffer for one quad
.subckt awaiq_lobuf vdd vss inp inn nbias outp outn

* shared load, high level 0.3 V below vdd
xrshared vdd top vss sky130_fd_pr__res_high_po w=2.85 l=2.43

* loads, 0.55 V swing at 0.8 mA
xrp top outp vss sky130_fd_pr__res_high_po w=1.41 l=1.79
xrn top outn vss sky130_fd_pr__res_high_po w=1.41 l=1.79

* input coupling from the latch followers
* 810 fF against about 30 fF of pair gate
* bottom plate on the follower side, 8 fF from the kit's metal3 area and fringe capacitance
xcouplep gatep inp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouplen gaten inn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cbottomp inp vss 8f
cbottomn inn vss 8f

* gate level, 0.43 V below vdd at 20 uA, through 41 kOhm to each gate
* it puts the gates where the latch nodes used to drive them, 0.2 V to 0.7 V below vdd
* 35 ns with the coupling capacitor, long against the 1 ns lo period
xrlevel vdd level vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xlevelsink level nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgatep level gatep vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgaten level gaten vss sky130_fd_pr__res_high_po w=0.35 l=40

* input pair
* standard vt keeps it saturated with its gates at the coupled level
xip outn gatep tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xin outp gaten tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* tail, 40 mirror units
* vdsat 0.1 V at 0.8 mA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.4 pd=172 ps=180
.ends awaiq_lobuf
