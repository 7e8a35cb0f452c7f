#ifndef TXPLL_BRINGUP_H
#define TXPLL_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* access layer, provided by the platform */
uint32_t txpll_read(uint32_t address);
void txpll_write(uint32_t address, uint32_t value);
void txpll_wait(uint32_t cycles);

/* all waits in reference cycles */
#define TXPLL_POLL_CYCLES 16u
#define TXPLL_LOCK_TIMEOUT 2048u

enum txpll_result {
    TXPLL_OK = 0,
    TXPLL_SEARCH_FAIL,
    TXPLL_CAL_FAIL,
    TXPLL_DLL_FAIL,
    TXPLL_ACQ_FAIL,
    TXPLL_LOSS_OF_LOCK,
    TXPLL_TIMEOUT,
    TXPLL_BAD_STATUS,
    TXPLL_NO_CAUSE,
    TXPLL_DISABLED,
    TXPLL_READBACK,
    TXPLL_BAD_RATIO
};

enum txpll_state {
    TXPLL_STATE_IDLE = 0,
    TXPLL_STATE_RESET = 1,
    TXPLL_STATE_SEARCH = 2,
    TXPLL_STATE_CALIBRATE = 3,
    TXPLL_STATE_DLL_WAIT = 4,
    TXPLL_STATE_CLOSE = 5,
    TXPLL_STATE_ACQUIRE = 6,
    TXPLL_STATE_LOCKED = 7,
    TXPLL_STATE_FAILED = 8
};

struct txpll_report {
    unsigned state;
    unsigned locked;
    unsigned dll_lock;
    unsigned flags;
    unsigned band;
    unsigned fine;
    unsigned kp;
    unsigned ki;
    unsigned count_low;
    unsigned count_high;
    uint32_t cycles;
};

enum txpll_result txpll_power_up(unsigned ratio, struct txpll_report *report);
enum txpll_result txpll_change_ratio(unsigned ratio, struct txpll_report *report);
enum txpll_result txpll_wait_lock(uint32_t timeout, struct txpll_report *report);
enum txpll_result txpll_monitor(uint32_t cycles, struct txpll_report *report);
void txpll_clear_flags(void);
void txpll_read_report(struct txpll_report *report);
const char *txpll_result_name(enum txpll_result result);
const char *txpll_state_name(unsigned state);

#ifdef __cplusplus
}
#endif

#endif
