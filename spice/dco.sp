.subckt dco vdd vss band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out fine_clock

* starving pair
Nhead1 headmid vss vdd vdd pmos_slvt l=20n nfin=840 $ 4x the ring fins, light starving
Nhead2 vhigh vss headmid vdd pmos_slvt l=20n nfin=840 $ stacked for flicker
Nfoot2 vlow vdd footmid vss nmos_slvt l=20n nfin=840 $ stacked for flicker
Nfoot1 footmid vdd vss vss nmos_slvt l=20n nfin=840 $ 4x the ring fins, light starving

* ring
Np1a pmid1 ring1 vhigh vdd pmos_slvt l=20n nfin=210 $ slvt for the least corner spread, 210 fins for 1.8 mW
Np1b ring2 ring1 pmid1 vdd pmos_slvt l=20n nfin=210 $ stacked for flicker
Nn1b ring2 ring1 nmid1 vss nmos_slvt l=20n nfin=210 $ stacked for flicker
Nn1a nmid1 ring1 vlow vss nmos_slvt l=20n nfin=210 $ slvt for the least corner spread, 210 fins for 1.8 mW
Np2a pmid2 ring2 vhigh vdd pmos_slvt l=20n nfin=210 $ as stage 1
Np2b ring3 ring2 pmid2 vdd pmos_slvt l=20n nfin=210 $ stacked for flicker
Nn2b ring3 ring2 nmid2 vss nmos_slvt l=20n nfin=210 $ stacked for flicker
Nn2a nmid2 ring2 vlow vss nmos_slvt l=20n nfin=210 $ as stage 1
Np3a pmid3 ring3 vhigh vdd pmos_slvt l=20n nfin=210 $ as stage 1
Np3b ring1 ring3 pmid3 vdd pmos_slvt l=20n nfin=210 $ stacked for flicker
Nn3b ring1 ring3 nmid3 vss nmos_slvt l=20n nfin=210 $ stacked for flicker
Nn3a nmid3 ring3 vlow vss nmos_slvt l=20n nfin=210 $ as stage 1

* fixed load
Cfixed1 ring1 vss {122f*cap_scale} $ sets the top of band 63
Cfixed2 ring2 vss {122f*cap_scale}   $ as node 1
Cfixed3 ring3 vss {122f*cap_scale}   $ as node 1

