coregm: clamping loop of the extracted core, both sides broken between the level shifters and the sink gates
* benches/openloop.py runs this deck beside the corner's header and the extracted awaiq_branch,
* whose sink and mirror gates it has moved to gatep_open and gaten_open
.include header.spice
.include opened.spice
.include awaiq_bias.sp
.include awaiq_load.sp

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

xcore vdd 0 inp inn lop lon outp outn ctap vcm ibp_gmi ibn_cmi 0 vdd gatep gatep_open gaten gaten_open awaiq_branch
xload outp outn ctap 0 awaiq_load

* double injection at each break, so the shifter keeps the gates as its load
* the voltage sources carry no dc, and the loop stays closed at dc
vinjp injectp gatep dc 0 ac 0
vsensep injectp gatep_open dc 0
iinjp 0 injectp dc 0 ac 0
vinjn injectn gaten dc 0 ac 0
vsensen injectn gaten_open dc 0
iinjn 0 injectn dc 0 ac 0

* differential current into the outputs, and into a second load alone for reference
iout outn outp dc 0 ac 0
xloadref outpref outnref ctapref 0 awaiq_load
vctapref ctapref 0 {vdd-0.5}
iref outnref outpref dc 0 ac 0

.control
set num_threads=1

* common mode (0) and differential (180), at +400, 0 and -400 mV
let margins = vector(6)
let case = 0
foreach polarity 1 0 -1
  alter vinp dc = 1.0 + $polarity*0.2
  alter vinn dc = 1.0 - $polarity*0.2
  foreach mode 0 180
    alter @vinjp[acmag] = 1
    alter @vinjn[acmag] = 1
    alter @vinjn[acphase] = $mode
    alter @iinjp[acmag] = 0
    alter @iinjn[acmag] = 0
    ac dec 40 1e5 2e10
    let sgn = cos($mode*pi/180)
    let tvolt = -(v(gatep) + sgn*v(gaten))/(v(gatep_open) + sgn*v(gaten_open))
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
    if ugf gt 0
      let pm = 180 + phx
    end

    * a loop whose gain at dc is not positive is no negative feedback
    let dcreal = real(tloop[0])
    if dcreal le 0
      let pm = -1
    end
    let dcgain = db(gain[0])
    let ugfmhz = ugf/1e6
    echo "case polarity $polarity mode $mode: dc gain $&dcgain dB, real part $&dcreal, unity gain $&ugfmhz MHz, margin $&pm deg"
    let margins[case] = pm
    let case = case + 1
  end
end

let lowest = vecmin(margins)
echo "figure phase_margin_deg = $&lowest"

* capacitance per side at the wanted sideband with no input, the loop closed
alter vinp dc = 1.0
alter vinn dc = 1.0
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iout[acmag] = 1
alter @iref[acmag] = 1
ac lin 5 1.0e9 1.05e9
let cside = 2*imag(1/(v(outp) - v(outn)))/(2*pi*frequency)
let cload = 2*imag(1/(v(outpref) - v(outnref)))/(2*pi*frequency)
let ccore = (cside - cload)*1e15
let cloadff = cload*1e15
meas ac output_core_ff find ccore at=1.025e9
meas ac output_load_ff find cloadff at=1.025e9
echo "figure output_core_ff = $&output_core_ff"
echo "figure output_load_ff = $&output_load_ff"
rusage all
.endc
.end
