.subckt vdl_tdc vdd vss start stop vbn1 vbp1 vbn2 vbp2 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11

* slow chain, start
Xs1 vdd vss start vbn1 vbp1 slow1 delay_cell
Xs2 vdd vss slow1 vbn1 vbp1 slow2 delay_cell
Xs3 vdd vss slow2 vbn1 vbp1 slow3 delay_cell
Xs4 vdd vss slow3 vbn1 vbp1 slow4 delay_cell
Xs5 vdd vss slow4 vbn1 vbp1 slow5 delay_cell
Xs6 vdd vss slow5 vbn1 vbp1 slow6 delay_cell
Xs7 vdd vss slow6 vbn1 vbp1 slow7 delay_cell
Xs8 vdd vss slow7 vbn1 vbp1 slow8 delay_cell
Xs9 vdd vss slow8 vbn1 vbp1 slow9 delay_cell
Xs10 vdd vss slow9 vbn1 vbp1 slow10 delay_cell
Xs11 vdd vss slow10 vbn1 vbp1 slow11 delay_cell
Xs12 vdd vss slow11 vbn1 vbp1 slow12 delay_cell

* fast chain, stop
Xf1 vdd vss stop vbn2 vbp2 fast1 delay_cell
Xf2 vdd vss fast1 vbn2 vbp2 fast2 delay_cell
Xf3 vdd vss fast2 vbn2 vbp2 fast3 delay_cell
Xf4 vdd vss fast3 vbn2 vbp2 fast4 delay_cell
Xf5 vdd vss fast4 vbn2 vbp2 fast5 delay_cell
Xf6 vdd vss fast5 vbn2 vbp2 fast6 delay_cell
Xf7 vdd vss fast6 vbn2 vbp2 fast7 delay_cell
Xf8 vdd vss fast7 vbn2 vbp2 fast8 delay_cell
Xf9 vdd vss fast8 vbn2 vbp2 fast9 delay_cell
Xf10 vdd vss fast9 vbn2 vbp2 fast10 delay_cell
Xf11 vdd vss fast10 vbn2 vbp2 fast11 delay_cell
Xf12 vdd vss fast11 vbn2 vbp2 fast12 delay_cell

* end loads and capture timing
* The thirteenth slow cell loads slow12 as every other tap is loaded, and its output clocks the
* register one slow cell after the last comparison, so the capture tracks the locked delay.
Xs13 vdd vss slow12 vbn1 vbp1 capture delay_cell
Xf13 vdd vss fast12 vbn2 vbp2 fast13 delay_cell

* arbiters
Xa1 vdd vss slow1 fast1 q1 arbiter
Xa2 vdd vss slow2 fast2 q2 arbiter
Xa3 vdd vss slow3 fast3 q3 arbiter
Xa4 vdd vss slow4 fast4 q4 arbiter
Xa5 vdd vss slow5 fast5 q5 arbiter
Xa6 vdd vss slow6 fast6 q6 arbiter
Xa7 vdd vss slow7 fast7 q7 arbiter
Xa8 vdd vss slow8 fast8 q8 arbiter
Xa9 vdd vss slow9 fast9 q9 arbiter
Xa10 vdd vss slow10 fast10 q10 arbiter
Xa11 vdd vss slow11 fast11 q11 arbiter
Xa12 vdd vss slow12 fast12 q12 arbiter

* capture clock
Xc1 vss vdd capture captureb INVx1_ASAP7_75t_R
Xc2 vss vdd captureb clock1 INVx2_ASAP7_75t_R
Xc3 vss vdd captureb clock2 INVx2_ASAP7_75t_R

* capture register
Xr1 vss vdd clock1 q1 qn1 DFFHQNx1_ASAP7_75t_R
Xr2 vss vdd clock1 q2 qn2 DFFHQNx1_ASAP7_75t_R
Xr3 vss vdd clock1 q3 qn3 DFFHQNx1_ASAP7_75t_R
Xr4 vss vdd clock1 q4 qn4 DFFHQNx1_ASAP7_75t_R
Xr5 vss vdd clock1 q5 qn5 DFFHQNx1_ASAP7_75t_R
Xr6 vss vdd clock1 q6 qn6 DFFHQNx1_ASAP7_75t_R
Xr7 vss vdd clock2 q7 qn7 DFFHQNx1_ASAP7_75t_R
Xr8 vss vdd clock2 q8 qn8 DFFHQNx1_ASAP7_75t_R
Xr9 vss vdd clock2 q9 qn9 DFFHQNx1_ASAP7_75t_R
Xr10 vss vdd clock2 q10 qn10 DFFHQNx1_ASAP7_75t_R
Xr11 vss vdd clock2 q11 qn11 DFFHQNx1_ASAP7_75t_R
Xr12 vss vdd clock2 q12 qn12 DFFHQNx1_ASAP7_75t_R

* true polarity
Xo1 vss vdd qn1 code0 INVx1_ASAP7_75t_R
Xo2 vss vdd qn2 code1 INVx1_ASAP7_75t_R
Xo3 vss vdd qn3 code2 INVx1_ASAP7_75t_R
Xo4 vss vdd qn4 code3 INVx1_ASAP7_75t_R
Xo5 vss vdd qn5 code4 INVx1_ASAP7_75t_R
Xo6 vss vdd qn6 code5 INVx1_ASAP7_75t_R
Xo7 vss vdd qn7 code6 INVx1_ASAP7_75t_R
Xo8 vss vdd qn8 code7 INVx1_ASAP7_75t_R
Xo9 vss vdd qn9 code8 INVx1_ASAP7_75t_R
Xo10 vss vdd qn10 code9 INVx1_ASAP7_75t_R
Xo11 vss vdd qn11 code10 INVx1_ASAP7_75t_R
Xo12 vss vdd qn12 code11 INVx1_ASAP7_75t_R

