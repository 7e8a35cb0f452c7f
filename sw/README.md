# Bring-up code

The bring-up code starts the txpll over its APB register port, waits for lock and reports what the
sequencer did. It is written in C99 and uses only the register header that PeakRDL generates from
rtl/txpll_regs.rdl (txpll_regs.h) and three functions that the platform provides. Every wait is
counted in reference cycles and has a limit, so no call can hang while the bus answers.

## Platform layer

Addresses are byte offsets into txpll_regs_t.

| Function | Action |
|---|---|
| `uint32_t txpll_read(uint32_t address)` | 32-bit read of a register |
| `void txpll_write(uint32_t address, uint32_t value)` | 32-bit write of a register |
| `void txpll_wait(uint32_t cycles)` | returns after the given number of reference cycles |

The loop model implements these in model/bringup.cpp on the Verilated txpll_ctrl. There each access
takes two or three reference cycles and the wait advances the model's time.

## Functions

| Function | Action |
|---|---|
| `txpll_power_up(ratio, report)` | Clears enable, writes band_step and gain_constant with their reset values and reads them back, clears the flags, then sets enable with the ratio, dither_enable and modulator_enable and waits for lock. |
| `txpll_change_ratio(ratio, report)` | Clears the flags and writes the new ratio with the other control bits as read, which restarts the sequence, then waits for lock. |
| `txpll_wait_lock(timeout, report)` | Polls status and flags until the state is locked, failed or idle, or until timeout cycles have been waited. |
| `txpll_monitor(cycles, report)` | Polls over the given cycles and returns as soon as lol is set or the state is no longer locked. |
| `txpll_clear_flags()` | Writes one to every sticky flag. |
| `txpll_read_report(report)` | Reads status, flags and codes into the report. |
| `txpll_result_name(result)`, `txpll_state_name(state)` | Names for logs. |

The ratio is 15, 16 or 17. The control word holds restart_on_lol clear, so after a loss of lock the
loop stays closed and the sequencer returns to acquire, where it sets acq_fail if the code has not
settled within 1024 cycles. A write of the ratio already in use starts
no sequence, and `txpll_change_ratio` then returns at once with the loop still locked.

The loop is held before band_step and gain_constant are written, because the sequencer starts at
ratio 16 as soon as rst_n is released and reads a_p and a_i in the middle of its sequence.

Each call fills a report.

| Field | Content |
|---|---|
| state, locked, dll_lock | status fields at the last poll |
| flags | sticky flags at the last poll |
| band, fine | DCO codes read after the last poll |
| kp, ki | gains from the last calibration |
| count_low, count_high | calibration counts at fine 16 and fine 112 |
| cycles | reference cycles waited in the call, bus cycles not included |

## Timing

Status and flags are polled every 16 reference cycles (TXPLL_POLL_CYCLES). Lock is awaited for at
most 2048 cycles (TXPLL_LOCK_TIMEOUT, 8.2 us at 250 MHz). The sequencer reaches locked or failed
within about 1460 cycles from enable (search 408, calibrate 520, at most 256 in dll_wait and at most
256 in acquire), and within 1024 cycles of a loss of lock, so the time-out ends a wait only when the
sequencer makes no progress.

A state code that the map does not define restarts the sequence in the logic and sets lol. A wait
for lock then goes on through the new sequence, and a monitor returns TXPLL_LOSS_OF_LOCK.

## Results

| Code | Value | Meaning |
|---|---|---|
| TXPLL_OK | 0 | locked, or still locked at the end of a monitor |
| TXPLL_SEARCH_FAIL | 1 | failed with search_fail, because N times the reference lies above or below the DCO range |
| TXPLL_CAL_FAIL | 2 | failed with cal_fail, because the calibration counts differ by less than 12, a gain does not fit 1 to 255 or the preset can't be placed |
| TXPLL_DLL_FAIL | 3 | failed with dll_fail, because both DLL lock flags were not seen within 256 cycles of dll_wait |
| TXPLL_ACQ_FAIL | 4 | failed with acq_fail, because the code did not settle within 256 cycles of closing the loop or within 1024 cycles of a loss of lock |
| TXPLL_LOSS_OF_LOCK | 5 | lol set, or the state left locked, during a monitor (which includes a restart after an undefined state code) |
| TXPLL_TIMEOUT | 6 | no lock within the time-out |
| TXPLL_BAD_STATUS | 7 | a state code that the map does not define (9 to 15) read over the bus, or a locked bit that disagrees with the state |
| TXPLL_NO_CAUSE | 8 | the failed state with no failure flag set |
| TXPLL_DISABLED | 9 | the idle state, because enable was cleared |
| TXPLL_READBACK | 10 | ctrl, band_step or gain_constant did not read back as written |
| TXPLL_BAD_RATIO | 11 | a ratio other than 15, 16 or 17, with no register access |

A bus that reads all ones gives TXPLL_READBACK in `txpll_power_up` and TXPLL_BAD_STATUS elsewhere.

## Build

The register header is generated with `--std gnu99`, which leaves out its C11 packing assertion, so the
bring-up code checks the size of txpll_regs_t itself. The model compiles this code with `-std=c99
-Wpedantic -Werror`. `make test-sw` runs the bring-up cases against the loop model (see the bring-up
section of the loop model's manual).
