#include "bringup.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "runs.hpp"

#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: txpll_model COMMAND PARAMS...\n"
    "  law PARAMS [BAND FINE]...  fitted DCO law, and its frequency at each code given\n"
    "  coldstart PARAMS RATIO [TABLE]\n"
    "                             one cold start, each REF cycle into TABLE when given\n"
    "  transfer PARAMS RATIO PS [TABLE SEED]\n"
    "                             calibrated gains and the transfer under PS of phase modulation, with the\n"
    "                             converter from one seed of a transition table measured at RATIO\n"
    "  seeds PARAMS RATIO PS COUNT\n"
    "                             the transfer at noise seeds 1 to COUNT, the mean and standard deviation\n"
    "                             of bandwidth and peaking, and the range of the calibrated alpha\n"
    "  figures PARAMS             cold start flags and time, bandwidth, peaking, jitter and spur at each\n"
    "                             ratio, with no loop figures at a ratio that does not lock\n"
    "  bench PARAMS SWEEP...      logic bench at PARAMS, band sweep over every SWEEP file\n"
    "  dllnoise PARAMS COUNT      each DLL's cell delay error over COUNT REF cycles, its variance against\n"
    "                             the kT/C figure and its correlation from one cycle to the next\n"
    "  step PARAMS STEP TABLE [LEVELS]\n"
    "                            settling run of the lock bench, REF to FB time each cycle into TABLE, dithered\n"
    "                            through the levels of LEVELS when given\n"
    "  bringup PARAMS [CASE]...   bring-up code of sw/ over the register port, every case or those named\n"
    "  spectrum PARAMS RATIO TABLE\n"
    "                             locked phase noise into TABLE and jitter with every source and each alone\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void figure(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw std::runtime_error(name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

int ratio_argument(const std::string& text)
{
    if (text != "15" && text != "16" && text != "17")
        throw UsageError("ratio " + text + " is not 15, 16 or 17");
    return std::stoi(text);
}

int whole_argument(const std::string& what, const std::string& text, int most)
{
    std::size_t used = 0;
    int code = -1;
    try {
        code = std::stoi(text, &used);
    } catch (const std::exception&) {
    }
    if (used != text.size() || code < 0 || code > most)
        throw UsageError(what + " " + text + " is not 0 to " + std::to_string(most));
    return code;
}

double modulation(const std::string& text)
{
    char* end = nullptr;
    double amplitude = std::strtod(text.c_str(), &end) * 1e-12;
    if (end == text.c_str() || *end != '\0' || !(amplitude > 0) || amplitude > 100e-12)
        throw UsageError("modulation " + text + " is not a delay of up to 100 ps");
    return amplitude;
}

double mean(const std::vector<double>& values)
{
    double sum = 0;
    for (double value : values)
        sum += value;
    return sum / values.size();
}

// sample standard deviation
double sigma(const std::vector<double>& values)
{
    double m = mean(values);
    double square = 0;
    for (double value : values)
        square += (value - m) * (value - m);
    return std::sqrt(square / (values.size() - 1));
}

int whole(const std::string& path, const std::string& name, double value)
{
    if (value != std::floor(value))
        throw std::runtime_error(path + ": " + name + " is not a whole number");
    return static_cast<int>(value);
}

StepSetup read_step(const std::string& path)
{
    StepSetup step{};
    double ratio, kp, ki, preset, cycles;
    read_fields(path, {
                          {"ratio", &ratio, 15, 17},
                          {"f_ref_hz", &step.f_ref, 10e6, 1e9},
                          {"f_mid_hz", &step.dco.f_mid, 0.1e9, 20e9},
                          {"fit_a_hz", &step.dco.a, -1e6, 1e6},
                          {"fit_b_hz", &step.dco.b, 1e3, 1e8},
                          {"div_delay_s", &step.div_delay, 0, 1e-9},
                          {"kp", &kp, 1, 255},
                          {"ki", &ki, 1, 255},
                          {"preset", &preset, 0, 127},
                          {"start_lag_s", &step.start_lag, -2e-9, 2e-9},
                          {"cycles", &cycles, 2, 1e5},
                      });
    step.ratio = whole(path, "ratio", ratio);
    step.kp = whole(path, "kp", kp);
    step.ki = whole(path, "ki", ki);
    step.preset = whole(path, "preset", preset);
    step.cycles = whole(path, "cycles", cycles);
    if (std::abs(step.start_lag) >= 0.5 / step.f_ref)
        throw std::runtime_error(path + ": start_lag_s is not within half a REF period");
    return step;
}

