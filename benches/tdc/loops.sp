* dll clocks at 4 and 6 oscillator periods
* Sources through kit inverters stand in for the oscillator and div4/div6, whose 4 GHz edges cost about
* a sixth of the run. Both start a cycle at t = 0, so a run that starts from the state at the end of
* another on a multiple of 12 oscillator periods continues them in phase.
vclk1 clk1_source 0 pulse(0 {vdd} 0 20p 20p {period1/2-20p} {period1})
rclk1 clk1_source clk1_in {100*res_scale}
xclk1a 0 vdd clk1_in clk1_mid INVx1_ASAP7_75t_R
xclk1b 0 vdd clk1_mid clk4 INVx2_ASAP7_75t_R
vclk2 clk2_source 0 pulse(0 {vdd} 0 20p 20p {period2/2-20p} {period2})
rclk2 clk2_source clk2_in {100*res_scale}
xclk2a 0 vdd clk2_in clk2_mid INVx1_ASAP7_75t_R
xclk2b 0 vdd clk2_mid clk6 INVx2_ASAP7_75t_R

* reset driver
rrst rst_source rst_in {100*res_scale}
xrst1 0 vdd rst_in rst_mid INVx1_ASAP7_75t_R
xrst2 0 vdd rst_mid rst INVx1_ASAP7_75t_R

* dlls and their lock flag loads
xbias vdd 0 ib1 ib2 bias
xdll1 vdd 0 clk4 rst ib1 vbn1 vbp1 lock1 dll1
xdll2 vdd 0 clk6 rst ib2 vbn2 vbp2 lock2 dll2
xlock1 0 vdd lock1 lock1_b INVx1_ASAP7_75t_R
xlock2 0 vdd lock2 lock2_b INVx1_ASAP7_75t_R

* converter input drivers
xref1 0 vdd ref_in ref_mid INVx1_ASAP7_75t_R
xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_R
xfb1 0 vdd fb_in fb_mid INVx1_ASAP7_75t_R
xfb2 0 vdd fb_mid fb INVx2_ASAP7_75t_R

* wire load
Cw2 clk4 0 {0.15f*cap_scale*wire_scale}
Cw3 clk6 0 {0.15f*cap_scale*wire_scale}
Cw4 rst 0 {0.15f*cap_scale*wire_scale}
Cw5 ib1 0 {0.15f*cap_scale*wire_scale}
Cw6 ib2 0 {0.15f*cap_scale*wire_scale}
Cw7 vbn1 0 {0.15f*cap_scale*wire_scale}
Cw8 vbp1 0 {0.15f*cap_scale*wire_scale}
Cw9 vbn2 0 {0.15f*cap_scale*wire_scale}
Cw10 vbp2 0 {0.15f*cap_scale*wire_scale}
Cw11 ref 0 {0.15f*cap_scale*wire_scale}
Cw12 fb 0 {0.15f*cap_scale*wire_scale}

* estimated wires, as in txpll
Cwire_clk_cnt clk4 0 {2.7f*cap_scale*wire_scale}   $ div4 up to the dll1 buffer and the counter
Cwire_clk6 clk6 0 {1.5f*cap_scale*wire_scale}   $ div6 up to the dll2 buffer
Cwire_vbn1 vbn1 0 {1.5f*cap_scale*wire_scale}   $ dll1 line to the slow chain through the dither
Cwire_vbp1 vbp1 0 {1.5f*cap_scale*wire_scale}   $ as Cwire_vbn1
Cwire_vbn2 vbn2 0 {0.8f*cap_scale*wire_scale}   $ dll2 line to the fast chain
Cwire_vbp2 vbp2 0 {0.8f*cap_scale*wire_scale}   $ as Cwire_vbn2
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   $ div_n up to the fast chain