* wire load
Cs1 slow1 vss {0.15f*cap_scale*wire_scale}
Cs2 slow2 vss {0.15f*cap_scale*wire_scale}
Cs3 slow3 vss {0.15f*cap_scale*wire_scale}
Cs4 slow4 vss {0.15f*cap_scale*wire_scale}
Cs5 slow5 vss {0.15f*cap_scale*wire_scale}
Cs6 slow6 vss {0.15f*cap_scale*wire_scale}
Cs7 slow7 vss {0.15f*cap_scale*wire_scale}
Cs8 slow8 vss {0.15f*cap_scale*wire_scale}
Cs9 slow9 vss {0.15f*cap_scale*wire_scale}
Cs10 slow10 vss {0.15f*cap_scale*wire_scale}
Cs11 slow11 vss {0.15f*cap_scale*wire_scale}
Cs12 slow12 vss {0.15f*cap_scale*wire_scale}
Cs13 capture vss {0.15f*cap_scale*wire_scale}
Cf1 fast1 vss {0.15f*cap_scale*wire_scale}
Cf2 fast2 vss {0.15f*cap_scale*wire_scale}
Cf3 fast3 vss {0.15f*cap_scale*wire_scale}
Cf4 fast4 vss {0.15f*cap_scale*wire_scale}
Cf5 fast5 vss {0.15f*cap_scale*wire_scale}
Cf6 fast6 vss {0.15f*cap_scale*wire_scale}
Cf7 fast7 vss {0.15f*cap_scale*wire_scale}
Cf8 fast8 vss {0.15f*cap_scale*wire_scale}
Cf9 fast9 vss {0.15f*cap_scale*wire_scale}
Cf10 fast10 vss {0.15f*cap_scale*wire_scale}
Cf11 fast11 vss {0.15f*cap_scale*wire_scale}
Cf12 fast12 vss {0.15f*cap_scale*wire_scale}
Cf13 fast13 vss {0.15f*cap_scale*wire_scale}
Cq1 q1 vss {0.15f*cap_scale*wire_scale}
Cq2 q2 vss {0.15f*cap_scale*wire_scale}
Cq3 q3 vss {0.15f*cap_scale*wire_scale}
Cq4 q4 vss {0.15f*cap_scale*wire_scale}
Cq5 q5 vss {0.15f*cap_scale*wire_scale}
Cq6 q6 vss {0.15f*cap_scale*wire_scale}
Cq7 q7 vss {0.15f*cap_scale*wire_scale}
Cq8 q8 vss {0.15f*cap_scale*wire_scale}
Cq9 q9 vss {0.15f*cap_scale*wire_scale}
Cq10 q10 vss {0.15f*cap_scale*wire_scale}
Cq11 q11 vss {0.15f*cap_scale*wire_scale}
Cq12 q12 vss {0.15f*cap_scale*wire_scale}
Cn1 qn1 vss {0.15f*cap_scale*wire_scale}
Cn2 qn2 vss {0.15f*cap_scale*wire_scale}
Cn3 qn3 vss {0.15f*cap_scale*wire_scale}
Cn4 qn4 vss {0.15f*cap_scale*wire_scale}
Cn5 qn5 vss {0.15f*cap_scale*wire_scale}
Cn6 qn6 vss {0.15f*cap_scale*wire_scale}
Cn7 qn7 vss {0.15f*cap_scale*wire_scale}
Cn8 qn8 vss {0.15f*cap_scale*wire_scale}
Cn9 qn9 vss {0.15f*cap_scale*wire_scale}
Cn10 qn10 vss {0.15f*cap_scale*wire_scale}
Cn11 qn11 vss {0.15f*cap_scale*wire_scale}
Cn12 qn12 vss {0.15f*cap_scale*wire_scale}
Cc1 captureb vss {0.15f*cap_scale*wire_scale}

* estimated wires along the chains
Cwire_vbn1 vbn1 vss {9.1f*cap_scale*wire_scale}   $ 46 um of M2 along the 13 slow cells
Cwire_vbp1 vbp1 vss {9.1f*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 vss {9.1f*cap_scale*wire_scale}   $ 46 um of M2 along the 13 fast cells
Cwire_vbp2 vbp2 vss {9.1f*cap_scale*wire_scale}   $ as Cwire_vbn2
Cwire_start start vss {0.35f*cap_scale*wire_scale}   $ 1.8 um of M2, block edge to the first slow cell
Cwire_stop stop vss {0.35f*cap_scale*wire_scale}   $ as Cwire_start on the fast chain
Cwire_clock1 clock1 vss {8.8f*cap_scale*wire_scale}   $ 45 um of M2 back to the flip-flops under cells 1 to 6
Cwire_clock2 clock2 vss {4.7f*cap_scale*wire_scale}   $ 24 um of M2 back to the flip-flops under cells 7 to 12
.ends vdl_tdc
