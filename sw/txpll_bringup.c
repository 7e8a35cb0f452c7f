#include "txpll_bringup.h"
#include "txpll_regs.h"

#include <stddef.h>
#include <string.h>

#define CTRL offsetof(txpll_regs_t, ctrl)
#define STATUS offsetof(txpll_regs_t, status)
#define FLAGS offsetof(txpll_regs_t, flags)
#define DCO offsetof(txpll_regs_t, dco)
#define GAIN offsetof(txpll_regs_t, gain)
#define CAL_COUNT offsetof(txpll_regs_t, cal_count)
#define BAND_STEP offsetof(txpll_regs_t, band_step)
#define GAIN_CONSTANT offsetof(txpll_regs_t, gain_constant)

#define FIELD(value, reg, name) (((value) & TXPLL_REGS__##reg##__##name##_bm) >> TXPLL_REGS__##reg##__##name##_bp)
#define RESET_VALUE(reg, name) ((uint32_t)TXPLL_REGS__##reg##__##name##_reset << TXPLL_REGS__##reg##__##name##_bp)

#define CTRL_FIELDS                                                                                      \
    (TXPLL_REGS__CTRL__RATIO_bm | TXPLL_REGS__CTRL__ENABLE_bm | TXPLL_REGS__CTRL__RESTART_ON_LOL_bm     \
     | TXPLL_REGS__CTRL__DITHER_ENABLE_bm | TXPLL_REGS__CTRL__MODULATOR_ENABLE_bm)
#define FLAG_FIELDS                                                                                      \
    (TXPLL_REGS__FLAGS__DLL_FAIL_bm | TXPLL_REGS__FLAGS__SEARCH_FAIL_bm | TXPLL_REGS__FLAGS__CAL_FAIL_bm \
     | TXPLL_REGS__FLAGS__ACQ_FAIL_bm | TXPLL_REGS__FLAGS__LOL_bm)
#define GAIN_CONSTANT_RESET (RESET_VALUE(GAIN_CONSTANT, A_P) | RESET_VALUE(GAIN_CONSTANT, A_I))
#define BAND_STEP_RESET RESET_VALUE(BAND_STEP, STEP)

/* The gnu99 register header has no static_assert, so the packing is checked here. */
typedef char txpll_regs_packing[sizeof(txpll_regs_t) == 0x20 ? 1 : -1];

static int ratio_field(unsigned ratio, uint32_t *bits)
{
    if (ratio < 15 || ratio > 17)
        return 0;
    *bits = (uint32_t)(ratio - 15) << TXPLL_REGS__CTRL__RATIO_bp;
    return 1;
}

/* status and flags, checked against the states the map defines */
static enum txpll_result read_status(struct txpll_report *report)
{
    uint32_t status = txpll_read(STATUS);

    report->state = FIELD(status, STATUS, STATE);
    report->locked = FIELD(status, STATUS, LOCKED);
    report->dll_lock = FIELD(status, STATUS, DLL_LOCK);
    report->flags = txpll_read(FLAGS) & FLAG_FIELDS;

    if (report->state > TXPLL_STATE_FAILED)
        return TXPLL_BAD_STATUS;
    if (report->locked != (report->state == TXPLL_STATE_LOCKED))
        return TXPLL_BAD_STATUS;
    return TXPLL_OK;
}

static void read_codes(struct txpll_report *report)
{
    uint32_t dco = txpll_read(DCO);
    uint32_t gain = txpll_read(GAIN);
    uint32_t counts = txpll_read(CAL_COUNT);

    report->band = FIELD(dco, DCO, BAND);
    report->fine = FIELD(dco, DCO, FINE);
    report->kp = FIELD(gain, GAIN, KP);
    report->ki = FIELD(gain, GAIN, KI);
    report->count_low = FIELD(counts, CAL_COUNT, COUNT_LOW);
    report->count_high = FIELD(counts, CAL_COUNT, COUNT_HIGH);
}

static enum txpll_result failure(unsigned flags)
{
    if (flags & TXPLL_REGS__FLAGS__DLL_FAIL_bm)
        return TXPLL_DLL_FAIL;
    if (flags & TXPLL_REGS__FLAGS__SEARCH_FAIL_bm)
        return TXPLL_SEARCH_FAIL;
    if (flags & TXPLL_REGS__FLAGS__CAL_FAIL_bm)
        return TXPLL_CAL_FAIL;
    if (flags & TXPLL_REGS__FLAGS__ACQ_FAIL_bm)
        return TXPLL_ACQ_FAIL;
    return TXPLL_NO_CAUSE;
}

static uint32_t next_wait(uint32_t waited, uint32_t limit)
{
    return limit - waited < TXPLL_POLL_CYCLES ? limit - waited : TXPLL_POLL_CYCLES;
}

