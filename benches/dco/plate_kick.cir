dco fine bit switched off and on again beside a dco that holds the bit on
.include setup.spice
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.csparam step={step}
.csparam stop={stop}

* supply and band from the rails
vdd vdd 0 {vdd}
vband0 band0 0 {vdd*bit(band, 0)}
vband1 band1 0 {vdd*bit(band, 1)}
vband2 band2 0 {vdd*bit(band, 2)}
vband3 band3 0 {vdd*bit(band, 3)}
vband4 band4 0 {vdd*bit(band, 4)}
vband5 band5 0 {vdd*bit(band, 5)}

* fine codes through kit inverters, as the logic drives them in the top
* Each inverter input carries the inverse of its bit. The switched dco takes off_code from
* t_off to t_on, and fine before and after.
vref0 ref_in0 0 {vdd*(1-bit(fine, 0))}
vref1 ref_in1 0 {vdd*(1-bit(fine, 1))}
vref2 ref_in2 0 {vdd*(1-bit(fine, 2))}
vref3 ref_in3 0 {vdd*(1-bit(fine, 3))}
vref4 ref_in4 0 {vdd*(1-bit(fine, 4))}
vref5 ref_in5 0 {vdd*(1-bit(fine, 5))}
vref6 ref_in6 0 {vdd*(1-bit(fine, 6))}
vkick0 kick_in0 0 pwl(0 {vdd*(1-bit(fine, 0))} {t_off} {vdd*(1-bit(fine, 0))} {t_off+20p} {vdd*(1-bit(off_code, 0))} {t_on} {vdd*(1-bit(off_code, 0))} {t_on+20p} {vdd*(1-bit(fine, 0))})
vkick1 kick_in1 0 pwl(0 {vdd*(1-bit(fine, 1))} {t_off} {vdd*(1-bit(fine, 1))} {t_off+20p} {vdd*(1-bit(off_code, 1))} {t_on} {vdd*(1-bit(off_code, 1))} {t_on+20p} {vdd*(1-bit(fine, 1))})
vkick2 kick_in2 0 pwl(0 {vdd*(1-bit(fine, 2))} {t_off} {vdd*(1-bit(fine, 2))} {t_off+20p} {vdd*(1-bit(off_code, 2))} {t_on} {vdd*(1-bit(off_code, 2))} {t_on+20p} {vdd*(1-bit(fine, 2))})
vkick3 kick_in3 0 pwl(0 {vdd*(1-bit(fine, 3))} {t_off} {vdd*(1-bit(fine, 3))} {t_off+20p} {vdd*(1-bit(off_code, 3))} {t_on} {vdd*(1-bit(off_code, 3))} {t_on+20p} {vdd*(1-bit(fine, 3))})
vkick4 kick_in4 0 pwl(0 {vdd*(1-bit(fine, 4))} {t_off} {vdd*(1-bit(fine, 4))} {t_off+20p} {vdd*(1-bit(off_code, 4))} {t_on} {vdd*(1-bit(off_code, 4))} {t_on+20p} {vdd*(1-bit(fine, 4))})
vkick5 kick_in5 0 pwl(0 {vdd*(1-bit(fine, 5))} {t_off} {vdd*(1-bit(fine, 5))} {t_off+20p} {vdd*(1-bit(off_code, 5))} {t_on} {vdd*(1-bit(off_code, 5))} {t_on+20p} {vdd*(1-bit(fine, 5))})
vkick6 kick_in6 0 pwl(0 {vdd*(1-bit(fine, 6))} {t_off} {vdd*(1-bit(fine, 6))} {t_off+20p} {vdd*(1-bit(off_code, 6))} {t_on} {vdd*(1-bit(off_code, 6))} {t_on+20p} {vdd*(1-bit(fine, 6))})
xiref0 0 vdd ref_in0 ref_fine0 INVx1_ASAP7_75t_R
xiref1 0 vdd ref_in1 ref_fine1 INVx1_ASAP7_75t_R
xiref2 0 vdd ref_in2 ref_fine2 INVx1_ASAP7_75t_R
xiref3 0 vdd ref_in3 ref_fine3 INVx1_ASAP7_75t_R
xiref4 0 vdd ref_in4 ref_fine4 INVx1_ASAP7_75t_R
xiref5 0 vdd ref_in5 ref_fine5 INVx1_ASAP7_75t_R
xiref6 0 vdd ref_in6 ref_fine6 INVx1_ASAP7_75t_R
xikick0 0 vdd kick_in0 kick_fine0 INVx1_ASAP7_75t_R
xikick1 0 vdd kick_in1 kick_fine1 INVx1_ASAP7_75t_R
xikick2 0 vdd kick_in2 kick_fine2 INVx1_ASAP7_75t_R
xikick3 0 vdd kick_in3 kick_fine3 INVx1_ASAP7_75t_R
xikick4 0 vdd kick_in4 kick_fine4 INVx1_ASAP7_75t_R
xikick5 0 vdd kick_in5 kick_fine5 INVx1_ASAP7_75t_R
xikick6 0 vdd kick_in6 kick_fine6 INVx1_ASAP7_75t_R

