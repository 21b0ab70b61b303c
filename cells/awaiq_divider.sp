* awaiq_divider: divide-by-two with quadrature lo outputs
.include awaiq_ckin.sp
.include awaiq_latch.sp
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

* master gives i, slave gives q
* the master takes the slave state crossed, which closes the negative loop
xmaster vdd vss sqn sqp clkp clkn latchbias mqp mqn mop mon awaiq_latch
xslave vdd vss mqp mqn clkn clkp latchbias sqp sqn sop son awaiq_latch

* lo buffers, driven by the followers
xbufi vdd vss mop mon ibn loip loin awaiq_lobuf
xbufq vdd vss sop son ibn loqp loqn awaiq_lobuf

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
cbias ibn vss 20f
.ends awaiq_divider
