dll pumps and bias at rest, control voltages held
.include "params.spice"

vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl2 vbn2 vbp2 dll_cp
vhold1 vctrl1 0 {hold1}
vhold2 vctrl2 0 {hold2}

.control
op
print all
echo stop_time = 1
.endc
.end
