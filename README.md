# txpll

txpll is the transmit clock of the serial-link macro on the ASAP7 test chip. It is an
integer-N all-digital PLL that multiplies a 250 MHz reference by 15, 16 or 17 (3.75,
4.0 and 4.25 GHz) and drives the half-rate serializer through an inverter buffer into
5 fF. Its time-to-digital converter is a Vernier pair of 12-stage delay chains whose
cells are biased by two delay-locked loops. DLL1 locks five cells to one period of
DCO/4 and DLL2 locks eight cells to one period of DCO/6, so the TDC step is one
twentieth of the DCO period (12.5 ps at 4 GHz) at every corner, and only the DCO gain
is left to calibrate. The control logic, txpll_ctrl, brings the loop up by itself: it
searches the band by counting DCO/4, calibrates the DCO gain and sets the filter gains
from it, waits for both DLLs, closes the loop and watches for loss of lock. Its PI
filter regulates the edge between codes 5 and 6 with a four-level subtractive dither
and drives the fine code through a first-order sigma-delta modulator.

The design is pre-layout, on the ASAP7 predictive FinFET models at 0.7 V plus or
minus 5% from -20 to 105 C. Every analog block is a hand-written SPICE subcircuit in
spice/, and every figure below comes from the schematic netlist or from the C++ loop
model fed by schematic runs, as each row says. No analog block is drawn, so the
netlists carry the estimated capacitance of the long wires from a floorplan on paper
(doc/wire_loads.rst), and every row is also run with those on the converter, the DLLs
and their clocks doubled.

```
REF 250 MHz --+--------------------------------------> start +
              |                                               +- vdl_tdc -- code[11:0] --> loop filter -- fine[6:0] --+
              |   +-- div_n /15 /16 /17 -- FB ------> stop  +     ^ vbn1,vbp1   ^ vbn2,vbp2                              |
              |   |                                              dll1          dll2                                     |
              |   +-- div4 /4 --------------------------------------+             |                                     v
              |   +-- div6 /6 ----------------------------------------------------+                  dco (three-stage ring)
              |   |                                                                                   band[5:0] fine[6:0]
              |   +-------------------------------------------- dco_out <---------------------------------------------+
              |                                                                                                        |
              +--> clk_ref (loop filter clock)                                       clk_out (5 fF) <-- outbuf <-------+
```

## Blocks

| Block | File | Function |
|---|---|---|
| dco | spice/dco.sp | three-stage stacked ring, 64 binary capacitor bands on every node, 7-bit fine bank on one node |
| fine_retime | spice/fine_retime.sp | seven kit flip-flops that move the fine switches on the dco's fine_clock, a sense pair on ring3, so each plate switches at one phase of the ring |
| outbuf | spice/outbuf.sp | inverter chain into 5 fF |
| div_n | spice/div_n.sp | TSPC /3 /4 prescaler and counter, /15 /16 /17, FB on the Nth edge after reset |
| div4, div6 | spice/div4.sp, spice/div6.sp | self-starting TSPC dividers for DLL1 and DLL2 |
| delay_cell | spice/delay_cell.sp | current-starved cell shared by both DLLs and both chains |
| dll_pd | spice/dll_pd.sp | phase-frequency detector with reset delay, late-up clear and a lock flag whose filter counts only the time when exactly one of up and dn is high |
| dll_cp | spice/dll_cp.sp | current-steering pump whose dummy node an amplifier holds at vctrl, its current nine times the replica's, 2 pF loop capacitor, 4 pF on vbn, bias replica |
| arbiter | spice/arbiter.sp | sense-amplifier flip-flop that holds its decision |
| bias | spice/bias.sp | pump reference currents |
| dll1, dll2 | spice/dll1.sp, spice/dll2.sp | 5 and 8 cells with dummy arbiters, detector and pump |
| vdl_tdc | spice/vdl_tdc.sp | two 12-cell chains, 12 arbiters, capture register of kit flip-flops |
| dither | spice/dither.sp | doubled delay cell with series and tied switched plates, four levels of a quarter step between REF and the TDC start input |
| txpll | spice/txpll.sp | top level of the analog blocks |
| txpll_ctrl | rtl/txpll_ctrl.sv | sequencer, DCO/4 counter with a Gray-code crossing, calibration, lock detector, band follower, dither LFSR (rtl/dither_generator.sv) |
| loop_filter | rtl/loop_filter.sv | PI filter, kp with 6 and ki with 10 fractional bits, error in quarter steps, sigma-delta fine output |
| code_select | rtl/code_select.sv | the filter's result for the TDC code, chosen through a sorting network and a tree of two-way selects without forming the count |
| registers | rtl/txpll_regs.rdl | register map, generated into the APB block, sw/txpll_regs.h and doc/registers.md |
| bring-up code | sw/ | C code over the APB port that powers up, calibrates, relocks and reports each failure with its own code (sw/README.md), run against the model |
| flow | flow/ | txpll_ctrl through the kit's stock OpenROAD flow (doc/flow.rst, layout in doc/logic_layout.png) |
| loop model | model/ | event-driven C++ model around the Verilated txpll_ctrl, with its measurements in model/measure |

