# Loop model

The loop model is an event-driven simulator of the txpll around the Verilated txpll_ctrl. Each
analog block is a small C++ class named as the block, and the logic is the same SystemVerilog that
the flow builds, so the start-up sequence, calibration, PI filter, fine modulator, dither, band
follower and lock detector all act as they do on the chip. Time advances from one DCO edge to the next, and REF edges,
clk_ref falls, TDC captures and record samples are placed between them. All noise is drawn from
fixed seeds.

## Blocks

| Block | Model |
|---|---|
| dco | period against switched capacitance in fine units u = (63 - band) r + (127 - fine), where r is the band step over the fine step. The law passes through the measured band nearest 4 GHz at fine 64 with the measured fine step there, and dT/du = k T^p on each side of it, with one exponent fitted to the top of the range and one to the bottom. White FM is drawn each cycle and flicker FM comes from ten first-order processes spaced a half decade apart. |
| div4 | toggles clk_cnt on every second DCO edge |
| div_n | FB rises on the Nth DCO edge after div_rst falls and every N edges after that, plus the divider delay |
| dll1, dll2 | lock flag asserted the lock time of the sequence's ratio after dll_rst is released, or never where that lock time is never, restarted while the cell delay needed (0.8 T_dco and 0.75 T_dco) lies outside the locked range. Cells sit at the minimum delay until lock. Once locked, every cell of a line carries its DLL's control voltage noise, a first-order process with the DLL's own bandwidth advanced at each REF edge. |
| vdl_tdc | start delayed by the dither level times T_dco/80. Stage k compares the slow and fast arrival times with the step gain and its own transition error, and each arbiter is clocked by the last FB edge to reach it before the capture, one slow cell after the end of the chain. The chains' own noise is drawn white at each capture. The logic samples the word on the next REF edge. |

A code measured at REF edge k moves fine at edge k+1, as in the logic. The DLLs and the TDC take the
DCO period at the REF edge.

The model bench measures the oscillator at four codes held back from the law's fit and prints the
worst error as law_error_pct. In design runs of the model bench on the schematic, the law met every
check point within 0.2% at tt and 0.1% at ff. At ss, where the measured band 59 lies near the top of
the range, the point 12 bands below it was off by 0.94% and the point at band 29 (2.0 GHz) by 2.45%,
because one exponent spans the whole range below the band.

## Parameters

A corner is described by a file of `name = value` lines, in which `#` starts a comment. A missing,
repeated, unknown, non-numeric or out-of-range parameter stops the model with a message. A DLL lock
time may instead be the word `never`, for a lock flag that does not rise at that ratio, and the
sequencer then stops in failed with dll_fail at the end of its DLL wait there. The files
in tests/cases/model hold figures typed in from the block benches, the oscillator from design runs of
the model bench, and placeholders where no bench has measured the figure yet (the noise, the divider
delay, the TDC transitions and the ff TDC gain).

| Name | Unit | Meaning |
|---|---|---|
| dco_fmin_hz, dco_fmax_hz | Hz | band 0 at fine 0, band 63 at fine 127 |
| dco_band_step_hz, dco_fine_step_hz | Hz | steps at dco_band, fine 64 |
| dco_band | | band whose frequency at fine 64 lies nearest 4 GHz |
| dco_band_hz | Hz | frequency of dco_band at fine 64 |
| dco_white_dbc_1mhz | dBc/Hz | white FM phase noise at 1 MHz from 4 GHz |
| dco_flicker_corner_hz | Hz | offset where flicker FM equals white FM |
| div_delay_s | s | div_n clock to FB |
| tdc_gain_15, tdc_gain_16, tdc_gain_17 | | TDC step over T_dco/20 at each ratio |
| tdc_arbiter_offset_s | s | offset common to every arbiter |
| tdc_inl_0 to tdc_inl_11 | LSB | transition error of each stage |
| tdc_noise_s | s | rms noise of the chain cells on the measured interval, white |
| dll1_noise_s, dll2_noise_s | s | rms cell delay error from kT/C on each DLL's loop capacitor |
| dll1_bandwidth_hz, dll2_bandwidth_hz | Hz | bandwidth of each DLL's loop, which filters its noise |
| dll1_lock_s_15 to dll1_lock_s_17, dll2_lock_s_15 to dll2_lock_s_17 | s | lock time from the release of dll_rst at each ratio, or never |
| dll_cell_min_s, dll_cell_max_s | s | locked range of a delay cell |

