Wire loads
==========

No analog block is drawn on ASAP7, so the layout of the IP is represented by its wire
loads. Every local net of a block carries 0.15 fF. The long nets between and along the
blocks carry named capacitors (``Cwire_<net>``) in the parent subcircuits, sized from
the floorplan below. Every one of them is scaled by cap_scale, and those on the
converter, the DLLs and their clocks also by wire_scale, so that the rows run with
wire_scale 2 and ``make lock-wire2x`` see the long wires doubled.

Floorplan
---------

The floorplan exists on paper only. Block outlines come from the fin counts and
capacitor values of the schematic netlists at the pitches of the kit:

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Quantity
     - Value
     - Source
   * - fin pitch
     - 27 nm
     - ASAP7 PDK Design Rule Manual (release 1p7), section 3.3, rule FIN.S.1
   * - gate pitch
     - 54 nm
     - ASAP7 PDK Design Rule Manual, section 3.4, rule GATE.S.1
   * - M1 to M3 width and spacing
     - 18 nm, 18 nm
     - ASAP7 PDK Design Rule Manual, section 3.12, rules M1.W.1 and M1.S.1
   * - M4 and M5 width and track pitch
     - 24 nm, 48 nm
     - ASAP7 PDK Design Rule Manual, section 3.14, rules M4.W.1 and M4.AUX.2
   * - cell row
     - 270 nm
     - site of the 7.5-track library (54 nm by 270 nm) in its LEF abstract, 7.5 tracks of 36 nm

A row of the library holds three fins for each device in each half, as in its
inverters, so one fin takes a gate pitch by a third of half a row, 0.0024 um². A
further 30% is allowed for diffusion breaks, contacts and wells, which gives
0.0032 um² a fin. The capacitors are taken as finger capacitors on M1 to M5 at the
minimum pitch. With the coupling to one neighbour at minimum spacing from the table
below (about 0.08 fF/um on M1 to M3 and 0.09 fF/um on M4 and M5), one layer gives 2.0
to 2.4 fF/um² and the five layers 10.9 fF/um², of which 10 fF/um² is used to allow for
the plate edges.

One delay cell (584 fins, 58 fF) comes to 7.6 um² and is drawn as a tile of 3.56 um by
2.16 um (eight library rows). The pump capacitors take most of the area, so both pumps
sit in a column on the left, and the delay cells run in rows from it. The slow chain
and the fast chain lie in rows A and C from x = 60.5 um, with the arbiter row B between
them, so that every arbiter sits between its two taps. Row B (three library rows) also
holds the capture register and its output inverters, one flip-flop under each slow cell,
and the dummy arbiters of both DLL lines. The dither block sits in row A just ahead of
the slow chain.

