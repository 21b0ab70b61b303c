awaiq single-sideband bench
.include stimulus.sp

vsup vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(bbip) v(bbin) i(vsup) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
tran 2p 80n 0 10p

* record for the sideband figures
let out = v(rfp) - v(rfn)
let bbi = v(bbip) - v(bbin)
let idd = -i(vsup)
wrdata ssb.txt out bbi idd

* on switch, gate over the lowest output
let outlow = (v(rfp) + v(rfn) - abs(v(rfp) - v(rfn))) / 2
let gatei = (v(xdut.loip) + v(xdut.loin) + abs(v(xdut.loip) - v(xdut.loin))) / 2
let gateq = (v(xdut.loqp) + v(xdut.loqn) + abs(v(xdut.loqp) - v(xdut.loqn))) / 2
let vgdi = gatei - outlow
let vgdq = gateq - outlow
let outcm = (v(rfp) + v(rfn)) / 2
meas tran switch_vgd_i_v max vgdi from=40n to=80n
meas tran switch_vgd_q_v max vgdq from=40n to=80n
meas tran output_cm_v avg outcm from=40n to=80n
rusage all
.endc
.end