## Commands

`build/bin/txpll_model COMMAND PARAMS ...` prints each figure as `name = value`.

| Command | Figures |
|---|---|
| law PARAMS [BAND FINE]... | fitted DCO range, both exponents, the band nearest 4 GHz and its steps, and the frequency at each code given |
| coldstart PARAMS RATIO [TABLE] | coldstart_us from the release of rst_n to locked, freq_error_ppm, band, fine, with every REF cycle written to TABLE if one is given. A start that does not lock stops the model with its flags and state. |
| transfer PARAMS RATIO PS [TABLE SEED] | alpha and beta that the calibration set, bw_mhz and peaking_db under PS of modulation, the fitted alpha_fit and beta_fit, fit_error and tone_peaking_db, with the converter of one seed of a transition table if one is given |
| seeds PARAMS RATIO PS COUNT | bw_mhz and peaking_db at noise seeds 1 to COUNT, their mean and standard deviation, and the range of the calibrated alpha |
| figures PARAMS | at N = 15, 16 and 17, coldstart_flags_N (the flags register at the end of the cold start), and where the loop locked coldstart_us_N, bw_mhz_N, peaking_db_N (2 ps of modulation), jitter_ps_N and spur_dbc_N, then the speed |
| bench PARAMS SWEEP... | the logic bench cases, each on one line |
| dllnoise PARAMS COUNT | each DLL's noise over COUNT REF cycles, dll1_variance_ratio (its variance over dllN_noise_s squared), dll1_correlation from one cycle to the next and dll1_expected_correlation, exp(-2 pi B T_ref), and the same for dll2 |
| step PARAMS STEP TABLE [LEVELS] | the lock bench's settling run, its REF to FB time, fine code and dither level each cycle written to TABLE, and cycles, first_lag_ps and last_lag_ps |
| bringup PARAMS [CASE]... | the bring-up code of sw/ in every case or those named, a line a case, and bringup_failures |
| spectrum PARAMS RATIO TABLE | the locked phase noise with every source on and with each alone written to TABLE, cells, and jitter_SOURCE_ps for each run |

Bandwidth and peaking come from sinusoidal delay on REF at 19 tones from 0.5 to 40 MHz in the noisy
locked loop. Each tone is settled for 512 cycles and recorded over 65536 at the nominal REF edges, and
its gain H is fitted with an offset and a slope. The sampled PI loop with one cycle of latency,

    H(z) = L / (1 + L),  L(z) = (alpha + beta z / (z - 1)) / (z (z - 1)),  z = exp(j 2 pi f T_ref),

is fitted to every tone, and bw_mhz (-3 dB) and peaking_db are read from the fitted H on a fine
grid. The fit is linear in alpha and beta once each gain is written as L z (z - 1), and it is
repeated with each tone weighted by |(1 - H)^2 / (z (z - 1))|, so that it minimises the error in H.
The measurement fails when the lowest tone is not near unity gain and in phase, when the fitted loop
is unstable, when the tones lie more than 0.05 rms from the fit (a loop with one more cycle of latency
reads 0.096) or when the -3 dB point lies beyond the highest tone. tone_peaking_db is the largest
single tone gain, the figure that the bench used before the fit.

