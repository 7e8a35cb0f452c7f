dll lock flag trip point, filter node ramped slowly
.include "params.spice"

* A dc sweep of the forced filter found no operating point at tt with the dynamic nodes of the
* detector, so the filter is ramped over 40 ns instead.
vdd vdd 0 pwl(0 0 1n {vdd})
xpd vdd 0 0 0 up dn lock dll_pd
vfilter xpd.filter 0 pwl(0 0 2n {0.3*vdd} 42n {0.7*vdd})

.control
set numdgt=12
tran $&step 42n 0 $&step uic
meas tran trip_time when v(lock)=$&half rise=1 td=2n
meas tran trip find v(xpd.filter) at=$&trip_time
echo trip = $&trip
let stop_time = time[length(time) - 1]
print stop_time
quit 0
.endc
.end
