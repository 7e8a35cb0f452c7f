dco device noise with the ring nodes held at points of the cycle
.include "params.spice"
.options sparse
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

* oscillator and its buffer, every ring node held
xdco vdd 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock dco
Cfine_clock fine_clock 0 {4f*cap_scale}   $ clock pins of the seven fine registers (0.47 fF each at tt) and their wire in txpll
xoutbuf vdd 0 out clk_out outbuf
Cload clk_out 0 {5f*cap_scale}
Cwire_dco_out out 0 {5.5f*cap_scale}   $ as in txpll, dco to the three dividers and outbuf
vhold1 xdco.ring1 0 dc 0 ac 1
vhold2 xdco.ring2 0 0
vhold3 xdco.ring3 0 0

* current into node 1, one volt an ampere
hsense sense 0 vhold1 1

.control
source points.ngs
.endc
.end
