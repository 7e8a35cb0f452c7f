Logic flow
==========

The logic (txpll_ctrl and the blocks under it) is placed and routed by the stock
OpenROAD flow scripts in ``$FLOW_HOME`` on the ASAP7 RVT library. ``flow/run.sh`` calls the
flow's own make with ``flow/config.mk`` as the design configuration and puts every
result, log, report and object of the run under one run folder, given as its
argument or as ``$SIGNOFF_DIR``. The flow's own folder is only read.

Synthesis reads the SystemVerilog sources with the flow's slang front end
(``SYNTH_HDL_FRONTEND = slang``), which is the read_slang command built into Yosys,
the same reader as ``make logic-synth``. No converted netlist is kept, so the flow
always synthesises the current sources.

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Variable
     - Value
     - Reason
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45%, 0.60
     - the router closes with no violation
   * - CORNER
     - WC
     - synthesis maps for the slow library
   * - CORNERS
     - slow, fast
     - the slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C) NLDM libraries
   * - HOLD_SLACK_MARGIN
     - 20 ps
     - hold repair over-fixes slightly at both corners
   * - SKIP_CTS_REPAIR_TIMING
     - 1
     - repair after the clock tree runs in ``flow/post_cts.tcl``
   * - POST_CTS_TCL
     - ``flow/post_cts.tcl``
     - reads the SDC again with the tree built, repairs timing and legalises

The stock repair after the tree is replaced because the SDC must be read again with
``::clock_tree_built`` set, which switches it to propagated clocks. SDC_FILE is no
longer set at that stage, so the hook takes the path from TXPLL_SDC.

Constraints
-----------

``flow/constraint.sdc`` is in the units of the libraries (ps and fF). It carries a
derate of 5% on every cell and net delay, early and late.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Clock or port
     - Value
     - Source
   * - clk_ref
     - 4000 ps
     - REF at 250 MHz
   * - clk_cnt
     - 941 ps
     - DCO/4 at 4.25 GHz, the top of the locked range
   * - code[11:0]
     - 3350 ps max, 2200 ps min, on clk_ref
     - the tdc bench's code arrival (below), with 0.29 ns in the max for the dither delay
   * - APB inputs, every output
     - 800 ps on clk_ref
     - 20% of the REF period
   * - rst_n, dll_lock[1:0]
     - 941 ps max, no hold check
     - asynchronous, each into two flip-flops
   * - clk_cnt to clk_ref
     - 941 ps max, no hold check
     - the Gray-coded count into its two flip-flops
   * - clk_ref to clk_cnt
     - false path
     - no such path exists

The tdc bench measures when the captured code settles and when it first changes after
REF, taken at the converter's start input, and fails when either passes the input delays
of code[*] read from this SDC (rows code_arrival and code_arrival_wire2x). The bench has
no dither delay ahead of the start input, so its times leave out the block's latency
(about 0.2 ns at ss) and its top level of three quarter steps, and the max holds 0.29 ns
for them. Design runs of the schematic gave:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Settled
     - First change
     - CPU seconds
   * - ss, N = 15, wire loads 1x
     - 2.982 ns
     - 2.923 ns
     - 485
   * - ss, N = 15, wire loads 2x
     - 3.058 ns
     - 2.961 ns
     - 454
   * - tt, N = 15, wire loads 1x
     - 2.909 ns
     - 2.873 ns
     - 486
   * - ff, N = 17, wire loads 1x
     - 2.537 ns
     - 2.512 ns
     - 941

The code settles latest at
N = 15 and changes earliest at N = 17, because the capture clock follows the locked delay
of 13 slow cells.

The count's crossing keeps a bound rather than an asynchronous clock group, because
a Gray-coded count is off by at most one only while its bits reach the first stage
within one DCO/4 period of each other. The reset and the lock flags keep a bound of
the same length.

Checks
------

``benches/flow.sh`` runs the flow and then times the final layout in separate
runs of OpenROAD, one library corner a run, on the committed SDC with propagated clocks
and the flow's extracted parasitics (``6_final.spef``). It prints:

.. list-table::
   :header-rows: 1
   :widths: 24 54 22

   * - Figure
     - Content
     - Limit
   * - violations
     - routing DRC markers, antenna nets after the router's last repair, slew and capacitance violations at both corners
     - 0
   * - setup_slack_ns
     - worst setup slack of the slow and the fast corner, with the derate
     - at least 0 ns
   * - hold_slack_ns
     - worst hold slack of the slow and the fast corner, with the derate
     - at least 0 ns
   * - power_mw
     - total power at the typical library (TT, 0.70 V, 0 C)
     - at most 15 mW

