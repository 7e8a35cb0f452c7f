dco alone at one band and fine code
.include setup.spice
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.csparam step={step}
.csparam stop={stop}
.csparam half={vdd/2}

* supply and codes from the rails
vdd vdd 0 {vdd}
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

* oscillator and output buffer
xdco vdd 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock dco
Cfine_clock fine_clock 0 {4f*cap_scale}   $ clock pins of the seven fine registers (0.47 fF each at tt) and their wire in txpll
xoutbuf vdd 0 out clk_out outbuf
Cload clk_out 0 {5f*cap_scale}
Cwire_dco_out out 0 {5.5f*cap_scale}   $ as in txpll, dco to the dividers and outbuf
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}
* Every off plate starts where its switch's leakage settles it, just under the ring's high level,
* and every on plate with its ring node. An off plate at 0 V shares some 10 fC with the ring when
* its bit comes on.
.ic v(xdco.finecap0)={bit(fine, 0) > 0.5 ? plate_start : 0} v(xdco.finecap1)={bit(fine, 1) > 0.5 ? plate_start : 0} v(xdco.finecap2)={bit(fine, 2) > 0.5 ? plate_start : 0} v(xdco.finecap3)={bit(fine, 3) > 0.5 ? plate_start : 0}
.ic v(xdco.finecap4)={bit(fine, 4) > 0.5 ? plate_start : 0} v(xdco.finecap5)={bit(fine, 5) > 0.5 ? plate_start : 0} v(xdco.finecap6)={bit(fine, 6) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap1_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xdco.bandcap1_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xdco.bandcap1_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap1_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xdco.bandcap1_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xdco.bandcap1_5)={bit(band, 5) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap2_0)={bit(band, 0) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_1)={bit(band, 1) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_2)={bit(band, 2) > 0.5 ? plate_start : vdd}
.ic v(xdco.bandcap2_3)={bit(band, 3) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_4)={bit(band, 4) > 0.5 ? plate_start : vdd} v(xdco.bandcap2_5)={bit(band, 5) > 0.5 ? plate_start : vdd}
.ic v(xdco.bandcap3_0)={bit(band, 0) > 0.5 ? plate_start : 0} v(xdco.bandcap3_1)={bit(band, 1) > 0.5 ? plate_start : 0} v(xdco.bandcap3_2)={bit(band, 2) > 0.5 ? plate_start : 0}
.ic v(xdco.bandcap3_3)={bit(band, 3) > 0.5 ? plate_start : 0} v(xdco.bandcap3_4)={bit(band, 4) > 0.5 ? plate_start : 0} v(xdco.bandcap3_5)={bit(band, 5) > 0.5 ? plate_start : 0}

.control
save v(out)
tran $&step $&stop 0 $&step uic
meas tran start when v(out)=$&half rise=4
meas tran end when v(out)=$&half rise=12
let frequency = 8 / (end - start)
echo frequency = $&frequency
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
.end
