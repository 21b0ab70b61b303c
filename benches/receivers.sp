receivers: mode pin trip points and pull-down currents
.include ../cells/awaiq_mode.sp

vsup vdd 0 {vdd}
vband band 0 0
vlsb lsb 0 0
venable enable 0 0
xmode vdd 0 band lsb enable bandon bandoff lsbon lsboff enon enoff awaiq_mode

.control
set num_threads=1

* every pin low, as in power-down
op
let idle_na = -i(vsup)*1e9
print idle_na
let half = v(vdd)/2
set supply = "$&v(vdd)"
set half = "$&half"

* trip points, each pin swept alone with the others low
* a failed measure leaves the -1, which fails the trip row
dc vband 0 $supply 1m
let band_trip_v = -1
meas dc band_trip_v when v(bandon)=$half cross=1
echo "trip_v = $&band_trip_v"
dc vlsb 0 $supply 1m
let lsb_trip_v = -1
meas dc lsb_trip_v when v(lsbon)=$half cross=1
echo "trip_v = $&lsb_trip_v"
dc venable 0 $supply 1m
let enable_trip_v = -1
meas dc enable_trip_v when v(enon)=$half cross=1
echo "trip_v = $&enable_trip_v"

* pull-down currents, each pin at vdd alone
alter vband dc = $supply
op
let band_pulldown_ua = -i(vband)*1e6
print band_pulldown_ua
alter vband dc = 0
alter vlsb dc = $supply
op
let lsb_pulldown_ua = -i(vlsb)*1e6
print lsb_pulldown_ua
alter vlsb dc = 0
alter venable dc = $supply
op
let enable_pulldown_ua = -i(venable)*1e6
print enable_pulldown_ua
rusage all
.endc
.end
