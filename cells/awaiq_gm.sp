* awaiq_gm: current-feedback linearized transconductor
.subckt awaiq_gm vdd vss inp inn srcp srcn gatep gaten shiftp shiftn ibp ibn

* pmos bias diode
* narrower than a source finger, so 50 uA gives 0.7 mA at the sources' lower drain voltage
xpdiode ibp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38

* pmos sources
* 91 um2 for offset, vdsat 0.22 V at 0.7 mA
xsourcep drainp ibp vdd vdd sky130_fd_pr__pfet_01v8 w=182 l=0.5 nf=14 ad=26.39 as=30.16 pd=186.06 ps=212.64
xsourcen drainn ibp vdd vdd sky130_fd_pr__pfet_01v8 w=182 l=0.5 nf=14 ad=26.39 as=30.16 pd=186.06 ps=212.64

* input devices
* lvt and wide, so the clamped source stays near 0.35 V
xinputp drainp inp clampp vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
xinputn drainn inn clampn vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9

* degeneration, two halves of 325 ohm
* 650 ohm keeps the peak vin/r at 0.36 of i_b for 200 mV
xdegenp clampp mid vss sky130_fd_pr__res_high_po w=2.85 l=1.6
xdegenn clampn mid vss sky130_fd_pr__res_high_po w=2.85 l=1.6

* level shifters
* short lvt keeps the input drain low enough for the pmos source at 1.62 V
xshiftp vdd drainp shiftp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xshiftn vdd drainn shiftn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 30 uA, three units of the cmfb bias diode
* more current raises the follower's pole-zero pair and costs loop margin
xshiftsinkp shiftp ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
xshiftsinkn shiftn ibn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* follower bypass
* 1 pF carries the sink gates at the loop's crossover, which the follower alone cannot
xbypassp drainp shiftp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xbypassn drainn shiftn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* current sinks
* 160 um2 for offset, vdsat under 0.1 V at 1.2 mA
xsinkp clampp gatep vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.4 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
xsinkn clampn gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.4 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22

* mirror outputs, 1:1
* same size and finger count as the sinks, so the copy ratio is exact
xmirrorp mirrorp gatep vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.4 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
xmirrorn mirrorn gaten vss vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.4 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22

* mirror cascodes
* gate on the input, so the mirror drain follows the clamped source
* twice the input device's width keeps it saturated at slow
xcascodep srcp inp mirrorp vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
xcascoden srcn inn mirrorn vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 nf=16 ad=58 as=65.25 pd=404.64 ps=455.22
.ends awaiq_gm
