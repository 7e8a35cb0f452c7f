txpll closed loop on transistors, started in lock
.include setup.spice
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.csparam step={step}
.csparam stop={stop}
.csparam read_at={stop-10p}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam t_first={t_first}
.csparam f_ref={f_ref}
.csparam cycles={cycles}
.csparam period1={period1}
.csparam period2={period2}

* supplies, the IP apart from the bench interface
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* reference
* A 100 ohm source keeps the 20 ps edge of REF. A kit driver gives a sharper edge, and a run
* with one at 2.5 ps stopped on a time step too small at a REF edge.
vref ref_source 0 pulse(0 {vdd} {t_first} 20p 20p 1.98n {1/f_ref})
rref ref_source ref {100*res_scale}

* controls, divider released as in the oscillator run
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
rrst rst_source div_rst {100*res_scale}
vband0 band0 0 {vdd*bit(band, 0)}
vband1 band1 0 {vdd*bit(band, 1)}
vband2 band2 0 {vdd*bit(band, 2)}
vband3 band3 0 {vdd*bit(band, 3)}
vband4 band4 0 {vdd*bit(band, 4)}
vband5 band5 0 {vdd*bit(band, 5)}

xtop vdd 0 ref vio 0 div_rst 0 dither0 dither1 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 lock1 lock2 clk_cnt clk_out txpll

* loads
Cload clk_out 0 {5f*cap_scale}
xlcnt 0 vio clk_cnt clk_cnt_b INVx1_ASAP7_75t_R
xlock1 0 vio lock1 lock1_b INVx1_ASAP7_75t_R
xlock2 0 vio lock2 lock2_b INVx1_ASAP7_75t_R

* loop filter and dither levels through d_cosim, kit inverters on both sides of the bridges
xiref 0 vio ref ref_b INVx1_ASAP7_75t_R
xicode11 0 vio code11 code_b11 INVx1_ASAP7_75t_R
xicode10 0 vio code10 code_b10 INVx1_ASAP7_75t_R
xicode9 0 vio code9 code_b9 INVx1_ASAP7_75t_R
xicode8 0 vio code8 code_b8 INVx1_ASAP7_75t_R
xicode7 0 vio code7 code_b7 INVx1_ASAP7_75t_R
xicode6 0 vio code6 code_b6 INVx1_ASAP7_75t_R
xicode5 0 vio code5 code_b5 INVx1_ASAP7_75t_R
xicode4 0 vio code4 code_b4 INVx1_ASAP7_75t_R
xicode3 0 vio code3 code_b3 INVx1_ASAP7_75t_R
xicode2 0 vio code2 code_b2 INVx1_ASAP7_75t_R
xicode1 0 vio code1 code_b1 INVx1_ASAP7_75t_R
xicode0 0 vio code0 code_b0 INVx1_ASAP7_75t_R
vrstn rstn 0 pwl(0 0 {t_first+1n} 0 {t_first+1.02n} {vdd})
ain [ref_b rstn code_b11 code_b10 code_b9 code_b8 code_b7 code_b6 code_b5 code_b4 code_b3 code_b2 code_b1 code_b0] [ref_d rstn_d code_d11 code_d10 code_d9 code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0] bridge_in
afilter [~ref_d rstn_d ~code_d11 ~code_d10 ~code_d9 ~code_d8 ~code_d7 ~code_d6 ~code_d5 ~code_d4 ~code_d3 ~code_d2 ~code_d1 ~code_d0] [~fine_d6 ~fine_d5 ~fine_d4 ~fine_d3 ~fine_d2 ~fine_d1 ~fine_d0 ~dither_d1 ~dither_d0] filter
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
.model filter d_cosim simulation="ivlng" sim_args=["loop_filter.vvp"] delay=5p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* start with locked DLLs and a running ring
* Each control voltage starts at its searched lock value, and the pump nodes where an idle pump at
* the lock voltage leaves them.
.ic v(xtop.xdco.ring1)=0 v(xtop.xdco.ring2)={vdd}
* Every off band plate starts where its switch's leakage settles it, just under the ring's high
* level, and every on band plate with its ring node. An off plate at 0 V shares some 10 fC with the
* ring when its bit comes on.
.ic v(xtop.xdco.bandcap1_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap1_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap1_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xtop.xdco.bandcap1_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap1_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap1_5)={bit(band, 5) > 0.5 ? plate_start : 0}
.ic v(xtop.xdco.bandcap2_0)={bit(band, 0) > 0.5 ? plate_start : vdd} v(xtop.xdco.bandcap2_1)={bit(band, 1) > 0.5 ? plate_start : vdd} v(xtop.xdco.bandcap2_2)={bit(band, 2) > 0.5 ? plate_start : vdd}
.ic v(xtop.xdco.bandcap2_3)={bit(band, 3) > 0.5 ? plate_start : vdd} v(xtop.xdco.bandcap2_4)={bit(band, 4) > 0.5 ? plate_start : vdd} v(xtop.xdco.bandcap2_5)={bit(band, 5) > 0.5 ? plate_start : vdd}
.ic v(xtop.xdco.bandcap3_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap3_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap3_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xtop.xdco.bandcap3_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap3_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xtop.xdco.bandcap3_5)={bit(band, 5) > 0.5 ? plate_start : 0}
* Every fine plate starts just under ring1's high level. The registers start in no known state, and
* their first clock edge, within the first ring cycle, moves every fine switch early in ring1's high
* half-cycle, so an off plate is left there and an on plate joins the ring there.
.ic v(xtop.xdco.finecap0)={plate_start} v(xtop.xdco.finecap1)={plate_start} v(xtop.xdco.finecap2)={plate_start} v(xtop.xdco.finecap3)={plate_start}
.ic v(xtop.xdco.finecap4)={plate_start} v(xtop.xdco.finecap5)={plate_start} v(xtop.xdco.finecap6)={plate_start}
.ic v(vdd)={vdd} v(vio)={vdd}
.ic v(xtop.xdll1.vctrl)={vctrl1} v(xtop.vbn1)={vbn1} v(xtop.vbp1)={vbp1}
.ic v(xtop.xdll2.vctrl)={vctrl2} v(xtop.vbn2)={vbn2} v(xtop.vbp2)={vbp2}
.ic v(xtop.xdll1.xcp.rstb)={vdd} v(xtop.xdll1.xcp.upb)={vdd}
.ic v(xtop.xdll2.xcp.rstb)={vdd} v(xtop.xdll2.xcp.upb)={vdd}
.ic v(xtop.xdll1.xcp.pgate)={pgate1} v(xtop.xdll1.xcp.pzero)={pzero1} v(xtop.xdll1.xcp.dummy)={dummy1}
.ic v(xtop.xdll2.xcp.pgate)={pgate2} v(xtop.xdll2.xcp.pzero)={pzero2} v(xtop.xdll2.xcp.dummy)={dummy2}

