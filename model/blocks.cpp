#include "blocks.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace {

const double pi = std::acos(-1.0);
const double f_step = 4e9;

// white FM per cycle from L at 1 MHz: L = f0^3 sigma_T^2 / df^2
double cycle_jitter(const Params& p)
{
    double l = std::pow(10.0, p.dco_white_dbc / 10);
    return std::sqrt(l * 1e12 / (f_step * f_step * f_step));
}

// period ratio x = T / T_band after v = (u - u_band) slope / T_band, from dx/dv = x^q and x(0) = 1
double period_ratio(double q, double v)
{
    if (std::abs(1 - q) < 1e-9)
        return std::exp(v);
    return std::pow(1 + (1 - q) * v, 1 / (1 - q));
}

// v needed to reach x, which falls as q rises on either side of the band
double distance(double q, double x)
{
    if (std::abs(1 - q) < 1e-9)
        return std::log(x);
    return (std::pow(x, 1 - q) - 1) / (1 - q);
}

}

DcoLaw::DcoLaw(const Params& p, double fine_scale)
{
    double fine_step = p.dco_fine_step * fine_scale;
    r = p.dco_band_step / fine_step;
    if (f_step <= p.dco_fmin || f_step >= p.dco_fmax)
        throw std::runtime_error(p.corner + ": the DCO range does not hold 4 GHz");
    if (p.dco_band_f <= p.dco_fmin || p.dco_band_f >= p.dco_fmax)
        throw std::runtime_error(p.corner + ": dco_band_hz lies outside the DCO range");
    u_band = (bands - 1 - p.dco_band) * r + (fine_codes - 1 - 64);
    t_band = 1 / p.dco_band_f;
    slope = fine_step / (p.dco_band_f * p.dco_band_f);
    double u_max = (bands - 1) * r + (fine_codes - 1);

    // each end by bisection over the exponent
    const double ends[2][2] = {{p.dco_band_f / p.dco_fmax, -u_band}, {p.dco_band_f / p.dco_fmin, u_max - u_band}};
    for (int side = 0; side < 2; ++side) {
        double x = ends[side][0];
        double v = ends[side][1] * slope / t_band;
        double low = -40;
        double high = 40;
        if (!(distance(low, x) >= v && distance(high, x) <= v))
            throw std::runtime_error(p.corner + ": no monotonic DCO law meets the range from the band nearest 4 GHz");
        for (int iteration = 0; iteration < 100; ++iteration) {
            double mid = (low + high) / 2;
            (distance(mid, x) >= v ? low : high) = mid;
        }
        exponent[side] = (low + high) / 2;
    }
}

DcoLaw::DcoLaw(const Quadratic& fit) : fitted(true), fit(fit) {}

double DcoLaw::frequency(int band, int fine) const
{
    if (fitted) {
        double x = fine - 64;
        return fit.f_mid + fit.b * x + fit.a * x * x;
    }
    double u = (bands - 1 - band) * r + (fine_codes - 1 - fine);
    double v = (u - u_band) * slope / t_band;
    return 1 / (t_band * period_ratio(exponent[v < 0 ? 0 : 1], v));
}

// S_y = h / f from a sum of equal-variance processes with corners spaced by rho: each carries h ln(rho)
Flicker::Flicker(double h_flicker, std::uint64_t seed) : generator(seed)
{
    const double rho = std::sqrt(10.0);
    for (double f = 1e3; f < 4e7; f *= rho)
        corner.push_back(f);
    state.assign(corner.size(), 0.0);
    variance = h_flicker * std::log(rho);
}

double Flicker::step(double dt)
{
    double y = 0;
    for (std::size_t i = 0; i < corner.size(); ++i) {
        double a = std::exp(-2 * pi * corner[i] * dt);
        state[i] = a * state[i] + std::sqrt(variance * (1 - a * a)) * normal(generator);
        y += state[i];
    }
    return y;
}

SlowNoise::SlowNoise(double sigma, double bandwidth, std::uint64_t seed)
    : sigma(sigma), bandwidth(bandwidth), generator(seed)
{
    state = sigma * normal(generator);
}

double SlowNoise::step(double dt)
{
    double a = std::exp(-2 * pi * bandwidth * dt);
    state = a * state + sigma * std::sqrt(1 - a * a) * normal(generator);
    return state;
}

SlowNoise dll_noise(const Params& p, int which, Noise noise)
{
    double sigma = which == 1 ? p.dll1_noise : p.dll2_noise;
    double bandwidth = which == 1 ? p.dll1_bandwidth : p.dll2_bandwidth;
    return SlowNoise(noise.on ? sigma : 0, bandwidth, noise.seed);
}

Dco::Dco(const Params& p, const DcoLaw& law, Noise noise) : law(law), generator(noise.seed)
{
    f = law.frequency(band, fine);
    if (noise.on)
        sigma_cycle = cycle_jitter(p) * f_step;
    phase_next = 1 + sigma_cycle * normal(generator);
}

void Dco::retune(double t)
{
    phase_last += f * (t - t_last);
    t_last = t;
    f = law.frequency(band, fine) * scale * (1 + flicker);
}

