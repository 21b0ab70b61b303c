* awaiq_divider: divide-by-two with quadrature lo outputs
.include awaiq_ckin.sp
.include awaiq_latch.sp
.include awaiq_lobuf.sp

.subckt awaiq_divider vdd vss ckp ckn ibn loip loin loqp loqn

* reference diode, 2 mirror units at 40 uA
xdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* clock input
xckin vdd vss ckp ckn ibn clkp clkn awaiq_ckin

* master gives i, slave gives q
* the master takes the slave state crossed, which closes the negative loop
xmaster vdd vss sqn sqp clkp clkn ibn mqp mqn awaiq_latch
xslave vdd vss mqp mqn clkn clkp ibn sqp sqn awaiq_latch

* lo buffers
xbufi vdd vss mqp mqn ibn loip loin awaiq_lobuf
xbufq vdd vss sqp sqn ibn loqp loqn awaiq_lobuf

* estimated routes
cclkp clkp vss 10f
cclkn clkn vss 10f
cmqp mqp vss 10f
cmqn mqn vss 10f
csqp sqp vss 10f
csqn sqn vss 10f
cbias ibn vss 20f
.ends awaiq_divider
