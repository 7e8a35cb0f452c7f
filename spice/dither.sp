.subckt dither vdd vss in dither0 dither1 vbn vbp out

* rising edge, starved discharge
* The ramp devices and capacitors are two delay_cell copies in parallel, so the ramps track cell1 while
* each unit is twice the plate and the switch and wire parasitics are half as large a share of it.
Np1 rise in vdd vdd pmos_rvt l=20n nfin=24       $ 24 fins, reset in about 50 ps, keeps the input load light
Nn1 rise in foot1 vss nmos_rvt l=20n nfin=48     $ twice delay_cell
Nn2 foot1 vbn foot2 vss nmos_lvt l=20n nfin=256 $ twice delay_cell
Nn3 foot2 vbn foot3 vss nmos_lvt l=20n nfin=256 $ twice delay_cell
Nn4 foot3 vbn foot4 vss nmos_lvt l=20n nfin=128 $ twice delay_cell
Nn5 foot4 vbn vss vss nmos_lvt l=20n nfin=128   $ twice delay_cell
Crise rise vss {80f*cap_scale}   $ twice delay_cell
Np2 mid rise vdd vdd pmos_rvt l=20n nfin=48      $ twice delay_cell
Nn6 mid rise vss vss nmos_rvt l=20n nfin=48      $ twice delay_cell

* falling edge, starved charge
Np3 head vbp vdd vdd pmos_rvt l=20n nfin=48      $ twice delay_cell
Np4 fall mid head vdd pmos_rvt l=20n nfin=48     $ twice delay_cell
Nn7 fall mid vss vss nmos_rvt l=20n nfin=32      $ twice delay_cell
Cfall fall vss {36f*cap_scale}   $ twice delay_cell
Np5 out fall vdd vdd pmos_rvt l=20n nfin=24   $ as delay_cell, drives the first slow cell as a chain tap does
Nn8 out fall vss vss nmos_rvt l=20n nfin=16   $ as Np5

* switched units, one on dither0 and two on dither1
* Each unit loads both the ramp and the fall node, because a unit on the ramp alone gives a step that
* grows faster than cell1 across the locked range. On each node a unit is a series plate, switched onto
* the node, beside a tied plate, whose far side is grounded when on and shorted to the node when off.
* The plate wire adds to the series step and subtracts from the tied one, so it cancels to first order.
* The series switch has twice the fins of the tied ones, which balances its lag behind the ramp against
* its own capacitance, so the step holds at ss, tt and ff.
Nn9 rise dither0 rs1 vss nmos_lvt l=20n nfin=2     $ 2 fins, keeps the plate close behind the ramp at ss
Np6 rise dither0b rs1 vdd pmos_lvt l=20n nfin=2    $ as Nn9, lvt passes mid-rail
Crs1 rs1 vss {0.675f*cap_scale}   $ with the other three plates of the unit, a step of cell1/64
Crt1 rise rt1 {0.675f*cap_scale}   $ as Crs1
Nn10 rt1 dither0 vss vss nmos_lvt l=20n nfin=1     $ 1 fin, least capacitance on the far side
Nn11 rise dither0b rt1 vss nmos_lvt l=20n nfin=1   $ as Nn10
Np7 rise dither0 rt1 vdd pmos_lvt l=20n nfin=1     $ as Nn10
Cfs1 fs1 vss {0.695f*cap_scale}   $ rise to fall ratio holds the step at cell1/64 from 170 to 225 ps
Cft1 fall ft1 {0.695f*cap_scale}   $ as Cfs1
Nn12 fall dither0 fs1 vss nmos_lvt l=20n nfin=2    $ as Nn9
Np8 fall dither0b fs1 vdd pmos_lvt l=20n nfin=2    $ as Nn9
Nn13 ft1 dither0 vss vss nmos_lvt l=20n nfin=1     $ as Nn10
Nn14 fall dither0b ft1 vss nmos_lvt l=20n nfin=1   $ as Nn10
Np9 fall dither0 ft1 vdd pmos_lvt l=20n nfin=1     $ as Nn10

