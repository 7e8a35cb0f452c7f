#include "bringup.hpp"

#include "loop.hpp"
#include "txpll_bringup.h"

#include <verilated.h>
#include <verilated_sym_props.h>

#include <algorithm>
#include <cstdio>
#include <functional>
#include <stdexcept>

namespace {

// loop that the access layer drives, a state code forced onto status reads, and the first model error
struct Bus {
    Loop* loop = nullptr;
    int forced_state = -1;
    std::string error;
};

Bus bus;

struct Call {
    std::string name;
    txpll_result result;
    txpll_report report;
    double time;
};

class Trial {
public:
    Trial(const Params& p, const Setup& setup) : loop(p, setup)
    {
        bus = {&loop, -1, ""};
        loop.reset(8);
    }

    ~Trial() { bus = {}; }

    void call(const std::string& name, const std::function<txpll_result(txpll_report*)>& body)
    {
        txpll_report report{};
        double t0 = loop.time();
        txpll_result result = body(&report);
        calls.push_back({name, result, report, loop.time() - t0});
    }

    Loop loop;
    std::vector<Call> calls;
};

Setup seeded(std::uint64_t seed)
{
    Setup setup;
    setup.seed = seed;
    return setup;
}

std::string flag_names(unsigned flags)
{
    const std::pair<std::uint32_t, const char*> all[] = {{reg::dll_fail, "dll_fail"}, {reg::search_fail, "search_fail"},
                                                         {reg::cal_fail, "cal_fail"}, {reg::acq_fail, "acq_fail"},
                                                         {reg::lol, "lol"}};
    std::string names;
    for (const auto& [mask, name] : all)
        if (flags & mask)
            names += std::string(names.empty() ? "" : "+") + name;
    return names.empty() ? "none" : names;
}

std::string describe(const Call& call)
{
    const txpll_report& r = call.report;
    char text[320];
    std::snprintf(text, sizeof text,
                  "%s: %s, state %s, band %u, fine %u, kp %u, ki %u, counts %u/%u, dll_lock %u, flags %s, "
                  "%u waited cycles (%.2f us)",
                  call.name.c_str(), txpll_result_name(call.result), txpll_state_name(r.state), r.band, r.fine, r.kp,
                  r.ki, r.count_low, r.count_high, r.dll_lock, flag_names(r.flags).c_str(), r.cycles, call.time * 1e6);
    return text;
}

Case judge(const Trial& trial, const std::vector<txpll_result>& expected)
{
    bool pass = bus.error.empty() && trial.calls.size() == expected.size();
    std::string detail;
    for (std::size_t i = 0; i < trial.calls.size(); ++i) {
        pass = pass && trial.calls[i].result == expected[i];
        detail += (i ? "; " : "") + describe(trial.calls[i]);
    }
    if (!bus.error.empty())
        detail += "; model error: " + bus.error;
    return {"", pass, detail};
}

Case lock(const Params& p, unsigned ratio)
{
    Trial trial(p, seeded(210 + ratio));
    trial.call("power_up " + std::to_string(ratio), [&](txpll_report* r) { return txpll_power_up(ratio, r); });
    return judge(trial, {TXPLL_OK});
}

Case relock(const Params& p)
{
    Trial trial(p, seeded(220));
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    trial.call("change_ratio 17", [](txpll_report* r) { return txpll_change_ratio(17, r); });
    return judge(trial, {TXPLL_OK, TXPLL_OK});
}

// reference 8% beyond either end of the DCO range at N = 16
Case out_of_range(const Params& p, double f_ref)
{
    Setup setup = seeded(230);
    setup.f_ref = f_ref;
    Trial trial(p, setup);
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    return judge(trial, {TXPLL_SEARCH_FAIL});
}

Case dll_fail(const Params& p)
{
    Setup setup = seeded(240);
    setup.dll_never_lock = true;
    Trial trial(p, setup);
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    return judge(trial, {TXPLL_DLL_FAIL});
}

// fine gain a tenth of the corner's, well under the calibration's count floor at every corner
Case cal_fail(const Params& p)
{
    Setup setup = seeded(250);
    setup.fine_scale = 0.1;
    Trial trial(p, setup);
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    return judge(trial, {TXPLL_CAL_FAIL});
}

// A 1.5 ns REF phase step saturates the TDC. The loop stays closed and relocks.
Case loss_of_lock(const Params& p)
{
    Trial trial(p, seeded(260));
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    double t_step = trial.loop.time() + 2 * trial.loop.t_ref();
    trial.loop.ref_delay = [t_step](double t) { return t >= t_step ? 1.5e-9 : 0.0; };
    trial.call("monitor 512", [](txpll_report* r) { return txpll_monitor(512, r); });
    txpll_clear_flags();
    trial.call("wait_lock", [](txpll_report* r) { return txpll_wait_lock(TXPLL_LOCK_TIMEOUT, r); });
    return judge(trial, {TXPLL_OK, TXPLL_LOSS_OF_LOCK, TXPLL_OK});
}

// REF fast after lock by twice the whole fine range, which the band can't follow in acquire, so the
// relock times out with acq_fail
Case lock_timeout(const Params& p)
{
    Trial trial(p, seeded(270));
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    double t_step = trial.loop.time() + 2 * trial.loop.t_ref();
    double fast = 2 * fine_codes * p.dco_fine_step / 4e9;
    trial.loop.ref_delay = [t_step, fast](double t) { return t >= t_step ? -fast * (t - t_step) : 0.0; };
    trial.call("monitor 512", [](txpll_report* r) { return txpll_monitor(512, r); });
    txpll_clear_flags();
    trial.call("wait_lock", [](txpll_report* r) { return txpll_wait_lock(TXPLL_LOCK_TIMEOUT, r); });
    return judge(trial, {TXPLL_OK, TXPLL_LOSS_OF_LOCK, TXPLL_ACQ_FAIL});
}

// a wait shorter than the sequence that starts from reset
Case wait_timeout(const Params& p)
{
    Trial trial(p, seeded(275));
    trial.call("wait_lock 256", [](txpll_report* r) { return txpll_wait_lock(256, r); });
    Case result = judge(trial, {TXPLL_TIMEOUT});
    result.pass = result.pass && trial.calls.back().report.cycles == 256;
    return result;
}

// state code 12, which the map does not define, on every status read
Case unknown_state(const Params& p)
{
    Trial trial(p, seeded(280));
    bus.forced_state = 12;
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });
    return judge(trial, {TXPLL_BAD_STATUS});
}

