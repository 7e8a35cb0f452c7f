dither delay latency at its four levels on the DLL1 lock bias
.include setup.spice
.options method=trap klu xmu=0.4 chgtol=1e-17
.param t_first=0.5n period={1/f_ref}
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}
.csparam t_first={t_first}
.csparam period={period}

* supply, and for each block its own bias with vctrl forced at the DLL1 lock voltage on a pump replica
* The replica is kept because the block pulls its bias during the ramp. Ideal sources on vbn and vbp
* read 4 ps more than the transistor run at tt.
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl_lock}
xbias01 vdd 0 ib0 ib1 bias
xbias23 vdd 0 ib2 ib3 bias
xcp0 vdd 0 ib0 0 0 0 vctrl vbn0 vbp0 dll_cp
xcp1 vdd 0 ib1 0 0 0 vctrl vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl vbn2 vbp2 dll_cp
xcp3 vdd 0 ib3 0 0 0 vctrl vbn3 vbp3 dll_cp
Cb0 vbn0 0 {0.15f*cap_scale*wire_scale}
Cb1 vbn1 0 {0.15f*cap_scale*wire_scale}
Cb2 vbn2 0 {0.15f*cap_scale*wire_scale}
Cb3 vbn3 0 {0.15f*cap_scale*wire_scale}
Cp0 vbp0 0 {0.15f*cap_scale*wire_scale}
Cp1 vbp1 0 {0.15f*cap_scale*wire_scale}
Cp2 vbp2 0 {0.15f*cap_scale*wire_scale}
Cp3 vbp3 0 {0.15f*cap_scale*wire_scale}
Cwire_vbn0 vbn0 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ vbn1 as in dll1, txpll and along the slow chain
Cwire_vbn1 vbn1 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbn2 vbn2 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbn3 vbn3 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp0 vbp0 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp1 vbp1 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp2 vbp2 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp3 vbp3 0 {(4.7f+1.5f+9.1f)*cap_scale*wire_scale}   $ as Cwire_vbn0

* reference as in the transistor deck, one source for each block, with the filter's inverter as load
vref0 ref_source0 0 pulse(0 {vdd} {t_first} 20p 20p {period/2-20p} {period})
vref1 ref_source1 0 pulse(0 {vdd} {t_first} 20p 20p {period/2-20p} {period})
vref2 ref_source2 0 pulse(0 {vdd} {t_first} 20p 20p {period/2-20p} {period})
vref3 ref_source3 0 pulse(0 {vdd} {t_first} 20p 20p {period/2-20p} {period})
rref0 ref_source0 in0 {100*res_scale}
rref1 ref_source1 in1 {100*res_scale}
rref2 ref_source2 in2 {100*res_scale}
rref3 ref_source3 in3 {100*res_scale}
xl0 0 vdd in0 in_b0 INVx1_ASAP7_75t_R
xl1 0 vdd in1 in_b1 INVx1_ASAP7_75t_R
xl2 0 vdd in2 in_b2 INVx1_ASAP7_75t_R
xl3 0 vdd in3 in_b3 INVx1_ASAP7_75t_R
Cwire_ref0 in0 0 {0.86f*cap_scale*wire_scale}   $ as in txpll, edge of txpll_ctrl down to the dither
Cwire_ref1 in1 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref0
Cwire_ref2 in2 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref0
Cwire_ref3 in3 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref0

* blocks at levels 0 to 3
xd0 vdd 0 in0 0 0 vbn0 vbp0 start0 dither
xd1 vdd 0 in1 vdd 0 vbn1 vbp1 start1 dither
xd2 vdd 0 in2 0 vdd vbn2 vbp2 start2 dither
xd3 vdd 0 in3 vdd vdd vbn3 vbp3 start3 dither

