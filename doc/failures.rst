Design failures
===============

Each note gives what failed, the cause and the fix. The runs were made on the
schematic netlists unless a note says otherwise.

Oscillator
----------

Floating band plates
   With each band switch on the far side of its capacitor, an open switch left a
   plate swinging above vdd, and the frequency drifted on leakage after every band
   change. Each switch now sits between its ring node and its capacitor, so an open
   switch leaves a plate that floats clear of the ring.

Time step
   Runs with a maximum step of 4 ps or more stopped on a time step too small while
   ngspice still returned exit code 0. Every oscillator run now uses at most 3 ps
   and the bench checks that the stop time was reached.

No operating point
   The ring and the dynamic dividers have no DC solution that ngspice finds. Every
   run starting a ring or a TSPC stage uses uic with the ring nodes set apart.

Early measurement
   The first frequency measurements included the start-up of the ring and read
   low. Frequencies are now taken from the 4th to the 20th rising edge, after the
   ring has settled.

Misplaced delay in measure
   A ``meas ... td=`` placed after the trigger clause was read as part of it, so a
   rising-edge count began at time zero. The delay is now written before the edge
   count.

Top band bit
   The largest band capacitor, sized as exactly 32 units, gave an uneven step
   between bands 31 and 32. The top bit was trimmed 1% under binary, which levels
   the step there.

Stop time rounding
   ngspice reports the last time point rounded to six digits, so a strict check of
   the stop time failed on a complete run. The check allows 0.1% of the stop time.

Memory growth
   A single ngspice process running every band grew in memory with each run,
   because each run kept its vectors. Each run's results are destroyed once
   measured.

Corner spread
   The band step near 4 GHz is 75.5, 108.4 and 50.4 MHz at tt, ss and ff, and the
   overlap of adjacent bands is about 0.4 of a band, against the plan's budget of
   40 MHz and two thirds. The cause is the 2.9 times spread of the ring's frequency
   between corners, which the band table must span with 64 bands. The fine step
   (1.09, 1.53 and 0.71 MHz per code) moves with it, so the step exceeds the plan's
   1 MHz at tt and ss, and the fine range is 90 MHz at ff against 120 MHz. These
   budgets are not rows of the specification, and the rows for range and overlap are
   met. The band step stays close to 70 fine codes at every corner, because both are
   set by capacitor ratios.

DCO sweep stopped short
   The one-process band sweep stopped on a time step too small at node
   xband0.n_m0_d at random times, at steps of 5.75 ps and up at tt, 3.6 ps at ff and
   15.8 ps at ss. xmu 0.45 avoided it but moved the frequency by 0.25 to 0.4%, and
   itl4 and reltol did not reliably help. The step is now capped at 3.8% of the
   fastest period, a band that stops short is repeated at half the step, and the cap
   is lowered to 0.8 times for the bands after it.

Fine 0 read high after each band restart
   Measured from the third rise, bands 27 to 31 at tt read up to 3.5% high, because at
   the uic start the band lines (one INVx1 driving up to 1572 switch fins) are kicked
   and take about 1 ns to recover. Fine 0 is measured after 1.2 ns or three periods,
   whichever is longer, with a first-cycle check that repeats the band.

Band sweep on a non-monotonic band table
   The sweep takes each band's step and period estimate from the band above, so with
   band bits 4 and 5 swapped it gave up at band 31 with no figure, where the earlier
   bench printed an overlap of -7.8. Such a slip now fails the bench instead of
   failing the overlap row. Open.

Dividers
--------

Latency of N minus 4
   The first div_n gave its first FB edge four input cycles early after reset,
   because the prescaler and the counter both started from their reset state. A
   start flag now holds the counter for the first prescaler cycle, so FB rises on
   exactly the Nth input edge after rst falls.

Slow FB edge
   FB taken straight from the counter's decoding gate rose slowly, which would move
   the TDC stop time with the corner. FB is now driven by a NOR through two
   inverters.

Source impedance
   A 100 ohm source driving a TSPC clock input stopped runs on a time step too
   small. The divider bench drives its inputs through 1 kohm with real edges and a
   maximum step of T/50 or 5 ps, whichever is smaller.

ngspice redirect
   ``let a = b > c`` in a control block was taken as an output redirect and wrote a
   file named c. Comparisons are now made with ``gt``.

Reset glitch under uic
   With uic the reset node started at zero, so the divider saw a short reset pulse
   before the intended one. The reset is now asserted from time zero.

Delay lines and TDC
-------------------

Time step collapse at clock edges
   Runs of the delay lines and the converter stopped on a time step too small, some
   with exit code 0, at steps of 4 ps and more. After a rejected Newton step ngspice
   restarts from the failed iterate, and the OSDI models cannot recover from it.
   With the default charge tolerance the step control does not see the small inner
   nodes of the kit cells, so a step lands across a fast edge. The line and lock
   decks use a charge tolerance of 1e-17 with xmu 0.4, the converter runs at 3 ps
   with a retry at 2 ps, and every bench checks that its run reached the stop time.

Kicked replica bias
   With uic the supply node started at zero, so the 200 fF capacitor from vbp to vdd
   pulled vbp to about 1 V when the supply came up, and the held bias took many
   nanoseconds to recover. The held decks now also set the initial supply voltage.

DLL1 static error
   DLL1 locked from reset with +2.24 ps of static error at tt and N = 16, over the
   plan's 2 ps. The pump's switch nodes swung to the rails while off and dumped their
   charge on every pulse, and the late-up filter of the detector loaded the up node.
   The pump now steers each current either to vctrl or to a dummy node, which a
   five-transistor amplifier holds at vctrl through the source gates, so the source
   also matches the sink at the loop's own voltage. The late-up filter hangs off its
   own inverter. Both DLLs now lock within 1.41 ps at every corner (benches/dll
   cases at tt, ss and ff, N = 16, and tt at N = 15).

Pump start-up
   The pump's matching loop needs about 10 ns from power-up, and a start within that
   time kicks vctrl by a few millivolts. A faster variant with its capacitor on the
   reference diode overshot at ss by 70 mV and was not kept. The pump is held in
   reset for at least 12 ns after power-up.

DLL detector race
   The late-up clear fired about 150 ps after up, inside the slow-side errors of a
   start-up, so a late tap edge set dn for a whole period and the line ran slow. The
   clear now fires after 260 ps at tt and 166 ps at ff, as long as the five-cell line
   at reset allows, and dy carries the same filter and load as uy. Case (a) of
   make dll-cases starts the dividers, clock buffers and both DLLs from all-zero
   nodes and ends locked; case (b) steps the clock from 16 to 17 times 250 MHz with
   the DLLs running, and both relock within about 6 ns.

Half supply in control measures
   ``meas ... when v(x)={vdd/2}`` inside a control block is not evaluated, so the edge
   measures of the DLL benches failed. The scripts pass the half supply as a number.

Converter cost
   The 2 ps sweep across all codes costs about a CPU minute a reference cycle, about
   90 CPU minutes a run, against the plan's 8. Sign-off therefore reads two rows
   and takes the step from the tap edges, and the sweep is a make target.

Converter pull on the DLL biases
   In the first tdc bench with both DLLs closed, since folded into the tdc bench, and
   the converter firing every reference cycle, the chains' edges pull vbn1, vbp1, vbn2 and vbp2,
   which reach the lines only through Rbn and Cbp. DLL1's line delay swings by 9 ps
   within a reference cycle at tt and by -20 to +13 ps at ff, and the step grows along
   the chain from 12.7 to 14.1 ps at tt and N = 16. Not fixed. The chains need their
   own decoupled or buffered bias.

Closed-loop tdc bench over budget
   The tdc bench with both DLLs closed costs 14 to 33 CPU minutes a run against the
   plan's 4, and its DLL1 control voltage still moves 0.14 to 0.21 mV a reference
   cycle at the end, about 1 ps, so it fails its own settling check. The converter
   run costs about 65 to 110 CPU seconds a simulated nanosecond: about 1500 BSIM-CMG
   instances and 11,000 parasitic elements of the 12 kit flip-flops, at twice the
   time points that a charge tolerance of 1e-17 asks for. Sign-off keeps the held
   lines, and the closed bench is the make target tdc-closed.

