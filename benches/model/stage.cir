delay cell against the control voltage, loaded as in each dll line
.include "params.spice"
.options klu method=trap xmu=0.4

* three cells and the dummy arbiters of a line, the middle cell timed, all starting at rest
.subckt copy1 vdd in vbn vbp
xa vdd 0 in vbn vbp first delay_cell
xb vdd 0 first vbn vbp timed delay_cell
xc vdd 0 timed vbn vbp next delay_cell
xd1 vdd 0 first 0 dummy1 arbiter
xd2 vdd 0 timed 0 dummy2 arbiter
xd3 vdd 0 next 0 dummy3 arbiter
Cd1 dummy1 0 {0.15f*cap_scale*wire_scale}
Cd2 dummy2 0 {0.15f*cap_scale*wire_scale}
Cd3 dummy3 0 {0.15f*cap_scale*wire_scale}
.ic v(xa.rise)={vdd} v(xa.fall)={vdd} v(xa.head)={vdd}
.ic v(xb.rise)={vdd} v(xb.fall)={vdd} v(xb.head)={vdd}
.ic v(xc.rise)={vdd} v(xc.fall)={vdd} v(xc.head)={vdd}
.ic v(xd1.set)={vdd} v(xd1.reset)={vdd} v(xd1.qb)={vdd}
.ic v(xd2.set)={vdd} v(xd2.reset)={vdd} v(xd2.qb)={vdd}
.ic v(xd3.set)={vdd} v(xd3.reset)={vdd} v(xd3.qb)={vdd}
.ends copy1

* the fast chain's cells drive the stop input of their arbiters
.subckt copy2 vdd in vbn vbp
xa vdd 0 in vbn vbp first delay_cell
xb vdd 0 first vbn vbp timed delay_cell
xc vdd 0 timed vbn vbp next delay_cell
xd1 vdd 0 0 first dummy1 arbiter
xd2 vdd 0 0 timed dummy2 arbiter
xd3 vdd 0 0 next dummy3 arbiter
Cd1 dummy1 0 {0.15f*cap_scale*wire_scale}
Cd2 dummy2 0 {0.15f*cap_scale*wire_scale}
Cd3 dummy3 0 {0.15f*cap_scale*wire_scale}
.ic v(xa.rise)={vdd} v(xa.fall)={vdd} v(xa.head)={vdd}
.ic v(xb.rise)={vdd} v(xb.fall)={vdd} v(xb.head)={vdd}
.ic v(xc.rise)={vdd} v(xc.fall)={vdd} v(xc.head)={vdd}
.ic v(xd1.set)={vdd} v(xd1.reset)={vdd} v(xd1.qb)={vdd}
.ic v(xd2.set)={vdd} v(xd2.reset)={vdd} v(xd2.qb)={vdd}
.ic v(xd3.set)={vdd} v(xd3.reset)={vdd} v(xd3.qb)={vdd}
.ends copy2

* input edge through kit drivers
vsup vdd 0 {vdd}
vin in_source 0 pwl(0 0 200p 0 220p {vdd})
xdrive1 0 vdd in_source in_mid INVx1_ASAP7_75t_R
xdrive2 0 vdd in_mid in INVx2_ASAP7_75t_R

vn1_0 n1_0 0 {vn1_0}
vp1_0 p1_0 0 {vp1_0}
x1_0 vdd in n1_0 p1_0 copy1
vn1_1 n1_1 0 {vn1_1}
vp1_1 p1_1 0 {vp1_1}
x1_1 vdd in n1_1 p1_1 copy1
vn1_2 n1_2 0 {vn1_2}
vp1_2 p1_2 0 {vp1_2}
x1_2 vdd in n1_2 p1_2 copy1
vn1_3 n1_3 0 {vn1_3}
vp1_3 p1_3 0 {vp1_3}
x1_3 vdd in n1_3 p1_3 copy1
vn1_4 n1_4 0 {vn1_4}
vp1_4 p1_4 0 {vp1_4}
x1_4 vdd in n1_4 p1_4 copy1
vn1_5 n1_5 0 {vn1_5}
vp1_5 p1_5 0 {vp1_5}
x1_5 vdd in n1_5 p1_5 copy1
vn2_0 n2_0 0 {vn2_0}
vp2_0 p2_0 0 {vp2_0}
x2_0 vdd in n2_0 p2_0 copy2
vn2_1 n2_1 0 {vn2_1}
vp2_1 p2_1 0 {vp2_1}
x2_1 vdd in n2_1 p2_1 copy2
vn2_2 n2_2 0 {vn2_2}
vp2_2 p2_2 0 {vp2_2}
x2_2 vdd in n2_2 p2_2 copy2
vn2_3 n2_3 0 {vn2_3}
vp2_3 p2_3 0 {vp2_3}
x2_3 vdd in n2_3 p2_3 copy2
vn2_4 n2_4 0 {vn2_4}
vp2_4 p2_4 0 {vp2_4}
x2_4 vdd in n2_4 p2_4 copy2
vn2_5 n2_5 0 {vn2_5}
vp2_5 p2_5 0 {vp2_5}
x2_5 vdd in n2_5 p2_5 copy2

.control
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
foreach line 1 2
  foreach copy 0 1 2 3 4 5
    let t_in = 0
    let t_out = 0
    meas tran t_in when v(x{$line}_{$copy}.first)=$&half rise=1 td=150p
    meas tran t_out when v(x{$line}_{$copy}.timed)=$&half rise=1 td=150p
    let control = vn{$line}_{$copy}
    echo stage $line $&control $&t_in $&t_out
  end
end
.endc
.end