Each DLL line is folded into two rows (DLL1 into rows A2 and A, DLL2 into rows C and
C2), so that its clock buffer, its first cell, its last cell and its detector meet at
the left end. A straight line would put a wire of the line's length between the first
cell and the detector, and at the resistance of minimum-width M2 (46 ohm/um in the
platform's layer settings) that wire would delay the detector's reference by about 5 ps
on DLL2 and 2.5 ps on DLL1, which the lock would add to each line's delay. The netlists
carry capacitance only, so that delay would not be simulated. A straight line also raised
the idle static errors in the tdc bench (see Straight DLL lines in the design failures).

Positions are the lower-left corners of the outlines, with x to the right and y up. The
rows lie at y = 32.34 um (C2), 34.5 um (C), 36.66 um (B), 37.47 um (A) and 39.63 um (A2).

.. list-table::
   :header-rows: 1
   :widths: 22 34 10 10 12 12

   * - Block
     - Contents
     - x (um)
     - y (um)
     - Width (um)
     - Height (um)
   * - DLL2 pump
     - dll_cp and Cextra of dll2, 12.6 pF
     - 0
     - 0
     - 39
     - 32.34
   * - DLL1 pump
     - dll_cp of dll1, 9.0 pF
     - 0
     - 41.79
     - 39
     - 24
   * - bias
     - bias
     - 35
     - 34.5
     - 4
     - 5.13
   * - DLL2 buffer and detector
     - clock inverters in row C, dll_pd and lock gates in row C2
     - 39
     - 32.34
     - 3.2
     - 4.32
   * - DLL2 line
     - cells 1 to 4 along row C, cells 5 to 8 back along row C2
     - 42.2
     - 32.34
     - 14.24
     - 4.32
   * - DLL1 buffer and lock gates
     - clock inverters in row A2, lock gates in row A
     - 39
     - 37.47
     - 3.2
     - 4.32
   * - DLL1 line and detector
     - cells 1 to 3 along row A2, cells 4 and 5 back along row A, dll_pd in row A beside cell 5
     - 42.2
     - 37.47
     - 10.68
     - 4.32
   * - arbiter row
     - 13 dummy arbiters, 12 arbiters, capture register, row B
     - 42.2
     - 36.66
     - 65.8
     - 0.81
   * - dither
     - dither, row A
     - 53
     - 37.47
     - 7.5
     - 2.16
   * - slow chain
     - 13 delay cells, row A
     - 60.5
     - 37.47
     - 46.3
     - 2.16
   * - capture clock
     - three kit inverters at the end of the slow chain
     - 106.8
     - 37.47
     - 1.2
     - 2.16
   * - fast chain
     - 13 delay cells, row C
     - 60.5
     - 34.5
     - 46.3
     - 2.16
   * - div4
     - div4
     - 39.5
     - 28
     - 2
     - 2
   * - div6
     - div6
     - 42
     - 28
     - 3
     - 2.5
   * - outbuf
     - outbuf
     - 54
     - 28
     - 2
     - 2
   * - div_n
     - div_n
     - 61
     - 28
     - 3
     - 3
   * - DCO
     - dco, 1.9 pF and 9080 fins
     - 46
     - 12
     - 15
     - 15
   * - txpll_ctrl
     - synthesised logic, outline assumed
     - 39
     - 41.79
     - 69
     - 24

The outline is 108 um by 66 um, and the area that no block takes holds supply
decoupling. The pump outlines follow their capacitors, but the wire lengths do not
depend on them, because the rows start at the edge of the pump column. The dividers sit
between the DCO and the rows, div4 and div6 under the DLL clock buffers and div_n under
the start of the fast chain. The logic sits above the rows, next to the dither block and
the capture register, so that REF and the code lines stay short. The band and fine lines
are static while the converter runs, and they take the longer way down to the DCO, over
the dither block. The logic outline is an assumption, because the flow has not placed it
yet.

Capacitance per micrometre
--------------------------

The design rule manual gives widths and spacings but no thickness or capacitance, and
the kit's KLayout technology file has no layer stack. The capacitance is therefore
taken from the OpenRCX extraction rules of the ASAP7 platform in OpenROAD-flow-scripts
(Extraction Rules for OpenRCX, tables Metal 2 OVER 1 UNDER 3, Metal 3 OVER 2 UNDER 4,
Metal 4 OVER 3 UNDER 5 and Metal 5 OVER 4 UNDER 6). Their first row is a wire of minimum
width with metal below and above and neighbours at minimum spacing. Each wire is taken
with a neighbour on both sides, as in dense routing or between shields, and every
neighbour counts to ground.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Layer
     - Width, spacing (nm)
     - Ground (fF/um)
     - Each neighbour (fF/um)
     - Total (fF/um)
   * - M2
     - 18, 18
     - 0.033
     - 0.081
     - 0.196
   * - M3
     - 18, 18
     - 0.039
     - 0.081
     - 0.202
   * - M4
     - 24, 24
     - 0.038
     - 0.093
     - 0.224
   * - M5
     - 24, 24
     - 0.036
     - 0.095
     - 0.227

The same platform's layer settings for routed designs (0.185 fF/um on M2, 0.189 fF/um
on M4) lie close to these figures.

