both dlls locked from reset on a clock at ratio x 250 MHz
.include "params.spice"
.include "loops.sp"

* supply ramped from zero, vctrl at the level that the pump's divider holds in reset
vsup vdd 0 pwl(0 0 1n {vdd})
.ic v(xdll1.vctrl)={0.72*vdd} v(vbn1)={0.72*vdd} v(xdll2.vctrl)={0.72*vdd} v(vbn2)={0.72*vdd}

* sources
vdco dco_source 0 pulse(0 {vdd} 1n 20p 20p {tdco/2-20p} {tdco})
rdco dco_source dco_in {100*res_scale}
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
rrst rst_source rst_in {100*res_scale}
vref ref_in 0 0
vfb fb_in 0 0

.control
* The run stops a fixed time after both lock flags are up, or at the limit if they never are.
let until = limit
stop when v(lock1) > $&half when v(lock2) > $&half
tran $&step $&limit 0 $&step uic
let reached = time[length(time) - 1]
if reached < limit * 0.999999
  let until = reached + settle_after
  delete all
  stop when time > $&until
  resume
end
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
echo until = $&until

* lock times and the control voltages at the end
let released = 0
let locked1 = 0
let locked2 = 0
meas tran released when v(rst)=$&half fall=1
meas tran locked1 when v(lock1)=$&half rise=1 td=$&release
meas tran locked2 when v(lock2)=$&half rise=1 td=$&release
echo released = $&released
echo locked1 = $&locked1
echo locked2 = $&locked2
let from = stop_time - 3 * period2
meas tran vctrl1 avg v(xdll1.vctrl) from=$&from to=$&stop_time
meas tran vctrl2 avg v(xdll2.vctrl) from=$&from to=$&stop_time
echo vctrl1 = $&vctrl1
echo vctrl2 = $&vctrl2

* static error of every cycle, line delay against one clock period
let from = release
while from + 1.6 * period1 < stop_time
  let edge = 0
  let last = 0
  meas tran edge when v(xdll1.line)=$&half rise=1 td=$&from
  if edge > from
    let after = edge + period1 / 2
    meas tran last when v(xdll1.tap5)=$&half rise=1 td=$&after
    let delta = (last - edge - period1) * 1e12
    echo cycle 1 $&edge $&delta
    let from = after
  else
    let from = stop_time
  end
end
let from = release
while from + 1.6 * period2 < stop_time
  let edge = 0
  let last = 0
  meas tran edge when v(xdll2.line)=$&half rise=1 td=$&from
  if edge > from
    let after = edge + period2 / 2
    meas tran last when v(xdll2.tap8)=$&half rise=1 td=$&after
    let delta = (last - edge - period2) * 1e12
    echo cycle 2 $&edge $&delta
    let from = after
  else
    let from = stop_time
  end
end
quit 0
.endc
.end