Start kick of the closed lines
   From rest, the first clock edge reaches the detector with no tap edge to pair
   with, and the pump's inner nodes settle, which moves the control voltage by 3 to
   26 mV. Passing the last point of one run to the next as initial conditions kicked
   vbp by up to 30 mV, because the models' inner nodes can't be set. The closed bench
   solves the pumps at a held voltage, measures the kick in a short run and starts
   that much lower.

Arbiter pulls its inputs together
   Near its threshold the arbiter kicks back onto both inputs, so a bisection on the
   lag at its pins gave decisions out of order. The mismatch bench's arbiter bank
   brackets on the source lag with held biases, and takes the threshold from decisions
   more than 10 ps on the stop side.

Bias kick in the arbiter bank
   Twenty cells firing at once on one pump moved the driver delays by several ps
   between decisions. The bank holds vbn and vbp with sources, and its last round takes
   the threshold from the count of stop decisions.

Chains coupled through the arbiters
   Tap edges move by up to 0.5 ps with the FB lag, because each arbiter links slow_k
   and fast_k, so transitions predicted from one run with every stop edge first were
   0.5 to 1.5 ps late at code 8 of the nominal seed (0.04 to 0.12 LSB). Not corrected,
   because one run a code would cost twelve times the CPU.

Mismatch gain error
   With a cell delay sigma of 1.30% the step spans 9.5 to 16.2 ps over the 16 seeds at
   tt (sd 1.67 ps), from the DLL line errors (up to -1.24%) and the chain cells. This is
   the gain error 16 e_s - 15 e_f that no row holds. Only a loop-gain trim would remove
   it. Open, listed under tdc_mismatch_bandwidth.

Converter pulls the live DLL biases
   With both DLLs in their loops, DLL1's cycle error swings -3.6 to +9.0 ps at tt and
   -14.8 to +16.5 ps at ff while the converter fires, against 0.3 to 2.1 ps idle, and
   vbp1 and vbp2 swing 30 and 35 mV. The firing-cycle mean of delta2 reaches 9.9 ps
   at ff and -3.8 ps at ss, and the step moves -0.8 to +0.6 ps from its idle-line
   value. The 13 chain cells kick vbn, which sits behind 100 ohm, and vbp, which has
   200 fF.

   A first attempt gave each DLL 2 pF from vbn to vss and 1 pF from vbp to vss,
   standing for MOS decoupling at the chains, placed in dll1 and dll2 because the loop
   runs of the tdc bench and the DLL cases contain no chain. The table gives the tdc
   bench at N = 16 with both DLLs locked from reset (design runs on the schematic),
   without and with the decoupling. Lock times are counted from the end of reset.

   ======  ===========  =============  ================  ===================  ==========
   Corner  Decoupling   Lock (ns)      Idle error (ps)   Firing error (ps)    Step pull
                        dll1, dll2     dll1, dll2        dll1, dll2           (ps)
   ======  ===========  =============  ================  ===================  ==========
   tt      none         22.7, 26.9     1.12, 0.97        1.69, 3.35           -0.61
   tt      added        32.8, 37.8     1.31, 0.83        -0.32, 0.03          -0.05
   ss      none         46.1, 52.9     -0.23, -1.33      -2.06, -1.24         -0.58
   ss      added        71.1, 78.3     -0.27, -1.25      -1.10, -0.46         -0.05
   ff      none         12.7, 14.9     1.35, 1.23        3.24, 9.86           -0.03
   ff      added        17.6, 20.0     1.31, 1.29        2.27, 5.59           -0.02
   ======  ===========  =============  ================  ===================  ==========

   The swings of vbn1, vbp1, vbn2 and vbp2 fall from 9.3, 38.8, 3.2 and 44.9 mV to
   2.1, 6.2, 1.4 and 7.5 mV at ff, and the stage steps along the chain at ff now lie
   within 11.7 to 12.8 ps instead of 9.4 to 13.9 ps. The lock from reset takes about
   1.5 times as long, and DLL2 at ss settles in 14 of the bench's 24 windows instead
   of 8.

   The vbp capacitor was first tied to vdd, the rail that the pmos gates refer to.
   Case (a) of make dll-cases ramps the supply in 1 ns with no reset, and there it held
   vbp near vdd for about 20 ns. The taps stopped falling, and neither DLL had locked
   at the end of the 40 ns run at tt. Tied to vss, vbp starts low and the replica
   diode charges it within a few nanoseconds. Case (a) at tt then ends locked with
   static errors of 1.33 and 1.08 ps, the lock flags rising at 19.4 and 15.5 ns.
   In case (b) at tt both flags stay up across the step from 16 to 17, the errors
   end at 1.14 and 1.19 ps, and the cycle means of both control voltages rise to
   their new values without overshoot, within 0.1 mV after 12 and 17 ns. The DLL
   cases were not run at ss and ff. With the vdd tie the tdc bench gave the same
   firing-cycle errors within 0.4 ps but locked from reset up to 31% later, and at ff
   with N = 15 and doubled wire loads it gave 4.24 and 5.63 ps (not repeated with the
   vss tie).

   At ff the firing-cycle errors stay over budget, and the decoupling cannot close the
   gap. The chain edges move charge onto the loop node itself. With the decoupling,
   vctrl still sits about 0.5 mV high while the rising edges run down the chains and
   as much low while the falling edges do, and at ff a millivolt on vbn moves the DLL1
   line by about 25 ps, so single cycles still err by about 10 ps. That error falls
   only as the whole loop capacitance grows, and the lock from reset at ss sets the
   limit. The start of the converter run adds to it, because the inner nodes of the
   models start at zero and kick vbp. Without the converter firing, the same first
   reference cycle reads 2.82 and 1.86 ps at ff without the decoupling and 3.60 and
   3.97 ps with it, since the slower loops take longer to recover (design runs of the
   converter deck from the settled ff state). Open at ff. The chains need a bias of
   their own or cells that cancel the charge, and the converter run needs a start
   without the kick. The decoupling is not in the blocks yet, because with it the tdc
   bench took about a fifth more CPU a run and its other 15 runs of sign-off were not
   made with it.

Slow DLL settling at ss
   At ss DLL2 takes out only about 12% of its error a cycle (50 to 60% at tt), and its
   lock flag rises with the line still 12 to 15 ps off, so three windows after the
   flag left it moving 2 ps a window. The tdc bench checks every window against a
   drift bound instead, and ss needed eight windows after the flag.

Start-up jump of a DLL
   A DLL started at rest gets one 260 ps up pulse at its first clock edge from the
   late-up filter, which moves each line about 130 ps at tt. The tdc bench measures
   the jump in a 1 ns probe run and starts the loop lower by as much.

tdc runs stopped short
   With a 4 ps maximum step the converter runs at tt and ff and the DLL runs at ff
   stopped on a time step too small at the clock-driver inputs or inside the kit
   inverters, whatever the solver and tolerance. A 2 ps step with KLU at a charge
   tolerance of 1e-16, or the sparse solver at 1e-17 for the ff converter, completes,
   and the bench tries these in turn. The cause is not known.

Clock edges attoseconds apart
   Every converter run at N = 17 stopped on KLU with a time step too small at 1.41176
   ns, at the clk1 driver input, where a clk1 fall and a clk2 rise that coincide in
   theory fell 2e-18 s apart because each clock period came from its own division. In a
   design run at tt the 4 ps settling run stopped at the same point. Each run was then
   repeated at its next setting, the converter on Sparse in 180 CPU seconds. Every
   period of the tdc bench now comes from one t_dco rounded to 1 fs, and the converter
   run at tt and N = 17 runs through on KLU in 142 CPU seconds.