Long nets
---------

Lengths run pin to pin along Manhattan routes on the floorplan. A net that runs through
several subcircuits carries each part in the subcircuit where that part of the wire
runs. Capacitances are at cap_scale and wire_scale 1.

.. list-table::
   :header-rows: 1
   :widths: 12 20 24 8 7 8 8 13

   * - Net
     - From
     - To
     - Length (um)
     - Layer
     - fF/um
     - C (fF)
     - Carried by
   * - vbn1, vbp1
     - DLL1 pump
     - along the folded DLL1 line
     - 24.2
     - M2
     - 0.196
     - 4.7 each
     - dll1, Cwire_vbn and Cwire_vbp
   * - vbn1, vbp1
     - end of the DLL1 line
     - through the dither block
     - 7.6
     - M2
     - 0.196
     - 1.5 each
     - txpll, Cwire_vbn1 and Cwire_vbp1
   * - vbn1, vbp1
     - first slow cell
     - thirteenth slow cell
     - 46.3
     - M2
     - 0.196
     - 9.1 each
     - vdl_tdc, Cwire_vbn1 and Cwire_vbp1
   * - vbn2, vbp2
     - DLL2 pump
     - along the folded DLL2 line
     - 34.8
     - M2
     - 0.196
     - 6.8 each
     - dll2, Cwire_vbn and Cwire_vbp
   * - vbn2, vbp2
     - end of the DLL2 line
     - first fast cell
     - 4.1
     - M2
     - 0.196
     - 0.8 each
     - txpll, Cwire_vbn2 and Cwire_vbp2
   * - vbn2, vbp2
     - first fast cell
     - thirteenth fast cell
     - 46.3
     - M2
     - 0.196
     - 9.1 each
     - vdl_tdc, Cwire_vbn2 and Cwire_vbp2
   * - ref
     - txpll_ctrl edge
     - dither input
     - 3.8
     - M5
     - 0.227
     - 0.86
     - txpll, Cwire_ref
   * - start
     - dither output at the block edge
     - first slow cell
     - 1.8
     - M2
     - 0.196
     - 0.35
     - vdl_tdc, Cwire_start
   * - fb
     - div_n
     - fast chain edge
     - 5.5
     - M5
     - 0.227
     - 1.2
     - txpll, Cwire_fb
   * - stop
     - fast chain edge
     - first fast cell
     - 1.8
     - M2
     - 0.196
     - 0.35
     - vdl_tdc, Cwire_stop
   * - clk_cnt
     - div4
     - DLL1 clock buffer and txpll_ctrl
     - 11.8
     - M5
     - 0.227
     - 2.7
     - txpll, Cwire_clk_cnt
   * - clk6
     - div6
     - DLL2 clock buffer
     - 6.4
     - M5
     - 0.227
     - 1.5
     - txpll, Cwire_clk6
   * - line (DLL1)
     - DLL1 clock buffer
     - first cell and detector
     - 2.2
     - M3
     - 0.202
     - 0.44
     - dll1, Cwire_line
   * - line (DLL2)
     - DLL2 clock buffer
     - first cell and detector
     - 2.2
     - M3
     - 0.202
     - 0.44
     - dll2, Cwire_line
   * - clock1
     - capture clock inverters
     - flip-flops under slow cells 1 to 6
     - 45.1
     - M2
     - 0.196
     - 8.8
     - vdl_tdc, Cwire_clock1
   * - clock2
     - capture clock inverters
     - flip-flops under slow cells 7 to 12
     - 23.8
     - M2
     - 0.196
     - 4.7
     - vdl_tdc, Cwire_clock2
   * - dco_out
     - DCO output buffer
     - div4, div6, outbuf and div_n
     - 24.5
     - M4
     - 0.224
     - 5.5
     - txpll, Cwire_dco_out
   * - band0 to band5, fine0 to fine6
     - txpll_ctrl
     - DCO edge
     - 18.8 each
     - M5
     - 0.227
     - 4.3 each
     - txpll, Cwire_band0 to Cwire_fine6
   * - code0 to code11
     - output inverter of each flip-flop
     - txpll_ctrl
     - 5.3 each
     - M5
     - 0.227
     - 1.2 each
     - txpll, Cwire_code0 to Cwire_code11

