* awaiq_latch: source-coupled latch
.subckt awaiq_latch vdd vss dp dn ckt ckh nbias qp qn

* loads, high level 0.2 V below vdd, 0.5 V swing at 0.6 mA
* the drop keeps the lobuf pair, whose gates sit on qp and qn, out of triode
xrtop vdd top vss sky130_fd_pr__res_high_po w=2.85 l=1.67
xrp top qp vss sky130_fd_pr__res_high_po w=1.41 l=2.41
xrn top qn vss sky130_fd_pr__res_high_po w=1.41 l=2.41

* track pair
* lvt leaves room for clock pair and tail at slow
xdp qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xdn qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* hold pair
* loop gain above 2 at fast with the full tail
xhp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xhn qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* clock pair
* wide so a 0.2 V differential peak steers nearly all the tail current
xct track ckt tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
xch hold ckh tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9

* tail, 30 mirror units
* vdsat 0.1 V at 0.6 mA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.6 pd=129 ps=137
.ends awaiq_latch
