* awaiq bench stimulus: clock, baseband and the modulator
.include ../cells/awaiq.sp

.param ckswing=0.2 ckcm=0.9 ckduty=0.5 bbamp=0.2 bbcm=1.0
.param band=0 lsb=0 enable=1
.param bandafter={band} lsbafter={lsb} enableafter={enable} ramp=0 tchange=1
.param ckhigh={ckcm+ckswing/2} cklow={ckcm-ckswing/2}

* ckduty moves the falling edge of ckp only
* the shift is added to the default edge times, so ckduty = 0.5 gives those times exactly
.param ckshift={500p*(ckduty-0.5)}

* 2 GHz clock, 50 Ohm per line, starting at its mid level
vckp ckpsource 0 pwl(0 {ckcm} 25p {ckhigh} {225p+ckshift} {ckhigh} {275p+ckshift} {cklow} 475p {cklow} 525p {ckhigh}) r=25p
vckn cknsource 0 pwl(0 {ckcm} 25p {cklow} {225p+ckshift} {cklow} {275p+ckshift} {ckhigh} 475p {ckhigh} 525p {cklow}) r=25p
rckp ckpsource ckp 50
rckn cknsource ckn 50

* baseband at 25 MHz, i = cos and q = sin, 100 Ohm per line
vbbip bbipsource 0 sin({bbcm} {bbamp/2} 25meg 0 0 90)
vbbin bbinsource 0 sin({bbcm} {bbamp/2} 25meg 0 0 270)
vbbqp bbqpsource 0 sin({bbcm} {bbamp/2} 25meg 0 0 0)
vbbqn bbqnsource 0 sin({bbcm} {bbamp/2} 25meg 0 0 180)
rbbip bbipsource bbip 100
rbbin bbinsource bbin 100
rbbqp bbqpsource bbqp 100
rbbqn bbqnsource bbqn 100

* mode pins from the microcontroller's registers through 1 kOhm
* each rises with the supply ramp, if any, and may change once at tchange with a 1 ns edge
.param pinstart={ramp > 0 ? 0 : 1}
vband bandsource 0 pwl(0 {pinstart*band*vdd} {ramp+1p} {band*vdd} {tchange} {band*vdd} {tchange+1n} {bandafter*vdd})
vlsb lsbsource 0 pwl(0 {pinstart*lsb*vdd} {ramp+1p} {lsb*vdd} {tchange} {lsb*vdd} {tchange+1n} {lsbafter*vdd})
venable enablesource 0 pwl(0 {pinstart*enable*vdd} {ramp+1p} {enable*vdd} {tchange} {enable*vdd} {tchange+1n} {enableafter*vdd})
rband bandsource band {pinr}
rlsb lsbsource lsb {pinr}
renable enablesource enable {pinr}

* pinsopen = 1 leaves the pins undriven, each leaking to a rail at vdd through 1 GOhm
* the leak has its own source, so the supply current stays the modulator's
.param pinsopen=0
.param pinr={pinsopen ? 1e15 : 1k} leakr={pinsopen ? 1e9 : 1e15}
vleak leak 0 {vdd}
rbandleak leak band {leakr}
rlsbleak leak lsb {leakr}
renableleak leak enable {leakr}

xdut vdd 0 ckp ckn bbip bbin bbqp bbqn rfp rfn band lsb enable awaiq
