.subckt dll_cp vdd vss ibias up dn rst vctrl vbn vbp

* reference mirror
* Most of the reference current is a copy of the replica current, so the pump current follows the cell
* current and the loop takes out about the same share of its error each cycle at every corner. The bias
* block adds a small floor that keeps the pump alive at the slow end of the control range.
Np24 ibias vbp vdd vdd pmos_rvt l=20n nfin=45   $ 45 fins, nine times the replica current
Nn1 ibias ibias ref1 vss nmos_lvt l=20n nfin=40   $ 40 fins x 2 stacked lvt, output resistance and headroom for Np24
Nn2 ref1 ibias vss vss nmos_lvt l=20n nfin=40   $ as Nn1

* pump sources, three times the reference current
Np3 src1 pgate vdd vdd pmos_rvt l=20n nfin=180   $ 180 fins x 2 stacked, three times the reference
Np4 src pgate src1 vdd pmos_rvt l=20n nfin=180   $ as Np3
Nn6 sink ibias sink1 vss nmos_lvt l=20n nfin=120   $ 120 fins x 2 stacked, three times the reference
Nn7 sink1 ibias vss vss nmos_lvt l=20n nfin=120   $ as Nn6

* steering switches
* Each source runs all the time and is steered either to vctrl or to the dummy node, which is held at
* vctrl, so src and sink stay put when a switch changes over and no stored charge reaches the loop
* capacitor.
Np5 vctrl upb src vdd pmos_lvt l=20n nfin=40   $ 40 fins, small drop at full current
Np11 dummy upd src vdd pmos_lvt l=20n nfin=40   $ as Np5, same drop when steered away
Nn5 vctrl dnm sink vss nmos_lvt l=20n nfin=20   $ 20 fins, small drop at full current
Nn15 dummy dnd sink vss nmos_lvt l=20n nfin=20   $ as Nn5, same drop when steered away

* current matching
* The amplifier sets the source gates so that the dummy node, which takes both currents while the pump
* is idle, sits at vctrl. The source then matches the sink at the loop's own voltage.
Nn29 mtail ibias vss vss nmos_lvt l=20n nfin=16   $ 16 fins, 0.4 times the reference
Nn30 mmirror dummy mtail vss nmos_slvt l=20n nfin=8   $ 8 fins slvt, works down to the lowest vctrl
Nn31 pgate vctrl mtail vss nmos_slvt l=20n nfin=8   $ as Nn30
Np22 mmirror mmirror vdd vdd pmos_rvt l=20n nfin=4   $ 4 fins, current mirror load
Np23 pgate mmirror vdd vdd pmos_rvt l=20n nfin=4   $ as Np22
* The matching loop needs about 10 ns from power-up before the currents match, so the pump must stay in
* reset at least that long.
Rzero pgate pzero {2k*res_scale}   $ zero well under the crossover of the matching loop
Cpgate pzero vdd {1p*cap_scale}   $ dominant pole of the matching loop
Cdummy dummy vss {1p*cap_scale}   $ holds the dummy node through the switch-over

* switch drivers, pump steered away in reset
* The dummy switch of each side changes one stage after its main switch on both edges, so both sides
* see the same overlap and gap.
Np6 upb up vdd vdd pmos_rvt l=20n nfin=10   $ 10 fins, nand pull-up, a quarter of the switch it drives
Np10 upb rstb vdd vdd pmos_rvt l=20n nfin=10   $ as Np6
Nn8 upb up gate1 vss nmos_rvt l=20n nfin=10   $ 10 fins, nand stack
Nn16 gate1 rstb vss vss nmos_rvt l=20n nfin=10   $ as Nn8
Np12 upd upb vdd vdd pmos_rvt l=20n nfin=10   $ 10 fins, dummy driver
Nn18 upd upb vss vss nmos_rvt l=20n nfin=8   $ 8 fins, dummy driver
Np13 dnb dn vdd vdd pmos_rvt l=20n nfin=10   $ as Np6
Np14 dnb rstb vdd vdd pmos_rvt l=20n nfin=10   $ as Np6
Nn19 dnb dn gate2 vss nmos_rvt l=20n nfin=10   $ as Nn8
Nn20 gate2 rstb vss vss nmos_rvt l=20n nfin=10   $ as Nn8
Np15 dnm dnb vdd vdd pmos_rvt l=20n nfin=10   $ 10 fins, main driver
Nn21 dnm dnb vss vss nmos_rvt l=20n nfin=8   $ 8 fins, main driver
Np16 dnd dnm vdd vdd pmos_rvt l=20n nfin=10   $ as Np12
Nn22 dnd dnm vss vss nmos_rvt l=20n nfin=8   $ as Nn18

