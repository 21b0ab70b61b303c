model bench: conversion of the I branch into the shared load, current injected at its quad
.include ../cells/awaiq.sp

* injected amplitude, the transconductor's current at the nominal baseband
.include levels.spice

.param ckswing=0.2 ckcm=0.9 bbcm=1.0
.param ckhigh={ckcm+ckswing/2} cklow={ckcm-ckswing/2}

* 10 mV, 62.5 MHz supply ripple from 80 ns
vsup vdd vclean {vdd}
vripple vclean 0 sin(0 10m 62.5meg 80n)

* 2 GHz clock as in the ssb bench
vckp ckpsource 0 pwl(0 {ckcm} 25p {ckhigh} 225p {ckhigh} 275p {cklow} 475p {cklow} 525p {ckhigh}) r=25p
vckn cknsource 0 pwl(0 {ckcm} 25p {cklow} 225p {cklow} 275p {ckhigh} 475p {ckhigh} 525p {cklow}) r=25p
rckp ckpsource ckp 50
rckn cknsource ckn 50

* baseband held at its common mode, 100 ohm per line
vbbcm bbcm 0 {bbcm}
rbbip bbcm bbip 100
rbbin bbcm bbin 100
rbbqp bbcm bbqp 100
rbbqn bbcm bbqn 100

* band 0, upper sideband, enabled
xdut vdd 0 ckp ckn bbip bbin bbqp bbqn rfp rfn 0 0 vdd srcpi srcni awaiq_probe

* 25 MHz cosine current drawn from the I quad's srcp and returned into its srcn
iinject srcpi srcni sin(0 {inject} 25meg 0 0 90)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(xdut.loip) v(xdut.loin)
tran 2p 168n 0 10p
let out = v(rfp) - v(rfn)
let lo = v(xdut.loip) - v(xdut.loin)
wrdata conversion.txt out lo
rusage all
.endc
.end
