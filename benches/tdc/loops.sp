* oscillator clock through kit inverters into both dividers
xdco1 0 vdd dco_in dco_mid INVx1_ASAP7_75t_R
xdco2 0 vdd dco_mid dco INVx2_ASAP7_75t_R
xdiv4 vdd 0 dco clk4 div4
xdiv6 vdd 0 dco clk6 div6

* reset driver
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
Cw1 dco 0 {0.15f*cap_scale}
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
