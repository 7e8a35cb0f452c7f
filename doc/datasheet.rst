txpll datasheet
===============

Design
------

The txpll is the transmit clock of the serial-link macro on the ASAP7 test chip. It is an
integer-N all-digital PLL that multiplies a 250 MHz reference by 15, 16 or 17 (3.75, 4.0
and 4.25 GHz) and drives the half-rate serializer through an inverter buffer into 5 fF.
The oscillator is a three-stage stacked ring with 64 binary capacitor bands on every node
and a 7-bit fine bank on one node.

The phase detector is a Vernier time-to-digital converter of two 12-stage chains of
current-starved cells. The chains are replicas of the cells of two delay-locked loops
and take their biases. DLL1 locks five cells to one period of DCO/4 and DLL2 locks eight
cells to one period of DCO/6, so the step of the converter is one twentieth of the DCO
period (12.5 ps at 4 GHz) at every corner. The converter's gain is then fixed at 20 codes a
DCO cycle, and only the DCO gain is calibrated. REF starts the slow chain through a
four-level dither delay, and FB (DCO/N) stops the fast chain. The thermometer code counts
the stages in which FB has caught up with REF.

The control logic, txpll_ctrl, runs from the reference clock. It searches the band by
counting DCO/4, calibrates the DCO gain and sets the filter gains and the fine preset from
it, waits for both DLLs, closes the loop and watches for loss of lock. Its PI filter
regulates the edge between codes 5 and 6, with a subtractive dither of four levels a quarter
step apart, and drives the fine code through a first-order sigma-delta modulator. In lock
the band follows drift when the fine code passes 16 or 112. The sequence, the filter and
the band follower are described with the registers below.

The design is pre-layout, on the ASAP7 predictive FinFET models. Every analog block is a
hand-written SPICE subcircuit, and the logic is SystemVerilog. No analog block is drawn, so
the netlists carry the estimated capacitance of the long wires from a floorplan on paper
(doc/wire_loads.rst). Every figure of this datasheet comes from the schematic with these
wire loads or from the C++ loop model fed by schematic runs at the same corner, and each
one says which.

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - dco
     - three-stage ring, 64 bands, 7-bit fine bank, about 70 fine codes a band at every corner
   * - outbuf
     - inverter chain into 5 fF
   * - div_n
     - TSPC /3 /4 prescaler and counter, /15 /16 /17, FB on the Nth edge after div_rst falls
   * - div4, div6
     - self-starting TSPC dividers that clock DLL1 and DLL2 (div4 also clocks the counter)
   * - dll1, dll2
     - 5 and 8 delay cells with dummy arbiters, phase detector with lock flag, charge pump
   * - vdl_tdc
     - two 12-cell chains, 12 arbiters, capture register of kit flip-flops
   * - dither
     - four delay levels a quarter step apart between REF and the converter's start input
   * - bias
     - reference currents of both pumps
   * - txpll_ctrl
     - sequencer, DCO/4 counter, calibration, PI filter, modulator, lock detector, band
       follower, dither LFSR, APB register block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 46

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - tt
     - typical
     - 0.700
     - 25
     - nominal
   * - ss
     - slow
     - 0.665
     - 105
     - resistors and capacitors 1.2 times nominal
   * - ff
     - fast
     - 0.735
     - -20
     - resistors and capacitors 0.8 times nominal

Every row is also run with the long wires of the converter, the DLLs and their clocks
doubled (2x). The reference is 250 MHz, and the output load is 5 fF. Every figure is for a
noiseless supply. The ring runs from vdd without regulation, so ripple on vdd at the
reference frequency adds to the reference spur, and supply noise adds to the jitter;
neither is in these figures.

Ports
-----

The analog top level is the subcircuit txpll (spice/txpll.sp).

.. list-table:: Ports of txpll
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 0.7 V supply and ground
   * - ref
     - in
     - 250 MHz reference, start input of the converter through the dither delay
   * - sel0, sel1
     - in
     - division ratio of div_n (sel from txpll_ctrl)
   * - div_rst
     - in
     - holds div_n in reset, FB realigns to REF when it falls
   * - dll_rst
     - in
     - holds both DLLs at minimum delay
   * - dither0, dither1
     - in
     - dither level 0 to 3
   * - band0 to band5
     - in
     - band code
   * - fine0 to fine6
     - in
     - fine code
   * - code0 to code11
     - out
     - thermometer code of the capture register
   * - lock1, lock2
     - out
     - lock flags of DLL1 and DLL2 (dll_lock of txpll_ctrl)
   * - clk_cnt
     - out
     - DCO/4, counted by txpll_ctrl
   * - clk_out
     - out
     - output clock into 5 fF

