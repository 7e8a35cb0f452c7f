Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below carries its failing case, the fix
taken into the plan, and the test or run that covers it. A finding whose part is
not built yet stands in signoff/pending until that part exists.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Loop gains chosen without the one-cycle latency (alpha 0.13, beta 2.6e-3) give
       7.6 MHz and 0.95 dB in the sampled loop, over the 7.5 MHz limit before any gain
       error.
     - high
     - Gains set in the sampled domain with the latency: alpha 0.105, beta 1.9e-3
       (5.9 MHz, 1.0 dB). The loop filter acts on the error in steps (e/2), with kp
       carrying 6 and ki 10 fractional bits.
     - loop_bw and loop_peaking (model bench); the loop filter testbench
     - Loop filter testbench passes in make test (gains, fractional bits, latency). The
       lock bench sets kp and ki from the DCO gain it measures. loop_bw and
       loop_peaking wait for the model and are pending.
   * - R2
     - Locking the DLLs before the band search leaves band 32 at about 3.3 GHz (ss) or
       5 GHz (ff); the cells would need 150 to 240 ps, both DLLs time out and every
       cold start stops.
     - high
     - DLLs held in reset through the search and released for the calibration counts;
       locked range of the delay cell widened to 170 to 225 ps.
     - tdc bench locks both DLLs from reset at every corner and ratio; cold_start
     - Partly covered. The sequencer releases the DLLs for the calibration counts, and
       cold_start is met in the model bench at every corner (4.11 to 4.30 us). The
       closed-loop tdc bench (make tdc-closed) locks both DLLs from reset at tt and ff,
       N = 15, but is not in sign-off (dll_lock_in_signoff in the pending list).
   * - R3
     - DLL static phase error is magnified 16 times in the step: delta1 = +4 ps and
       delta2 = -3 ps give 14.5 ps at N = 15.
     - high
     - Static error within 2 ps (DLL1) and 3 ps (DLL2), current-matched pump, short
       reset delay in the phase detector, detector input loaded like an arbiter.
     - tdc bench prints delta1 and delta2 at every corner and ratio; tdc_step
     - Met in the DLL cases: with the current-steering pump both DLLs lock within
       1.41 ps at tt, ss and ff (make dll-cases and design runs of its decks). The tdc
       bench in sign-off still takes the step from held lines (dll_lock_in_signoff).
   * - R4
     - Band search with 32-cycle counts and a greater-or-equal compare ends one band
       low in about 9% of starts, which needs fine code 129.
     - medium
     - A band counts as high only above the target; the last two steps count 128
       cycles; presets accepted within 24 to 104.
     - logic bench sweep of the target across band offsets; cold_start
     - Built. The logic bench sweeps the target across a whole band at each corner's
       band-to-fine ratio (24 of 24 starts locked at tt, ss and ff), and cold_start is
       met at every corner in the model bench.
   * - R5
     - Regulating code 6 lets the phase wander across a whole step: 3.6 ps rms at 1 to
       5 MHz.
     - high
     - The loop regulates the edge between codes 5 and 6 with the error 2 code - 11.
     - loop filter testbench (error and sign); lock bench; jitter from the noisy model
     - Built. The loop filter takes the error 2 code - 11, tested in the loop filter
       testbench, and the lock bench regulates the 5/6 edge. The jitter row waits for
       the model.
   * - R6
     - Loss of lock trips during acquisition in about 37% of starts and can restart
       forever on a ratio change.
     - high
     - Loss of lock armed only after lock, cleared at each sequence start; acquire
       time-out of 256 cycles.
     - logic bench (cold start at each ratio, 16 to 17 change)
     - Built. The logic bench's cold starts at 15, 16 and 17 and its 16 to 17 change
       lock with no sticky flag.
   * - R7
     - A binary search can't tell at band 0 or 63 whether the target is reachable.
     - medium
     - At the table ends, search_fail comes from the calibration counts extrapolated
       to fine 0 and 127.
     - logic bench and bring-up with the reference out of range
     - Built. The logic bench's reference-high and reference-low cases end in
       search_fail alone.
   * - R8
     - REF falls at stage k at 2.0 + 0.2k ns, before the capture at 2.6 ns, so a latch
       or precharged arbiter loses bits.
     - high
     - Arbiter of flip-flop form that holds until its next clock edge; capture after
       the end of the slow chain.
     - tdc bench reads the captured word at N = 15, 16 and 17
     - Built. The arbiter is a sense-amplifier flip-flop that holds until the next stop
       edge, and the capture register is clocked by a thirteenth slow cell. The tdc
       bench reads the captured word at each ratio.
   * - R9
     - No bench measured the DLL lock time, so two waits could pass 5 us unseen.
     - medium
     - The tdc and model benches lock both DLLs from reset on transistors and pass the
       lock time on.
     - tdc bench prints each lock time; cold_start
     - Partly covered. The model bench estimates both lock times at its corner from
       the pump current and line delay (21.4 and 21.5 ns at tt), which is optimistic
       against the from-reset runs (22.6 and 27.9 ns at tt, 21.9 and 26.1 ns at tt and
       N = 15 in the closed tdc bench). The closed tdc bench is not in sign-off.
   * - R10
     - CI budget short by about three times (about 680 CPU minutes).
     - medium
     - Each sweep made cheap (DLLs locked once, clocks then held, dt ramped 2 ps a
       cycle); the lock bench characterises N = 16 only; CPU per bench recorded.
     - CPU table in the README
     - The converter costs about a CPU minute a reference cycle, so the plan's sweep is
       about 90 CPU minutes a run. Sign-off reads two captured words and takes the step
       from the tap edges of the held converter, and the sweep with a lock from reset
       is the make target tdc-sweep. CPU minutes per bench are in the README.
   * - R11
     - TDC gain error from mismatch (16 e_s - 15 e_f, about 19% sigma) is held by no
       row.
     - medium
     - Partly fixed: static-error budget of R3, step per seed printed, worst-seed
       bandwidth in the datasheet; a loop-gain trim is planned once the specification
       is built.
     - tdc_mismatch (step per seed); datasheet figure
     - Not built. The tdc_mismatch bench is pending.
   * - R12
     - With the band frozen, 10 to 20 C of drift puts the integrator at a rail.
     - high
     - The band follows drift in lock and the integrator is re-centred by the band
       step.
     - logic bench with a drifting DCO in the model
     - Built. The band follower re-centres by the band_step register (see S2), and the
       logic bench's drift case holds lock through two band changes.
   * - R13
     - A fine range of 128 MHz over 127 steps needs more than 1 MHz a step; kp with 4
       fractional bits rounds by 3.9%.
     - low
     - Fine step at most 1 MHz over at least 120 MHz; kp with 6 fractional bits.
     - dco bench; loop filter testbench
     - kp has 6 fractional bits. The fine step is 1.09 MHz at tt and 1.53 MHz at ss
       from the dco bench, over the plan's 1 MHz, because the ring's corner spread sets
       both band and fine weights. It is a plan budget, not a row, and is recorded in
       the design failures.

