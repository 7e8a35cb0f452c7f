dco with small charge kicks on one ring node
.include "params.spice"
.include "kicks.spice"
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* supplies and codes from the rails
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
* The dividers are left out to keep the two long runs short. They load only the buffered output,
* which lies outside the ring.
xdco vdd 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock dco
Cfine_clock fine_clock 0 {4f*cap_scale}   $ clock pins of the seven fine registers (0.47 fF each at tt) and their wire in txpll
xoutbuf vdd 0 out clk_out outbuf
Cload clk_out 0 {5f*cap_scale}
Cw1 out 0 {0.15f*cap_scale}
Cwire_dco_out out 0 {5.5f*cap_scale}   $ as in txpll, dco to the three dividers and outbuf
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}

.control
save v(out) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)
.endc
.end