A single tone's gain carries the loop's noise, so the largest one varies from seed to seed. At tt and
N = 15 with the typed-in parameters, the largest tone over 16384 cycles read 0.74 to 1.35 dB over 16
seeds (standard deviation 0.16 dB), and the fit to 65536 cycles a tone gives a standard deviation of
0.015 to 0.031 dB at every corner and ratio (design runs of `seeds` with 8 seeds). The bandwidth
spreads by 0.02 to 0.03 MHz, except at tt and N = 16, where the calibration sets kp and ki one code
apart on different seeds (alpha 0.103 or 0.107), which moves the bandwidth by about 0.3 MHz.

Jitter is integrated from 10 kHz to 100 MHz over a Welch spectrum of the output time error sampled on
the REF grid (163840 cycles). The spur is fitted to the DCO edges of the last 256 cycles of that run.
These measurements are in model/measure with their tests.

## Noise by source and cold start trace

`spectrum` repeats the jitter run of `figures` (same seed, 163840 REF cycles) once with every
source on and once with each source alone: the DCO's white FM (dco_white), its flicker FM
(dco_flicker), the converter chains (chains), each DLL (dll1, dll2) and none of them
(quantisation). A source is switched off by setting its parameter to 0 in a copy of PARAMS, except
the DCO's white FM. The flicker level is h_0 f_c, so the white FM is lowered by 100 dB where it is
off and the flicker corner is raised by as much where the flicker stays on. The converter's quantisation is in every run, because the TDC is the
loop's detector. The jitter of each run is integrated from 10 kHz to 100 MHz as in `figures`, so
jitter_all_ps equals jitter_ps at the same ratio. TABLE holds the same Welch spectrum in cells of a
twentieth of a decade (single 7.6 kHz bins at the lowest offsets), each cell's power being the
difference of the jitter integrated from 10 kHz to its two ends, so the cells add up to the jitter.

| Column | Unit | Meaning |
|---|---|---|
| offset_hz | Hz | middle of the cell's bins |
| width_hz | Hz | width of the cell |
| all, dco_white, dco_flicker, chains, dll1, dll2, quantisation | dBc/Hz | L(f) at ratio times f_ref, single sideband |

The TABLE of `coldstart` holds one row a REF cycle from the release of rst_n, read 7/8 of a REF period
after each edge, when every capture of a locked line is done. The trace runs on through the 64 locked
cycles of the frequency measurement, and it is written before the command fails on a cold start that
does not lock.

| Column | Meaning |
|---|---|
| time_s | REF edge from the release of rst_n (s) |
| state | sequencer state that the edge loaded, 0 (idle) to 8 (failed) |
| band, fine | DCO codes that the edge loaded |
| code | ones in the TDC word measured from the edge, which the logic samples on the next edge |
| locked | lock flag |

On the parameter files of the CI sign-off run of 758b6ce, jitter_all_ps at N = 16 read 1.29363,
1.36148 and 1.24822 ps at tt, ss and ff, the same as jitter_ps of that run's model bench, and the
cells of each table add up to within 0.0001 ps of it.

A transition table holds, for each seed and code k from 1 to 12, the lag of FB behind the TDC start
(dt_ps) at which bit k - 1 sets, measured at the ratio given to `transfer`. The seed's step is taken
from codes 1 and 12, the arbiter offset places code 1, and every other code keeps its own distance
from that line as its transition error, so the model's converter sets each code at exactly the lag
in the table. The mismatch bench writes such a table.

