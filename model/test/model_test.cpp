#include <sys/wait.h>

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const double pi = std::acos(-1.0);

std::string tool;
fs::path cases;
fs::path scratch;
int passed = 0;
int failed = 0;

void report(const std::string& test, const std::string& problem)
{
    if (problem.empty()) {
        ++passed;
        std::cout << "ok    " << test << "\n";
    } else {
        ++failed;
        std::cout << "FAIL  " << test << ": " << problem << "\n";
    }
}

std::string quote(const std::string& word)
{
    std::string quoted = "'";
    for (char c : word)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

Run run(const std::vector<std::string>& arguments)
{
    fs::path err_path = scratch / "stderr.txt";
    std::string command = quote(tool);
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    command += " 2> " + quote(err_path.string());

    Run result;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[4096];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        result.out.append(buffer, count);
    int status = pclose(pipe);
    if (status != -1 && WIFEXITED(status))
        result.status = WEXITSTATUS(status);
    std::ifstream err(err_path);
    std::stringstream text;
    text << err.rdbuf();
    result.err = text.str();
    return result;
}

std::string describe(const Run& result)
{
    return "exit " + std::to_string(result.status) + ", stdout '" + result.out + "', stderr '" + result.err + "'";
}

std::string case_file(const std::string& name)
{
    fs::path path = cases / name;
    if (!fs::exists(path))
        throw std::runtime_error("test input " + path.string() + " is missing");
    return path.string();
}

// every line must be 'name = number', each name once
bool figures_of(const Run& result, std::map<std::string, double>& figures, std::string& problem)
{
    if (result.status != 0) {
        problem = describe(result);
        return false;
    }
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, equals, number, extra;
        words >> name >> equals >> number;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (equals != "=" || number.empty() || *end != '\0' || (words >> extra) || figures.count(name)) {
            problem = "unparsed line '" + line + "'";
            return false;
        }
        figures[name] = value;
    }
    return true;
}

struct Expect {
    std::string name;
    double value;
    double tolerance;
};

void expect_figures(const std::string& test, const std::vector<std::string>& arguments,
                    const std::vector<Expect>& expected)
{
    std::map<std::string, double> figures;
    std::string problems;
    if (!figures_of(run(arguments), figures, problems))
        return report(test, problems);
    for (const Expect& figure : expected) {
        auto found = figures.find(figure.name);
        if (found == figures.end())
            problems += figure.name + " missing; ";
        else if (!(std::abs(found->second - figure.value) <= figure.tolerance))
            problems += figure.name + " = " + std::to_string(found->second) + ", expected "
                        + std::to_string(figure.value) + " within " + std::to_string(figure.tolerance) + "; ";
    }
    report(test, problems);
}

void expect_failure(const std::string& test, const std::vector<std::string>& arguments, const std::string& message)
{
    Run result = run(arguments);
    if (result.status != 1 || !result.out.empty() || result.err.find(message) == std::string::npos)
        return report(test, "expected exit 1, no figures and '" + message + "' on stderr; got " + describe(result));
    report(test, "");
}

// the DCO law meets the figures typed into each corner's file and passes through the measured band

void test_law()
{
    struct Corner {
        std::string name;
        double f_min_ghz;
        double f_max_ghz;
        double band_mhz;
        double fine_mhz;
        int band;
        double f_band_ghz;
    };
    for (const Corner& c : {Corner{"tt", 2.1985, 7.0889, 79.62, 1.1202, 39, 4.0375},
                            Corner{"ss", 1.2607, 4.5721, 108.73, 1.5298, 59, 4.0017},
                            Corner{"ff", 3.5992, 10.576, 50.17, 0.7108, 8, 3.9992}})
        expect_figures("law: " + c.name + " range and steps near 4 GHz", {"law", case_file(c.name + ".params")},
                       {{"fine_per_band", c.band_mhz / c.fine_mhz, 1e-3},
                        {"f_bottom_ghz", c.f_min_ghz, 1e-6},
                        {"f_top_ghz", c.f_max_ghz, 1e-6},
                        {"band", static_cast<double>(c.band), 0},
                        {"f_band_ghz", c.f_band_ghz, 1e-6},
                        {"fine_step_mhz", c.fine_mhz, 0.05 * c.fine_mhz},
                        {"band_step_mhz", c.band_mhz, 0.05 * c.band_mhz}});

    // Below band 32 the period is linear in u, T = 250 ps + 0.0625 ps (u - 2233), and above it
    // dT/du = k T^2, so f = 4 GHz (1 - 0.0625 ps (u - 2233) / 250 ps).
    expect_figures("law: both exponents from a known law",
                   {"law", case_file("law_two_sides.params"), "20", "0", "50", "127"},
                   {{"exponent_above", 2, 1e-6},
                    {"exponent_below", 0, 1e-6},
                    {"band", 32, 0},
                    {"f_20_0_ghz", 1 / 0.3065, 1e-5},
                    {"f_50_127_ghz", 5.323, 1e-5}});
    expect_failure("law: code out of range", {"law", case_file("tt.params"), "64", "0"}, "band 64 is not 0 to 63");
}

