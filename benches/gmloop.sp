gmloop: transconductor clamping loop, both sides broken at the sink gates
.include ../cells/awaiq_gm.sp
.include ../cells/awaiq_quad.sp
.include ../cells/awaiq_cmfb.sp
.include ../cells/awaiq_load.sp
.include ../cells/awaiq_bias.sp

vdd vdd 0 {vdd}
xbias vdd 0 ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm vdd 0 awaiq_bias
* unused outputs of the bias, held at their usual levels
vdivider ibn_div 0 0.8
rcmq ibn_cmq 0 80k
vgmq ibp_gmq 0 0.6

* baseband, 1.0 V common mode, differential dc through 100 ohm per line
vinp inpsource 0 1.2
vinn innsource 0 0.8
rinp inpsource inp 100
rinn innsource inn 100

* lo held in one static state, 50 ohm per line
vlop lopsource 0 {vdd-0.3}
vlon lonsource 0 {vdd-0.75}
rlop lopsource lop 50
rlon lonsource lon 50

* one branch as in awaiq_branch, the loop opened between shift and gate
xgm vdd 0 inp inn srcp srcn gatep gaten shiftp shiftn ibp_gmi ibn_cmi 0 awaiq_gm
xquad outp outn lop lon srcp srcn 0 awaiq_quad
xcmfb vdd 0 outp outn ctap vcm gatep gaten ibn_cmi vdd awaiq_cmfb
xload outp outn ctap 0 awaiq_load
cgatep gatep 0 8f
cgaten gaten 0 8f
csrcp srcp 0 6f
csrcn srcn 0 6f
coutp outp 0 10f
coutn outn 0 10f

* double injection at each break, so the follower keeps the sink gates as its load
* the voltage sources carry no dc, and the loop stays closed at dc
vinjp injectp shiftp dc 0 ac 0
vsensep injectp gatep dc 0
iinjp 0 injectp dc 0 ac 0
vinjn injectn shiftn dc 0 ac 0
vsensen injectn gaten dc 0
iinjn 0 injectn dc 0 ac 0

.control
set num_threads=1

* i_b r from the transconductor's own source current at zero input and its own degeneration
* the degeneration is read at +400 mV, where it carries current
set ibsourceset = -1
set rdegenset = -1

* common mode (0) and differential (180), at +400, 0 and -400 mV
* the margin is lowest near zero input, so that case is included in the minimum
foreach polarity 1 0 -1
  alter vinp dc = 1.0 + $polarity*0.2
  alter vinn dc = 1.0 - $polarity*0.2
  op
  if $polarity = 1
    let rdegen = (v(xgm.clampp) - v(xgm.clampn))/@r.xgm.xdegenp.rbody[i]
    set rdegenset = "$&rdegen"
  end
  if $polarity = 0
    let ibsource = abs(@m.xgm.xsourcep.msky130_fd_pr__pfet_01v8[id])
    set ibsourceset = "$&ibsource"
  end
  foreach mode 0 180
    alter @vinjp[acmag] = 1
    alter @vinjn[acmag] = 1
    alter @vinjn[acphase] = $mode
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    ac dec 40 1e5 2e10
    let sgn = cos($mode*pi/180)
    let tvolt = -(v(shiftp) + sgn*v(shiftn))/(v(gatep) + sgn*v(gaten))
    set voltplot = $curplot
    alter @vinjp[acmag] = 0
    alter @vinjn[acmag] = 0
    alter @iinjp[acmag] = 1
    alter @iinjn[acmag] = 1
    alter @iinjn[acphase] = $mode
    ac dec 40 1e5 2e10
    let sgn = cos($mode*pi/180)
    let tcurr = (i(vinjp) + sgn*i(vinjn))/(i(vsensep) + sgn*i(vsensen))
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
    echo "case polarity $polarity mode $mode: dc gain $&dcgain dB, unity gain $&ugfmhz MHz, margin $&pm deg"
    if $polarity = 1
      if $mode = 0
        set pmcmpos = "$&pm"
      else
        set pmdmpos = "$&pm"
      end
    end
    if $polarity = 0
      if $mode = 0
        set pmcmmid = "$&pm"
      else
        set pmdmmid = "$&pm"
      end
    end
    if $polarity = -1
      if $mode = 0
        set pmcmneg = "$&pm"
      else
        set pmdmneg = "$&pm"
      end
    end
  end
end

let margins = vector(6)
let margins[0] = $pmcmpos
let margins[1] = $pmdmpos
let margins[2] = $pmcmneg
let margins[3] = $pmdmneg
let margins[4] = $pmcmmid
let margins[5] = $pmdmmid
let lowest = vecmin(margins)
echo "phase_margin_common_pos_deg = $pmcmpos"
echo "phase_margin_differential_pos_deg = $pmdmpos"
echo "phase_margin_common_neg_deg = $pmcmneg"
echo "phase_margin_differential_neg_deg = $pmdmneg"
echo "phase_margin_common_mid_deg = $pmcmmid"
echo "phase_margin_differential_mid_deg = $pmdmmid"
echo "phase_margin_deg = $&lowest"
let ibsource = $ibsourceset
let rdegen = $rdegenset
let ibr = ibsource*rdegen
let ibma = 1000*ibsource
echo "ib_ma = $&ibma"
echo "degeneration_ohm = $&rdegen"
echo "ib_r_v = $&ibr"
rusage all
.endc
.end