Power uses the clocks at their SDC periods, an activity of 0.1 a REF cycle on every
data input, and the counter's binary and Gray bits at the rates of a counter that
never stops, set on clk_cnt. A missing report, a report line that does not parse or
a crash of OpenROAD stops the bench with a message and a non-zero exit.

``make flow`` runs the bench into ``build/flow``. ``doc/logic_layout.png`` is made
from the run's GDS by ``flow/layout_png.py`` under ``$PYTHON_EXE``.

Results
-------

The figures below come from one run of the flow, ``make flow`` into ``build/flow``, on the
logic of revision b7328dd with the code input delays above. The figures are timed on the routed layout with the flow's own RCX parasitics
(``6_final.spef``). The machine had 8 cores, of which the flow was given two
(``NUM_CORES = 2``). The flow bench now gives it four, which routes the same
``6_final.def`` byte for byte, and the flow bench of the CI run of 13a22a5, on the
same logic, read the same slack, violations and power.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow (SS)
     - Fast (FF)
     - Limit
   * - worst setup slack
     - 0.008 ns
     - 0.353 ns
     - at least 0 ns
   * - worst hold slack
     - 0.053 ns
     - 0.023 ns
     - at least 0 ns
   * - routing DRC, antenna, slew and capacitance violations
     - 0
     - 0
     - 0
   * - power at typical (TT)
     - 0.48 mW
     -
     - at most 15 mW

The bench printed ``violations = 0``, ``setup_slack_ns = 0.0079``,
``hold_slack_ns = 0.0230`` and ``power_mw = 0.4783``. Every row passes. The run took
1861 CPU seconds and 1028 s of wall time. Synthesis gave 8623 cells in 993.3 um2, of
which 205.1 um2 is in 541 flip-flops and 73.5 um2 in code_select.

Code path
---------

The code reaches the logic 3.35 ns after REF at the latest, which leaves 0.65 ns before
the next REF edge. The error is affine in the count (4 count - 22 + level), and every
other input of the filter is known at the start of the cycle. The filter therefore forms
the integrator, fine and the modulator's residue for each of the 13 possible counts from
registered values, and the code only selects one of them. The integral is clamped in
each of these results before it enters the total. The products of kp and ki with the
four level offsets are registered, so the gains must be steady for a cycle before the
filter's load (rst_n) is released. The sequencer changes them only in DLL_WAIT, at least
three cycles before ACQUIRE.

The count is never formed as a number. In code_select a sorting network of AND and OR
pairs (Batcher's odd-even merge on 16 places) turns the code into a thermometer of its
ones, bubbles included, and a tree of two-way selects four deep picks the result, each
select driven by one place of the thermometer. code_select carries keep_hierarchy, so
that synthesis maps it for its depth from the code rather than from the filter's
registers. The lock detector's window test (four to seven ones) reads two places of the
same thermometer, and a saturated code is decoded from the code itself. Fine and the
lock detector still update on the REF edge right after the code arrives, so the loop
latency is unchanged.

``make logic-equivalence`` runs the filter against its earlier form, kept as a reference
under ``tests/cases/logic``, on 1.2 million seeded random cycles and compares fine, rail,
the integrator and the residue on every cycle. It is compiled by Verilator, two-state,
and its run takes about 4 s after a build of about 12 s (one run on an AMD EPYC core, the machine of the README's CPU table).

The worst setup path of the run above starts at code[7] and ends at the dll_rst
flip-flop, through the lock detector's window test, with 0.008 ns at the slow corner
(``timing.WC.log`` of the run). The filter with a 12-bit population count ahead of a 13-way
select left 0.140 ns with the max input delay at 2800 ps, about -0.41 ns at 3350 ps.

Planted fault
-------------

The fault in ``tests/faults/flow_clock_period.patch`` writes the DCO/4 period in ns
(0.941) in the SDC, whose unit is the ps. It was applied to a copy of the working tree
with the earlier filter, and ``benches/flow.sh`` ran there with the flow given two cores
(1334 CPU seconds, 762 s wall). The clean column is that tree's own run. The fault was
not run again on this revision's logic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Clean
     - Fault
   * - violations
     - 0
     - 0
   * - setup_slack_ns
     - -1.770
     - -1.817
   * - hold_slack_ns
     - 0.023
     - 0.020
   * - power_mw
     - 1.91
     - 81.67
   * - counter paths, setup slack at slow
     - 0.177 ns
     - -0.724 ns
   * - Gray-code crossing, slack at slow
     - 0.776 ns
     - -0.160 ns

The fault fails the power row, because clk_cnt toggles at about 1 THz in the power
report. It also drives the counter's paths and the crossing negative. With the code
paths closed, those paths alone fail the setup row.
