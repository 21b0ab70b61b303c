* awaiq_clockbuf: clock buffer of the second divide-by-two
.subckt awaiq_clockbuf vdd vss inp inn nbias outp outn

* loads, 0.8 V swing at 320 uA fully steered, about 0.45 V on each line as the followers drive the pair
* a large swing steers the second stage's clock pairs fully, so only their offsets against the clock's slope remain
xrp vdd drainp vss sky130_fd_pr__res_high_po w=0.69 l=4.4
xrn vdd drainn vss sky130_fd_pr__res_high_po w=0.69 l=4.4

* input coupling from the first stage's followers
* the followers sit up to 0.85 V below the latch nodes at slow, too low for the pair and its tail
* 200 fF against about 7 fF of pair gate, bottom plate on the gate side so the followers see only the top plate
xcouplep inp gatep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcouplen inn gaten sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cbottomp gatep vss 3f
cbottomn gaten vss 3f

* gate level, 0.5 V below vdd at 20 uA, through 100 kOhm to each gate
* the pair's gate-source voltage is 0.85 V at slow, so a lower level leaves the tail in triode
xrlevel vdd level vss sky130_fd_pr__res_high_po w=0.35 l=24.2
xlevelsink level nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrgatep level gatep vss sky130_fd_pr__res_high_po w=0.35 l=100
xrgaten level gaten vss sky130_fd_pr__res_high_po w=0.35 l=100

* input pair
* lvt and 4 um, for the gain that sharpens the clock, at about 3 fF more on each follower than 2 um
* the dummy carries the same pair, so the first stage's i and q stay alike in band 0
* drain in the middle strip
xinp drainn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xinn drainp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail, 16 mirror units
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2

* output coupling to the second stage's clock pairs, which sit on the gate level through 50 kOhm
* the pair is not fully steered, so its offset would move the clock's crossings by tens of ps
* the coupling takes that offset out and passes on the duty that the first stage gives
* 590 fF against about 90 fF of clock pair gates and route, bottom plate on the buffer side
xcoupleoutp outp drainp sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcoupleoutn outn drainn sky130_fd_pr__cap_mim_m3_1 w=17 l=17
cbottomoutp drainp vss 7f
cbottomoutn drainn vss 7f
xrclockp level outp vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrclockn level outn vss sky130_fd_pr__res_high_po w=0.35 l=49.3
.ends awaiq_clockbuf
