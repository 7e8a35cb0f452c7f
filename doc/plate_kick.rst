Fine and band plates
====================

Each band and fine capacitor of the DCO hangs on its ring node through a pmos switch
(spice/dco.sp). A bit that is off leaves its plate floating behind the open switch,
and the voltage that the plate holds sets the charge it shares with the ring when the
bit comes on again. The figures below come from ngspice runs of the schematic netlist
at revision ebb606c, not from the loop model.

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
fine code 59, with every fine line driven by a kit inverter and registered in
fine_retime as in the top. One
oscillator holds its code. The other turns one bit off at the middle of a ring1
plateau and on again at the middle of a plateau 40 ns later, so four runs cover a bit
going off and coming on with ring1 high or low. The kick is the phase of the switched
ring against the held one, taken on ring2's edges 3 to 11 cycles after the bit comes on,
less that phase at ring2's last edge before. The bit's load acts on ring1's edges and,
through their slope, on ring2's next edge, which falls before the middle of the ring1
plateau, so with no charge shared the kick is zero. The phase of the switched ring
over those 8 cycles spreads by 10 to 23 fs, which bounds the numerical error of a
kick. The figures come from ``make plate-kick`` at revision ebb606c with this
bench, at tt and ss, when the fine lines had no registers and each switch followed its
inverter. The MSB's first runs at ss stopped the bench, because the held
ring's run ended before the edges that the kick needs. The bench now lengthens those
runs by the phase gained while the bit was off, and the MSB's figures at ss come from
that rerun (PLATE_KICK_BITS=6, band 59).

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

In lock the filter updates fine a fixed time after each REF edge, and REF is locked to
FB, so each switch changes at nearly the same point of the ring cycle and a toggled
plate comes back to the voltage it left. Where that point lies was not measured, and
the transistor runs gave dco_gain_ratio 1.050, 1.065 and 1.074 at tt, ss and ff with
fine crossing 63 and 64. During acquisition the switching instant moves through the
cycle and the kicks are as in the table.

Retimed switches
----------------

Each fine line reaches its switch through a kit inverter and a kit flip-flop
(DFFHQNx1_ASAP7_75t_R) in fine_retime, which txpll places between the fine lines of
txpll_ctrl and the fine inputs of the dco. The registers are clocked by the dco's
fine_clock output, a sense pair on ring3, so they take the code when ring3 falls, a
sixth of a cycle before ring1 rises. Every switch then moves 22 to 68 ps after ring1's
rise at tt, ss and ff, and a toggled plate leaves and rejoins the ring at the same point
of ring1's high half-cycle. Clocked from the oscillator's output instead, the switches
moved on ring1's falling edge at ss (design failure notes, Fine switch clocked from out).

.. list-table::
   :header-rows: 1
   :widths: 18 14 40

   * - Port
     - Direction
     - Function
   * - fine0 to fine6
     - in
     - fine code from txpll_ctrl
   * - clock
     - in
     - fine_clock of the dco, rising when ring3 falls
   * - gate0 to gate6
     - out
     - switch gates of the fine bank, registered fine code

Decks that hold the ring nodes or set fine without a clock edge instantiate the dco
alone and load fine_clock with 4 fF × cap_scale, the seven clock pins (0.47 fF each at
tt) and their wire. These are the dco bench's sweep, the model bench's oscillator, ISF,
divider and noise decks, and the lock bench's band search. A held-node .noise finds no
operating point with the flip-flops in the deck (design failure notes, Retimed fine
switches), and the dco bench's sweep took 776 CPU seconds with them against 332. The
lock bench's fit, preset and transistor runs and this bench carry the registers, so
that the preset run starts the ring as the transistor run does. The registers start in
no known state, so those decks start every fine plate just under ring1's high level,
where the first clock edge closes the on switches and opens the others.

In design runs of an extended version of this bench with the same registers, which
measured the kick of a whole toggle from the gate edge, the toggle kick of bit 2 fell
within the numerical spread at tt, ss and ff (+0.011, -0.007 and -0.003 ps), and that
of bit 6 read -0.284, -0.469 and -0.158 ps, still 35 to 50 tenths of a step, because its
plate comes back 35 to 40 mV under ring1. The loop model does not carry this kick.

Design runs of the lock bench with the registers in fine_retime (LOCK_RUNS=transistor,
so with no settling run) gave the figures below from the transistor run. At tt the loop
moved fine between 31 and 33, across the carry into bit 5, at ss it held fine at 65 and
66 and at ff at 66 and 67, so neither crossed the MSB carry.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 12 12 12 18

   * - Corner
     - fine preset
     - dco_gain_ratio
     - spur (dBc)
     - power (mW)
     - duty (%)
     - transistor run (CPU s)
   * - tt
     - 32
     - 0.993
     - -75.9
     - 3.33
     - 48.6
     - 1151
   * - ss
     - 65
     - 1.173
     - -50.5
     - 2.69
     - 46.8
     - 1077
   * - ff
     - 68
     - 0.915
     - -53.5
     - 4.20
     - 50.1
     - 2049
A half-size pmos dummy on the ring side of each switch, driven from the inverse of its
gate, would take up the charge of the gate edge and was not tried.
