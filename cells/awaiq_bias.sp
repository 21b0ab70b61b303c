* awaiq_bias: beta multiplier, 1/R reference, bias lines
.subckt awaiq_bias vdd vss ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm enon enoff

* beta multiplier
* 13 uA at tt, k = 4
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xm2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=20 ps=20
* 7.2 kOhm sets the constant-gm current
xr1 degen vss vss sky130_fd_pr__res_high_po w=1.41 l=30
* wide so the diode stays under 1.25 V at slow and xm2 keeps its vds
xm3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.9 as=2.9 pd=20 ps=20
xm4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.9 as=2.9 pd=20 ps=20

* start-up
* sub-uA pull-up, outvoted by xkicksense once nbias is live
* its gate on enoff cuts the pull-up current in power-down
xkickpull kick enoff vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkicksense kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
* pulls pbias down from the dead state, off when running
xkick pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* reference loop
* The loop holds xmp at the constant-gm current, so its source-gate voltage (about 1.25 V)
* sits across xr2 and ref current is 1.25 V / R. Threshold and overdrive drifts of xmp cancel to 4 %.
* copy of xm4, 13 uA
xmirror gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.9 as=2.9 pd=20 ps=20
* w/l 6 sets the reference near 1.25 V with the flattest drift
xmp sense ref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.7 as=1.7 pd=12.6 ps=12.6
* long 1:1 mirror, so its error stays out of the loop's set point
xmd sense sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
xmm gate sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6
* vdsat under 0.15 V, ref is only 0.32 V above vss at slow
xmn ref gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=5 ad=7 as=7 pd=50 ps=50
* 25 kOhm, 50 uA at tt
xr2a vdd ref1 vss sky130_fd_pr__res_high_po w=1.41 l=20.7
xr2b ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=20.7
xr2c ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=20.7
xr2d ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=20.7
xr2e ref4 ref vss sky130_fd_pr__res_high_po w=1.41 l=20.7
* dominant pole at gate, the series resistor adds a zero near the 40 MHz crossover
xcgate gatecap vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrgate gate gatecap vss sky130_fd_pr__res_high_po w=1.41 l=2

* transconductor sinks
* 44.25 uA from xmn and 5 uA from the beta multiplier, 49.25 uA each at tt
* 1.5 % under the first 50 uA, which brings the whole circuit within 9.7 mA at tt
* the beta share rises at 85 C, where the clamping loop has the least gain at the tone
* a larger share lowers i_b r at slow
xgmi ibp_gmi gate vss vss sky130_fd_pr__nfet_01v8 w=35.4 l=2 nf=5 ad=6.3 as=6.3 pd=45 ps=45
xgmbetai ibp_gmi nbias vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=2 ad=0.5 as=0.5 pd=4.3 ps=4.3
xgmq ibp_gmq gate vss vss sky130_fd_pr__nfet_01v8 w=35.4 l=2 nf=5 ad=6.3 as=6.3 pd=45 ps=45
xgmbetaq ibp_gmq nbias vss vss sky130_fd_pr__nfet_01v8 w=1.67 l=2 ad=0.5 as=0.5 pd=4.3 ps=4.3

* common-mode reference
* 20 uA through 24 kOhm from vdd
xmv vcm gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=3.5 as=3.5 pd=25 ps=25
xrva vdd vcm1 vss sky130_fd_pr__res_high_po w=1.41 l=19.4
xrvb vcm1 vcm2 vss sky130_fd_pr__res_high_po w=1.41 l=19.4
xrvc vcm2 vcm3 vss sky130_fd_pr__res_high_po w=1.41 l=19.4
xrvd vcm3 vcm4 vss sky130_fd_pr__res_high_po w=1.41 l=19.4
xrve vcm4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=19.4
* holds vcm still above the resistor corner, near 15 MHz
* the cm loops pass a vcm that follows vdd on to the outputs, which then ripple more than vdd near 250 MHz
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* pmos bias line
* 20 uA
xmi pgate gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=3.5 as=3.5 pd=25 ps=25
xmq pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.9 as=2.9 pd=20 ps=20
* halves the output ripple at 62.5 MHz
xcpgate pgate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* divider source
* 40 uA, saturated down to vdd 1.5 V at slow
xdiv ibn_div pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=5.8 as=5.8 pd=38 ps=38

* cmfb and level shifter unit
* 5 uA from pgate and 5 uA from pbias, 10 uA at tt, so the shifters speed up at 85 C
* only half from pbias, because the beta multiplier's current follows vdd
xcmi ibn_cmi pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=9 ps=9
xcmbetai ibn_cmi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.38 l=1 ad=1.3 as=1.3 pd=9.7 ps=9.7
xcmq ibn_cmq pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=9 ps=9
xcmbetaq ibn_cmq pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.38 l=1 ad=1.3 as=1.3 pd=9.7 ps=9.7

* power-down
* Each switch holds a node at the rail that turns its devices off, and none sits in a current path.
* narrow and 0.5 um long, so the off switches move no bias current while running
xoffnbias nbias enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffpbias pbias enon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffkick kick enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffgate gate enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffpgate pgate enon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* outputs to their off rails
* vcm rises to vdd through its resistors once xmv is off, which leaves the cmfb pair on a dead tail
xoffdiv ibn_div enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffcmi ibn_cmi enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffcmq ibn_cmq enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffgmi ibp_gmi enon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffgmq ibp_gmq enon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends awaiq_bias
