arbiter decisions against the input lag, one threshold offset a unit
.include "params.spice"
.include "units.spice"
.include "bank.spice"
.include "stops.spice"
.options klu method=trap xmu=0.4 chgtol=1e-17
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam units={units}
.csparam decisions={decisions}
.csparam launch={launch}
.csparam period={period}

vsup vdd 0 {vdd}

* converter biases at their lock values
* The bank fires 20 cells on each bias at once, and the kick moves the cell delays by some
* picoseconds from one decision to the next. Held biases keep the source lag a true measure.
vbias_n1 vbn1 0 {vctrl1}
vbias_p1 vbp1 0 {vbp1}
vbias_n2 vbn2 0 {vctrl2}
vbias_p2 vbp2 0 {vbp2}

* The start edges are the same for every unit, and each unit's stop source carries its own lags.
vstart start_source 0 pulse(0 {vdd} {launch} 20p 20p {period/2-20p} {period})

* Each decision is read at the end of its period. The arbiter pulls its input edges together as it
* decides, so the lag at its inputs is kept for the decisions far from the threshold alone.
.control
tran $&step $&stop 0 $&step uic
rusage time
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
let unit = 0
while unit < units
  let decision = 1
  while decision <= decisions
    let at = launch + decision * period - 20p
    meas tran start when v(start_$&unit)=$&half rise=$&decision
    meas tran stop when v(stop_$&unit)=$&half rise=$&decision
    meas tran q find v(q_$&unit) at=$&at
    let lag_ps = (stop - start) * 1e12
    echo decision $&unit $&decision $&lag_ps $&q
    let decision = decision + 1
  end
  let unit = unit + 1
end
quit 0
.endc
.end
