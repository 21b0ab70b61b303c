* awaiq_latch: source-coupled latch with source-follower outputs
.subckt awaiq_latch vdd vss dp dn ckt ckh nbias sinkbias qp qn outp outn

* loads, 0.6 V swing at 0.64 mA, high level at vdd
* wide because the followers and the buffer coupling pass about 75 % of it
xrp vdd qp vss sky130_fd_pr__res_high_po w=1.41 l=3
xrn vdd qn vss sky130_fd_pr__res_high_po w=1.41 l=3

* track pair
* 12 um keeps the load nodes light, 8 um loses the held state at ff, 1.62 V, 85 C
* standard vt, because an lvt pair leaves the on device in triode at the 0.6 V swing when hot
xdp qn dp track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xdn qp dn track vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* hold pair
* same devices as the track pair, so both halves of the cycle load qp and qn alike
xhp qn qp hold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xhn qp qn hold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* clock pair
* wide so a 0.2 V differential peak steers nearly all the tail current
xct track ckt tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
xch hold ckh tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9

* tail, 32 mirror units
* vdsat 0.1 V at 0.64 mA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32 ad=18.6 as=19.7 pd=138 ps=146

* source followers
* source in the middle strip, so the output sees the smaller diffusion
xfollowp vdd qp outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.2 ps=12.6
xfollown vdd qn outn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.2 ps=12.6

* follower pull-downs, 3.6 kOhm each into a shared sink of 9 mirror units
* the sink sets the current, so it holds still while vdd moves, and its capacitance sits on the common node
* 9 units keep the divider within 3.2 mA at tt, and the falling follower edges slew on this current
* 3.6 kOhm drops 0.31 V at 87 uA, more than the 0.21 V peak of the follower swing, so the swing is not clipped
xpullp outp common vss sky130_fd_pr__res_high_po w=0.69 l=6.6
xpulln outn common vss sky130_fd_pr__res_high_po w=0.69 l=6.6
xsink common nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* 5 of the 9 units on sinkbias, off in band 1
* the followers then drive only the clock buffer and the deselected lo pairs, so 4 units do
xsinkband common sinkbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=2.9 as=4.06 pd=21.5 ps=30
.ends awaiq_latch