void Dco::set_codes(double t, int new_band, int new_fine)
{
    if (new_band == band && new_fine == fine)
        return;
    band = new_band;
    fine = new_fine;
    retune(t);
}

void Dco::set_scale(double t, double new_scale)
{
    scale = new_scale;
    retune(t);
}

void Dco::set_flicker(double t, double y)
{
    flicker = y;
    retune(t);
}

// moves the phase so that the next edge falls at t_edge, within one period of t
void Dco::place_edge(double t, double t_edge)
{
    double ahead = (t_edge - t) * f;
    if (!(ahead > 0 && ahead <= phase_next - phase_edge))
        throw std::runtime_error("a DCO edge can only be placed within one period");
    t_last = t;
    phase_last = phase_next - ahead;
}

void Dco::edge()
{
    t_last = next_edge();
    phase_last = phase_next;
    phase_edge = phase_next;
    ++count;
    phase_next = phase_edge + std::max(0.5, 1 + sigma_cycle * normal(generator));
}

double Dco::phase(double t) const
{
    double integrated = phase_last + f * (t - t_last);
    return count + (integrated - phase_edge) / (phase_next - phase_edge);
}

bool DivN::edge()
{
    if (held)
        return false;
    if (++count < n)
        return false;
    count = 0;
    n = pending;
    return true;
}

// released, FB on the given edge from now and every ratio edges after it
void DivN::place(int ratio, int edges)
{
    held = false;
    n = pending = ratio;
    count = n - edges;
}

void DivN::reset(bool asserted)
{
    held = asserted;
    if (asserted) {
        count = 0;
        n = pending;
    }
}

Dll::Dll(const std::array<double, 3>& lock_times, double cells_per_period, const Params& p, bool never_lock)
    : lock_times(lock_times), cells_per_period(cells_per_period), cell_min(p.dll_cell_min), cell_max(p.dll_cell_max),
      never(never_lock)
{
}

void Dll::update(double t, bool reset, double t_dco, int ratio)
{
    if (ratio < 15 || ratio > 17)
        throw std::runtime_error("ratio " + std::to_string(ratio) + " has no DLL lock time");
    if (reset) {
        released = false;
        lock = false;
        return;
    }
    if (!released) {
        released = true;
        t_start = t;
    }
    double cell = cells_per_period * t_dco;
    if (cell < cell_min || cell > cell_max) {
        t_start = t;
        lock = false;
        return;
    }
    lock = !never && t - t_start >= lock_times[ratio - 15];
}

double Dll::cell_delay(double t_dco) const
{
    return lock ? cells_per_period * t_dco : cell_min;
}

VdlTdc::VdlTdc(const Params& p, Noise noise) : p(p), sigma(noise.on ? p.tdc_noise : 0), generator(noise.seed) {}

// The dither block tracks a DLL1 cell, so its level is T_dco/80 whatever the TDC gain error. Each locked
// line's cells carry the error of their DLL's control voltage.
Measurement VdlTdc::start(double t_ref, double t_period, int dither, int ratio, const Dll& dll1, const Dll& dll2,
                          double t_dco, double error1, double error2) const
{
    if (ratio < 15 || ratio > 17)
        throw std::runtime_error("div_n ratio " + std::to_string(ratio) + " has no TDC gain");
    Measurement m{};
    m.t_period = t_period;
    m.t_start = t_ref + dither * t_dco / 80;
    m.d_fast = dll2.locked() ? dll2.cell_delay(t_dco) + error2 : dll2.cell_delay(t_dco);
    m.d_slow = dll1.locked() ? 0.75 * t_dco + p.tdc_gain[ratio - 15] * t_dco / 20 + error1 : dll1.cell_delay(t_dco);
    m.lsb = m.d_slow - m.d_fast;
    m.t_capture = m.t_start + (tdc_stages + 1) * m.d_slow;
    return m;
}

// Each arbiter is clocked by the last FB edge to reach its stage before the capture and takes the level
// of REF there, so a stage that no FB edge reaches keeps its old decision.
std::uint16_t VdlTdc::capture(const Measurement& m, const std::vector<double>& t_fb)
{
    double jitter = sigma * normal(generator);
    double t_high = m.t_period / 2;
    std::uint16_t code = 0;
    for (int j = 0; j < tdc_stages; ++j) {
        double a_slow = m.t_start + (j + 1) * m.d_slow + p.tdc_arbiter_offset + p.tdc_inl[j] * m.lsb;
        double latest = -INFINITY;
        for (double t : t_fb)
            if (t + (j + 1) * m.d_fast <= m.t_capture)
                latest = std::max(latest, t);
        if (std::isfinite(latest)) {
            double delta = latest + (j + 1) * m.d_fast + jitter - a_slow;
            double previous = delta + m.t_period;
            bits[j] = (delta >= 0 && delta < t_high) || (delta < 0 && previous >= 0 && previous < t_high);
        }
        if (bits[j])
            code |= 1u << j;
    }
    return code;
}