// The sequence is about 1100 REF cycles long, and the locked frequency is exact on average.
void test_cold_start()
{
    for (const std::string ratio : {"15", "16", "17"})
        expect_figures("cold start: tt at " + ratio, {"coldstart", case_file("tt.params"), ratio},
                       {{"coldstart_us", 4.5, 0.5}, {"freq_error_ppm", 0, 300}});
}

// A lock time of never at one ratio stops that ratio's sequence in failed with dll_fail alone.
void test_dll_never()
{
    for (const std::string ratio : {"15", "16"})
        expect_figures("dll never: DLL1 never at 17 leaves " + ratio + " locking",
                       {"coldstart", case_file("dll1_never_17.params"), ratio}, {{"coldstart_us", 4.5, 0.5}});
    expect_failure("dll never: DLL1 never at 17 gives dll_fail at 17",
                   {"coldstart", case_file("dll1_never_17.params"), "17"}, "no lock, flags dll_fail, state 8");
}

// sampled PI loop with one cycle of latency: y(k+1) = y(k) + u(k), u(k) = (alpha + beta / (1 - 1/z)) e(k-1)
std::complex<double> sampled_loop(double f, double alpha, double beta)
{
    std::complex<double> z = std::polar(1.0, 2 * pi * f * 4e-9);
    std::complex<double> open = (alpha + beta / (1.0 - 1.0 / z)) / z / (z - 1.0);
    return open / (1.0 + open);
}

// Ten picoseconds of modulation keeps the dithered detector in its linear range, so the transfer must match
// the sampled-loop formula for the gains that calibration set. Two picoseconds must match as well, which
// needs the fine modulator. Rounded down to whole codes, fine read 6.25 MHz and 2.18 dB there.
void compare_transfer(const std::string& picoseconds)
{
    std::string test = "transfer: tt at 16 under " + picoseconds + " ps against the sampled loop";
    std::map<std::string, double> figures;
    std::string problem;
    if (!figures_of(run({"transfer", case_file("tt.params"), "16", picoseconds}), figures, problem))
        return report(test, problem);
    for (const char* name : {"alpha", "beta", "bw_mhz", "peaking_db"})
        if (!figures.count(name))
            return report(test, std::string(name) + " missing");

    double alpha = figures["alpha"];
    double beta = figures["beta"];
    double peak_db = -INFINITY;
    double bandwidth = NAN;
    for (double f = 0.1e6; f < 60e6; f += 0.01e6) {
        double db = 20 * std::log10(std::abs(sampled_loop(f, alpha, beta)));
        peak_db = std::max(peak_db, db);
        if (std::isnan(bandwidth) && db < -10 * std::log10(2.0))
            bandwidth = f / 1e6;
    }

    std::ostringstream problems;
    if (std::abs(alpha / 0.105 - 1) > 0.1 || std::abs(beta / 1.9e-3 - 1) > 0.1)
        problems << "gains " << alpha << " and " << beta << " are not within 10% of 0.105 and 1.9e-3; ";
    if (std::abs(figures["bw_mhz"] / bandwidth - 1) > 0.08)
        problems << "bw_mhz " << figures["bw_mhz"] << " against " << bandwidth << "; ";
    if (std::abs(figures["peaking_db"] - peak_db) > 0.4)
        problems << "peaking_db " << figures["peaking_db"] << " against " << peak_db << "; ";
    report(test, problems.str());
}

