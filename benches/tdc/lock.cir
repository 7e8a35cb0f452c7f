both dlls locked from reset, converter idle
.include "params.spice"
.include "loops.sp"

* supply ramped from zero, vctrl at the level that the pump's divider holds in reset
vsup vdd 0 pwl(0 0 1n {vdd})
.ic v(xdll1.vctrl)={0.72*vdd} v(vbn1)={0.72*vdd} v(xdll2.vctrl)={0.72*vdd} v(vbn2)={0.72*vdd}

* sources
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
vref ref_in 0 0
vfb fb_in 0 0

* chain wires of the converter, which this run leaves out
Cwire_chain_vbn1 vbn1 0 {9.1f*cap_scale*wire_scale}   $ as Cwire_vbn1 in vdl_tdc, along the slow chain
Cwire_chain_vbp1 vbp1 0 {9.1f*cap_scale*wire_scale}   $ as Cwire_chain_vbn1
Cwire_chain_vbn2 vbn2 0 {9.1f*cap_scale*wire_scale}   $ as Cwire_vbn2 in vdl_tdc, along the fast chain
Cwire_chain_vbp2 vbp2 0 {9.1f*cap_scale*wire_scale}   $ as Cwire_chain_vbn2

.control
set numdgt=12
* The flags are read at the end of every window until both are up or flag_limit is passed. The lines
* settle after that whether or not both rose, so that a flag that stays low still leaves the step and
* the static errors to measure. A stop condition on both flags at once stopped the run on lock1 alone.
let until = window
stop when time = $&until
tran $&step $&limit 0 $&step uic
let stopped = 0
let polling = 1
while polling > 0
  let reached = time[length(time) - 1]
  let last = length(time) - 1
  let polling = 0
  if reached >= until - step
    let stopped = 1
    let flags_up = 0
    if v(lock1)[last] > half and v(lock2)[last] > half
      let flags_up = 1
    end
    if flags_up < 1 and until < flag_limit
      let polling = 1
      let stopped = 0
      let until = until + window
      delete all
      stop when time = $&until
      resume
    end
  end
end
if stopped > 0 and settle_windows > 0
  let until = until + window
  delete all
  stop when time = $&until
  resume
  * Settling, checked at the end of every window. Each check takes the mean error of the last three
  * dll1 cycles and the last two dll2 cycles, which repeat together every window. The drift still to
  * come is bounded by the last change times r / (1 - r), r being the ratio of the last two changes
  * and at most 0.9 (dll2 at ss takes out about 0.3 of its error a window, the slowest seen). The run
  * stops once both bounds are under settle_bound, or after settle_windows checks.
  let count = 0
  let done = 0
  let previous1 = 0
  let previous2 = 0
  let change1 = 0
  let change2 = 0
  let drift1 = 1000
  let drift2 = 1000
  while done < 1
    let count = count + 1
    let sum = 0
    let j = 2
    while j <= 4
      let from = until - j * period1 - period1 / 4
      meas tran edge when v(xdll1.line)=$&half rise=1 td=$&from
      let after = edge + period1 / 2
      meas tran last when v(xdll1.tap5)=$&half rise=1 td=$&after
      let sum = sum + (last - edge - period1) * 1e12
      let j = j + 1
    end
    let mean1 = sum / 3
    let sum = 0
    let j = 2
    while j <= 3
      let from = until - j * period2 - period2 / 4
      meas tran edge when v(xdll2.line)=$&half rise=1 td=$&from
      let after = edge + period2 / 2
      meas tran last when v(xdll2.tap8)=$&half rise=1 td=$&after
      let sum = sum + (last - edge - period2) * 1e12
      let j = j + 1
    end
    let mean2 = sum / 2
    if count >= 3
      let ratio1 = abs(mean1 - previous1) / (abs(change1) + 1e-3)
      let ratio2 = abs(mean2 - previous2) / (abs(change2) + 1e-3)
      if ratio1 > 0.9
        let ratio1 = 0.9
      end
      if ratio2 > 0.9
        let ratio2 = 0.9
      end
      let drift1 = abs(mean1 - previous1) * ratio1 / (1 - ratio1)
      let drift2 = abs(mean2 - previous2) * ratio2 / (1 - ratio2)
    end
    let change1 = mean1 - previous1
    let change2 = mean2 - previous2
    let previous1 = mean1
    let previous2 = mean2
    echo window $&count $&until $&mean1 $&mean2 $&drift1 $&drift2
    if drift1 <= settle_bound and drift2 <= settle_bound
      let done = 1
    end
    if count >= settle_windows
      let done = 1
    end
    if done < 1
      let until = until + window
      delete all
      stop when time = $&until
      resume
    end
  end
  let stop_time = time[length(time) - 1]
  print stop_time
  print until
  echo windows = $&count
  echo idle1 = $&mean1
  echo idle2 = $&mean2
  echo drift1 = $&drift1
  echo drift2 = $&drift2

else
  * a run that stopped short of both breakpoints shows as short to the script
  let stop_time = reached
  if stopped > 0
    let until = reached
  end
  print stop_time
  print until
end

* Lock times. A flag counts as missed when it has not risen by flag_limit or is low at the end of the
* run, so a flag that chatters and falls back while the line settles fails too.
let released = 0
meas tran released when v(rst)=$&half fall=1
echo released = $&released
let missed = 0
let last = length(time) - 1
meas tran top1 max v(lock1) from=$&release to=$&reached
meas tran top2 max v(lock2) from=$&release to=$&reached
let locked1 = 0
let locked2 = 0
if top1 > half
  meas tran locked1 when v(lock1)=$&half rise=1 td=$&release
  echo locked1 = $&locked1
else
  let missed = missed + 1
end
if top2 > half
  meas tran locked2 when v(lock2)=$&half rise=1 td=$&release
  echo locked2 = $&locked2
else
  let missed = missed + 1
end
let end1 = v(lock1)[last]
let end2 = v(lock2)[last]
if top1 > half and end1 < half
  let missed = missed + 1
end
if top2 > half and end2 < half
  let missed = missed + 1
end
echo flag1_end = $&end1
echo flag2_end = $&end2
echo flags_missed = $&missed

* Flag filters over the last two windows. The filter is still charging when the lines have settled, so
* the level it heads for is worked out as well, from the mean charge and leak currents, with the leak
* taken as proportional to the filter voltage.
let from = stop_time - 2 * window
if settle_windows > 0
  meas tran filter1 avg v(xdll1.xpd.filter) from=$&from to=$&stop_time
  meas tran filter2 avg v(xdll2.xpd.filter) from=$&from to=$&stop_time
  meas tran drain1 avg v(xdll1.xpd.drain) from=$&from to=$&stop_time
  meas tran drain2 avg v(xdll2.xpd.drain) from=$&from to=$&stop_time
  let ratio1 = @r.xdll1.xpd.rcharge[resistance] / @r.xdll1.xpd.rleak[resistance]
  let ratio2 = @r.xdll2.xpd.rcharge[resistance] / @r.xdll2.xpd.rleak[resistance]
  let heading1 = supply / (1 + ratio1 * (filter1 - drain1) / filter1)
  let heading2 = supply / (1 + ratio2 * (filter2 - drain2) / filter2)
  echo filter1 = $&filter1
  echo filter2 = $&filter2
  echo heading1 = $&heading1
  echo heading2 = $&heading2
end
let from = stop_time - window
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

* state for the converter run
if settle_windows > 0
  write state.raw
end
quit 0
.endc
.end
