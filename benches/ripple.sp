awaiq supply ripple bench
.include stimulus.sp

* 20 mV peak-to-peak square at 62.5 MHz, 100 ps edges, centred on vdd, on from 120 ns
vsup vdd vclean {vdd}
vripple vclean 0 pwl(0 0 120n 0 120.05n 10m 120.1n 10m 128n 10m 128.1n -10m 136n -10m 136.1n 10m) r=120.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) i(vsup)
tran 2p 220n 0 10p

* one record, clean window then ripple window
let out = v(rfp) - v(rfn)
wrdata ripple.txt out
meas tran idd_clean_ma avg i(vsup) from=40n to=120n
let idd_ma = -1000 * idd_clean_ma
print idd_ma
rusage all
.endc
.end
