awaiq supply ripple bench
.include stimulus.sp

* ripwindow is set by the control block below, from ripfreq
.param ripfreq=62.5meg ripwindow=80n
.param ripon={40n+ripwindow}
.csparam ripfreq={ripfreq}
.csparam ripon={ripon}
.csparam bandlevel={band}
.csparam lsblevel={lsb}

* 20 mV peak-to-peak square at ripfreq, 100 ps edges, centred on vdd, on from ripon
* a half-swing step at ripon, then a full-swing square that falls half a period later
vsup vdd vstep {vdd}
vstep vstep vsquare pulse(0 10m {ripon} 100p 100p 1 2)
vsquare vsquare 0 pulse(0 -20m {ripon+0.5/ripfreq} 100p 100p {0.5/ripfreq-100p} {1/ripfreq})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* shortest window of at least 80 ns that holds whole periods of the tone and the ripple
* with none up to 400 ns the window stays at 80 ns, and the measurement refuses the record
let window = 40n
let periods = window*ripfreq
while abs(periods - floor(periods + 0.5)) gt 1e-6 or window lt 80n
  let window = window + 40n
  let periods = window*ripfreq
  if window gt 400n
    let window = 80n
    break
  end
end
alterparam ripwindow = $&window
reset

* settling, clean window, ripple on, 20 ns settling, rippled window
let tstop = ripon + 20n + window
save v(rfp) v(rfn) i(vsup)
tran 2p $&tstop 0 10p

* one record, with the mode and the ripple timing it was made with
let out = v(rfp) - v(rfn)
let ripple_hz = 0*out + ripfreq
let ripple_on = 0*out + ripon
let band_pin = 0*out + bandlevel
let lsb_pin = 0*out + lsblevel
wrdata ripple.txt out ripple_hz ripple_on band_pin lsb_pin
meas tran idd_clean_ma avg i(vsup) from=40n to=$&ripon
let idd_ma = -1000 * idd_clean_ma
print idd_ma
rusage all
.endc
.end
