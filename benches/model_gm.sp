model bench: transconductors of both channels with the lo held
.include ../cells/awaiq_bias.sp
.include ../cells/awaiq_branch.sp
.include ../cells/awaiq_load.sp

* lo levels of the divider run at this corner
.include levels.spice

vsup vdd 0 {vdd}
xbias vdd 0 ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm vdd 0 awaiq_bias
vdivider ibn_div 0 0.8

* lo held, so each quad passes its transconductor's current straight through
vlohigh lohigh 0 {lohigh}
vlolow lolow 0 {lolow}

* one differential source drives both channels through 100 ohm per line
vcm bbcm 0 1.0
vdiff diff 0 dc 0 ac 1 sin(0 0.05 25meg 0 0 90)
ediffp inpsource bbcm diff 0 0.5
ediffn innsource bbcm diff 0 -0.5
rinpi inpsource inpi 100
rinni innsource inni 100
rinpq inpsource inpq 100
rinnq innsource innq 100

* each branch into its own load, outputs shorted differentially through two meters
* the short keeps the quad's drains still, so the current is the transconductor's alone
xbranchi vdd 0 inpi inni lohigh lolow outpi outni ctapi vcm ibp_gmi ibn_cmi 0 vdd awaiq_branch
vmeterpi outpi shorti 0
vmeterni outni shorti 0
xloadi shorti shorti ctapi 0 awaiq_load

xbranchq vdd 0 inpq innq lohigh lolow outpq outnq ctapq vcm ibp_gmq ibn_cmq 0 vdd awaiq_branch
vmeterpq outpq shortq 0
vmeternq outnq shortq 0
xloadq shortq shortq ctapq 0 awaiq_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* offsets from the op, which must hold the bias on
op
let offseti = (i(vmeterpi) - i(vmeterni))/2
let offsetq = (i(vmeterpq) - i(vmeternq))/2
echo "figure gm_offset_i_a = $&offseti"
echo "figure gm_offset_q_a = $&offsetq"

* small-signal transconductance at the baseband tone
ac lin 1 25meg 25meg
let gmi = (i(vmeterpi) - i(vmeterni))/2
let gmq = (i(vmeterpq) - i(vmeternq))/2
let gmimag = mag(gmi)
let gmqmag = mag(gmq)
echo "figure gm_i_25mhz = $&gmimag"
echo "figure gm_q_25mhz = $&gmqmag"

* 25 MHz tone against amplitude, one record each, named by the amplitude in mV
foreach mv 50 100 200 300 400 600 800
  let amplitude = $mv/1000
  alter vdiff sin = [ 0 $&amplitude 25meg 0 0 90 ]
  tran 30p 80n 0 30p
  let outi = (i(vmeterpi) - i(vmeterni))/2
  wrdata gm_$mv outi
end
rusage all
.endc
.end
