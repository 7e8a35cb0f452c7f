<!---
Markdown description for SystemRDL register map.

Don't override. Generated from: txpll_regs
  - rtl/txpll_regs.rdl
-->

## txpll_regs address map

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x20

<p>txpll_ctrl runs the start-up sequence of the loop and then holds it in lock. Its registers sit on an APB4 port clocked by the 250 MHz reference, and every cycle count below is in reference cycles.</p>
<p>The sequence starts when rst_n is released with enable set, when enable is set, when a different ratio is written, and on loss of lock with restart_on_lol set. Its states are reported in the state field of the status register.</p>
<ol>
<li>Reset lasts 4 cycles with band 32, fine 64, and both DLLs and div_n held in reset.</li>
<li>Search takes 408 cycles. It sets the six band bits in turn from band 32 at fine 64. Each step waits 4 cycles, two for the DCO to settle and two for the DCO/4 count to cross into the reference domain, and then counts DCO/4 edges for 32 cycles in the first four steps and 128 cycles in the last two. A trial bit is cleared when its count exceeds N times the counted cycles over 4.</li>
<li>Calibrate takes 520 cycles. The DLLs are released, and DCO/4 is counted over 256 cycles at fine 16 and then at fine 112, each after a wait of 4 cycles.</li>
<li>In dll_wait the gains and the fine preset are computed and applied in about 12 cycles, and the state then waits for both DLL lock flags.</li>
<li>Close lasts one cycle, in which div_n is released so that FB is realigned to the reference.</li>
<li>In acquire the loop is closed. The state ends after 64 consecutive samples with 4 to 7 ones in the code.</li>
<li>Locked holds until loss of lock or a new sequence.</li>
</ol>
<p>With D = count_high - count_low, the calibration sets kp = a_p/D, ki = a_i/D and a fine preset of 16 + 96 (64 N - count_low)/D, each rounded to the nearest integer. A preset in 24..104 is placed as it is. Above 104 the band is raised by one and the preset lowered by band_step, below 24 the band is lowered and the preset raised, and the moved preset must then lie in 24..104. At band 63 or band 0, where the band can't move that way, a preset in 0..127 is placed as it is.</p>
<p>The loop filter takes the error e = 4 ones(code) - 22 + k in quarter steps, where k is the dither level under which the code was measured. The integrator advances by ki e/4096 and is clamped to 0..127, and the filter output is the integrator plus kp e/256. With modulator_enable set, the fraction of that output left over from each cycle is added to the next, and fine is the whole part of the sum, so the mean of fine equals the output. Otherwise fine is the output rounded down. A code measured at one reference edge is sampled at the next, which also moves fine. The dither output changes on each falling edge of the reference clock, so the delay has settled before the next rising edge passes through it.</p>
<p>In lock the band follows drift. When fine is above 112 the band goes up by one and the integrator down by band_step on the same edge, and below 16 the reverse. Loss of lock is a code with 0 or 12 ones for 4 consecutive samples, or the integrator at 0 or 127. It sets lol, then either restarts the sequence or returns to acquire with the loop still closed. In that return the code must settle within 512 cycles of the loss of lock, twice the time given after close, because the integrator starts where the loss of lock left it. Otherwise acq_fail is set and the sequence stops in the failed state.</p>
<p>A failure stops the sequence in the failed state with the loop open and the codes held, until enable is cleared and set again or a different ratio is written.</p>
<p>A state code that the map does not define (9 to 15), which only an upset can leave in the state register, sets lol and restarts the sequence on the next cycle, whatever restart_on_lol holds.</p>

|Offset|  Identifier |       Name       |
|------|-------------|------------------|
| 0x00 |     ctrl    |      Control     |
| 0x04 |    status   |      Status      |
| 0x08 |    flags    |   Sticky flags   |
| 0x0C |     dco     |     DCO codes    |
| 0x10 |     gain    |    Loop gains    |
| 0x14 |  cal_count  |Calibration counts|
| 0x18 |  band_step  |     Band step    |
| 0x1C |gain_constant|  Gain constants  |

### ctrl register

- Absolute Address: 0x0
- Base Offset: 0x0
- Size: 0x4

|Bits|   Identifier   |Access|Reset|          Name         |
|----|----------------|------|-----|-----------------------|
| 1:0|      ratio     |  rw  | 0x1 |         Ratio         |
|  2 |     enable     |  rw  | 0x1 |         Enable        |
|  3 | restart_on_lol |  rw  | 0x0 |Restart on loss of lock|
|  4 |  dither_enable |  rw  | 0x1 |     Dither enable     |
|  5 |modulator_enable|  rw  | 0x1 |    Modulator enable   |

#### ratio field

<p>Loop ratio, where 0 divides by 15, 1 by 16 and 2 by 17, and 3 acts as 16. Writing a different ratio restarts the sequence, which drives it on sel.</p>

#### enable field

<p>Runs the start-up sequence. Clearing it holds the loop at its reset codes, and setting it starts a new sequence.</p>

#### restart_on_lol field

<p>Restarts the sequence on loss of lock. When clear, the loop stays closed and locked is asserted again once the code has settled.</p>

