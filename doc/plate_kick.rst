Fine and band plates
====================

Each band and fine capacitor of the DCO hangs on its ring node through a pmos switch
(spice/dco.sp). A bit that is off leaves its plate floating behind the open switch,
and the voltage that the plate holds sets the charge it shares with the ring when the
bit comes on again. Each fine switch is driven from a kit flip-flop that the DCO clocks
itself, so that it moves at one point of ring1's cycle (Retimed fine switches). The
figures below come from ngspice runs of the schematic netlist, not from the loop model.
Off plates and Charge kick of a fine bit were measured at revision ebb606c, before the
retime, and Retimed fine switches on the working tree on top of ebb606c.

Off plates
----------

The gate of an off switch sits at vdd, above both of its terminals, because the
starved ring swings between about 0.05 V and 0.6 V. The switch leaks in subthreshold
towards ring1's high level while the node is high, and towards its low level while it
is low. The second path grows as the plate rises, because the plate is then the source
and the gate-source voltage falls. The two balance some 60 mV under ring1's high level.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 20 22

   * - Corner
     - vdd (V)
     - ring1 high (V)
     - settled plate (V)
     - drift from 0.1 V (mV/us)
   * - tt
     - 0.700
     - 0.602
     - 0.541 (0.77 vdd)
     - +14
   * - ss
     - 0.665
     - 0.576
     - 0.508 (0.76 vdd)
     - +500
   * - ff
     - 0.735
     - 0.634
     - 0.57 to 0.585 (0.78 to 0.80 vdd)
     - +1

The settled voltage is where the drift of an off plate changes sign. It was found from
design runs of the bare oscillator at each corner's lock band (39, 59 and 8) and fine
code 63, with bits 0 to 5 off and their plates started at fixed voltages from 0.1 to
0.7 V in steps of 0.02 V near the balance. Each run lasted 21 ns, and the drift was
taken on the plates of fine0 and fine5 from their means over the second and the last
nanosecond. At ff the drift stays under 1 mV/us from 0.55 to 0.58 V, so the balance is
known only within that span.

The oscillator decks of the lock bench (benches/lock/dco.cir, dco_loaded.cir and
transistor.cir) start every off plate at 0.78 vdd (plate_fraction in
benches/corner.sh) and every on plate with its ring node. Before this, every plate
started at 0 V under uic.

Note that the drift is slow except at ss. A plate that has been off since power-up
reaches its settled voltage in about a microsecond at ss, in tens of microseconds at
tt and only after milliseconds at ff, so a bit that first comes on during calibration
shares a charge set by the power-up state. A bit that the loop toggles holds ring1's
voltage from the instant it went off, and a pmos switch cannot follow ring1 below
about 0.19 V at tt, so a plate that goes off while ring1 is low holds that voltage.

Charge kick of a fine bit
-------------------------

``make plate-kick`` (benches/dco/plate_kick.sh) runs two oscillators from the same
start in one deck, at the corner's lock band from the lock bench's band search and at
fine code 59, with every fine line driven by a kit inverter as in the top. One
oscillator holds its code. The other turns one bit off at the middle of a ring1
plateau and on again at the middle of a plateau 40 ns later. The kick is the phase of
the switched ring against the held one, taken on ring2's edges 3 to 11 cycles after
the switch's gate crosses vdd/2, less that phase at ring2's last edge before. The
bit's load acts on ring1's edges and, through their slope, on ring2's next edge,
which falls before the middle of the ring1 plateau, so with no charge shared the kick
is zero when the switch moves there. The phase of the switched ring over those 8
cycles spreads by 10 to 23 fs, which bounds the numerical error of a kick.

The figures in this section come from ``make plate-kick`` at revision ebb606c, at tt
and ss, when the switches followed the lines at once and four runs covered a bit
going off and coming on with ring1 high or low (now PLATE_KICK_LEVELS="high low").
The MSB's first runs at ss stopped the bench, because the held ring's run ended before
the edges that the kick needs. The bench now lengthens those runs by the phase gained
while the bit was off, and the MSB's figures at ss come from that rerun
(PLATE_KICK_BITS=6, band 59).