Findings of the second review
-----------------------------

A second reading of the plan, with no simulation, found two further cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - In lock FB stays near the 5/6 edge, so the TDC acts as a bang-bang detector.
       With a 12.5 ps step and 2.1 ps rms jitter its mean gain is
       12.5 / (2.507 x 2.1), about 2.4 times the linear 20 codes a cycle. alpha
       becomes about 0.25 and the bandwidth about 18 MHz, while a linear calculation
       or a 60 ps step still gives 5.9 MHz.
     - high
     - The model bench measures bandwidth and peaking with about 2 ps of phase
       modulation in the noisy locked run, never from a step or a linear formula.
       The TDC gain in lock is linearised, for example by a dither of one step at the
       TDC start input outside the output path, spread evenly over one step in four
       levels and subtracted in the logic. Gains set for the bang-bang gain are no fix,
       because the jitter falls with the bandwidth.
     - loop_bw and loop_peaking from the model bench's noisy run
     - Fixed. The dither delay lies between REF and the TDC start input in txpll and
       in both lock runs (K5). The model bench gives 5.71 to 5.78 MHz and 1.03 to
       1.04 dB at the worst ratio of each corner in the CI run of cf68639, from a fit
       of the sampled loop to every tone (K3). The fine code's sigma-delta modulator
       was needed as well (see V6).
   * - S2
     - A band step measured with 128-cycle counts of DCO/4 (7.8 MHz a count) can read
       31 MHz for a 40 MHz step. When drift moves the band in lock, the integrator
       is re-centred by the wrong amount, the DCO runs about 9 MHz fast, FB moves
       about 68 ps early and the code sits at 0 long enough to flag loss of lock.
     - high
     - The band follower re-centres the integrator by a design constant in fine
       units, not by a counted step. The dco bench shows a band step of 70 fine codes
       at tt, 71 at ss and 71 at ff near 4 GHz, because both are set by capacitor
       ratios. A model case drifts through a band change and bounds the phase
       excursion.
     - model case with a drifting DCO through a band change, lock held
     - Fixed. band_step is a register, 70 at reset. The logic bench drifts the DCO
       by 1.5 bands and back in lock: two band steps, no flag, and a phase excursion
       of 15.2 ps against a 63.4 ps bound.

