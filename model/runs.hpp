#pragma once

#include "loop.hpp"
#include "params.hpp"

#include "measure/measurements.hpp"

#include <cstdint>
#include <string>
#include <vector>

struct Start {
    bool locked = false;
    double t_lock = 0;
    std::uint32_t flags = 0;
    int state = 0;
    double error_ppm = 0;
    int band = 0;
    int fine = 0;
};

// registers that one REF edge of a cold start loaded, and the ones of the TDC word measured from it
struct ColdStep {
    double time;
    int state;
    int band;
    int fine;
    int code;
    bool locked;
};

Start cold_start(Loop& loop, int ratio, int max_cycles = 2000, std::vector<ColdStep>* trace = nullptr);
double frequency_error_ppm(Loop& loop, int ratio, int cycles);

// names of the flags set, or none
std::string flag_names(std::uint32_t flags);

// gains that the calibration set, and the loop fitted to the tones
struct Transfer {
    double alpha;
    double beta;
    LoopTransfer fit;
};

Transfer pm_transfer(const Params& p, int ratio, std::uint64_t seed, double amplitude);

struct Jitter {
    double jitter;
    double spur_dbc;
};

Jitter locked_jitter(const Params& p, int ratio, std::uint64_t seed);

// locked output phase noise with every source on and with each alone, in cells of the jitter's spectrum
extern const std::vector<std::string> noise_sources;

struct Spectrum {
    std::vector<double> offset;
    std::vector<double> width;
    std::vector<std::vector<double>> level;
    std::vector<double> jitter;
};

Spectrum noise_spectrum(const Params& p, int ratio, std::uint64_t seed);

struct Drift {
    bool locked_throughout = false;
    int band_changes = 0;
    std::uint32_t flags = 0;
    double excursion = 0;
    double bound = 0;
    int saturated = 0;
};

Drift band_drift(const Params& p, std::uint64_t seed);

struct Case {
    std::string name;
    bool pass;
    std::string detail;
};

// the lock bench's settling run: fitted DCO, the filter from a preset, FB started a lag after REF
struct StepSetup {
    int ratio;
    double f_ref;
    Quadratic dco;
    double div_delay;
    int kp;
    int ki;
    int preset;
    double start_lag;
    int cycles;
    std::vector<int> levels;
};

struct StepRecord {
    std::vector<double> t_ref;
    std::vector<int> level;
    std::vector<double> lag;
    std::vector<int> fine;
};

StepRecord phase_step(const Params& p, const StepSetup& step);

std::vector<Case> logic_bench(const Params& bench, const std::vector<Params>& sweep);
