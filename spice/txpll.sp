.subckt txpll vdd vss ref sel0 sel1 div_rst dll_rst dither0 dither1 band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 lock1 lock2 clk_cnt clk_out

* oscillator and output
xdco vdd vss band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ dco_out dco
xoutbuf vdd vss dco_out clk_out outbuf

* dividers
xdiv_n vdd vss dco_out sel0 sel1 div_rst fb div_n
xdiv4 vdd vss dco_out clk_cnt div4
xdiv6 vdd vss dco_out clk6 div6

* delay-locked loops
xbias vdd vss ib1 ib2 bias
xdll1 vdd vss clk_cnt dll_rst ib1 vbn1 vbp1 lock1 dll1
xdll2 vdd vss clk6 dll_rst ib2 vbn2 vbp2 lock2 dll2

* dither delay on the start edge, biased as the slow chain
xdither vdd vss ref dither0 dither1 vbn1 vbp1 start dither

* vernier tdc
xtdc vdd vss start fb vbn1 vbp1 vbn2 vbp2 code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 vdl_tdc

* wire load
Cw1 dco_out vss {0.15f*cap_scale}
Cw2 fb vss {0.15f*cap_scale*wire_scale}
Cw3 clk6 vss {0.15f*cap_scale*wire_scale}
Cw4 ib1 vss {0.15f*cap_scale*wire_scale}
Cw5 ib2 vss {0.15f*cap_scale*wire_scale}
Cw6 vbn1 vss {0.15f*cap_scale*wire_scale}
Cw7 vbp1 vss {0.15f*cap_scale*wire_scale}
Cw8 vbn2 vss {0.15f*cap_scale*wire_scale}
Cw9 vbp2 vss {0.15f*cap_scale*wire_scale}
Cw10 clk_cnt vss {0.15f*cap_scale*wire_scale}
.ends txpll
