pump replica bias against the control voltage
.include setup.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
vhold vctrl 0 0
xbias vdd 0 ib1 ib2 bias
xcp vdd 0 ib1 0 0 0 vctrl vbn vbp dll_cp
Nspare ib2 ib2 0 0 nmos_rvt l=20n nfin=2

.control
set noaskquit
dc vhold 0 $&supply 0.002
set wr_singlescale
set wr_vecnames
wrdata replica.txt v(vbp)
let points = length(v(vbp))
echo points = $&points
quit 0
.endc
.end