* loop capacitor and bias decoupling
* The delay cells of the line and of a converter chain kick vbn and vbp through their overlap
* capacitance on every edge. Cbn takes the kicks where they land and adds to the loop capacitance. Cbp
* is split between the rails, because a capacitor to vdd alone held vbp near vdd after a power-up without
* reset, which stopped the falling edges of the line for about 20 ns, and the split starts vbp within
* 20 mV of its working level at every corner.
Cloop vctrl vss {2p*cap_scale}   $ loop capacitor, with Cbn sets the loop gain a cycle
Cbn vbn vss {4p*cap_scale}   $ takes the cell kicks on vbn

* reset to the fast end
* Reset takes vctrl to 0.72 vdd rather than to vdd, because above that the cells are near their fastest at
* every corner and the slow corner would spend most of its lock time slewing across that range.
Np7 vctrl rstb vreset vdd pmos_rvt l=20n nfin=16    $ 16 fins, pass gate
Nn17 vctrl rst vreset vss nmos_rvt l=20n nfin=16   $ as Np7
Rtop vdd vreset {1.4k*res_scale}   $ with Rbottom sets 0.72 vdd
Rbottom vreset divider {3.6k*res_scale}   $ with Rtop sets 0.72 vdd
Nn14 divider rst vss vss nmos_rvt l=20n nfin=16    $ 16 fins, divider draws current only in reset
Np8 rstb rst vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, reset inverter
Nn9 rstb rst vss vss nmos_rvt l=20n nfin=2   $ as Np8

* bias replica
Rbn vctrl vbn {100*res_scale}   $ isolates vbn from the pump steps
Nn10 vbp vbn rep1 vss nmos_lvt l=20n nfin=16     $ an eighth of the cell stack
Nn11 rep1 vbn rep2 vss nmos_lvt l=20n nfin=16   $ as Nn10
Nn12 rep2 vbn rep3 vss nmos_lvt l=20n nfin=8   $ as Nn10
Nn13 rep3 vbn vss vss nmos_lvt l=20n nfin=8   $ as Nn10
Np9 vbp vbp vdd vdd pmos_rvt l=20n nfin=5        $ 5 fins, cell pmos carries 4.8 times
Cbp vbp vdd {500f*cap_scale}   $ holds vbp against the cell edges
Cbq vbp vss {500f*cap_scale}   $ as Cbp, starts vbp near mid-supply

* wire load
Cw1 ref1 vss {0.15f*cap_scale*wire_scale}
Cw2 pgate vss {0.15f*cap_scale*wire_scale}
Cw3 pzero vss {0.15f*cap_scale*wire_scale}
Cw4 mtail vss {0.15f*cap_scale*wire_scale}
Cw5 mmirror vss {0.15f*cap_scale*wire_scale}
Cw6 src1 vss {0.15f*cap_scale*wire_scale}
Cw7 src vss {0.15f*cap_scale*wire_scale}
Cw8 sink vss {0.15f*cap_scale*wire_scale}
Cw9 sink1 vss {0.15f*cap_scale*wire_scale}
Cw10 dummy vss {0.15f*cap_scale*wire_scale}
Cw11 upb vss {0.15f*cap_scale*wire_scale}
Cw12 upd vss {0.15f*cap_scale*wire_scale}
Cw13 gate1 vss {0.15f*cap_scale*wire_scale}
Cw14 dnb vss {0.15f*cap_scale*wire_scale}
Cw15 dnm vss {0.15f*cap_scale*wire_scale}
Cw16 dnd vss {0.15f*cap_scale*wire_scale}
Cw17 gate2 vss {0.15f*cap_scale*wire_scale}
Cw18 rstb vss {0.15f*cap_scale*wire_scale}
Cw19 rep1 vss {0.15f*cap_scale*wire_scale}
Cw20 rep2 vss {0.15f*cap_scale*wire_scale}
Cw21 rep3 vss {0.15f*cap_scale*wire_scale}
Cw22 vbn vss {0.15f*cap_scale*wire_scale}
Cw23 vreset vss {0.15f*cap_scale*wire_scale}
Cw24 divider vss {0.15f*cap_scale*wire_scale}
.ends dll_cp
