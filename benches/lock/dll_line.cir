dll lines with their control voltages forced
.include setup.spice
* The charge tolerance lets the step control see the small internal nodes of the cells. Without
* it runs at ff stop on a time step too small at the clock inputs within the first nanosecond.
.options method=trap klu chgtol=1e-17 xmu=0.4
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam period1={period1}
.csparam period2={period2}

vdd vdd 0 {vdd}

* clocks at the divider outputs
vclock1 clock1_source 0 pulse(0 {vdd} 0.1n 20p 20p {period1/2-20p} {period1})
rclock1 clock1_source clk4 {100*res_scale}
vclock2 clock2_source 0 pulse(0 {vdd} 0.1n 20p 20p {period2/2-20p} {period2})
rclock2 clock2_source clk6 {100*res_scale}

* lines with the control voltage forced on the pump capacitor
xbias vdd 0 ib1 ib2 bias
xdll1 vdd 0 clk4 0 ib1 vbn1 vbp1 lock1 dll1
xdll2 vdd 0 clk6 0 ib2 vbn2 vbp2 lock2 dll2
vhold1 xdll1.vctrl 0 {vctrl1}
vhold2 xdll2.vctrl 0 {vctrl2}
Cw1 vbn1 0 {0.15f*cap_scale*wire_scale}
Cw2 vbp1 0 {0.15f*cap_scale*wire_scale}
Cw3 vbn2 0 {0.15f*cap_scale*wire_scale}
Cw4 vbp2 0 {0.15f*cap_scale*wire_scale}
Cwire_clk_cnt clk4 0 {2.7f*cap_scale*wire_scale}   $ as in txpll, div4 up to the dll1 buffer
Cwire_clk6 clk6 0 {1.5f*cap_scale*wire_scale}   $ as in txpll, div6 up to the dll2 buffer
Cwire_vbn1 vbn1 0 {(1.5f+9.1f)*cap_scale*wire_scale}   $ as in txpll and along the slow chain
Cwire_vbp1 vbp1 0 {(1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 0 {(0.8f+9.1f)*cap_scale*wire_scale}   $ as in txpll and along the fast chain
Cwire_vbp2 vbp2 0 {(0.8f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn2

* start at rest with vbp from the replica table and vbn at the forced control voltage, which
* reaches it through 100 ohm into 4 pF
* The 200 fF on vbp takes some nanoseconds to charge from zero, and a line started with
* all nodes at zero sends a false edge down its taps, which would be counted.
.ic v(vdd)={vdd} v(vbp1)={vbp1} v(vbp2)={vbp2} v(vbn1)={vctrl1} v(vbn2)={vctrl2}
.ic v(xdll1.clkb)={vdd} v(xdll2.clkb)={vdd}
.ic v(xdll1.x1.rise)={vdd} v(xdll1.x1.fall)={vdd} v(xdll1.x1.head)={vdd}
.ic v(xdll1.x2.rise)={vdd} v(xdll1.x2.fall)={vdd} v(xdll1.x2.head)={vdd}
.ic v(xdll1.x3.rise)={vdd} v(xdll1.x3.fall)={vdd} v(xdll1.x3.head)={vdd}
.ic v(xdll1.x4.rise)={vdd} v(xdll1.x4.fall)={vdd} v(xdll1.x4.head)={vdd}
.ic v(xdll1.x5.rise)={vdd} v(xdll1.x5.fall)={vdd} v(xdll1.x5.head)={vdd}
.ic v(xdll1.xa1.set)={vdd} v(xdll1.xa1.reset)={vdd} v(xdll1.xa1.qb)={vdd}
.ic v(xdll1.xa2.set)={vdd} v(xdll1.xa2.reset)={vdd} v(xdll1.xa2.qb)={vdd}
.ic v(xdll1.xa3.set)={vdd} v(xdll1.xa3.reset)={vdd} v(xdll1.xa3.qb)={vdd}
.ic v(xdll1.xa4.set)={vdd} v(xdll1.xa4.reset)={vdd} v(xdll1.xa4.qb)={vdd}
.ic v(xdll1.xa5.set)={vdd} v(xdll1.xa5.reset)={vdd} v(xdll1.xa5.qb)={vdd}
.ic v(xdll2.x1.rise)={vdd} v(xdll2.x1.fall)={vdd} v(xdll2.x1.head)={vdd}
.ic v(xdll2.x2.rise)={vdd} v(xdll2.x2.fall)={vdd} v(xdll2.x2.head)={vdd}
.ic v(xdll2.x3.rise)={vdd} v(xdll2.x3.fall)={vdd} v(xdll2.x3.head)={vdd}
.ic v(xdll2.x4.rise)={vdd} v(xdll2.x4.fall)={vdd} v(xdll2.x4.head)={vdd}
.ic v(xdll2.x5.rise)={vdd} v(xdll2.x5.fall)={vdd} v(xdll2.x5.head)={vdd}
.ic v(xdll2.x6.rise)={vdd} v(xdll2.x6.fall)={vdd} v(xdll2.x6.head)={vdd}
.ic v(xdll2.x7.rise)={vdd} v(xdll2.x7.fall)={vdd} v(xdll2.x7.head)={vdd}
.ic v(xdll2.x8.rise)={vdd} v(xdll2.x8.fall)={vdd} v(xdll2.x8.head)={vdd}
.ic v(xdll2.xa1.set)={vdd} v(xdll2.xa1.reset)={vdd} v(xdll2.xa1.qb)={vdd}
.ic v(xdll2.xa2.set)={vdd} v(xdll2.xa2.reset)={vdd} v(xdll2.xa2.qb)={vdd}
.ic v(xdll2.xa3.set)={vdd} v(xdll2.xa3.reset)={vdd} v(xdll2.xa3.qb)={vdd}
.ic v(xdll2.xa4.set)={vdd} v(xdll2.xa4.reset)={vdd} v(xdll2.xa4.qb)={vdd}
.ic v(xdll2.xa5.set)={vdd} v(xdll2.xa5.reset)={vdd} v(xdll2.xa5.qb)={vdd}
.ic v(xdll2.xa6.set)={vdd} v(xdll2.xa6.reset)={vdd} v(xdll2.xa6.qb)={vdd}
.ic v(xdll2.xa7.set)={vdd} v(xdll2.xa7.reset)={vdd} v(xdll2.xa7.qb)={vdd}
.ic v(xdll2.xa8.set)={vdd} v(xdll2.xa8.reset)={vdd} v(xdll2.xa8.qb)={vdd}

* The second rising edge of each line is paired with the second edge at its last tap, so a
* delay of any length reads right. A tap edge missing by the stop time reads as a bound.
.control
save v(xdll1.line) v(xdll1.tap5) v(xdll2.line) v(xdll2.tap8) v(vbn1) v(vbp1) v(vbn2) v(vbp2)
tran $&step $&stop 0 $&step uic
meas tran edge1 when v(xdll1.line)=$&half rise=2
let last1 = stop
meas tran last1 when v(xdll1.tap5)=$&half rise=2
let error1 = (last1 - edge1 - period1) * 1e12
echo error1 = $&error1
meas tran edge2 when v(xdll2.line)=$&half rise=2
let last2 = stop
meas tran last2 when v(xdll2.tap8)=$&half rise=2
let error2 = (last2 - edge2 - period2) * 1e12
echo error2 = $&error2
meas tran vbn1 avg v(vbn1) from=1n to=$&stop
meas tran vbp1 avg v(vbp1) from=1n to=$&stop
meas tran vbn2 avg v(vbn2) from=1n to=$&stop
meas tran vbp2 avg v(vbp2) from=1n to=$&stop
echo vbn1 = $&vbn1
echo vbp1 = $&vbp1
echo vbn2 = $&vbn2
echo vbp2 = $&vbp2
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
.end
