vernier chains on held biases or idle dll pumps
.include "params.spice"
.options klu method=trap xmu=0.4

* converter with its drivers and the logic inputs that load its code
.subckt converter vdd start_source stop_source vbn1 vbp1 vbn2 vbp2
xstart1 0 vdd start_source start_mid INVx1_ASAP7_75t_R
xstart2 0 vdd start_mid start INVx2_ASAP7_75t_R
xstop1 0 vdd stop_source stop_mid INVx1_ASAP7_75t_R
xstop2 0 vdd stop_mid stop INVx2_ASAP7_75t_R
xtdc vdd 0 start stop vbn1 vbp1 vbn2 vbp2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 vdl_tdc
xload0 0 vdd code0 load0 INVx1_ASAP7_75t_R
xload1 0 vdd code1 load1 INVx1_ASAP7_75t_R
xload2 0 vdd code2 load2 INVx1_ASAP7_75t_R
xload3 0 vdd code3 load3 INVx1_ASAP7_75t_R
xload4 0 vdd code4 load4 INVx1_ASAP7_75t_R
xload5 0 vdd code5 load5 INVx1_ASAP7_75t_R
xload6 0 vdd code6 load6 INVx1_ASAP7_75t_R
xload7 0 vdd code7 load7 INVx1_ASAP7_75t_R
xload8 0 vdd code8 load8 INVx1_ASAP7_75t_R
xload9 0 vdd code9 load9 INVx1_ASAP7_75t_R
xload10 0 vdd code10 load10 INVx1_ASAP7_75t_R
xload11 0 vdd code11 load11 INVx1_ASAP7_75t_R
Cwire_fb stop 0 {1.2f*cap_scale*wire_scale}   $ as in txpll, div_n up to the fast chain
Cwire_code0 code0 0 {1.2f*cap_scale*wire_scale}   $ as in txpll, register up to txpll_ctrl
Cwire_code1 code1 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code2 code2 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code3 code3 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code4 code4 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code5 code5 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code6 code6 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code7 code7 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code8 code8 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code9 code9 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code10 code10 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code11 code11 0 {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
.ends converter

vsup vdd 0 {vdd}

* two conversions a period apart, stop behind start by lag1 and then by lag2
vstart start 0 pwl(0 0 {edge} 0 {edge+20p} {vdd} {edge+period/2} {vdd} {edge+period/2+20p} 0
+ {edge+period} 0 {edge+period+20p} {vdd})
vstop stop 0 pwl(0 0 {edge+lag1} 0 {edge+lag1+20p} {vdd} {edge+period/2} {vdd} {edge+period/2+20p} 0
+ {edge+period+lag2} 0 {edge+period+lag2+20p} {vdd})

* Bias block and idle pumps with their loop capacitors floating, every node started where an
* operating point of the pumps alone leaves it. With hold=1 the sources below hold the biases.
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl2 vbn2 vbp2 dll_cp
Cextra2 vbn2 0 {3.6p*cap_scale}   $ as Cextra in dll2
Cwire_vbn1 vbn1 0 {(4.7f+1.5f)*cap_scale*wire_scale}   $ as in dll1 and txpll, the chain's own comes with the converter
Cwire_vbp1 vbp1 0 {(4.7f+1.5f)*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 0 {(6.8f+0.8f)*cap_scale*wire_scale}   $ as in dll2 and txpll, the chain's own comes with the converter
Cwire_vbp2 vbp2 0 {(6.8f+0.8f)*cap_scale*wire_scale}   $ as Cwire_vbn2
.include "pumps.ic"
xconverter vdd start stop vbn1 vbp1 vbn2 vbp2 converter

* held biases, open unless hold=1
vheld_vbn1 held_vbn1 0 {vbn1}
vheld_vbp1 held_vbp1 0 {vbp1}
vheld_vbn2 held_vbn2 0 {vbn2}
vheld_vbp2 held_vbp2 0 {vbp2}
Rheld_vbn1 held_vbn1 vbn1 {hold ? 1m : 1T}
Rheld_vbp1 held_vbp1 vbp1 {hold ? 1m : 1T}
Rheld_vbn2 held_vbn2 vbn2 {hold ? 1m : 1T}
Rheld_vbp2 held_vbp2 vbp2 {hold ? 1m : 1T}

* every cell and arbiter at rest with its inputs low, because from ground the starved nodes of the
* cells would still be charging when the edges arrive
.ic v(xconverter.xtdc.xs1.rise)={vdd} v(xconverter.xtdc.xs1.fall)={vdd} v(xconverter.xtdc.xs1.head)={vdd}
.ic v(xconverter.xtdc.xs2.rise)={vdd} v(xconverter.xtdc.xs2.fall)={vdd} v(xconverter.xtdc.xs2.head)={vdd}
.ic v(xconverter.xtdc.xs3.rise)={vdd} v(xconverter.xtdc.xs3.fall)={vdd} v(xconverter.xtdc.xs3.head)={vdd}
.ic v(xconverter.xtdc.xs4.rise)={vdd} v(xconverter.xtdc.xs4.fall)={vdd} v(xconverter.xtdc.xs4.head)={vdd}
.ic v(xconverter.xtdc.xs5.rise)={vdd} v(xconverter.xtdc.xs5.fall)={vdd} v(xconverter.xtdc.xs5.head)={vdd}
.ic v(xconverter.xtdc.xs6.rise)={vdd} v(xconverter.xtdc.xs6.fall)={vdd} v(xconverter.xtdc.xs6.head)={vdd}
.ic v(xconverter.xtdc.xs7.rise)={vdd} v(xconverter.xtdc.xs7.fall)={vdd} v(xconverter.xtdc.xs7.head)={vdd}
.ic v(xconverter.xtdc.xs8.rise)={vdd} v(xconverter.xtdc.xs8.fall)={vdd} v(xconverter.xtdc.xs8.head)={vdd}
.ic v(xconverter.xtdc.xs9.rise)={vdd} v(xconverter.xtdc.xs9.fall)={vdd} v(xconverter.xtdc.xs9.head)={vdd}
.ic v(xconverter.xtdc.xs10.rise)={vdd} v(xconverter.xtdc.xs10.fall)={vdd} v(xconverter.xtdc.xs10.head)={vdd}
.ic v(xconverter.xtdc.xs11.rise)={vdd} v(xconverter.xtdc.xs11.fall)={vdd} v(xconverter.xtdc.xs11.head)={vdd}
.ic v(xconverter.xtdc.xs12.rise)={vdd} v(xconverter.xtdc.xs12.fall)={vdd} v(xconverter.xtdc.xs12.head)={vdd}
.ic v(xconverter.xtdc.xs13.rise)={vdd} v(xconverter.xtdc.xs13.fall)={vdd} v(xconverter.xtdc.xs13.head)={vdd}
.ic v(xconverter.xtdc.xf1.rise)={vdd} v(xconverter.xtdc.xf1.fall)={vdd} v(xconverter.xtdc.xf1.head)={vdd}
.ic v(xconverter.xtdc.xf2.rise)={vdd} v(xconverter.xtdc.xf2.fall)={vdd} v(xconverter.xtdc.xf2.head)={vdd}
.ic v(xconverter.xtdc.xf3.rise)={vdd} v(xconverter.xtdc.xf3.fall)={vdd} v(xconverter.xtdc.xf3.head)={vdd}
.ic v(xconverter.xtdc.xf4.rise)={vdd} v(xconverter.xtdc.xf4.fall)={vdd} v(xconverter.xtdc.xf4.head)={vdd}
.ic v(xconverter.xtdc.xf5.rise)={vdd} v(xconverter.xtdc.xf5.fall)={vdd} v(xconverter.xtdc.xf5.head)={vdd}
.ic v(xconverter.xtdc.xf6.rise)={vdd} v(xconverter.xtdc.xf6.fall)={vdd} v(xconverter.xtdc.xf6.head)={vdd}
.ic v(xconverter.xtdc.xf7.rise)={vdd} v(xconverter.xtdc.xf7.fall)={vdd} v(xconverter.xtdc.xf7.head)={vdd}
.ic v(xconverter.xtdc.xf8.rise)={vdd} v(xconverter.xtdc.xf8.fall)={vdd} v(xconverter.xtdc.xf8.head)={vdd}
.ic v(xconverter.xtdc.xf9.rise)={vdd} v(xconverter.xtdc.xf9.fall)={vdd} v(xconverter.xtdc.xf9.head)={vdd}
.ic v(xconverter.xtdc.xf10.rise)={vdd} v(xconverter.xtdc.xf10.fall)={vdd} v(xconverter.xtdc.xf10.head)={vdd}
.ic v(xconverter.xtdc.xf11.rise)={vdd} v(xconverter.xtdc.xf11.fall)={vdd} v(xconverter.xtdc.xf11.head)={vdd}
.ic v(xconverter.xtdc.xf12.rise)={vdd} v(xconverter.xtdc.xf12.fall)={vdd} v(xconverter.xtdc.xf12.head)={vdd}
.ic v(xconverter.xtdc.xf13.rise)={vdd} v(xconverter.xtdc.xf13.fall)={vdd} v(xconverter.xtdc.xf13.head)={vdd}
.ic v(xconverter.xtdc.xa1.set)={vdd} v(xconverter.xtdc.xa1.reset)={vdd} v(xconverter.xtdc.xa1.qb)={vdd}
.ic v(xconverter.xtdc.xa2.set)={vdd} v(xconverter.xtdc.xa2.reset)={vdd} v(xconverter.xtdc.xa2.qb)={vdd}
.ic v(xconverter.xtdc.xa3.set)={vdd} v(xconverter.xtdc.xa3.reset)={vdd} v(xconverter.xtdc.xa3.qb)={vdd}
.ic v(xconverter.xtdc.xa4.set)={vdd} v(xconverter.xtdc.xa4.reset)={vdd} v(xconverter.xtdc.xa4.qb)={vdd}
.ic v(xconverter.xtdc.xa5.set)={vdd} v(xconverter.xtdc.xa5.reset)={vdd} v(xconverter.xtdc.xa5.qb)={vdd}
.ic v(xconverter.xtdc.xa6.set)={vdd} v(xconverter.xtdc.xa6.reset)={vdd} v(xconverter.xtdc.xa6.qb)={vdd}
.ic v(xconverter.xtdc.xa7.set)={vdd} v(xconverter.xtdc.xa7.reset)={vdd} v(xconverter.xtdc.xa7.qb)={vdd}
.ic v(xconverter.xtdc.xa8.set)={vdd} v(xconverter.xtdc.xa8.reset)={vdd} v(xconverter.xtdc.xa8.qb)={vdd}
.ic v(xconverter.xtdc.xa9.set)={vdd} v(xconverter.xtdc.xa9.reset)={vdd} v(xconverter.xtdc.xa9.qb)={vdd}
.ic v(xconverter.xtdc.xa10.set)={vdd} v(xconverter.xtdc.xa10.reset)={vdd} v(xconverter.xtdc.xa10.qb)={vdd}
.ic v(xconverter.xtdc.xa11.set)={vdd} v(xconverter.xtdc.xa11.reset)={vdd} v(xconverter.xtdc.xa11.qb)={vdd}
.ic v(xconverter.xtdc.xa12.set)={vdd} v(xconverter.xtdc.xa12.reset)={vdd} v(xconverter.xtdc.xa12.qb)={vdd}

.control
tran $&step $&stop 0 $&step uic
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
let second = edge + period
foreach stage 1 2 3 4 5 6 7 8 9 10 11 12
  let slow = 0
  let fast = 0
  meas tran slow when v(xconverter.xtdc.slow{$stage})=$&half rise=1 td=$&edge
  meas tran fast when v(xconverter.xtdc.fast{$stage})=$&half rise=1 td=$&edge
  echo first $stage $&slow $&fast
  if second < stop_time
    meas tran slow when v(xconverter.xtdc.slow{$stage})=$&half rise=1 td=$&second
    meas tran fast when v(xconverter.xtdc.fast{$stage})=$&half rise=1 td=$&second
    echo second $stage $&slow $&fast
  end
end
if second < stop_time
  foreach node vbn1 vbp1 vbn2 vbp2
    let moved = 0
    meas tran moved find v({$node}) at=$&second
    let moved = (moved - v({$node})[0]) * 1000
    echo shift_{$node}_mv = $&moved
  end
end
.endc
.end
