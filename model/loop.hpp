#pragma once

#include "blocks.hpp"
#include "params.hpp"
#include "txpll_regs.h"

#include <cstddef>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <optional>
#include <vector>

class VerilatedContext;
class Vtxpll_ctrl;

struct Setup {
    double f_ref = 250e6;
    bool noise = true;
    bool dll_never_lock = false;
    double fine_scale = 1;
    double dco_scale = 1;
    std::uint64_t seed = 1;
    std::optional<Quadratic> quadratic;
};

// the loop closed from a fine preset with fixed gains, FB a lag after the next REF edge, and the dither
// off or its LFSR loaded with a state
struct Closed {
    int ratio;
    int kp;
    int ki;
    int preset;
    double lag;
    std::uint16_t lfsr = 0;
};

namespace reg {
constexpr std::uint32_t ctrl = offsetof(txpll_regs_t, ctrl);
constexpr std::uint32_t status = offsetof(txpll_regs_t, status);
constexpr std::uint32_t flags = offsetof(txpll_regs_t, flags);
constexpr std::uint32_t gain = offsetof(txpll_regs_t, gain);

constexpr std::uint32_t enable = TXPLL_REGS__CTRL__ENABLE_bm;
constexpr std::uint32_t restart_on_lol = TXPLL_REGS__CTRL__RESTART_ON_LOL_bm;
constexpr std::uint32_t dither_enable = TXPLL_REGS__CTRL__DITHER_ENABLE_bm;
constexpr std::uint32_t modulator_enable = TXPLL_REGS__CTRL__MODULATOR_ENABLE_bm;
// enable, dither and modulator as they come out of reset
constexpr std::uint32_t ctrl_enables = enable | dither_enable | modulator_enable;

constexpr std::uint32_t dll_fail = TXPLL_REGS__FLAGS__DLL_FAIL_bm;
constexpr std::uint32_t search_fail = TXPLL_REGS__FLAGS__SEARCH_FAIL_bm;
constexpr std::uint32_t cal_fail = TXPLL_REGS__FLAGS__CAL_FAIL_bm;
constexpr std::uint32_t acq_fail = TXPLL_REGS__FLAGS__ACQ_FAIL_bm;
constexpr std::uint32_t lol = TXPLL_REGS__FLAGS__LOL_bm;

constexpr int state_close = 5;
constexpr int state_acquire = 6;
constexpr int state_locked = 7;
constexpr std::uint32_t state_failed = 8;

inline std::uint32_t ratio_field(int ratio)
{
    return static_cast<std::uint32_t>(ratio - 15) << TXPLL_REGS__CTRL__RATIO_bp;
}

inline int state(std::uint32_t status)
{
    return (status & TXPLL_REGS__STATUS__STATE_bm) >> TXPLL_REGS__STATUS__STATE_bp;
}

inline int kp(std::uint32_t gain) { return (gain & TXPLL_REGS__GAIN__KP_bm) >> TXPLL_REGS__GAIN__KP_bp; }
inline int ki(std::uint32_t gain) { return (gain & TXPLL_REGS__GAIN__KI_bm) >> TXPLL_REGS__GAIN__KI_bp; }
}

// the interval that the TDC saw on one REF edge, for excursion checks
struct Interval {
    double dt;
    int ones;
};

class Loop {
public:
    Loop(const Params& p, const Setup& setup);
    ~Loop();

    void reset(int cycles);
    void cycle();
    void cycles(int count);
    std::uint32_t read(std::uint32_t address);
    void write(std::uint32_t address, std::uint32_t data);
    void close_at(const Closed& closed);
    int dither() const;

    // loop time simulated by every loop of the process, for the speed figure
    static double simulated;

    double time() const { return t_now; }
    double t_ref() const { return 1 / setup.f_ref; }
    bool locked() const;
    int band() const;
    int fine() const;
    int state() const;
    int kp() const;
    int ki() const;
    double output_phase(double t) const { return dco.phase(t); }
    const DcoLaw& dco_law() const { return law; }

    // stimulus: REF delay and DCO frequency scale as functions of time
    std::function<double(double)> ref_delay;
    std::function<double(double)> dco_drift;

    // observation: a uniform sampler, DCO edges and TDC intervals
    void sample_every(double period, std::function<void(double)> sampler, double phase = 0);
    std::vector<double>* edge_record = nullptr;
    std::vector<double>* fb_record = nullptr;
    std::vector<Interval>* interval_record = nullptr;

private:
    void ref_rise();
    void dco_edge();
    void capture();
    void eval();

    const Params& p;
    Setup setup;
    DcoLaw law;
    Dco dco;
    Flicker flicker;
    DivN div_n;
    Dll dll1;
    Dll dll2;
    SlowNoise dll1_error;
    SlowNoise dll2_error;
    VdlTdc tdc;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vtxpll_ctrl> top;

    double t_now = 0;
    long long ref_count = 0;
    double t_ref_next;
    double t_ref_last = 0;
    double t_fall = INFINITY;
    std::deque<Measurement> captures;
    std::vector<double> fb_times;
    int div4_count = 0;
    bool clk_cnt = false;

    double sample_period = 0;
    double t_sample_next = INFINITY;
    std::function<void(double)> sampler;
};
