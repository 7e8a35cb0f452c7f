dll pump discharge current against a slow ramp of the control voltage
.include "params.spice"
.options klu method=trap

* supply from zero, so no operating point is needed
vdd vdd 0 pwl(0 0 1n {vdd})

* pumps with dn held high
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 vdd 0 sink1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 vdd 0 sink2 vbn2 vbp2 dll_cp
Cwire_vbn1 vbn1 0 {15.3f*cap_scale*wire_scale}   $ whole vbn1 wire, 4.7 in dll1, 1.5 in txpll, 9.1 in vdl_tdc
Cwire_vbp1 vbp1 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 0 {16.7f*cap_scale*wire_scale}   $ whole vbn2 wire, 6.8 in dll2, 0.8 in txpll, 9.1 in vdl_tdc
Cwire_vbp2 vbp2 0 {16.7f*cap_scale*wire_scale}   $ as Cwire_vbn2
vsense1 vctrl sink1 0
vsense2 vctrl sink2 0
vhold vctrl 0 pwl(0 0 1n 0 2n {low} {2n+ramp} {vdd})

.control
tran 0.5n $&stop 0 0.5n uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(vctrl) i(vsense1) i(vsense2)
.endc
.end
