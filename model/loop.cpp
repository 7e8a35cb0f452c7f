#include "loop.hpp"

#include "Vtxpll_ctrl.h"
#include "verilated.h"

// the generated root class holds anonymous structs
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wpedantic"
#include "Vtxpll_ctrl___024root.h"
#pragma GCC diagnostic pop

#include <algorithm>
#include <bitset>
#include <cmath>
#include <stdexcept>
#include <string>

namespace {

// h_-1 = h_0 f_c, with h_0 = 2 f0 sigma_T^2 for white FM of sigma_T a cycle at f0
double flicker_level(const Params& p, bool noise)
{
    if (!noise)
        return 0;
    const double f0 = 4e9;
    double l = std::pow(10.0, p.dco_white_dbc / 10);
    double sigma_t2 = l * 1e12 / (f0 * f0 * f0);
    return 2 * f0 * sigma_t2 * p.dco_flicker_corner;
}

DcoLaw make_law(const Params& p, const Setup& setup)
{
    return setup.quadratic ? DcoLaw(*setup.quadratic) : DcoLaw(p, setup.fine_scale);
}

}

Loop::Loop(const Params& p, const Setup& setup)
    : p(p), setup(setup), law(make_law(p, setup)), dco(p, law, {setup.noise, setup.seed}),
      flicker(flicker_level(p, setup.noise), setup.seed + 1), div_n(p.div_delay),
      dll1(p.dll1_lock, 0.8, p, setup.dll_never_lock), dll2(p.dll2_lock, 0.75, p, setup.dll_never_lock),
      dll1_error(dll_noise(p, 1, {setup.noise, setup.seed + 3})),
      dll2_error(dll_noise(p, 2, {setup.noise, setup.seed + 4})), tdc(p, {setup.noise, setup.seed + 2}),
      context(new VerilatedContext), top(new Vtxpll_ctrl(context.get()))
{
    t_ref_next = 0.5 / setup.f_ref;
    dco.set_scale(0, setup.dco_scale);
    top->clk_ref = 0;
    top->clk_cnt = 0;
    top->rst_n = 0;
    top->code = 0;
    top->dll_lock = 0;
    top->s_apb_psel = 0;
    top->s_apb_penable = 0;
    top->s_apb_pwrite = 0;
    top->s_apb_pprot = 0;
    top->s_apb_paddr = 0;
    top->s_apb_pwdata = 0;
    top->s_apb_pstrb = 0;
    eval();
}

double Loop::simulated = 0;

Loop::~Loop()
{
    simulated += t_now;
    top->final();
}

void Loop::eval()
{
    top->eval();
}

bool Loop::locked() const { return top->locked; }
int Loop::band() const { return top->band; }
int Loop::fine() const { return top->fine; }
int Loop::dither() const { return top->dither; }
int Loop::state() const { return top->rootp->txpll_ctrl__DOT__state; }
int Loop::kp() const { return top->rootp->txpll_ctrl__DOT__kp; }
int Loop::ki() const { return top->rootp->txpll_ctrl__DOT__ki; }

void Loop::sample_every(double period, std::function<void(double)> callback, double phase)
{
    sample_period = period;
    sampler = std::move(callback);
    t_sample_next = sampler ? phase + std::ceil((t_now - phase) / period + 1e-9) * period : INFINITY;
}

void Loop::reset(int count)
{
    top->rst_n = 0;
    eval();
    cycles(count);
    top->rst_n = 1;
    eval();
}

void Loop::cycles(int count)
{
    for (int i = 0; i < count; ++i)
        cycle();
}

// runs every event up to and including the next REF rising edge
void Loop::cycle()
{
    for (;;) {
        double t_edge = dco.next_edge();
        double t_capture = captures.empty() ? INFINITY : captures.front().t_capture;
        double t_other = std::min({t_ref_next, t_fall, t_capture, t_sample_next});
        if (t_edge < t_other) {
            t_now = t_edge;
            dco_edge();
            continue;
        }
        t_now = t_other;
        if (t_other == t_sample_next) {
            double t = t_sample_next;
            t_sample_next += sample_period;
            sampler(t);
        } else if (t_other == t_capture) {
            capture();
        } else if (t_other == t_fall) {
            t_fall = INFINITY;
            top->clk_ref = 0;
            eval();
        } else {
            ref_rise();
            return;
        }
    }
}

void Loop::dco_edge()
{
    dco.edge();
    if (edge_record)
        edge_record->push_back(t_now);

    // div4 toggles clk_cnt every second edge
    if (++div4_count == 2) {
        div4_count = 0;
        clk_cnt = !clk_cnt;
        top->clk_cnt = clk_cnt;
        eval();
    }

    if (div_n.edge()) {
        fb_times.push_back(t_now + div_n.delay);
        if (fb_record)
            fb_record->push_back(t_now + div_n.delay);
        if (fb_times.size() > 8)
            fb_times.erase(fb_times.begin());
    }
}

void Loop::capture()
{
    Measurement m = captures.front();
    captures.pop_front();
    std::uint16_t code = tdc.capture(m, fb_times);
    top->code = code;

    if (interval_record) {
        double nearest = INFINITY;
        for (double t : fb_times)
            if (std::abs(t - m.t_start) < std::abs(nearest))
                nearest = t - m.t_start;
        interval_record->push_back({nearest, static_cast<int>(std::bitset<tdc_stages>(code).count())});
    }
}