The register block, its package, the C header and doc/registers.md are generated by
PeakRDL from rtl/txpll_regs.rdl with `make regs` (pinned versions in the Makefile), and
`make test` fails when they are stale. Icarus can't read the generated register block
(unpacked structs), so the reset test runs on txpll_ctrl as Yosys elaborates it from
the same sources.

## Results

Every figure below comes from the schematic netlists with the estimated wire loads, or
from the C++ loop model fed by schematic runs at the same corner where the row says
model, and every one is for a noiseless supply. The ring runs from vdd without
regulation, so ripple on vdd at the reference frequency would add to the reference spur
and supply noise to the jitter. None comes from an extracted layout, because nothing analog is drawn on ASAP7.
Each figure comes from the CI run of revision 13a22a5 on a clean clone, whose sign-off
ended SIGNOFF OPEN: every row that failed is on the list in signoff/pending.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| lowest output frequency (GHz) | 2.201 | 1.265 | 3.598 | at most 3.75 | dco bench |
| highest output frequency (GHz) | 7.080 | 4.565 | 10.58 | at least 4.25 | dco bench |
| least band overlap (band) | 0.425 | 0.430 | 0.419 | at least 0.333 | dco bench |
| TDC step, N = 15 (ps) | 13.38 | 13.54 | 13.57 | 10.6 to 14.4 | tdc bench, both DLLs in their loops from reset, converter firing |
| TDC step, N = 16 (ps) | 12.46 | 12.66 | 12.49 | 10.6 to 14.4 | as above |
| TDC step, N = 17 (ps) | 11.71 | 11.86 | 11.88 | 10.6 to 14.4 | as above |
| TDC step against T/20, N = 15 / 16 / 17 (%) | +0.38 / -0.36 / -0.45 | +1.59 / +1.30 / +0.84 | +1.76 / -0.07 / +0.99 | | as above |
| model's TDC step, N = 15 / 16 / 17 (ps) | 13.43 / 12.50 / 11.92 | 13.58 / 12.74 / 11.97 | 13.48 / 12.61 / 11.90 | | model bench, chains on held biases |
| model's TDC step against tdc_step (%) | +0.34 / +0.36 / +1.76 | +0.28 / +0.59 / +0.90 | -0.63 / +0.94 / +0.15 | within 1 (review K2) | model and tdc benches |
| TDC step, wire loads doubled, nearest a limit (ps) | 13.36 | 13.52 | 13.54 | 10.6 to 14.4 | tdc bench |
| DLL static errors idle, delta1 / delta2 (ps), N = 16 | +1.28 / +1.41 | -0.51 / -1.26 | +1.59 / +1.55 | 2 / 3 (plan) | tdc bench |
| DLL static errors while the converter fires, N = 16 (ps) | +1.45 / +0.96 | -0.82 / -3.05 | +1.84 / +1.22 | 2 / 3 (plan) | as above |
| DLL static errors while the converter fires, worst of all runs (ps) | +1.63 / +1.70 | -2.09 / -4.54 | +2.28 / +3.89 | 2 / 3 (plan) | as above, every ratio and wire scale |
| ratio of successive DLL cycle errors, range over all runs | -0.35 to 0.47 | 0.25 to 0.63 | -0.56 to 0.88 | | as above |
| DLL1 lock from reset, N = 15 / 16 / 17 (ns) | 19.0 / 19.6 / 19.3 | 27.9 / 28.9 / 29.6 | 13.1 / 15.0 / 13.7 | | as above |
| DLL2 lock from reset, N = 15 / 16 / 17 (ns) | 17.8 / 18.0 / 18.2 | 30.6 / 30.6 / 31.4 | 13.5 / 15.1 / 12.8 | | as above |
| lock flags missed, every ratio and wire scale | 0 | 0 | 0 | 0 | as above |
| least lock flag margin, wire loads 1x / 2x (mV) | 173 / 94 | 100 / 20 | 223 / 177 | | as above, the filter's heading less the flag's trip point |
| captured code settled after REF, latest (ns) | 2.951 | 3.058 | 2.886 | at most 3.35 (SDC) | as above, register on transistors, every ratio and wire scale |
| captured code first change after REF, earliest (ns) | 2.547 | 2.594 | 2.513 | at least 2.2 (SDC) | as above |
| TDC INL, worst of 16 seeds (LSB) | 0.964 | | | at most 2 | tdc_mismatch bench |
| TDC INL, wire loads doubled (LSB) | 0.963 | | | at most 2 | as above |
| TDC step over the seeds (ps) | 9.48 to 15.65 | | | | as above |
| loop bandwidth over the seeds, highest (MHz) | 10.37 | | | | model on each seed's transitions, tdc_mismatch bench |
| REF to FB peak to peak, last 32 cycles (ps) | 10.20 | 7.63 | 6.00 | at most 37.5 | lock bench, settling run |
| mean frequency error, last 32 cycles (ppm) | 73.0 | 53.3 | 34.6 | at most 300 | as above |
| settling cycles after the 60 ps step | 14 | 15 | 13 | | as above |
| held cycles at dither levels 0 / 1 / 2 / 3 | 10 / 7 / 6 / 8 | 10 / 7 / 6 / 8 | 10 / 7 / 6 / 8 | | as above, from the 31 filter samples |
| model against the settling run (%) | 4.63 | 2.16 | 16.0 | at most 20 | lock bench, settling run and model |
| supply power of the analog blocks (mW) | 3.33 | 2.69 | 4.20 | at most 15 at tt | lock bench, transistor run |
| reference spur (dBc) | -75.9 | -50.5 | -53.5 | at most -35 at ss | as above |
| duty cycle at the buffer output (%) | 48.6 | 46.8 | 50.1 | 45 to 55 (stretch) | as above |
| DCO gain in the loop against the fit | 0.995 | 1.174 | 0.948 | 0.8 to 1.25 (review K6) | as above |
| first captured count of the transistor run | 5 | 6 | 5 | 4 to 7 | as above |
| loop bandwidth, worst ratio (MHz) | 5.70 | 5.67 | 6.39 | 4.5 to 7.5 | model, model bench, sampled loop fitted to 19 tones |
| loop peaking, worst ratio (dB) | 1.04 | 1.04 | 1.02 | at most 1.5 | as above |
| highest bandwidth with the TDC gain at 0.94, and its peaking | 6.40 MHz / 0.98 dB | 6.42 / 1.00 | 7.18 / 0.91 | | as above, at the ratios of the worst bandwidth and peaking |
| lowest bandwidth with the TDC gain at 1.06, and its peaking | 5.14 MHz / 1.13 dB | 5.06 / 1.16 | 5.31 / 1.10 | | as above |
| integrated jitter, 10 kHz to 100 MHz (ps) | 1.35 | 1.44 | 1.36 | at most 5 | model estimate, model bench (see below for its noise) |
| cold start, worst ratio (us) | 4.256 | 4.256 | 4.292 | at most 5 | model, model bench, DLL lock times from runs from reset at each ratio |
| ring power (mW) and figure of merit at 1 MHz (dB) | 1.84 / -165.3 | 1.18 / -165.3 | 2.74 / -165.9 | | model bench, schematic |
| DCO law against held-back codes, worst (%) | -0.16 | +2.44 | -0.09 | | model law against schematic runs, model bench |
| bandwidth / peaking, wire loads doubled | 6.25 MHz / 1.02 dB | 5.67 / 1.07 | 6.41 / 1.03 | as above | model, model bench |
| jitter / cold start, wire loads doubled | 1.35 ps / 4.256 us | 1.45 / 4.256 | 1.36 / 4.276 | as above | model, model bench |
| bring-up failures | 0 | 0 | 0 | 0 | bring-up code against the model, model bench |
| logic bench failures / reset unknowns | 0 / 0 | | | 0 / 0 | logic bench, model and Icarus |
| routing violations / setup slack at the slow and fast library / hold slack (ns) | 0 / 0.008, 0.353 / 0.023 | | | 0 / at least 0 / at least 0 | flow bench, stock OpenROAD flow, 5% derate |
| power of the routed logic at the typical library (mW) | 0.478 | | | at most 15 | as above |

