.subckt bias vdd vss ib1 ib2

* reference branch
Np1 pgate pgate ref1 vdd pmos_rvt l=20n nfin=4   $ 4 fins x 2 stacked, output resistance
Np2 ref1 pgate vdd vdd pmos_rvt l=20n nfin=4   $ as Np1
Rref pgate vss {8k*res_scale}   $ sets the reference current

* outputs
Np3 out1 pgate vdd vdd pmos_rvt l=20n nfin=1      $ 1 fin, floor of the dll1 pump current
Np4 ib1 pgate out1 vdd pmos_rvt l=20n nfin=1   $ stacked as the reference
Np5 out2 pgate vdd vdd pmos_rvt l=20n nfin=1      $ 1 fin, floor of the dll2 pump current
Np6 ib2 pgate out2 vdd pmos_rvt l=20n nfin=1   $ stacked as the reference

* wire load
Cw1 pgate vss {0.15f*cap_scale}
Cw2 ref1 vss {0.15f*cap_scale}
Cw3 out1 vss {0.15f*cap_scale}
Cw4 out2 vss {0.15f*cap_scale}
.ends bias
