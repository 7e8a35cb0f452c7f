vernier converter with both dlls in their loops
.include "params.spice"
.include "loops.sp"
.include "state.spice"
.include "rows.spice"

xtdc vdd 0 ref fb vbn1 vbp1 vbn2 vbp2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 vdl_tdc

* logic inputs
xload0 0 vdd code0 load0 INVx1_ASAP7_75t_R
xload1 0 vdd code1 load1 INVx1_ASAP7_75t_R
xload2 0 vdd code2 load2 INVx1_ASAP7_75t_R
xload3 0 vdd code3 load3 INVx1_ASAP7_75t_R
xload4 0 vdd code4 load4 INVx1_ASAP7_75t_R
xload5 0 vdd code5 load5 INVx1_ASAP7_75t_R
xload6 0 vdd code6 load6 INVx1_ASAP7_75t_R
xload7 0 vdd code7 load7 INVx1_ASAP7_75t_R
xload8 0 vdd code8 load8 INVx1_ASAP7_75t_R
xload9 0 vdd code9 load9 INVx1_ASAP7_75t_R
xload10 0 vdd code10 load10 INVx1_ASAP7_75t_R
xload11 0 vdd code11 load11 INVx1_ASAP7_75t_R
Cwire_code0 code0 0 {1.2f*cap_scale*wire_scale}   $ as in txpll, register up to txpll_ctrl
Cwire_code1 code1 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code2 code2 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code3 code3 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code4 code4 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code5 code5 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code6 code6 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code7 code7 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code8 code8 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code9 code9 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code10 code10 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code11 code11 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0

* sources
vsup vdd 0 {vdd}
vrst rst_source 0 0
rref ref_source ref_in {100*res_scale}
rfb fb_source fb_in {100*res_scale}

.save v(xdll1.line) v(xdll1.tap5) v(xdll2.line) v(xdll2.tap8) v(vbn1) v(vbp1) v(vbn2) v(vbp2) v(ref)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11)
.save v(xtdc.slow1) v(xtdc.slow2) v(xtdc.slow3) v(xtdc.slow4) v(xtdc.slow5) v(xtdc.slow6)
+ v(xtdc.slow7) v(xtdc.slow8) v(xtdc.slow9) v(xtdc.slow10) v(xtdc.slow11) v(xtdc.slow12)
.save v(xtdc.fast1) v(xtdc.fast2) v(xtdc.fast3) v(xtdc.fast4) v(xtdc.fast5) v(xtdc.fast6)
+ v(xtdc.fast7) v(xtdc.fast8) v(xtdc.fast9) v(xtdc.fast10) v(xtdc.fast11) v(xtdc.fast12)

.control
set numdgt=12
* Every node of the settled loops starts at its value at the end of their run and the converter starts
* at rest. The inner nodes of the models start at zero, because they take no initial condition, and an
* operating point with the rest held ended in gmin stepping on the arbiter latches. That moves the lines
* by up to 4 ps at tt, and the loops halve it every cycle.
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
print stop_time

* REF and the code as the logic sees them, for the arrival figures
set wr_singlescale
wrdata code_edges.txt v(ref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)

* static error of every cycle
let from = 0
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
let from = 0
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

