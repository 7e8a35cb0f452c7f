delay cell device noise with both ramps held at mid swing
.include "params.spice"
.options sparse

* one cell at the lock bias of each line, input high
vdd vdd 0 {vdd}
vin in 0 dc {vdd} ac 1
vbn1 bn1 0 {vbn1}
vbp1 bp1 0 {vbp1}
vbn2 bn2 0 {vbn2}
vbp2 bp2 0 {vbp2}
xc1 vdd 0 in bn1 bp1 out1 delay_cell
xc2 vdd 0 in bn2 bp2 out2 delay_cell
Cl1 out1 0 {0.15f*cap_scale*wire_scale}
Cl2 out2 0 {0.15f*cap_scale*wire_scale}

* the rising ramp at mid swing, and the falling ramp charging at mid swing with its gate low
vrise1 xc1.rise 0 {vdd/2}
vmid1 xc1.mid 0 0
vfall1 xc1.fall 0 {vdd/2}
vrise2 xc2.rise 0 {vdd/2}
vmid2 xc2.mid 0 0
vfall2 xc2.fall 0 {vdd/2}
hrise1 rise1 0 vrise1 1
hfall1 fall1 0 vfall1 1
hrise2 rise2 0 vrise2 1
hfall2 fall2 0 vfall2 1

.control
op
let current_rise1 = abs(vrise1#branch)
let current_fall1 = abs(vfall1#branch)
let current_rise2 = abs(vrise2#branch)
let current_fall2 = abs(vfall2#branch)
echo current rise1 $&current_rise1
echo current fall1 $&current_fall1
echo current rise2 $&current_rise2
echo current fall2 $&current_fall2
foreach ramp rise1 fall1 rise2 fall2
  noise v($ramp) vin dec 1 1e4 1e9
  setplot previous
  let density = onoise_spectrum
  echo noise $ramp $&density
  destroy all
end
echo stop_time = 1
.endc
.end
