Crossings of the ranges
=======================

Sign-off runs the tt, ss and ff corners only. The DLLs and the DCO band table were
also run at four crossings of the ranges that sign-off does not run, on the
schematic netlists with the corner models of the kit. Every figure below comes from
a transistor-level ngspice run, not from the loop model.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 16 10

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ss_cold
     - ss
     - 0.665 V
     - -20 C
     - 1.2
   * - ff_hot
     - ff
     - 0.665 V
     - 105 C
     - 0.8
   * - ss_c08
     - ss
     - 0.665 V
     - 105 C
     - 0.8
   * - ff_c12
     - ff
     - 0.735 V
     - -20 C
     - 1.2

Passives are cap_scale and res_scale together. The wire scale stays at 1.0.

Runs
----

Every crossing is run by ``benches/crossings.sh``, which takes the crossing's corner
from the locked limits through ``benches/env.sh`` and overrides the supply,
temperature or passives. ``make crossings`` runs the whole set into
``build/crossings/<crossing>`` and prints the table. A single run is given as
stage and crossing, for example::

   CROSSINGS_DIR=build/work/crossings benches/crossings.sh dll:ss_cold

The DLL run is the power-up case of ``benches/dll/cases.sh`` (``start``). Both DLLs
start from power-up at N = 16 with their control voltages preset to the ss or ff
values of that bench, and the run lasts 64 ns at the ss crossings and 40 ns at the
ff crossings. Lock time is taken from the start of the run to the lock flag. These
runs were made with the lock flag's earlier filter, which also counted the
detector's reset pulse, and were not repeated with the present one, so their lock
times and flags are those of the earlier detector. The
static errors delta1 and delta2 are the line delay against one reference period,
averaged over the last 8 cycles.

The DCO run is the band sweep deck of the DCO bench over a window of bands, from
the end of the range that the crossing moves towards up to or past the bands that
give 3.75 to 4.25 GHz. The window's lowest and highest frequencies and the least
overlap of adjacent bands inside it are found by ``build/bin/measure bands``. A
window that reaches band 0 gives the true lowest frequency, and one that reaches
band 63 the true highest.

Results
-------

The runs below were made in ``build/work/crossings/<crossing>`` (DLL) and
``build/work/crossings/<crossing>/dco`` (DCO). CPU time is user plus system time
of the run.

.. list-table::
   :header-rows: 1
   :widths: 8 10 26 18 16 8

   * - Block
     - Crossing
     - Figure
     - Value
     - Limit
     - Result
   * - DLL
     - ss_cold
     - lock1, lock2
     - 35.7 ns, 31.9 ns
     -
     - locked
   * - DLL
     - ss_cold
     - delta1
     - 0.72 ps
     - within 2 ps
     - pass
   * - DLL
     - ss_cold
     - delta2
     - 0.55 ps
     - within 3 ps
     - pass
   * - DLL
     - ff_hot
     - lock1, lock2
     - 15.0 ns, 15.8 ns
     -
     - locked
   * - DLL
     - ff_hot
     - delta1
     - 1.35 ps
     - within 2 ps
     - pass
   * - DLL
     - ff_hot
     - delta2
     - 1.23 ps
     - within 3 ps
     - pass
   * - DLL
     - ss_c08
     - lock1, lock2
     - 18.2 ns, 20.6 ns
     -
     - locked
   * - DLL
     - ss_c08
     - delta1
     - 1.11 ps
     - within 2 ps
     - pass
   * - DLL
     - ss_c08
     - delta2
     - 0.95 ps
     - within 3 ps
     - pass
   * - DLL
     - ff_c12
     - lock1, lock2
     - 28.1 ns, 23.7 ns
     -
     - locked
   * - DLL
     - ff_c12
     - delta1
     - 1.26 ps
     - within 2 ps
     - pass
   * - DLL
     - ff_c12
     - delta2
     - 1.19 ps
     - within 3 ps
     - pass
   * - DCO
     - ss_cold
     - lowest in bands 50 to 63
     - 3.618 GHz
     - at most 3.75 GHz
     - pass
   * - DCO
     - ss_cold
     - highest (band 63)
     - 5.129 GHz
     - at least 4.25 GHz
     - pass
   * - DCO
     - ss_cold
     - least overlap, bands 50 to 63
     - 0.398
     - at least 0.3333
     - pass
   * - DCO
     - ff_hot
     - lowest (band 0)
     - 2.643 GHz
     - at most 3.75 GHz
     - pass
   * - DCO
     - ff_hot
     - highest in bands 0 to 40
     - 5.032 GHz
     - at least 4.25 GHz
     - pass
   * - DCO
     - ff_hot
     - least overlap, bands 0 to 40
     - 0.398
     - at least 0.3333
     - pass
   * - DCO
     - ss_c08
     - lowest in bands 44 to 63
     - 3.618 GHz
     - at most 3.75 GHz
     - pass
   * - DCO
     - ss_c08
     - highest (band 63)
     - 5.965 GHz
     - at least 4.25 GHz
     - pass
   * - DCO
     - ss_c08
     - least overlap, bands 44 to 63
     - 0.414
     - at least 0.3333
     - pass