The jitter rows rest on the ring's white FM from its impulse sensitivity and .noise,
which `make ring-noise` checks against a transient of the loaded ring with seeded
noise sources (64.72 fs a cycle against the estimate's 63.54 fs, one schematic run at tt
on the working tree after revision ebb606c, doc/ring_noise.rst), on the .noise flicker corner, on each DLL's kT/C noise as a
first-order process at that DLL's bandwidth, and on the chain, pump and quantisation
noise of the converter. They leave out the charge kicks of the fine bank's plates (Fine
and band plates). With the fine switches moved on the ring's own clock (fine_retime),
the DCO gain in the loop reads 0.995, 1.174 and 0.948 of the fit at tt, ss and ff in the
CI run of 13a22a5, and make lock-wire2x at f4dcca3 read 0.990, 1.111 and 0.939
(doc/wire_loads.rst).

The lock flags of both DLLs rise from reset at every corner, ratio and wire scale. With
the wire loads doubled at ss, DLL1's filter heads only 20 mV above the flag's trip point
at N = 17 (46 and 33 mV at N = 15 and 16). The flag's own bench (benches/dll/flag.sh, 16
fixed mismatch seeds on the flag's eight devices, ss, N = 17, wire loads doubled, one
schematic run at 13a22a5) gave every flag high in lock with 17.3 to 62.1 mV over the trip
point (34.2 mV without offsets), and every flag low with the tap 40 ps late (94 to 143 mV
under it). No seed failed, but 17 mV is thin against a trip point that spreads from 0.312
to 0.362 V over the seeds (design failure notes, DLL lock flag at the detector's reset
pulse).