In all, the named capacitors add 161 fF at wire_scale 1: 86.7 fF in txpll, 50.6 fF in
vdl_tdc, 9.8 fF in dll1 and 14.0 fF in dll2. From its pump to its last cell, vbn1 and
vbp1 each carry 15.3 fF and vbn2 and vbp2 16.7 fF. Of the total, 100 fF is scaled by
wire_scale: every wire on the bias lines, on REF, start and FB, on the DLL clocks and
lines, and on the converter's capture clock and code outputs. The DCO output and its
band and fine lines take cap_scale alone. The named capacitors replace the 0.15 fF
loads that those nets carried before, and the local loads of local nets stay as they
were.

The estimate leaves out wire resistance, coupling between neighbouring signal wires, and
the vias and pins at each end. The longest signal wire, the capture clock of flip-flops
1 to 6, has about 9 ps of distributed RC delay, which only moves the capture instant.

Design runs
-----------

The tdc and dco benches were run at tt on the schematic netlists with and without the
named capacitors, everything else alike. Both tdc runs took N = 16 with the DLLs started
near lock (TDC_FROM_RESET=0), because the run from reset without the capacitors stopped
at the bench's fit of the settling ratio before the converter fired. The dco bench
builds its own load around the oscillator, so its run with the wires had the dco_out,
FB, clock, band and fine capacitors of txpll added to its deck, as its deck now carries
them (see Partial decks).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Without
     - With
   * - TDC step while the converter fires (ps)
     - 13.070
     - 13.058
   * - TDC step idle (ps)
     - 12.552
     - 12.575
   * - static errors idle, delta1 / delta2 (ps)
     - +1.24 / +1.57
     - +1.33 / +1.53
   * - static errors while the converter fires (ps)
     - +1.18 / +0.81
     - +1.28 / +0.74
   * - bias swing, vbn1 / vbp1 / vbn2 / vbp2 (mV)
     - 1.92 / 1.40 / 1.26 / 1.60
     - 1.90 / 1.39 / 1.25 / 1.60
   * - lock from reset, DLL1 / DLL2 (ns)
     - 23.8 / 16.8
     - 23.9 / 16.9
   * - static errors idle after the lock from reset (ps)
     - +1.39 / +1.35
     - +1.40 / +1.39
   * - lowest / highest DCO frequency (GHz)
     - 2.204 / 7.084
     - 2.202 / 7.086
   * - least band overlap (band)
     - 0.406
     - 0.425
   * - fine step near 4 GHz (MHz a code)
     - 1.078
     - 1.095
   * - band step near 4 GHz (MHz)
     - 75.4
     - 75.9

The wires move the step by less than 0.03 ps and the static errors by at most 0.1 ps.
The largest change is in the DCO, where the heavier output and control lines raise the
fine step by 1.6% and the least band overlap by 0.02 of a band.

Partial decks
-------------

Most benches do not run the whole of txpll. They run an oscillator alone, the DLL lines
with forced control voltages, the pumps alone, the chains or the dither block, each
with the blocks that it needs. Every such deck carries the wires of txpll on the nets
that it keeps, as named capacitors with the same values and scaling, and a deck in
which a pump stands in for a whole DLL or two cells for the converter also carries the
wires of the block that it leaves out (15.3 fF on vbn1 and vbp1, 16.7 fF on vbn2 and
vbp2 from the pump to the last chain cell), and dll2's 3.6 pF Cextra on vbn2. Nets
driven by an ideal source carry none, because a capacitor there changes nothing. The
decks that leave the converter out do not carry the gate load of its 26 cells on the
bias lines.

