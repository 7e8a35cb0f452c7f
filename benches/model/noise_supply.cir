dco starving pair device noise with its internal rails held at their mean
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

* oscillator and its buffer, ring nodes at one point of the cycle, vhigh and vlow held
xdco vdd 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock dco
Cfine_clock fine_clock 0 {4f*cap_scale}   $ clock pins of the seven fine registers (0.47 fF each at tt) and their wire in txpll
xoutbuf vdd 0 out clk_out outbuf
Cload clk_out 0 {5f*cap_scale}
vhold1 xdco.ring1 0 {ring1}
vhold2 xdco.ring2 0 {ring2}
vhold3 xdco.ring3 0 {ring3}
vholdhigh xdco.vhigh 0 dc {vhigh} ac 1
vholdlow xdco.vlow 0 dc {vlow} ac 1

* current into each held rail, one volt an ampere
hhigh high 0 vholdhigh 1
hlow low 0 vholdlow 1

.control
noise v(high) vholdhigh dec 1 1e4 1e9
setplot previous
let density = onoise_spectrum
echo noise head $&density
destroy all
noise v(low) vholdlow dec 1 1e4 1e9
setplot previous
let density = onoise_spectrum
echo noise foot $&density
destroy all
echo stop_time = 1
.endc
.end
