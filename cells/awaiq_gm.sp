* awaiq_gm: current-feedback linearized transconductor
.subckt awaiq_gm vdd vss inp inn srcp srcn gatep gaten shiftp shiftn ibp ibn enoff

* pmos bias diode
* same length as the sources, 50 uA gives 0.7 mA at 14.7 times the width
xpdiode ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58

* pmos sources
* 544 um2 for offset, vdsat 0.16 V at 0.7 mA
xsourcep drainp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=1 nf=16 ad=78.88 as=88.74 pd=548.64 ps=617.22
xsourcen drainn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=1 nf=16 ad=78.88 as=88.74 pd=548.64 ps=617.22

* input devices
* lvt, long and wide, so the clamped source stays near 0.31 V at slow
xinputp drainp inp clampp vss sky130_fd_pr__nfet_01v8_lvt w=284 l=0.71 nf=8 ad=41.18 as=51.475 pd=286.32 ps=357.9
xinputn drainn inn clampn vss sky130_fd_pr__nfet_01v8_lvt w=284 l=0.71 nf=8 ad=41.18 as=51.475 pd=286.32 ps=357.9

* degeneration, two halves of 325 ohm
* 650 ohm keeps the peak vin/r at 0.36 of i_b for 200 mV
* wide, so the contact heads set less of the i/q gain mismatch
xdegenp clampp mid vss sky130_fd_pr__res_high_po w=5.73 l=4.42
xdegenn clampn mid vss sky130_fd_pr__res_high_po w=5.73 l=4.42

* level shifters
* short lvt keeps the input drain low enough for the pmos source at 1.62 V
* 240 um at 90 uA, so the follower carries most of the sink gate current at the same v_gs
xshiftp supplyp drainp shiftp vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22
xshiftn supplyn drainn shiftn vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22
* 90 uA, nine units of the cmfb bias diode
* the follower carries the sink gate current, so less of it is taken from the input device
xshiftsinkp shiftp ibn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9
xshiftsinkn shiftn ibn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9

* follower bypass
* 20 pF, about three times the sink and mirror gates, so the input drain drives them at the tone
* and the follower's current, curved by the gate charge, sets less of the sink current
xbypassp drainp shiftp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xbypassn drainn shiftn sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* current sinks
* standard vt, which matches 1.6 times better than lvt for its area
* 405 um2 for offset, vdsat 0.06 V at 1.1 mA
xsinkp clampp gatep vss vss sky130_fd_pr__nfet_01v8 w=900 l=0.45 nf=36 ad=130.5 as=137.75 pd=910.44 ps=961.02
xsinkn clampn gaten vss vss sky130_fd_pr__nfet_01v8 w=900 l=0.45 nf=36 ad=130.5 as=137.75 pd=910.44 ps=961.02

* mirror outputs, 1:1
* same size and finger count as the sinks, so the copy ratio is exact
xmirrorp mirrorp gatep vss vss sky130_fd_pr__nfet_01v8 w=900 l=0.45 nf=36 ad=130.5 as=137.75 pd=910.44 ps=961.02
xmirrorn mirrorn gaten vss vss sky130_fd_pr__nfet_01v8 w=900 l=0.45 nf=36 ad=130.5 as=137.75 pd=910.44 ps=961.02

* mirror cascodes
* gate on a fixed bias, so the mirror drain sits near 0.16 V whatever the input
* short lvt for the lowest vdsat under the quad's common-source node at slow
xcascodep srcp cascbias mirrorp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2
xcascoden srcn cascbias mirrorn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=16 ad=58 as=65.25 pd=404.6 ps=455.2

* cascode bias
* 50 uA, a copy of the bias diode, so it tracks 1/r
xcbsource cascbias ibp vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
* cascode replica at the cascodes' current density
xcbreplica cascbias cascbias cbfoot vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=2 ad=4.35 as=8.7 pd=31.16 ps=62.32
* 3.2 kOhm, 50 uA puts the replica source and the mirror drains at 0.16 V at every corner
xcbres cbfoot vss vss sky130_fd_pr__res_high_po w=1.41 l=12.68
* 0.8 pF holds the cascode gates against the kick from the common-source nodes
xcbcap cascbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-down switches
* every gate line of the transconductor is held at vss: the sink and mirror gates, the
* follower gates and the cascode gates
* 1 um wide, because narrower holds short enoff to vss in the drawn core
xoffgatep gatep enoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffgaten gaten enoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffdrainp drainp enoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffdrainn drainn enoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcascode cascbias enoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the lvt followers leak about 1 uA each at fast with their gates at vss, so their supply is cut too
* 20 um drops 16 mV at slow, well inside the followers' headroom
xheaderp supplyp enoff vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
xheadern supplyn enoff vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
.ends awaiq_gm
