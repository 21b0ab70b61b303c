awaiq power-up and wake-up bench
.include stimulus.sp

* the supply ramps from zero in 10 ns, enable high unless the run sets enable = 0
* with ramp = 0 the run starts from the operating point of the first mode, so a wake-up starts
* from the settled power-down state
* any pin that changes does so 1 us after the ramp, or at 10 ns without one, and the window
* opens 2 us after the last event
.param ramp=10n enableafter=1 tchange={ramp > 0 ? ramp+1u : 10n}
* 15 ps steps leave the window's figures within 0.01 dB of 10 ps steps, and 20 ps do not
.param maxstep=15p
.csparam maxstep={maxstep}
.param changes={(band != bandafter) || (lsb != lsbafter) || (enable != enableafter) ? 1 : 0}
.param opening={(changes > 0 ? tchange : ramp) + 2u}
.csparam ramp={ramp}
* the pin nets take the names band, lsb and enable, so the control block reads the parameters under others
.csparam bandlevel={band}
.csparam lsblevel={lsb}
.csparam enablelevel={enable}
.csparam bandafter={bandafter}
.csparam lsbafter={lsbafter}
.csparam enableafter={enableafter}
.csparam opening={opening}

vsup vdd 0 pwl(0 {ramp > 0 ? 0 : vdd} {ramp+1p} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(bbip) v(bbin) i(vsup)
let start_ramp = ramp
let start_band = bandlevel
let start_lsb = lsblevel
let start_enable = enablelevel
let window = opening

* reference: the final mode on a steady supply from its operating point, as in the ssb bench
alterparam ramp = 0
alterparam band = $&bandafter
alterparam lsb = $&lsbafter
alterparam enable = $&enableafter
reset
tran 2p 80n 0 10p
let out = v(rfp) - v(rfn)
let bbi = v(bbip) - v(bbin)
let idd = -i(vsup)
let band_pin = 0*out + bandlevel
let lsb_pin = 0*out + lsblevel
let opens = 0*out + 40n
wrdata reference.txt out bbi idd band_pin lsb_pin opens

* the supply ramp or the pin change, kept from just before the window
alterparam ramp = $&start_ramp
alterparam band = $&start_band
alterparam lsb = $&start_lsb
alterparam enable = $&start_enable
reset
let tstop = window + 40n
let tkeep = window - 1n
tran 2p $&tstop $&tkeep $&maxstep
let out = v(rfp) - v(rfn)
let bbi = v(bbip) - v(bbin)
let idd = -i(vsup)
let band_pin = 0*out + bandafter
let lsb_pin = 0*out + lsbafter
let opens = 0*out + window
wrdata powerup.txt out bbi idd band_pin lsb_pin opens
rusage all
.endc
.end
