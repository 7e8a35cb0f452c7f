.subckt fine_retime vdd vss clock fine0 fine1 fine2 fine3 fine4 fine5 fine6 gate0 gate1 gate2 gate3 gate4 gate5 gate6

* complement of each fine line, as the register's output inverts
xinvert0 vss vdd fine0 data0 INVx1_ASAP7_75t_R
xinvert1 vss vdd fine1 data1 INVx1_ASAP7_75t_R
xinvert2 vss vdd fine2 data2 INVx1_ASAP7_75t_R
xinvert3 vss vdd fine3 data3 INVx1_ASAP7_75t_R
xinvert4 vss vdd fine4 data4 INVx1_ASAP7_75t_R
xinvert5 vss vdd fine5 data5 INVx1_ASAP7_75t_R
xinvert6 vss vdd fine6 data6 INVx1_ASAP7_75t_R

* registers
* the smallest kit flip-flop, 43 to 88 ps from its clock to the switch gate
xregister0 vss vdd clock data0 gate0 DFFHQNx1_ASAP7_75t_R
xregister1 vss vdd clock data1 gate1 DFFHQNx1_ASAP7_75t_R
xregister2 vss vdd clock data2 gate2 DFFHQNx1_ASAP7_75t_R
xregister3 vss vdd clock data3 gate3 DFFHQNx1_ASAP7_75t_R
xregister4 vss vdd clock data4 gate4 DFFHQNx1_ASAP7_75t_R
xregister5 vss vdd clock data5 gate5 DFFHQNx1_ASAP7_75t_R
xregister6 vss vdd clock data6 gate6 DFFHQNx1_ASAP7_75t_R

* wire load
Cw1 data0 vss {0.15f*cap_scale}
Cw2 data1 vss {0.15f*cap_scale}
Cw3 data2 vss {0.15f*cap_scale}
Cw4 data3 vss {0.15f*cap_scale}
Cw5 data4 vss {0.15f*cap_scale}
Cw6 data5 vss {0.15f*cap_scale}
Cw7 data6 vss {0.15f*cap_scale}
Cw8 gate0 vss {0.15f*cap_scale}
Cw9 gate1 vss {0.15f*cap_scale}
Cw10 gate2 vss {0.15f*cap_scale}
Cw11 gate3 vss {0.15f*cap_scale}
Cw12 gate4 vss {0.15f*cap_scale}
Cw13 gate5 vss {0.15f*cap_scale}
Cw14 gate6 vss {0.15f*cap_scale}
.ends fine_retime