* captured word and tap edges of every row
let index = 0
while index < rows
  let start = first_edge + index * ref_period
  let at = start + read_delay
  meas tran bit0 find v(code0) at=$&at
  meas tran bit1 find v(code1) at=$&at
  meas tran bit2 find v(code2) at=$&at
  meas tran bit3 find v(code3) at=$&at
  meas tran bit4 find v(code4) at=$&at
  meas tran bit5 find v(code5) at=$&at
  meas tran bit6 find v(code6) at=$&at
  meas tran bit7 find v(code7) at=$&at
  meas tran bit8 find v(code8) at=$&at
  meas tran bit9 find v(code9) at=$&at
  meas tran bit10 find v(code10) at=$&at
  meas tran bit11 find v(code11) at=$&at
  echo row $&index $&bit0 $&bit1 $&bit2 $&bit3 $&bit4 $&bit5 $&bit6 $&bit7 $&bit8 $&bit9 $&bit10 $&bit11
  let from = start - 0.1n
  meas tran slow1 when v(xtdc.slow1)=$&half rise=1 td=$&from
  meas tran fast1 when v(xtdc.fast1)=$&half rise=1 td=$&from
  meas tran slow2 when v(xtdc.slow2)=$&half rise=1 td=$&from
  meas tran fast2 when v(xtdc.fast2)=$&half rise=1 td=$&from
  meas tran slow3 when v(xtdc.slow3)=$&half rise=1 td=$&from
  meas tran fast3 when v(xtdc.fast3)=$&half rise=1 td=$&from
  meas tran slow4 when v(xtdc.slow4)=$&half rise=1 td=$&from
  meas tran fast4 when v(xtdc.fast4)=$&half rise=1 td=$&from
  meas tran slow5 when v(xtdc.slow5)=$&half rise=1 td=$&from
  meas tran fast5 when v(xtdc.fast5)=$&half rise=1 td=$&from
  meas tran slow6 when v(xtdc.slow6)=$&half rise=1 td=$&from
  meas tran fast6 when v(xtdc.fast6)=$&half rise=1 td=$&from
  meas tran slow7 when v(xtdc.slow7)=$&half rise=1 td=$&from
  meas tran fast7 when v(xtdc.fast7)=$&half rise=1 td=$&from
  meas tran slow8 when v(xtdc.slow8)=$&half rise=1 td=$&from
  meas tran fast8 when v(xtdc.fast8)=$&half rise=1 td=$&from
  meas tran slow9 when v(xtdc.slow9)=$&half rise=1 td=$&from
  meas tran fast9 when v(xtdc.fast9)=$&half rise=1 td=$&from
  meas tran slow10 when v(xtdc.slow10)=$&half rise=1 td=$&from
  meas tran fast10 when v(xtdc.fast10)=$&half rise=1 td=$&from
  meas tran slow11 when v(xtdc.slow11)=$&half rise=1 td=$&from
  meas tran fast11 when v(xtdc.fast11)=$&half rise=1 td=$&from
  meas tran slow12 when v(xtdc.slow12)=$&half rise=1 td=$&from
  meas tran fast12 when v(xtdc.fast12)=$&half rise=1 td=$&from
  echo tap $&index 1 $&slow1 $&fast1
  echo tap $&index 2 $&slow2 $&fast2
  echo tap $&index 3 $&slow3 $&fast3
  echo tap $&index 4 $&slow4 $&fast4
  echo tap $&index 5 $&slow5 $&fast5
  echo tap $&index 6 $&slow6 $&fast6
  echo tap $&index 7 $&slow7 $&fast7
  echo tap $&index 8 $&slow8 $&fast8
  echo tap $&index 9 $&slow9 $&fast9
  echo tap $&index 10 $&slow10 $&fast10
  echo tap $&index 11 $&slow11 $&fast11
  echo tap $&index 12 $&slow12 $&fast12
  let index = index + 1
end

* bias swing on the converter's side of the lines
let from = first_edge
meas tran vbn1_low min v(vbn1) from=$&from to=$&stop_time
meas tran vbn1_high max v(vbn1) from=$&from to=$&stop_time
meas tran vbp1_low min v(vbp1) from=$&from to=$&stop_time
meas tran vbp1_high max v(vbp1) from=$&from to=$&stop_time
meas tran vbn2_low min v(vbn2) from=$&from to=$&stop_time
meas tran vbn2_high max v(vbn2) from=$&from to=$&stop_time
meas tran vbp2_low min v(vbp2) from=$&from to=$&stop_time
meas tran vbp2_high max v(vbp2) from=$&from to=$&stop_time
let swing_vbn1_mv = (vbn1_high - vbn1_low) * 1e3
let swing_vbp1_mv = (vbp1_high - vbp1_low) * 1e3
let swing_vbn2_mv = (vbn2_high - vbn2_low) * 1e3
let swing_vbp2_mv = (vbp2_high - vbp2_low) * 1e3
echo swing_vbn1_mv = $&swing_vbn1_mv
echo swing_vbp1_mv = $&swing_vbp1_mv
echo swing_vbn2_mv = $&swing_vbn2_mv
echo swing_vbp2_mv = $&swing_vbp2_mv
quit 0
.endc
.end