* converter, dither block and DLL lines at rest
* From all nodes at zero a false edge runs down each chain, and the OSDI models can fail
* to converge on it.
.ic v(xtop.xdither.rise)={vdd} v(xtop.xdither.fall)={vdd} v(xtop.xdither.head)={vdd}
.ic v(xtop.xtdc.xs1.rise)={vdd} v(xtop.xtdc.xs1.fall)={vdd} v(xtop.xtdc.xs1.head)={vdd}
.ic v(xtop.xtdc.xs2.rise)={vdd} v(xtop.xtdc.xs2.fall)={vdd} v(xtop.xtdc.xs2.head)={vdd}
.ic v(xtop.xtdc.xs3.rise)={vdd} v(xtop.xtdc.xs3.fall)={vdd} v(xtop.xtdc.xs3.head)={vdd}
.ic v(xtop.xtdc.xs4.rise)={vdd} v(xtop.xtdc.xs4.fall)={vdd} v(xtop.xtdc.xs4.head)={vdd}
.ic v(xtop.xtdc.xs5.rise)={vdd} v(xtop.xtdc.xs5.fall)={vdd} v(xtop.xtdc.xs5.head)={vdd}
.ic v(xtop.xtdc.xs6.rise)={vdd} v(xtop.xtdc.xs6.fall)={vdd} v(xtop.xtdc.xs6.head)={vdd}
.ic v(xtop.xtdc.xs7.rise)={vdd} v(xtop.xtdc.xs7.fall)={vdd} v(xtop.xtdc.xs7.head)={vdd}
.ic v(xtop.xtdc.xs8.rise)={vdd} v(xtop.xtdc.xs8.fall)={vdd} v(xtop.xtdc.xs8.head)={vdd}
.ic v(xtop.xtdc.xs9.rise)={vdd} v(xtop.xtdc.xs9.fall)={vdd} v(xtop.xtdc.xs9.head)={vdd}
.ic v(xtop.xtdc.xs10.rise)={vdd} v(xtop.xtdc.xs10.fall)={vdd} v(xtop.xtdc.xs10.head)={vdd}
.ic v(xtop.xtdc.xs11.rise)={vdd} v(xtop.xtdc.xs11.fall)={vdd} v(xtop.xtdc.xs11.head)={vdd}
.ic v(xtop.xtdc.xs12.rise)={vdd} v(xtop.xtdc.xs12.fall)={vdd} v(xtop.xtdc.xs12.head)={vdd}
.ic v(xtop.xtdc.xs13.rise)={vdd} v(xtop.xtdc.xs13.fall)={vdd} v(xtop.xtdc.xs13.head)={vdd}
.ic v(xtop.xtdc.xf1.rise)={vdd} v(xtop.xtdc.xf1.fall)={vdd} v(xtop.xtdc.xf1.head)={vdd}
.ic v(xtop.xtdc.xf2.rise)={vdd} v(xtop.xtdc.xf2.fall)={vdd} v(xtop.xtdc.xf2.head)={vdd}
.ic v(xtop.xtdc.xf3.rise)={vdd} v(xtop.xtdc.xf3.fall)={vdd} v(xtop.xtdc.xf3.head)={vdd}
.ic v(xtop.xtdc.xf4.rise)={vdd} v(xtop.xtdc.xf4.fall)={vdd} v(xtop.xtdc.xf4.head)={vdd}
.ic v(xtop.xtdc.xf5.rise)={vdd} v(xtop.xtdc.xf5.fall)={vdd} v(xtop.xtdc.xf5.head)={vdd}
.ic v(xtop.xtdc.xf6.rise)={vdd} v(xtop.xtdc.xf6.fall)={vdd} v(xtop.xtdc.xf6.head)={vdd}
.ic v(xtop.xtdc.xf7.rise)={vdd} v(xtop.xtdc.xf7.fall)={vdd} v(xtop.xtdc.xf7.head)={vdd}
.ic v(xtop.xtdc.xf8.rise)={vdd} v(xtop.xtdc.xf8.fall)={vdd} v(xtop.xtdc.xf8.head)={vdd}
.ic v(xtop.xtdc.xf9.rise)={vdd} v(xtop.xtdc.xf9.fall)={vdd} v(xtop.xtdc.xf9.head)={vdd}
.ic v(xtop.xtdc.xf10.rise)={vdd} v(xtop.xtdc.xf10.fall)={vdd} v(xtop.xtdc.xf10.head)={vdd}
.ic v(xtop.xtdc.xf11.rise)={vdd} v(xtop.xtdc.xf11.fall)={vdd} v(xtop.xtdc.xf11.head)={vdd}
.ic v(xtop.xtdc.xf12.rise)={vdd} v(xtop.xtdc.xf12.fall)={vdd} v(xtop.xtdc.xf12.head)={vdd}
.ic v(xtop.xtdc.xf13.rise)={vdd} v(xtop.xtdc.xf13.fall)={vdd} v(xtop.xtdc.xf13.head)={vdd}
.ic v(xtop.xtdc.xa1.set)={vdd} v(xtop.xtdc.xa1.reset)={vdd} v(xtop.xtdc.xa1.qb)={vdd}
.ic v(xtop.xtdc.xa2.set)={vdd} v(xtop.xtdc.xa2.reset)={vdd} v(xtop.xtdc.xa2.qb)={vdd}
.ic v(xtop.xtdc.xa3.set)={vdd} v(xtop.xtdc.xa3.reset)={vdd} v(xtop.xtdc.xa3.qb)={vdd}
.ic v(xtop.xtdc.xa4.set)={vdd} v(xtop.xtdc.xa4.reset)={vdd} v(xtop.xtdc.xa4.qb)={vdd}
.ic v(xtop.xtdc.xa5.set)={vdd} v(xtop.xtdc.xa5.reset)={vdd} v(xtop.xtdc.xa5.qb)={vdd}
.ic v(xtop.xtdc.xa6.set)={vdd} v(xtop.xtdc.xa6.reset)={vdd} v(xtop.xtdc.xa6.qb)={vdd}
.ic v(xtop.xtdc.xa7.set)={vdd} v(xtop.xtdc.xa7.reset)={vdd} v(xtop.xtdc.xa7.qb)={vdd}
.ic v(xtop.xtdc.xa8.set)={vdd} v(xtop.xtdc.xa8.reset)={vdd} v(xtop.xtdc.xa8.qb)={vdd}
.ic v(xtop.xtdc.xa9.set)={vdd} v(xtop.xtdc.xa9.reset)={vdd} v(xtop.xtdc.xa9.qb)={vdd}
.ic v(xtop.xtdc.xa10.set)={vdd} v(xtop.xtdc.xa10.reset)={vdd} v(xtop.xtdc.xa10.qb)={vdd}
.ic v(xtop.xtdc.xa11.set)={vdd} v(xtop.xtdc.xa11.reset)={vdd} v(xtop.xtdc.xa11.qb)={vdd}
.ic v(xtop.xtdc.xa12.set)={vdd} v(xtop.xtdc.xa12.reset)={vdd} v(xtop.xtdc.xa12.qb)={vdd}
.ic v(xtop.xdll1.x1.rise)={vdd} v(xtop.xdll1.x1.fall)={vdd} v(xtop.xdll1.x1.head)={vdd}
.ic v(xtop.xdll1.x2.rise)={vdd} v(xtop.xdll1.x2.fall)={vdd} v(xtop.xdll1.x2.head)={vdd}
.ic v(xtop.xdll1.x3.rise)={vdd} v(xtop.xdll1.x3.fall)={vdd} v(xtop.xdll1.x3.head)={vdd}
.ic v(xtop.xdll1.x4.rise)={vdd} v(xtop.xdll1.x4.fall)={vdd} v(xtop.xdll1.x4.head)={vdd}
.ic v(xtop.xdll1.x5.rise)={vdd} v(xtop.xdll1.x5.fall)={vdd} v(xtop.xdll1.x5.head)={vdd}
.ic v(xtop.xdll1.xa1.set)={vdd} v(xtop.xdll1.xa1.reset)={vdd} v(xtop.xdll1.xa1.qb)={vdd}
.ic v(xtop.xdll1.xa2.set)={vdd} v(xtop.xdll1.xa2.reset)={vdd} v(xtop.xdll1.xa2.qb)={vdd}
.ic v(xtop.xdll1.xa3.set)={vdd} v(xtop.xdll1.xa3.reset)={vdd} v(xtop.xdll1.xa3.qb)={vdd}
.ic v(xtop.xdll1.xa4.set)={vdd} v(xtop.xdll1.xa4.reset)={vdd} v(xtop.xdll1.xa4.qb)={vdd}
.ic v(xtop.xdll1.xa5.set)={vdd} v(xtop.xdll1.xa5.reset)={vdd} v(xtop.xdll1.xa5.qb)={vdd}
.ic v(xtop.xdll2.x1.rise)={vdd} v(xtop.xdll2.x1.fall)={vdd} v(xtop.xdll2.x1.head)={vdd}
.ic v(xtop.xdll2.x2.rise)={vdd} v(xtop.xdll2.x2.fall)={vdd} v(xtop.xdll2.x2.head)={vdd}
.ic v(xtop.xdll2.x3.rise)={vdd} v(xtop.xdll2.x3.fall)={vdd} v(xtop.xdll2.x3.head)={vdd}
.ic v(xtop.xdll2.x4.rise)={vdd} v(xtop.xdll2.x4.fall)={vdd} v(xtop.xdll2.x4.head)={vdd}
.ic v(xtop.xdll2.x5.rise)={vdd} v(xtop.xdll2.x5.fall)={vdd} v(xtop.xdll2.x5.head)={vdd}
.ic v(xtop.xdll2.x6.rise)={vdd} v(xtop.xdll2.x6.fall)={vdd} v(xtop.xdll2.x6.head)={vdd}
.ic v(xtop.xdll2.x7.rise)={vdd} v(xtop.xdll2.x7.fall)={vdd} v(xtop.xdll2.x7.head)={vdd}
.ic v(xtop.xdll2.x8.rise)={vdd} v(xtop.xdll2.x8.fall)={vdd} v(xtop.xdll2.x8.head)={vdd}
.ic v(xtop.xdll2.xa1.set)={vdd} v(xtop.xdll2.xa1.reset)={vdd} v(xtop.xdll2.xa1.qb)={vdd}
.ic v(xtop.xdll2.xa2.set)={vdd} v(xtop.xdll2.xa2.reset)={vdd} v(xtop.xdll2.xa2.qb)={vdd}
.ic v(xtop.xdll2.xa3.set)={vdd} v(xtop.xdll2.xa3.reset)={vdd} v(xtop.xdll2.xa3.qb)={vdd}
.ic v(xtop.xdll2.xa4.set)={vdd} v(xtop.xdll2.xa4.reset)={vdd} v(xtop.xdll2.xa4.qb)={vdd}
.ic v(xtop.xdll2.xa5.set)={vdd} v(xtop.xdll2.xa5.reset)={vdd} v(xtop.xdll2.xa5.qb)={vdd}
.ic v(xtop.xdll2.xa6.set)={vdd} v(xtop.xdll2.xa6.reset)={vdd} v(xtop.xdll2.xa6.qb)={vdd}
.ic v(xtop.xdll2.xa7.set)={vdd} v(xtop.xdll2.xa7.reset)={vdd} v(xtop.xdll2.xa7.qb)={vdd}
.ic v(xtop.xdll2.xa8.set)={vdd} v(xtop.xdll2.xa8.reset)={vdd} v(xtop.xdll2.xa8.qb)={vdd}

