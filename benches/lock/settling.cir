txpll settling run, behavioural oscillator and divider, converter and bias on transistors, capture register cosimulated
.include setup.spice
* The step follows the converter edges. A charge tolerance of 1e-17 lets the step control see the
* small internal nodes of the cells, and trtol is restored to 7 (the bridges set it to 1). With a
* fixed step of 2.4 to 4 ps a Newton failure on an edge stopped the run, at ff already in the first
* reference cycle, because ngspice restarts from the failed iterate and the OSDI models do not recover.
* The solver and vntol come with setup.spice.
.options method=trap chgtol=1e-17 xmu=0.4
.csparam step={step}
.csparam max_step={max_step}
.csparam stop={stop}
.csparam read_at={stop-10p}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam t_first={t_first}
.csparam f_ref={f_ref}
.csparam cycles={cycles}

* supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* reference through a kit driver
vref ref_in 0 pulse({vdd} 0 {t_first} 20p 20p 1.98n {1/f_ref})
xdref 0 vio ref_in ref INVx2_ASAP7_75t_R
Cwire_ref ref 0 {0.86f*cap_scale*wire_scale}   $ as in txpll, edge of txpll_ctrl down to the dither

* behavioural oscillator, fitted at this corner
* The excess node integrates the fitted frequency less N x f_ref, so it holds the DCO phase in
* cycles and stays small. Current and capacitor are both scaled by 1e-12 to keep its row of the
* matrix near the conductances of the circuit. The capacitor belongs to the model, so it does
* not take cap_scale.
bcode fine_code 0 v = (v(fine0) + 2 * v(fine1) + 4 * v(fine2) + 8 * v(fine3) + 16 * v(fine4) + 32 * v(fine5) + 64 * v(fine6)) / {vdd} - 64
bexcess 0 excess i = 1e-12 * ({f_mid-f_target} + {fit_b} * v(fine_code) + {fit_a} * v(fine_code) * v(fine_code))
cexcess excess 0 1p
.ic v(excess)={excess_start}

* behavioural divider through a kit driver, FB a divider delay after every Nth oscillator edge
bfb fb_in 0 v = {vdd} / 2 * (1 - tanh(100 * sin(2 * pi * ({f_ref} * time + (v(excess) - {fb_delay*f_target}) / {ratio}))))
xdfb 0 vio fb_in fb INVx2_ASAP7_75t_R
Cfb fb 0 {0.15f*cap_scale*wire_scale}
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   $ as in txpll, div_n up to the fast chain

* bias and held pumps
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl2 vbn2 vbp2 dll_cp
Cwib1 ib1 0 {0.15f*cap_scale*wire_scale}
Cwib2 ib2 0 {0.15f*cap_scale*wire_scale}
Cwvbn1 vbn1 0 {0.15f*cap_scale*wire_scale}
Cwvbp1 vbp1 0 {0.15f*cap_scale*wire_scale}
Cwvbn2 vbn2 0 {0.15f*cap_scale*wire_scale}
Cwvbp2 vbp2 0 {0.15f*cap_scale*wire_scale}
Cwire_vbn1 vbn1 0 {(4.7f+1.5f)*cap_scale*wire_scale}   $ as in dll1 and txpll, the chain's own comes with the converter
Cwire_vbp1 vbp1 0 {(4.7f+1.5f)*cap_scale*wire_scale}   $ as Cwire_vbn1
Cextra2 vbn2 0 {3.6p*cap_scale}   $ as Cextra in dll2, which the pump stands in for
Cwire_vbn2 vbn2 0 {(6.8f+0.8f)*cap_scale*wire_scale}   $ as in dll2 and txpll, the chain's own comes with the converter
Cwire_vbp2 vbp2 0 {(6.8f+0.8f)*cap_scale*wire_scale}   $ as Cwire_vbn2
.ic v(vdd)={vdd} v(vio)={vdd}
.ic v(vctrl1)={vctrl1} v(vbn1)={vbn1} v(vbp1)={vbp1} v(xcp1.rstb)={vdd} v(xcp1.upb)={vdd}
.ic v(vctrl2)={vctrl2} v(vbn2)={vbn2} v(vbp2)={vbp2} v(xcp2.rstb)={vdd} v(xcp2.upb)={vdd}

