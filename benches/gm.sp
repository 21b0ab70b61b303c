gm: transconductor with its mirror outputs held at the quad's common-source level
.include ../cells/awaiq_gm.sp
.include ../cells/awaiq_bias.sp

* separate supplies, so the transconductor's own current is read
vdd vdd 0 {vdd}
vddgm vddgm 0 {vdd}
xbias vdd 0 ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm vdd 0 awaiq_bias
vdivider ibn_div 0 0.8
rcmq ibn_cmq 0 80k
vgmq ibp_gmq 0 0.6

* nmos bias diode, as in awaiq_cmfb
xndiode ibn_cmi ibn_cmi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* baseband through 100 ohm per line, 200 mV differential peak at 25 MHz in the transient
vinp inpsource 0 dc 1.0 ac 0.5 sin(1.0 0.1 25meg)
vinn innsource 0 dc 1.0 ac -0.5 sin(1.0 -0.1 25meg)
rinp inpsource inp 100
rinn innsource inn 100

* mirror outputs held at the quad's common-source level, measured at tt
vsrcp srcp 0 {vdd-1.15}
vsrcn srcn 0 {vdd-1.15}

* loop closed as in awaiq_branch, sink gates joined to the level shifters
xgm vddgm 0 inp inn srcp srcn gatep gaten gatep gaten ibp_gmi ibn_cmi 0 awaiq_gm

* copy of the degeneration halves, to read R at the corner
xsensehalfp rsense rmid 0 sky130_fd_pr__res_high_po w=2.85 l=1.6
xsensehalfn rmid 0 0 sky130_fd_pr__res_high_po w=2.85 l=1.6
vrsense rsense 0 0.1

.control
set num_threads=1

* degeneration resistance
op
let rdegen = 0.1/(-i(vrsense))
set rdegen = "$&rdegen"

* small-signal gm and follower gain, at 1 MHz and at the 25 MHz tone
ac dec 20 1e5 1e8
let gmdiff = (i(vsrcp) - i(vsrcn))/(v(inpsource) - v(innsource))
let follow = (v(xgm.clampp) - v(xgm.clampn))/(v(inp) - v(inn))
let gmr = mag(gmdiff)*$rdegen
let fg = mag(follow)
let gmr_low = -1
let gmr_tone = -1
let fg_low = -1
meas ac gmr_low find gmr at=1e6
meas ac gmr_tone find gmr at=25e6
meas ac fg_low find fg at=1e6
let expected = 2*fg_low
let mirror_error = 100*(gmr_low/expected - 1)
echo "gm_r = $&gmr_low"
echo "gm_r_25mhz = $&gmr_tone"
echo "follower_gain = $&fg_low"
echo "gm_r_expected = $&expected"
echo "gm_r_error_pct = $&mirror_error"
echo "degeneration_ohm = $rdegen"

* supply current over two periods of the tone, mirror outputs included
tran 50p 120n 40n
let itotal = -i(vddgm) - i(vsrcp) - i(vsrcn)
meas tran iavg avg itotal from=40n to=120n
let idd = iavg*1000
echo "idd_ma = $&idd"
.endc
.end