void txpll_clear_flags(void)
{
    txpll_write(FLAGS, FLAG_FIELDS);
}

void txpll_read_report(struct txpll_report *report)
{
    read_status(report);
    read_codes(report);
}

enum txpll_result txpll_wait_lock(uint32_t timeout, struct txpll_report *report)
{
    enum txpll_result result;
    uint32_t waited = 0;
    uint32_t step;

    for (;;) {
        result = read_status(report);
        report->cycles = waited;
        if (result != TXPLL_OK)
            break;
        if (report->state == TXPLL_STATE_FAILED) {
            result = failure(report->flags);
            break;
        }
        if (report->state == TXPLL_STATE_IDLE) {
            result = TXPLL_DISABLED;
            break;
        }
        if (report->state == TXPLL_STATE_LOCKED)
            break;
        if (waited >= timeout) {
            result = TXPLL_TIMEOUT;
            break;
        }
        step = next_wait(waited, timeout);
        txpll_wait(step);
        waited += step;
    }

    read_codes(report);
    return result;
}

enum txpll_result txpll_monitor(uint32_t cycles, struct txpll_report *report)
{
    enum txpll_result result;
    uint32_t waited = 0;
    uint32_t step;

    for (;;) {
        result = read_status(report);
        report->cycles = waited;
        if (result != TXPLL_OK)
            break;
        if (report->state == TXPLL_STATE_FAILED) {
            result = failure(report->flags);
            break;
        }
        if (report->state == TXPLL_STATE_IDLE) {
            result = TXPLL_DISABLED;
            break;
        }
        if ((report->flags & TXPLL_REGS__FLAGS__LOL_bm) || report->state != TXPLL_STATE_LOCKED) {
            result = TXPLL_LOSS_OF_LOCK;
            break;
        }
        if (waited >= cycles)
            break;
        step = next_wait(waited, cycles);
        txpll_wait(step);
        waited += step;
    }

    read_codes(report);
    return result;
}

enum txpll_result txpll_power_up(unsigned ratio, struct txpll_report *report)
{
    uint32_t ratio_bits;
    uint32_t hold;

    memset(report, 0, sizeof *report);
    if (!ratio_field(ratio, &ratio_bits))
        return TXPLL_BAD_RATIO;

    /* hold the loop and load the design constants */
    hold = ratio_bits | TXPLL_REGS__CTRL__DITHER_ENABLE_bm | TXPLL_REGS__CTRL__MODULATOR_ENABLE_bm;
    txpll_write(CTRL, hold);
    txpll_write(BAND_STEP, BAND_STEP_RESET);
    txpll_write(GAIN_CONSTANT, GAIN_CONSTANT_RESET);

    if ((txpll_read(CTRL) & CTRL_FIELDS) != hold
        || (txpll_read(BAND_STEP) & TXPLL_REGS__BAND_STEP__STEP_bm) != BAND_STEP_RESET
        || txpll_read(GAIN_CONSTANT) != GAIN_CONSTANT_RESET) {
        txpll_read_report(report);
        return TXPLL_READBACK;
    }

    /* start the sequence */
    txpll_clear_flags();
    txpll_write(CTRL, hold | TXPLL_REGS__CTRL__ENABLE_bm);
    return txpll_wait_lock(TXPLL_LOCK_TIMEOUT, report);
}

/* A write of the ratio already in use starts no sequence, and the loop stays locked. */
enum txpll_result txpll_change_ratio(unsigned ratio, struct txpll_report *report)
{
    uint32_t ratio_bits;
    uint32_t ctrl;

    memset(report, 0, sizeof *report);
    if (!ratio_field(ratio, &ratio_bits))
        return TXPLL_BAD_RATIO;

    ctrl = txpll_read(CTRL) & CTRL_FIELDS;
    txpll_clear_flags();
    txpll_write(CTRL, (ctrl & ~(uint32_t)TXPLL_REGS__CTRL__RATIO_bm) | ratio_bits);
    return txpll_wait_lock(TXPLL_LOCK_TIMEOUT, report);
}

const char *txpll_result_name(enum txpll_result result)
{
    static const char *const names[] = {
        "ok", "search_fail", "cal_fail", "dll_fail", "acq_fail", "loss_of_lock",
        "timeout", "bad_status", "no_cause", "disabled", "readback", "bad_ratio",
    };

    if ((unsigned)result >= sizeof names / sizeof names[0])
        return "unknown";
    return names[result];
}

const char *txpll_state_name(unsigned state)
{
    static const char *const names[] = {
        "idle", "reset", "search", "calibrate", "dll_wait", "close", "acquire", "locked", "failed",
    };

    if (state >= sizeof names / sizeof names[0])
        return "undefined";
    return names[state];
}
