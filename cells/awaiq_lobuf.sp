* awaiq_lobuf: lo buffer for one quad
.subckt awaiq_lobuf vdd vss inp inn nbias outp outn

* shared load, high level 0.3 V below vdd
xrshared vdd top vss sky130_fd_pr__res_high_po w=2.85 l=2.43

* loads, 0.55 V swing at 0.8 mA
xrp top outp vss sky130_fd_pr__res_high_po w=1.41 l=1.79
xrn top outn vss sky130_fd_pr__res_high_po w=1.41 l=1.79

* input pair
* standard vt keeps it saturated with its gates at the latch high level
* switches the full tail with the 0.5 V latch swing
xip outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xin outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* tail, 40 mirror units
* vdsat 0.1 V at 0.8 mA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.4 pd=172 ps=180
.ends awaiq_lobuf