Review of the first loop
------------------------

The first loop was read as a design review (netlists, benches, sign-off logs and the
lock run's waveforms, with a clean CI run repeated). V6 and V7 are the cases S1 and
S2 above, found again with the first loop's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - A clean CI run took 73 minutes on 8 cores with lock at tt alone (and 116
       minutes at the next landing), against 120 minutes at which a landing is
       refused. The settling run costs about 1.2 CPU minutes a reference cycle.
     - high
     - The lock bench is listed first so that its long runs start at once. The
       settling deck drives REF and FB through kit inverters and lets its step follow
       the converter edges (charge tolerance 1e-17, xmu 0.4, trtol restored to 7).
       About 75% of the CPU goes into loading 948 BSIM-CMG devices, of which the
       delay cells are 36%, the capture flip-flops 30% and the arbiters 19%.
     - the CI run's sign-off log; CPU table in the README
     - Met. The settling run cosimulates the capture register (K1) and costs 18 to
       25 CPU minutes a corner, and the whole CI run of cf68639 took 55 minutes with
       lock at every corner (68 at c01834c with lock at tt alone). The tdc bench still
       costs 4.3 to 10.4 CPU minutes a run against the 4 of the plan.
   * - V2
     - The tdc bench took the step from lines held at an open-loop search, so the
       DLLs' static errors never reached it, and at ff the search failed.
     - high
     - The tdc bench runs both DLLs in their own loops, clocked at 4 and 6 oscillator
       periods through kit inverters. They start near lock from a replica estimate,
       or from reset in the N = 16 run of each corner, which prints both lock times,
       and act until a drift bound falls under 0.5 ps. The converter then fires twice
       on the live biases, and the bench prints delta1, delta2, the bias swings and
       the step.
     - tdc_step and tdc_step_wire2x at every corner and ratio
     - Built. Design runs gave steps of 11.9 to 12.9 ps at tt, 11.9 at ss and 12.5 at
       ff (N = 16), idle static errors within 1.39 ps, and locks from reset in 22.7
       and 26.9 ns at tt. The runs cost 7.5 to 25 CPU minutes against 4, and the
       converter pulls the live biases (tdc_bias_pull in the pending list).
   * - V3
     - A tap edge about 150 ps after the clock edge raced the late-up clear, dn stayed
       set for a period and the line ran away.
     - high
     - The late-up clear fires after 260 ps at tt (166 ps at ff), as long as the
       shortest line at reset allows, from a filter on its own inverter, with dy
       loaded alike.
     - make dll-cases: case (a) from all-zero nodes, case (b) a 16 to 17 step
     - Fixed. Both cases end locked at tt (delta1 +1.28 and +1.09 ps, delta2 +1.17
       ps), and design runs of case (a) lock at ss and ff.
   * - V4
     - DLL1 static error +2.24 ps at tt and N = 16 against the 2 ps budget.
     - medium
     - Current-steering pump whose dummy node an amplifier holds at vctrl, which also
       matches the source to the sink.
     - make dll-cases and design runs of its decks at tt, ss and ff
     - Fixed. Both DLLs lock within 1.41 ps at every corner at N = 16 and at tt and
       N = 15.
   * - V5
     - The settling run holds both pumps idle, so the DLLs never act in it.
     - medium
     - Clocking the DLLs from the behavioural oscillator would add about 460 devices
       to the run's 950 and break its CPU budget, so both pumps stay idle with their
       capacitors preset at the searched voltages, and the bench says so.
     - lock bench notes; README
     - Stated, not fixed. The lock bench's notes and the README say that both
       pumps are idle in the settling run; the tdc bench now runs both DLLs in their
       loops instead.
   * - V6
     - Near the 5/6 edge the TDC acts as a bang-bang detector, so the bandwidth in lock
       follows the jitter.
     - high
     - Four-level subtractive dither from an LFSR in txpll_ctrl, and a sigma-delta
       modulator on the fine code, without which 2 ps of modulation read 1.36 to
       2.57 dB of peaking.
     - loop_bw and loop_peaking from the model bench's noisy run with 2 ps of phase
       modulation on REF
     - Met in the model at every corner (5.71 to 5.78 MHz, 1.03 to 1.04 dB at the
       worst ratio in the CI run of cf68639). The dither delay is wired into both
       transistor runs (K5).
   * - V7
     - A band step counted over 128 cycles misreads a 40 MHz step as 31 MHz and loses
       lock on a band change in lock.
     - high
     - Integrator re-centred by the band_step register (70 fine codes at reset).
     - logic bench drift case
     - Fixed. Two band changes in lock, no flag, 15.2 ps excursion.
   * - V8
     - With about 70 fine codes a band, the preset after the search can lie anywhere
       in 64..134, above the 24..104 window.
     - high
     - A preset outside 24..104 moves one band and shifts by band_step.
     - logic bench sweep across a whole band at each corner's band-to-fine ratio
     - Fixed. 24 of 24 starts lock at tt, ss and ff.
   * - V9
     - The settling run's ring is fitted to the same runs as the model, so agreement
       can't see an error in the loaded ring's gain.
     - medium
     - The transistor run compares FB's movement in each cycle with what the fitted
       gain predicts for the fine codes applied.
     - lock bench, dco_gain_ratio
     - Built. 1.039 at tt and 2.109 at ss in the CI run of 67e8090. The ss figure
       comes from one cycle, where the fine code steps from 63 to 64 and the six low
       fine capacitors, switched off and near 0 V since the run's start, are switched
       back onto the ring. Without that cycle the ratio is 1.024, and with the off
       capacitors started at half supply the cycle moved -4.56 ps against -7.31 ps
       (design runs at ss). The charge shared by a capacitor switched back in is not yet
       reviewed as a property of the fine bank. A design run at ff gave 1.053.