// dither levels of the settling run, one a REF cycle, each 0 to 3
std::vector<int> read_levels(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot read");
    std::vector<int> levels;
    std::string word;
    while (file >> word) {
        if (word.size() != 1 || word[0] < '0' || word[0] > '3')
            throw std::runtime_error(path + ": '" + word + "' is not a dither level 0 to 3");
        levels.push_back(word[0] - '0');
    }
    if (levels.empty())
        throw std::runtime_error(path + ": no dither levels");
    return levels;
}

void speed(std::clock_t start)
{
    double cpu = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    figure("simulated_us", Loop::simulated * 1e6);
    figure("cpu_s", cpu);
    figure("speed_us_per_cpu_s", Loop::simulated * 1e6 / std::max(cpu, 1e-3));
}

}

int main(int argc, char** argv)
{
    std::clock_t start = std::clock();
    try {
        Verilated::commandArgs(1, argv);
        if (argc < 3)
            throw UsageError("too few arguments");
        std::string command = argv[1];
        Params p = read_params(argv[2]);

        if (command == "law") {
            if (argc % 2 == 0)
                throw UsageError("law takes PARAMS and pairs of BAND and FINE");
            std::vector<std::pair<int, int>> codes;
            for (int i = 3; i + 1 < argc; i += 2)
                codes.emplace_back(whole_argument("band", argv[i], bands - 1),
                                   whole_argument("fine", argv[i + 1], fine_codes - 1));
            DcoLaw law(p, 1);
            figure("fine_per_band", law.fine_per_band());
            figure("f_bottom_ghz", law.frequency(0, 0) / 1e9);
            figure("f_top_ghz", law.frequency(bands - 1, fine_codes - 1) / 1e9);
            figure("exponent_above", law.exponent_above());
            figure("exponent_below", law.exponent_below());

            // steps at the band whose middle lies nearest 4 GHz
            int band = 0;
            for (int b = 1; b < bands; ++b)
                if (std::abs(law.frequency(b, 64) - 4e9) < std::abs(law.frequency(band, 64) - 4e9))
                    band = b;
            figure("band", band);
            figure("f_band_ghz", law.frequency(band, 64) / 1e9);
            figure("fine_step_mhz", (law.frequency(band, 65) - law.frequency(band, 63)) / 2e6);
            figure("band_step_mhz", (law.frequency(band + 1, 64) - law.frequency(band - 1, 64)) / 2e6);

            for (const auto& [band_code, fine_code] : codes)
                figure("f_" + std::to_string(band_code) + "_" + std::to_string(fine_code) + "_ghz",
                       law.frequency(band_code, fine_code) / 1e9);
        } else if (command == "coldstart") {
            if (argc != 4 && argc != 5)
                throw UsageError("coldstart takes PARAMS, RATIO and optionally TABLE");
            int ratio = ratio_argument(argv[3]);
            Loop loop(p, Setup{});
            std::vector<ColdStep> trace;
            Start result = cold_start(loop, ratio, 2000, argc == 5 ? &trace : nullptr);
            if (argc == 5) {
                std::ofstream table(argv[4]);
                table << "time_s state band fine code locked\n";
                char line[128];
                for (const ColdStep& step : trace) {
                    std::snprintf(line, sizeof line, "%.12e %d %d %d %d %d\n", step.time, step.state, step.band,
                                  step.fine, step.code, step.locked ? 1 : 0);
                    table << line;
                }
                table.close();
                if (!table)
                    throw std::runtime_error(std::string(argv[4]) + ": cannot write");
            }
            if (!result.locked)
                throw std::runtime_error("no lock, flags " + flag_names(result.flags) + ", state "
                                         + std::to_string(result.state));
            figure("coldstart_us", result.t_lock * 1e6);
            figure("freq_error_ppm", result.error_ppm);
            figure("band", result.band);
            figure("fine", result.fine);
        } else if (command == "transfer") {
            if (argc != 5 && argc != 7)
                throw UsageError("transfer takes PARAMS, RATIO and PS, and a TABLE and SEED if any");
            int ratio = ratio_argument(argv[3]);
            double amplitude = modulation(argv[4]);
            if (argc == 7)
                p = with_transitions(p, argv[5], whole_argument("seed", argv[6], 9999), ratio, Setup{}.f_ref);
            Transfer transfer = pm_transfer(p, ratio, 200 + ratio, amplitude);
            figure("alpha", transfer.alpha);
            figure("beta", transfer.beta);
            figure("bw_mhz", transfer.fit.bandwidth / 1e6);
            figure("peaking_db", transfer.fit.peaking_db);
            figure("alpha_fit", transfer.fit.loop.alpha);
            figure("beta_fit", transfer.fit.loop.beta);
            figure("fit_error", transfer.fit.fit_error);
            figure("tone_peaking_db", transfer.fit.tone_peaking_db);
        } else if (command == "seeds") {
            if (argc != 6)
                throw UsageError("seeds takes PARAMS, RATIO, PS and COUNT");
            int ratio = ratio_argument(argv[3]);
            double amplitude = modulation(argv[4]);
            int count = whole_argument("count", argv[5], 64);
            if (count < 2)
                throw UsageError("count " + std::string(argv[5]) + " is not 2 to 64");

            std::vector<double> bandwidth, peaking;
            double alpha_min = INFINITY;
            double alpha_max = -INFINITY;
            for (int seed = 1; seed <= count; ++seed) {
                Transfer transfer = pm_transfer(p, ratio, seed, amplitude);
                alpha_min = std::min(alpha_min, transfer.alpha);
                alpha_max = std::max(alpha_max, transfer.alpha);
                bandwidth.push_back(transfer.fit.bandwidth / 1e6);
                peaking.push_back(transfer.fit.peaking_db);
                figure("bw_mhz_" + std::to_string(seed), bandwidth.back());
                figure("peaking_db_" + std::to_string(seed), peaking.back());
            }
            figure("bw_mhz_mean", mean(bandwidth));
            figure("bw_mhz_sigma", sigma(bandwidth));
            figure("peaking_db_mean", mean(peaking));
            figure("peaking_db_sigma", sigma(peaking));
            figure("alpha_min", alpha_min);
            figure("alpha_max", alpha_max);
        } else if (command == "figures") {
            if (argc != 3)
                throw UsageError("figures takes one PARAMS file");
            // A ratio whose cold start ends unlocked has no loop figures, because the loop never closes there.
            std::vector<int> closed;
            for (int ratio : {15, 16, 17}) {
                Loop loop(p, Setup{});
                Start result = cold_start(loop, ratio);
                std::string suffix = "_" + std::to_string(ratio);
                figure("coldstart_flags" + suffix, result.flags);
                if (result.locked) {
                    figure("coldstart_us" + suffix, result.t_lock * 1e6);
                    closed.push_back(ratio);
                }
            }
            for (int ratio : closed) {
                Transfer transfer = pm_transfer(p, ratio, 200 + ratio, 2e-12);
                figure("bw_mhz_" + std::to_string(ratio), transfer.fit.bandwidth / 1e6);
                figure("peaking_db_" + std::to_string(ratio), transfer.fit.peaking_db);
            }
            for (int ratio : closed) {
                Jitter jitter = locked_jitter(p, ratio, 300 + ratio);
                figure("jitter_ps_" + std::to_string(ratio), jitter.jitter * 1e12);
                figure("spur_dbc_" + std::to_string(ratio), jitter.spur_dbc);
            }
            speed(start);
        } else if (command == "bench") {
            std::vector<Params> sweep;
            for (int i = 3; i < argc; ++i)
                sweep.push_back(read_params(argv[i]));
            if (sweep.empty())
                throw UsageError("bench needs at least one SWEEP file");
            int failures = 0;
            for (const Case& result : logic_bench(p, sweep)) {
                std::printf("case %s: %s, %s\n", result.name.c_str(), result.pass ? "pass" : "FAIL",
                            result.detail.c_str());
                std::fflush(stdout);
                failures += !result.pass;
            }
            figure("failures", failures);
            speed(start);
        } else if (command == "dllnoise") {
            if (argc != 4)
                throw UsageError("dllnoise takes PARAMS and COUNT");
            int count = whole_argument("count", argv[3], 100000000);
            if (count < 1000)
                throw UsageError("count " + std::string(argv[3]) + " is under 1000");
            double t_ref = 1 / Setup{}.f_ref;
            for (int which : {1, 2}) {
                SlowNoise error = dll_noise(p, which, {true, static_cast<std::uint64_t>(which)});
                double sigma = which == 1 ? p.dll1_noise : p.dll2_noise;
                double bandwidth = which == 1 ? p.dll1_bandwidth : p.dll2_bandwidth;
                double last = error.step(t_ref);
                double square = 0;
                double product = 0;
                for (int k = 0; k < count; ++k) {
                    double value = error.step(t_ref);
                    square += value * value;
                    product += value * last;
                    last = value;
                }
                std::string name = "dll" + std::to_string(which);
                figure(name + "_variance_ratio", square / count / (sigma * sigma));
                figure(name + "_correlation", product / square);
                figure(name + "_expected_correlation", std::exp(-2 * std::acos(-1.0) * bandwidth * t_ref));
            }
        } else if (command == "step") {
            if (argc != 5 && argc != 6)
                throw UsageError("step takes PARAMS, STEP, TABLE and optionally LEVELS");
            StepSetup setup = read_step(argv[3]);
            if (argc == 6)
                setup.levels = read_levels(argv[5]);
            StepRecord record = phase_step(p, setup);
            std::ofstream table(argv[4]);
            table << "cycle ref_edge lag fine level\n";
            char line[128];
            for (std::size_t k = 0; k < record.lag.size(); ++k) {
                std::snprintf(line, sizeof line, "%zu %.12e %.6e %d %d\n", k, record.t_ref[k], record.lag[k],
                              record.fine[k], record.level[k]);
                table << line;
            }
            table.close();
            if (!table)
                throw std::runtime_error(std::string(argv[4]) + ": cannot write");
            figure("cycles", static_cast<double>(record.lag.size()));
            figure("first_lag_ps", record.lag.front() * 1e12);
            figure("last_lag_ps", record.lag.back() * 1e12);
        } else if (command == "bringup") {
            int failures = 0;
            for (const Case& result : bringup(p, std::vector<std::string>(argv + 3, argv + argc))) {
                std::printf("case %s: %s, %s\n", result.name.c_str(), result.pass ? "pass" : "FAIL",
                            result.detail.c_str());
                std::fflush(stdout);
                failures += !result.pass;
            }
            figure("bringup_failures", failures);
            speed(start);
        } else if (command == "spectrum") {
            if (argc != 5)
                throw UsageError("spectrum takes PARAMS, RATIO and TABLE");
            int ratio = ratio_argument(argv[3]);
            Spectrum spectrum = noise_spectrum(p, ratio, 300 + ratio);
            std::ofstream table(argv[4]);
            table << "offset_hz width_hz";
            for (const std::string& source : noise_sources)
                table << " " << source;
            table << "\n";
            char number[32];
            for (std::size_t j = 0; j < spectrum.offset.size(); ++j) {
                std::snprintf(number, sizeof number, "%.6e %.6e", spectrum.offset[j], spectrum.width[j]);
                table << number;
                for (const std::vector<double>& level : spectrum.level) {
                    std::snprintf(number, sizeof number, " %.3f", level[j]);
                    table << number;
                }
                table << "\n";
            }
            table.close();
            if (!table)
                throw std::runtime_error(std::string(argv[4]) + ": cannot write");
            figure("cells", static_cast<double>(spectrum.offset.size()));
            for (std::size_t k = 0; k < noise_sources.size(); ++k)
                figure("jitter_" + noise_sources[k] + "_ps", spectrum.jitter[k] * 1e12);
        } else {
            throw UsageError("unknown command " + command);
        }
    } catch (const UsageError& error) {
        std::cerr << "txpll_model: " << error.what() << "\n" << usage;
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "txpll_model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