// Seed 3 of the table has a step of 15.625 ps, an offset of 2.5 ps and codes 5 and 8 moved by 0.2 and
// -0.3 LSB, which tt_seed3.params types in, so both runs must give the same loop.
void transfer_from_table()
{
    std::string test = "transfer: converter from a transition table";
    std::map<std::string, double> table, typed;
    std::string problem;
    if (!figures_of(run({"transfer", case_file("tt.params"), "16", "2", case_file("transitions.txt"), "3"}), table,
                    problem)
        || !figures_of(run({"transfer", case_file("tt_seed3.params"), "16", "2"}), typed, problem))
        return report(test, problem);
    std::ostringstream problems;
    for (const char* name : {"alpha", "beta", "bw_mhz", "peaking_db"})
        if (!table.count(name) || !typed.count(name) || std::abs(table[name] - typed[name]) > 1e-9 * std::abs(typed[name]))
            problems << name << " " << table[name] << " from the table, " << typed[name] << " typed in; ";
    report(test, problems.str());
    expect_failure("transfer: seed missing from the table",
                   {"transfer", case_file("tt.params"), "16", "2", case_file("transitions.txt"), "5"},
                   "seed 5 has no code 1");
}

// The bench's bandwidth and peaking come from one noise seed, so their spread over seeds is the figure's own.
// A spread of exactly zero would mean that the seed is not used.
void seed_spread()
{
    std::string test = "transfer: peaking over 8 noise seeds at tt and N = 15 within 0.05 dB sigma";
    std::map<std::string, double> figures;
    std::string problem;
    if (!figures_of(run({"seeds", case_file("tt.params"), "15", "2", "8"}), figures, problem))
        return report(test, problem);
    std::ostringstream problems;
    for (int seed = 1; seed <= 8; ++seed)
        for (const std::string name : {"bw_mhz_", "peaking_db_"})
            if (!figures.count(name + std::to_string(seed)))
                problems << name << seed << " missing; ";
    if (!figures.count("peaking_db_sigma") || !(figures["peaking_db_sigma"] > 0 && figures["peaking_db_sigma"] < 0.05))
        problems << "peaking_db_sigma " << figures["peaking_db_sigma"] << ", expected above 0 and under 0.05; ";
    report(test, problems.str());
    expect_failure("transfer: one seed gives no spread", {"seeds", case_file("tt.params"), "15", "2", "1"},
                   "is not 2 to 64");
}

void test_transfer()
{
    compare_transfer("10");
    compare_transfer("2");
    transfer_from_table();
    seed_spread();
}

// The first cycle runs at the preset and the second at the code that the first count sets, so the second
// lag follows from the fitted law alone. FB follows its DCO edge by the divider delay, so the 16 DCO cycles
// between the two FB edges run from the first lag less the delay. At 126.127 ps and a step of
// 1.014 T_dco/20 the count is 9, an error of 14 quarter steps, and fine = 30 + 14 (77/256 + 22/4096) = 34.29,
// or 34.
double fitted(double fine)
{
    double x = fine - 64;
    return 4.03761e9 + 1120312.5 * x + 468.75 * x * x;
}