The loop moved fine within 29 to 31 at tt, 62 to 64 at ss and 64 to 66 at ff in the
transistor runs, so away from a carry it toggles bits 0 and 1. Bit 2 stands for the
low bits with some margin, and bit 6, the MSB, changes with every other bit at each
step across 63 and 64. The yardstick is a tenth of the phase that one fine step moves in a cycle, which is
the bit's measured phase a cycle while off over its weight.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 12

   * - Figure
     - Corner
     - off high, on high
     - off high, on low
     - off low, on high
     - off low, on low
   * - bit 2 kick (ps)
     - tt
     - +0.000
     - -0.109
     - -0.141
     - -0.016
   * - bit 6 kick (ps)
     - tt
     - -0.133
     - -2.659
     - -2.905
     - -0.361
   * - bit 2 kick (ps)
     - ss
     - -0.033
     - -0.226
     - -0.210
     - -0.030
   * - bit 6 kick (ps)
     - ss
     - -0.608
     - -4.510
     - -4.351
     - -0.435

.. list-table::
   :header-rows: 1
   :widths: 10 20 20 22 22

   * - Corner
     - bit 2 phase a cycle (ps)
     - bit 6 phase a cycle (ps)
     - tenth of a step (fs)
     - plate after 40 ns off high / low (V)
   * - tt
     - 0.270
     - 4.461
     - 6.8 (bit 2), 7.0 (bit 6)
     - 0.615 / 0.18 to 0.19
   * - ss
     - 0.377
     - 6.167
     - 9.4 (bit 2), 9.6 (bit 6)
     - 0.543 / 0.19

Every kick moves the phase ahead, because the shared charge pulls ring1 towards the
middle of its swing, whichever way it flows. A bit that comes on at the other level
from the one it went off at kicks by 16 to 24 tenths of a step for bit 2 and by about
380 to 470 for the MSB. A bit that goes off and comes on at the same level shares little
charge, but at ss the plate loses about 20 mV in 40 ns, and the MSB kicks by 0.13 ps
at tt and 0.61 ps at ss. Every case but bit 2 going off and on with ring1 high at tt passes a tenth of a
step, so the charge kick is not negligible against the fine step.

Without the retime, the filter updates fine a fixed time after each REF edge in lock,
and REF is locked to FB, so each switch changes at nearly the same point of the ring
cycle and a toggled plate comes back to the voltage it left. Where that point lies was
not measured, and the transistor runs gave dco_gain_ratio 1.050, 1.065 and 1.074 at
tt, ss and ff with fine crossing 63 and 64. During acquisition the switching instant
moves through the cycle and the kicks are as in the table.

Retimed fine switches
---------------------

Each fine line passes through a kit inverter (INVx1_ASAP7_75t_R) and a kit flip-flop
(DFFHQNx1_ASAP7_75t_R) in the dco, and the flip-flop's inverted output drives the
switch's gate, so a code reaches the switches only at a clock edge of the DCO itself.
The clock is ring3 through a sense pair of the size of ring1's output sense pair
(6 fins each). The registers load when ring3 falls, a sixth of a cycle before ring1
rises, and each switch moves one flip-flop delay later, inside ring1's high
half-cycle at every corner. A toggled plate therefore goes off and comes back at the
same point of the cycle and near ring1's high level, where an off plate also settles.
Clocked from out, the same registers moved the switches on ring1's falling edge at
ss (Design failures, Fine switch clocked from out).

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22

   * - Corner
     - bit 6 gate after ring1's rise, clocked from out (ps)
     - bit 6 gate after ring1's rise, clocked from ring3 (ps)
     - ring1's fall after its rise (ps)
   * - tt
     - 90 to 102
     - 41 to 42
     - 123
   * - ss
     - 116 to 141
     - 62 to 68
     - 121
   * - ff
     - 67 to 74
     - 22 to 23
     - 125

Both columns come from design runs of a 7 ns deck of the dco with outbuf, the three
dividers and 5.5 fF on out, at each corner's lock band (39, 59 and 8) and fine 59,
with bit 6's line toggled every 0.52 ns. Times are between crossings of vdd/2, and the
ranges cover the gate rising and falling. In the starved ring, ring1 is closer to a
sine than to a square and peaks 65 to 72 ps after its rising crossing, so the switch
moves near the peak at ss, on the upper part of the rise at ff (0.50 V of a 0.635 V
peak) and between the two at tt. The lighter gate of bit 2 moves 7 to 20 ps earlier.

