dll pumps idle at the lock voltages, for the rest state of their matching loops
.include setup.spice
.options method=trap klu chgtol=1e-17 xmu=0.4
.csparam stop={stop}

* supply, bias and both pumps with the control voltage held
vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vc1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vc2 vbn2 vbp2 dll_cp
vc1 vc1 0 {vctrl1}
vc2 vc2 0 {vctrl2}

* wires of the lines and converter chains that the pumps stand in for
Cwire_vbn1 vbn1 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as in dll1, txpll and along the slow chain
Cwire_vbp1 vbp1 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn1
Cextra2 vbn2 0 {3.6p*cap_scale}   $ as Cextra in dll2, which the pump stands in for
Cwire_vbn2 vbn2 0 {(6.8f+0.8f+9.1f)*cap_scale*wire_scale}   $ as in dll2, txpll and along the fast chain
Cwire_vbp2 vbp2 0 {(6.8f+0.8f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn2
.ic v(vdd)={vdd}

.control
tran 5p $&stop 0 5p uic
let last = length(time) - 1
let pgate1 = v(xcp1.pgate)[last]
let pzero1 = v(xcp1.pzero)[last]
let dummy1 = v(xcp1.dummy)[last]
let pgate2 = v(xcp2.pgate)[last]
let pzero2 = v(xcp2.pzero)[last]
let dummy2 = v(xcp2.dummy)[last]
echo pgate1 = $&pgate1
echo pzero1 = $&pzero1
echo dummy1 = $&dummy1
echo pgate2 = $&pgate2
echo pzero2 = $&pzero2
echo dummy2 = $&dummy2
let stop_time = time[last]
echo stop_time = $&stop_time
.endc
.end