Design runs at tt with and without the partial decks' wires, on the same tree
otherwise, moved these figures most:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Without
     - With
   * - divider delay of the lock bench's oscillator run (ps)
     - 67.7
     - 75.8
   * - first FB edge after the divider's release (ns)
     - 4.882
     - 4.895
   * - REF to FB time in the settling run's first cycle (ps)
     - 326.24
     - 327.70
   * - dither levels, worst error against a quarter step (%)
     - 1.018
     - 1.229
   * - TDC INL, worst of 16 seeds (LSB)
     - 0.987
     - 0.976
   * - model bench's chain step on held biases, N = 15 / 16 / 17 (ps)
     - 13.53 / 12.66 / 11.91
     - 13.43 / 12.50 / 11.92

The divider delay grows with the load of dco_out and FB, and the lock bench places REF
from it, so it moves the lock lag but no row. The model bench's chain steps at N = 16
and 17 without the wires came from runs repeated at a finer step, so part of their
change is numerical.


Lock at twice the wire load
---------------------------

``make lock-wire2x`` runs the lock bench at tt, ss and ff with wire_scale 2, each corner
in its own folder. The figures below come from its run at revision f4dcca3, with the
fine switches retimed and the model's TDC taken from the settling run's own converter,
on the schematic netlists, with the settling run's figures from its behavioural
oscillator and the model's from the loop model. Its first run, at revision df833e9,
read count 12 in every sample of the ss transistor run, because the divider was
released next to an oscillator edge (design failure notes, Divider released next to an
oscillator edge).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - REF to FB peak to peak, last 32 cycles (ps)
     - 9.19
     - 11.86
     - 8.58
     - at most 37.5
   * - mean frequency error, last 32 cycles (ppm)
     - 70.9
     - 74.0
     - 49.5
     - at most 300
   * - model against the settling run (%)
     - 4.35
     - 2.99
     - 7.38
     - at most 20
   * - supply power of the analog blocks (mW)
     - 3.35
     - 2.71
     - 4.21
     - at most 15 at tt
   * - reference spur (dBc)
     - -76.1
     - -45.5
     - -56.8
     - at most -35 at ss
   * - duty cycle at the buffer output (%)
     - 48.6
     - 46.8
     - 50.1
     - 45 to 55 (stretch)
   * - DCO gain in the loop against the fit
     - 0.990
     - 1.111
     - 0.939
     - 0.8 to 1.25
   * - first captured count of the transistor run
     - 5
     - 7
     - 6
     - 4 to 7
   * - CPU seconds, characterisation / settling / transistor
     - 315 / 962 / 1035
     - 296 / 774 / 976
     - 405 / 1117 / 1913
     -

Every figure meets its limit. The run at revision 557539f, before the retimed switches,
met every figure but one. At ss the model's peak phase move after the 60 ps step
(59.1 ps) fell 22.8% short of the settling run's (76.5 ps), while the rise times agreed
within 3.5%. The model then took its TDC from the typed-in parameters of the ss corner,
whose arbiter offset of zero placed the model's 5/6 edge about one step late, so its
final lag and its peak move came out short.

The lock bench's model now takes its TDC step, offset and transition errors from the
settling run's own converter: a chains run on idle pumps at that run's control
voltages, corner and wire loads. A design run of the lock bench at ss with doubled
wires, before the retimed switches, read 3.20% (rise times 66.38 and 64.26 ns, peak phase moves
76.53 and 74.34 ps, the model's final lag 57.6 ps against 56.6 ps). With the measured
gain alone the model read 20.9%, and with the measured offset alone 3.0%. The chains
run adds 43 to 106 CPU seconds to each lock run.