Nn15 rise dither1 rs2 vss nmos_lvt l=20n nfin=2    $ as Nn9
Np10 rise dither1b rs2 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Crs2 rs2 vss {0.675f*cap_scale}   $ as Crs1
Crt2 rise rt2 {0.675f*cap_scale}   $ as Crs1
Nn16 rt2 dither1 vss vss nmos_lvt l=20n nfin=1     $ as Nn10
Nn17 rise dither1b rt2 vss nmos_lvt l=20n nfin=1   $ as Nn10
Np11 rise dither1 rt2 vdd pmos_lvt l=20n nfin=1    $ as Nn10
Cfs2 fs2 vss {0.695f*cap_scale}   $ as Cfs1
Cft2 fall ft2 {0.695f*cap_scale}   $ as Cfs1
Nn18 fall dither1 fs2 vss nmos_lvt l=20n nfin=2    $ as Nn9
Np12 fall dither1b fs2 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Nn19 ft2 dither1 vss vss nmos_lvt l=20n nfin=1     $ as Nn10
Nn20 fall dither1b ft2 vss nmos_lvt l=20n nfin=1   $ as Nn10
Np13 fall dither1 ft2 vdd pmos_lvt l=20n nfin=1    $ as Nn10

Nn21 rise dither1 rs3 vss nmos_lvt l=20n nfin=2    $ as Nn9
Np14 rise dither1b rs3 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Crs3 rs3 vss {0.675f*cap_scale}   $ as Crs1
Crt3 rise rt3 {0.675f*cap_scale}   $ as Crs1
Nn22 rt3 dither1 vss vss nmos_lvt l=20n nfin=1     $ as Nn10
Nn23 rise dither1b rt3 vss nmos_lvt l=20n nfin=1   $ as Nn10
Np15 rise dither1 rt3 vdd pmos_lvt l=20n nfin=1    $ as Nn10
Cfs3 fs3 vss {0.695f*cap_scale}   $ as Cfs1
Cft3 fall ft3 {0.695f*cap_scale}   $ as Cfs1
Nn24 fall dither1 fs3 vss nmos_lvt l=20n nfin=2    $ as Nn9
Np16 fall dither1b fs3 vdd pmos_lvt l=20n nfin=2   $ as Nn9
Nn25 ft3 dither1 vss vss nmos_lvt l=20n nfin=1     $ as Nn10
Nn26 fall dither1b ft3 vss nmos_lvt l=20n nfin=1   $ as Nn10
Np17 fall dither1 ft3 vdd pmos_lvt l=20n nfin=1    $ as Nn10

* switch drive
Np18 dither0b dither0 vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, switch gates settle well within half a REF cycle
Nn27 dither0b dither0 vss vss nmos_rvt l=20n nfin=2   $ as Np18
Np19 dither1b dither1 vdd vdd pmos_rvt l=20n nfin=2   $ as Np18
Nn28 dither1b dither1 vss vss nmos_rvt l=20n nfin=2   $ as Np18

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
Cw10 rs1 vss {0.15f*cap_scale*wire_scale}
Cw11 rs2 vss {0.15f*cap_scale*wire_scale}
Cw12 rs3 vss {0.15f*cap_scale*wire_scale}
Cw13 rt1 vss {0.15f*cap_scale*wire_scale}
Cw14 rt2 vss {0.15f*cap_scale*wire_scale}
Cw15 rt3 vss {0.15f*cap_scale*wire_scale}
Cw16 fs1 vss {0.15f*cap_scale*wire_scale}
Cw17 fs2 vss {0.15f*cap_scale*wire_scale}
Cw18 fs3 vss {0.15f*cap_scale*wire_scale}
Cw19 ft1 vss {0.15f*cap_scale*wire_scale}
Cw20 ft2 vss {0.15f*cap_scale*wire_scale}
Cw21 ft3 vss {0.15f*cap_scale*wire_scale}
Cw22 dither0b vss {0.15f*cap_scale*wire_scale}
Cw23 dither1b vss {0.15f*cap_scale*wire_scale}
.ends dither
