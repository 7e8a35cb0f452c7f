tap edges of both vernier chains, one start and stop pair
.include "params.spice"
.include "netlist.spice"
.options klu method=trap xmu=0.4 chgtol=1e-17
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam after={launch/2}

vsup vdd 0 {vdd}

* converter biases, both pumps idle with the lock voltage forced on vctrl
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl2 vbn2 vbp2 dll_cp
vhold1 vctrl1 0 {vctrl1}
vhold2 vctrl2 0 {vctrl2}

* reference and feedback, fb lag behind ref
vref ref_source 0 pwl(0 0 {launch} 0 {launch+20p} {vdd})
rref ref_source ref_in {100*res_scale}
xref1 0 vdd ref_in ref_mid INVx1_ASAP7_75t_R
xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_R
vfb fb_source 0 pwl(0 0 {launch+lag} 0 {launch+lag+20p} {vdd})
rfb fb_source fb_in {100*res_scale}
xfb1 0 vdd fb_in fb_mid INVx1_ASAP7_75t_R
xfb2 0 vdd fb_mid fb INVx2_ASAP7_75t_R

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

* wire load
Cw1 ref 0 {0.15f*cap_scale*wire_scale}
Cw2 fb 0 {0.15f*cap_scale*wire_scale}
Cw3 vbn1 0 {0.15f*cap_scale*wire_scale}
Cw4 vbp1 0 {0.15f*cap_scale*wire_scale}
Cw5 vbn2 0 {0.15f*cap_scale*wire_scale}
Cw6 vbp2 0 {0.15f*cap_scale*wire_scale}
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   $ as in txpll, div_n up to the fast chain
Cwire_vbn1 vbn1 0 {(4.7f+1.5f)*cap_scale*wire_scale}   $ as in dll1 and txpll, the chain's own comes with vdl_tdc
Cwire_vbp1 vbp1 0 {(4.7f+1.5f)*cap_scale*wire_scale}   $ as Cwire_vbn1
Cextra2 vbn2 0 {3.6p*cap_scale}   $ as Cextra in dll2, which the pump stands in for
Cwire_vbn2 vbn2 0 {(6.8f+0.8f)*cap_scale*wire_scale}   $ as in dll2 and txpll, the chain's own comes with vdl_tdc
Cwire_vbp2 vbp2 0 {(6.8f+0.8f)*cap_scale*wire_scale}   $ as Cwire_vbn2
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

* start at rest
* The cells start with their ramps at the rail and the biases at lock, because 200 fF on vbp
* takes nanoseconds to recover from the kick of 26 cells charging from zero.
.include "rest.spice"

.control
save v(ref) v(fb) v(vbn1) v(vbp1) v(vbn2) v(vbp2)
+ v(xtdc.slow1) v(xtdc.slow2) v(xtdc.slow3) v(xtdc.slow4) v(xtdc.slow5) v(xtdc.slow6) v(xtdc.slow7)
+ v(xtdc.slow8) v(xtdc.slow9) v(xtdc.slow10) v(xtdc.slow11) v(xtdc.slow12)
+ v(xtdc.fast1) v(xtdc.fast2) v(xtdc.fast3) v(xtdc.fast4) v(xtdc.fast5) v(xtdc.fast6) v(xtdc.fast7)
+ v(xtdc.fast8) v(xtdc.fast9) v(xtdc.fast10) v(xtdc.fast11) v(xtdc.fast12)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(code10) v(code11)
tran $&step $&stop 0 $&step uic
rusage time
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time

* input edges
* The input drivers start from 0 V and pulse past half supply in the first picosecond, so the
* edges are taken after half the launch time.
meas tran ref_edge when v(ref)=$&half rise=1 td=$&after
meas tran fb_edge when v(fb)=$&half rise=1 td=$&after
let lag_ps = (fb_edge - ref_edge) * 1e12
echo lag_ps = $&lag_ps

* tap edges after their own input
let index = 1
while index <= 12
  meas tran slow when v(xtdc.slow$&index)=$&half rise=1
  meas tran fast when v(xtdc.fast$&index)=$&half rise=1
  let slow_ps = (slow - ref_edge) * 1e12
  let fast_ps = (fast - fb_edge) * 1e12
  echo tap $&index $&slow_ps $&fast_ps
  let index = index + 1
end

* captured word
let at = stop - 10p
let index = 0
while index < 12
  meas tran bit find v(code$&index) at=$&at
  echo bit $&index $&bit
  let index = index + 1
end
quit 0
.endc
.end
