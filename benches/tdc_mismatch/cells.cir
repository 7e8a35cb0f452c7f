rising delay of one delay cell against a one-sigma threshold offset on each of its transistors
.include "params.spice"
.include "units.spice"
.include "bank.spice"
.options klu method=trap xmu=0.4 chgtol=1e-17
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam units={units}

vsup vdd 0 {vdd}

* dll1 bias, pump idle with the lock voltage forced on vctrl
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl1 vbn1 vbp1 dll_cp
vhold1 vctrl1 0 {vctrl1}
Nspare ib2 ib2 0 0 nmos_rvt l=20n nfin=2
Cw1 vbn1 0 {0.15f*cap_scale*wire_scale}
Cw2 vbp1 0 {0.15f*cap_scale*wire_scale}
Cwire_vbn1 vbn1 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as in dll1, txpll and along the slow chain
Cwire_vbp1 vbp1 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn1

vin source 0 pwl(0 0 {launch} 0 {launch+20p} {vdd})

.control
tran $&step $&stop 0 $&step uic
rusage time
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
let unit = 0
while unit < units
  meas tran edge_in when v(tap1_$&unit)=$&half rise=1
  meas tran edge_out when v(tap2_$&unit)=$&half rise=1
  let delay_ps = (edge_out - edge_in) * 1e12
  echo cell $&unit $&delay_ps
  let unit = unit + 1
end
quit 0
.endc
.end