Every DLL run reached its stop time with both lock flags high. The DCO covers
3.75 to 4.25 GHz at each crossing it was run at (bands 52 to 57 at ss_cold, 24 to
33 at ff_hot). Cold makes the ring faster here, so ss_cold lies above the ss corner
in frequency. ff_hot, at the lower supply as well, lies below the ff corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12

   * - Run
     - Crossing
     - CPU time
   * - DLL
     - ss_cold
     - 1158 s
   * - DLL
     - ff_hot
     - 760 s
   * - DLL
     - ss_c08
     - 1090 s
   * - DLL
     - ff_c12
     - 931 s
   * - DCO, bands 50 to 63
     - ss_cold
     - 153 s
   * - DCO, bands 0 to 40
     - ff_hot
     - 438 s
   * - DCO, bands 44 to 63
     - ss_c08
     - 203 s

Converter, dither delay and loop model
--------------------------------------

A later set of runs (``benches/crossings.sh`` stages tdc, dither, model and dco,
into ``build/crossings-k/<crossing>`` at revision cf68639) took each remaining
block's shortest bench to the crossings. The tdc stage is the tdc bench at one
ratio, N = 15 at the slow crossings and N = 17 at the fast ones, the end of the
locked range that each moves towards, with both DLLs in their loops and the
converter firing twice. The dither stage is the dither bench's levels at the first
slow tap. The model stage is the whole model bench, its blocks characterised at the
crossing and the loop model run at every ratio. The DCO at ff_c12 is the band sweep
over bands 0 to 40. Figures come from the schematic, and the model stage's loop
figures from the loop model fed by those runs.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot
     - ss_c08
     - ff_c12
   * - TDC step (ps), limit 10.6 to 14.4
     - 12.79 (N = 15)
     - 12.25 (N = 17)
     - 12.99 (N = 15)
     - 12.45 (N = 17)
   * - DLL static errors idle, delta1 / delta2 (ps)
     - +0.31 / -0.50
     - +1.29 / +1.11
     - +1.21 / +0.65
     - +1.31 / +1.13
   * - DLL static errors while the converter fires (ps)
     - +0.56 / -0.09
     - +2.79 / +4.01
     - +1.77 / +1.18
     - +1.67 / +2.52
   * - dither levels, worst error against a quarter step (%), within 2
     - no figure
     - 0.89
     - 1.09
     - 1.57
   * - loop bandwidth, worst ratio (MHz), limit 4.5 to 7.5
     - no figure
     - 5.81
     - 5.87
     - 5.70
   * - loop peaking, worst ratio (dB), at most 1.5
     - no figure
     - 1.06
     - 1.03
     - 1.05
   * - integrated jitter (ps), at most 5
     - no figure
     - 1.46
     - 1.54
     - 1.30
   * - cold start, worst ratio (us), at most 5
     - no figure
     - 4.17
     - 4.32
     - 4.31
   * - DCO lowest / highest frequency (GHz), least overlap
     -
     -
     -
     - 2.624 / 4.946, 0.384
   * - CPU seconds, tdc / dither / model
     - 231 / 50 / 248
     - 256 / 530 / 366
     - 215 / 544 / 292
     - 302 / 506 / 530

