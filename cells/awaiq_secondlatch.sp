* awaiq_secondlatch: latch of the second divide-by-two, at 0.12 mA against the 0.64 mA of awaiq_latch
.subckt awaiq_secondlatch vdd vss dp dn ckt ckh nbias qp qn outp outn

* loads, 0.6 V swing at 0.12 mA, high level at vdd
xrp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* track pair, half of the first stage's
* 6 um keeps the track node high enough for the clock pair at fast
xdp qn dp track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xdn qp dn track vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* hold pair
* same devices as the track pair, so both halves of the cycle load qp and qn alike
xhp qn qp hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xhn qp qn hold vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* clock pair
* an eighth of the first stage's, because its clock swings about 0.25 V on each line against 0.16 V there
xct track ckt tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
xch hold ckh tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2

* tail, 6 mirror units
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3

* source followers
* a third of the first stage's width, for the 30 uA sink and the small lo pair gates they drive
xfollowp vdd qp outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xfollown vdd qn outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58

* follower pull-downs, 10.3 kOhm each into a shared sink of 3 mirror units
* 10.3 kOhm drops 0.31 V at 30 uA, as in the first stage
xpullp outp common vss sky130_fd_pr__res_high_po w=0.69 l=20.7
xpulln outn common vss sky130_fd_pr__res_high_po w=0.69 l=20.7
xsink common nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=1.74 as=2.9 pd=12.9 ps=21.5
.ends awaiq_secondlatch
