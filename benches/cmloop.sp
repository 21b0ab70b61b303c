cmloop: output common-mode loop of both quads, broken at the centre tap
.include ../cells/awaiq_branch.sp
.include ../cells/awaiq_load.sp
.include ../cells/awaiq_bias.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm vdd 0 awaiq_bias
* divider bias line, held at its usual level
vdivider ibn_div 0 0.8

* baseband at its 1.0 V common mode, 100 ohm per line
vbb bbsource 0 1.0
rbbip bbsource bbip 100
rbbin bbsource bbin 100
rbbqp bbsource bbqp 100
rbbqn bbsource bbqn 100

* lo held at its static levels, 50 ohm per line
.param lohigh={vdd-0.3} lolow={vdd-0.75}
vloip loipsource 0 {lohigh}
vloin loinsource 0 {lolow}
vloqp loqpsource 0 {lohigh}
vloqn loqnsource 0 {lolow}
rloip loipsource loip 50
rloin loinsource loin 50
rloqp loqpsource loqp 50
rloqn loqnsource loqn 50

* both branches and the load as in awaiq, with its route loads
xbranchi vdd 0 bbip bbin loip loin rfp rfn ctapsense vcm ibp_gmi ibn_cmi 0 vdd awaiq_branch
xbranchq vdd 0 bbqp bbqn loqp loqn rfn rfp ctapsense vcm ibp_gmq ibn_cmq 0 vdd awaiq_branch
xload rfp rfn ctapload 0 awaiq_load
cloip loip 0 15f
cloin loin 0 15f
cloqp loqp 0 15f
cloqn loqn 0 15f
crfp rfp 0 12f
crfn rfn 0 12f
cctap ctapload 0 5f
cvcm vcm 0 5f

* break between the load's centre tap and the cmfb inputs
* the inductor closes the loop at dc, the capacitor injects
lbreak ctapload ctapsense 1k
cinject injectsource ctapsense 1
vinject injectsource 0 dc 0 ac 1

.control
set num_threads=1

* both static lo states, one switch of each pair on
foreach state 1 2
  if $state = 2
    alter vloip dc = {vdd-0.75}
    alter vloin dc = {vdd-0.3}
    alter vloqp dc = {vdd-0.75}
    alter vloqn dc = {vdd-0.3}
  end
  op
  let ctapdc = v(ctapload)
  let vcmdc = v(vcm)
  let cmerror = 1000*(ctapdc - vcmdc)
  echo "state $state: centre tap $&ctapdc V, error to vcm $&cmerror mV"
  if $state = 1
    set errone = "$&cmerror"
  else
    set errtwo = "$&cmerror"
  end
  ac dec 40 1e3 2e10
  let tloop = -v(ctapload)/v(ctapsense)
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

  * a loop gain at dc that is not positive and above 1 is a wrong sign or a dead operating point
  let dcreal = real(tloop[0])
  if dcreal le 0
    let pm = -1
  end
  if gain[0] lt 1
    let pm = -1
  end
  let dcgain = db(gain[0])
  let ugfmhz = ugf/1e6
  echo "state $state: dc gain $&dcgain dB, unity gain $&ugfmhz MHz, margin $&pm deg"
  if $state = 1
    set pmone = "$&pm"
    set ugfone = "$&ugfmhz"
    set dcone = "$&dcgain"
  else
    set pmtwo = "$&pm"
    set ugftwo = "$&ugfmhz"
    set dctwo = "$&dcgain"
  end
end

* figures of the state with the lower margin
let pmone = $pmone
let pmtwo = $pmtwo
if pmone < pmtwo
  echo "phase_margin_deg = $pmone"
  echo "unity_gain_mhz = $ugfone"
  echo "dc_loop_gain_db = $dcone"
else
  echo "phase_margin_deg = $pmtwo"
  echo "unity_gain_mhz = $ugftwo"
  echo "dc_loop_gain_db = $dctwo"
end
echo "cm_error_state1_mv = $errone"
echo "cm_error_state2_mv = $errtwo"
rusage all
.endc
.end
