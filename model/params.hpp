#pragma once

#include <array>
#include <string>
#include <vector>

constexpr int tdc_stages = 12;

struct Params {
    std::string corner;

    double dco_fmin;
    double dco_fmax;
    double dco_band_step;
    double dco_fine_step;
    int dco_band;
    double dco_band_f;
    double dco_white_dbc;
    double dco_flicker_corner;

    double div_delay;

    std::array<double, 3> tdc_gain;
    double tdc_arbiter_offset;
    std::array<double, tdc_stages> tdc_inl;
    double tdc_noise;

    double dll1_noise;
    double dll2_noise;
    double dll1_bandwidth;
    double dll2_bandwidth;
    // lock time from the release of dll_rst at N = 15, 16 and 17, infinite for a flag that never rises
    std::array<double, 3> dll1_lock;
    std::array<double, 3> dll2_lock;
    double dll_cell_min;
    double dll_cell_max;
};

Params read_params(const std::string& path);

// The converter's step, offset and transition errors from one seed of a transition table (seed, code and
// dt_ps columns), which holds the lag at which each code sets, measured at the given ratio.
Params with_transitions(const Params& p, const std::string& table, int seed, int ratio, double f_ref);

// a name, its slot and the range that a sane figure lies in, and whether the word never may stand for
// an infinite value
struct Field {
    std::string name;
    double* target;
    double low;
    double high;
    bool never = false;
};

// name = value lines with # comments, each field exactly once and nothing else
void read_fields(const std::string& path, const std::vector<Field>& fields);
