dither delay with its code changed near the rising edge
.include setup.spice
.options klu method=trap xmu=0.4 chgtol=1e-17
.param t_first=0.5n period=2n t_edge={t_first+period} stop={t_first+period+0.7n}
.csparam supply={vdd}
.csparam t_first={t_first}
.csparam period={period}
.csparam step={step}
.csparam stop={stop}

* supply, and for each block its own bias with vctrl forced on a pump replica
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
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

* reference through kit inverters, one driver for each block
vref ref_source 0 pulse(0 {vdd} {t_first} 20p 20p {period/2-20p} {period})
rref ref_source ref_in 100
xr1 0 vdd ref_in ref_b INVx2_ASAP7_75t_R
xr2 0 vdd ref_b in0 INVx2_ASAP7_75t_R
xr3 0 vdd ref_b in1 INVx2_ASAP7_75t_R
xr4 0 vdd ref_b in2 INVx2_ASAP7_75t_R
xr5 0 vdd ref_b in3 INVx2_ASAP7_75t_R

* block k holds code_from at the first edge and changes to code_to at shift_k from the second
* Both bits change, so dither0 alone marks the instant.
* The sources give the inverse levels, because each bit reaches its block through a kit inverter.
.param from0={1-code_from0} from1={1-code_from1} to0={1-code_to0} to1={1-code_to1}
vc00 code00 0 pwl(0 {vdd*from0} {t_edge+shift0} {vdd*from0} {t_edge+shift0+20p} {vdd*to0})
vc01 code01 0 pwl(0 {vdd*from1} {t_edge+shift0} {vdd*from1} {t_edge+shift0+20p} {vdd*to1})
vc10 code10 0 pwl(0 {vdd*from0} {t_edge+shift1} {vdd*from0} {t_edge+shift1+20p} {vdd*to0})
vc11 code11 0 pwl(0 {vdd*from1} {t_edge+shift1} {vdd*from1} {t_edge+shift1+20p} {vdd*to1})
vc20 code20 0 pwl(0 {vdd*from0} {t_edge+shift2} {vdd*from0} {t_edge+shift2+20p} {vdd*to0})
vc21 code21 0 pwl(0 {vdd*from1} {t_edge+shift2} {vdd*from1} {t_edge+shift2+20p} {vdd*to1})
vc30 code30 0 pwl(0 {vdd*from0} {t_edge+shift3} {vdd*from0} {t_edge+shift3+20p} {vdd*to0})
vc31 code31 0 pwl(0 {vdd*from1} {t_edge+shift3} {vdd*from1} {t_edge+shift3+20p} {vdd*to1})
rc00 code00 bit00 100
rc01 code01 bit01 100
rc10 code10 bit10 100
rc11 code11 bit11 100
rc20 code20 bit20 100
rc21 code21 bit21 100
rc30 code30 bit30 100
rc31 code31 bit31 100
xc00 0 vdd bit00 d00 INVx1_ASAP7_75t_R
xc01 0 vdd bit01 d01 INVx1_ASAP7_75t_R
xc10 0 vdd bit10 d10 INVx1_ASAP7_75t_R
xc11 0 vdd bit11 d11 INVx1_ASAP7_75t_R
xc20 0 vdd bit20 d20 INVx1_ASAP7_75t_R
xc21 0 vdd bit21 d21 INVx1_ASAP7_75t_R
xc30 0 vdd bit30 d30 INVx1_ASAP7_75t_R
xc31 0 vdd bit31 d31 INVx1_ASAP7_75t_R

* blocks
xd0 vdd 0 in0 d00 d01 vbn0 vbp0 out0 dither
xd1 vdd 0 in1 d10 d11 vbn1 vbp1 out1 dither
xd2 vdd 0 in2 d20 d21 vbn2 vbp2 out2 dither
xd3 vdd 0 in3 d30 d31 vbn3 vbp3 out3 dither

