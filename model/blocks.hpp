#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <random>
#include <vector>

constexpr int bands = 64;
constexpr int fine_codes = 128;

// frequency f_mid + b x + a x^2 at x = fine - 64, the same at every band
struct Quadratic {
    double f_mid;
    double a;
    double b;
};

// Period against switched capacitance u in fine units, with dT/du = k T^p on either side of the measured band
// nearest 4 GHz. The law passes through that band at fine 64 with the measured fine step there, and each
// side has its own exponent, fitted so that it meets its end of the range. Any such law is monotonic.
class DcoLaw {
public:
    DcoLaw(const Params& p, double fine_scale);
    explicit DcoLaw(const Quadratic& fit);

    double frequency(int band, int fine) const;
    double fine_per_band() const { return r; }
    double exponent_above() const { return exponent[0]; }
    double exponent_below() const { return exponent[1]; }

private:
    double r = 0;
    double u_band = 0;
    double t_band = 0;
    double slope = 0;
    std::array<double, 2> exponent{};
    bool fitted = false;
    Quadratic fit{};
};

struct Noise {
    bool on;
    std::uint64_t seed;
};

// flicker FM as a bank of first-order processes, one every half decade
class Flicker {
public:
    Flicker(double h_flicker, std::uint64_t seed);

    double step(double dt);

private:
    std::vector<double> corner;
    std::vector<double> state;
    double variance;
    std::mt19937_64 generator;
    std::normal_distribution<double> normal{0, 1};
};

// first-order low-pass noise of a given standard deviation and -3 dB bandwidth, stationary from the start
class SlowNoise {
public:
    SlowNoise(double sigma, double bandwidth, std::uint64_t seed);

    double step(double dt);

private:
    double sigma;
    double bandwidth;
    double state;
    std::mt19937_64 generator;
    std::normal_distribution<double> normal{0, 1};
};

// Cell delay error of one DLL (1 or 2) from the kT/C noise on its loop capacitor, which the loop
// filters with its own bandwidth.
SlowNoise dll_noise(const Params& p, int which, Noise noise);

// Phase is counted in cycles of an ideal integrator, and each cycle needs 1 + epsilon of it, so the
// period jitter accumulates as white FM. Edges are whole output cycles.
class Dco {
public:
    Dco(const Params& p, const DcoLaw& law, Noise noise);

    void set_codes(double t, int band, int fine);
    void set_scale(double t, double scale);
    void set_flicker(double t, double y);

    double next_edge() const { return t_last + (phase_next - phase_last) / f; }
    void place_edge(double t, double t_edge);
    void edge();
    double phase(double t) const;
    double frequency() const { return f; }

private:
    void retune(double t);

    const DcoLaw& law;
    int band = 32;
    int fine = 64;
    double scale = 1;
    double flicker = 0;
    double f;
    double t_last = 0;
    double phase_last = 0;
    double phase_edge = 0;
    double phase_next = 1;
    long long count = 0;
    double sigma_cycle = 0;
    std::mt19937_64 generator;
    std::normal_distribution<double> normal{0, 1};
};

class DivN {
public:
    explicit DivN(double delay) : delay(delay) {}

    // true when this input edge is the one that raises FB
    bool edge();
    void reset(bool asserted);
    void set_ratio(int n) { pending = n; }
    int ratio() const { return n; }
    void place(int ratio, int edges);

    const double delay;

private:
    int n = 16;
    int pending = 16;
    int count = 0;
    bool held = true;
};

// Lock flag after the lock time at the selected ratio from the release of dll_rst, restarted while the
// cell delay it must reach lies outside the locked range. An infinite lock time keeps the flag low.
class Dll {
public:
    Dll(const std::array<double, 3>& lock_times, double cells_per_period, const Params& p, bool never_lock);

    void update(double t, bool reset, double t_dco, int ratio);
    bool locked() const { return lock; }
    double cell_delay(double t_dco) const;

private:
    std::array<double, 3> lock_times;
    double cells_per_period;
    double cell_min;
    double cell_max;
    bool never;
    bool released = false;
    double t_start = 0;
    bool lock = false;
};

struct Measurement {
    double t_period;
    double t_start;
    double d_slow;
    double d_fast;
    double lsb;
    double t_capture;
};

class VdlTdc {
public:
    VdlTdc(const Params& p, Noise noise);

    Measurement start(double t_ref, double t_period, int dither, int ratio, const Dll& dll1, const Dll& dll2,
                      double t_dco, double error1 = 0, double error2 = 0) const;
    std::uint16_t capture(const Measurement& m, const std::vector<double>& t_fb);

private:
    const Params& p;
    std::array<bool, tdc_stages> bits{};
    double sigma;
    std::mt19937_64 generator;
    std::normal_distribution<double> normal{0, 1};
};
