dll replica bias against the control voltage, pumps idle
.include setup.spice
.csparam top={vdd}

vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl vbn2 vbp2 dll_cp
vhold vctrl 0 0

.control
dc vhold 0 $&top 0.005
set wr_singlescale
set wr_vecnames
wrdata dll_bias.txt v(vbp1) v(vbp2)
echo stop_time = 1
.endc
.end