// state code 12 written into the sequencer's own state register in lock, which restarts the sequence
// with lol set
Case state_upset(const Params& p)
{
    Trial trial(p, seeded(290));
    trial.call("power_up 16", [](txpll_report* r) { return txpll_power_up(16, r); });

    // the last context made is the trial's own
    const VerilatedScope* scope = Verilated::threadContextp()->scopeFind("TOP.txpll_ctrl");
    VerilatedVar* state = scope ? scope->varFind("state") : nullptr;
    if (!state)
        throw std::runtime_error("the sequencer state is not public in the Verilated logic");
    *static_cast<CData*>(state->datap()) = 12;

    trial.call("monitor 512", [](txpll_report* r) { return txpll_monitor(512, r); });
    txpll_clear_flags();
    trial.call("wait_lock", [](txpll_report* r) { return txpll_wait_lock(TXPLL_LOCK_TIMEOUT, r); });
    Case result = judge(trial, {TXPLL_OK, TXPLL_LOSS_OF_LOCK, TXPLL_OK});
    result.pass = result.pass && (trial.calls[1].report.flags & reg::lol);
    return result;
}

}

// A model error is kept, and the bus then reads all ones and waits no time, because an exception
// can't unwind through the C code.
extern "C" std::uint32_t txpll_read(std::uint32_t address)
{
    if (!bus.loop || !bus.error.empty())
        return 0xffffffff;
    try {
        std::uint32_t value = bus.loop->read(address);
        if (address == reg::status && bus.forced_state >= 0)
            value = (value & ~std::uint32_t(TXPLL_REGS__STATUS__STATE_bm))
                    | std::uint32_t(bus.forced_state) << TXPLL_REGS__STATUS__STATE_bp;
        return value;
    } catch (const std::exception& error) {
        bus.error = error.what();
        return 0xffffffff;
    }
}

extern "C" void txpll_write(std::uint32_t address, std::uint32_t value)
{
    if (!bus.loop || !bus.error.empty())
        return;
    try {
        bus.loop->write(address, value);
    } catch (const std::exception& error) {
        bus.error = error.what();
    }
}

extern "C" void txpll_wait(std::uint32_t cycles)
{
    if (!bus.loop || !bus.error.empty())
        return;
    try {
        bus.loop->cycles(static_cast<int>(cycles));
    } catch (const std::exception& error) {
        bus.error = error.what();
    }
}

std::vector<Case> bringup(const Params& p, const std::vector<std::string>& names)
{
    const std::vector<std::pair<std::string, std::function<Case()>>> all = {
        {"lock_15", [&] { return lock(p, 15); }},
        {"lock_16", [&] { return lock(p, 16); }},
        {"lock_17", [&] { return lock(p, 17); }},
        {"relock_16_to_17", [&] { return relock(p); }},
        {"ref_high", [&] { return out_of_range(p, 1.08 * p.dco_fmax / 16); }},
        {"ref_low", [&] { return out_of_range(p, 0.92 * p.dco_fmin / 16); }},
        {"dll_fail", [&] { return dll_fail(p); }},
        {"cal_fail", [&] { return cal_fail(p); }},
        {"loss_of_lock", [&] { return loss_of_lock(p); }},
        {"lock_timeout", [&] { return lock_timeout(p); }},
        {"wait_timeout", [&] { return wait_timeout(p); }},
        {"unknown_state", [&] { return unknown_state(p); }},
        {"state_upset", [&] { return state_upset(p); }},
    };

    for (const std::string& name : names)
        if (std::none_of(all.begin(), all.end(), [&](const auto& entry) { return entry.first == name; }))
            throw std::invalid_argument("no bring-up case " + name);

    std::vector<Case> cases;
    for (const auto& [name, body] : all) {
        if (!names.empty() && std::find(names.begin(), names.end(), name) == names.end())
            continue;
        Case result;
        try {
            result = body();
        } catch (const std::exception& error) {
            result = {"", false, error.what()};
        }
        result.name = name;
        cases.push_back(result);
    }
    return cases;
}
