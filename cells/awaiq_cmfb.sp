* awaiq_cmfb: output common-mode feedback and pmos loads of one quad
.subckt awaiq_cmfb vdd vss outp outn ctap vcm gatep gaten ibn enon

* nmos bias diode, 10 uA unit
xndiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier
* 60 uA tail, six units
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* short pair and diodes keep their poles far above the loop's crossover
xsense sensedrain ctap tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xreference referencedrain vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsensediode sensedrain sensedrain vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xreferencediode referencedrain referencedrain vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* trim current into the load gate
* the sense current is pushed into the load gate, so a high centre tap lowers the load current
xpush loadgate sensedrain vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica of the quad current, 28 uA each side
* 1/25 of a sink, differential signal cancels in the sum
xreplicap loadgate gatep vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.45 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
xreplican loadgate gaten vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.45 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16

* load gate diode, 2.5 um against the loads' 8.75 um fingers
* carries the replica current less the trim, 25 uA
xloaddiode loadgate loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58

* pmos loads
* short and narrow for the output capacitance budget, vdsat 0.26 V at 0.7 mA
xloadp outp loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.25 nf=8 ad=10.15 as=12.688 pd=72.32 ps=90.4
xloadn outn loadgate vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.25 nf=8 ad=10.15 as=12.688 pd=72.32 ps=90.4

* miller capacitors, 30 fF to each output
* sized for 61 degrees of cm loop margin at slow
xmillerp outp loadgate sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
xmillern outn loadgate sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

* power-down switch
* on its diode alone the load gate rests a threshold below vdd, so it is held at vdd
* 1/0.5 um, as the transconductor's holds
xoffload loadgate enon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends awaiq_cmfb