void test_step()
{
    std::string test = "step: tt settling run, first two cycles and the end";
    fs::path table = scratch / "step_tt.txt";
    fs::remove(table);
    std::map<std::string, double> figures;
    std::string problem;
    if (!figures_of(run({"step", case_file("tt.params"), case_file("step_tt.params"), table.string()}), figures,
                    problem))
        return report(test, problem);

    std::vector<double> lag;
    std::vector<int> fine;
    std::ifstream file(table);
    std::string header;
    std::getline(file, header);
    if (header != "cycle ref_edge lag fine level")
        return report(test, "table header '" + header + "'");
    int cycle;
    double t, value;
    int code, level;
    while (file >> cycle >> t >> value >> code >> level) {
        lag.push_back(value);
        fine.push_back(code);
    }
    if (lag.size() != 51 || figures["cycles"] != 51)
        return report(test, std::to_string(lag.size()) + " rows, 51 expected");

    std::ostringstream problems;
    double t_ref = 4e-9;
    double delay = 66.026e-12;
    double expected = delay + (16 - fitted(30) * (t_ref - 126.127e-12 + delay)) / fitted(34);
    if (std::abs(lag[0] - 126.127e-12) > 1e-16 || std::abs(figures["first_lag_ps"] - 126.127) > 1e-4)
        problems << "first lag " << lag[0] << "; ";
    if (fine[0] != 30 || fine[1] != 34)
        problems << "fine " << fine[0] << " and " << fine[1] << ", 30 and 34 expected; ";
    if (std::abs(lag[1] - expected) > 0.01e-12)
        problems << "second lag " << lag[1] * 1e12 << " ps, " << expected * 1e12 << " ps expected; ";
    if (!(lag.back() > 5 * 12.675e-12 && lag.back() < 6 * 12.675e-12))
        problems << "last lag " << lag.back() << " is not between 5 and 6 steps; ";
    report(test, problems.str());

    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"step_no_kp.params", "no kp"},
        {"step_fractional_kp.params", "kp is not a whole number"},
        {"step_lag_beyond.params", "start_lag_s = 2.1e-09 lies outside"},
        {"step_falling_law.params", "fit_b_hz = -1.12031e+06 lies outside"},
    };
    for (const auto& [name, message] : garbled)
        expect_failure("step: " + name, {"step", case_file("tt.params"), case_file(name), table.string()}, message);
    expect_failure("step: table in a missing folder",
                   {"step", case_file("tt.params"), case_file("step_tt.params"), (scratch / "no" / "t.txt").string()},
                   "cannot write");
    expect_failure("step: no table", {"step", case_file("tt.params"), case_file("step_tt.params")},
                   "step takes PARAMS, STEP, TABLE and optionally LEVELS");
}

