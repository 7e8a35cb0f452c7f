dll lock flag in lock, threshold offsets on the flag devices
.include "params.spice"

* supply ramped from zero, bias and pump, the control voltage held
vsup vdd 0 pwl(0 0 1n {vdd})
xbias vdd 0 ib1 ib2 bias
xcp vdd 0 ib1 up dn 0 vctrl vbn vbp dll_cp
vhold vctrl 0 {hold}

* line and tap edges through kit inverters, the tap late by the static error
vref ref_source 0 pulse(0 {vdd} 1n 20p 20p {period/2-20p} {period})
vdly dly_source 0 pulse(0 {vdd} {1n+error} 20p 20p {period/2-20p} {period})
xref1 0 vdd ref_source ref_mid INVx1_ASAP7_75t_R
xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_R
xdly1 0 vdd dly_source dly_mid INVx1_ASAP7_75t_R
xdly2 0 vdd dly_mid dly INVx2_ASAP7_75t_R
xpd vdd 0 ref dly up dn lock dll_pd
xload 0 vdd lock lock_b INVx1_ASAP7_75t_R

* The same flag with its filter ramped slowly gives the trip point. A dc sweep finds no operating
* point at tt with the dynamic nodes of the detector.
xtrip vdd 0 0 0 trip_up trip_dn trip_lock dll_pd
vforce xtrip.filter 0 pwl(0 0 2n {0.3*vdd} {stop} {0.7*vdd})
.ic v(xpd.filter)={vdd/2}

.control
set numdgt=8
* each offset on both copies of the flag
alter @n.xpd.nn17[delvtrand]=$&nn17
alter @n.xpd.nn22[delvtrand]=$&nn22
alter @n.xpd.nn18[delvtrand]=$&nn18
alter @n.xpd.nn23[delvtrand]=$&nn23
alter @n.xpd.np17[delvtrand]=$&np17
alter @n.xpd.nn19[delvtrand]=$&nn19
alter @n.xpd.np18[delvtrand]=$&np18
alter @n.xpd.nn20[delvtrand]=$&nn20
alter @n.xtrip.np17[delvtrand]=$&np17
alter @n.xtrip.nn19[delvtrand]=$&nn19
alter @n.xtrip.np18[delvtrand]=$&np18
alter @n.xtrip.nn20[delvtrand]=$&nn20

tran $&step $&stop 0 $&step uic
meas tran trip_time when v(trip_lock)=$&half rise=1 td=2n
meas tran trip find v(xtrip.filter) at=$&trip_time
echo trip = $&trip
let from = stop - 16 * period
meas tran filter avg v(xpd.filter) from=$&from to=$&stop
meas tran filter_low min v(xpd.filter) from=$&from to=$&stop
meas tran flag_low min v(lock) from=$&from to=$&stop
meas tran flag_high max v(lock) from=$&from to=$&stop
echo filter = $&filter
meas tran drain avg v(xpd.drain) from=$&from to=$&stop
let ratio = @r.xpd.rcharge[resistance] / @r.xpd.rleak[resistance]
let heading = supply / (1 + ratio * (filter - drain) / filter)
echo heading = $&heading
let early = 1n + 24 * period
let early_end = early + 2 * 3 * period
meas tran filter_early avg v(xpd.filter) from=$&early to=$&early_end
meas tran drain_early avg v(xpd.drain) from=$&early to=$&early_end
let heading_early = supply / (1 + ratio * (filter_early - drain_early) / filter_early)
echo filter_early = $&filter_early
echo heading_early = $&heading_early
echo filter_low = $&filter_low
echo flag_low = $&flag_low
echo flag_high = $&flag_high
let stop_time = time[length(time) - 1]
print stop_time
quit 0
.endc
.end