* fine registers, as in txpll
xref_retime vdd 0 ref_clock ref_fine0 ref_fine1 ref_fine2 ref_fine3 ref_fine4 ref_fine5 ref_fine6
+ ref_gate0 ref_gate1 ref_gate2 ref_gate3 ref_gate4 ref_gate5 ref_gate6 fine_retime
xkick_retime vdd 0 kick_clock kick_fine0 kick_fine1 kick_fine2 kick_fine3 kick_fine4 kick_fine5 kick_fine6
+ kick_gate0 kick_gate1 kick_gate2 kick_gate3 kick_gate4 kick_gate5 kick_gate6 fine_retime
Cref_clock ref_clock 0 {0.7f*cap_scale}   $ as Cwire_fine_clock in txpll
Ckick_clock kick_clock 0 {0.7f*cap_scale}   $ as Cwire_fine_clock in txpll

* oscillators and their output buffers
xref vdd 0 band0 band1 band2 band3 band4 band5 ref_gate0 ref_gate1 ref_gate2 ref_gate3 ref_gate4 ref_gate5 ref_gate6
+ ref_out ref_clock dco
xkick vdd 0 band0 band1 band2 band3 band4 band5 kick_gate0 kick_gate1 kick_gate2 kick_gate3 kick_gate4 kick_gate5 kick_gate6
+ kick_out kick_clock dco
xref_buffer vdd 0 ref_out ref_clk outbuf
xkick_buffer vdd 0 kick_out kick_clk outbuf
Cref_load ref_clk 0 {5f*cap_scale}
Ckick_load kick_clk 0 {5f*cap_scale}

* same start for both, every fine plate and every off band plate where an off plate settles, and
* every on band plate with its ring node
.ic v(xref.ring1)=0 v(xref.ring2)={vdd} v(xkick.ring1)=0 v(xkick.ring2)={vdd}
.ic v(xref.finecap0)={plate_start} v(xref.finecap1)={plate_start} v(xref.finecap2)={plate_start} v(xref.finecap3)={plate_start}
.ic v(xref.finecap4)={plate_start} v(xref.finecap5)={plate_start} v(xref.finecap6)={plate_start}
.ic v(xkick.finecap0)={plate_start} v(xkick.finecap1)={plate_start} v(xkick.finecap2)={plate_start} v(xkick.finecap3)={plate_start}
.ic v(xkick.finecap4)={plate_start} v(xkick.finecap5)={plate_start} v(xkick.finecap6)={plate_start}
.ic v(xref.bandcap1_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xref.bandcap1_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xref.bandcap1_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xref.bandcap1_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xref.bandcap1_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xref.bandcap1_5)={bit(band, 5) > 0.5 ? plate_start : 0}
.ic v(xref.bandcap2_0)={bit(band, 0) > 0.5 ? plate_start : vdd} v(xref.bandcap2_1)={bit(band, 1) > 0.5 ? plate_start : vdd} v(xref.bandcap2_2)={bit(band, 2) > 0.5 ? plate_start : vdd}
.ic v(xref.bandcap2_3)={bit(band, 3) > 0.5 ? plate_start : vdd} v(xref.bandcap2_4)={bit(band, 4) > 0.5 ? plate_start : vdd} v(xref.bandcap2_5)={bit(band, 5) > 0.5 ? plate_start : vdd}
.ic v(xref.bandcap3_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xref.bandcap3_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xref.bandcap3_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xref.bandcap3_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xref.bandcap3_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xref.bandcap3_5)={bit(band, 5) > 0.5 ? plate_start : 0}
.ic v(xkick.bandcap1_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xkick.bandcap1_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xkick.bandcap1_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xkick.bandcap1_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xkick.bandcap1_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xkick.bandcap1_5)={bit(band, 5) > 0.5 ? plate_start : 0}
.ic v(xkick.bandcap2_0)={bit(band, 0) > 0.5 ? plate_start : vdd} v(xkick.bandcap2_1)={bit(band, 1) > 0.5 ? plate_start : vdd} v(xkick.bandcap2_2)={bit(band, 2) > 0.5 ? plate_start : vdd}
.ic v(xkick.bandcap2_3)={bit(band, 3) > 0.5 ? plate_start : vdd} v(xkick.bandcap2_4)={bit(band, 4) > 0.5 ? plate_start : vdd} v(xkick.bandcap2_5)={bit(band, 5) > 0.5 ? plate_start : vdd}
.ic v(xkick.bandcap3_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xkick.bandcap3_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xkick.bandcap3_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xkick.bandcap3_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xkick.bandcap3_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xkick.bandcap3_5)={bit(band, 5) > 0.5 ? plate_start : 0}

.control
save v(xref.ring2) v(xkick.ring2) v(xkick.ring1)
+ v(xkick.finecap0) v(xkick.finecap1) v(xkick.finecap2) v(xkick.finecap3) v(xkick.finecap4) v(xkick.finecap5) v(xkick.finecap6)
+ v(kick_gate0) v(kick_gate1) v(kick_gate2) v(kick_gate3) v(kick_gate4) v(kick_gate5) v(kick_gate6)
tran $&step $&stop 0 $&step uic
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(xref.ring2) v(xkick.ring2) v(xkick.ring1)
+ v(xkick.finecap0) v(xkick.finecap1) v(xkick.finecap2) v(xkick.finecap3) v(xkick.finecap4) v(xkick.finecap5) v(xkick.finecap6)
+ v(kick_gate0) v(kick_gate1) v(kick_gate2) v(kick_gate3) v(kick_gate4) v(kick_gate5) v(kick_gate6)
rusage all
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
.end