### Margins

Each row of the specification at each corner, with the long wires at their estimate
(1x) and doubled on the converter, the DLLs and their clocks (2x). The margin is the
distance to the nearer limit, in the row's unit. Every figure comes from the schematic
with the estimated wire loads, or from the loop model fed by such runs where the run
says model. Every figure comes from the CI run named in the last column. The lock bench
was not run with doubled wires at that revision (make lock-wire2x), so its 2x column
is empty; the last such run, at f4dcca3, is in doc/wire_loads.rst. The thinnest margins
are the lowest frequency at ff (0.15 GHz) and the model's agreement with the settling
run at ff.

<!-- margin table, generated by doc/margin_table.py; do not edit by hand -->
| Row | Corner | 1x | 2x | Limit | Margin 1x | Margin 2x | Unit | Run |
|---|---|---|---|---|---|---|---|---|
| dco_fmin | tt | 2.201 | 2.201 | at most 3.75 | 1.549 | 1.549 | GHz | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_fmin | ss | 1.265 | 1.265 | at most 3.75 | 2.485 | 2.485 | GHz | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_fmin | ff | 3.598 | 3.598 | at most 3.75 | 0.1518 | 0.1518 | GHz | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_fmax | tt | 7.08 | 7.08 | at least 4.25 | 2.83 | 2.83 | GHz | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_fmax | ss | 4.565 | 4.565 | at least 4.25 | 0.3147 | 0.3147 | GHz | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_fmax | ff | 10.58 | 10.58 | at least 4.25 | 6.326 | 6.326 | GHz | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_overlap | tt | 0.4253 | 0.4253 | at least 0.3333 | 0.09203 | 0.09203 | band | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_overlap | ss | 0.4304 | 0.4304 | at least 0.3333 | 0.09713 | 0.09713 | band | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| dco_overlap | ff | 0.4192 | 0.4192 | at least 0.3333 | 0.08588 | 0.08588 | band | dco bench, schematic, 2x taken as 1x, because only the divider outputs of this bench scale with wire load |
| tdc_step | tt, N = 15 | 13.38 | 13.36 | 10.6 to 14.4 | 1.016 | 1.036 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | tt, N = 16 | 12.46 | 12.43 | 10.6 to 14.4 | 1.855 | 1.832 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | tt, N = 17 | 11.71 | 11.76 | 10.6 to 14.4 | 1.112 | 1.157 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | ss, N = 15 | 13.54 | 13.52 | 10.6 to 14.4 | 0.8552 | 0.8755 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | ss, N = 16 | 12.66 | 12.63 | 10.6 to 14.4 | 1.738 | 1.769 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | ss, N = 17 | 11.86 | 11.82 | 10.6 to 14.4 | 1.264 | 1.221 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | ff, N = 15 | 13.57 | 13.54 | 10.6 to 14.4 | 0.8315 | 0.8563 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | ff, N = 16 | 12.49 | 12.47 | 10.6 to 14.4 | 1.891 | 1.871 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_step | ff, N = 17 | 11.88 | 11.85 | 10.6 to 14.4 | 1.281 | 1.247 | ps | tdc bench, schematic, CI run of 13a22a5 |
| tdc_inl | tt | 0.964 | 0.963 | at most 2 | 1.036 | 1.037 | LSB | tdc_mismatch bench, schematic, CI run of 13a22a5 |
| loop_bw | tt | 5.7 | 6.252 | 4.5 to 7.5 | 1.2 | 1.248 | MHz | model bench, model fed by schematic runs, CI run of 13a22a5 |
| loop_bw | ss | 5.667 | 5.674 | 4.5 to 7.5 | 1.167 | 1.174 | MHz | model bench, model fed by schematic runs, CI run of 13a22a5 |
| loop_bw | ff | 6.385 | 6.408 | 4.5 to 7.5 | 1.115 | 1.092 | MHz | model bench, model fed by schematic runs, CI run of 13a22a5 |
| loop_peaking | tt | 1.038 | 1.021 | at most 1.5 | 0.4621 | 0.4794 | dB | model bench, model fed by schematic runs, CI run of 13a22a5 |
| loop_peaking | ss | 1.044 | 1.073 | at most 1.5 | 0.456 | 0.4269 | dB | model bench, model fed by schematic runs, CI run of 13a22a5 |
| loop_peaking | ff | 1.021 | 1.033 | at most 1.5 | 0.4785 | 0.4674 | dB | model bench, model fed by schematic runs, CI run of 13a22a5 |
| jitter | tt | 1.349 | 1.355 | at most 5 | 3.651 | 3.645 | ps | model bench, model fed by schematic runs, CI run of 13a22a5 |
| jitter | ss | 1.441 | 1.447 | at most 5 | 3.559 | 3.553 | ps | model bench, model fed by schematic runs, CI run of 13a22a5 |
| jitter | ff | 1.359 | 1.357 | at most 5 | 3.641 | 3.643 | ps | model bench, model fed by schematic runs, CI run of 13a22a5 |
| cold_start | tt | 4.256 | 4.256 | at most 5 | 0.744 | 0.744 | us | model bench, model fed by schematic runs, CI run of 13a22a5 |
| cold_start | ss | 4.256 | 4.256 | at most 5 | 0.744 | 0.744 | us | model bench, model fed by schematic runs, CI run of 13a22a5 |
| cold_start | ff | 4.292 | 4.276 | at most 5 | 0.708 | 0.724 | us | model bench, model fed by schematic runs, CI run of 13a22a5 |
| bringup | tt | 0 | no figure | at most 0 | 0 | no figure |  | model bench, model fed by schematic runs, no 2x run |
| bringup | ss | 0 | no figure | at most 0 | 0 | no figure |  | model bench, model fed by schematic runs, no 2x run |
| bringup | ff | 0 | no figure | at most 0 | 0 | no figure |  | model bench, model fed by schematic runs, no 2x run |
| lock_typical | tt | 10.2 | no figure | at most 37.5 | 27.3 | no figure | ps | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| lock_corners | tt | 10.2 | no figure | at most 37.5 | 27.3 | no figure | ps | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| lock_corners | ss | 7.626 | no figure | at most 37.5 | 29.87 | no figure | ps | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| lock_corners | ff | 6.004 | no figure | at most 37.5 | 31.5 | no figure | ps | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| lock_frequency | tt | 73 | no figure | at most 300 | 227 | no figure | ppm | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| lock_frequency | ss | 53.28 | no figure | at most 300 | 246.7 | no figure | ppm | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| lock_frequency | ff | 34.65 | no figure | at most 300 | 265.4 | no figure | ppm | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| model_agreement | tt | 4.63 | no figure | at most 20 | 15.37 | no figure | % | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| model_agreement | ss | 2.157 | no figure | at most 20 | 17.84 | no figure | % | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| model_agreement | ff | 16.01 | no figure | at most 20 | 3.989 | no figure | % | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| ref_spur | ss | -50.53 | no figure | at most -35 | 15.53 | no figure | dBc | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| power | tt | 3.332 | no figure | at most 15 | 11.67 | no figure | mW | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| duty_cycle | tt | 48.64 | no figure | 45 to 55 | 3.637 | no figure | % | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| duty_cycle | ss | 46.8 | no figure | 45 to 55 | 1.803 | no figure | % | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| duty_cycle | ff | 50.11 | no figure | 45 to 55 | 4.885 | no figure | % | lock bench, schematic, CI run of 13a22a5, make lock-wire2x not run at this revision |
| dll_lock_flags | tt, N = 15 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | tt, N = 16 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | tt, N = 17 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | ss, N = 15 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | ss, N = 16 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | ss, N = 17 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | ff, N = 15 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | ff, N = 16 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| dll_lock_flags | ff, N = 17 | 0 | 0 | at most 0 | 0 | 0 |  | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | tt, N = 15 | 441.6 | 399.1 | at least 0 | 441.6 | 399.1 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | tt, N = 16 | 498.9 | 520.1 | at least 0 | 498.9 | 520.1 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | tt, N = 17 | 346.6 | 368.6 | at least 0 | 346.6 | 368.6 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | ss, N = 15 | 368.4 | 292.4 | at least 0 | 368.4 | 292.4 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | ss, N = 16 | 543.8 | 468.2 | at least 0 | 543.8 | 468.2 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | ss, N = 17 | 393.8 | 430.6 | at least 0 | 393.8 | 430.6 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | ff, N = 15 | 487.4 | 464.4 | at least 0 | 487.4 | 464.4 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | ff, N = 16 | 465.1 | 476.3 | at least 0 | 465.1 | 476.3 | ps | tdc bench, schematic, CI run of 13a22a5 |
| code_arrival | ff, N = 17 | 313.3 | 324.6 | at least 0 | 313.3 | 324.6 | ps | tdc bench, schematic, CI run of 13a22a5 |
<!-- end of margin table -->