* DLL clock dividers and buffers at rest with their outputs low
* From all nodes at zero div6 gives a short first period, and its tap edge then reaches
* dll_pd about 150 ps after the next clock edge. There the clearing of a late up pulse
* races the dn edge, dn stays set for a whole period, and vctrl2 falls some 50 mV in 3 ns.
.ic v(xtop.xdiv4.out_d)={vdd} v(xtop.xdiv4.first_a)={vdd} v(xtop.xdiv4.first_b)={vdd}
.ic v(xtop.xdiv4.second_a)={vdd} v(xtop.xdiv4.second_b)={vdd}
.ic v(xtop.xdiv6.out_d)={vdd} v(xtop.xdiv6.first_a)={vdd} v(xtop.xdiv6.first_b)={vdd}
.ic v(xtop.xdiv6.secondb)={vdd} v(xtop.xdiv6.secondb_b)={vdd} v(xtop.xdiv6.half_a)={vdd} v(xtop.xdiv6.half_b)={vdd}
.ic v(xtop.xdll1.clkb)={vdd} v(xtop.xdll2.clkb)={vdd}

.control
save v(ref) v(xtop.start) v(xtop.fb) v(clk_out) i(vdd) v(xtop.xdll1.vctrl) v(xtop.xdll2.vctrl)
+ v(xtop.fine_gate0) v(xtop.fine_gate1) v(xtop.fine_gate2) v(xtop.fine_gate3) v(xtop.fine_gate4) v(xtop.fine_gate5)
+ v(xtop.fine_gate6) v(dither0) v(dither1)
+ v(xtop.xdll1.line) v(xtop.xdll2.line)

