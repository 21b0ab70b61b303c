* awaiq_clockbuf: clock buffer of the second divide-by-two
.subckt awaiq_clockbuf vdd vss inp inn nbias outp outn

* shared load, middle of the swing 0.51 V below vdd
* the second stage's tails and clock pairs share the room below it, about 0.1 V each at slow and fast
xrshared vdd top vss sky130_fd_pr__res_high_po w=0.69 l=7.11

* loads, 0.4 V swing at 80 uA fully steered
xrp top outp vss sky130_fd_pr__res_high_po w=0.69 l=9.5
xrn top outn vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* input coupling from the first stage's followers
* the followers sit up to 0.85 V below the latch nodes at slow, too low for the pair and its tail
* 200 fF against about 3 fF of pair gate, bottom plate on the gate side so the followers see only the top plate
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
* lvt and 2 um, the least gate load on the followers
* the followers swing about 0.27 V in band 1, which steers most of the tail, so the clock reaches 0.3 V
xinp outn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn outp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 4 mirror units
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
.ends awaiq_clockbuf