The settling run has a behavioural oscillator and divider fitted to the DCO runs at the
corner, with the dither delay, the converter's chains and arbiters and the bias block on
transistors, and the capture register, the dither LFSR and the loop filter cosimulated in
Icarus from the same sources as txpll_ctrl. The register's twelve kit flip-flops held
about 70% of the run's equations and only sample decisions that the arbiters already
hold, so the bench writes a copy of vdl_tdc without them from spice/vdl_tdc.sp at run
time (benches/lock/capture_cut.awk). Each arbiter output carries a kit inverter as the
D-pin load, and the register takes the decisions on the capture node through two kit
inverters, as in vdl_tdc. The tdc bench and the transistor run keep the register on
transistors, where its timing is checked. Both DLL pumps are idle in the settling run,
with their capacitors preset at the control voltages that the bench's open-loop search
finds, because clocking the DLLs from the behavioural oscillator would add about 460
devices to the run. The run has 2846 equations (8736 with the register on transistors)
and sign-off makes it at tt, ss and ff. It prints the held cycles at each dither level
and count. Looser step control stops it in its first cycle, because a Newton iterate
across a regenerating arbiter runs far outside the supply, where the BSIM-CMG model
returns NaN. The bench then runs the loop model on the same 60 ps step, dithered through
the same levels and started at the first lag less the dither block's latency measured in
that cycle (benches/lock/agreement.sh), and prints agreement_pct, the larger difference
in 10 to 90% rise time and in peak phase move.