Stop time read at six digits
   The tdc bench compared the stop time, which the decks echoed to six digits, with the
   requested stop within 1e-6 of it. tran takes its stop through the same six-digit
   substitution, so a complete sweep run at ff and N = 15, asked to stop at
   1.79323333e-07 s, ended at 1.79323e-07 s and was discarded after 7683 CPU seconds.
   The decks now print the stop time to twelve digits, and a run counts as complete when
   it ends within one maximum step of its stop. The arbiter script matched the text of
   the stop time, which any value beginning with 9 passed, and now compares the number.

Start transient in the converter's firing cycles
   The converter run starts under uic with the inner nodes of the models at zero, and
   the firing-cycle mean of the DLL errors included the recovery from that start. In a
   design run at ss and N = 15 that first fired 5 ns into the run, the dll1 cycles
   before the first firing read 1.5 to 5.4 ps against a settled error of 0.3 ps, and at
   ff -0.3 to 8.3 ps. The converter now first fires after two reference cycles with the
   loops alone, and the cycles that end within the second of them give the baseline.
   The bench prints the baseline, the pull (the firing-cycle mean less the baseline)
   and the error while firing, which is the settled idle error plus the pull. In the
   final design runs below, the baseline cycles of each line lie within 0.8 ps of each
   other.

Decoupled DLL biases and a replica pump current
   The chain cells' kicks on the live DLL biases (see Converter pulls the live DLL
   biases) are now taken by 4 pF on vbn in the pump, to which dll2 adds 3.6 pF, and by
   0.5 pF from vbp to each rail. The loop capacitance of dll1 grew from 2 to 6 pF, so
   the pump current had to grow with it. It now comes mostly from a copy of the
   replica current (nine times the current of the replica diode), with a floor of
   about 5 uA from the bias block, so that it follows the cell current over the
   corners. With the resistor, the ratio of successive cycle errors ran from about 0.8
   at ss to -0.3 at ff, a loop gain a cycle six times higher at ff. The pump devices,
   switches and drivers were scaled to the new current.

   The table lists the attempts. All are design runs of the tdc bench at N = 15 with
   single wire loads, on the schematic. Errors are the firing-cycle errors (idle error
   plus pull), and the ratio is that of successive dll1 and dll2 cycle errors while
   settling.

   =======  ================================================  =======  ==============  ==============  ============
   Attempt  Change                                            Corner   Ratio           Error (ps)      Step (ps)
                                                                       dll1, dll2      dll1, dll2
   =======  ================================================  =======  ==============  ==============  ============
   1        4 pF on vbn, 3.6 pF Cextra, vbp split, pump       ss       ran away        4.1, 4.3 idle   not reached
            14.4 times the replica, switches five times
   2        pump nine times the replica, switches 2.5 times,  ss       0.74, 0.76      -3.23, -4.42    13.56
            first firing at 5 ns                              ff       0.46, 0.38      0.09, 2.88      13.82
   3        1 pF loop and 3 pF vbn capacitors, 2.4 pF         ss       0.51, 0.57      1.01, 2.59      13.42
            Cextra, pump 12 times the replica                 ff       ran away        none            none
   4        pump 14.4 times the replica, settling run         ss       -0.22, -0.19    1.62, 3.32      13.48
            started at the estimate                           ff       limit cycle     none            none
   5        sizes of attempt 2, bench of attempt 4            tt       0.43, -0.38     0.96, 2.79      13.49
                                                              ss       0.50, 0.57      -0.53, -1.82    13.57
                                                              ff       0.21, -0.26     1.47, 4.75      13.81
   5, N=16  as attempt 5, from reset                          ff       -0.12, -0.48    1.94, 1.58      12.65
   5, N=17  as attempt 5                                      tt       -0.16, 0.01     1.66, 0.98      11.78
   =======  ================================================  =======  ==============  ==============  ============

   In attempt 1 the first clock edge's up pulse, at five times the old current,
   lifted vbn by 46 mV at ss. The settling run started lower by that kick, so its
   first cycle ran 389 ps slow, past the late-up clear, and the line ran to the slow
   end for 40 ns. Its idle errors of about 4 ps fell to 0.2 and -0.7 ps once the
   switches and drivers were scaled together in attempt 2. In attempt 2 the start transient still sat in the
   baseline, which is why ss read -3.2 and -4.4 ps while its firing cycles lay
   within -1.9 and 1.5 ps. In attempt 3 the ff run started below the kick again and
   ran away. In attempt 4 both ff lines settled into a limit cycle of several hundred
   picoseconds. Design runs at ff with 55 fins on the copy were in a limit cycle after
   three windows, 45 fins settled with a ratio of -0.57 and -0.66, and a 25 ohm Rbn
   with 60 fins was still running away after four windows, so the loop gain at ff cannot be raised to bring ss under a ratio of 0.5.
   The settling run now starts at the estimate and lets the loops take out the kick,
   because a line that starts fast is read correctly at any error.

   Attempt 5 is the design. The bias swings at ff while the converter fires fall from
   9.3, 38.8, 3.2 and 44.9 mV (vbn1, vbp1, vbn2, vbp2) to 1.3, 1.5, 0.8 and 1.7 mV.
   Both DLLs lock from reset at ss and N = 16 in 52.1 and 31.7 ns (46.1 and 52.9 ns
   before), so the later of the two comes 0.8 ns sooner, and settle there with ratios
   of 0.41 and 0.56 (read from that run's log, whose bench stopped on the ratio before
   the fix that counts it from the end of reset). At ff they lock in 14.6 and 13.5 ns
   (12.7 and 14.9 ns before). Cases (a) and (b) of make dll-cases pass at tt, case (a)
   locking at 20.1 and 15.7 ns with static errors of 1.56 and 1.42 ps, case (b) ending
   at 1.42 and 1.39 ps with both flags up across the step. dll2 at ff still misses
   its 3 ps budget, with a pull of 3.1 ps on a settled error of 1.65 ps. At ff a
   millivolt on vbn2 moves the eight-cell line by about 29 ps, so the 0.8 mV left on
   vbn2 is enough. The remaining options are more capacitance on vbn2 with the pump
   current of dll2 raised to match, or chain cells that put no net charge on the bias.

Step against T/20 over the ratios
   With the converter firing on the live biases, the step at tt read -3.5%, -4.1% and
   +6.0% of T/20 at N = 15, 16 and 17 (CI run of cf68639), while the step of the idle
   lines lay within +0.5% and +0.8% of it. The difference is the pull of the first
   conversion on the second. The kick of one conversion is taken out by the DLLs over
   the following cycles, and the part still left when the second conversion runs
   depends on where the DLL clock edges fall against the reference edge. At N = 15 and
   16 the second conversion started within 0.2 ns of a dll1 clock edge, as the first
   did, and at N = 17 about half a dll1 cycle after one, and the pull at tt read -0.58,
   -0.61 and +0.65 ps. With the decoupled biases the
   pull is 0.06 to 0.35 ps at N = 15, and the step reads +1.2% at tt, +1.8% at ss and
   +3.6% at ff at N = 15, +1.2% at ff and N = 16 and +0.1% at tt and N = 17. The idle
   step sits -0.1% to +1.0% off T/20 at N = 15, as the settled static errors divided
   over five and eight cells give. At ff the
   stage steps grow along the chain from 12.5 to 15.0 ps, while at tt and ss they stay
   within 13.2 to 13.9 ps, because each chain's own kicks move its bias during its
   flight and vbn2 carries 1.9 times the capacitance of vbn1. The step of the line
   cells and that of the chain cells otherwise match, since every tap of both lines
   carries a dummy arbiter input and the last tap the detector's input, sized as a
   delay cell.

Tap runs timed from a start-up pulse
   The mismatch bench's tap runs took their input edges from a start-up pulse. Both
   input drivers start from 0 V under uic, and ref and fb passed half supply within
   the first picosecond, so the edge measurements read about 0.2 ps, the tap times were
   taken from t = 0, and every transition was offset by the input lag of 3 steps (about
   37 ps). The wire load on fb hid its pulse but not ref's, which gave a lag of 194.9 ps
   in a design run at tt. The input edges are now measured after half the launch time,
   and the lag reads -34.9 ps. Step and INL do not depend on the offset, but the loop
   figures of each seed's model run do, so mismatch results before this fix carry it.

