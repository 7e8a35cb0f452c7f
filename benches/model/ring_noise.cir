loaded dco with white device noise currents on its ring nodes and starving pair
.include "params.spice"
.include "modulation.spice"
.options method=trap klu
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* position along the cycle, 0 to 4, from the ring nodes a, b, c as node 1 sees them
.func turn(x, y) {u(x) * (y / (abs(x) + abs(y)) + 4 * (1 - u(y))) + (1 - u(x)) * (2 - y / (abs(x) + abs(y)))}
.func phase(a, b, c) {turn(2 * a - b - c, 1.7320508 * (b - c))}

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
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}

* unit gaussian samples, a new one every sample period
vw1 w1 0 dc 0 trrandom(2 {sample} 0 1 0)
vw2 w2 0 dc 0 trrandom(2 {sample} 0 1 0)
vw3 w3 0 dc 0 trrandom(2 {sample} 0 1 0)
vwhead whead 0 dc 0 trrandom(2 {sample} 0 1 0)
vwfoot wfoot 0 dc 0 trrandom(2 {sample} 0 1 0)

* Each ring node takes the density that the held-node .noise gave node 1 at the same point of its
* own cycle, and the starving pair its own density, common to all three stages. A sample held for
* one period carries a one-sided density of 2 sigma^2 times the period.
bnode1 0 xdco.ring1 i = {node_on / sqrt(2 * sample)} * v(w1) * sqrt(density(phase(v(xdco.ring1), v(xdco.ring2), v(xdco.ring3))))
bnode2 0 xdco.ring2 i = {node_on / sqrt(2 * sample)} * v(w2) * sqrt(density(phase(v(xdco.ring2), v(xdco.ring3), v(xdco.ring1))))
bnode3 0 xdco.ring3 i = {node_on / sqrt(2 * sample)} * v(w3) * sqrt(density(phase(v(xdco.ring3), v(xdco.ring1), v(xdco.ring2))))
bhead vdd xdco.vhigh i = {supply_on * sqrt(head / (2 * sample))} * v(whead)
bfoot xdco.vlow 0 i = {supply_on * sqrt(foot / (2 * sample))} * v(wfoot)

.control
save v(out) v(xdco.vhigh) v(xdco.vlow)
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
meas tran high avg v(xdco.vhigh) from=$&settle to=$&stop
meas tran low avg v(xdco.vlow) from=$&settle to=$&stop
echo vhigh = $&high
echo vlow = $&low
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out)
.endc
.end