`make test-model` checks the law against the typed-in figures and against a known law with exponent 0
below band 32 and 2 above it (within 10 kHz), the cold start, the transfer under 10 ps and under 2 ps of
modulation at tt and N = 16 against the sampled-loop formula for the calibrated gains (bandwidth within
8%, peaking within 0.4 dB), the transfer with a converter from a transition table against the same
converter typed in, a standard deviation of peaking under 0.05 dB over noise seeds 1 to 8 at tt and
N = 15, the first two cycles of the tt settling run against the fitted law (within
0.01 ps), the cold start trace at tt and N = 17 (one row every 4 ns, first locked row at coldstart_us, ending locked),
the spectrum at tt and N = 16 (jitter_all_ps within 0.01% of jitter_ps from `figures`, the cells within 0.5% of it), the DLL noise's variance (within 3%) and correlation (within 0.005) over 10^6 cycles at
5 and 50 MHz of bandwidth, a DLL1 lock time of never at N = 17 (dll_fail at 17, lock at 15 and 16), and every garbled parameter file. `make model-figures` prints the figures at tt, ss and ff, and `benches/logic.sh`
is the logic bench.

## Settling run

`step` runs the experiment of the lock bench's settling run. The DCO follows the quadratic fitted in that
run (f_mid + fit_b x + fit_a x^2 with x = fine - 64), FB follows its DCO edge by the measured divider
delay, both DLLs are locked from the start as the held pumps keep them, and nothing is noisy. The
sequencer and filter registers of txpll_ctrl are loaded with the run's kp, ki and preset, with the fine
modulator on, as in the cosimulated filter. With a LEVELS file (one dither level 0 to 3 a REF cycle, as
the settling run read them) the dither is on, and the LFSR of txpll_ctrl is loaded with the state from
which it gives those levels in order. The run stops with a message when no window of the LFSR sequence
matches, when the count of levels differs from cycles, or when a cycle's level differs from the file.
Without it the dither is off. FB is placed at the run's first REF to FB time, and each later code moves
fine one REF edge after it is measured. The TDC takes its step, offset and transition errors from
PARAMS. The STEP file has the same form as a parameter file.

| Name | Unit | Meaning |
|---|---|---|
| ratio | | division ratio, 15 to 17 |
| f_ref_hz | Hz | reference frequency |
| f_mid_hz, fit_a_hz, fit_b_hz | Hz | fitted DCO frequency at fine 64, and its quadratic and linear terms a code |
| div_delay_s | s | DCO edge to FB |
| kp, ki, preset | | filter gains and fine preset |
| start_lag_s | s | REF to FB time of the first cycle |
| cycles | | REF cycles recorded |

`benches/lock/agreement.sh FOLDER KP KI PRESET HELD` takes these and the dither levels from the settling
run's folder, runs `step` with tests/cases/model/CORNER.params, and compares the two lag series with `measure agreement`.
Each series passes through a three-cycle median. The final value is the mean of the last HELD cycles, the
rise time runs from 10% to 90% of the move from the first lag to the final value, interpolated between
cycles, and the peak is the largest move of the lag from its first value. agreement_pct is the larger
of the relative differences in rise time and in peak, each against the settling run.

The peak is taken over the whole move, because the overshoot beyond the final value is not set by the
loop's response. Within about 20 cycles of the 60 ps step the lag falls just below the 5/6 transition,
where the TDC reads 5 in every cycle. From there the integrator creeps down by ki/2048 of a code a cycle,
the lag drifts by 0.03 to 0.15 ps a cycle, and the fine modulator drops one code in single cycles. In the
settling run FB moves by about 1 ps in such a cycle (69.1 ps at cycle 43 at tt, between 70.2 and
71.1 ps). The overshoot beyond the mean of the last 32 cycles is then 0.5 to 1.3 ps at every corner in
both runs, under one fine step's phase and a tenth of a TDC step. The median keeps a single cycle from
setting the peak or a crossing.

On the settling runs of a CI sign-off run, with the typed-in corner files, the figures read as below.
The model's 5/6 transition sits at 6 TDC steps with the placeholder arbiter offset of 0, while the
settling runs' own counts put it 2 to 5 ps lower, so the model's lag ends 3 to 6 ps longer and its peak
is smaller.