The transistor run holds every analog block on transistors for ten reference cycles,
started in lock, with the dither delay between REF and the converter's start input and
its level-0 latency in the lock lag. Its DLLs start at the control voltages of the
bench's open-loop search. The run checks that each captured code lies
near the 5/6 edge and that the filter corrects against the error, and compares FB's
movement in each cycle with what the fitted DCO gain predicts for the fine codes applied
(dco_gain_ratio). The ff run starts at a charge tolerance of 1e-15, because at the
default it stopped at 9.25 ns in every run.

The tdc bench runs both DLLs in their own loops, clocked at 4 and 6 oscillator periods
through kit inverters. Every run locks both DLLs from reset, reads both lock flags at the
end of every window of 12 oscillator periods and prints both lock times, and then lets
the loops act until a bound on their remaining drift falls under 0.5 ps, whether or not
a flag rose. A flag that never rises, or falls again while the lines settle, counts in
dll_flags_missed (rows dll_lock_flags and dll_lock_flags_wire2x, which the project adds
to the specification's). The bench also prints the trip point of the flag's inverter,
the level each flag's filter heads for and their difference. The converter then fires
twice on the live biases, after two idle reference cycles that give the baseline
of each DLL's cycle error, with FB 11.5 and then 5.5 steps behind REF, so that the
captured bits rise from rest and then fall. The bench prints the static errors idle, the pull of the
firing cycles against the baseline and the errors while the converter fires, the ratio of
successive cycle errors of each DLL while it settles, the bias swings, the captured
words, and the step from the tap edges of the second word with its error from T/20. It
reads each word 10.4 oscillator periods plus 0.3 ns after REF, by half the supply; at ss
with doubled wire loads that instant comes before the last bits settle (6 bits within 10%
to 90% of the supply in each of those runs, CI run of 13a22a5), while the logic takes the
code at the next REF edge, which code_arrival bounds. The
capture register and its output inverters are on transistors, and the bench prints when
the captured code first changes and when it settles after REF at the converter's start
input, against the input delays of code[*] that it reads from flow/constraint.sdc (rows
code_arrival and code_arrival_wire2x). The chain cells kick the live biases
through their overlap capacitance, which the pumps' decoupling (4 pF on vbn, 0.5 pF from
vbp to each rail) takes up. The firing-cycle errors still lie over their 2 and 3 ps
budgets at ss and ff and with doubled wires at tt (tdc_bias_pull in signoff/pending).
Every clock period of the bench comes from one oscillator period rounded to 1 fs, so that
clock edges that coincide in theory also coincide in the run.

