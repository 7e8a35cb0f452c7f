.subckt dll_pd vdd vss ref dly up dn lock

* input buffers
Np1 refb ref vdd vdd pmos_rvt l=20n nfin=14      $ 14 fins, both inputs load like a delay cell
Nn1 refb ref vss vss nmos_rvt l=20n nfin=10      $ 10 fins
Np2 refi refb vdd vdd pmos_rvt l=20n nfin=4   $ 4 fins, drives the flip-flop clock
Nn2 refi refb vss vss nmos_rvt l=20n nfin=3   $ 3 fins, drives the flip-flop clock
Np3 dlyb dly vdd vdd pmos_rvt l=20n nfin=14   $ as Np1, loads the tap like a delay cell
Nn3 dlyb dly vss vss nmos_rvt l=20n nfin=10   $ as Nn1
Np4 dlyi dlyb vdd vdd pmos_rvt l=20n nfin=4   $ as Np2
Nn4 dlyi dlyb vss vss nmos_rvt l=20n nfin=3   $ as Nn2

* up flip-flop
Np5 uhead reset vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np6 uhead2 late uhead vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np7 ux refi uhead2 vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn5 ux reset vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn6 ux late vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np8 uy ux vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn7 uy refi umid vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn8 umid ux vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np9 up uy vdd vdd pmos_rvt l=20n nfin=10   $ 10 fins, drives the pump switch drivers
Nn9 up uy vss vss nmos_rvt l=20n nfin=8   $ 8 fins, drives the pump switch drivers

* dn flip-flop
Np10 dhead reset vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np19 dhead2 vss dhead vdd pmos_rvt l=20n nfin=2   $ as Np6, always on so dn has the stack of up
Np11 dx dlyi dhead2 vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn10 dx reset vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn21 dx vss vss vss nmos_rvt l=20n nfin=2   $ as Nn6, always off, loads dx as late loads ux
Np12 dy dx vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn11 dy dlyi dmid vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn12 dmid dx vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np13 dn dy vdd vdd pmos_rvt l=20n nfin=10   $ as Np9
Nn13 dn dy vss vss nmos_rvt l=20n nfin=8   $ as Nn9

* reset when both are high
Np14 rmid uy vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Np15 reset dy rmid vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn14 reset uy vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn15 reset dy vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node

* up held too long
* An up pulse longer than the shortest line delay can only come from pairing a clock edge with the tap
* edge it launched, so up is cleared after about 260 ps (170 ps at ff, 380 ps at ss) and the next tap edge
* sets dn. A slow-side error beyond that delay is read the same way and drives the line slower, so the
* delay is set as long as the five-cell line at reset allows (240 ps at ff). The filter hangs off its own
* inverter to keep its load off uy, and dy carries the same load.
Np24 uyb uy vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin, keeps the filter off the up node
Nn24 uyb uy vss vss nmos_rvt l=20n nfin=1   $ 1 fin
Rlate uyb uslow {45k*res_scale}   $ with Clate clears a late up after about 260 ps
Clate uslow vss {5f*cap_scale}   $ with Rlate
Np25 lateb uslow vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin, logic node
Nn25 lateb uslow vss vss nmos_rvt l=20n nfin=1   $ 1 fin, logic node
Np16 late lateb vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin, logic node
Nn16 late lateb vss vss nmos_rvt l=20n nfin=1   $ 1 fin, logic node

* matching load on dy
Np26 dyb dy vdd vdd pmos_rvt l=20n nfin=1   $ as Np24
Nn26 dyb dy vss vss nmos_rvt l=20n nfin=1   $ as Nn24
Rdslow dyb dslow {45k*res_scale}   $ as Rlate
Cdslow dslow vss {5f*cap_scale}   $ as Clate

* lock flag
* The filter charges through Rcharge and is pulled down through Rleak only while exactly one of up and
* dn is high (up with dy high, dn with uy high). The reset pulse that ends every comparison has both
* high and is left out, so the filter reads the phase error plus the skew by which up and dn fall after
* uy and dy rise. At ss and N = 17 the flag rises once dll1's error is under about 25 ps.
Rcharge vdd filter {800k*res_scale}   $ slow charge, flag rises over many cycles
Rleak filter drain {15k*res_scale}   $ discharge while one of up and dn is high
Cfilter filter vss {20f*cap_scale}   $ averages the pulse widths
Nn17 drain up upleak vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn22 upleak dy vss vss nmos_rvt l=20n nfin=2   $ 2 fins, up counts only while dn is low
Nn18 drain dn dnleak vss nmos_rvt l=20n nfin=2   $ as Nn17
Nn23 dnleak uy vss vss nmos_rvt l=20n nfin=2   $ as Nn22, dn counts only while up is low
Np17 lockb filter vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin, logic node
Nn19 lockb filter vss vss nmos_rvt l=20n nfin=1   $ 1 fin, logic node
Np18 lock lockb vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, logic node
Nn20 lock lockb vss vss nmos_rvt l=20n nfin=2   $ 2 fins, logic node

* wire load
Cw1 refb vss {0.15f*cap_scale*wire_scale}
Cw2 refi vss {0.15f*cap_scale*wire_scale}
Cw3 dlyb vss {0.15f*cap_scale*wire_scale}
Cw4 dlyi vss {0.15f*cap_scale*wire_scale}
Cw5 uhead vss {0.15f*cap_scale*wire_scale}
Cw6 uhead2 vss {0.15f*cap_scale*wire_scale}
Cw7 ux vss {0.15f*cap_scale*wire_scale}
Cw8 uy vss {0.15f*cap_scale*wire_scale}
Cw9 umid vss {0.15f*cap_scale*wire_scale}
Cw10 up vss {0.15f*cap_scale*wire_scale}
Cw11 dhead vss {0.15f*cap_scale*wire_scale}
Cw12 dx vss {0.15f*cap_scale*wire_scale}
Cw13 dy vss {0.15f*cap_scale*wire_scale}
Cw14 dmid vss {0.15f*cap_scale*wire_scale}
Cw15 dn vss {0.15f*cap_scale*wire_scale}
Cw16 rmid vss {0.15f*cap_scale*wire_scale}
Cw17 reset vss {0.15f*cap_scale*wire_scale}
Cw18 late vss {0.15f*cap_scale*wire_scale}
Cw19 drain vss {0.15f*cap_scale*wire_scale}
Cw20 lockb vss {0.15f*cap_scale*wire_scale}
Cw21 lock vss {0.15f*cap_scale*wire_scale}
Cw22 dhead2 vss {0.15f*cap_scale*wire_scale}
Cw23 uyb vss {0.15f*cap_scale*wire_scale}
Cw24 lateb vss {0.15f*cap_scale*wire_scale}
Cw25 dyb vss {0.15f*cap_scale*wire_scale}
Cw26 upleak vss {0.15f*cap_scale*wire_scale}
Cw27 dnleak vss {0.15f*cap_scale*wire_scale}
.ends dll_pd
