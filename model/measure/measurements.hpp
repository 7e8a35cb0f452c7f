#pragma once

#include <array>
#include <complex>
#include <vector>

struct Window {
    double start;
    double stop;
};

Window last_cycles(const std::vector<double>& t_ref, int cycles);

struct PhaseError {
    double peak_to_peak;
    double mean;
};

PhaseError phase_error(const std::vector<double>& t_ref, const std::vector<double>& t_fb, double record_start,
                       double record_stop, int cycles);

struct OutputFrequency {
    double error_ppm;
    double f_out;
};

OutputFrequency output_frequency(const std::vector<double>& t_ref, const std::vector<double>& t_out, int cycles,
                                 int ratio);

double supply_power(const std::vector<double>& time, const std::vector<double>& current, double vdd, Window window);

double reference_spur(const std::vector<double>& time, const std::vector<double>& out, Window window, int cycles,
                      int ratio);

double duty_cycle(const std::vector<double>& t_rise, const std::vector<double>& t_fall, Window window);

struct DllError {
    double delta;
    double lock_time;
};

DllError dll_error(const std::vector<double>& t_clk, const std::vector<double>& t_dly, int cycles, double window);

struct BandCoverage {
    double f_min;
    double f_max;
    double overlap_min;
    double band_step_max;
};

BandCoverage band_coverage(const std::vector<double>& band, const std::vector<double>& fine,
                           const std::vector<double>& freq);

constexpr int tdc_bits = 12;

struct TdcTransfer {
    double step;
    double offset;
    double inl;
    double dnl;
    int bubbles;
};

TdcTransfer tdc_transfer(const std::vector<double>& dt, const std::array<std::vector<double>, tdc_bits>& code,
                         double threshold);

struct VernierStep {
    double step;
    double dnl;
};

VernierStep vernier_step(const std::vector<double>& stage, const std::vector<double>& slow,
                         const std::vector<double>& fast);

// sampled PI loop, one REF cycle of latency: H = L / (1 + L), L(z) = (alpha + beta z / (z - 1)) / (z (z - 1))
struct SampledLoop {
    double alpha;
    double beta;
    double t_ref;

    std::complex<double> response(double f) const;
};

struct LoopTransfer {
    double bandwidth;
    double peaking_db;
    SampledLoop loop;
    double fit_error;
    double tone_peaking_db;
    int tones;
};

LoopTransfer loop_transfer(const std::vector<double>& time, const std::vector<double>& f_mod,
                           const std::vector<double>& x_ref, const std::vector<double>& x_out);

double integrated_jitter(const std::vector<double>& time, const std::vector<double>& x, double f_low, double f_high);

double edge_spur(const std::vector<double>& t_edge, int ratio);

std::vector<double> cycle_lags(const std::vector<double>& t_ref, const std::vector<double>& t_fb, double record_stop);

struct StepResponse {
    double start;
    double final;
    double rise_time;
    double peak;
};

StepResponse step_response(const std::vector<double>& t_ref, const std::vector<double>& lag, int held);

struct Agreement {
    double rise_pct;
    double peak_pct;
    double worst_pct;
};

Agreement agreement(const StepResponse& model, const StepResponse& reference);
