dll blocks against the control voltage, timed at the detector inputs
.include "params.spice"
.options klu method=trap xmu=0.4

* one block with its clock driver and lock load, the pump held in reset and the biases forced at its
* ports, every cell and dummy arbiter starting at rest
.subckt line1 vdd rst ibias edge vbn vbp
xdrive1 0 vdd edge edge_mid INVx1_ASAP7_75t_R
xdrive2 0 vdd edge_mid clk INVx2_ASAP7_75t_R
Cclk clk 0 {0.15f*cap_scale*wire_scale}
Cwire_clk_cnt clk 0 {2.7f*cap_scale*wire_scale}   $ as in txpll, div4 up to the dll1 buffer and the counter
xdll vdd 0 clk rst ibias vbn vbp lock dll1
xlock 0 vdd lock lockb INVx1_ASAP7_75t_R
.ic v(xdll.x1.rise)={vdd} v(xdll.x1.fall)={vdd} v(xdll.x1.head)={vdd}
.ic v(xdll.x2.rise)={vdd} v(xdll.x2.fall)={vdd} v(xdll.x2.head)={vdd}
.ic v(xdll.x3.rise)={vdd} v(xdll.x3.fall)={vdd} v(xdll.x3.head)={vdd}
.ic v(xdll.x4.rise)={vdd} v(xdll.x4.fall)={vdd} v(xdll.x4.head)={vdd}
.ic v(xdll.x5.rise)={vdd} v(xdll.x5.fall)={vdd} v(xdll.x5.head)={vdd}
.ic v(xdll.xa1.set)={vdd} v(xdll.xa1.reset)={vdd} v(xdll.xa1.qb)={vdd}
.ic v(xdll.xa2.set)={vdd} v(xdll.xa2.reset)={vdd} v(xdll.xa2.qb)={vdd}
.ic v(xdll.xa3.set)={vdd} v(xdll.xa3.reset)={vdd} v(xdll.xa3.qb)={vdd}
.ic v(xdll.xa4.set)={vdd} v(xdll.xa4.reset)={vdd} v(xdll.xa4.qb)={vdd}
.ic v(xdll.xa5.set)={vdd} v(xdll.xa5.reset)={vdd} v(xdll.xa5.qb)={vdd}
.ends line1

.subckt line2 vdd rst ibias edge vbn vbp
xdrive1 0 vdd edge edge_mid INVx1_ASAP7_75t_R
xdrive2 0 vdd edge_mid clk INVx2_ASAP7_75t_R
Cclk clk 0 {0.15f*cap_scale*wire_scale}
Cwire_clk6 clk 0 {1.5f*cap_scale*wire_scale}   $ as in txpll, div6 up to the dll2 buffer
xdll vdd 0 clk rst ibias vbn vbp lock dll2
xlock 0 vdd lock lockb INVx1_ASAP7_75t_R
.ic v(xdll.x1.rise)={vdd} v(xdll.x1.fall)={vdd} v(xdll.x1.head)={vdd}
.ic v(xdll.x2.rise)={vdd} v(xdll.x2.fall)={vdd} v(xdll.x2.head)={vdd}
.ic v(xdll.x3.rise)={vdd} v(xdll.x3.fall)={vdd} v(xdll.x3.head)={vdd}
.ic v(xdll.x4.rise)={vdd} v(xdll.x4.fall)={vdd} v(xdll.x4.head)={vdd}
.ic v(xdll.x5.rise)={vdd} v(xdll.x5.fall)={vdd} v(xdll.x5.head)={vdd}
.ic v(xdll.x6.rise)={vdd} v(xdll.x6.fall)={vdd} v(xdll.x6.head)={vdd}
.ic v(xdll.x7.rise)={vdd} v(xdll.x7.fall)={vdd} v(xdll.x7.head)={vdd}
.ic v(xdll.x8.rise)={vdd} v(xdll.x8.fall)={vdd} v(xdll.x8.head)={vdd}
.ic v(xdll.xa1.set)={vdd} v(xdll.xa1.reset)={vdd} v(xdll.xa1.qb)={vdd}
.ic v(xdll.xa2.set)={vdd} v(xdll.xa2.reset)={vdd} v(xdll.xa2.qb)={vdd}
.ic v(xdll.xa3.set)={vdd} v(xdll.xa3.reset)={vdd} v(xdll.xa3.qb)={vdd}
.ic v(xdll.xa4.set)={vdd} v(xdll.xa4.reset)={vdd} v(xdll.xa4.qb)={vdd}
.ic v(xdll.xa5.set)={vdd} v(xdll.xa5.reset)={vdd} v(xdll.xa5.qb)={vdd}
.ic v(xdll.xa6.set)={vdd} v(xdll.xa6.reset)={vdd} v(xdll.xa6.qb)={vdd}
.ic v(xdll.xa7.set)={vdd} v(xdll.xa7.reset)={vdd} v(xdll.xa7.qb)={vdd}
.ic v(xdll.xa8.set)={vdd} v(xdll.xa8.reset)={vdd} v(xdll.xa8.qb)={vdd}
.ends line2