The plateau at which a line changes now only picks the cycle in which the switch
moves, and ``make plate-kick`` runs one case for each bit, off and on again at ring1's
high plateau. The kick defined above then contains the bit's load on the part of
ring1's rise that follows the switch, because the switch can move before ring2's next
edge. That share depends only on the switching point and returns with the opposite
sign when the bit goes off again, so the bench also prints the toggle kick: the phase
after the bit comes on, less the phase before it went off and less the cycles off
times the bit's phase a cycle, fitted by least squares over the off time. The toggle
kick is what a bit switched off and on leaves behind, which is the charge shared.

.. list-table::
   :header-rows: 1
   :widths: 8 6 14 14 12 12 14

   * - Corner
     - Bit
     - gate after ring1's rise, off / on (ps)
     - plate / ring1 at the switch (V)
     - kick (ps)
     - toggle kick (ps)
     - tenth of a step (fs)
   * - tt
     - 2
     - 30.8 / 29.1
     - 0.485 / 0.499
     - -0.133
     - +0.011
     - 6.8
   * - tt
     - 6
     - 41.1 / 42.4
     - 0.520 / 0.558
     - -0.255
     - -0.284
     - 7.0
   * - ss
     - 2
     - 48.2 / 48.0
     - 0.517 / 0.542
     - -0.018
     - -0.007
     - 9.4
   * - ss
     - 6
     - 62.3 / 68.1
     - 0.543 / 0.583
     - -0.607
     - -0.469
     - 9.6
   * - ff
     - 2
     - 15.1 / 13.4
     - 0.444 / 0.451
     - -0.071
     - -0.003
     - 4.3
   * - ff
     - 6
     - 22.6 / 22.1
     - 0.469 / 0.504
     - -1.372
     - -0.158
     - 4.5

The figures come from ``make plate-kick`` (benches/dco/plate_kick.sh, 40 ns off) on
the working tree on top of ebb606c, at tt and ss with the bench's own band search
(bands 39 and 59), and at ff with PLATE_KICK_BAND=8 and PLATE_KICK_BITS="6 2". The phase
of the switched ring over the 8 cycles spread by 2 to 19 fs. The toggle kick of bit 2
lies within that spread and within two tenths of a step at every corner, so the retime
leaves the low bits at the level of the numerical error. The MSB's toggle kick is
-0.28 ps at tt, -0.47 ps at ss and -0.16 ps at ff, some 40, 50 and 35 tenths of a
step, against 0.13 and 0.61 ps at tt and ss when it went off and on at ring1's high
plateau without the retime and 2.7 to 4.5 ps when the levels differed. When the MSB
comes back, its plate sits 35 to 40 mV under ring1, and that charge is what remains.
At ff the switch moves on ring1's rise, and the kick without the toggle's correction
reads -1.37 ps, almost all of it the load's share of that rise. The kick is now the
same every time a bit toggles, but it is not under a tenth of a step, so the loop
model carries it.

The loop model gives the DCO the toggle kick of each bit when its switch closes
(dco_kick_0_s to dco_kick_6_s in the model's parameter files). Bits 2 and 6 take the
figures above, bits 0 and 1 those of bit 2 and bits 3 to 5 those of bit 6, each scaled
by its weight. An opening switch is given no kick in the model, because the toggle kick
already holds the whole pair.

The registers add seven flip-flops, seven inverters and the clock's sense pair to the
dco, and their power is part of the dco's supply current. A design run of the dco
bench at tt on the same tree read dco_power_mw 1.868 at band 39 and fine 31,
fine_step_mhz 1.127, band_step_mhz 79.48, a range of 2.2016 to 7.0793 GHz and
overlap_min 0.419, and found every band at its first try up to 7.08 GHz. Its sweep
took 776 CPU seconds, where the dco bench without the registers took 332 in the CI
run of cf68639. The transistor run of the lock bench at ss on the same tree
(LOCK_RUNS=transistor) locked at band 59 with fine moving between 65 and 66, read
counts 5 and 6 from the first sample, and gave dco_gain_ratio 1.159, power_mw 2.688,
spur_dbc -52.2 and duty_pct 46.8 (transistor run 898 CPU seconds). These runs also
carry the wire loads added to the same tree, so their differences from the CI run of
cf68639 are not the registers' alone. The dco bench was not run at ss or ff, and the
lock bench not at tt or ff, with the registers.

Under uic the kit flip-flops come up holding the complement of their code until the
first retime edge, some 0.3 ns into a run, so the off plates that a deck starts at
0.78 vdd meet ring1 for that time and are released at the retime point near ring1's
high level.

No dummy switch takes up the charge of the gate edge, so the kicks above include it.