* bands, binary, all three nodes
* each switch sits between its ring node and its capacitor, so an open switch leaves a plate
* that floats clear of the ring. A switch on the far side of the capacitor would leave its plate
* swinging above vdd, and the frequency would drift on leakage after every band change.
Nband1_0 bandcap1_0 band0 ring1 vdd pmos_slvt l=20n nfin=16 $ on-resistance time constant 3 ps
Cband1_0 bandcap1_0 vss {7.8f*cap_scale}   $ binary band weight
Nband2_0 bandcap2_0 band0 ring2 vdd pmos_slvt l=20n nfin=16 $ as node 1
Cband2_0 bandcap2_0 vss {7.8f*cap_scale}   $ as node 1
Nband3_0 bandcap3_0 band0 ring3 vdd pmos_slvt l=20n nfin=16 $ as node 1
Cband3_0 bandcap3_0 vss {7.8f*cap_scale}   $ as node 1
Nband1_1 bandcap1_1 band1 ring1 vdd pmos_slvt l=20n nfin=32 $ on-resistance time constant 3 ps
Cband1_1 bandcap1_1 vss {15.7f*cap_scale}   $ binary band weight
Nband2_1 bandcap2_1 band1 ring2 vdd pmos_slvt l=20n nfin=32 $ as node 1
Cband2_1 bandcap2_1 vss {15.7f*cap_scale}   $ as node 1
Nband3_1 bandcap3_1 band1 ring3 vdd pmos_slvt l=20n nfin=32 $ as node 1
Cband3_1 bandcap3_1 vss {15.7f*cap_scale}   $ as node 1
Nband1_2 bandcap1_2 band2 ring1 vdd pmos_slvt l=20n nfin=64 $ on-resistance time constant 3 ps
Cband1_2 bandcap1_2 vss {31.8f*cap_scale}   $ binary band weight
Nband2_2 bandcap2_2 band2 ring2 vdd pmos_slvt l=20n nfin=64 $ as node 1
Cband2_2 bandcap2_2 vss {31.8f*cap_scale}   $ as node 1
Nband3_2 bandcap3_2 band2 ring3 vdd pmos_slvt l=20n nfin=64 $ as node 1
Cband3_2 bandcap3_2 vss {31.8f*cap_scale}   $ as node 1
Nband1_3 bandcap1_3 band3 ring1 vdd pmos_slvt l=20n nfin=128 $ on-resistance time constant 3 ps
Cband1_3 bandcap1_3 vss {63.8f*cap_scale}   $ binary band weight
Nband2_3 bandcap2_3 band3 ring2 vdd pmos_slvt l=20n nfin=128 $ as node 1
Cband2_3 bandcap2_3 vss {63.8f*cap_scale}   $ as node 1
Nband3_3 bandcap3_3 band3 ring3 vdd pmos_slvt l=20n nfin=128 $ as node 1
Cband3_3 bandcap3_3 vss {63.8f*cap_scale}   $ as node 1
Nband1_4 bandcap1_4 band4 ring1 vdd pmos_slvt l=20n nfin=256 $ on-resistance time constant 3 ps
Cband1_4 bandcap1_4 vss {126.5f*cap_scale}   $ binary band weight
Nband2_4 bandcap2_4 band4 ring2 vdd pmos_slvt l=20n nfin=256 $ as node 1
Cband2_4 bandcap2_4 vss {126.5f*cap_scale}   $ as node 1
Nband3_4 bandcap3_4 band4 ring3 vdd pmos_slvt l=20n nfin=256 $ as node 1
Cband3_4 bandcap3_4 vss {126.5f*cap_scale}   $ as node 1
Nband1_5 bandcap1_5 band5 ring1 vdd pmos_slvt l=20n nfin=524 $ on-resistance time constant 3 ps
Cband1_5 bandcap1_5 vss {250.6f*cap_scale} $ under binary, levels the step at code 32
Nband2_5 bandcap2_5 band5 ring2 vdd pmos_slvt l=20n nfin=524 $ as node 1
Cband2_5 bandcap2_5 vss {250.6f*cap_scale}   $ as node 1
Nband3_5 bandcap3_5 band5 ring3 vdd pmos_slvt l=20n nfin=524 $ as node 1
Cband3_5 bandcap3_5 vss {250.6f*cap_scale}   $ as node 1

* fine bank, binary, node 1 only
* the capacitors sit below binary because the wire load on each plate adds to its weight
Nfine0 finecap0 fine0 ring1 vdd pmos_slvt l=20n nfin=1 $ on-resistance time constant under 3 ps
Cfine0 finecap0 vss {0.16f*cap_scale}   $ binary fine weight, trimmed for the plate load
Nfine1 finecap1 fine1 ring1 vdd pmos_slvt l=20n nfin=2 $ on-resistance time constant under 3 ps
Cfine1 finecap1 vss {0.5f*cap_scale}   $ binary fine weight, trimmed for the plate load
Nfine2 finecap2 fine2 ring1 vdd pmos_slvt l=20n nfin=3 $ on-resistance time constant under 3 ps
Cfine2 finecap2 vss {1.19f*cap_scale}   $ binary fine weight, trimmed for the plate load
Nfine3 finecap3 fine3 ring1 vdd pmos_slvt l=20n nfin=6 $ on-resistance time constant under 3 ps
Cfine3 finecap3 vss {2.57f*cap_scale}   $ binary fine weight, trimmed for the plate load
Nfine4 finecap4 fine4 ring1 vdd pmos_slvt l=20n nfin=12 $ on-resistance time constant under 3 ps
Cfine4 finecap4 vss {5.31f*cap_scale}   $ binary fine weight, trimmed for the plate load
Nfine5 finecap5 fine5 ring1 vdd pmos_slvt l=20n nfin=24 $ on-resistance time constant under 3 ps
Cfine5 finecap5 vss {10.8f*cap_scale}   $ binary fine weight, trimmed for the plate load
Nfine6 finecap6 fine6 ring1 vdd pmos_slvt l=20n nfin=48 $ on-resistance time constant under 3 ps
Cfine6 finecap6 vss {21.8f*cap_scale}   $ binary fine weight, trimmed for the plate load

