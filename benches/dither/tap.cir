dither delay ahead of the slow chain on one shared bias, levels at the first slow tap
.include setup.spice
.options klu method=trap xmu=0.4 chgtol=1e-17
.param t_first=0.5n period=2n stop={t_first+5*period+0.8n}
.csparam supply={vdd}
.csparam t_first={t_first}
.csparam period={period}
.csparam step={step}
.csparam stop={stop}

* supply, and one bias for the block and the chain with vctrl forced on a pump replica
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
xbias vdd 0 ib1 ib2 bias
xcp vdd 0 ib1 0 0 0 vctrl vbn1 vbp1 dll_cp
Nspare ib2 ib2 0 0 nmos_rvt l=20n nfin=2
Cb vbn1 0 {0.15f*cap_scale*wire_scale}
Cp vbp1 0 {0.15f*cap_scale*wire_scale}

* reference through kit inverters
vref ref_source 0 pulse(0 {vdd} {t_first} 20p 20p {period/2-20p} {period})
rref ref_source ref_in 100
xr1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
xr2 0 vdd ref_b in INVx2_ASAP7_75t_R

* codes 3, 0, 1, 2, 3, 0 on the six edges, each set at the falling edge before it
* The sources give the inverse levels, because each bit reaches the block through a kit inverter.
.param t1={t_first+period/2} t2={t1+period} t3={t2+period} t4={t3+period} t5={t4+period}
vc0 code0 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t3} 0 {t3+20p} {vdd} {t4} {vdd} {t4+20p} 0 {t5} 0 {t5+20p} {vdd})
vc1 code1 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t3} {vdd} {t3+20p} 0 {t5} 0 {t5+20p} {vdd})
rc0 code0 bit0 100
rc1 code1 bit1 100
xc0 0 vdd bit0 dither0 INVx1_ASAP7_75t_R
xc1 0 vdd bit1 dither1 INVx1_ASAP7_75t_R

* block and the head of the slow chain
xd vdd 0 in dither0 dither1 vbn1 vbp1 start dither
xs1 vdd 0 start vbn1 vbp1 slow1 delay_cell
xs2 vdd 0 slow1 vbn1 vbp1 slow2 delay_cell
xs3 vdd 0 slow2 vbn1 vbp1 slow3 delay_cell
xs4 vdd 0 slow3 vbn1 vbp1 slow4 delay_cell
xa1 vdd 0 slow1 0 q1 arbiter
xa2 vdd 0 slow2 0 q2 arbiter
xa3 vdd 0 slow3 0 q3 arbiter
xa4 vdd 0 slow4 0 q4 arbiter
Cw1 start 0 {0.15f*cap_scale*wire_scale}
Cw2 slow1 0 {0.15f*cap_scale*wire_scale}
Cw3 slow2 0 {0.15f*cap_scale*wire_scale}
Cw4 slow3 0 {0.15f*cap_scale*wire_scale}
Cw5 slow4 0 {0.15f*cap_scale*wire_scale}

* estimated wires of the chip
Cwire_vbn1 vbn1 0 {15.3f*cap_scale*wire_scale}   $ whole vbn1 wire, 4.7 in dll1, 1.5 in txpll, 9.1 in vdl_tdc
Cwire_vbp1 vbp1 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_ref in 0 {0.86f*cap_scale*wire_scale}   $ as in txpll, txpll_ctrl down to the dither
Cwire_start start 0 {0.35f*cap_scale*wire_scale}   $ as in vdl_tdc, on to the first slow cell

* start at rest with the bias from the replica table, because the operating point fails at ff
.ic v(vdd)={vdd}
.ic v(vbn1)={vctrl} v(vbp1)={vbp_start} v(xcp.rstb)={vdd} v(xcp.upb)={vdd}
.ic v(xd.rise)={vdd} v(xd.fall)={vdd} v(xd.head)={vdd}
.ic v(xs1.rise)={vdd} v(xs1.fall)={vdd} v(xs1.head)={vdd} v(xs2.rise)={vdd} v(xs2.fall)={vdd} v(xs2.head)={vdd}
.ic v(xs3.rise)={vdd} v(xs3.fall)={vdd} v(xs3.head)={vdd} v(xs4.rise)={vdd} v(xs4.fall)={vdd} v(xs4.head)={vdd}
.ic v(xa1.set)={vdd} v(xa1.reset)={vdd} v(xa1.qb)={vdd} v(xa2.set)={vdd} v(xa2.reset)={vdd} v(xa2.qb)={vdd}
.ic v(xa3.set)={vdd} v(xa3.reset)={vdd} v(xa3.qb)={vdd} v(xa4.set)={vdd} v(xa4.reset)={vdd} v(xa4.qb)={vdd}

.control
set noaskquit
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
echo stop = $&stop

* rising edges at half supply, the first edge only settles the chain
* A failed measure keeps its old value, so each is cleared to -1 first.
let half = supply/2
let edge = 2
while edge <= 6
  let from = t_first + (edge - 1)*period - 10e-12
  let in_at = -1
  let start_at = -1
  let slow1_at = -1
  let slow2_at = -1
  meas tran in_at when v(in)=$&half rise=1 td=$&from
  meas tran start_at when v(start)=$&half rise=1 td=$&from
  meas tran slow1_at when v(slow1)=$&half rise=1 td=$&from
  meas tran slow2_at when v(slow2)=$&half rise=1 td=$&from
  let block = start_at - in_at
  let tap = slow1_at - in_at
  let cell = slow2_at - slow1_at
  echo block$&edge = $&block
  echo tap$&edge = $&tap
  echo cell$&edge = $&cell
  let edge = edge + 1
end
quit 0
.endc
.end