* dither block and converter, delay cells and arbiters at rest
* From all nodes at zero a false edge runs down each chain, and the OSDI models can fail
* to converge on it. vdl_decisions is vdl_tdc without its capture register, written by the
* bench from spice/vdl_tdc.sp.
xdither vdd 0 ref dither0 dither1 vbn1 vbp1 start dither
xtdc vdd 0 start fb vbn1 vbp1 vbn2 vbp2 capture q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdl_decisions
.ic v(xdither.rise)={vdd} v(xdither.fall)={vdd} v(xdither.head)={vdd}
.ic v(xtdc.xs1.rise)={vdd} v(xtdc.xs1.fall)={vdd} v(xtdc.xs1.head)={vdd}
.ic v(xtdc.xs2.rise)={vdd} v(xtdc.xs2.fall)={vdd} v(xtdc.xs2.head)={vdd}
.ic v(xtdc.xs3.rise)={vdd} v(xtdc.xs3.fall)={vdd} v(xtdc.xs3.head)={vdd}
.ic v(xtdc.xs4.rise)={vdd} v(xtdc.xs4.fall)={vdd} v(xtdc.xs4.head)={vdd}
.ic v(xtdc.xs5.rise)={vdd} v(xtdc.xs5.fall)={vdd} v(xtdc.xs5.head)={vdd}
.ic v(xtdc.xs6.rise)={vdd} v(xtdc.xs6.fall)={vdd} v(xtdc.xs6.head)={vdd}
.ic v(xtdc.xs7.rise)={vdd} v(xtdc.xs7.fall)={vdd} v(xtdc.xs7.head)={vdd}
.ic v(xtdc.xs8.rise)={vdd} v(xtdc.xs8.fall)={vdd} v(xtdc.xs8.head)={vdd}
.ic v(xtdc.xs9.rise)={vdd} v(xtdc.xs9.fall)={vdd} v(xtdc.xs9.head)={vdd}
.ic v(xtdc.xs10.rise)={vdd} v(xtdc.xs10.fall)={vdd} v(xtdc.xs10.head)={vdd}
.ic v(xtdc.xs11.rise)={vdd} v(xtdc.xs11.fall)={vdd} v(xtdc.xs11.head)={vdd}
.ic v(xtdc.xs12.rise)={vdd} v(xtdc.xs12.fall)={vdd} v(xtdc.xs12.head)={vdd}
.ic v(xtdc.xs13.rise)={vdd} v(xtdc.xs13.fall)={vdd} v(xtdc.xs13.head)={vdd}
.ic v(xtdc.xf1.rise)={vdd} v(xtdc.xf1.fall)={vdd} v(xtdc.xf1.head)={vdd}
.ic v(xtdc.xf2.rise)={vdd} v(xtdc.xf2.fall)={vdd} v(xtdc.xf2.head)={vdd}
.ic v(xtdc.xf3.rise)={vdd} v(xtdc.xf3.fall)={vdd} v(xtdc.xf3.head)={vdd}
.ic v(xtdc.xf4.rise)={vdd} v(xtdc.xf4.fall)={vdd} v(xtdc.xf4.head)={vdd}
.ic v(xtdc.xf5.rise)={vdd} v(xtdc.xf5.fall)={vdd} v(xtdc.xf5.head)={vdd}
.ic v(xtdc.xf6.rise)={vdd} v(xtdc.xf6.fall)={vdd} v(xtdc.xf6.head)={vdd}
.ic v(xtdc.xf7.rise)={vdd} v(xtdc.xf7.fall)={vdd} v(xtdc.xf7.head)={vdd}
.ic v(xtdc.xf8.rise)={vdd} v(xtdc.xf8.fall)={vdd} v(xtdc.xf8.head)={vdd}
.ic v(xtdc.xf9.rise)={vdd} v(xtdc.xf9.fall)={vdd} v(xtdc.xf9.head)={vdd}
.ic v(xtdc.xf10.rise)={vdd} v(xtdc.xf10.fall)={vdd} v(xtdc.xf10.head)={vdd}
.ic v(xtdc.xf11.rise)={vdd} v(xtdc.xf11.fall)={vdd} v(xtdc.xf11.head)={vdd}
.ic v(xtdc.xf12.rise)={vdd} v(xtdc.xf12.fall)={vdd} v(xtdc.xf12.head)={vdd}
.ic v(xtdc.xf13.rise)={vdd} v(xtdc.xf13.fall)={vdd} v(xtdc.xf13.head)={vdd}
.ic v(xtdc.xa1.set)={vdd} v(xtdc.xa1.reset)={vdd} v(xtdc.xa1.qb)={vdd}
.ic v(xtdc.xa2.set)={vdd} v(xtdc.xa2.reset)={vdd} v(xtdc.xa2.qb)={vdd}
.ic v(xtdc.xa3.set)={vdd} v(xtdc.xa3.reset)={vdd} v(xtdc.xa3.qb)={vdd}
.ic v(xtdc.xa4.set)={vdd} v(xtdc.xa4.reset)={vdd} v(xtdc.xa4.qb)={vdd}
.ic v(xtdc.xa5.set)={vdd} v(xtdc.xa5.reset)={vdd} v(xtdc.xa5.qb)={vdd}
.ic v(xtdc.xa6.set)={vdd} v(xtdc.xa6.reset)={vdd} v(xtdc.xa6.qb)={vdd}
.ic v(xtdc.xa7.set)={vdd} v(xtdc.xa7.reset)={vdd} v(xtdc.xa7.qb)={vdd}
.ic v(xtdc.xa8.set)={vdd} v(xtdc.xa8.reset)={vdd} v(xtdc.xa8.qb)={vdd}
.ic v(xtdc.xa9.set)={vdd} v(xtdc.xa9.reset)={vdd} v(xtdc.xa9.qb)={vdd}
.ic v(xtdc.xa10.set)={vdd} v(xtdc.xa10.reset)={vdd} v(xtdc.xa10.qb)={vdd}
.ic v(xtdc.xa11.set)={vdd} v(xtdc.xa11.reset)={vdd} v(xtdc.xa11.qb)={vdd}
.ic v(xtdc.xa12.set)={vdd} v(xtdc.xa12.reset)={vdd} v(xtdc.xa12.qb)={vdd}