* head of the slow chain as load
xs0 vdd 0 start0 vbn0 vbp0 slow0 delay_cell
xs1 vdd 0 start1 vbn1 vbp1 slow1 delay_cell
xs2 vdd 0 start2 vbn2 vbp2 slow2 delay_cell
xs3 vdd 0 start3 vbn3 vbp3 slow3 delay_cell
xn0 vdd 0 slow0 vbn0 vbp0 next0 delay_cell
xn1 vdd 0 slow1 vbn1 vbp1 next1 delay_cell
xn2 vdd 0 slow2 vbn2 vbp2 next2 delay_cell
xn3 vdd 0 slow3 vbn3 vbp3 next3 delay_cell
xa0 vdd 0 slow0 0 q0 arbiter
xa1 vdd 0 slow1 0 q1 arbiter
xa2 vdd 0 slow2 0 q2 arbiter
xa3 vdd 0 slow3 0 q3 arbiter
Cs0 slow0 0 {0.15f*cap_scale*wire_scale}
Cs1 slow1 0 {0.15f*cap_scale*wire_scale}
Cs2 slow2 0 {0.15f*cap_scale*wire_scale}
Cs3 slow3 0 {0.15f*cap_scale*wire_scale}
Cwire_start0 start0 0 {0.35f*cap_scale*wire_scale}   $ as in vdl_tdc, block edge to the first slow cell
Cwire_start1 start1 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start0
Cwire_start2 start2 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start0
Cwire_start3 start3 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start0

* at rest, the bias from the DLL1 line run
.ic v(vdd)={vdd}
.ic v(vbn0)={vbn_lock} v(vbp0)={vbp_lock} v(xcp0.rstb)={vdd} v(xcp0.upb)={vdd}
.ic v(vbn1)={vbn_lock} v(vbp1)={vbp_lock} v(xcp1.rstb)={vdd} v(xcp1.upb)={vdd}
.ic v(vbn2)={vbn_lock} v(vbp2)={vbp_lock} v(xcp2.rstb)={vdd} v(xcp2.upb)={vdd}
.ic v(vbn3)={vbn_lock} v(vbp3)={vbp_lock} v(xcp3.rstb)={vdd} v(xcp3.upb)={vdd}
.ic v(xd0.rise)={vdd} v(xd0.fall)={vdd} v(xd0.head)={vdd} v(xs0.rise)={vdd} v(xs0.fall)={vdd} v(xs0.head)={vdd}
.ic v(xd1.rise)={vdd} v(xd1.fall)={vdd} v(xd1.head)={vdd} v(xs1.rise)={vdd} v(xs1.fall)={vdd} v(xs1.head)={vdd}
.ic v(xd2.rise)={vdd} v(xd2.fall)={vdd} v(xd2.head)={vdd} v(xs2.rise)={vdd} v(xs2.fall)={vdd} v(xs2.head)={vdd}
.ic v(xd3.rise)={vdd} v(xd3.fall)={vdd} v(xd3.head)={vdd} v(xs3.rise)={vdd} v(xs3.fall)={vdd} v(xs3.head)={vdd}
.ic v(xn0.rise)={vdd} v(xn0.fall)={vdd} v(xn0.head)={vdd} v(xn1.rise)={vdd} v(xn1.fall)={vdd} v(xn1.head)={vdd}
.ic v(xn2.rise)={vdd} v(xn2.fall)={vdd} v(xn2.head)={vdd} v(xn3.rise)={vdd} v(xn3.fall)={vdd} v(xn3.head)={vdd}
.ic v(xa0.set)={vdd} v(xa0.reset)={vdd} v(xa0.qb)={vdd} v(xa1.set)={vdd} v(xa1.reset)={vdd} v(xa1.qb)={vdd}
.ic v(xa2.set)={vdd} v(xa2.reset)={vdd} v(xa2.qb)={vdd} v(xa3.set)={vdd} v(xa3.reset)={vdd} v(xa3.qb)={vdd}

.control
tran $&step $&stop 0 $&step uic
rusage all

* second rising edge, input to start at half supply
let from = t_first + period - 10p
meas tran in0 when v(in0)=$&half rise=1 td=$&from
meas tran in1 when v(in1)=$&half rise=1 td=$&from
meas tran in2 when v(in2)=$&half rise=1 td=$&from
meas tran in3 when v(in3)=$&half rise=1 td=$&from
meas tran out0 when v(start0)=$&half rise=1 td=$&from
meas tran out1 when v(start1)=$&half rise=1 td=$&from
meas tran out2 when v(start2)=$&half rise=1 td=$&from
meas tran out3 when v(start3)=$&half rise=1 td=$&from
let latency0 = out0 - in0
let latency1 = out1 - in1
let latency2 = out2 - in2
let latency3 = out3 - in3
let latency = (latency0 + latency1 + latency2 + latency3) / 4
echo latency0 = $&latency0
echo latency1 = $&latency1
echo latency2 = $&latency2
echo latency3 = $&latency3
echo latency = $&latency
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
.end