| Corner | Rise time, settling run / model (ns) | Peak, settling run / model (ps) | agreement_pct |
|---|---|---|---|
| tt | 55.9 / 56.6 | 56.1 / 53.2 | 5.0 |
| ss | 57.5 / 58.2 | 59.5 / 56.6 | 4.8 |
| ff | 54.8 / 61.2 | 59.7 / 54.1 | 11.6, TDC step a placeholder |

## Logic bench

The logic bench runs each case below and prints `failures` (cases that failed or gave no result)
and `reset_unknowns` from `make logic-reset`. It exits non-zero only when the model does not build
or the reset test prints no figure.

| Case | Pass when |
|---|---|
| cold_start_15, _16, _17 | locked within 5 us, no flag, mean frequency within 300 ppm |
| ratio_16_to_17 | relocked at 17 after the ratio write, no flag |
| ref_high, ref_low | REF 8% beyond either end of the DCO range: search_fail, never locked |
| dll_never_locks | dll_fail alone, never locked |
| dco_gain_low | fine gain 0.3 times the corner's: cal_fail alone |
| drift_band_change | DCO slowed by 1.5 bands over 100 us and back: locked throughout, two band steps, no flag, no code at 0 or 12, excursion under 5 LSB |
| loss_of_lock_restart | 1.5 ns REF phase step with restart_on_lol: lol set, relocked, lol cleared by writing one |
| band_sweep_tt, _ss, _ff | target at 8 points across one band at each ratio: all 24 starts locked with no flag |

## Bring-up

`bringup` links the bring-up code of sw/ (txpll_bringup.c) against the model. Its access layer reads
and writes over the APB port of the Verilated txpll_ctrl and advances the model by the cycles of each
wait. Each case starts from power-on reset with its own noise seed and forces its fault in the model,
with the logic bench's settings where that bench has the same case. A case passes when every call returns its expected result, and
`bringup_failures` counts the cases that did not. A model error during a case is kept and shown on
its line, and the bus then reads all ones, because an exception can't unwind through the C code.

| Case | Fault | Calls and expected results |
|---|---|---|
| lock_15, _16, _17 | none | power_up: ok |
| relock_16_to_17 | none | power_up 16: ok, change_ratio 17: ok |
| ref_high, ref_low | REF 8% beyond either end of the DCO range at N = 16 | power_up: search_fail |
| dll_fail | DLL lock flags never asserted | power_up: dll_fail |
| cal_fail | fine gain a tenth of the corner's | power_up: cal_fail |
| loss_of_lock | 1.5 ns REF phase step after lock | power_up: ok, monitor: loss_of_lock, wait_lock: ok |
| lock_timeout | REF period shortened after lock by the fraction 256 dco_fine_step_hz / 4 GHz, twice the fine range | power_up: ok, monitor: loss_of_lock, wait_lock: acq_fail, 1024 cycles after the loss of lock |
| unknown_state | state field of every status read replaced by 12 | power_up: bad_status |
| wait_timeout | a wait of 256 cycles during the sequence from reset | wait_lock 256: timeout after exactly 256 waited cycles |
| state_upset | the logic's state register set to 12 in lock | power_up: ok, monitor: loss_of_lock with lol, wait_lock: ok |

`make test-sw` runs every case at tt, ss and ff and compares each call's result with
tests/cases/sw/expected.txt. It also checks that unknown_state returns at the first poll, that the
time-out of wait_timeout takes at most 2.05 us of model time, that tests/cases/sw/dll_slow_lock.params
(DLL1 locking 4 us after its release) gives dll_fail at lock_16 and one failure, and that an unknown
case name stops the model. The model bench runs `bringup` with the parameters that it measured and
prints `bringup_failures`.

In runs of `txpll_model bringup` with the typed-in parameter files (model only, working tree after
revision 458ddd9), every case passed at tt, ss and ff. The lock figures read as below, where the time
is the model time of the call, which includes the bus cycles and the writes of the power-up, and fine
is the code at the moment it was read.