* capture register inputs
* Each arbiter output carries a kit inverter in place of the flip-flop's D pin, and the capture
* node drives two kit inverters as it does in vdl_tdc, so the cosimulated register takes the
* decisions on the rising edge of its clock, one slow cell after the last comparison.
xdq1 0 vdd q1 decision_b1 INVx1_ASAP7_75t_R
xdq2 0 vdd q2 decision_b2 INVx1_ASAP7_75t_R
xdq3 0 vdd q3 decision_b3 INVx1_ASAP7_75t_R
xdq4 0 vdd q4 decision_b4 INVx1_ASAP7_75t_R
xdq5 0 vdd q5 decision_b5 INVx1_ASAP7_75t_R
xdq6 0 vdd q6 decision_b6 INVx1_ASAP7_75t_R
xdq7 0 vdd q7 decision_b7 INVx1_ASAP7_75t_R
xdq8 0 vdd q8 decision_b8 INVx1_ASAP7_75t_R
xdq9 0 vdd q9 decision_b9 INVx1_ASAP7_75t_R
xdq10 0 vdd q10 decision_b10 INVx1_ASAP7_75t_R
xdq11 0 vdd q11 decision_b11 INVx1_ASAP7_75t_R
xdq12 0 vdd q12 decision_b12 INVx1_ASAP7_75t_R
xclock1 0 vdd capture capture_b INVx1_ASAP7_75t_R
xclock2 0 vdd capture_b capture_clock INVx2_ASAP7_75t_R
Cclock1 capture_b 0 {0.15f*cap_scale*wire_scale}
Cclock2 capture_clock 0 {0.15f*cap_scale*wire_scale}
Cwire_clock2 capture_clock 0 {4.7f*cap_scale*wire_scale}   $ as clock2 in vdl_tdc, the register half that takes the last decisions