.. list-table:: Ports of txpll_ctrl
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 250 MHz reference, clocks the logic and the APB port
   * - clk_cnt
     - in
     - DCO/4, counted through a Gray-code crossing
   * - rst_n
     - in
     - asynchronous reset, low active
   * - code[11:0]
     - in
     - converter code, sampled on the REF edge after the measurement
   * - dll_lock[1:0]
     - in
     - lock flags of DLL1 and DLL2
   * - s_apb_*
     - in and out
     - APB4 register port (psel, penable, pwrite, pprot, paddr[4:0], pwdata, pstrb, pready,
       prdata, pslverr)
   * - band[5:0], fine[6:0]
     - out
     - oscillator codes
   * - sel[1:0]
     - out
     - division ratio
   * - div_rst, dll_rst
     - out
     - resets of div_n and of both DLLs
   * - dither[1:0]
     - out
     - dither level, changed on each falling edge of clk_ref
   * - locked
     - out
     - the sequence is in its locked state

Registers
---------

The register map is generated by PeakRDL from rtl/txpll_regs.rdl (``make regs``), and
``make test`` fails when the generated files are stale. It is included here as generated,
in Markdown, from doc/registers.md. Every cycle count in it is in reference cycles.

.. include:: registers.md
   :literal:

Results
-------

The results come from the sign-off run of the revision named in each caption and in the
last column of the table below. Each figure comes from the schematic with the estimated
wire loads, or from the loop model fed by schematic runs at the same corner where the run
says model. None comes from an extracted layout. Closed-loop lock is shown by two runs
at every corner. The settling run has a behavioural oscillator and divider fitted to the
DCO runs at the corner, with the dither delay, the converter and the bias block on
transistors and the filter cosimulated in Icarus. The transistor run holds every analog
block on transistors for ten reference cycles, started in lock. Random jitter and phase
noise are estimates from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient.

Margins
~~~~~~~

Each row of the specification at each corner is listed with the long wires at their
estimate (1x) and doubled (2x). The margin is the distance to the nearer limit in the
row's unit, and a negative margin is unmet. The lock bench was not run with doubled wires
at this revision (make lock-wire2x), so its 2x column is empty, and the last such run, at
f4dcca3, is in doc/wire_loads.rst. The 2x figures of the dco bench are taken as 1x,
because only the divider outputs of that bench scale with wire load. Stretch rows gate nothing. The table is
written by ``make datasheet``.

.. margin table, generated by doc/margin_table.py --rst; do not edit by hand

.. |signoff run| replace:: CI run of 13a22a5
.. |lock wire2x run| replace:: no run of make lock-wire2x at this revision