Sweep at ff and N = 15
   make tdc-sweep runs the converter across all codes in 2 ps steps of the FB lag with
   both DLLs in their loops, as two converter runs of about 42 reference cycles. At
   revision 2404b88 it gave no figure at ff and N = 15: KLU stopped at 16.7 and 68.7 ns
   and Sparse at 88.5 ns, each on a time step too small at a clock input or a clock
   inverter, and with the periods derived from a t_dco rounded to 1 fs the stops came
   at 8.5, 64.7 and 0.5 ns. Only Sparse at a charge tolerance of 1e-17 reached the end,
   after 7683 CPU seconds, and the stop check then discarded the run because it read
   the stop time at six digits (see Stop time read at six digits). At revision ebb606c
   the KLU run and the Sparse run at 1e-16 again stopped short in one of their two
   converter runs, and the Sparse run at 1e-17 had not finished when its machine
   stopped, so the sweep has still given no figure.

   On the decoupled DLL biases, at revision 458ddd9, the second converter run reached
   its end on Sparse at a charge tolerance of 1e-17 after 9092 CPU seconds, having
   stopped on KLU at 9.5 ns (at a clock inverter) and on Sparse at 1e-16 at 21.5 ns (at
   clk1_in). The first stopped on KLU at 64.5 ns and on Sparse at 1e-16 at 157.1 ns
   after 4843 CPU seconds, both at clk1_in, and its run at 1e-17 had not finished when
   the machine was needed for the CI run, so the sweep still gives no figure of its
   own, only half of its codes.

DLL lock flag at the detector's reset pulse
   DLL1's lock flag never rose at ss with N = 17, so txpll_ctrl would stop in
   dll_fail. The flag's filter was discharged while up or dn was high, which takes in
   the reset pulse that ends every comparison. At ss that pulse alone filled 5.45% of
   the DLL1 period at N = 16 and 5.79% at N = 17 against a criterion of about 6%, and
   with the line in lock the filter settled 8 mV under the flag's trip point (tdc bench
   from reset at ss and N = 17, schematic). The tdc bench read the flags only at N = 16,
   and the model bench assumed that they rose. The filter is now discharged only while
   exactly one of up and dn is high, with Rcharge 800k, Rleak 15k and Cfilter 20 fF, so
   what is left in lock is the skew of up and dn against uy and dy, about 1.7% of the
   period at ss. Every tdc run now locks both DLLs from reset and gates on both flags.
   In design runs at tt, ss and ff with N = 15, 16 and 17 both flags rose with the
   lines within 3 ps, and each filter headed for at least 103 mV above its trip point
   (DLL1 at ss and N = 17). make dll-flag draws 16 fixed mismatch seeds on the flag's
   devices at ss and N = 17 and gives 107 to 154 mV in lock, with every flag low for a
   tap 40 ps late. With the wire loads doubled the skew grows, and in the CI run of
   b7328dd DLL1's filter headed only 20 mV above its trip point at ss and N = 17 (46 and
   33 mV at N = 15 and 16). Every flag rose there, but 20 mV lies inside the spread of
   the trip point over the 16 seeds (0.311 to 0.361 V). The flag bench with the wire
   loads doubled at ss and N = 17 (16 seeds, one schematic run at 13a22a5) gave every
   flag high in lock with 17.3 to 62.1 mV over the trip point, and every flag low with
   the tap 40 ps late. No seed failed, but the flag's margin at ss with doubled wires is
   still thin; less skew in the exclusive-OR leak or a lower Rleak against Rcharge would
   raise it, and neither is built.

Loop
----

Settling run stopped at the first arbiter decision
   With uic the TDC chains started from all-zero nodes, a false edge ran down each
   chain, and the run stopped at the first arbiter decision at steps of 4 ps and
   more. The settling run now sets every delay cell and arbiter to its rest state
   and steps at 2 ps.

DLL line search
   The open-loop search of the DLL control voltages gave wrong errors, because the
   vbp capacitor was kicked at start-up and because a tap edge outside the run
   left a stale measurement. The line runs now set the supply and vbp from a DC table
   of the replica bias, run longer, and preset the edge time so that a missed edge
   reads as a bound.

DLL run-away at start of the transistor run
   In the first transistor run the DLL2 control voltage fell from 0.343 to 0.289 V
   within 3 ns and the TDC read 9 to 11. From all-zero nodes div6 gave a short first
   period, its stale tap edge reached the phase detector about 150 ps after the
   clock edge, where clearing a late up pulse races the dn edge, and dn stayed set
   for a whole period. The transistor run now starts div4, div6 and the DLL clock
   buffers in their rest state, and the DLLs then hold within 2 mV. The race itself
   was then mended in the detector (see DLL detector race).

Divider released next to an oscillator edge
   make lock-wire2x at revision df833e9 read count 12 in every sample of the ss
   transistor run, with spur -28.2 dBc and the model 22.7% off the settling run. The
   first FB edge came 529 ps after REF against the 262 ps lock lag, one oscillator
   period plus 9 ps later than the oscillator run predicted. Both decks released the
   divider's reset at 1 ns, which at every corner fell 63 to 68 ps before a rising
   oscillator edge, and at ss div_n counted that edge in the oscillator run and not in
   the transistor run, whose FB drives the converter. The divider bench at the
   crossings gives div_n a reset setup time of 73 ps at ss_cold and 57 ps at ss_c08. The lock bench now measures the
   oscillator's edges in the oscillator run and, when the release lies more than an
   eighth of a period from the middle between two edges, moves it to the middle and
   repeats that run (7 CPU seconds), and the transistor run releases the divider at
   the same instant.

Fine code read at one instant
   The fine code read by the bench at a single instant was 33.8 instead of 30,
   because ring ripple couples onto the fine lines driven by INVx1. The bench
   averages the code over 1 ns.

Kit cell missing from the sign-off netlist
   The converter's capture clock and the benches' input drivers use INVx2, which
   benches/env.sh writes into its netlist but the tdc and lock benches did not list.
   Under sign-off every converter run stopped on an unknown subcircuit. Both benches
   now list INVx2_ASAP7_75t_R.

Wire scale compared as text
   The tdc bench compared the wire scale with the text 1, and sign-off passes 1.0,
   so no run locked the DLLs from reset. The comparison was then dropped, because
   the locks from reset at N = 15 would have pushed the CI run past its time, and
   only the sweep mode locks from reset now.

Control voltage read at the stop time
   ``meas ... find ... at=`` the stop time failed at ss, because ngspice rounds the
   last time point below it. The end values are read 10 ps earlier.

Retry step with units
   The retry of a line run scaled the step of ``tran 4p`` as the number 4, giving a
   3.2 s step, and every line run at ff stopped short. The line runs write their
   step as 4e-12.

Whole transistor loop over budget
   The closed loop with every block on transistors had not finished after 100 CPU
   minutes at the typical corner, because every time step evaluates about 1800
   BSIM-CMG devices and the 4 GHz ring holds the step at a few picoseconds. The lock bench therefore uses the two runs of the
   specification: a settling run with a behavioural oscillator and divider and ten
   reference cycles on transistors alone.

Lock bench started last in sign-off
   Sign-off takes its runs in the order of the specification's rows, so the lock
   bench, whose rows come last, started after the dco, tdc and model runs had taken
   the workers, and a clean CI run was on course for about 130 minutes. Listing the
   bench first in the configuration does not change that order. CI now starts every
   run at once (signoff run -j 32), and every bench except lock lowers its own
   priority, so the lock bench's settling runs take the cores first. With the
   settling run at all three corners the run still went past 80 minutes, so sign-off
   makes it at tt only again, and the bench time limits of 95 minutes keep the whole
   run under 100.

Benches timed out at a lower priority
   In the first CI run with every run started at once, the dco, tdc and model runs
   were stopped by their own time limits (60, 60 and 15 minutes), because at the
   lower priority they waited for the settling runs. Their limits are raised to 95
   minutes. This was not yet run again.

