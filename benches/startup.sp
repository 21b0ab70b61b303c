bias start-up from a ramped supply
.include ../cells/awaiq_bias.sp

.param ramp=10n wake=0

* supply, ramped from zero through 1 ohm
vsup vsrc 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vramp ramp 0 dc {ramp}
vwake wake 0 dc {wake}
rsup vsrc vdd 1
vpin vdd vbias 0

* enable lines as the pin receiver drives them, each following the ramp while high
* With wake = 0 the pin is high from the start. Otherwise it rises in 1 ns at wake, and the dc
* value keeps the live operating point enabled.
.param enablefrom={wake > 0 ? 0 : 1} wakeat={wake > 0 ? wake : 1n}
venable enable 0 dc 1 pwl(0 {enablefrom} {wakeat} {enablefrom} {wakeat+1n} 1)
benon enon 0 v=v(vbias)*v(enable)
benoff enoff 0 v=v(vbias)*(1-v(enable))
xbias vbias 0 div cmi cmq gmi gmq vcm enon enoff awaiq_bias

* divider and cmfb diodes
vmdiv div divl 0
xldiv divl divl 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.4 as=1.4 pd=10 ps=10
vmcmi cmi cmil 0
xlcmi cmil cmil 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
vmcmq cmq cmql 0
xlcmq cmql cmql 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6

* transconductor diodes, with the source and cascode-bias gates that they drive
vmgmi gmil gmi 0
xlgmi gmil gmil vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
xsgmip 0 gmil vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=1 nf=16 ad=78.88 as=88.74 pd=548.64 ps=617.22
xsgmin 0 gmil vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=1 nf=16 ad=78.88 as=88.74 pd=548.64 ps=617.22
xcgmi 0 gmil vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
vmgmq gmql gmq 0
xlgmq gmql gmql vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
xsgmqp 0 gmql vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=1 nf=16 ad=78.88 as=88.74 pd=548.64 ps=617.22
xsgmqn 0 gmql vdd vdd sky130_fd_pr__pfet_01v8 w=544 l=1 nf=16 ad=78.88 as=88.74 pd=548.64 ps=617.22
xcgmq 0 gmql vdd vdd sky130_fd_pr__pfet_01v8 w=37 l=1 ad=10.73 as=10.73 pd=74.58 ps=74.58

* route to each block
cdiv div 0 50f
ccmi cmi 0 50f
ccmq cmq 0 50f
cgmi gmi 0 50f
cgmq gmq 0 50f
cvcm vcm 0 50f

* live state for the operating point
.nodeset v(xbias.nbias)=0.8 v(xbias.sense)=0.8 v(xbias.gate)=0.72
.nodeset v(xbias.pbias)={vdd-1.15} v(xbias.ref)={vdd-1.25}

.control
set num_threads=1

* live operating point at full supply
* Final values come from this point, because a multiplier stuck at zero current
* also ends the ramp at its own starting value. A record ending off them fails.
op
let vfinal = v(vsrc)
let tstop = v(ramp) + 10u
if v(wake) gt v(ramp)
  let tstop = v(wake) + 10u
end
let wake = v(wake)
set wake = $&wake
let tmax = v(ramp)/20
if tmax gt 50n
  let tmax = 50n
end
let live_div = i(vmdiv)
let live_cmi = i(vmcmi)
let live_cmq = i(vmcmq)
let live_gmi = i(vmgmi)
let live_gmq = i(vmgmq)
let live_drop = v(vdd) - v(vcm)
let ib_div_ua = live_div*1e6
let ib_cmi_ua = live_cmi*1e6
let ib_cmq_ua = live_cmq*1e6
let ib_gmi_ua = live_gmi*1e6
let ib_gmq_ua = live_gmq*1e6
let vcm_drop_v = live_drop
let live_ok = (live_gmi gt 25u) & (live_gmq gt 25u) & (live_div gt 20u) & (live_cmi gt 5u) & (live_cmq gt 5u)
echo "ib_div_ua = $&ib_div_ua"
echo "ib_cmi_ua = $&ib_cmi_ua"
echo "ib_cmq_ua = $&ib_cmq_ua"
echo "ib_gmi_ua = $&ib_gmi_ua"
echo "ib_gmq_ua = $&ib_gmq_ua"
echo "vcm_drop_v = $&vcm_drop_v"
echo "live_ok = $&live_ok"
set vfinal = $&vfinal
set live_ok = $&live_ok
set live_div = $&live_div
set live_cmi = $&live_cmi
set live_cmq = $&live_cmq
set live_gmi = $&live_gmi
set live_gmq = $&live_gmq
set live_drop = $&live_drop

* ramp from the dead state
save vdd vcm enable vmdiv#branch vmcmi#branch vmcmq#branch vmgmi#branch vmgmq#branch vpin#branch
tran 1n $&tstop 0 $&tmax uic
let tend = time[length(time)-1]
let tavg = tend - 1u
let v90 = 0.9*$vfinal
meas tran t90 when v(vdd)=$&v90 rise=1

* with a late enable, time runs from the pin's mid level
let tstart = t90
if $wake gt 0
  meas tran twake when v(enable)=0.5 rise=1
  let tstart = twake
end
meas tran ipin avg i(vpin) from=$&tavg to=$&tend
let idd_bias_ma = (ipin - $live_div - $live_cmi - $live_cmq)*1e3
echo "idd_bias_ma = $&idd_bias_ma"

* last time any output is outside 2 % of its live value
let band = 0.02
let out = abs(i(vmdiv)/$live_div - 1) gt band
let out = out | (abs(i(vmcmi)/$live_cmi - 1) gt band)
let out = out | (abs(i(vmcmq)/$live_cmq - 1) gt band)
let out = out | (abs(i(vmgmi)/$live_gmi - 1) gt band)
let out = out | (abs(i(vmgmq)/$live_gmq - 1) gt band)
let out = out | (abs((v(vdd) - v(vcm))/$live_drop - 1) gt band)
let tout = vecmax(time*out)
let settle = tout - tstart
if settle lt 0
  let settle = 0
end
if $live_ok = 0
  let settle = tend - tstart
end
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
if $wake gt 0
  let wake_us = settle_us
  echo "wake_us = $&wake_us"
end
rusage all
.endc
.end
