divider block bench
.include ../cells/awaiq_divider.sp

.param ckswing=0.2 band=0 lsb=0
.param ckhigh={0.9+ckswing/2}
.param cklow={0.9-ckswing/2}
.csparam band={band}

* the window holds ten lo periods from 20 ns, 10 ns in band 0 and 20 ns in band 1
.param supplystep={20n+10n*(1+band)}

* supply with a 20 mV step at the end of the window
vsupply vdd 0 pwl(0 {vdd} {supplystep} {vdd} {supplystep+0.1n} {vdd+0.02})
vmeter vdd vdddiv 0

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

xdut vdddiv 0 ckp ckn ibn loip loin loqp loqn bandon bandoff lsbon lsboff awaiq_divider

* lo load, one switching quad on each of i and q
* each lo line drives two switch gates plus 15 fF of route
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
save v(loip) v(loin) v(loqp) v(loqn) i(vmeter) v(vdd)
* five lo periods after the step
let stop = 20n + 15n*(1 + band)
tran 2p $&stop 0 2p

* figures over the ten lo periods before the step
let period = 1n*(1 + band)
let start = 20n
let step = start + 10*period
let before = step - 3.5*period
let after = step + 1.5*period
let lo_i = v(loip) - v(loin)
let lo_q = v(loqp) - v(loqn)
let failed = 0

* lo frequency from eight periods
let tfirst = -1
let tlast = -1
meas tran tfirst when lo_i=0 rise=1 td=$&start
meas tran tlast when lo_i=0 rise=9 td=$&start
if tfirst > start and tlast > tfirst
  let lo_freq_ghz = 8/(tlast - tfirst)/1e9
  print lo_freq_ghz
else
  echo "divider: lo frequency measure failed"
  let failed = failed + 1
end

* q lag behind i, rising and falling crossings
let lagsum = 0
let lagcount = 0
let k = 1
while k <= 8
  let ti = -1
  let tq = -1
  meas tran ti when lo_i=0 rise=$&k td=$&start
  if ti > start
    meas tran tq when lo_q=0 rise=1 td=$&ti
  end
  if ti > start and tq > ti
    let lagsum = lagsum + tq - ti
    let lagcount = lagcount + 1
  end
  let ti = -1
  let tq = -1
  meas tran ti when lo_i=0 fall=$&k td=$&start
  if ti > start
    meas tran tq when lo_q=0 fall=1 td=$&ti
  end
  if ti > start and tq > ti
    let lagsum = lagsum + tq - ti
    let lagcount = lagcount + 1
  end
  let k = k + 1
end
if lagcount = 16 and tlast > tfirst
  let iq_phase_deg = 360*(lagsum/lagcount)/((tlast - tfirst)/8)
  print iq_phase_deg
else
  echo "divider: i/q phase measure failed"
  let failed = failed + 1
end

* lo levels
let lo_high_v = -1
let lo_low = -1
let supply = -1
meas tran lo_high_v max v(loip) from=$&start to=$&step
meas tran lo_low min v(loip) from=$&start to=$&step
meas tran supply avg v(vdd) from=$&start to=$&step
if lo_high_v > 0 and lo_low > 0 and supply > 0
  let lo_swing_v = lo_high_v - lo_low
  let lo_high_below_vdd_v = supply - lo_high_v
  print lo_high_v lo_swing_v lo_high_below_vdd_v
else
  echo "divider: lo level measure failed"
  let failed = failed + 1
end

* lo edges between -0.8 and +0.8 of the mean magnitude, slowest of the four mean edges
* the mean magnitude ignores the overshoot that a max and min would pick up
let edgeslowest = 0
let edgecount = 0
foreach line lo_i lo_q
  let magnitude = -1
  let linemagnitude = abs($line)
  meas tran magnitude avg linemagnitude from=$&start to=$&step
  let low = -0.8*magnitude
  let high = 0.8*magnitude
  let pass = 0
  while pass lt 2
    if pass = 0
      set direction = rise
      let first = low
      let second = high
    else
      set direction = fall
      let first = high
      let second = low
    end
    let edgesum = 0
    let edgefound = 0
    let k = 1
    while k <= 4
      let tstart = -1
      let tend = -1
      meas tran tstart when $line=$&first $direction=$&k td=$&start
      if tstart gt start
        meas tran tend when $line=$&second $direction=1 td=$&tstart
      end
      let edge = tend - tstart
      if tstart gt start and tend gt tstart and edge lt 0.4n
        let edgesum = edgesum + edge
        let edgefound = edgefound + 1
      end
      let k = k + 1
    end
    if edgefound = 4
      let edgemean = edgesum/4
      if edgemean gt edgeslowest
        let edgeslowest = edgemean
      end
      let edgecount = edgecount + 1
    end
    let pass = pass + 1
  end
end
if edgecount = 4
  let lo_edge_ps = edgeslowest*1e12
  print lo_edge_ps
else
  echo "divider: lo edge measure failed"
  let failed = failed + 1
end

* supply current of the divider alone
let idd_avg = 0
meas tran idd_avg avg i(vmeter) from=$&start to=$&step
if idd_avg > 0
  let idd_ma = idd_avg*1e3
  print idd_ma
else
  echo "divider: supply current measure failed"
  let failed = failed + 1
end

* supply sensitivity of lo edge timing
* crossings of i and q after the step against those before, both edges, modulo the lo period
let shiftsum = 0
let shiftcount = 0
let k = 1
while k <= 3
  let tb = -1
  let ta = -1
  meas tran tb when lo_i=0 rise=$&k td=$&before
  meas tran ta when lo_i=0 rise=$&k td=$&after
  if tb > before and ta > after
    let shiftsum = shiftsum + ta - tb - period*floor((ta - tb)/period + 0.5)
    let shiftcount = shiftcount + 1
  end
  let tb = -1
  let ta = -1
  meas tran tb when lo_i=0 fall=$&k td=$&before
  meas tran ta when lo_i=0 fall=$&k td=$&after
  if tb > before and ta > after
    let shiftsum = shiftsum + ta - tb - period*floor((ta - tb)/period + 0.5)
    let shiftcount = shiftcount + 1
  end
  let tb = -1
  let ta = -1
  meas tran tb when lo_q=0 rise=$&k td=$&before
  meas tran ta when lo_q=0 rise=$&k td=$&after
  if tb > before and ta > after
    let shiftsum = shiftsum + ta - tb - period*floor((ta - tb)/period + 0.5)
    let shiftcount = shiftcount + 1
  end
  let tb = -1
  let ta = -1
  meas tran tb when lo_q=0 fall=$&k td=$&before
  meas tran ta when lo_q=0 fall=$&k td=$&after
  if tb > before and ta > after
    let shiftsum = shiftsum + ta - tb - period*floor((ta - tb)/period + 0.5)
    let shiftcount = shiftcount + 1
  end
  let k = k + 1
end
if shiftcount = 12
  let lo_delay_ps_per_mv = (shiftsum/shiftcount)*1e12/20
  print lo_delay_ps_per_mv
else
  echo "divider: supply sensitivity measure failed"
  let failed = failed + 1
end

rusage time
if failed > 0
  echo "divider: $&failed measures failed"
end
.endc
.end