.. list-table::
   :header-rows: 1
   :widths: 14 9 8 8 10 8 8 6 9 20

   * - Row
     - Corner
     - 1x
     - 2x
     - Limit
     - Margin 1x
     - Margin 2x
     - Unit
     - Status
     - Run
   * - dco_fmin
     - tt
     - 2.201
     - 2.201
     - at most 3.75
     - 1.549
     - 1.549
     - GHz
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_fmin
     - ss
     - 1.265
     - 1.265
     - at most 3.75
     - 2.485
     - 2.485
     - GHz
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_fmin
     - ff
     - 3.598
     - 3.598
     - at most 3.75
     - 0.1518
     - 0.1518
     - GHz
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_fmax
     - tt
     - 7.08
     - 7.08
     - at least 4.25
     - 2.83
     - 2.83
     - GHz
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_fmax
     - ss
     - 4.565
     - 4.565
     - at least 4.25
     - 0.3147
     - 0.3147
     - GHz
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_fmax
     - ff
     - 10.58
     - 10.58
     - at least 4.25
     - 6.326
     - 6.326
     - GHz
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_overlap
     - tt
     - 0.4253
     - 0.4253
     - at least 0.3333
     - 0.09203
     - 0.09203
     - band
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_overlap
     - ss
     - 0.4304
     - 0.4304
     - at least 0.3333
     - 0.09713
     - 0.09713
     - band
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - dco_overlap
     - ff
     - 0.4192
     - 0.4192
     - at least 0.3333
     - 0.08588
     - 0.08588
     - band
     - met
     - dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load
   * - tdc_step
     - tt, N = 15
     - 13.38
     - 13.36
     - 10.6 to 14.4
     - 1.016
     - 1.036
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - tt, N = 16
     - 12.46
     - 12.43
     - 10.6 to 14.4
     - 1.855
     - 1.832
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - tt, N = 17
     - 11.71
     - 11.76
     - 10.6 to 14.4
     - 1.112
     - 1.157
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - ss, N = 15
     - 13.54
     - 13.52
     - 10.6 to 14.4
     - 0.8552
     - 0.8755
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - ss, N = 16
     - 12.66
     - 12.63
     - 10.6 to 14.4
     - 1.738
     - 1.769
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - ss, N = 17
     - 11.86
     - 11.82
     - 10.6 to 14.4
     - 1.264
     - 1.221
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - ff, N = 15
     - 13.57
     - 13.54
     - 10.6 to 14.4
     - 0.8315
     - 0.8563
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - ff, N = 16
     - 12.49
     - 12.47
     - 10.6 to 14.4
     - 1.891
     - 1.871
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_step
     - ff, N = 17
     - 11.88
     - 11.85
     - 10.6 to 14.4
     - 1.281
     - 1.247
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - tdc_inl
     - tt
     - 0.964
     - 0.963
     - at most 2
     - 1.036
     - 1.037
     - LSB
     - met
     - tdc_mismatch bench, schematic, CI run of 13a22a5
   * - tdc_inl_stretch
     - tt
     - 0.964
     - 0.963
     - at most 1
     - 0.036
     - 0.037
     - LSB
     - met (stretch)
     - tdc_mismatch bench, schematic, CI run of 13a22a5
   * - loop_bw
     - tt
     - 5.7
     - 6.252
     - 4.5 to 7.5
     - 1.2
     - 1.248
     - MHz
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - loop_bw
     - ss
     - 5.667
     - 5.674
     - 4.5 to 7.5
     - 1.167
     - 1.174
     - MHz
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - loop_bw
     - ff
     - 6.385
     - 6.408
     - 4.5 to 7.5
     - 1.115
     - 1.092
     - MHz
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - loop_peaking
     - tt
     - 1.038
     - 1.021
     - at most 1.5
     - 0.4621
     - 0.4794
     - dB
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - loop_peaking
     - ss
     - 1.044
     - 1.073
     - at most 1.5
     - 0.456
     - 0.4269
     - dB
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - loop_peaking
     - ff
     - 1.021
     - 1.033
     - at most 1.5
     - 0.4785
     - 0.4674
     - dB
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - jitter
     - tt
     - 1.349
     - 1.355
     - at most 5
     - 3.651
     - 3.645
     - ps
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - jitter
     - ss
     - 1.441
     - 1.447
     - at most 5
     - 3.559
     - 3.553
     - ps
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - jitter
     - ff
     - 1.359
     - 1.357
     - at most 5
     - 3.641
     - 3.643
     - ps
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - jitter_stretch
     - tt
     - 1.349
     - 1.355
     - at most 3.5
     - 2.151
     - 2.145
     - ps
     - met (stretch)
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - jitter_stretch
     - ss
     - 1.441
     - 1.447
     - at most 3.5
     - 2.059
     - 2.053
     - ps
     - met (stretch)
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - jitter_stretch
     - ff
     - 1.359
     - 1.357
     - at most 3.5
     - 2.141
     - 2.143
     - ps
     - met (stretch)
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - cold_start
     - tt
     - 4.256
     - 4.256
     - at most 5
     - 0.744
     - 0.744
     - us
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - cold_start
     - ss
     - 4.256
     - 4.256
     - at most 5
     - 0.744
     - 0.744
     - us
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - cold_start
     - ff
     - 4.292
     - 4.276
     - at most 5
     - 0.708
     - 0.724
     - us
     - met
     - model bench, model fed by schematic runs, CI run of 13a22a5
   * - bringup
     - tt
     - 0
     - no figure
     - at most 0
     - 0
     - no figure
     - count
     - met
     - model bench, model fed by schematic runs, no 2x run
   * - bringup
     - ss
     - 0
     - no figure
     - at most 0
     - 0
     - no figure
     - count
     - met
     - model bench, model fed by schematic runs, no 2x run
   * - bringup
     - ff
     - 0
     - no figure
     - at most 0
     - 0
     - no figure
     - count
     - met
     - model bench, model fed by schematic runs, no 2x run
   * - lock_typical
     - tt
     - 10.2
     - no figure
     - at most 37.5
     - 27.3
     - no figure
     - ps
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - lock_corners
     - tt
     - 10.2
     - no figure
     - at most 37.5
     - 27.3
     - no figure
     - ps
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - lock_corners
     - ss
     - 7.626
     - no figure
     - at most 37.5
     - 29.87
     - no figure
     - ps
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - lock_corners
     - ff
     - 6.004
     - no figure
     - at most 37.5
     - 31.5
     - no figure
     - ps
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - lock_frequency
     - tt
     - 73
     - no figure
     - at most 300
     - 227
     - no figure
     - ppm
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - lock_frequency
     - ss
     - 53.28
     - no figure
     - at most 300
     - 246.7
     - no figure
     - ppm
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - lock_frequency
     - ff
     - 34.65
     - no figure
     - at most 300
     - 265.4
     - no figure
     - ppm
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - model_agreement
     - tt
     - 4.63
     - no figure
     - at most 20
     - 15.37
     - no figure
     - %
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - model_agreement
     - ss
     - 2.157
     - no figure
     - at most 20
     - 17.84
     - no figure
     - %
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - model_agreement
     - ff
     - 16.01
     - no figure
     - at most 20
     - 3.989
     - no figure
     - %
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - ref_spur
     - ss
     - -50.53
     - no figure
     - at most -35
     - 15.53
     - no figure
     - dBc
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - power
     - tt
     - 3.332
     - no figure
     - at most 15
     - 11.67
     - no figure
     - mW
     - met
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - duty_cycle
     - tt
     - 48.64
     - no figure
     - 45 to 55
     - 3.637
     - no figure
     - %
     - met (stretch)
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - duty_cycle
     - ss
     - 46.8
     - no figure
     - 45 to 55
     - 1.803
     - no figure
     - %
     - met (stretch)
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - duty_cycle
     - ff
     - 50.11
     - no figure
     - 45 to 55
     - 4.885
     - no figure
     - %
     - met (stretch)
     - lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision
   * - logic_bench
     - tt
     - 0
     - no figure
     - at most 0
     - 0
     - no figure
     - count
     - met
     - logic bench, model and Icarus, CI run of 13a22a5, no wire load in this run
   * - logic_reset
     - tt
     - 0
     - no figure
     - at most 0
     - 0
     - no figure
     - count
     - met
     - logic bench, model and Icarus, CI run of 13a22a5, no wire load in this run
   * - flow_violations
     - tt
     - 0
     - no figure
     - at most 0
     - 0
     - no figure
     - count
     - met
     - OpenROAD flow, CI run of 13a22a5, no wire load in this run
   * - flow_setup_slack
     - tt
     - 0.0079
     - no figure
     - at least 0
     - 0.0079
     - no figure
     - ns
     - met
     - OpenROAD flow, CI run of 13a22a5, no wire load in this run
   * - flow_hold_slack
     - tt
     - 0.023
     - no figure
     - at least 0
     - 0.023
     - no figure
     - ns
     - met
     - OpenROAD flow, CI run of 13a22a5, no wire load in this run
   * - logic_power
     - tt
     - 0.4783
     - no figure
     - at most 15
     - 14.52
     - no figure
     - mW
     - met
     - OpenROAD flow, CI run of 13a22a5, no wire load in this run
   * - dll_lock_flags
     - tt, N = 15
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - tt, N = 16
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - tt, N = 17
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - ss, N = 15
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - ss, N = 16
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - ss, N = 17
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - ff, N = 15
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - ff, N = 16
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - dll_lock_flags
     - ff, N = 17
     - 0
     - 0
     - at most 0
     - 0
     - 0
     - count
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - tt, N = 15
     - 441.6
     - 399.1
     - at least 0
     - 441.6
     - 399.1
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - tt, N = 16
     - 498.9
     - 520.1
     - at least 0
     - 498.9
     - 520.1
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - tt, N = 17
     - 346.6
     - 368.6
     - at least 0
     - 346.6
     - 368.6
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - ss, N = 15
     - 368.4
     - 292.4
     - at least 0
     - 368.4
     - 292.4
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - ss, N = 16
     - 543.8
     - 468.2
     - at least 0
     - 543.8
     - 468.2
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - ss, N = 17
     - 393.8
     - 430.6
     - at least 0
     - 393.8
     - 430.6
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - ff, N = 15
     - 487.4
     - 464.4
     - at least 0
     - 487.4
     - 464.4
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - ff, N = 16
     - 465.1
     - 476.3
     - at least 0
     - 465.1
     - 476.3
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5
   * - code_arrival
     - ff, N = 17
     - 313.3
     - 324.6
     - at least 0
     - 313.3
     - 324.6
     - ps
     - met
     - tdc bench, schematic, CI run of 13a22a5

