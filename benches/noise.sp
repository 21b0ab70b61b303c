awaiq output noise with the switches held
.include ../cells/awaiq.sp

* the lo lines inside awaiq are made global so that the bench can hold them
* no other block has a net of these names, so nothing else joins them
.global loip loin loqp loqn

.param ckswing=0.2 ckcm=0.9 bbcm=1.0

vsup vdd 0 {vdd}

* clock static, ckp high, 50 Ohm per line
* the clock input is ac-coupled, so the divider sees a balanced clock and rests at its symmetric point
vckp ckpsource 0 {ckcm+ckswing/2}
vckn cknsource 0 {ckcm-ckswing/2}
rckp ckpsource ckp 50
rckn cknsource ckn 50

* lo lines held at the levels of a fully switched buffer, loip and loqp high
* the buffers are ac-coupled from the followers, so their pairs sit balanced at dc whatever the divider does
* moving half of each tail current from one load resistor to the other gives the switched levels
* the currents are set from the tails after the first operating point
iholdloip 0 loip 0.4m
iholdloin loin 0 0.4m
iholdloqp 0 loqp 0.4m
iholdloqn loqn 0 0.4m

* baseband at its common mode, 100 Ohm per line
* vbbip is the noise input, so the input-referred density is that of the differential i input
vbbip bbipsource 0 dc {bbcm} ac 1
vbbin bbinsource 0 {bbcm}
vbbqp bbqpsource 0 {bbcm}
vbbqn bbqnsource 0 {bbcm}
rbbip bbipsource bbip 100
rbbin bbinsource bbin 100
rbbqp bbqpsource bbqp 100
rbbqn bbqnsource bbqn 100

* band 0, upper sideband, enabled
xdut vdd 0 ckp ckn bbip bbin bbqp bbqn rfp rfn 0 0 vdd awaiq

* klu gives wrong .noise results
.options sparse

.control
set num_threads=1

* hold currents from the buffer tails
op
let holdi = @m.xdut.xdivider.xbufi.xtailfirst.msky130_fd_pr__nfet_01v8[id] / 2
let holdq = @m.xdut.xdivider.xbufq.xtailfirst.msky130_fd_pr__nfet_01v8[id] / 2
set holdi = "$&holdi"
set holdq = "$&holdq"
alter iholdloip dc = $holdi
alter iholdloin dc = $holdi
alter iholdloqp dc = $holdq
alter iholdloqn dc = $holdq

* held state
op
let lo_hold_i_ma = 1e3 * @iholdloip[dc]
let lo_hold_q_ma = 1e3 * @iholdloqp[dc]
let lo_i_held_v = v(loip) - v(loin)
let lo_q_held_v = v(loqp) - v(loqn)
let lo_high_v = v(loip)
let lo_low_v = v(loin)
let off_switch_vgs_i_v = v(loin) - v(xdut.xbranchi.srcp)
let off_switch_vgs_q_v = v(loqn) - v(xdut.xbranchq.srcp)
let divider_master_v = v(xdut.xdivider.mqp) - v(xdut.xdivider.mqn)
let divider_slave_v = v(xdut.xdivider.sqp) - v(xdut.xdivider.sqn)
let output_cm_v = (v(rfp) + v(rfn)) / 2
print lo_hold_i_ma lo_hold_q_ma lo_i_held_v lo_q_held_v lo_high_v lo_low_v off_switch_vgs_i_v off_switch_vgs_q_v
print divider_master_v divider_slave_v output_cm_v

* spectrum, from the density plot that comes before the integrated one
noise v(rfp,rfn) vbbip dec 20 1meg 2g
setplot previous
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* density and contributors at the tone
noise v(rfp,rfn) vbbip lin 1 25meg 25meg 1
print all > noise_contributions_25mhz.txt
let noise_out_25mhz_nv = 1e9 * onoise_spectrum
let noise_in_25mhz_nv = 1e9 * inoise_spectrum
let gain_held_db = 20 * log10(onoise_spectrum / inoise_spectrum)
print noise_out_25mhz_nv noise_in_25mhz_nv gain_held_db

* density and contributors at the wanted sideband
noise v(rfp,rfn) vbbip lin 1 1025meg 1025meg 1
print all > noise_contributions_1025mhz.txt
let noise_out_1025mhz_nv = 1e9 * onoise_spectrum
print noise_out_1025mhz_nv

* 2 MHz channel at the wanted sideband
noise v(rfp,rfn) vbbip lin 21 1024meg 1026meg
let noise_channel_1025mhz_uv = 1e6 * onoise_total
print noise_channel_1025mhz_uv
rusage all
.endc
.end