CI run over its time limit
   The CI run of 79c2e1d stopped at its 7200 s limit, because the tdc runs at ff and
   N = 15, at single and doubled wire loads, had not finished within their 95 minutes.
   The rows then took about 640 CPU minutes on eight cores, and the six ff tdc runs
   were the largest at the lower priority (21.6 to 27.5 CPU minutes in the CI run of
   b7328dd, about 16 of them in the converter on Sparse at a 2 ps step and a charge
   tolerance of 1e-17), so with every run sharing the cores they finish last. Two of
   the 34 runs also waited for a slot at -j 32, and the filter's equivalence bench
   took about 20 CPU minutes in Icarus beside them. The converter now fires twice,
   with FB 11.5 and then 5.5 steps behind REF, which still makes code bits rise and
   fall; at ff it starts on KLU at a 1 ps step and 1e-16; the equivalence bench is
   compiled by Verilator and runs in about 4 s; sign-off runs with -j 48; and the flow
   routes on four threads, which gives the same routed layout as two. In design runs
   at ff, all three ratios at both wire scales side by side, every converter run went
   through on KLU in 665 to 682 CPU seconds, and a whole tdc run in 942 to 1280. At
   N = 15 the step read 13.57 ps against 13.80 ps before: -0.11 ps comes from the
   finer time step (the same three rows on KLU at 1 ps gave 13.69 ps) and -0.12 ps
   from the order of the rows. The CI run of 13a22a5 then ended SIGNOFF PASS in 96
   minutes (spec rows 80, faults 15), with the rows at about 585 CPU minutes, still
   over the plan's 60 minutes and 450 CPU minutes.

Transistor run at ss reads codes 12 and 9 at its start
   In the CI run the ss transistor run captured counts 12 and 9 in its first two
   samples while FB lay 77 and 76 ps behind REF, then 6, 5 and 4 (error -6 quarter
   steps) for five samples, so the bench's count check failed and ss gave no lock
   figures. The same run passed with the earlier pump. The likely cause is the
   start of the pump's matching loop: pgate, pzero and the dummy node start at 0 V
   under uic, and an idle pump at ss holds pgate near 1.5 mV for its first
   nanoseconds, with the sources fully on, before it settles at 0.274 V after some
   15 ns. Each DLL pulse of that time dumps charge into vctrl. The lock bench now
   runs both pumps idle at the lock voltages for 40 ns and starts the transistor run
   with pgate, pzero and the dummy node at the values that run leaves. A standalone
   run of the ss transistor deck of that CI run with these starting values captured
   counts 7, 6 and then 5 in every sample, each with a correction of the right sign.

Transistor run at ff stops short
   The ff transistor run stopped on a time step too small at 5.44 ns, just after the
   first REF edge, and again at 13.6 ns with the step cut to 2 ps. A standalone try
   at the first step with a charge tolerance of 1e-17 and xmu 0.4, as the line runs
   use, had not finished after 65 CPU minutes, too long for the bench, so it is not a
   retry of the bench. With the pumps started at rest it stops at 9.25 ns, where fast1
   rises 0.3 V within one 2.5 ps step across arbiter 1 and the next Newton iterate
   ends in NaN, a numerical failure rather than a circuit fault. The settling deck's
   step control had not finished after 81 CPU minutes at ff. Open.

Settling run under looser step control
   With chgtol 1e-16 or trtol 10 at tt, or xmu 0.5 at ff, the settling run stopped on
   a time step too small in its first cycle. A step of 5 to 9 ps across a regenerating
   arbiter drives a Newton iterate to about 1e5 V, where the BSIM-CMG model, which has
   no limiting, returns NaN, and ngspice retries every smaller step from that iterate.
   About 100 of the 24128 rejected points of the CI run at tt were Newton failures and
   the rest truncation-error rejections spread over the cycle. The run keeps chgtol
   1e-17, trtol 7 and xmu 0.4. The safe options (vntol 1 mV) save about 13% of
   iterations, not the third that the budget needs. Open, listed under ci_time.

Lag precision of the settling run
   REF-to-FB times moved 0.5 to 2 ps between solver settings with the same TDC counts,
   because the behavioural FB edge has no breakpoint and is crossed in 4 to 6 ps steps.
   phase_pp and freq_error_ppm carry about 2 ps and 16 ppm of numerical error, far
   inside their limits. A rerun of the CI deck matched the CI run exactly.

Settling run over budget at three corners
   The tt settling run cost about 50 CPU minutes, 77% of it in loading devices, and
   the twelve kit flip-flops of the capture register held about 70% of its
   equations, so sign-off could not make it at ss and ff within the CI run's time.
   The flip-flops only sample decisions that the arbiters already hold. The settling
   run now takes a copy of vdl_tdc without the register, which the bench writes from
   spice/vdl_tdc.sp at run time, and the register is cosimulated with the filter.
   Each arbiter output carries a kit inverter as the D-pin load, and the register is
   clocked from the capture node through two kit inverters, as in vdl_tdc. Both
   decks, with the dither delay wired, were run at tt in design runs from one
   characterisation:

   ==================  =======================  ======================
   Figure              register on transistors  register cosimulated
   ==================  =======================  ======================
   equations           8736                     2846
   CPU seconds         2447.1                   1080.4
   phase_pp_ps         9.57                     10.61
   freq_error_ppm      77.2                     85.9
   lock_lag_ps         262.69                   263.20
   settle_cycles       14                       15
   agreement_pct       18.31                    18.46
   ==================  =======================  ======================

   Two of the 50 filter samples read counts one apart, each where the lag lay within
   0.6 ps of a transition, and the lags of the following cycles differ by up to
   2.3 ps. The figures agree within the 2 ps and 16 ppm of numerical error given under
   Lag precision of the settling run. With the register cosimulated the run cost
   890.4 CPU seconds at ss and 1251.0 at ff.

Agreement at tt with the dither delay
   With the dither delay wired, the tt settling run read agreement_pct 20.69 with the
   register on transistors and 20.75 with it cosimulated, over the limit of 20. The
   model started at the run's first lag less the latency that the lock bench measures
   on its own deck (197.0 ps at tt), while in the run's first cycle the converter's
   start followed REF by 193.7 to 193.9 ps, so the model began about 3 ps further
   from lock (4.8 ps at ff). The model now starts at the first lag less the latency
   measured in that cycle, which gives 18.3% and 18.5% at tt, 12.8% at ss and 10.3%
   at ff. What remained at tt was the rise time (67 to 71 ns in the run, 55 to 58 ns in
   the model), because the model's step ran without the dither. Near lock its
   undithered count held the lag at the 5/6 edge with a high gain, while the run's
   dithered count stays linear and closes the last picoseconds more slowly. The model's
   step now runs its own LFSR from the state that gives the settling run's levels, and
   checks every cycle's level against the run's. On the same settling runs the
   model's rise time came to 63.6 ns at tt, and agreement_pct to 11.0% at tt, 9.6% at
   ss and 11.5% at ff.

Model bench
-----------

Vernier chains started from ground
   With uic and no rest state the slow edge died after stage 7 at ss and N = 15, and
   at tt the steps came out up to 2% off, because the starved nodes and arbiters were
   still settling when the edges arrived. The model bench starts every cell and
   arbiter in its rest state, as the tdc bench does.

Ring noise at the buffer's switching point
   With ring node 1 held at 0.350 V at tt, the operating point of the .noise run went
   to nan and the analysis stopped. That point is repeated 20 mV higher; 3 mV was not
   enough.

Pump current at ff
   The operating point of the pump with dn high fails at ff at node xbias.pgate,
   even from 0.15 vdd. The pump current comes from a 500 ns ramp after a supply ramp
   under uic, less the loop capacitor's own ramp current.

Kit flip-flop missing under sign-off
   The model bench's chains runs stopped on an unknown subcircuit under sign-off,
   because the bench did not list DFFHQNx1_ASAP7_75t_R, which benches/env.sh writes
   into its netlist. The bench lists it now.

