threshold shift of one fin from delvtrand
.include "params.spice"

* one-fin devices, with and without the offset, drains at vdd
vsup vdd 0 {vdd}
vgate gate 0 0
vn0 dn0 0 {vdd}
vn1 dn1 0 {vdd}
Nn0 dn0 gate 0 0 nmos_rvt l=20n nfin=1
Nn1 dn1 gate 0 0 nmos_rvt l=20n nfin=1 delvtrand={offset}
vp0 vdd sp0 0
vp1 vdd sp1 0
Np0 0 pgate sp0 sp0 pmos_rvt l=20n nfin=1
Np1 0 pgate sp1 sp1 pmos_rvt l=20n nfin=1 delvtrand={offset}
epgate pgate vdd gate 0 -1

* gate overdrive at 1 uA, the constant-current threshold
.control
dc vgate 0 $&supply 0.0005
meas dc n0 when i(vn0)=-1e-6
meas dc n1 when i(vn1)=-1e-6
meas dc p0 when i(vp0)=1e-6
meas dc p1 when i(vp1)=1e-6
let shift_n_mv = (n1 - n0) * 1e3
let shift_p_mv = (p1 - p0) * 1e3
echo shift_n_mv = $&shift_n_mv
echo shift_p_mv = $&shift_p_mv
echo stop_time = 1
quit 0
.endc
.end
