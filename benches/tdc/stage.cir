delay cell against the control voltage, loaded as in each dll line
.include "params.spice"
.include "stage_copies.spice"

* The first cell of every copy is driven straight from the source, so only the second one is timed.
vsup vdd 0 {vdd}
vin in 0 pwl(0 0 50p 0 70p {vdd})
.ic v(vdd)={vdd}

.control
set numdgt=12
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
print stop_time
source stage.ngs
.endc
.end