* output buffer
Nsense_p sense ring1 vdd vdd pmos_rvt l=20n nfin=6 $ under 1% of the ring node load
Nsense_n sense ring1 vss vss nmos_rvt l=20n nfin=6 $ under 1% of the ring node load
Ndrive_p out sense vdd vdd pmos_rvt l=20n nfin=16 $ drives the dividers and outbuf
Ndrive_n out sense vss vss nmos_rvt l=20n nfin=16 $ drives the dividers and outbuf

* fine register clock
* fine_clock rises when ring3 falls, a sixth of a cycle ahead of ring1's rise, so that the registers
* in fine_retime move every fine switch early in ring1's high half-cycle at every corner. Taken from
* out instead, the switches moved on ring1's falling edge at ss.
Nclock_p fine_clock ring3 vdd vdd pmos_rvt l=20n nfin=6 $ as the output sense pair, evens the ring loads
Nclock_n fine_clock ring3 vss vss nmos_rvt l=20n nfin=6 $ as the output sense pair, evens the ring loads

* wire load
Cw1 vhigh vss {0.15f*cap_scale}
Cw2 vlow vss {0.15f*cap_scale}
Cw3 headmid vss {0.15f*cap_scale}
Cw4 footmid vss {0.15f*cap_scale}
Cw5 ring1 vss {0.15f*cap_scale}
Cw6 ring2 vss {0.15f*cap_scale}
Cw7 ring3 vss {0.15f*cap_scale}
Cw8 pmid1 vss {0.15f*cap_scale}
Cw9 pmid2 vss {0.15f*cap_scale}
Cw10 pmid3 vss {0.15f*cap_scale}
Cw11 nmid1 vss {0.15f*cap_scale}
Cw12 nmid2 vss {0.15f*cap_scale}
Cw13 nmid3 vss {0.15f*cap_scale}
Cw14 bandcap1_0 vss {0.15f*cap_scale}
Cw15 bandcap2_0 vss {0.15f*cap_scale}
Cw16 bandcap3_0 vss {0.15f*cap_scale}
Cw17 bandcap1_1 vss {0.15f*cap_scale}
Cw18 bandcap2_1 vss {0.15f*cap_scale}
Cw19 bandcap3_1 vss {0.15f*cap_scale}
Cw20 bandcap1_2 vss {0.15f*cap_scale}
Cw21 bandcap2_2 vss {0.15f*cap_scale}
Cw22 bandcap3_2 vss {0.15f*cap_scale}
Cw23 bandcap1_3 vss {0.15f*cap_scale}
Cw24 bandcap2_3 vss {0.15f*cap_scale}
Cw25 bandcap3_3 vss {0.15f*cap_scale}
Cw26 bandcap1_4 vss {0.15f*cap_scale}
Cw27 bandcap2_4 vss {0.15f*cap_scale}
Cw28 bandcap3_4 vss {0.15f*cap_scale}
Cw29 bandcap1_5 vss {0.15f*cap_scale}
Cw30 bandcap2_5 vss {0.15f*cap_scale}
Cw31 bandcap3_5 vss {0.15f*cap_scale}
Cw32 finecap0 vss {0.15f*cap_scale}
Cw33 finecap1 vss {0.15f*cap_scale}
Cw34 finecap2 vss {0.15f*cap_scale}
Cw35 finecap3 vss {0.15f*cap_scale}
Cw36 finecap4 vss {0.15f*cap_scale}
Cw37 finecap5 vss {0.15f*cap_scale}
Cw38 finecap6 vss {0.15f*cap_scale}
Cw39 sense vss {0.15f*cap_scale}
Cw40 fine_clock vss {0.15f*cap_scale}
.ends dco