tran $&step $&stop 0 $&step uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata transistor.txt v(ref) v(xtop.fb) v(clk_out) i(vdd) v(xtop.xdll1.vctrl) v(xtop.xdll2.vctrl)
* ngspice rounds the last time point, so the end values are read 10 ps before it
meas tran vctrl1_end find v(xtop.xdll1.vctrl) at=$&read_at
meas tran vctrl2_end find v(xtop.xdll2.vctrl) at=$&read_at
echo vctrl1_end = $&vctrl1_end
echo vctrl2_end = $&vctrl2_end
* REF to FB time, fine code at the oscillator, REF to converter start time and dither level, each reference cycle
* The fine code is read at the switch gates and averaged over 1 ns, because ripple of some tens of mV
* couples onto the fine lines.
let fine = (v(xtop.fine_gate0) + 2 * v(xtop.fine_gate1) + 4 * v(xtop.fine_gate2) + 8 * v(xtop.fine_gate3)
+ + 16 * v(xtop.fine_gate4) + 32 * v(xtop.fine_gate5) + 64 * v(xtop.fine_gate6)) / supply
let level = (v(dither0) + 2 * v(dither1)) / supply
let cycle = 0
while cycle < cycles
  let from = t_first - 1n + cycle / f_ref
  let ref_edge = 0
  let fb_edge = 0
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&from
  let early = ref_edge - 2n
  meas tran fb_edge when v(xtop.fb)=$&half rise=1 td=$&early
  let lag = fb_edge - ref_edge
  let start_edge = 0
  meas tran start_edge when v(xtop.start)=$&half rise=1 td=$&ref_edge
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