#### dither_enable field

<p>Drives the LFSR dither on dither[1:0]. When clear, the dither level is held at 0.</p>

#### modulator_enable field

<p>Passes the fraction of the filter output to fine through a first-order sigma-delta modulator at the reference rate, so that the mean fine code carries it. When clear, fine is the filter output rounded down.</p>

### status register

- Absolute Address: 0x4
- Base Offset: 0x4
- Size: 0x4

|Bits|Identifier|Access|Reset|  Name  |
|----|----------|------|-----|--------|
| 3:0|   state  |   r  |  —  |  State |
|  4 |  locked  |   r  |  —  | Locked |
| 6:5| dll_lock |   r  |  —  |DLL lock|

#### state field

<p>Sequencer state: 0 idle, 1 reset, 2 search, 3 calibrate, 4 dll_wait, 5 close, 6 acquire, 7 locked, 8 failed.</p>

#### locked field

<p>Locked output.</p>

#### dll_lock field

<p>Lock flags of DLL1 (bit 5) and DLL2 (bit 6) after their synchronisers.</p>

### flags register

- Absolute Address: 0x8
- Base Offset: 0x8
- Size: 0x4

<p>Each flag is set by the sequencer and cleared by writing one to it.</p>

|Bits| Identifier|  Access |Reset|        Name       |
|----|-----------|---------|-----|-------------------|
|  0 |  dll_fail |rw, woclr| 0x0 |    DLL failure    |
|  1 |search_fail|rw, woclr| 0x0 |   Search failure  |
|  2 |  cal_fail |rw, woclr| 0x0 |Calibration failure|
|  3 |  acq_fail |rw, woclr| 0x0 |Acquisition failure|
|  4 |    lol    |rw, woclr| 0x0 |    Loss of lock   |

#### dll_fail field

<p>Both DLL lock flags were not seen within 256 cycles of the dll_wait state.</p>

#### search_fail field

<p>The search ended at band 0 or 63 and the calibration counts, extrapolated to fine 0 and 127, miss the target.</p>

#### cal_fail field

<p>The calibration count difference is below 12, a gain does not fit 1..255, or the fine preset can't be placed in 24..104.</p>

#### acq_fail field

<p>The code did not stay within 4..7 for 64 samples within 256 cycles of closing the loop in a sequence, or within 512 cycles of a loss of lock with restart_on_lol clear.</p>

#### lol field

<p>Loss of lock: a code of 0 or 12 for 4 samples, or the integrator at a rail, while locked. It is also set when the state register holds an undefined code, which restarts the sequence.</p>

### dco register

- Absolute Address: 0xC
- Base Offset: 0xC
- Size: 0x4

|Bits|Identifier|Access|Reset|   Name  |
|----|----------|------|-----|---------|
| 5:0|   band   |   r  |  —  |   Band  |
|14:8|   fine   |   r  |  —  |Fine code|

#### band field

<p>Band code on the band output.</p>

#### fine field

<p>Fine code on the fine output.</p>

### gain register

- Absolute Address: 0x10
- Base Offset: 0x10
- Size: 0x4

|Bits|Identifier|Access|Reset|       Name      |
|----|----------|------|-----|-----------------|
| 7:0|    kp    |   r  |  —  |Proportional gain|
|15:8|    ki    |   r  |  —  |  Integral gain  |

#### kp field

<p>Proportional gain from the last calibration, 6 fractional bits.</p>

#### ki field

<p>Integral gain from the last calibration, 10 fractional bits.</p>

### cal_count register

- Absolute Address: 0x14
- Base Offset: 0x14
- Size: 0x4

<p>DCO/4 edges counted over 256 reference cycles in the searched band.</p>

| Bits|Identifier|Access|Reset|       Name      |
|-----|----------|------|-----|-----------------|
| 11:0| count_low|   r  |  —  | Count at fine 16|
|27:16|count_high|   r  |  —  |Count at fine 112|

#### count_low field

<p>Count at fine 16.</p>

#### count_high field

<p>Count at fine 112.</p>

### band_step register

- Absolute Address: 0x18
- Base Offset: 0x18
- Size: 0x4

|Bits|Identifier|Access|Reset|   Name  |
|----|----------|------|-----|---------|
| 6:0|   step   |  rw  | 0x46|Band step|

#### step field

<p>Fine codes that one band step is worth. The integrator moves by this much when the band follows drift in lock, and so does a fine preset that falls outside 24..104.</p>

### gain_constant register

- Absolute Address: 0x1C
- Base Offset: 0x1C
- Size: 0x4

<p>The calibration sets kp = a_p/D and ki = a_i/D, rounded, where D is count_high minus count_low.</p>

| Bits|Identifier|Access|Reset|         Name        |
|-----|----------|------|-----|---------------------|
| 15:0|    a_p   |  rw  |0x810|Proportional constant|
|31:16|    a_i   |  rw  |0x256|  Integral constant  |

#### a_p field

<p>Gives alpha = 0.105 at its reset value.</p>

#### a_i field

<p>Gives beta = 1.9e-3 at its reset value.</p>
