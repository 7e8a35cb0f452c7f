.subckt dither vdd vss in dither0 dither1 vbn vbp out

* rising edge, starved discharge
Np1 rise in vdd vdd pmos_rvt l=20n nfin=24       $ 24 fins, copied from delay_cell so the ramp tracks cell1
Nn1 rise in foot1 vss nmos_rvt l=20n nfin=24     $ as delay_cell
Nn2 foot1 vbn foot2 vss nmos_lvt l=20n nfin=128 $ as delay_cell
Nn3 foot2 vbn foot3 vss nmos_lvt l=20n nfin=128 $ as delay_cell
Nn4 foot3 vbn foot4 vss nmos_lvt l=20n nfin=64  $ as delay_cell
Nn5 foot4 vbn vss vss nmos_lvt l=20n nfin=64    $ as delay_cell
Crise rise vss {40f*cap_scale}   $ as delay_cell
Np2 mid rise vdd vdd pmos_rvt l=20n nfin=24      $ as delay_cell
Nn6 mid rise vss vss nmos_rvt l=20n nfin=24      $ as delay_cell

* falling edge, starved charge
Np3 head vbp vdd vdd pmos_rvt l=20n nfin=24      $ as delay_cell
Np4 fall mid head vdd pmos_rvt l=20n nfin=24     $ as delay_cell
Nn7 fall mid vss vss nmos_rvt l=20n nfin=16      $ as delay_cell
Cfall fall vss {18f*cap_scale}   $ as delay_cell
Np5 out fall vdd vdd pmos_rvt l=20n nfin=24   $ as delay_cell, drives the first slow cell as a chain tap does
Nn8 out fall vss vss nmos_rvt l=20n nfin=16   $ as Np5

* switched units, one on dither0 and two on dither1
* Each unit loads both the ramp and the fall node. A unit on the ramp alone gives a step that grows
* faster than cell1 across the locked range, because part of the cell delay is not ramp.
* Note that a large share of each unit is switch capacitance, which does not follow cap_scale, so the
* step moves with the corner while cell1 is held by the DLL.
Nn9 rise dither0 rplate1 vss nmos_lvt l=20n nfin=2    $ 2 fins, lvt keeps the plate close behind the ramp
Np6 rise dither0b rplate1 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Cr1 rplate1 vss {0.39f*cap_scale}   $ with Cf1 gives a step of cell1/64
Nn10 fall dither0 fplate1 vss nmos_lvt l=20n nfin=2   $ as Nn9
Np7 fall dither0b fplate1 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Cf1 fplate1 vss {0.41f*cap_scale}   $ with Cr1 holds the step at cell1/64 from 170 to 225 ps
Nn11 rise dither1 rplate2 vss nmos_lvt l=20n nfin=2   $ as Nn9
Np8 rise dither1b rplate2 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Cr2 rplate2 vss {0.39f*cap_scale}   $ as Cr1
Nn12 fall dither1 fplate2 vss nmos_lvt l=20n nfin=2   $ as Nn9
Np9 fall dither1b fplate2 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Cf2 fplate2 vss {0.41f*cap_scale}   $ as Cf1
Nn13 rise dither1 rplate3 vss nmos_lvt l=20n nfin=2   $ as Nn9
Np10 rise dither1b rplate3 vdd pmos_lvt l=20n nfin=2  $ as Nn9
Cr3 rplate3 vss {0.39f*cap_scale}   $ as Cr1
Nn14 fall dither1 fplate3 vss nmos_lvt l=20n nfin=2   $ as Nn9
Np11 fall dither1b fplate3 vdd pmos_lvt l=20n nfin=2  $ as Nn9
Cf3 fplate3 vss {0.41f*cap_scale}   $ as Cf1

* switch drive
Np12 dither0b dither0 vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, switch gates settle well within half a REF cycle
Nn15 dither0b dither0 vss vss nmos_rvt l=20n nfin=2   $ as Np12
Np13 dither1b dither1 vdd vdd pmos_rvt l=20n nfin=2   $ as Np12
Nn16 dither1b dither1 vss vss nmos_rvt l=20n nfin=2   $ as Np12

* wire load
Cw1 rise vss {0.15f*cap_scale*wire_scale}
Cw2 foot1 vss {0.15f*cap_scale*wire_scale}
Cw3 foot2 vss {0.15f*cap_scale*wire_scale}
Cw4 foot3 vss {0.15f*cap_scale*wire_scale}
Cw5 foot4 vss {0.15f*cap_scale*wire_scale}
Cw6 mid vss {0.15f*cap_scale*wire_scale}
Cw7 head vss {0.15f*cap_scale*wire_scale}
Cw8 fall vss {0.15f*cap_scale*wire_scale}
Cw9 out vss {0.15f*cap_scale*wire_scale}
Cw10 rplate1 vss {0.15f*cap_scale*wire_scale}
Cw11 rplate2 vss {0.15f*cap_scale*wire_scale}
Cw12 rplate3 vss {0.15f*cap_scale*wire_scale}
Cw13 fplate1 vss {0.15f*cap_scale*wire_scale}
Cw14 fplate2 vss {0.15f*cap_scale*wire_scale}
Cw15 fplate3 vss {0.15f*cap_scale*wire_scale}
Cw16 dither0b vss {0.15f*cap_scale*wire_scale}
Cw17 dither1b vss {0.15f*cap_scale*wire_scale}
.ends dither
