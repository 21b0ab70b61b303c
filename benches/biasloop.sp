biasloop: bias reference loop, broken at the gate line
.include header.spice
.include opened.spice

vdd vdd 0 {vdd}

* gate is the driving side (mirror drains and compensation), gate_open the sink gates
xbias vdd 0 ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm vdd 0 gate gate_open awaiq_bias

* bias diodes of the blocks
xdivdiode ibn_div ibn_div 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xcmidiode ibn_cmi ibn_cmi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmqdiode ibn_cmq ibn_cmq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgmidiode ibp_gmi ibp_gmi vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38
xgmqdiode ibp_gmq ibp_gmq vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.5 ad=3.596 as=3.596 pd=25.38 ps=25.38

* routes to the blocks
cdiv ibn_div 0 50f
ccmi ibn_cmi 0 50f
ccmq ibn_cmq 0 50f
cgmi ibp_gmi 0 50f
cgmq ibp_gmq 0 50f
cvcm vcm 0 50f

* double injection, closed at dc
vinject inject gate dc 0 ac 0
vsense inject gate_open dc 0
iinject 0 inject dc 0 ac 0

.control
set num_threads=1

op
let gate_v = v(gate)
let ref_drop_v = v(vdd) - v(xbias.ref)
echo "figure gate_v = $&gate_v"
echo "figure ref_drop_v = $&ref_drop_v"

* voltage ratio, then current ratio
alter @vinject[acmag] = 1
ac dec 40 1e3 1e10
let tvolt = -v(gate)/v(gate_open)
set voltplot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1e3 1e10
let tcurr = i(vinject)/i(vsense)
let tv = {$voltplot}.tvolt
let tloop = (tv*tcurr - 1)/(tv + tcurr + 2)
let gain = abs(tloop)
let phase = 180/pi*cph(tloop)

* a failed measure keeps the sentinel, which prints as a failing margin
let ugf = -1
let phx = -1000
meas ac ugf when gain=1 fall=last
meas ac phx find phase at=ugf
let pm = -1
if ugf > 0
  let pm = 180 + phx
end

* negative feedback at dc, or the margin fails
let dcreal = real(tloop[0])
let dcgain = db(gain[0])
if (dcreal le 0) | (gain[0] le 1)
  echo "loop gain at dc is not positive: real part $&dcreal, $&dcgain dB"
  let pm = -1
end
let ugfmhz = ugf/1e6
echo "figure phase_margin_deg = $&pm"
echo "figure unity_gain_mhz = $&ugfmhz"
echo "figure dc_loop_gain_db = $&dcgain"
rusage all
.endc
.end