.. end of margin table

Unmet and open items
~~~~~~~~~~~~~~~~~~~~

The rows and parts below are not met or not built yet, and each stands in the sign-off
pending list under the key given. Their figures come from the CI run of 13a22a5 unless the
item names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Key
     - Figure
     - Status
   * - tdc_bias_pull
     - delta1 +2.28 ps at ff (N = 17), delta2 +3.89 ps at ff (N = 15)
       and -2.09 / -4.54 ps at ss (N = 17, wire loads doubled)
     - open. The DLL errors while the converter fires exceed the 2 and 3 ps budgets of the
       design plan at ss and ff. The TDC step meets its row at every corner.
   * - tdc_mismatch_bandwidth
     - up to 10.37 MHz over 16 seeds at tt (model on each seed's transitions)
     - open. The bandwidth follows the spacing of the transitions around the 5/6 edge, because
       the dither levels span one nominal step.
   * - model_tdc_gain
     - +1.76% at tt and N = 17 (within 1% elsewhere)
     - open. The model bench takes the TDC gain from chains on held biases. Two recorded
       attempts on idle pumps shortened the step instead (7.5% under the step of that revision at ff
       and N = 15).
   * - plate_kick
     - dco_gain_ratio 0.995, 1.174 and 0.948 at tt, ss and ff with the retimed fine
       switches (0.8 to 1.25)
     - open. The MSB's toggle kick of 0.16 to 0.47 ps is not in the loop model, so it is left
       out of the jitter estimate.
   * - tdc_sweep
     - no figure at ff and N = 15
     - open. Of the two converter runs of the ramp at ff and N = 15, one reached its end at
       revision 458ddd9 and the other stopped on a time step too small at clk1_in.

Oscillator
~~~~~~~~~~

.. figure:: dco_tuning.png
   :alt: frequency of every band from fine 0 to fine 127 at tt, ss and ff

   Tuning range of every band from fine 0 to fine 127 at tt, ss and ff, with the output range
   of 3.75 to 4.25 GHz shaded. Schematic with estimated wire loads, dco bench of the
   |signoff run| (spec/dco/CORNER/dco_bands.txt). The bench measures each band at fine 0
   and 127 only.

Band and fine steps are both set by capacitor ratios, so one band spans about 70 fine
codes at every corner while the frequency range moves by a factor of about 2.9 between ss
and ff.

Converter
~~~~~~~~~

.. figure:: tdc_transfer.png
   :alt: transitions of the converter for 16 mismatch seeds and their INL

   Transitions of the converter at tt and N = 16 for mismatch seeds 1 to 16 and seed 0
   without mismatch (left), and INL against the end-point line in steps of T_dco/20
   (right), at 1x and 2x wire load, with the 2 LSB limit dashed. Schematic with estimated
   wire loads, tdc_mismatch bench of the |signoff run|
   (spec/tdc_mismatch/tt/transitions.txt and tt_wire_scale_2).

Each seed's transitions come from the tap edges of one run with every stop edge first and
the arbiters' offsets from a bank of sensitivity runs. The step of a seed also sets the
loop bandwidth with that seed (tdc_mismatch_bandwidth above).

Lock transient
~~~~~~~~~~~~~~

.. figure:: lock_transient.png
   :alt: REF to FB time after a 60 ps step in the settling run and the model

   Move of the REF to FB time and the fine code after a 60 ps phase step at N = 16. The
   solid lines are the settling run, schematic with estimated wire loads and a behavioural
   oscillator and divider. The dashed lines are the model, started at the same lag,
   dithered through the same levels and given the TDC of the typed-in corner file. Lock
   bench of the |signoff run| (spec/lock/CORNER/settling/run.log and agreement/model.txt).

model_agreement is the larger difference between the two runs in 10 to 90% rise time and
in peak move, each series taken through a three-cycle median.

Noise and jitter
~~~~~~~~~~~~~~~~

.. figure:: phase_noise.png
   :alt: output phase noise of the locked loop by noise source at tt, ss and ff

   Output phase noise of the locked loop at N = 16 with every noise source on and with each
   source alone, and the jitter of each run integrated from 10 kHz to 100 MHz. Each curve is
   the Welch spectrum of the output time error on the REF grid from which the model's jitter
   is integrated, summed into cells of a twentieth of a decade. Every run keeps the TDC
   quantisation, because the converter is the loop's own detector, so the quantisation-only
   curve lies under the others. Model fed by the schematic runs of the |signoff run|, run
   with ``txpll_model spectrum`` on the parameter files that its model bench wrote
   (spec/model/CORNER/CORNER.params). The all-sources jitter equals jitter_ps at N = 16 of
   that run's model bench at every corner (1.297, 1.365 and 1.279 ps at tt, ss and ff).

Quantisation alone gives 0.93, 0.98 and 0.83 ps at tt, ss and ff, most of the total. Of
the random sources, the DCO's white FM and the converter chains add the most, about equally
at tt, with the white FM ahead at ss and the chains at ff. The DCO's white FM can't be
switched apart from its flicker in the model, so the runs without it lower it by 100 dB and
raise the flicker corner by as much, which keeps the flicker level.

The jitter is an estimate, not a simulated random jitter. The DCO's white FM comes from the
impulse sensitivity of the ring and .noise at its bias, and ``make ring-noise`` checks it
against a transient of the loaded ring with seeded noise sources (doc/ring_noise.rst). The
charge kicks of the fine plates are left out (see plate_kick above).

Cold start
~~~~~~~~~~

.. figure:: cold_start.png
   :alt: band, fine code and TDC code during a cold start at tt, ss and ff

   Band, fine code and ones in the TDC code at every REF cycle of a cold start at N = 16,
   from the release of rst_n, with the lock time of each corner dashed. Model fed by the
   schematic runs of the |signoff run|, run with ``txpll_model coldstart`` and a table on
   the parameter files that its model bench wrote (spec/model/CORNER/CORNER.params). The
   lock times equal the cold start at N = 16 of that run's model bench (4.160, 4.256 and
   4.292 us at tt, ss and ff).

