.subckt txpll vdd vss ref sel0 sel1 div_rst dll_rst dither0 dither1 band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 lock1 lock2 clk_cnt clk_out

* oscillator and output
xdco vdd vss band0 band1 band2 band3 band4 band5 fine_gate0 fine_gate1 fine_gate2 fine_gate3 fine_gate4
+ fine_gate5 fine_gate6 dco_out fine_clock dco
xoutbuf vdd vss dco_out clk_out outbuf

* fine lines registered on the ring
* Each fine switch moves at one point of ring1's high half-cycle, so a plate that the loop toggles
* comes back near the level it left.
xfine_retime vdd vss fine_clock fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine_gate0 fine_gate1 fine_gate2
+ fine_gate3 fine_gate4 fine_gate5 fine_gate6 fine_retime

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
Cw4 ib1 vss {0.15f*cap_scale*wire_scale}
Cw5 ib2 vss {0.15f*cap_scale*wire_scale}

* estimated wires between the blocks
Cwire_dco_out dco_out vss {5.5f*cap_scale}   $ 24.5 um of M4, dco to the three dividers and outbuf
Cwire_fb fb vss {1.2f*cap_scale*wire_scale}   $ 5.5 um of M5, div_n up to the fast chain
Cwire_clk_cnt clk_cnt vss {2.7f*cap_scale*wire_scale}   $ 11.8 um of M5, div4 up to the dll1 buffer and the counter
Cwire_clk6 clk6 vss {1.5f*cap_scale*wire_scale}   $ 6.4 um of M5, div6 up to the dll2 buffer
Cwire_vbn1 vbn1 vss {1.5f*cap_scale*wire_scale}   $ 7.6 um of M2 through the dither
Cwire_vbp1 vbp1 vss {1.5f*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 vss {0.8f*cap_scale*wire_scale}   $ 4.1 um of M2 from the dll2 line to the fast chain
Cwire_vbp2 vbp2 vss {0.8f*cap_scale*wire_scale}   $ as Cwire_vbn2
Cwire_ref ref vss {0.86f*cap_scale*wire_scale}   $ 3.8 um of M5, edge of txpll_ctrl down to the dither
Cwire_band0 band0 vss {4.3f*cap_scale}   $ 18.8 um of M5, txpll_ctrl down to the dco
Cwire_band1 band1 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band2 band2 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band3 band3 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band4 band4 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_band5 band5 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine0 fine0 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine1 fine1 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine2 fine2 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine3 fine3 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine4 fine4 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine5 fine5 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine6 fine6 vss {4.3f*cap_scale}   $ as Cwire_band0
Cwire_fine_clock fine_clock vss {0.7f*cap_scale}   $ 3 um of M4, fine_retime placed beside the fine bank
Cwire_code0 code0 vss {1.2f*cap_scale*wire_scale}   $ 5.3 um of M5, register up to txpll_ctrl
Cwire_code1 code1 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code2 code2 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code3 code3 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code4 code4 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code5 code5 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code6 code6 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code7 code7 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code8 code8 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code9 code9 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code10 code10 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
Cwire_code11 code11 vss {1.2f*cap_scale*wire_scale}   $ as Cwire_code0
.ends txpll