* loads, the head of the slow chain
xs0 vdd 0 out0 vbn0 vbp0 tap0 delay_cell
xs1 vdd 0 out1 vbn1 vbp1 tap1 delay_cell
xs2 vdd 0 out2 vbn2 vbp2 tap2 delay_cell
xs3 vdd 0 out3 vbn3 vbp3 tap3 delay_cell
xn0 vdd 0 tap0 vbn0 vbp0 next0 delay_cell
xn1 vdd 0 tap1 vbn1 vbp1 next1 delay_cell
xn2 vdd 0 tap2 vbn2 vbp2 next2 delay_cell
xn3 vdd 0 tap3 vbn3 vbp3 next3 delay_cell
xa0 vdd 0 tap0 0 q0 arbiter
xa1 vdd 0 tap1 0 q1 arbiter
xa2 vdd 0 tap2 0 q2 arbiter
xa3 vdd 0 tap3 0 q3 arbiter
Cs0 out0 0 {0.15f*cap_scale*wire_scale}
Cs1 out1 0 {0.15f*cap_scale*wire_scale}
Cs2 out2 0 {0.15f*cap_scale*wire_scale}
Cs3 out3 0 {0.15f*cap_scale*wire_scale}
Ct0 tap0 0 {0.15f*cap_scale*wire_scale}
Ct1 tap1 0 {0.15f*cap_scale*wire_scale}
Ct2 tap2 0 {0.15f*cap_scale*wire_scale}
Ct3 tap3 0 {0.15f*cap_scale*wire_scale}
Cn0 next0 0 {0.15f*cap_scale*wire_scale}
Cn1 next1 0 {0.15f*cap_scale*wire_scale}
Cn2 next2 0 {0.15f*cap_scale*wire_scale}
Cn3 next3 0 {0.15f*cap_scale*wire_scale}

* estimated wires of the chip on each copy
Cwire_vbn0 vbn0 0 {15.3f*cap_scale*wire_scale}   $ whole vbn1 wire, 4.7 in dll1, 1.5 in txpll, 9.1 in vdl_tdc
Cwire_vbp0 vbp0 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_ref0 in0 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref in txpll, txpll_ctrl down to the dither
Cwire_start0 out0 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start in vdl_tdc, on to the first slow cell
Cwire_vbn1 vbn1 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp1 vbp1 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_ref1 in1 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref0
Cwire_start1 out1 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start0
Cwire_vbn2 vbn2 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp2 vbp2 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_ref2 in2 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref0
Cwire_start2 out2 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start0
Cwire_vbn3 vbn3 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_vbp3 vbp3 0 {15.3f*cap_scale*wire_scale}   $ as Cwire_vbn0
Cwire_ref3 in3 0 {0.86f*cap_scale*wire_scale}   $ as Cwire_ref0
Cwire_start3 out3 0 {0.35f*cap_scale*wire_scale}   $ as Cwire_start0

* start at rest with the bias from the replica table, because the operating point fails at ff
.ic v(vdd)={vdd}
.ic v(vbn0)={vctrl} v(vbp0)={vbp_start} v(xcp0.rstb)={vdd} v(xcp0.upb)={vdd}
.ic v(vbn1)={vctrl} v(vbp1)={vbp_start} v(xcp1.rstb)={vdd} v(xcp1.upb)={vdd}
.ic v(vbn2)={vctrl} v(vbp2)={vbp_start} v(xcp2.rstb)={vdd} v(xcp2.upb)={vdd}
.ic v(vbn3)={vctrl} v(vbp3)={vbp_start} v(xcp3.rstb)={vdd} v(xcp3.upb)={vdd}
.ic v(xd0.rise)={vdd} v(xd0.fall)={vdd} v(xd0.head)={vdd} v(xs0.rise)={vdd} v(xs0.fall)={vdd} v(xs0.head)={vdd} v(xn0.rise)={vdd} v(xn0.fall)={vdd} v(xn0.head)={vdd}
.ic v(xa0.set)={vdd} v(xa0.reset)={vdd} v(xa0.qb)={vdd}
.ic v(xd1.rise)={vdd} v(xd1.fall)={vdd} v(xd1.head)={vdd} v(xs1.rise)={vdd} v(xs1.fall)={vdd} v(xs1.head)={vdd} v(xn1.rise)={vdd} v(xn1.fall)={vdd} v(xn1.head)={vdd}
.ic v(xa1.set)={vdd} v(xa1.reset)={vdd} v(xa1.qb)={vdd}
.ic v(xd2.rise)={vdd} v(xd2.fall)={vdd} v(xd2.head)={vdd} v(xs2.rise)={vdd} v(xs2.fall)={vdd} v(xs2.head)={vdd} v(xn2.rise)={vdd} v(xn2.fall)={vdd} v(xn2.head)={vdd}
.ic v(xa2.set)={vdd} v(xa2.reset)={vdd} v(xa2.qb)={vdd}
.ic v(xd3.rise)={vdd} v(xd3.fall)={vdd} v(xd3.head)={vdd} v(xs3.rise)={vdd} v(xs3.fall)={vdd} v(xs3.head)={vdd} v(xn3.rise)={vdd} v(xn3.fall)={vdd} v(xn3.head)={vdd}
.ic v(xa3.set)={vdd} v(xa3.reset)={vdd} v(xa3.qb)={vdd}

