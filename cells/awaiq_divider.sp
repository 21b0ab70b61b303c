* awaiq_divider: quadrature lo from the clock, divided by two in band 0 and by four in band 1
.include awaiq_ckin.sp
.include awaiq_latch.sp
.include awaiq_clockbuf.sp
.include awaiq_secondlatch.sp
.include awaiq_lobuf.sp

.subckt awaiq_divider vdd vss ckp ckn ibn loip loin loqp loqn bandon bandoff lsbon lsboff

* reference diode, 2 mirror units at 40 uA
xdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* clock input
xckin vdd vss ckp ckn ibn clkp clkn awaiq_ckin

* latch bias, 95 kOhm and 1.8 pF, corner below 1 MHz with the gates
* latch and follower currents set the lo timing, and supply ripple reaches ibn through the bias
* the buffer tails stay on ibn, so the lo levels answer the supply as before
xrfilter ibn latchbias vss sky130_fd_pr__res_high_po w=0.35 l=95
xcfilter latchbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* first stage, runs in both bands
* master gives i, slave gives q
* the master takes the slave state crossed, which closes the negative loop
xmaster vdd vss sqn sqp clkp clkn latchbias sinkbias mqp mqn mop mon awaiq_latch
xslave vdd vss mqp mqn clkn clkp latchbias sinkbias sqp sqn sop son awaiq_latch

* bias of the part of the first stage's follower sinks that band 1 turns off
xsinkpass latchbias bandoff sinkbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkdown sinkbias bandon vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage bias, on in band 1 only
xsecondpass latchbias bandon secondbias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseconddown secondbias bandoff vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock buffer on the first stage's i, and its dummy on q
* any load on i alone would delay it against q, so both followers see the same buffer
xclock vdd vss mop mon secondbias ck2p ck2n awaiq_clockbuf
xclockdummy vdd vss sop son secondbias dummyp dummyn awaiq_clockbuf

* dummy load, the clock pairs of the second stage
* 53 fF gives the dummy's drains the clock buffer's swing in band 1
xdummyloadp dummyp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xdummyloadn dummyn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second stage, runs in band 1
* master gives i, slave gives q, as in the first stage
xmaster2 vdd vss sqn2 sqp2 ck2p ck2n secondbias mqp2 mqn2 mop2 mon2 awaiq_secondlatch
xslave2 vdd vss mqp2 mqn2 ck2n ck2p secondbias sqp2 sqn2 sop2 son2 awaiq_secondlatch

* lo buffers, driven by the followers of both stages
* the lower sideband inverts q, so the i buffer holds its straight pairs and only the q buffer follows lsb
xbufi vdd vss mop mon mop2 mon2 ibn bandon bandoff vss vdd loip loin awaiq_lobuf
xbufq vdd vss sop son sop2 son2 ibn bandon bandoff lsbon lsboff loqp loqn awaiq_lobuf

* estimated routes
cclkp clkp vss 10f
cclkn clkn vss 10f
cmqp mqp vss 10f
cmqn mqn vss 10f
csqp sqp vss 10f
csqn sqn vss 10f
cmop mop vss 5f
cmon mon vss 5f
csop sop vss 5f
cson son vss 5f
cck2p ck2p vss 10f
cck2n ck2n vss 10f
cdummyp dummyp vss 10f
cdummyn dummyn vss 10f
cmqp2 mqp2 vss 10f
cmqn2 mqn2 vss 10f
csqp2 sqp2 vss 10f
csqn2 sqn2 vss 10f
cmop2 mop2 vss 5f
cmon2 mon2 vss 5f
csop2 sop2 vss 5f
cson2 son2 vss 5f
cbias ibn vss 20f
.ends awaiq_divider