Review of the dither delay
--------------------------

The dither delay was reviewed by a reader who had only the specification, the plan
and the block with its bench and figures. No simulation was made for the review, and
the detector gains below come from a model of the code staircase with 2.1 ps of
jitter.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - txpll_ctrl changes dither[1:0] a flip-flop delay after the rising REF edge,
       while that edge spends 169 to 228 ps in the block, so edge k is delayed mostly
       by level k+1 while the logic subtracts level k.
     - high
     - Register dither[1:0] on the falling edge of clk_ref, keeping the level
       register for the subtraction on the rising edge.
     - dither bench sweeping the code change from 1 ns before to 300 ps after the
       rising edge
     - Fixed. dither[1:0] moves on the falling edge of clk_ref and the level
       register takes it on the rising edge. The window sweep at tt (make
       dither-window) shows a clean level for a change at least 267 ps (0 to 3) or
       167 ps (3 to 0) before the input edge, or 283 ps after it, so the logic's
       2 ns lead is clean.
   * - D2
     - The level scale is 0.96 at ss and 1.08 at ff, so the detector gain moves by
       about 1/(2 - g) while the model takes the levels as exact.
     - medium
     - Hold the scale within 2%, and give the model the measured levels.
     - dither bench at every corner, then the model bench
     - Fixed in the block. A doubled ramp cell with units of a series plate and
       a tied plate and 2-fin series switches gave scales of 0.980 to 1.005 over the
       locked range at tt, ss and ff (make dither-corners, design runs). With the
       plates trimmed to 0.675 and 0.695 fF the ss run gave 0.985 to 1.005, and single
       runs at tt and ff 1.002 to 1.011; the whole set has not been run again on the
       trimmed plates. The model still takes the levels as exact.
   * - D3
     - A plate wire is a fifth of a unit, so at wire_scale 2 the scale is estimated at
       1.20 at tt and 1.28 at ff.
     - medium
     - Make the switch and wire a small share of the unit.
     - dither bench at wire_scale 2
     - Fixed in the block. The plate wire adds to the series step and subtracts
       from the tied step, so it cancels to first order. At wire_scale 2 the scale
       was 0.985 to 0.997 at tt and 0.996 to 1.001 at ff (design runs before the trim,
       0.990 at tt and 170 ps after it).
   * - D4
     - Levels spanning one nominal step make the gain near lock follow the step at the
       5/6 edge, which mismatch spreads by about 45% rms in the reviewer's model.
     - medium
     - Spread the levels over two or three steps, or publish the spread.
     - model bandwidth with each tdc_mismatch seed's transitions
     - Open. The mismatch bench runs the loop model on each seed's transitions
       and gives 3.5 to 10.7 MHz over the 16 seeds at tt (design run), so the
       finding holds. The levels are not yet spread over more steps.
   * - D5
     - The lock decks place FB without the block's latency of about one cell, so the
       start error would fall outside the TDC range once it is wired in.
     - medium
     - Add the measured latency to the lock lag.
     - transistor run reads codes 5 and 6 from its first cycle
     - Fixed in the benches. The ss count of 8 came from the DLLs' first-edge kick
       (K5), not from the block. With the kick removed, the transistor runs of the
       CI run of cf68639 read first counts of 6, 7 and 5 at tt, ss and ff.
   * - D6
     - Level k shifts the code window by k/4 of a step, so code 0 starts at -53 ps
       instead of -62.5 ps at 4 GHz.
     - low
     - State the range as -53 to +75 ps.
     - model 60 ps steps in both directions with loss of lock armed
     - Open.
   * - D7
     - The levels are measured on a private bias at the block's output, not on the
       shared DLL1 bias at the first tap.
     - low
     - Report the levels at the tap.
     - one run with the block ahead of vdl_tdc on the shared DLL1 bias
     - Measured. With the block ahead of four slow cells on one shared bias the
       levels at the first slow tap are 0.994 to 0.997 of a quarter step at tt,
       0.997 to 1.000 at ss and 0.993 at ff with the trimmed plates (design runs).

