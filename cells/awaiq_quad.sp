* awaiq_quad: tail-less double-balanced switching quad
.subckt awaiq_quad outp outn lop lon srcp srcn vss

* switches
* 16 um, since wider switches load the lo buffer and raised counter-IM3 at slow
* 0.2 um long, so less of the signal current turns into lo phase at the crossings
* drains inside, so the outputs see the smaller diffusion
xswitchpp outp lop srcp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xswitchpn outn lon srcp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xswitchnn outn lop srcn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xswitchnp outp lon srcn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* common-source hold, 0.8 pF each
* holds the node through the lo crossings
* the lo-phase term changes sign between no hold and 1 pF, 0.8 pF leaves the least of it in both bands
xholdp srcp vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xholdn srcn vss sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
.ends awaiq_quad