// Levels of the dither generator's LFSR (x^16 + x^14 + x^13 + x^11 + 1, level bits 0 xor 8 and 0), from the
// reset state moved on by some steps, as the settling run's cosimulation gives them.
std::vector<int> lfsr_levels(int skip, int count)
{
    unsigned state = 1;
    std::vector<int> levels;
    for (int k = 0; k < skip + count; ++k) {
        if (k >= skip)
            levels.push_back(static_cast<int>((((state >> 8) ^ state) & 1) << 1 | (state & 1)));
        state = ((state << 1) | (((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1)) & 0xffff;
    }
    return levels;
}

fs::path write_levels(const std::string& name, const std::vector<int>& levels)
{
    fs::path path = scratch / name;
    std::ofstream file(path);
    for (int level : levels)
        file << level << "\n";
    return path;
}

void test_dithered_step()
{
    std::string test = "step: dithered through the settling run's levels";
    fs::path table = scratch / "step_dithered.txt";
    fs::remove(table);
    std::vector<int> levels = lfsr_levels(300, 51);
    std::map<std::string, double> figures;
    std::string problem;
    if (!figures_of(run({"step", case_file("tt.params"), case_file("step_tt.params"), table.string(),
                         write_levels("levels.txt", levels).string()}),
                    figures, problem))
        return report(test, problem);

    std::ifstream file(table);
    std::string header;
    std::getline(file, header);
    int cycle, code, level;
    double t, lag;
    std::vector<int> seen;
    std::vector<double> lags;
    while (file >> cycle >> t >> lag >> code >> level) {
        seen.push_back(level);
        lags.push_back(lag);
    }
    std::ostringstream problems;
    if (seen != levels)
        problems << "the table's levels differ from the given ones; ";
    if (lags.size() == 51 && !(lags.back() > 4 * 12.675e-12 && lags.back() < 7 * 12.675e-12))
        problems << "last lag " << lags.back() << " is not near the 5/6 edge; ";
    report(test, problems.str());

    std::vector<int> constant(51, 0);
    std::vector<int> shorter(levels.begin(), levels.end() - 1);
    expect_failure("step: levels no window of the LFSR",
                   {"step", case_file("tt.params"), case_file("step_tt.params"), table.string(),
                    write_levels("constant.txt", constant).string()},
                   "no window of the LFSR sequence");
    expect_failure("step: a level short",
                   {"step", case_file("tt.params"), case_file("step_tt.params"), table.string(),
                    write_levels("shorter.txt", shorter).string()},
                   "51 cycles and 50 dither levels");
    std::ofstream garbled(scratch / "garbled_levels.txt");
    garbled << "0 1 4 2\n";
    garbled.close();
    expect_failure("step: level 4",
                   {"step", case_file("tt.params"), case_file("step_tt.params"), table.string(),
                    (scratch / "garbled_levels.txt").string()},
                   "'4' is not a dither level 0 to 3");
}

// The kT/C figure is the variance of each DLL's error whatever its bandwidth, and at 5 MHz the error keeps
// exp(-2 pi 5 MHz 4 ns) = 0.882 of itself from one REF cycle to the next, at 50 MHz 0.284.
// every REF cycle from the release of rst_n, ending locked at the cold start's own figure
void test_cold_trace()
{
    std::string test = "cold start: tt trace at 17";
    fs::path table = scratch / "cold_tt.txt";
    fs::remove(table);
    std::map<std::string, double> figures;
    std::string problem;
    if (!figures_of(run({"coldstart", case_file("tt.params"), "17", table.string()}), figures, problem))
        return report(test, problem);

    std::ifstream file(table);
    std::string header;
    std::getline(file, header);
    if (header != "time_s state band fine code locked")
        return report(test, "table header '" + header + "'");
    std::ostringstream problems;
    double t, last_t = -4e-9, first_lock = NAN;
    int state, band, fine, code, locked, last_state = 0, last_locked = 0, rows = 0;
    while (file >> t >> state >> band >> fine >> code >> locked) {
        if (std::abs(t - last_t - 4e-9) > 1e-15)
            problems << "row " << rows << " at " << t << " s; ";
        if (locked && std::isnan(first_lock))
            first_lock = t;
        last_t = t;
        last_state = state;
        last_locked = locked;
        ++rows;
        if (code < 0 || code > 12 || band > 63 || fine > 127 || state > 8)
            problems << "row " << rows << " out of range; ";
    }
    if (!file.eof())
        problems << "unparsed row after " << rows << "; ";
    if (rows < 1000)
        problems << rows << " rows; ";
    if (last_state != 7 || !last_locked)
        problems << "ends in state " << last_state << ", locked " << last_locked << "; ";
    if (!(std::abs(first_lock * 1e6 - figures["coldstart_us"]) < 1e-6))
        problems << "first locked row at " << first_lock * 1e6 << " us, coldstart_us " << figures["coldstart_us"]
                 << "; ";
    report(test, problems.str());

    expect_failure("cold start: two tables", {"coldstart", case_file("tt.params"), "17", "a", "b"},
                   "coldstart takes PARAMS, RATIO and optionally TABLE");
    expect_failure("cold start: table in a missing folder",
                   {"coldstart", case_file("tt.params"), "17", (scratch / "no" / "t.txt").string()}, "cannot write");
}

// The all-sources column is the jitter run of `figures`, and its cells add up to the jitter.
void test_spectrum()
{
    std::string test = "spectrum: tt at 16 against the jitter figure";
    fs::path table = scratch / "spectrum_tt.txt";
    fs::remove(table);
    std::map<std::string, double> figures;
    std::string problem;
    if (!figures_of(run({"spectrum", case_file("tt.params"), "16", table.string()}), figures, problem))
        return report(test, problem);

    // figures prints jitter_ps_15 to jitter_ps_17
    std::map<std::string, double> all;
    if (!figures_of(run({"figures", case_file("tt.params")}), all, problem))
        return report(test, "figures: " + problem);
    std::vector<double> jitter;
    for (const char* name : {"jitter_ps_15", "jitter_ps_16", "jitter_ps_17"})
        if (all.count(name))
            jitter.push_back(all[name]);
    if (jitter.size() != 3)
        return report(test, "figures printed no jitter_ps at every ratio");

    std::ifstream file(table);
    std::string header;
    std::getline(file, header);
    if (header != "offset_hz width_hz all dco_white dco_flicker chains dll1 dll2 quantisation")
        return report(test, "table header '" + header + "'");
    std::ostringstream problems;
    double offset, width, level, variance = 0, last_offset = 0;
    int rows = 0;
    while (file >> offset >> width >> level) {
        variance += 2 * std::pow(10.0, level / 10) * width / std::pow(2 * pi * 4e9, 2);
        for (int k = 0; k < 6; ++k)
            file >> level;
        if (!(offset > last_offset && width > 0 && level < -60))
            problems << "row " << rows << "; ";
        last_offset = offset;
        ++rows;
    }
    if (!file.eof() || rows != figures["cells"] || rows < 50)
        problems << rows << " rows, cells = " << figures["cells"] << "; ";
    double from_table = std::sqrt(variance) * 1e12;
    if (std::abs(figures["jitter_all_ps"] - jitter[1]) > 1e-4 * jitter[1])
        problems << "jitter_all_ps " << figures["jitter_all_ps"] << ", jitter_ps " << jitter[1] << "; ";
    if (std::abs(from_table - jitter[1]) > 0.005 * jitter[1])
        problems << "the table integrates to " << from_table << " ps, jitter_ps " << jitter[1] << "; ";
    for (const char* source : {"dco_white", "dco_flicker", "chains", "dll1", "dll2", "quantisation"})
        if (!(figures["jitter_" + std::string(source) + "_ps"] > 0))
            problems << "no jitter_" << source << "_ps; ";
    report(test, problems.str());

    expect_failure("spectrum: no table", {"spectrum", case_file("tt.params"), "16"},
                   "spectrum takes PARAMS, RATIO and TABLE");
    expect_failure("spectrum: garbled ratio", {"spectrum", case_file("tt.params"), "16x", table.string()},
                   "is not 15, 16 or 17");
}

void test_dll_noise()
{
    expect_figures("dll noise: variance and correlation of the slow process",
                   {"dllnoise", case_file("dll_slow.params"), "1000000"},
                   {{"dll1_variance_ratio", 1, 0.03},
                    {"dll1_correlation", std::exp(-2 * pi * 5e6 * 4e-9), 0.005},
                    {"dll1_expected_correlation", std::exp(-2 * pi * 5e6 * 4e-9), 1e-5},
                    {"dll2_variance_ratio", 1, 0.03},
                    {"dll2_correlation", std::exp(-2 * pi * 50e6 * 4e-9), 0.005}});
    expect_failure("dll noise: too few cycles", {"dllnoise", case_file("dll_slow.params"), "10"}, "is under 1000");
}

void test_inputs()
{
    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"missing_parameter.params", "no tdc_noise_s"},
        {"garbled_value.params", "'1.0e-12ps' for tdc_noise_s is not a finite number"},
        {"repeated_parameter.params", "dll1_lock_s_16 is given twice"},
        {"garbled_never.params", "'nevr' for dll1_lock_s_17 is not a finite number"},
        {"never_not_allowed.params", "'never' for tdc_noise_s is not a finite number"},
        {"unknown_parameter.params", "unknown parameter dco_gain_hz"},
        {"out_of_range.params", "dco_fine_step_hz = 1.086e+12 lies outside"},
        {"no_equals.params", "line 44 is not 'name = value'"},
        {"range_below_4ghz.params", "does not hold 4 GHz"},
    };
    for (const auto& [name, message] : garbled)
        expect_failure("inputs: " + name, {"law", case_file(name)}, message);

    fs::path missing = scratch / "no_such.params";
    fs::remove(missing);
    expect_failure("inputs: missing file", {"law", missing.string()}, "cannot open");
    expect_failure("usage: ratio 18", {"coldstart", case_file("tt.params"), "18"}, "is not 15, 16 or 17");
    expect_failure("usage: unknown command", {"settle", case_file("tt.params")}, "unknown command");
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: model_test TOOL CASES SCRATCH\n";
        return 2;
    }
    tool = fs::absolute(argv[1]).string();
    cases = argv[2];
    scratch = argv[3];

    if (!fs::exists(tool))
        report("tool", "no tool at " + tool);
    fs::create_directories(scratch);

    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"law", test_law},   {"cold start", test_cold_start}, {"dll never", test_dll_never}, {"transfer", test_transfer},
        {"step", test_step}, {"dithered step", test_dithered_step}, {"dll noise", test_dll_noise},
        {"inputs", test_inputs}, {"cold trace", test_cold_trace}, {"spectrum", test_spectrum},
    };
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            report(name, error.what());
        }
    }

    std::cout << "model: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
