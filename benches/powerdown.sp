awaiq power-down supply current
.include stimulus.sp
.param enable=0

vsup vdd 0 {vdd}

.control
set num_threads=1

* The run starts from the operating point solved with enable low, which is the settled state.
* The window is one baseband period, after the clock coupling has settled.
save i(vsup)
tran 2p 80n 0 10p
let idd = -i(vsup)
meas tran idd_a avg idd from=40n to=80n
let idd_ua = idd_a*1e6
print idd_ua
rusage all
.endc
.end