The trace follows the sequence of the register description. The band search and the
calibration take 928 reference cycles (3.7 us) at every corner, and fine sits at 16 and
then at 112 for the two calibration counts. The converter reads no ones until the loop
closes, and the loop then locks within the times of the caption.

Logic layout
~~~~~~~~~~~~

.. figure:: logic_layout.png
   :alt: routed layout of txpll_ctrl

   Routed layout of txpll_ctrl from the stock OpenROAD flow (flow/), drawn by
   flow/layout_png.py from the GDS of a run of the flow bench on the logic of revision
   680d720, which routed with no violation and met setup and hold at the slow and fast
   library corners (doc/flow.rst).

Reproducing the figures
-----------------------

The margin table and every plot above are made from one sign-off run folder by::

    make datasheet DATASHEET_BUILD=build/signoff/txpll DATASHEET_REVISION=REV \
        LOCK_WIRE2X_DIR=build/lock-wire2x LOCK_WIRE2X_REVISION=REV2

DATASHEET_BUILD is the folder that holds spec/ of the run and DATASHEET_REVISION its
revision. The target installs matplotlib into build/venv, rewrites the table between its
markers, and writes the PNG files with doc/plots.py. The captions name the run through
the substitutions that the table carries.

The phase noise and cold start figures run the loop model, which ``make model`` builds
as build/bin/txpll_model, on spec/model/CORNER/CORNER.params of the run. Another model can
be given to doc/plots.py as its third argument (``doc/plots.py BUILD OUT MODEL``). One
corner's data are written by::

    build/bin/txpll_model spectrum spec/model/tt/tt.params 16 spectrum.txt
    build/bin/txpll_model coldstart spec/model/tt/tt.params 16 cold_start.txt
