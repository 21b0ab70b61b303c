* awaiq_lobuf: lo buffer for one quad, selecting the stage and the sideband
.subckt awaiq_lobuf vdd vss firstp firstn secondp secondn nbias bandon bandoff lsbon lsboff outp outn

* shared load, high level 0.3 V below vdd
xrshared vdd top vss sky130_fd_pr__res_high_po w=2.85 l=2.43

* loads, 0.55 V swing at 0.8 mA
xrp top outp vss sky130_fd_pr__res_high_po w=1.41 l=1.79
xrn top outn vss sky130_fd_pr__res_high_po w=1.41 l=1.79

* input coupling from the followers of each stage
* 810 fF against about 30 fF of pair gates
* bottom plate on the follower side, 8 fF from the kit's metal3 area and fringe capacitance
xcouplefirstp firstgatep firstp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouplefirstn firstgaten firstn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouplesecondp secondgatep secondp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouplesecondn secondgaten secondn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cbottomfirstp firstp vss 8f
cbottomfirstn firstn vss 8f
cbottomsecondp secondp vss 8f
cbottomsecondn secondn vss 8f

* gate level, 0.43 V below vdd at 20 uA, through 41 kOhm to each gate
* it puts the gates where the latch nodes used to drive them, 0.2 V to 0.7 V below vdd
* 35 ns with the coupling capacitor, long against the 1 ns lo period
xrlevel vdd level vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xlevelsink level nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgatefirstp level firstgatep vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgatefirstn level firstgaten vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgatesecondp level secondgatep vss sky130_fd_pr__res_high_po w=0.35 l=40
xrgatesecondn level secondgaten vss sky130_fd_pr__res_high_po w=0.35 l=40

* input pairs, a straight and a crossed one for each stage, all on the one load
* standard vt keeps them saturated with their gates at the coupled level
* the off pair of the running stage is wired the other way round, so its gate and drain move together and add no miller charge
xfirstp outn firstgatep firsttail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xfirstn outp firstgaten firsttail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xfirstcrossp outp firstgatep firstcrosstail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xfirstcrossn outn firstgaten firstcrosstail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
* 8 um for the second stage, whose drains load the outputs in band 0 too
xsecondp outn secondgatep secondtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xsecondn outp secondgaten secondtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xsecondcrossp outp secondgatep secondcrosstail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xsecondcrossn outn secondgaten secondcrosstail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* tails, 40 mirror units each, only the selected one on
* vdsat 0.1 V at 0.8 mA
xtailfirst firsttail firstbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.4 pd=172 ps=180
xtailfirstcross firstcrosstail firstcrossbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.4 pd=172 ps=180
xtailsecond secondtail secondbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.4 pd=172 ps=180
xtailsecondcross secondcrosstail secondcrossbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.4 pd=172 ps=180

* tail gate selection, a band switch then a sideband switch from nbias
* lvt and 8 um, so the tails follow nbias at the ripple frequencies as before
xpassfirst nbias bandoff firstband vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xpasssecond nbias bandon secondband vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xpassfirstupper firstband lsboff firstbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xpassfirstlower firstband lsbon firstcrossbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xpasssecondupper secondband lsboff secondbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xpasssecondlower secondband lsbon secondcrossbias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* pull-downs, either switch holds a deselected tail off
* minimum size, since they carry no current and only load the tail gates
xdownfirstband firstbias bandon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownfirstupper firstbias lsbon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownfirstcrossband firstcrossbias bandon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownfirstlower firstcrossbias lsboff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownsecondband secondbias bandoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownsecondupper secondbias lsbon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownsecondcrossband secondcrossbias bandoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownsecondlower secondcrossbias lsboff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends awaiq_lobuf