* capture register, loop filter and dither levels through d_cosim, kit inverters on both sides of the bridges
xiref 0 vio ref ref_b INVx1_ASAP7_75t_R
vrstn rstn 0 pwl(0 0 {t_first+1n} 0 {t_first+1.02n} {vdd})
ain [ref_b rstn capture_clock decision_b12 decision_b11 decision_b10 decision_b9 decision_b8 decision_b7 decision_b6 decision_b5 decision_b4 decision_b3 decision_b2 decision_b1]
+ [ref_d rstn_d capture_d decision_d12 decision_d11 decision_d10 decision_d9 decision_d8 decision_d7 decision_d6 decision_d5 decision_d4 decision_d3 decision_d2 decision_d1] bridge_in
afilter [~ref_d rstn_d capture_d ~decision_d12 ~decision_d11 ~decision_d10 ~decision_d9 ~decision_d8 ~decision_d7 ~decision_d6 ~decision_d5 ~decision_d4 ~decision_d3 ~decision_d2 ~decision_d1]
+ [~fine_d6 ~fine_d5 ~fine_d4 ~fine_d3 ~fine_d2 ~fine_d1 ~fine_d0 ~dither_d1 ~dither_d0] filter
aout [fine_d6 fine_d5 fine_d4 fine_d3 fine_d2 fine_d1 fine_d0 dither_d1 dither_d0] [fine_b6 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 dither_b1 dither_b0] bridge_out
xifine0 0 vio fine_b0 fine0 INVx1_ASAP7_75t_R
xifine1 0 vio fine_b1 fine1 INVx1_ASAP7_75t_R
xifine2 0 vio fine_b2 fine2 INVx1_ASAP7_75t_R
xifine3 0 vio fine_b3 fine3 INVx1_ASAP7_75t_R
xifine4 0 vio fine_b4 fine4 INVx1_ASAP7_75t_R
xifine5 0 vio fine_b5 fine5 INVx1_ASAP7_75t_R
xifine6 0 vio fine_b6 fine6 INVx1_ASAP7_75t_R
xidither0 0 vio dither_b0 dither0 INVx1_ASAP7_75t_R
xidither1 0 vio dither_b1 dither1 INVx1_ASAP7_75t_R
Cwire_fine0 fine0 0 {4.3f*cap_scale}   $ as in txpll, txpll_ctrl down to the dco
Cwire_fine1 fine1 0 {4.3f*cap_scale}   $ as Cwire_fine0
Cwire_fine2 fine2 0 {4.3f*cap_scale}   $ as Cwire_fine0
Cwire_fine3 fine3 0 {4.3f*cap_scale}   $ as Cwire_fine0
Cwire_fine4 fine4 0 {4.3f*cap_scale}   $ as Cwire_fine0
Cwire_fine5 fine5 0 {4.3f*cap_scale}   $ as Cwire_fine0
Cwire_fine6 fine6 0 {4.3f*cap_scale}   $ as Cwire_fine0
.model filter d_cosim simulation="ivlng" sim_args=["loop_filter.vvp"] delay=5p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.control
save v(ref) v(start) v(fb) v(excess) v(vctrl1) v(vctrl2) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
+ v(dither0) v(dither1)
set xtrtol=7
tran $&step $&stop 0 $&max_step uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(ref) v(fb) v(excess)
meas tran vctrl1_end find v(vctrl1) at=$&read_at
meas tran vctrl2_end find v(vctrl2) at=$&read_at
echo vctrl1_end = $&vctrl1_end
echo vctrl2_end = $&vctrl2_end
* REF to FB time, fine code, REF to converter start time and dither level, each reference cycle
let fine = (v(fine0) + 2 * v(fine1) + 4 * v(fine2) + 8 * v(fine3) + 16 * v(fine4) + 32 * v(fine5) + 64 * v(fine6)) / supply
let level = (v(dither0) + 2 * v(dither1)) / supply
let cycle = 0
while cycle < cycles
  let from = t_first - 1n + cycle / f_ref
  let ref_edge = 0
  let fb_edge = 0
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&from
  let early = ref_edge - 2n
  meas tran fb_edge when v(fb)=$&half rise=1 td=$&early
  let lag = fb_edge - ref_edge
  let start_edge = 0
  meas tran start_edge when v(start)=$&half rise=1 td=$&ref_edge
  let latency_now = start_edge - ref_edge
  let level_now = -1
  meas tran level_now find level at=$&ref_edge
  let from = ref_edge + 0.5n
  let later = ref_edge + 1.5n
  let fine_now = -1
  meas tran fine_now avg fine from=$&from to=$&later
  echo cycle $&cycle $&ref_edge $&lag $&fine_now $&latency_now $&level_now
  let cycle = cycle + 1
end
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
.end