.control
set noaskquit
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
echo stop = $&stop

* rising edges at half supply, and the instant each block's dither0 pin crosses it
let half = supply/2
let from1 = t_first - 10e-12
let from2 = t_first + period - 10e-12
let from_change = t_first + 0.4e-9
meas tran in0_1 when v(in0)=$&half rise=1 td=$&from1
meas tran out0_1 when v(out0)=$&half rise=1 td=$&from1
meas tran in1_1 when v(in1)=$&half rise=1 td=$&from1
meas tran out1_1 when v(out1)=$&half rise=1 td=$&from1
meas tran in2_1 when v(in2)=$&half rise=1 td=$&from1
meas tran out2_1 when v(out2)=$&half rise=1 td=$&from1
meas tran in3_1 when v(in3)=$&half rise=1 td=$&from1
meas tran out3_1 when v(out3)=$&half rise=1 td=$&from1
meas tran in0_2 when v(in0)=$&half rise=1 td=$&from2
meas tran out0_2 when v(out0)=$&half rise=1 td=$&from2
meas tran tap0_2 when v(tap0)=$&half rise=1 td=$&from2
meas tran in1_2 when v(in1)=$&half rise=1 td=$&from2
meas tran out1_2 when v(out1)=$&half rise=1 td=$&from2
meas tran tap1_2 when v(tap1)=$&half rise=1 td=$&from2
meas tran in2_2 when v(in2)=$&half rise=1 td=$&from2
meas tran out2_2 when v(out2)=$&half rise=1 td=$&from2
meas tran tap2_2 when v(tap2)=$&half rise=1 td=$&from2
meas tran in3_2 when v(in3)=$&half rise=1 td=$&from2
meas tran out3_2 when v(out3)=$&half rise=1 td=$&from2
meas tran tap3_2 when v(tap3)=$&half rise=1 td=$&from2
meas tran change0 when v(d00)=$&half cross=1 td=$&from_change
meas tran change1 when v(d10)=$&half cross=1 td=$&from_change
meas tran change2 when v(d20)=$&half cross=1 td=$&from_change
meas tran change3 when v(d30)=$&half cross=1 td=$&from_change

* figures for the script
let before0 = out0_1 - in0_1
let after0 = out0_2 - in0_2
let cell0 = tap0_2 - out0_2
let offset0 = change0 - in0_2
let before1 = out1_1 - in1_1
let after1 = out1_2 - in1_2
let cell1 = tap1_2 - out1_2
let offset1 = change1 - in1_2
let before2 = out2_1 - in2_1
let after2 = out2_2 - in2_2
let cell2 = tap2_2 - out2_2
let offset2 = change2 - in2_2
let before3 = out3_1 - in3_1
let after3 = out3_2 - in3_2
let cell3 = tap3_2 - out3_2
let offset3 = change3 - in3_2
echo before0 = $&before0
echo after0 = $&after0
echo cell0 = $&cell0
echo offset0 = $&offset0
echo before1 = $&before1
echo after1 = $&after1
echo cell1 = $&cell1
echo offset1 = $&offset1
echo before2 = $&before2
echo after2 = $&after2
echo cell2 = $&cell2
echo offset2 = $&offset2
echo before3 = $&before3
echo after3 = $&after3
echo cell3 = $&cell3
echo offset3 = $&offset3
quit 0
.endc
.end