DCO law near 4 GHz
   The model's law misses the held-back codes by up to -8.8% at tt (band 45, fine
   20: 4.504 GHz measured, 4.106 GHz from the law), and +2.2% and +0.3% at ss and
   ff, because the law is fitted to the range ends and the fine step and puts 4 GHz
   about four bands above the measured band 39 at tt. Calibration absorbs the gain,
   so the loop figures hold, but the model's band search runs on the wrong bands.
   The law now passes through the measured band nearest 4 GHz at fine 64 with the
   measured fine step as its slope there, and each side of that band has its own
   exponent fitted to its own end of the range. On the model bench's own runs the
   worst held-back error is -0.18% at tt, +0.08% at ff and +2.45% at ss, where the
   worst point lies at band 29 (2.0 GHz), far below the locked bands. Within twelve
   bands of the target band it is under 1% at every corner (design runs of the model
   bench at tt, ss and ff).

DLL blocks unseen by the model bench
   The model bench set the DLL biases from a copy of one loaded cell and never read
   spice/dll1.sp or dll2.sp, so a slip in a DLL block could not move a model row. It now
   times each real block at its detector inputs. With the detector's reference moved to
   the unbuffered clock (the fault dll1_detector_reference) the bandwidth at tt reads
   9.9 MHz. Dummy arbiters left off dll1's taps move its line by only 0.03%, so no model
   row can catch that slip.

Line and chains runs at ff stop short
   At ff the first try of the line run stopped at 1.11 ns in sign-off, and in a
   design run of the model bench each chains run stopped near 0.5 ns, so every one
   was repeated at the finer step (step cut to 0.7 and chgtol 1e-17), which ran
   through. At ff these runs now start at the finer step, and the bench took 397
   CPU seconds against 434 with the same figures.

Chains on idle pumps in the model bench
   The model bench takes its TDC gain from the chains with the DLL biases held by
   ideal sources, which leaves out the charge that the chain cells put on vbn and vbp
   as their edges run. A design run at ff moved the chains onto both pumps, idle with
   their loop capacitors at the lock voltages, dll2's Cextra and the bias wires, so
   that those kicks would move the biases as on the chip. Under uic the internal nodes
   of each pump's replica start at zero and lifted vbp1 by 7 mV within 0.2 ns, after
   which it drifted back by 4 mV over the conversion, so the step read 12.57 ps at N =
   15, 0.943 of T/20, against 13.81 ps with the converter firing in the tdc bench. A
   start from the operating point instead of uic found none, because gmin and source
   stepping both failed at the capture register's flip-flops. The chains stay on held
   biases (model_tdc_gain in the pending list).

   A second design run at ff and N = 15 started every node of the pumps and the bias
   block from an operating point of the pumps alone at the lock voltages of the model
   bench's line run, and fired the converter twice, 4 ns apart, with stop behind start
   by 5.5 and then 11.5 steps. The start transient was gone, and by the second
   conversion the chains' own edges had moved vbp1 and vbp2 by -2.7 mV and vbn1 by -0.4
   mV. The step read 12.78 ps in the first conversion and 12.74 ps in the second, 7.5%
   under the 13.77 ps of tdc_step in the CI run of 758b6ce and 5.5% under the 13.48 ps
   of the same deck with the biases held. At N = 16 the idle pumps gave 12.20 ps at tt
   and 12.50 ps at ss, against 12.50 and 12.74 ps held. A converter firing on idle
   pumps therefore shortens the step, and the excess of the firing step over the held
   lines comes from the DLLs acting in their loops (their static errors and their
   correction while the converter fires), which a deck without the DLL loops cannot
   give. The model bench keeps the held biases, now started from the pumps' operating
   point, and the idle-pump deck serves the lock bench's agreement model, whose
   settling run also has idle pumps. The third attempt is a firing run with both DLLs
   in their loops inside the model bench, whose cost (6 to 13 CPU minutes a tdc bench
   run) the model bench can't yet carry within its budget.

TDC gain outside the model's range under a planted fault
   In the CI run of 92d5d73 the planted fault that takes dll1's detector reference from
   the clock input gave bandwidths of 10.2 MHz at tt and 14.3 MHz at ff, but at ss the
   model bench stopped, because the faulted step at N = 17 gave a TDC gain of 0.514 of
   T_dco/20, and its run at 0.94 of that gain (0.483) lay outside the model's accepted
   range of 0.5 to 2. The fault therefore counted as not caught. The model now accepts
   0.25 to 4, which still rejects a step given in the wrong unit, so that a converter
   far off its step still gives loop figures to judge. A design run of the model bench
   at ss with the fault applied then gave 14.3 MHz.

Ring noise at ss and -20 C
   At the ss_cold crossing (ss, 0.665 V, -20 C) the held-node .noise run of the
   oscillator found no operating point at kicks 0 and 15, nor 20 mV higher, and the
   bench stopped before the loop model. Gmin and source stepping ended in NaN at every
   node, and the transient operating point stopped on a time step too small at the
   sense buffer. At -20 C the nodes between two devices that are both off leak so
   little that they almost float. A point that gives no density is now repeated with
   gmin at 1e-9, which solved both points. At points that also solve without it, gmin
   at 1e-9 moved the densities by under 0.01%.

DLL lock time estimated at one ratio
   The model bench estimated each DLL's lock time at N = 16 from the pump current and
   the line delay and assumed that the flag rises once the mean detector pulse is under
   6% of the period, and the model used that time at every ratio. Its cold start
   therefore locked at ss with N = 17, where on transistors DLL1's flag never rose. The
   model bench now locks both DLLs from reset on the schematic at N = 15, 16 and 17 with
   the tdc bench's lock mode, and the model takes a lock time for each ratio, or never
   for a flag that did not rise. On the earlier flag a design run at ss ended the cold
   start at N = 17 in dll_fail, with two bring-up failures, and printed no loop
   figures.

Control logic
-------------

Code path through the PI filter
   The stock flow routed the logic with no violation but left -1.77 ns of setup
   slack at the slow library corner and -0.23 ns at the fast one, every failing path
   from code[11:0]. The code was then constrained at 2.8 ns after REF, and the
   population count, the PI arithmetic and the clamps behind it took 3.08 ns at the
   slow corner against the 1.2 ns left. The filter now works out its integrator, fine
   code and residue for all 13 counts from registered values, among them kp and ki
   times each dither level's offset, and after the code only the population count and
   a 13-way select remain. A saturated code is decoded from the code itself, and the
   band steps come from registers. A run of the flow bench then read +0.140 ns at slow
   and +0.573 ns at fast, and an equivalence bench against the earlier filter found no
   mismatch in 1.2 million cycles. Its first full run found 719, after a reset_n pulse
   with kp and ki nonzero, because the registered products clear on reset_n. In
   txpll_ctrl kp and ki reset with them, so the testbench now loads the filter after
   every reset and gain change, as the sequencer does.

Code arrival after the constraint
   The SDC gave the TDC code a max input delay of 2800 ps on clk_ref, written from the
   cell delays, and no bench measured it. The capture register is clocked by the
   thirteenth slow cell after the dither, so the code settles with the locked delay of
   the chain: 2.982 ns after the start input at ss and N = 15, 3.058 ns with the wire
   loads doubled, and about 0.2 ns more with the dither delay ahead of it. Against the
   earlier constraint the bench read -182 ps at ss and -109 ps at tt. The tdc bench now
   measures when the captured code settles and when it first changes, in both
   directions, against the input delays that it reads from the SDC (code_arrival). The
   max is 3350 ps, which left the filter's path from the code -0.41 ns at the slow
   library. The count is no longer formed as a number: a sorting network turns the code
   into a thermometer of its ones and a tree of two-way selects picks the result. The
   flow then closed at +0.008 ns at the slow library and +0.353 ns at the fast one
   (make flow at b7328dd), with the loop latency unchanged and the equivalence bench
   clean over 1.2 million cycles. The equivalence bench takes about 20 CPU minutes in
   Icarus on the new select, against about three before, so CI runs the tests beside
   the sign-off.

