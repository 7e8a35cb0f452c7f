divider delay with the dco and every block that it drives
.include "params.spice"
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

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

* divider reset through a kit driver
vrst rst_in 0 pwl(0 0 {release} 0 {release+20p} {vdd})
xdrst 0 vio rst_in div_rst INVx2_ASAP7_75t_R

* oscillator and the blocks that it drives, divider at 16
xdco vdd 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock dco
Cfine_clock fine_clock 0 {4f*cap_scale}   $ clock pins of the seven fine registers (0.47 fF each at tt) and their wire in txpll
xoutbuf vdd 0 out clk_out outbuf
xdiv_n vdd 0 out vio 0 div_rst fb div_n
xdiv4 vdd 0 out clk4 div4
xdiv6 vdd 0 out clk6 div6
Cload clk_out 0 {5f*cap_scale}
Cw1 out 0 {0.15f*cap_scale}
Cw2 fb 0 {0.15f*cap_scale*wire_scale}
Cw3 clk4 0 {0.15f*cap_scale*wire_scale}
Cw4 clk6 0 {0.15f*cap_scale*wire_scale}

* estimated wires, as in txpll
Cwire_dco_out out 0 {5.5f*cap_scale}   $ dco to the three dividers and outbuf
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   $ div_n up to the fast chain
Cwire_clk_cnt clk4 0 {2.7f*cap_scale*wire_scale}   $ div4 up to the dll1 buffer and the counter
Cwire_clk6 clk6 0 {1.5f*cap_scale*wire_scale}   $ div6 up to the dll2 buffer
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}

.control
save v(out) v(fb)
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
let first_rise = 2
let last_rise = 2 + cycles
meas tran start when v(out)=$&half rise=$&first_rise td=$&settle
meas tran end when v(out)=$&half rise=$&last_rise td=$&settle
let frequency = cycles / (end - start)
echo frequency = $&frequency

* divider delay from the first fb edge and the oscillator edge before it
let from = release + 0.1n
meas tran fb_first when v(fb)=$&half rise=1 td=$&from
let from = fb_first - 1 / frequency
meas tran in_edge when v(out)=$&half rise=1 td=$&from
let fb_delay = fb_first - in_edge
echo fb_delay = $&fb_delay
.endc
.end
