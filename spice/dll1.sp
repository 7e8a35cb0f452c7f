.subckt dll1 vdd vss clk rst ibias vbn vbp lock

* clock buffer
* The first cell and the phase detector take the clock from a driver twice the cell output stage, so the
* line input has the edge of a tap and the lock point does not move with the edge of the divider.
Np4 clkb clk vdd vdd pmos_rvt l=20n nfin=6   $ 6 fins, first buffer stage
Nn4 clkb clk vss vss nmos_rvt l=20n nfin=4   $ 4 fins, first buffer stage
Np5 line clkb vdd vdd pmos_rvt l=20n nfin=48     $ 48 fins, drives a cell and the detector
Nn5 line clkb vss vss nmos_rvt l=20n nfin=32     $ 32 fins

* delay line
x1 vdd vss line vbn vbp tap1 delay_cell
x2 vdd vss tap1 vbn vbp tap2 delay_cell
x3 vdd vss tap2 vbn vbp tap3 delay_cell
x4 vdd vss tap3 vbn vbp tap4 delay_cell
x5 vdd vss tap4 vbn vbp tap5 delay_cell

* dummy arbiters, load as in the vernier chain
xa1 vdd vss tap1 vss dummy1 arbiter
xa2 vdd vss tap2 vss dummy2 arbiter
xa3 vdd vss tap3 vss dummy3 arbiter
xa4 vdd vss tap4 vss dummy4 arbiter
xa5 vdd vss tap5 vss dummy5 arbiter

* loop
xpd vdd vss line tap5 up dn pdlock dll_pd
xcp vdd vss ibias up dn rst vctrl vbn vbp dll_cp

* lock cleared during reset
Np1 pdlockb pdlock vdd vdd pmos_rvt l=20n nfin=1   $ 1 fin, logic node
Nn1 pdlockb pdlock vss vss nmos_rvt l=20n nfin=1   $ 1 fin, logic node
Np2 nor1 rst vdd vdd pmos_rvt l=20n nfin=2   $ 2 fins, nor pull-up stack
Np3 lock pdlockb nor1 vdd pmos_rvt l=20n nfin=2   $ 2 fins, nor pull-up stack
Nn2 lock rst vss vss nmos_rvt l=20n nfin=1   $ 1 fin, logic node
Nn3 lock pdlockb vss vss nmos_rvt l=20n nfin=1   $ 1 fin, logic node

* wire load
Cw0a clkb vss {0.15f*cap_scale*wire_scale}
Cwire_line line vss {0.44f*cap_scale*wire_scale}   $ 2.2 um of M3, buffer down to the detector beside the last cell
Cwire_vbn vbn vss {4.7f*cap_scale*wire_scale}   $ 24 um of M2, pump to the line and along its folded 5 cells
Cwire_vbp vbp vss {4.7f*cap_scale*wire_scale}   $ as Cwire_vbn
Cw1 up vss {0.15f*cap_scale*wire_scale}
Cw2 dn vss {0.15f*cap_scale*wire_scale}
Cw3 vctrl vss {0.15f*cap_scale*wire_scale}
Cw4 pdlock vss {0.15f*cap_scale*wire_scale}
Cw5 pdlockb vss {0.15f*cap_scale*wire_scale}
Cw6 nor1 vss {0.15f*cap_scale*wire_scale}
Cw7 lock vss {0.15f*cap_scale*wire_scale}
Cw8 dummy1 vss {0.15f*cap_scale*wire_scale}
Cw9 dummy2 vss {0.15f*cap_scale*wire_scale}
Cw10 dummy3 vss {0.15f*cap_scale*wire_scale}
Cw11 dummy4 vss {0.15f*cap_scale*wire_scale}
Cw12 dummy5 vss {0.15f*cap_scale*wire_scale}
.ends dll1