void Loop::ref_rise()
{
    double t = t_now;
    double t_period = t - t_ref_last;
    ++ref_count;

    // oscillator noise and drift
    dco.set_flicker(t, flicker.step(t_period));
    if (dco_drift)
        dco.set_scale(t, setup.dco_scale * dco_drift(t));

    // DLL flags from the state before this edge, at the ratio that the sequence runs for
    double t_dco = 1 / dco.frequency();
    dll1.update(t, top->dll_rst, t_dco, 15 + top->sel);
    dll2.update(t, top->dll_rst, t_dco, 15 + top->sel);
    top->dll_lock = (dll2.locked() ? 2 : 0) | (dll1.locked() ? 1 : 0);
    int dither = top->dither;

    top->clk_ref = 1;
    eval();

    // outputs of the registers that this edge loaded
    dco.set_codes(t, top->band, top->fine);
    if (top->sel > 2)
        throw std::runtime_error("sel = 3 selects no ratio");
    div_n.set_ratio(15 + top->sel);
    div_n.reset(top->div_rst);
    double error1 = dll1_error.step(t_period);
    double error2 = dll2_error.step(t_period);
    captures.push_back(tdc.start(t, t_period, dither, div_n.ratio(), dll1, dll2, t_dco, error1, error2));

    t_fall = t + 0.5 / setup.f_ref;
    t_ref_last = t;
    double t_nominal = (ref_count + 0.5) / setup.f_ref;
    t_ref_next = t_nominal + (ref_delay ? ref_delay(t_nominal) : 0);
    if (t_ref_next <= t)
        throw std::runtime_error("REF delay moved an edge before the one it follows");
}

std::uint32_t Loop::read(std::uint32_t address)
{
    top->s_apb_psel = 1;
    top->s_apb_penable = 0;
    top->s_apb_pwrite = 0;
    top->s_apb_paddr = address;
    top->s_apb_pstrb = 0;
    eval();
    cycle();
    top->s_apb_penable = 1;
    eval();
    for (int wait = 0; wait < 16; ++wait) {
        bool ready = top->s_apb_pready;
        bool error = top->s_apb_pslverr;
        std::uint32_t data = top->s_apb_prdata;
        cycle();
        if (!ready)
            continue;
        top->s_apb_psel = 0;
        top->s_apb_penable = 0;
        eval();
        if (error)
            throw std::runtime_error("APB read of " + std::to_string(address) + " gave pslverr");
        return data;
    }
    throw std::runtime_error("APB read of " + std::to_string(address) + " never completed");
}

void Loop::write(std::uint32_t address, std::uint32_t data)
{
    top->s_apb_psel = 1;
    top->s_apb_penable = 0;
    top->s_apb_pwrite = 1;
    top->s_apb_paddr = address;
    top->s_apb_pwdata = data;
    top->s_apb_pstrb = 0xf;
    eval();
    cycle();
    top->s_apb_penable = 1;
    eval();
    for (int wait = 0; wait < 16; ++wait) {
        bool ready = top->s_apb_pready;
        bool error = top->s_apb_pslverr;
        cycle();
        if (!ready)
            continue;
        top->s_apb_psel = 0;
        top->s_apb_penable = 0;
        top->s_apb_pwrite = 0;
        eval();
        if (error)
            throw std::runtime_error("APB write of " + std::to_string(address) + " gave pslverr");
        return;
    }
    throw std::runtime_error("APB write of " + std::to_string(address) + " never completed");
}

// The sequencer and filter registers are loaded as a calibration would leave them, because no calibration
// gives exactly the wanted gains and preset. The sequencer is left in close, so the filter loads the preset
// on the next REF edge and samples its first code on the edge after. Verilator computes kp_next and ki_next
// only after a clock edge, so they are loaded too, and the run checks the gains on every cycle.
void Loop::close_at(const Closed& closed)
{
    std::uint32_t dither = closed.lfsr != 0 ? reg::dither_enable : 0;
    write(reg::ctrl, reg::ratio_field(closed.ratio) | reg::enable | reg::modulator_enable | dither);
    cycles(2);
    if (!dither && top->dither != 0)
        throw std::runtime_error("dither still set after it was disabled");

    Vtxpll_ctrl___024root& root = *top->rootp;
    root.txpll_ctrl__DOT__state = reg::state_close;
    root.txpll_ctrl__DOT__ratio = closed.ratio - 15;
    root.txpll_ctrl__DOT__kp = closed.kp;
    root.txpll_ctrl__DOT__ki = closed.ki;
    root.txpll_ctrl__DOT__kp_next = closed.kp;
    root.txpll_ctrl__DOT__ki_next = closed.ki;
    root.txpll_ctrl__DOT__filter_load_n = 0;
    root.txpll_ctrl__DOT__filter__DOT__integrator = static_cast<std::uint32_t>(closed.preset) << 12;
    root.txpll_ctrl__DOT__filter__DOT__residue = 0;
    if (dither)
        root.txpll_ctrl__DOT__dither_source__DOT__lfsr = closed.lfsr;
    root.fine = closed.preset;
    root.div_rst = 0;
    root.dll_rst = 0;
    eval();
    if (top->fine != closed.preset || top->sel != closed.ratio - 15)
        throw std::runtime_error("the controller did not take the preset and ratio");

    // FB the lag after the next REF edge, one divider delay after its DCO edge
    double t = t_now;
    dco.set_codes(t, top->band, top->fine);
    double f = dco.frequency();
    double t_edge = t_ref_next + closed.lag - div_n.delay;
    int edges = static_cast<int>(std::ceil((t_edge - t) * f - 1e-9));
    if (edges < 1)
        throw std::runtime_error("FB can't be placed before the present time");
    dco.place_edge(t, t_edge - (edges - 1) / f);
    div_n.place(closed.ratio, edges);
    fb_times.clear();
}
