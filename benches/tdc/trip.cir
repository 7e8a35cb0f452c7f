dll lock flag trip point, filter node forced
.include "params.spice"

vdd vdd 0 {vdd}
xpd vdd 0 0 0 up dn lock dll_pd
vfilter xpd.filter 0 0

.control
dc vfilter 0 $&supply 0.001
meas dc trip when v(lock)=$&half rise=1
echo trip = $&trip
echo stop_time = 1
.endc
.end
