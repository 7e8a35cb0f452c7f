dco with the blocks of the top at one band and fine code, divider released at one instant
.include setup.spice
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}

* supplies and codes from the rails
vdd vdd 0 {vdd}
vio vio 0 {vdd}
vband0 band0 0 {vdd*bit(band, 0)}
vband1 band1 0 {vdd*bit(band, 1)}
vband2 band2 0 {vdd*bit(band, 2)}
vband3 band3 0 {vdd*bit(band, 3)}
vband4 band4 0 {vdd*bit(band, 4)}
vband5 band5 0 {vdd*bit(band, 5)}
vfine0 fine0 0 {vdd*bit(fine, 0)}
vfine1 fine1 0 {vdd*bit(fine, 1)}
vfine2 fine2 0 {vdd*bit(fine, 2)}
vfine3 fine3 0 {vdd*bit(fine, 3)}
vfine4 fine4 0 {vdd*bit(fine, 4)}
vfine5 fine5 0 {vdd*bit(fine, 5)}
vfine6 fine6 0 {vdd*bit(fine, 6)}

* divider reset, released as in the transistor run
vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)
rrst rst_source div_rst {100*res_scale}

* oscillator and the blocks that it drives in the top
xdco vdd 0 band0 band1 band2 band3 band4 band5 fine_gate0 fine_gate1 fine_gate2 fine_gate3 fine_gate4 fine_gate5 fine_gate6
+ out fine_clock dco
xfine_retime vdd 0 fine_clock fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_gate0 fine_gate1 fine_gate2 fine_gate3
+ fine_gate4 fine_gate5 fine_gate6 fine_retime
xoutbuf vdd 0 out clk_out outbuf
xdiv_n vdd 0 out vio 0 div_rst fb div_n
xdiv4 vdd 0 out clk4 div4
xdiv6 vdd 0 out clk6 div6
Cload clk_out 0 {5f*cap_scale}
Cw1 out 0 {0.15f*cap_scale}
Cw2 fb 0 {0.15f*cap_scale*wire_scale}
Cwire_dco_out out 0 {5.5f*cap_scale}   $ as in txpll, dco to the dividers and outbuf
Cwire_fine_clock fine_clock 0 {0.7f*cap_scale}   $ as in txpll, dco to fine_retime
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   $ as in txpll, div_n up to the fast chain
Cwire_clk_cnt clk4 0 {2.7f*cap_scale*wire_scale}   $ as in txpll, div4 up to the dll1 buffer and the counter
Cwire_clk6 clk6 0 {1.5f*cap_scale*wire_scale}   $ as in txpll, div6 up to the dll2 buffer
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}
* Every off band plate starts where its switch's leakage settles it, just under the ring's high
* level, and every on band plate with its ring node. An off plate at 0 V shares some 10 fC with the
* ring when its bit comes on.
.ic v(xdco.bandcap1_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xdco.bandcap1_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xdco.bandcap1_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap1_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xdco.bandcap1_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xdco.bandcap1_5)={bit(band, 5) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap2_0)={bit(band, 0) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_1)={bit(band, 1) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_2)={bit(band, 2) > 0.5 ? plate_start : vdd}
.ic v(xdco.bandcap2_3)={bit(band, 3) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_4)={bit(band, 4) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_5)={bit(band, 5) > 0.5 ? plate_start : vdd}
.ic v(xdco.bandcap3_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xdco.bandcap3_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xdco.bandcap3_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap3_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xdco.bandcap3_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xdco.bandcap3_5)={bit(band, 5) > 0.5 ? plate_start : 0}
* Every fine plate starts just under ring1's high level. The registers start in no known state, and
* their first clock edge, within the first ring cycle, moves every fine switch early in ring1's high
* half-cycle, so an off plate is left there and an on plate joins the ring there.
.ic v(xdco.finecap0)={plate_start} v(xdco.finecap1)={plate_start} v(xdco.finecap2)={plate_start} v(xdco.finecap3)={plate_start}
.ic v(xdco.finecap4)={plate_start} v(xdco.finecap5)={plate_start} v(xdco.finecap6)={plate_start}

* The first FB edge after release gives the rst-to-FB timing, and the oscillator edge
* before it gives the divider delay.
.control
save v(out) v(fb)
tran $&step $&stop 0 $&step uic
meas tran start when v(out)=$&half rise=4
meas tran end when v(out)=$&half rise=20
let frequency = 16 / (end - start)
echo frequency = $&frequency
meas tran fb_first when v(fb)=$&half rise=1 td=1.1n
echo fb_first = $&fb_first
let from = fb_first - 1 / frequency
meas tran in_edge when v(out)=$&half rise=1 td=$&from
let fb_delay = fb_first - in_edge
echo fb_delay = $&fb_delay
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
.end