Review of the calibrated loop
-----------------------------

The calibrated loop (revision 2404b88) was read as a design review: netlists, txpll_ctrl,
the loop model, the benches, and the logs and lock runs of a clean CI run. K4 and K6 to
K8 go with the wire-load re-report, and K10 is taken up once the specification stands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - K1
     - lock_corners, lock_frequency and model_agreement gave no figure at ss and ff,
       because the settling run cost about 50 CPU minutes at tt on this machine, 77% of
       it in loading devices, and the capture register's twelve kit flip-flops held
       about 70% of its equations.
     - high
     - In the settling run alone the capture register is cosimulated with the filter:
       a kit inverter loads each arbiter output as the D pin did, and the register
       takes the decisions on the capture node. The converter copy is written from
       spice/vdl_tdc.sp at run time. The tdc bench derives every clock period from one
       rounded t_dco and reads stop times to twelve digits, the ff transistor run starts
       at a charge tolerance of 1e-15, the model bench's ff line and chains runs start
       at the finer step, and the mismatch seeds run four at a time.
     - settling runs at tt, ss and ff in sign-off; both tt settling decks compared once
     - Fixed. The tt settling run cost 1080 CPU seconds with the register cosimulated
       against 2447 on transistors, with the same figures within the recorded numerical
       error (design runs, failure note "Settling run over budget at three corners").
       In the CI run of cf68639 sign-off made it at tt, ss and ff (1320, 1091 and 1519
       CPU seconds), lock_corners, lock_frequency and model_agreement were met at every
       corner, and the whole run took 55 minutes on 8 cores.
   * - K2
     - The model takes its TDC gain from chains held at the open-loop search (1.015,
       1.010, 1.011 of T/20 at tt), while tdc_step with both DLLs in their loops and the
       converter firing reads 0.965, 0.959 and 1.063, and the bandwidth goes about as
       the gain to the power -2.1.
     - medium
     - The model bench prints bandwidth and peaking at 0.94 and 1.06 times its TDC
       gain, and the README sets the model's gain beside tdc_step. Closing the gap in
       the converter goes with K4.
     - model bench at every corner
     - Partly fixed. In the CI run of cf68639 the bandwidth reads 6.32 to 6.68 MHz
       at 0.94 of the TDC gain and 5.16 MHz at 1.06, within the limits. The model's
       gain is still 1.007 to 1.019 of T/20 against 0.959 to 1.100 for tdc_step
       (model_tdc_gain in the pending list). With the decoupled biases (K4) the two agree
       within 0.5% at tt and N = 15 and 16 in design runs and differ by 1.2% at N = 17,
       and at ff and N = 15 the firing step lies about 2.6% above the idle lines' step. A design run that put the model bench's chains
       on idle pumps gave no usable step, because the pumps' replica nodes start at zero
       under uic (design failure notes, Chains on idle pumps in the model bench).
       In the CI run of 758b6ce the model's step lies within 1% of tdc_step at eight of
       the nine corners and ratios and 2.26% under it at ff and N = 15. A design run
       that started the chains on idle pumps from an operating point of the pumps alone
       gave 12.74 ps at ff and N = 15, 7.5% under tdc_step, because the converter's own
       kicks shorten the step, so the excess of the firing step comes from the DLLs
       acting in their loops. The model bench keeps the held biases, and the lock
       bench's model now takes its TDC from the settling run's own converter on idle
       pumps (agreement 4.35, 2.99 and 7.38% with doubled wires in make lock-wire2x at
       f4dcca3).
   * - K3
     - Bandwidth and peaking came from one noise seed, with peaking the largest raw
       tone gain: over 16 seeds the peaking spread by 0.15 to 0.19 dB, and one seed
       read 1.53 dB at ss and N = 17.
     - medium
     - The sampled PI loop is fitted to all 19 tones, each recorded over 65536 REF
       cycles at the REF edges, and bandwidth and peaking are read from the fit. The
       bench prints their standard deviation over noise seeds 1 to 8.
     - model test of the peaking's spread over 8 seeds (under 0.05 dB); model bench
     - Fixed. The model test reads 0.020 dB, and the CI run of cf68639 gave a
       spread of 0.025 to 0.037 dB in peaking and 0.028 to 0.047 MHz in bandwidth
       over seeds 1 to 8 at the worst ratios.
   * - K4
     - The TDC step lay up to 6% off T/20 (14.12 ps at ff and N = 15 against the 14.4 ps
       limit, -3.5%, -4.1% and +6.3% at tt), because each chain cell puts about 1 fC on
       vbn through its overlap as its edge passes, and the firing-cycle errors of the
       DLLs reached 8.42 and 9.86 ps at ff. The converter deck started under uic, so its
       firing-cycle mean held a start transient.
     - high
     - The tdc bench runs two idle reference cycles before the converter first fires
       and gives the firing errors against their baseline. Each pump holds 4 pF on vbn
       (dll2 a further 3.6 pF) and 0.5 pF from vbp to each rail, with its current from
       a replica (K8). The step's pattern over the ratios is explained in a failure
       note. The vbp capacitance is split between the rails instead of a pull-down held
       during dll_rst, because a capacitor to vdd alone held vbp near vdd after a
       power-up without reset, and the split starts vbp within 20 mV of its working
       level.
     - tdc bench at every corner and ratio, with the step's error from T/20, the
       baseline, the pull and the firing errors printed; make dll-cases
     - Partly fixed. In design runs at N = 15 the step reads +1.2%, +1.8% and +3.6% off
       T/20 at tt, ss and ff, and the firing errors 0.96/2.79, -0.53/-1.82 and
       1.47/4.75 ps, so delta2 at ff still misses its 3 ps budget after five recorded
       attempts. In the CI run of 758b6ce the step lies 0.05 to 3.30% off T/20 at every
       corner and ratio, within 10.6 to 14.4 ps with 0.63 ps of margin at ff and N = 15
       (0.28 ps before), and the firing errors meet their budgets at tt at single wire
       load but reach +2.25/+4.58 ps at ff and -2.19/-4.51 ps at ss over all ratios and
       wire scales (tdc_bias_pull in the pending list). Both DLLs lock from reset at ss
       in 53.1 and 31.7 ns (46.1 and 52.9 ns before), and cases (a) and (b) of make
       dll-cases pass at tt in design runs.
   * - K5
     - With the dither delay wired, the ss transistor run read count 8 first, because
       the first clock edge of each DLL line at rest lifted vctrl by 3 to 26 mV and the
       dither block ran ahead of its measured latency for several cycles.
     - high
     - A 2.75 ns run of the transistor deck measures each DLL's first-edge kick, and
       the run starts each control voltage lower by as much. The dither delay is wired
       between REF and the TDC start input in txpll and in both lock runs, its level
       from the cosimulated LFSR and its level-0 latency in the lock lag. The model's
       step runs through the settling run's own dither levels.
     - transistor run at every corner, count and sign checks from the first sample
     - Fixed. In the CI run of cf68639 every sample of the transistor run passed
       the count and sign checks at tt, ss and ff, with first counts of 6, 7 and 5,
       and the dithered model agreed with the settling run within 11.0, 9.6 and 11.5%
       (18.5% at tt before the model's step carried the dither, failure note
       "Agreement at tt with the dither delay"). The ss first count of 7 comes from
       the converter's first conversion on biases that it has not yet pulled.
   * - K6
     - dco_gain_ratio read 2.109 at ss from one reference cycle in which fine stepped
       from 63 to 64 and six off plates, held at 0 V since the start, shared about
       13.7 fC with the ring.
     - high
     - The oscillator decks of the lock bench start every off plate at 0.78 vdd, where
       its switch's leakage settles it, and every on plate with its ring node. A check
       bench switches one bit back after 40 ns off with ring1 high and low and prints
       the phase kick (make plate-kick).
     - transistor run's dco_gain_ratio at every corner; make plate-kick at tt and ss
     - Partly fixed. Design runs of the lock bench read dco_gain_ratio 1.050, 1.065
       and 1.074 at tt, ss and ff, and make lock-wire2x 1.005, 1.224 and 1.016, but the
       CI run of 758b6ce reads 1.002, 1.627 and 1.073, because at ss the loop locks on
       the MSB carry (failure note, Lock on the MSB carry). The
       check gives kicks of up to 4.5 ps for the MSB and 0.23 ps for bit 2 at ss, far
       over a tenth of a fine step's phase in a cycle (7 to 10 fs). Fine switches
       retimed on ring3 brought bit 2 within the numerical spread and left the MSB's
       toggle kick at 0.16 to 0.47 ps. The retime registers now sit in their own block,
       fine_retime, clocked from a sense pair on ring3, so the decks that hold the ring
       keep the oscillator without flip-flops and the model bench's held-node noise run
       finds every operating point. Design runs of the lock bench read dco_gain_ratio
       0.993, 1.173 and 0.915 at tt, ss and ff, and make lock-wire2x at f4dcca3 0.990,
       1.111 and 0.939. The MSB's toggle kick is not in the loop model
       (plate_kick in the pending list, Fine and band plates).
   * - K7
     - The model's ring noise, -95.88 dBc/Hz at 1 MHz from 4 GHz at tt, sat at the
       figure of merit of an ideal ring (-165.4 dB), the estimate left out the noise of
       the shared head and foot devices, and the DLL's kT/C noise was drawn white in
       every reference cycle.
     - medium
     - The model bench prints the ring's power and figure of merit. make ring-noise
       runs the loaded ring at tt in one transient with seeded noise currents sized
       from the same .noise, on each node and on the shared head and foot, and
       compares its period jitter with the estimate's white FM. The DLL noise enters
       the model as a first-order slow process at each DLL's bandwidth.
     - make ring-noise (Ring noise cross-check); model bench at every corner
     - Checked. The transient gives 64.72 fs a cycle against the estimate's 63.54 fs
       (ratio 1.019), and the head and foot sources alone 20.08 fs, so the estimate's
       white FM stands. The model bench gives a figure of merit of -165.3 dB at tt
       for a ring power of 1.82 mW. The jitter rows rest on that white FM, the .noise
       flicker corner, the DLL kT/C noise as a slow process, the pump noise and the
       TDC quantisation.
   * - K8
     - At ff the DLL control voltage locks at 0.315 V, near weak inversion, and with
       the pump current from a resistor the loop gain a cycle was estimated at 1 to 3,
       against about 0.55 at tt.
     - high
     - The tdc bench prints the ratio of successive cycle errors of each DLL. The pump
       current is now nine times the replica diode's current, with a floor of about
       5 uA from the bias block, so that it follows the cell current over the corners.
       make tdc-mismatch-ff runs the mismatch bench once at ff.
     - tdc bench at every corner; make tdc-mismatch-ff
     - Fixed. In the CI run of 758b6ce the ratios of successive cycle errors lie
       between -0.37 and 0.33 at tt, 0.41 and 0.68 at ss and -0.48 and 0.41 at ff over
       every ratio and wire scale, where the resistor-fed pump ran from about 0.8 at ss
       to -0.3 at ff in design runs, so no corner rings. make tdc-mismatch-ff at revision df833e9 gave a
       worst INL of 1.122 LSB over the 16 seeds (0.976 at tt in a design run of the same
       tree), steps from 8.44 to 17.41 ps (12.74 ps without mismatch) and loop
       bandwidths up to 12.19 MHz over the seeds (tdc_mismatch_bandwidth in the pending
       list).
   * - K9
     - fine, the integrator and the residue reset only on a clk_ref edge, so fine was
       unknown until the first edge, and the register map said that the dither moves
       just after each reference edge.
     - low
     - The loop filter resets them asynchronously with the logic's reset (fine 64),
       and loads the preset on a clock edge as before. The register description says
       that the dither moves on the falling edge.
     - reset test, which now checks every output before the first clock edge
     - Fixed. The reset test reads no unknown output before the first clock edge or
       after release, and fails on the earlier filter with seven unknown bits of fine.

Faults found after the specification
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - At ss with N = 17 DLL1's lock flag never rose, so the cold start ended in dll_fail.
     - high
     - The flag's filter counts only exclusive up or dn.
     - tdc bench from reset, model bench, make dll-flag
     - Fixed
   * - F2
     - The TDC code settled 3.06 ns after REF at ss and N = 15, after the SDC's 2.8 ns.
     - high
     - Max input delay 3.35 ns, code selected through a sorting network.
     - tdc bench (code_arrival), flow bench
     - Fixed
