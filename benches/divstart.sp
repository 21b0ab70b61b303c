divider start from a small state
.include ../cells/awaiq_divider.sp

.param ckswing=0.2 band=0 lsb=0
.param ckhigh={0.9+ckswing/2}
.param cklow={0.9-ckswing/2}
.csparam band={band}

* 100 uV across the state nodes of each stage's master, about the symmetric level that the first operating point finds
.param firstlevel=0 secondlevel=0 offset=100u
.ic v(xdut.mqp)={firstlevel+offset/2} v(xdut.mqn)={firstlevel-offset/2}
.ic v(xdut.mqp2)={secondlevel+offset/2} v(xdut.mqn2)={secondlevel-offset/2}

vsupply vdd 0 {vdd}

* 40 uA reference pushed into ibn by a pmos mirror
iref refgate 0 40u
xrefdiode refgate refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefout ibn refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 GHz clock from the mid level, 50 ps edges, 50 Ohm per line
vckp ckpsource 0 pwl(0 0.9 25p {ckhigh} 225p {ckhigh} 275p {cklow} 475p {cklow} 525p {ckhigh}) r=25p
vckn cknsource 0 pwl(0 0.9 25p {cklow} 225p {cklow} 275p {ckhigh} 475p {ckhigh} 525p {cklow}) r=25p
rckp ckpsource ckp 50
rckn cknsource ckn 50

* mode lines as the pin receivers give them
vbandon bandon 0 {band*vdd}
vbandoff bandoff 0 {(1-band)*vdd}
vlsbon lsbon 0 {lsb*vdd}
vlsboff lsboff 0 {(1-lsb)*vdd}

xdut vdd 0 ckp ckn ibn loip loin loqp loqn bandon bandoff lsbon lsboff awaiq_divider

* lo load, one switching quad on each of i and q, as in the divider bench
vquadout quadout 0 {vdd-0.5}
xia1 quadout loip commonia 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xia2 quadout loin commonia 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xib1 quadout loin commonib 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xib2 quadout loip commonib 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
iia commonia 0 0.7m
iib commonib 0 0.7m
xqa1 quadout loqp commonqa 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xqa2 quadout loqn commonqa 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xqb1 quadout loqn commonqb 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xqb2 quadout loqp commonqb 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
iqa commonqa 0 0.7m
iqb commonqb 0 0.7m
croutei1 loip 0 15f
croutei2 loin 0 15f
crouteq1 loqp 0 15f
crouteq2 loqn 0 15f

.control
set num_threads=1
save v(xdut.mqp) v(xdut.mqn) v(xdut.mqp2) v(xdut.mqn2)

* symmetric level of each master, with the clock at its mid level
* a plain operating point does not take the .ic lines, which hold only the transient's first point
op
let firstlevel = (v(xdut.mqp) + v(xdut.mqn))/2
let secondlevel = (v(xdut.mqp2) + v(xdut.mqn2))/2
alterparam firstlevel = $&firstlevel
alterparam secondlevel = $&secondlevel
reset

tran 2p 60n 0 10p

* the stage that gives the lo: the first in band 0, the second in band 1
if band = 0
  let state = v(xdut.mqp) - v(xdut.mqn)
else
  let state = v(xdut.mqp2) - v(xdut.mqn2)
end
let magnitude = abs(state)
let failed = 0

* state at the release, then the final swing over the last 10 ns
let start_state_uv = abs(state[0])*1e6
print start_state_uv
let swing = -1
meas tran swing max magnitude from=50n to=60n
let level = 0.9*swing
let reached = -1
if swing > 0.1
  meas tran reached when magnitude=$&level rise=1
end
if reached > 0
  let start_ns = reached*1e9
  let final_swing_v = swing
  print start_ns final_swing_v
else
  echo "divstart: the state never reached 90 % of its final swing"
  let failed = failed + 1
end

rusage all
if failed > 0
  echo "divstart: $&failed measures failed"
end
.endc
.end
