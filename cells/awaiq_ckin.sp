* awaiq_ckin: clock input coupling and bias
.subckt awaiq_ckin vdd vss ckp ckn nbias clkp clkn

* coupling capacitors
* 390 fF against about 110 fF of clock pair gates, so 78 % of the swing reaches them
* bottom plate on the pad side, so the latch side sees only the top plate
xcp clkp ckp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcn clkn ckn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bias resistors, 6 kOhm each
* decay time constant 3.2 ns at slow, gates included
xrp clkp level vss sky130_fd_pr__res_high_po w=0.35 l=5.06
xrn clkn level vss sky130_fd_pr__res_high_po w=0.35 l=5.06

* clock level, 0.55 V below vdd at 20 uA
* it tracks vdd because the latch nodes do, so the clock pair keeps its drain-source voltage
* sink is one mirror unit
xrlevel vdd level vss sky130_fd_pr__res_high_po w=0.35 l=25.7
xsink level nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends awaiq_ckin