Every figure that was measured lies within its limit. The firing-cycle static errors
at ff_hot (+2.79 and +4.01 ps) miss the plan's budgets of 2 and 3 ps, as they do at
ff (tdc_bias_pull in signoff/pending), and still leave the step within its limits.

The same stages ran again at revision df833e9, with the decoupled DLL biases, the
replica-fed pumps and the estimated wire loads (``benches/crossings.sh`` stages tdc at
every crossing and dither and model at ss_cold, into ``build/crossings`` of a clone at
that revision). The model bench's oscillator noise run now retries a point whose
operating point fails with gmin raised to 1e-9, and the dither bench repeats a search point
whose second edge runs past the deck's stop with the period and tail stretched by the
cell delay of its first edge, so both give figures at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot
     - ss_c08
     - ff_c12
   * - TDC step (ps), limit 10.6 to 14.4
     - 13.59 (N = 15)
     - 11.77 (N = 17)
     - 13.51 (N = 15)
     - 11.72 (N = 17)
   * - DLL static errors idle, delta1 / delta2 (ps)
     - +1.23 / +0.45
     - +1.53 / +1.58
     - +1.34 / +1.16
     - +1.61 / +2.32
   * - DLL static errors while the converter fires (ps)
     - +0.93 / -0.23
     - +1.85 / +1.28
     - +0.75 / +0.97
     - +2.00 / +2.73
   * - dither levels, worst error against a quarter step (%), within 2
     - 0.18
     -
     -
     -
   * - loop bandwidth / peaking, worst ratio (MHz / dB)
     - 5.61 / 1.05
     -
     -
     -
   * - integrated jitter (ps) / cold start, worst ratio (us)
     - 1.32 / 4.29
     -
     -
     -
   * - CPU seconds, tdc / dither / model
     - 361 / 562 / 259
     - 381
     - 343
     - 440

Every figure lies within its limit, and the firing-cycle static errors now lie within
the plan's 2 and 3 ps budgets at every crossing, ff_c12's delta2 of 2.73 ps closest.

Dividers
--------

The divider bench (``benches/div/div.sh``, div4, div6 and div_n at N = 17 over its input
sweep, with the wire loads of their outputs) ran once at each crossing on the working
tree after revision 557539f, with the blocks of that revision. Every divider started
correctly from every start state tried.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot
     - ss_c08
     - ff_c12
   * - highest input of div4 and div6 in the sweep (GHz)
     - 8
     - 16
     - 10
     - 16
   * - highest input of div_n at N = 17 in the sweep (GHz)
     - 7
     - 14
     - 8
     - 14
   * - div_n reset setup before an input edge (ps)
     - 73.2
     - 37.9
     - 57.4
     - 40.1
   * - CPU seconds
     - 289
     - 292
     - 269
     - 273

Every divider runs past 4.25 GHz with margin at every crossing. The reset setup time
matters to the lock bench, which releases the divider in the middle between two
oscillator edges (design failure notes, Divider released next to an oscillator edge).

Failures
--------

A first DCO run at ff_hot over bands 0 to 30 (341 CPU seconds) ended at 4.17 GHz in
band 30, short of 4.25 GHz, because the window was too narrow for that crossing. The
window was widened to bands 0 to 40, and the rerun is the one in the table.

Two benches gave no figure at ss_cold at revision cf68639. Neither failure came from a
block missing a limit, and both are mended (see the runs at df833e9 above):

- The dither bench starts its search for the locked bias at vctrl of 0.48 and 0.52
  of the supply. At ss_cold the first point gives cells of 484 ps, and the second
  edges of its chain fall after the deck's 3.2 ns stop, so the measurement fails.
  The start points or the stop must follow the corner's cell delay.
- The model bench's noise run of the oscillator, with the ring nodes held at points
  of the cycle, found no operating point at ss_cold (gmin and source stepping both
  failed), so the bench stopped before the loop model.

Not run
-------

The DLLs were not run from a full reset with the control voltages at zero
(``benches/dll/dll.sh``), nor across the 16 to 17 step, at any crossing. The DCO
windows leave out the bands outside them, so the overlap of those bands and the true
highest frequency at ff_hot and ff_c12 and lowest at ss_cold and ss_c08 are not
measured. The lock bench was not run at the crossings, and the tdc bench ran at one
ratio a crossing.
