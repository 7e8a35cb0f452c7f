both dlls across a step of the oscillator clock from 16 to 17 x 250 MHz
.include "setup.spice"
* xmu below one half damps the ringing of the stiff nodes inside the kit cells
.options klu method=trap xmu=0.4 chgtol=1e-17

* supplies ramped from zero
vsup vdd 0 pwl(0 0 1n {vdd})
vdrive vddd 0 pwl(0 0 1n {vdd})

* The control voltages start near lock, as in the loop's transistor run. The dividers, clock buffers,
* detectors and pumps start from all-zero nodes.
.ic v(xdll1.vctrl)={vctrl1} v(vbn1)={vctrl1} v(xdll2.vctrl)={vctrl2} v(vbn2)={vctrl2}

* oscillator clock through kit inverters, then div4 and div6
* The source is a PWL written beside the deck, whose period changes at the rising edge at t_step.
rdco source dco_in 100
xdco1 0 vddd dco_in dco_mid INVx1_ASAP7_75t_R
xdco2 0 vddd dco_mid dco INVx2_ASAP7_75t_R
xdiv4 vddd 0 dco clk1 div4
xdiv6 vddd 0 dco clk2 div6

* reset held low by a kit inverter
xrst 0 vddd vddd rst INVx1_ASAP7_75t_R

* blocks, lock flags into the sequencer's inverters
xbias vdd 0 ib1 ib2 bias
xdll1 vdd 0 clk1 rst ib1 vbn1 vbp1 lock1 dll1
xdll2 vdd 0 clk2 rst ib2 vbn2 vbp2 lock2 dll2
xflag1 0 vddd lock1 lock1b INVx1_ASAP7_75t_R
xflag2 0 vddd lock2 lock2b INVx1_ASAP7_75t_R

* estimated wires of the chip outside the dll blocks
Cwire_dco_out dco 0 {5.5f*cap_scale}   $ as in txpll, dco to the three dividers and outbuf
Cwire_clk_cnt clk1 0 {2.7f*cap_scale*wire_scale}   $ as in txpll, div4 up to the dll1 buffer and the counter
Cwire_clk6 clk2 0 {1.5f*cap_scale*wire_scale}   $ as in txpll, div6 up to the dll2 buffer
Cwire_vbn1 vbn1 0 {10.6f*cap_scale*wire_scale}   $ 1.5 in txpll through the dither, 9.1 in vdl_tdc along the slow chain
Cwire_vbp1 vbp1 0 {10.6f*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 0 {9.9f*cap_scale*wire_scale}   $ 0.8 in txpll to the fast chain, 9.1 in vdl_tdc along it
Cwire_vbp2 vbp2 0 {9.9f*cap_scale*wire_scale}   $ as Cwire_vbn2

.control
set noaskquit
save v(xdll1.line) v(xdll1.tap5) v(xdll2.line) v(xdll2.tap8) v(xdll1.vctrl) v(xdll2.vctrl) v(lock1) v(lock2)

* a run that stops short is repeated with a shorter step, at most twice
let step = 4e-12
let done = 0
while done = 0
  tran $&step $&stop 0 $&step uic
  let stop_time = time[length(time)-1]
  if stop_time > stop*0.999
    let done = 1
  else
    echo "step: run with step $&step ended early at $&stop_time"
    destroy all
    let step = step/2
    if step < 0.9e-12
      quit 1
    end
  end
end
rusage time
echo "stop_time = $&stop_time"
write step.raw

* static error over the last cycles before the step and at the end, line delay against one period
let period = 4*t_before
let index = 0
let sum = 0
while index < 8
  let from = t_step - (index + 3)*period
  meas tran edge when v(xdll1.line)=$&half rise=1 td=$&from
  let after = edge + period/2
  meas tran last when v(xdll1.tap5)=$&half rise=1 td=$&after
  let sum = sum + last - edge
  let index = index + 1
end
let delta1_before_ps = (sum/8 - period)*1e12
echo "delta1_before_ps = $&delta1_before_ps"
let period = 4*t_dco
let index = 0
let sum = 0
while index < 8
  let from = stop - (index + 3)*period
  meas tran edge when v(xdll1.line)=$&half rise=1 td=$&from
  let after = edge + period/2
  meas tran last when v(xdll1.tap5)=$&half rise=1 td=$&after
  let sum = sum + last - edge
  let index = index + 1
end
let delta1_after_ps = (sum/8 - period)*1e12
echo "delta1_after_ps = $&delta1_after_ps"
let period = 6*t_before
let index = 0
let sum = 0
while index < 8
  let from = t_step - (index + 3)*period
  meas tran edge when v(xdll2.line)=$&half rise=1 td=$&from
  let after = edge + period/2
  meas tran last when v(xdll2.tap8)=$&half rise=1 td=$&after
  let sum = sum + last - edge
  let index = index + 1
end
let delta2_before_ps = (sum/8 - period)*1e12
echo "delta2_before_ps = $&delta2_before_ps"
let period = 6*t_dco
let index = 0
let sum = 0
while index < 8
  let from = stop - (index + 3)*period
  meas tran edge when v(xdll2.line)=$&half rise=1 td=$&from
  let after = edge + period/2
  meas tran last when v(xdll2.tap8)=$&half rise=1 td=$&after
  let sum = sum + last - edge
  let index = index + 1
end
let delta2_after_ps = (sum/8 - period)*1e12
echo "delta2_after_ps = $&delta2_after_ps"

* control voltages, their lowest value after the step and the lock flags
let final = stop - 10e-12
meas tran final1 find v(xdll1.vctrl) at=$&final
meas tran final2 find v(xdll2.vctrl) at=$&final
meas tran lowest1 min v(xdll1.vctrl) from=$&t_step to=$&stop
meas tran lowest2 min v(xdll2.vctrl) from=$&t_step to=$&stop
meas tran flag1 find v(lock1) at=$&final
meas tran flag2 find v(lock2) at=$&final
meas tran flag1_min min v(lock1) from=$&t_step to=$&stop
meas tran flag2_min min v(lock2) from=$&t_step to=$&stop
echo "vctrl1 = $&final1"
echo "vctrl2 = $&final2"
echo "vctrl1_min = $&lowest1"
echo "vctrl2_min = $&lowest2"
echo "lock1 = $&flag1"
echo "lock2 = $&flag2"
echo "lock1_min = $&flag1_min"
echo "lock2_min = $&flag2_min"
quit 0
.endc
.end