* supplies, reset and the clock edge
vsup vdd 0 {vdd}
vrst rst 0 {vdd}
vin edge 0 pwl(0 0 200p 0 220p {vdd})

* a bias block for each pair of lines, as on the chip
xbias0 vdd 0 ib1_0 ib2_0 bias
xbias1 vdd 0 ib1_1 ib2_1 bias
xbias2 vdd 0 ib1_2 ib2_2 bias
xbias3 vdd 0 ib1_3 ib2_3 bias
xbias4 vdd 0 ib1_4 ib2_4 bias
xbias5 vdd 0 ib1_5 ib2_5 bias

vn1_0 n1_0 0 {vn1_0}
vp1_0 p1_0 0 {vp1_0}
x1_0 vdd rst ib1_0 edge n1_0 p1_0 line1
vn1_1 n1_1 0 {vn1_1}
vp1_1 p1_1 0 {vp1_1}
x1_1 vdd rst ib1_1 edge n1_1 p1_1 line1
vn1_2 n1_2 0 {vn1_2}
vp1_2 p1_2 0 {vp1_2}
x1_2 vdd rst ib1_2 edge n1_2 p1_2 line1
vn1_3 n1_3 0 {vn1_3}
vp1_3 p1_3 0 {vp1_3}
x1_3 vdd rst ib1_3 edge n1_3 p1_3 line1
vn1_4 n1_4 0 {vn1_4}
vp1_4 p1_4 0 {vp1_4}
x1_4 vdd rst ib1_4 edge n1_4 p1_4 line1
vn1_5 n1_5 0 {vn1_5}
vp1_5 p1_5 0 {vp1_5}
x1_5 vdd rst ib1_5 edge n1_5 p1_5 line1
vn2_0 n2_0 0 {vn2_0}
vp2_0 p2_0 0 {vp2_0}
x2_0 vdd rst ib2_0 edge n2_0 p2_0 line2
vn2_1 n2_1 0 {vn2_1}
vp2_1 p2_1 0 {vp2_1}
x2_1 vdd rst ib2_1 edge n2_1 p2_1 line2
vn2_2 n2_2 0 {vn2_2}
vp2_2 p2_2 0 {vp2_2}
x2_2 vdd rst ib2_2 edge n2_2 p2_2 line2
vn2_3 n2_3 0 {vn2_3}
vp2_3 p2_3 0 {vp2_3}
x2_3 vdd rst ib2_3 edge n2_3 p2_3 line2
vn2_4 n2_4 0 {vn2_4}
vp2_4 p2_4 0 {vp2_4}
x2_4 vdd rst ib2_4 edge n2_4 p2_4 line2
vn2_5 n2_5 0 {vn2_5}
vp2_5 p2_5 0 {vp2_5}
x2_5 vdd rst ib2_5 edge n2_5 p2_5 line2

.control
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
* the edge pair that the detector compares once locked, and the cell delay between the first and last taps
foreach line 1 2
  if $line = 1
    set last = 5
  else
    set last = 8
  end
  foreach copy 0 1 2 3 4 5
    let t_ref = 0
    let t_dly = 0
    let t_first = 0
    let t_last = 0
    meas tran t_ref when v(x{$line}_{$copy}.xdll.xpd.refi)=$&half rise=1 td=150p
    meas tran t_dly when v(x{$line}_{$copy}.xdll.xpd.dlyi)=$&half rise=1 td=150p
    meas tran t_first when v(x{$line}_{$copy}.xdll.tap1)=$&half rise=1 td=150p
    meas tran t_last when v(x{$line}_{$copy}.xdll.tap{$last})=$&half rise=1 td=150p
    let control = vn{$line}_{$copy}
    let cell = (t_last - t_first) / ($last - 1)
    echo line $line $&control $&t_ref $&t_dly $&cell
  end
end
.endc
.end