The mismatch bench draws a threshold offset with sigma 15 mV/sqrt(nfin) on every
transistor of the chains, arbiters and DLL lines from 16 fixed seeds. Each seed's
transitions come from the tap edges of one run with every stop edge first, the
arbiters' own offsets from a bank of sensitivity runs, and the DLL lines' errors from
the cells' sensitivities, and the bench checks each seed's captured word against them.
INL is taken against the end-point line in steps of T_dco/20. The seeds' runs go four at
a time, each in its own folder with one thread. `make tdc-mismatch-ff` runs the same bench
at ff, where the DLLs lock near weak inversion. At revision df833e9 it gave a worst INL of
1.122 LSB, steps from 8.44 to 17.41 ps over the seeds and loop bandwidths up to 12.19 MHz
(1122 CPU seconds).

The DLL cases (`make dll-cases`, design runs at tt) start the dividers, clock buffers
and both DLLs from all-zero nodes, and step the clock from 16 to 17 times 250 MHz with
the DLLs running. Both end locked, with static errors within 1.28 ps. Design runs of the
same decks gave at most 1.41 ps at ss and ff.

The loop model, with typed-in parameters, and the logic bench are described in
model/README.md. The model bench locks both DLLs from reset on the schematic at N = 15,
16 and 17 with the tdc bench's lock mode and gives the model a lock time for each ratio,
or never for a flag that did not rise, which ends the model's cold start at that ratio in
dll_fail. It takes bandwidth and peaking from the sampled PI loop
fitted to all 19 tones of its noisy locked run, and prints their spread over noise seeds
1 to 8 and their values at 0.94 and 1.06 of its TDC gain. The dither delay
(spice/dither.sp, `make dither-corners`) holds its levels within 2% of a quarter step over
the locked range at tt, ss and ff and with doubled wire loads, in design runs. The DLL start, the DCO range, the tdc, dither and model benches were also run at
the crossings of the corners (`make crossings`, doc/crossings.rst).

