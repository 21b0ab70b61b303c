* awaiq_secondlatch: latch of the second divide-by-two, at 0.17 mA against the 0.64 mA of awaiq_latch
.subckt awaiq_secondlatch vdd vss dp dn ckt ckh nbias qp qn outp outn

* loads, 0.6 V swing at 0.17 mA, high level at vdd
xrp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=13.25
xrn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=13.25

* track pair, as the first stage's
* 12 um lifts the track node, so the clock pair keeps 62 mV of margin at the clock's peak at slow with the 400 mV clock, where 6 um left -4 mV
xdp qn dp track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xdn qp dn track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* hold pair
* same devices as the track pair, so both halves of the cycle load qp and qn alike
xhp qn qp hold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xhn qp qn hold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* clock pair
* its offset against the clock's slope sets most of the band-1 i/q phase spread
* 8 um by 0.5 um for a 1.9 mV sigma, which the clock buffer's 0.4 V peak-to-peak on each line still steers fully
xct track ckt tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xch hold ckh tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* tail, 9 mirror units
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.22 as=6.38 pd=38.6 ps=47.2

* source followers
* a third of the first stage's width, for the 60 uA sink and the small lo pair gates they drive
xfollowp vdd qp outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xfollown vdd qn outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58

* follower pull-downs, 5.1 kOhm each into a shared sink of 6 mirror units
* 5.1 kOhm drops 0.3 V at 60 uA, as in the first stage
* the falling lo edges slew on this current, and slow falling edges turn lo buffer offsets into i/q phase
xpullp outp common vss sky130_fd_pr__res_high_po w=0.69 l=9.8
xpulln outn common vss sky130_fd_pr__res_high_po w=0.69 l=9.8
xsink common nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
.ends awaiq_secondlatch
