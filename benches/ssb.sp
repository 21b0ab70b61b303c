awaiq single-sideband bench
.include stimulus.sp
* the pin nets take the names band and lsb, so the control block reads the parameters under others
.csparam bandlevel={band}
.csparam lsblevel={lsb}

vsup vdd 0 {vdd}

* lvt threshold probe, one switch finger at 100 nA per square
* its source sits at vss, so body effect makes the real threshold higher and the margin below conservative
vprobe probesupply 0 {vdd}
iprobe probesupply vtprobe 2.67u
xprobe vtprobe vtprobe 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(bbip) v(bbin) i(vsup) v(vtprobe) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn)
tran 2p 80n 0 10p

* record for the sideband figures
let out = v(rfp) - v(rfn)
let bbi = v(bbip) - v(bbin)
let idd = -i(vsup)
let band_pin = 0*out + bandlevel
let lsb_pin = 0*out + lsblevel
let lo_i = v(xdut.loip) - v(xdut.loin)
let lo_q = v(xdut.loqp) - v(xdut.loqn)
wrdata ssb.txt out bbi idd band_pin lsb_pin lo_i lo_q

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
meas tran switch_vt_v avg v(vtprobe) from=40n to=80n
let vgdmax = (switch_vgd_i_v + switch_vgd_q_v + abs(switch_vgd_i_v - switch_vgd_q_v)) / 2
let switch_vgd_margin_v = switch_vt_v - 0.05 - vgdmax
print switch_vgd_margin_v
rusage all
.endc
.end