### CPU time

Taken from the sign-off logs of the CI run of 13a22a5 on 8 cores (nproc 8, AMD EPYC),
one thread a ngspice run. As a reference for other machines, the tt dco bench took 326 CPU
seconds there. Every run starts at once, and every bench but lock runs at a lower
priority, so the CPU seconds of a run depend on the load beside it.

| Bench | CPU minutes a run | Runs in sign-off | Runs in this CI run |
|---|---|---|---|
| lock, characterisation | 8.5 to 11.8 | 3 | tt 8.5, ss 8.7, ff 11.8 |
| lock, settling run | 18 to 23 | 3 | tt 20.7, ss 17.6, ff 23.3 |
| lock, transistor run with its pump run | 19 to 38 | 3 | tt 20.7, ss 19.3, ff 37.6 |
| tdc | 9.4 to 20.4 | 18 | 224 in all, tt 9.9 to 12.8, ss 9.4 to 10.5, ff 14.8 to 20.4 |
| tdc_mismatch | 19.6 to 19.8 | 2 | tt 19.8, tt with wire loads doubled 19.6 |
| dco | 5.1 to 6.5 | 3 | tt 5.4, ss 5.1, ff 6.5 |
| model | 14.0 to 19.8 | 6 | 99 in all, of which 53 in the DLL lock runs from reset |
| flow | 38.5 | 1 | 4374 s of wall time on four threads at the lower priority |
| logic | under 1 | 1 | |

The sign-off rows took about 585 CPU minutes in all, over the plan's 450, and the whole
CI run took 96 minutes (5750 s: spec rows 4799 s, faults 886 s; SIGNOFF PASS), over the
plan's 60 and under the 120 at which a landing is refused. The faults took about 96 CPU
minutes by the same logs (the model bench at three corners 49, the flow 34, the dco bench
13). The CI run was not timed with `time`, so its whole user time is not given. The tests
(`make test`, 136 CPU seconds in one run of it on the same machine) run beside the sign-off. The tdc runs at ff cost about
half as much again as those at tt and ss, because their converter runs need KLU at a 1 ps
step, and every tdc run locks both DLLs from reset. The faults are described in
doc/failures.rst and signoff/txpll.toml.

## Commands

    make test       measurement and model tests, logic testbenches, lint, reset test, register check
    make signoff    the sign-off run of signoff/txpll.toml

Longer runs are make targets: dll-flag (DLL1's lock flag under 16 fixed mismatch seeds on
its devices at ss and N = 17, in lock and with the tap 40 ps late), dll-cases (DLL start from all-zero nodes and a 16 to 17
step), tdc-closed (one sign-off tdc run, at tt and N = 16), tdc-sweep, tdc-mismatch, tdc-mismatch-ff, dither-corners, dither-window,
crossings, lock-wire2x (the lock bench at tt, ss and ff with doubled wire loads),
ring-noise (doc/ring_noise.rst), plate-kick (doc/plate_kick.rst), model-figures (the
model with typed-in parameters), logic-bench, flow (the flow bench into build/flow) and
datasheet (the tables and plots of doc/datasheet.rst from one sign-off run folder).

`make test` also runs the bring-up code against the model. It needs g++, make, ngspice, Icarus Verilog, Verilator, Yosys and Python 3 with
venv, into which `make venv` installs the pinned PeakRDL packages from PyPI. `make signoff` needs
the `signoff` command, ngspice with the OSDI BSIM-CMG model, the ASAP7 kit under
PDK_ROOT, and OpenROAD with the stock ORFS flow under FLOW_HOME. `signoff` is a tool that the project needs and does not contain. Only a
last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is on the list in signoff/pending, which gives the reason for
each row, cell and fault that is not met or not built yet.

Benches can be run outside sign-off with the header, netlist and start-up file that
benches/env.sh writes, for example:

    eval "$(benches/env.sh tt build/work/dco/tt)"
    benches/dco.sh

In such a design run of the lock bench, LOCK_RUNS=transistor leaves the settling run out.
Sign-off makes both runs.