Fine code held through a restart
   After a restart from lock the fine code stayed at the last loop value through
   reset and band search, because in those states the filter reloaded its own
   output. The sequencer now forces fine 64 in reset and search. Found by the logic
   testbench's loss-of-lock case.

Acquire time-out after a loss of lock
   With restart on loss of lock disabled, a loss of lock led to acq_fail after 256
   cycles, which opened a loop that would have recovered. Acquire then had no time-out
   after a loss of lock, until the bring-up code found that a reference beyond the
   fine range left the sequencer in acquire with no flag (No relock time-out).

No relock time-out
   With restart on loss of lock clear, a reference beyond the fine range left the
   sequencer in acquire for ever with no flag, and only the software time-out ended
   the wait. Acquire now sets acq_fail 1024 cycles after a loss of lock, four times the
   256 given after close, because a relock starts from the integrator as the loss of
   lock left it. In the loop model with the typed-in parameters the slowest relock
   after a REF phase step of 0.5 to 3.5 ns took 416 cycles (a half-period step at ff).
   The timer grew from 9 to 10 bits. Found by the bring-up code run against the
   Verilated logic.

Undefined state code held
   An undefined state code (9 to 15) fell into the default branch of the sequencer,
   which held it with no flag until enable was cleared or a new ratio was written.
   Such a code now sets lol and restarts the sequence on the next cycle. Found by the
   bring-up code run against the Verilated logic, with the state register set to 12
   in lock.

Calibration failure forced too weakly at ss
   The bring-up case that forces a calibration failure first took a fine gain of 0.3
   times the corner's. In the model bench at ss, with the parameters that it measured,
   the two calibration counts then differed by 12, exactly the count floor, so the
   logic calibrated and locked, which is right for that gain, and the case read as a
   failure (bringup_failures 1 at ss at both wire scales, in a CI run of 680d720 that
   was stopped once it showed). The case now forces a tenth of the corner's gain,
   about 3 to 4 counts, and gives cal_fail at tt and ss on the same parameters.

Register header needed C11
   The generated C header asserted its packing with C11's static_assert, so a C99
   build of the bring-up code failed. The header is now generated for gnu99, and the
   bring-up code checks the packing itself.

Counter crossing latency
   The DCO/4 count crosses into the REF domain in Gray code, so a sample is off by
   at most one count but arrives two cycles late. Each count window therefore waits
   four cycles, which makes the band search 408 cycles and the calibration 520,
   against the plan's 396 and 516. Cold start stays within 4.4 us in the loop model.

Loop model
----------

DCO law
   A period linear in switched capacitance missed the range at ss by 30% and at ff
   by 11%, because the band step near 4 GHz lies near one end of those ranges, and a
   quadratic fit had several roots and a pole. The model's law has dT/du = k T^p,
   with p fitted to both ends of the range and to the fine step near 4 GHz, which is
   monotonic at every corner.

Loop peaking under 2 ps of phase modulation
   With 2 ps of sinusoidal phase modulation on REF the loop model read 1.36 to
   2.57 dB of peaking and 4.24 to 7.67 MHz over corners and ratios, over the 1.5 dB
   limit at 8 of 9 points, while 10 ps gave the sampled-loop figures. The fine code
   was rounded down to whole codes, so a proportional step of 0.2 to 0.5 code for a
   quarter step of error was mostly lost. In the model a fine code with its exact
   fraction gave 0.74 to 1.47 dB, and eight dither levels gave nothing over four. A
   first-order sigma-delta modulator on the fine code at the REF rate
   (ctrl.modulator_enable, set at reset) gives 0.80 to 1.21 dB and 5.15 to 6.08 MHz
   with typed-in parameters, and lowers the model's jitter by 0.1 to 0.6 ps.

Model TDC transition against the settling runs
   The model's 5/6 transition sits at six steps with the typed-in arbiter offset
   of 0, while the settling runs' own counts put it 2 to 5 ps lower, so the model's
   lag after the 60 ps step ends 3 to 6 ps longer, and at ff, whose TDC step is
   still a placeholder, agreement read 11.6% on the CI run at ad5551a. With the
   offsets read from the counts it reads 2.3 to 4.2%. The fix is a measured arbiter
   offset and ff step in the corner files.

Filter gains lost in the model's step run
   The step run loads the sequencer and the filter registers directly, and with kp
   and ki alone the gains fell back to 0 on the next edge, because Verilator
   recomputes kp_next and ki_next only after a clock edge. Both are loaded now, and
   the run checks the state and the gains every cycle.

Single-cycle FB jumps in the settling run
   In cycles where the fine code changes, the settling run's FB edge moves about
   1 ps for one cycle with no matching move of the oscillator's phase, most likely a
   time-step effect on the FB edge. The agreement measurement passes both lag series
   through a three-cycle median.

Loop bandwidth and peaking from one noisy draw
   The model bench read bandwidth and peaking from one noise seed a ratio, with the
   peaking taken as the largest gain of 19 single tones, each fitted over 16384 REF
   cycles. Every tone's gain carries the loop's noise, so at tt and N = 15 with the
   typed-in parameters the peaking read 0.74 to 1.35 dB over 16 seeds (standard
   deviation 0.16 dB), against a limit of 1.5 dB. The tones are now recorded over
   65536 cycles at the REF edges, the sampled PI loop is fitted to all of them, and
   bandwidth and peaking are read from the fitted response. Over 8 seeds the peaking
   then spreads by 0.015 to 0.031 dB at every corner and ratio with the typed-in
   parameters, and by 0.024 to 0.037 dB in design runs of the model bench at tt and
   ff.

Dither delay
------------

Ramp-only dither units
   Units on the ramp node alone, with rvt switches, gave steps from 0.974 to 1.030
   of cell1/64 over the locked range at tt, because about 30 ps of the cell delay is
   not ramp and the switch lag matters more at fast bias. lvt switches and a second
   unit on the fall node hold the step within 0.6% at tt.

Dither step against corner
   With the levels set at tt, the step was 4% low at ss and 9% high at ff, because a
   third of each unit was switch capacitance, which does not follow cap_scale while
   the DLL holds the cell delay. The ramp is now a doubled cell, and each unit puts a
   series plate and a tied plate on both nodes, so the plate wire cancels to first
   order and the switch is a small share of the unit.

Plate lag with 1-fin switches
   With 1-fin series switches the scale fell 2.3% at ss and 1.8% at tt with doubled
   wire loads, because the plate lags the ramp through the switch resistance. 2-fin
   series switches leave ss at -1.2% and ff at +0.2% against tt.

Level 1 at ss and 170 ps
   With 0.671 and 0.691 fF plates, level 1 at ss and a 170 ps cell read 0.980 of a
   quarter step, because at ss the step grows 1.7% faster than the cell across the
   locked range. The plates are trimmed to 0.675 and 0.695 fF, which gives 0.985 there.

Code change during the ramp
   A code change while the edge is in the block moves it early by up to 2.2 quarter
   steps, because the tied plate's far side is switched to ground and kicks the ramp.
   The clean window at tt is a change at least 267 ps before or 283 ps after the
   input edge, and the logic changes the code 2 ns before.

Shared bias in the dither bench
   Four dither blocks and their loads on one replica bias shifted the load cell's
   delay by up to 1.3 ps with the code, because edges switching together kick vbn and
   vbp. Each block has its own replica in the bench.

Dither delay latency at the start of the transistor run
   With the dither delay wired between REF and the TDC start input, the lock bench
   measured the block's latency at level 0 on a settled edge of a short deck (197.6 ps
   at ss) and added it to the lock lag. In the ss transistor run the first REF edges
   reached the start input after 187.9 and 192.5 ps, so the first sample read count 8
   and the bench's check failed (CI run of a090e5c). The tt run read 190.7 ps in its
   first cycle and passed with counts 5 and 6. Without the block the first ss sample
   reads count 7, the top of the window that the check accepts, so the ss run has
   little room for a start error. The block's inner nodes and plates
   start from the deck's rest state, and its first edges run faster than a settled
   one. The wiring was taken out of the lock decks again. The fix is to start the
   block from its settled state, or to give the transistor run a reference cycle
   before its first sample.