| Corner | N | Band | Fine | kp | ki | count_low / count_high | Waited cycles | Time (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 35 | 73 | 90 | 26 | 946 / 969 | 864 | 4.43 |
| tt | 16 | 38 | 102 | 79 | 23 | 1001 / 1027 | 832 | 4.27 |
| tt | 17 | 41 | 104 | 69 | 20 | 1061 / 1091 | 880 | 4.51 |
| tt | 16 to 17 | 41 | 104 | 69 | 20 | 1061 / 1091 | 848 | 4.30 |
| ss | 15 | 56 | 104 | 61 | 18 | 929 / 963 | 832 | 4.27 |
| ss | 16 | 59 | 64 | 56 | 16 | 1006 / 1043 | 832 | 4.27 |
| ss | 17 | 61 | 79 | 53 | 15 | 1062 / 1101 | 832 | 4.27 |
| ss | 16 to 17 | 61 | 80 | 52 | 15 | 1062 / 1102 | 816 | 4.14 |
| ff | 15 | 3 | 41 | 138 | 40 | 945 / 960 | 864 | 4.43 |
| ff | 16 | 8 | 66 | 129 | 37 | 1016 / 1032 | 832 | 4.27 |
| ff | 17 | 13 | 45 | 109 | 31 | 1068 / 1087 | 848 | 4.35 |
| ff | 16 to 17 | 13 | 45 | 109 | 31 | 1068 / 1087 | 832 | 4.22 |

The search failures were read after 768 waited cycles at band 63 (ref_high) and band 0 (ref_low),
dll_fail after 960 and cal_fail after 768, at every corner. The loss of lock was seen within 16 waited
cycles of the step, and the loop relocked 192 waited cycles later. The whole run takes about 0.05 CPU
seconds at each corner.

## Results

From `make model-figures` (model only) with the typed-in parameter files, on the working tree after
revision 6228504, with bandwidth and peaking fitted to every tone. Jitter and spur use placeholder noise
parameters, so they are estimates of the method and not of the circuit.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| cold start, worst ratio (us) | 4.14 | 4.30 | 4.26 | at most 5 |
| bandwidth at 15 / 16 / 17, 2 ps modulation (MHz) | 5.77 / 5.69 / 5.89 | 5.99 / 5.68 / 5.52 | 6.01 / 5.76 / 6.00 | 4.5 to 7.5 |
| peaking at 15 / 16 / 17, 2 ps modulation (dB) | 0.95 / 1.02 / 0.99 | 0.97 / 1.03 / 1.05 | 0.95 / 0.99 / 0.95 | at most 1.5 |
| jitter at 15 / 16 / 17, 10 kHz to 100 MHz (ps) | 1.35 / 1.29 / 1.24 | 1.40 / 1.33 / 1.28 | 1.33 / 1.26 / 1.21 | at most 5 |
| reference spur, worst ratio (dBc) | -84.6 | -84.1 | -80.9 | |

Under 10 ps of modulation (`txpll_model transfer PARAMS RATIO 10`) the model gives 5.80 MHz and
1.03 dB at tt and N = 16, 5.75 MHz and 1.03 dB at ss and N = 17, and 5.75 MHz and 1.03 dB at ff and
N = 16, and the fitted alpha and beta lie within 0.3% of the gains that the calibration set. Under
2 ps the fitted beta reads 3 to 10% low and alpha within 4% (tt at 15 and 16, ss at 17, ff at 16),
and the result rests on the fine modulator (modulator_enable). With fine rounded down to whole codes,
a proportional step of 0.2 to 0.5 code for each quarter step of error was mostly lost, and the same
runs read 4.24 to 7.67 MHz and 1.36 to 2.57 dB with the earlier DCO law and the largest single tone.
The model runs 1600 to 1700 us of loop time in a CPU second on the design machine, so one transfer
takes about 3 CPU seconds.