Start kick of the DLLs in the transistor run
   In a design run of the lock bench at ss with the dither delay wired, the transistor
   run read count 8 again in its first sample. The run started both DLL lines at rest
   at the searched lock voltages. The first clock edge of each line found no tap edge,
   and up held until the late-up clear ended it, which lifted vctrl1 by 10.0 mV and
   vctrl2 by 6.5 mV at ss. The dither block runs on the DLL1 bias, so the first REF
   edge reached the converter start after 187.9 ps against 196.6 ps in the later
   cycles. The block's own rest state was not the cause. As in the tdc bench, a 2.75 ns
   run of the transistor deck from the lock voltages now measures each control voltage
   half a clock period after its line's first edge, and the transistor run starts each
   one lower by that kick (10.0 and 6.5 mV at ss, 12.2 and 8.2 mV at tt, 13.7 and 9.6
   mV at ff), with vbn and vbp moved alike. In design runs of the lock bench at tt, ss
   and ff (LOCK_RUNS=transistor, the ff run at a charge tolerance of 1e-15 from its
   start) the first start edge then came within 2.2 ps of the later ones, and every
   sample passed the count and sign checks. The first ss sample reads count 7, as it
   did without the block, while the second reads 6 with the start-to-FB time 0.4 ps
   shorter. A run of the same deck that saved the chain taps gave a step of 11.9 ps in
   the first conversion and 12.4 ps in the second, with vbp1 and vbp2 about 1.4 mV
   higher in the first than one cycle later, before the converter's pull had moved them
   (see Converter pulls the live DLL biases). Stage 7 then decided on a stop edge 2.0
   ps ahead of the start edge and read as start first.

Wire loads
----------

Straight DLL lines
   The first floorplan ran each DLL line straight along its row, with the clock buffer
   at one end and the detector beside the last cell at the other, so the buffered clock
   carried 18.8 um (DLL1, 3.7 fF) and 29.5 um (DLL2, 5.8 fF) of M2 to the detector. In
   design runs of the tdc bench at tt and N = 16 from reset on the same netlists, the
   idle static errors were +1.54 and +2.02 ps against +1.39 and +1.35 ps without the
   estimated wires, because the slower clock edge at the detector no longer matched the
   edge of a tap. The wire's resistance, which the netlists do not carry, would have
   delayed the detector's reference by a further 2.5 and 5 ps. Each line is now folded
   into two rows, so that its buffer, first cell, last cell and detector meet at one end
   and the clock wire to the detector is 2.2 um. The same bench then gave +1.40 and
   +1.39 ps. The runs without the wires and with the straight lines stopped after their
   lock run at the bench's fit of the settling ratio, which found no cycle error between
   2 and 80 ps after the lock flag, and the run with the folded lines went on through
   the converter.

Fine plates
-----------

Fine plates started at 0 V
   dco_gain_ratio read 2.109 at ss in one run of the lock bench (CI run of cf68639),
   from one reference cycle of the transistor run in which fine stepped from 63 to 64.
   The six low fine capacitors (20.5 fF) had been held at 0 V since the start of the
   run under uic and shared about 13.7 fC with ring1 when they came on. An off plate
   does not sit at 0 V. Its switch leaks both ways, and the plate settles some 60 mV
   under ring1's high level, at 0.76 to 0.80 of vdd (Fine and band plates, Off
   plates). The oscillator decks of the lock bench now start every off fine and band
   plate at 0.78 vdd and every on plate with its ring node. Design runs of the lock
   bench (LOCK_RUNS=transistor) then read 1.050 at tt, 1.065 at ss and 1.074 at ff,
   with fine stepping between 63 and 64 twice in the ss run.

Charge kick of a fine bit
   A fine bit that comes on shares charge between its plate and ring1, and the ring's
   phase moves ahead whichever way the charge flows. In the check of Fine and band
   plates (Charge kick of a fine bit) the kick reached 0.23 ps for bit 2 and 4.5 ps for
   the MSB, against a tenth of a fine step's phase in a cycle of 7 to 10 fs. A plate
   that goes off and comes on at the same ring1 level shares little charge, and the
   MSB still kicks by 0.13 ps there at tt and 0.61 ps at ss. The switches are not
   retimed in the blocks (see Retimed fine switches).

Fine switch clocked from out
   The first retime of the fine switches clocked each register from out. In design runs
   of the dco with its loads at each corner's lock band, out rose 25 to 41 ps after
   ring1 and the kit flip-flop's output followed 43 to 100 ps later, so the gate of
   bit 6 moved 67 to 74 ps after ring1's rise at ff, 90 to 102 ps at tt and 116 to 141
   ps at ss, where ring1 falls 123 to 125 ps after it rises. At ss every switch would
   have moved on ring1's falling edge. The registers were then clocked when ring3
   falls, through a sense pair, a sixth of a cycle earlier, and the gate moved 22 to
   68 ps after ring1's rise at the three corners.

Retimed fine switches
   With each fine line through a kit inverter and a kit flip-flop clocked from ring3,
   the toggle kick of a bit that goes off for 40 ns and comes back (its phase after
   less its phase before, less the phase of the cycles off) read in design runs of
   the plate-kick bench +0.011, -0.007 and -0.003 ps for bit 2 at tt, ss and ff, within
   the bench's numerical spread, and -0.284, -0.469 and -0.158 ps for bit 6, 35 to 50
   tenths of a fine step's phase in a cycle, because the MSB's plate comes back 35 to
   40 mV under ring1. With the registers the lock bench's transistor run at ss read
   dco_gain_ratio 1.159, counts 5 and 6 from the first sample, spur -52.2 dBc and 2.69
   mW, and the dco bench at tt took 776 CPU seconds against 332. In the model bench at
   tt and ff, the held-node .noise of the oscillator then found no operating point at
   any point of its first try with the seven flip-flops in the dco (NaN on their
   internal nodes, then a time step too small at the ring's foot), and the runs were
   stopped during the retry with gmin raised, so the registers were first left out of
   the blocks.

   The registers now sit in their own block, fine_retime, clocked from the dco's
   fine_clock port (the sense pair on ring3), and the parent places it between the
   logic's fine lines and the switches. Decks that hold the ring or set fine
   statically take the dco alone with a 4 fF load on fine_clock (seven clock pins of
   0.47 fF at tt and their wire), so no flip-flop is in a .noise or held-node deck. A
   design run of the model bench at tt then found every operating point of the
   held-node noise run (-95.87 dBc/Hz at 1 MHz), and the dco bench's sweep at tt took
   250 CPU seconds. Design runs of the lock bench's transistor run read
   dco_gain_ratio 0.993, 1.173 and 0.915 at tt, ss and ff (fine 31 to 33, 65 and 66,
   66 and 67), so none crossed the MSB carry, and the ff run took 2049 CPU seconds,
   about a fifth more than before. The MSB's toggle kick is not in the loop model.

Register start in the lock decks
   A .ic on the outputs and clock of the retime registers did not hold, because the
   kit cell's internal nodes start at 0 V under uic, and the registers took an
   arbitrary first state. Every fine plate now starts at 0.78 vdd, and the first
   fine_clock edge, within the first ring cycle, moves each switch during ring1's high
   half-cycle.

Lock on the MSB carry
   In a design run of the lock bench at ss at revision 557539f, fine moved between 63
   and 64 in the transistor run, and dco_gain_ratio read 1.627 against the 1.065 of
   the run with the plates started where they settle. Every such step turns bit 6 and
   all the low bits over, so the loop sits where the plate kicks are largest. The band
   search aims the preset at the middle of the fine range, and the modulator toggles
   the codes around it. Aiming the search at a code away from 64, which the band
   overlap of at least a third of a band allows, or splitting the MSB into equal units,
   would keep the carry out of lock. Neither is built.
