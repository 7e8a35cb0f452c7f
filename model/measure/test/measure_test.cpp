#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdint>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

const double pi = std::acos(-1.0);
const double vdd = 0.7;
const double slew = 20e-12;
const double t_ref = 4e-9;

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

std::string read_file(const fs::path& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

struct Run {
    int status = -1;
    std::string out;
    std::string err;
};

// status is the shell's exit code, so a crash shows as 128 plus the signal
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
    result.err = read_file(err_path);
    return result;
}

struct Expect {
    std::string name;
    double value;
    double tolerance;
};

const double any = INFINITY;

std::string describe(const Run& result)
{
    return "exit " + std::to_string(result.status) + ", stdout '" + result.out + "', stderr '" + result.err + "'";
}

void expect_figures(const std::string& test, const std::vector<std::string>& arguments,
                    const std::vector<Expect>& expected)
{
    Run result = run(arguments);
    if (result.status != 0)
        return report(test, describe(result));

    std::map<std::string, double> figures;
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, equals, number, extra;
        words >> name >> equals >> number;
        char* end = nullptr;
        double value = std::strtod(number.c_str(), &end);
        if (equals != "=" || number.empty() || *end != '\0' || (words >> extra) || figures.count(name))
            return report(test, "unparsed line '" + line + "'");
        figures[name] = value;
    }

    std::string problems;
    for (const Expect& figure : expected) {
        auto found = figures.find(figure.name);
        if (found == figures.end()) {
            problems += figure.name + " missing; ";
            continue;
        }
        if (!std::isfinite(found->second) || !(std::abs(found->second - figure.value) <= figure.tolerance))
            problems += figure.name + " = " + std::to_string(found->second) + ", expected "
                        + std::to_string(figure.value) + " within " + std::to_string(figure.tolerance) + "; ";
        figures.erase(found);
    }
    for (const auto& [name, value] : figures)
        problems += "unexpected figure " + name + "; ";
    report(test, problems);
}

void expect_failure(const std::string& test, const std::vector<std::string>& arguments, const std::string& message)
{
    Run result = run(arguments);
    if (result.status != 1 || !result.out.empty() || result.err.find(message) == std::string::npos)
        return report(test, "expected exit 1, no figures and '" + message + "' on stderr; got " + describe(result));
    report(test, "");
}

// committed input that must be present, or a failing run would pass for the wrong reason
std::string case_file(const std::string& name)
{
    fs::path path = cases / name;
    if (!fs::exists(path))
        throw std::runtime_error("test input " + path.string() + " is missing");
    return path.string();
}

class Random {
public:
    explicit Random(std::uint64_t seed) : state(seed) {}

    double uniform(double low, double high)
    {
        state = state * 6364136223846793005ULL + 1442695040888963407ULL;
        return low + (high - low) * static_cast<double>(state >> 11) / 9007199254740992.0;
    }

private:
    std::uint64_t state;
};

// trapezoidal clock, each edge a linear ramp centred on its threshold crossing
class Clock {
public:
    Clock(const std::vector<double>& rises, const std::vector<double>& falls)
    {
        for (double t : rises)
            edges.push_back({t, true});
        for (double t : falls)
            edges.push_back({t, false});
        std::sort(edges.begin(), edges.end(), [](const Edge& a, const Edge& b) { return a.t < b.t; });
    }

    double operator()(double t) const
    {
        auto after = std::upper_bound(edges.begin(), edges.end(), t,
                                      [](double time, const Edge& edge) { return time < edge.t - slew / 2; });
        if (after == edges.begin())
            return edges.empty() || edges.front().rising ? 0 : vdd;
        const Edge& edge = *(after - 1);
        double x = std::min(1.0, (t - (edge.t - slew / 2)) / slew);
        return vdd * (edge.rising ? x : 1 - x);
    }

    void add_corners(std::vector<double>& grid) const
    {
        for (const Edge& edge : edges) {
            grid.push_back(edge.t - slew / 2);
            grid.push_back(edge.t + slew / 2);
        }
    }

private:
    struct Edge {
        double t;
        bool rising;
    };
    std::vector<Edge> edges;
};

class Pwl {
public:
    void add(double t, double v) { points.push_back({t, v}); }

    double operator()(double t) const
    {
        auto after = std::upper_bound(points.begin(), points.end(), t,
                                      [](double time, const Point& point) { return time < point.t; });
        if (after == points.begin())
            return points.front().v;
        if (after == points.end())
            return points.back().v;
        const Point& a = *(after - 1);
        const Point& b = *after;
        return a.v + (b.v - a.v) * (t - a.t) / (b.t - a.t);
    }

    void add_corners(std::vector<double>& grid) const
    {
        for (const Point& point : points)
            grid.push_back(point.t);
    }

private:
    struct Point {
        double t;
        double v;
    };
    std::vector<Point> points;
};

Clock periodic(double first, double period, int count, double high)
{
    std::vector<double> rises, falls;
    for (int i = 0; i < count; ++i) {
        rises.push_back(first + i * period);
        falls.push_back(first + i * period + high);
    }
    return Clock(rises, falls);
}

Clock shifted(const std::vector<double>& rises, double high)
{
    std::vector<double> falls;
    for (double t : rises)
        falls.push_back(t + high);
    return Clock(rises, falls);
}

std::vector<double> ref_rises(int count)
{
    std::vector<double> rises;
    for (int i = 0; i < count; ++i)
        rises.push_back(1e-9 + i * t_ref);
    return rises;
}

// an uneven grid like the simulator's, holding every ramp corner
std::vector<double> time_grid(double stop, double step_min, double step_max, std::vector<double> corners,
                              std::uint64_t seed)
{
    Random random(seed);
    for (double t = 0; t < stop; t += random.uniform(step_min, step_max))
        corners.push_back(t);
    corners.push_back(stop);
    std::sort(corners.begin(), corners.end());
    std::vector<double> grid;
    for (double t : corners)
        if (t >= 0 && t <= stop && (grid.empty() || t - grid.back() > 1e-15))
            grid.push_back(t);
    return grid;
}

struct Column {
    std::string name;
    std::function<double(double)> value;
};

std::string write_table(const std::string& name, const std::vector<double>& grid, const std::vector<Column>& columns)
{
    fs::path path = scratch / name;
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
    std::fprintf(file, " %-16s", "time");
    for (const Column& column : columns)
        std::fprintf(file, "%-16s", column.name.c_str());
    std::fprintf(file, "\n");
    for (double t : grid) {
        std::fprintf(file, "% .15e ", t);
        for (const Column& column : columns)
            std::fprintf(file, "% .15e ", column.value(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
    return path.string();
}

std::string text(double value)
{
    std::ostringstream stream;
    stream.precision(17);
    stream << value;
    return stream.str();
}

// phase

std::string phase_table(const std::string& name, const std::function<double(int)>& offset_ps)
{
    std::vector<double> ref = ref_rises(30);
    std::vector<double> fb;
    for (std::size_t i = 0; i < ref.size(); ++i)
        fb.push_back(ref[i] + offset_ps(i) * 1e-12);
    Clock ref_clock = shifted(ref, t_ref / 2);
    Clock fb_clock = shifted(fb, 0.3 * t_ref);

    std::vector<double> corners;
    ref_clock.add_corners(corners);
    fb_clock.add_corners(corners);
    std::vector<double> grid = time_grid(ref.back() + 4.5e-9, 1e-12, 7e-12, corners, 11);
    return write_table(name, grid, {{"v(ref)", ref_clock}, {"v(fb)", fb_clock}});
}

std::vector<std::string> phase_arguments(const std::string& path, int cycles = 16)
{
    return {"phase", "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", text(vdd), "--cycles", std::to_string(cycles), path};
}

void test_phase()
{
    // fb lags, fb at 30% duty so a falling edge reads 1.2 ns off
    std::string lag = phase_table("phase_lag.txt", [](int) { return 30.0; });
    expect_figures("phase: fb 30 ps behind ref reads +30", phase_arguments(lag),
                   {{"phase_pp_ps", 0, 0.01}, {"phase_mean_ps", 30, 0.01}});

    std::string straddle = phase_table("phase_straddle.txt", [](int i) { return i % 2 ? -3.0 : 3.0; });
    expect_figures("phase: fb straddling ref", phase_arguments(straddle),
                   {{"phase_pp_ps", 6, 0.01}, {"phase_mean_ps", 0, 0.01}});

    std::string half = phase_table("phase_half_period.txt", [](int i) { return i % 2 ? 2005.0 : 1995.0; });
    expect_figures("phase: fb straddling half a period", phase_arguments(half),
                   {{"phase_pp_ps", 10, 0.01}, {"phase_mean_ps", 0, any}});

    // worst in either direction, with an outlier before the window
    std::string high = phase_table("phase_worst_high.txt", [](int i) {
        return i == 5 ? 300.0 : i == 20 ? 42.0 : i == 25 ? 26.0 : 30.0;
    });
    expect_figures("phase: largest excursion late", phase_arguments(high),
                   {{"phase_pp_ps", 16, 0.01}, {"phase_mean_ps", 30.5, 0.01}});

    std::string low = phase_table("phase_worst_low.txt", [](int i) {
        return i == 5 ? -300.0 : i == 20 ? 18.0 : i == 25 ? 34.0 : 30.0;
    });
    expect_figures("phase: largest excursion early", phase_arguments(low),
                   {{"phase_pp_ps", 16, 0.01}, {"phase_mean_ps", 29.5, 0.01}});

    expect_failure("phase: more cycles than the record holds", phase_arguments(lag, 30), "fewer than 30");
}

// frequency

std::string frequency_table(const std::string& name, double f_ref, double f_early, double f_late)
{
    double period = 1 / f_ref;
    std::vector<double> ref;
    for (int i = 0; i < 30; ++i)
        ref.push_back(1e-9 + i * period);
    double stop = ref.back() + 1e-9;

    std::vector<double> out;
    for (double t = 0.05e-9; t < stop - 0.2e-9; t += t < ref[8] ? 1 / f_early : 1 / f_late)
        out.push_back(t);
    Clock ref_clock = shifted(ref, period / 2);
    Clock out_clock = shifted(out, 0.4 / f_late);

    std::vector<double> corners;
    ref_clock.add_corners(corners);
    out_clock.add_corners(corners);
    std::vector<double> grid = time_grid(stop, 1e-12, 7e-12, corners, 12);
    return write_table(name, grid, {{"v(ref)", ref_clock}, {"v(out)", out_clock}});
}

std::vector<std::string> frequency_arguments(const std::string& path, int ratio, int cycles = 16)
{
    return {"frequency", "--ref", "v(ref)", "--out", "v(out)", "--vdd", text(vdd),
            "--cycles", std::to_string(cycles), "--ratio", std::to_string(ratio), path};
}

void test_frequency()
{
    double f_high = 16 * 250e6 * (1 + 100e-6);
    std::string high = frequency_table("frequency_high.txt", 250e6, 16 * 250e6 * (1 + 5000e-6), f_high);
    expect_figures("frequency: 100 ppm high at 16", frequency_arguments(high, 16),
                   {{"freq_error_ppm", 100, 0.05}, {"out_ghz", f_high / 1e9, 1e-6}});

    // the reference is 50 ppm fast, so a nominal 250 MHz would read -200 ppm
    double f_ref = 250e6 * (1 + 50e-6);
    double f_low = 17 * f_ref * (1 - 250e-6);
    std::string low = frequency_table("frequency_low.txt", f_ref, 17 * f_ref, f_low);
    expect_figures("frequency: 250 ppm low at 17 against the measured ref", frequency_arguments(low, 17),
                   {{"freq_error_ppm", -250, 0.05}, {"out_ghz", f_low / 1e9, 1e-6}});

    expect_failure("frequency: more cycles than the record holds", frequency_arguments(high, 16, 30),
                   "cycles need 31");
}

// power

void test_power()
{
    std::vector<double> ref = ref_rises(30);
    Clock ref_clock = shifted(ref, t_ref / 2);
    double stop = ref.back() + 1e-9;

    // 1 mA, 5 mA before 20 ns, and a 40 ps triangle of 20 mA each cycle, densely sampled
    const double width = 40e-12;
    const double peak = 20e-3;
    std::vector<double> spikes;
    std::vector<double> corners;
    ref_clock.add_corners(corners);
    for (double t : ref) {
        double centre = t + 1.3e-9;
        spikes.push_back(centre);
        for (double x = -width / 2; x <= width / 2 + 1e-16; x += 0.5e-12)
            corners.push_back(centre + x);
    }
    corners.push_back(20e-9);
    auto current = [&](double t) {
        double base = t < 20e-9 ? 5e-3 : 1e-3;
        double centre = *std::min_element(spikes.begin(), spikes.end(),
                                          [t](double a, double b) { return std::abs(a - t) < std::abs(b - t); });
        double spike = std::max(0.0, peak * (1 - std::abs(t - centre) / (width / 2)));
        return -(base + spike);
    };
    std::vector<double> grid = time_grid(stop, 20e-12, 60e-12, corners, 13);
    std::string path = write_table("power.txt", grid, {{"v(ref)", ref_clock}, {"i(vdd)", current}});

    double expected = vdd * (1e-3 + 0.5 * peak * width / t_ref) * 1e3;
    expect_figures("power: uneven grid, delivered current negative",
                   {"power", "--supply", "i(vdd)", "--ref", "v(ref)", "--vdd", text(vdd), "--cycles", "16", path},
                   {{"power_mw", expected, 0.0005}});
}

// spur

const int spur_ratio = 16;
const int spur_cycles = 16;

std::string spur_table(const std::string& name, double f_out, const std::function<double(double)>& beta,
                       double upper_dbc, double lower_dbc)
{
    std::vector<double> ref = ref_rises(22);
    Clock ref_clock = shifted(ref, t_ref / 2);
    double stop = ref.back() + 1e-9;

    // square wave of phase 2 pi f_out t + beta sin(2 pi f_ref (t - 1 ns)), edges found by newton
    double f_ref = 1 / t_ref;
    auto phase = [&](double t) { return 2 * pi * f_out * t + beta(t) * std::sin(2 * pi * f_ref * (t - 1e-9)); };
    auto rate = [&](double t) {
        return 2 * pi * f_out + beta(t) * 2 * pi * f_ref * std::cos(2 * pi * f_ref * (t - 1e-9));
    };
    std::vector<double> rises, falls;
    for (int half = 1; half / (2 * f_out) < stop - 0.1e-9; ++half) {
        double t = half / (2 * f_out);
        for (int iteration = 0; iteration < 20; ++iteration)
            t -= (phase(t) - pi * half) / rate(t);
        (half % 2 ? falls : rises).push_back(t);
    }
    Clock out_clock(rises, falls);

    // tones against the fundamental of a trapezoid, 2 vdd / pi sinc(pi f slew)
    double x = pi * f_out * slew;
    double carrier = 2 * vdd / pi * std::sin(x) / x;
    double upper = carrier * std::pow(10, upper_dbc / 20);
    double lower = carrier * std::pow(10, lower_dbc / 20);
    auto out = [=](double t) {
        return out_clock(t) + upper * std::sin(2 * pi * (f_out + f_ref) * t + 0.3)
               + lower * std::sin(2 * pi * (f_out - f_ref) * t + 1.1);
    };

    std::vector<double> corners;
    ref_clock.add_corners(corners);
    out_clock.add_corners(corners);
    std::vector<double> grid = time_grid(stop, 0.5e-12, 2.5e-12, corners, 14);
    return write_table(name, grid, {{"v(ref)", ref_clock}, {"v(out)", out}});
}

std::vector<std::string> spur_arguments(const std::string& path)
{
    return {"spur", "--ref", "v(ref)", "--out", "v(out)", "--vdd", text(vdd), "--cycles", std::to_string(spur_cycles),
            "--ratio", std::to_string(spur_ratio), path};
}

void test_spur()
{
    double f_out = spur_ratio / t_ref;
    const double none = -400;

    // sideband over carrier is J1(beta) / J0(beta), solved for -40 dBc
    double beta_low = 0;
    double beta_high = 0.1;
    for (int iteration = 0; iteration < 60; ++iteration) {
        double beta = (beta_low + beta_high) / 2;
        (std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta) < 0.01 ? beta_low : beta_high) = beta;
    }
    double beta = beta_low;

    // ten times the modulation before the window, switched where the sine is zero
    std::string modulated = spur_table(
        "spur_pm.txt", f_out, [beta](double t) { return t < 17e-9 ? 10 * beta : beta; }, none, none);
    expect_figures("spur: phase modulation at -40 dBc", spur_arguments(modulated), {{"spur_dbc", -40, 0.1}});

    std::string upper = spur_table("spur_upper.txt", f_out, [](double) { return 0.0; }, -40, -46);
    expect_figures("spur: upper tone -40, lower -46", spur_arguments(upper), {{"spur_dbc", -40, 0.1}});

    std::string lower = spur_table("spur_lower.txt", f_out, [](double) { return 0.0; }, -46, -40);
    expect_figures("spur: upper tone -46, lower -40", spur_arguments(lower), {{"spur_dbc", -40, 0.1}});

    std::string wrong = spur_table("spur_ratio15.txt", 15 / t_ref, [](double) { return 0.0; }, none, none);
    expect_failure("spur: output at 15 asked at 16", spur_arguments(wrong), "not locked");

    std::string off = spur_table("spur_offset.txt", 1.02 * f_out, [](double) { return 0.0; }, none, none);
    expect_failure("spur: output 2% off", spur_arguments(off), "not locked");
}

// duty

void test_duty()
{
    std::vector<double> ref = ref_rises(30);
    Clock ref_clock = shifted(ref, t_ref / 2);
    double stop = ref.back() + 1e-9;

    // 70% before ref edge 10, 40% after
    const double period = 250e-12;
    std::vector<double> rises, falls;
    for (double t = 0.05e-9; t < stop - period; t += period) {
        rises.push_back(t);
        falls.push_back(t + (t < ref[10] ? 0.7 : 0.4) * period);
    }
    Clock out_clock(rises, falls);

    std::vector<double> corners;
    ref_clock.add_corners(corners);
    out_clock.add_corners(corners);
    std::vector<double> grid = time_grid(stop, 1e-12, 7e-12, corners, 15);
    std::string path = write_table("duty.txt", grid, {{"v(ref)", ref_clock}, {"v(out)", out_clock}});
    expect_figures("duty: 40% high",
                   {"duty", "--ref", "v(ref)", "--out", "v(out)", "--vdd", text(vdd), "--cycles", "16", path},
                   {{"duty_pct", 40, 0.01}});

    // each rise rings back through the threshold without clearing the band, so it counts at its last crossing
    Pwl ringing;
    ringing.add(0, 0);
    for (double t = 0.05e-9; t < stop - period; t += period) {
        ringing.add(t, 0);
        ringing.add(t + 10e-12, 0.37);
        ringing.add(t + 14e-12, 0.33);
        ringing.add(t + 24e-12, vdd);
        ringing.add(t + 104e-12, vdd);
        ringing.add(t + 124e-12, 0);
    }
    corners.clear();
    ref_clock.add_corners(corners);
    ringing.add_corners(corners);
    grid = time_grid(stop, 1e-12, 7e-12, corners, 17);
    path = write_table("duty_ringing.txt", grid, {{"v(ref)", ref_clock}, {"v(out)", ringing}});
    double rise = 14e-12 + 10e-12 * (0.35 - 0.33) / (vdd - 0.33);
    expect_figures("duty: ringing at the threshold",
                   {"duty", "--ref", "v(ref)", "--out", "v(out)", "--vdd", text(vdd), "--cycles", "16", path},
                   {{"duty_pct", 100 * (114e-12 - rise) / period, 0.01}});
}

// dll

std::string dll_table(const std::string& name, const std::vector<double>& error_ps)
{
    const double period = 1e-9;
    Clock clk = periodic(0.5e-9, period, 60, period / 2);
    std::vector<double> dly;
    for (std::size_t k = 0; k < error_ps.size(); ++k)
        dly.push_back(0.5e-9 + (k + 1) * period + error_ps[k] * 1e-12);
    Clock dly_clock = shifted(dly, 0.3 * period);

    std::vector<double> corners;
    clk.add_corners(corners);
    dly_clock.add_corners(corners);
    std::vector<double> grid = time_grid(60.5e-9, 1e-12, 7e-12, corners, 16);
    return write_table(name, grid, {{"v(clk)", clk}, {"v(dly)", dly_clock}});
}

std::vector<std::string> dll_arguments(const std::string& path)
{
    return {"dll", "--clk", "v(clk)", "--dly", "v(dly)", "--vdd", text(vdd), "--cycles", "16", "--window", "2", path};
}

void test_dll()
{
    // settles from -250 ps, enters the window at edge 12, leaves at 14 and returns at 15
    std::vector<double> settling;
    for (int k = 0; k < 58; ++k)
        settling.push_back(k < 14 ? 1.5 - 251.5 * std::pow(0.7, k) : k == 14 ? 3.0 : 1.5);
    std::string path = dll_table("dll_settling.txt", settling);
    expect_figures("dll: dly 1.5 ps late, lock after the overshoot", dll_arguments(path),
                   {{"delta_ps", 1.5, 0.01}, {"lock_ns", 16.5, 1e-6}});

    std::vector<double> straddle;
    for (int k = 0; k < 58; ++k)
        straddle.push_back(k % 2 ? -0.5 : 0.5);
    path = dll_table("dll_straddle.txt", straddle);
    expect_figures("dll: dly straddling clk", dll_arguments(path), {{"delta_ps", 0, 0.01}, {"lock_ns", 1.5, 1e-6}});

    std::vector<double> unlocked(58, 1.5);
    unlocked.back() = 5;
    path = dll_table("dll_unlocked.txt", unlocked);
    expect_failure("dll: last edge outside the window", dll_arguments(path), "not locked");
}

// bands

struct Band {
    int band;
    double at_0;
    double at_127;
};

std::string band_table(const std::string& name, const std::vector<Band>& bands)
{
    fs::path path = scratch / name;
    std::ofstream file(path);
    file << "band fine freq\n";
    for (const Band& band : bands)
        file << band.band << " 127 " << text(band.at_127 * 1e9) << "\n";
    for (const Band& band : bands)
        file << band.band << " 0 " << text(band.at_0 * 1e9) << "\n";
    return path.string();
}

void test_bands()
{
    // worst overlap first, then last, taken over the wider span (narrower would read 0.4 and 0.3)
    std::string first = band_table("bands_first.txt", {{0, 3.70, 3.80}, {1, 3.76, 3.88}, {2, 3.82, 3.92}, {3, 3.85, 3.99}});
    expect_figures("bands: least overlap at the first pair", {"bands", first},
                   {{"fmin_ghz", 3.70, 1e-9}, {"fmax_ghz", 3.99, 1e-9}, {"overlap_min", 0.04 / 0.12, 1e-6},
                    {"band_step_max_mhz", 80, 1e-6}});

    std::string last = band_table("bands_last.txt", {{0, 3.70, 3.80}, {1, 3.74, 3.86}, {2, 3.80, 3.90}, {3, 3.87, 4.01}});
    expect_figures("bands: least overlap at the last pair", {"bands", last},
                   {{"fmin_ghz", 3.70, 1e-9}, {"fmax_ghz", 4.01, 1e-9}, {"overlap_min", 0.03 / 0.14, 1e-6},
                    {"band_step_max_mhz", 110, 1e-6}});

    std::string gap = band_table("bands_gap.txt", {{0, 3.70, 3.80}, {1, 3.82, 3.92}});
    expect_figures("bands: gap reads negative", {"bands", gap},
                   {{"fmin_ghz", 3.70, 1e-9}, {"fmax_ghz", 3.92, 1e-9}, {"overlap_min", -0.2, 1e-6},
                    {"band_step_max_mhz", 120, 1e-6}});

    std::string falling = band_table("bands_falling.txt", {{0, 4.30, 4.20}, {1, 4.24, 4.12}});
    expect_figures("bands: frequency falling with band and fine", {"bands", falling},
                   {{"fmin_ghz", 4.12, 1e-9}, {"fmax_ghz", 4.30, 1e-9}, {"overlap_min", 0.04 / 0.12, 1e-6},
                    {"band_step_max_mhz", 80, 1e-6}});

    expect_failure("bands: band without its fine 127 row", {"bands", case_file("bands_missing_row.txt")},
                   "band 1 lacks");
    std::string hole = band_table("bands_hole.txt", {{0, 3.70, 3.80}, {2, 3.76, 3.88}});
    expect_failure("bands: band codes with a hole", {"bands", hole}, "not contiguous");
}

// tdc

std::string tdc_table(const std::string& name, std::vector<double> transitions_ps,
                      const std::map<int, std::pair<int, bool>>& flips = {})
{
    fs::path path = scratch / name;
    std::ofstream file(path);
    file << "dt";
    for (int k = 0; k < 12; ++k)
        file << " code" << k;
    file << "\n";

    // transitions on the half picosecond fall between rows of the 0.5 ps sweep
    for (int row = 0; row < 381; ++row) {
        double dt_ps = -19.75 + 0.5 * row;
        file << text(dt_ps * 1e-12);
        for (int k = 0; k < 12; ++k) {
            bool on = dt_ps > transitions_ps[k];
            auto flip = flips.find(row);
            if (flip != flips.end() && flip->second.first == k)
                on = flip->second.second;
            file << " " << (on ? 0.98 * vdd : 0.02 * vdd);
        }
        file << "\n";
    }
    return path.string();
}

std::vector<double> ideal_transitions()
{
    std::vector<double> t;
    for (int k = 0; k < 12; ++k)
        t.push_back(3 + 12.5 * k);
    return t;
}

void test_tdc()
{
    auto arguments = [](const std::string& path) { return std::vector<std::string>{"tdc", "--vdd", text(vdd), path}; };

    std::string ideal = tdc_table("tdc_ideal.txt", ideal_transitions());
    expect_figures("tdc: 12.5 ps step from 3 ps", arguments(ideal),
                   {{"step_ps", 12.5, 1e-6}, {"offset_ps", 3, 1e-6}, {"inl_lsb", 0, 1e-6}, {"dnl_lsb", 0, 1e-6},
                    {"bubbles", 0, 0}});

    // worst transition early, then late
    std::vector<double> early = ideal_transitions();
    early[4] += 7.5;
    early[8] -= 11.5;
    expect_figures("tdc: worst transition early", arguments(tdc_table("tdc_early.txt", early)),
                   {{"step_ps", 12.5 - 40.0 / 143, 1e-6}, {"offset_ps", 3, 1e-6},
                    {"inl_lsb", 0.92, 1e-6}, {"dnl_lsb", 0.92, 1e-6}, {"bubbles", 0, 0}});

    std::vector<double> late = ideal_transitions();
    late[4] -= 7.5;
    late[8] += 11.5;
    expect_figures("tdc: worst transition late", arguments(tdc_table("tdc_late.txt", late)),
                   {{"step_ps", 12.5 + 40.0 / 143, 1e-6}, {"offset_ps", 3, 1e-6},
                    {"inl_lsb", 0.92, 1e-6}, {"dnl_lsb", 0.92, 1e-6}, {"bubbles", 0, 0}});

    // a bow keeps the end points, so the fitted step and the end-point inl differ from a fitted line
    std::vector<double> bow = ideal_transitions();
    bow[4] += 5;
    bow[5] += 10;
    bow[6] += 5;
    expect_figures("tdc: bow in the middle", arguments(tdc_table("tdc_bow.txt", bow)),
                   {{"step_ps", 12.5 - 10.0 / 143, 1e-6}, {"offset_ps", 3, 1e-6}, {"inl_lsb", 0.8, 1e-6},
                    {"dnl_lsb", 0.4, 1e-6}, {"bubbles", 0, 0}});

    // bit 2 dropped at 60.25 ps and bit 9 set at 100.25 ps
    std::string bubbles = tdc_table("tdc_bubbles.txt", ideal_transitions(), {{160, {2, false}}, {240, {9, true}}});
    expect_figures("tdc: two bubbles", arguments(bubbles),
                   {{"step_ps", 12.5, 0.05}, {"offset_ps", 3, 1e-6}, {"inl_lsb", 0, 0.1}, {"dnl_lsb", 0, 0.1},
                    {"bubbles", 2, 0}});

    std::vector<double> short_sweep = ideal_transitions();
    short_sweep[11] = 500;
    expect_failure("tdc: code11 never turns on", arguments(tdc_table("tdc_short.txt", short_sweep)),
                   "code11 does not turn on");
    expect_failure("tdc: missing code11 column", arguments(case_file("tdc_missing_column.txt")), "no column code11");
}

// vernier

std::string vernier_table(const std::string& name, double slow_ps, double fast_ps, int stages = 12,
                          int swapped = -1)
{
    fs::path path = scratch / name;
    std::ofstream file(path);
    file << "stage slow fast\n";
    for (int k = 1; k <= stages; ++k) {
        int stage = k == swapped ? k + 1 : k == swapped + 1 ? k - 1 : k;
        file << stage << " " << text((30 + slow_ps * k) * 1e-12) << " " << text((95 + fast_ps * k) * 1e-12) << "\n";
    }
    return path.string();
}

void test_vernier()
{
    expect_figures("vernier: 200 ps against 187.5 ps", {"vernier", vernier_table("vernier.txt", 200, 187.5)},
                   {{"step_ps", 12.5, 1e-6}, {"stage_dnl_lsb", 0, 1e-6}});
    expect_figures("vernier: 213.3 ps against 200 ps", {"vernier", vernier_table("vernier15.txt", 213.3, 200)},
                   {{"step_ps", 13.3, 1e-6}, {"stage_dnl_lsb", 0, 1e-6}});
    expect_failure("vernier: chains swapped", {"vernier", vernier_table("vernier_swap.txt", 187.5, 200)},
                   "does not gain");
    expect_failure("vernier: eleven stages", {"vernier", vernier_table("vernier_11.txt", 200, 187.5, 11)},
                   "expected 12 stages");
    expect_failure("vernier: stages out of order", {"vernier", vernier_table("vernier_order.txt", 200, 187.5, 12, 5)},
                   "out of order");
    expect_failure("vernier: missing fast column", {"vernier", case_file("vernier_missing_column.txt")},
                   "no column fast");
}


// loop transfer

struct Tones {
    std::vector<double> time;
    std::vector<double> f_mod;
    std::vector<double> x_ref;
    std::vector<double> x_out;
};

// sampled PI loop with one REF cycle of latency, written out independently of the tool
std::complex<double> sampled_loop(double f, double alpha, double beta)
{
    std::complex<double> z = std::polar(1.0, 2 * pi * f * t_ref);
    std::complex<double> open = (alpha + beta / (1.0 - 1.0 / z)) / z / (z - 1.0);
    return open / (1.0 + open);
}

using Response = std::function<std::complex<double>(double)>;

// Each tone is 2048 REF cycles sampled at the REF edges, with an offset, a slow drift and noise of 1% of
// the modulation on the output, and 64 unrecorded cycles between tones.
std::string transfer_table(const std::string& name, const std::vector<double>& frequencies, const Response& h)
{
    const double amplitude = 2e-12;
    Random random(21);
    Tones tones;
    long long cycle = 0;
    for (double f : frequencies) {
        std::complex<double> gain = h(f);
        for (int i = 0; i < 2048; ++i, ++cycle) {
            double t = cycle * t_ref;
            double noise = 0.01 * amplitude * (random.uniform(-1, 1) + random.uniform(-1, 1));
            tones.time.push_back(t);
            tones.f_mod.push_back(f);
            tones.x_ref.push_back(amplitude * std::sin(2 * pi * f * t));
            tones.x_out.push_back(amplitude * std::abs(gain) * std::sin(2 * pi * f * t + std::arg(gain)) + 3e-12
                                  + 1e-6 * t + noise);
        }
        cycle += 64;
    }

    fs::path path = scratch / name;
    std::ofstream file(path);
    file << "time f_mod x_ref x_out\n";
    for (std::size_t i = 0; i < tones.time.size(); ++i)
        file << text(tones.time[i]) << " " << text(tones.f_mod[i]) << " " << text(tones.x_ref[i]) << " "
             << text(tones.x_out[i]) << "\n";
    return path.string();
}

// -3 dB point and peak on a grid of 0.05% steps
std::pair<double, double> bandwidth_and_peak(const Response& h)
{
    double peak_db = -INFINITY;
    double f = 1e4;
    for (; 20 * std::log10(std::abs(h(f))) >= -10 * std::log10(2.0); f *= 1.0005)
        peak_db = std::max(peak_db, 20 * std::log10(std::abs(h(f))));
    return {f, peak_db};
}

// The gains of the model's loop at tt and N = 16, and the same loop with alpha doubled, which reads far wider
// and flatter, so a factor of two in either gain or in the sampling period shows.
void test_transfer()
{
    const std::vector<double> tones = {0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 5e6, 6e6,
                                       7e6,   8e6, 10e6,  12e6, 15e6, 20e6, 25e6, 32e6, 40e6};
    std::vector<double> falling(tones.rbegin(), tones.rend());
    auto arguments = [](const std::string& path) { return std::vector<std::string>{"transfer", path}; };

    for (const auto& [gains, alpha, beta] : {std::tuple{std::string("alpha 0.105, beta 1.9e-3"), 0.105, 1.9e-3},
                                             std::tuple{std::string("alpha 0.21, beta 1.9e-3"), 0.21, 1.9e-3}}) {
        Response h = [alpha = alpha, beta = beta](double f) { return sampled_loop(f, alpha, beta); };
        auto [bandwidth, peak_db] = bandwidth_and_peak(h);
        double tone_db = -INFINITY;
        for (double f : tones)
            tone_db = std::max(tone_db, 20 * std::log10(std::abs(h(f))));
        std::vector<Expect> expected = {{"bw_mhz", bandwidth / 1e6, 0.005 * bandwidth / 1e6},
                                        {"peaking_db", peak_db, 0.02},
                                        {"alpha", alpha, 0.01 * alpha},
                                        {"beta", beta, 0.02 * beta},
                                        {"fit_error", 0, 0.01},
                                        {"tone_peaking_db", tone_db, 0.02},
                                        {"tones", 19, 0}};
        expect_figures("transfer: sampled loop, " + gains + ", tones rising",
                       arguments(transfer_table("transfer_up.txt", tones, h)), expected);
        expect_figures("transfer: sampled loop, " + gains + ", tones falling",
                       arguments(transfer_table("transfer_down.txt", falling, h)), expected);
    }

    Response nominal = [](double f) { return sampled_loop(f, 0.105, 1.9e-3); };
    const std::string off = "does not follow the reference";
    expect_failure("transfer: output of the wrong sign",
                   arguments(transfer_table("transfer_sign.txt", tones, [&](double f) { return -nominal(f); })), off);
    expect_failure("transfer: output twice the reference",
                   arguments(transfer_table("transfer_double.txt", tones, [&](double f) { return 2.0 * nominal(f); })),
                   off);
    expect_failure("transfer: tones end above -3 dB",
                   arguments(transfer_table("transfer_short.txt", {0.25e6, 0.5e6, 1e6, 2e6}, nominal)),
                   "stays above -3 dB");
    expect_failure("transfer: first-order low pass",
                   arguments(transfer_table("transfer_pole.txt", tones,
                                            [](double f) { return 1.0 / std::complex<double>(1, f / 3e6); })),
                   "is not stable");
    auto late = [](double f) {
        std::complex<double> z = std::polar(1.0, 2 * pi * f * t_ref);
        std::complex<double> open = (0.105 + 1.9e-3 * z / (z - 1.0)) / (z * z * (z - 1.0));
        return open / (1.0 + open);
    };
    expect_failure("transfer: loop with two cycles of latency",
                   arguments(transfer_table("transfer_late.txt", tones, late)), "from the fitted sampled loop");
    std::vector<double> beyond = tones;
    beyond.push_back(150e6);
    expect_failure("transfer: tone above half the REF rate",
                   arguments(transfer_table("transfer_beyond.txt", beyond, nominal)), "lies above half");
    expect_failure("transfer: missing x_out column", arguments(case_file("transfer_missing_column.txt")),
                   "no column x_out");
    expect_failure("transfer: reference without modulation", arguments(case_file("transfer_no_modulation.txt")),
                   "no clean tone");
    expect_failure("transfer: uneven rows", arguments(case_file("transfer_uneven.txt")), "are not one REF period");
}

// jitter

std::string jitter_table(const std::string& name, std::size_t samples, const std::function<double(double)>& x,
                         double spacing_error = 0)
{
    fs::path path = scratch / name;
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
    std::fprintf(file, "time x\n");
    for (std::size_t i = 0; i < samples; ++i) {
        double t = i * t_ref + (i == samples / 2 ? spacing_error : 0);
        std::fprintf(file, "%.15e %.15e\n", t, x(t));
    }
    std::fclose(file);
    return path.string();
}

void test_jitter()
{
    auto arguments = [](const std::string& path, const std::string& to = "100e6") {
        return std::vector<std::string>{"jitter", "--from", "10e3", "--to", to, path};
    };
    const std::size_t samples = 4 * 32768;

    // 1 ps at 1 MHz in band, 5 ps at 110 MHz out of band, and a 100 ppm frequency offset
    auto tones = [](double t) {
        return 1e-12 * std::sin(2 * pi * 1e6 * t + 0.4) + 5e-12 * std::sin(2 * pi * 110e6 * t) + 1e-4 * t;
    };
    expect_figures("jitter: 1 ps tone in band", arguments(jitter_table("jitter_tones.txt", samples, tones)),
                   {{"jitter_ps", 1 / std::sqrt(2.0), 0.01}});

    // white noise of 1 ps rms, of which 100 MHz less 10 kHz of the 125 MHz lies in band
    std::mt19937_64 generator(5);
    std::normal_distribution<double> normal(0, 1e-12);
    std::vector<double> white(samples);
    for (double& value : white)
        value = normal(generator);
    std::size_t next = 0;
    std::string white_path = jitter_table("jitter_white.txt", samples, [&](double) { return white[next++]; });
    expect_figures("jitter: white noise", arguments(white_path),
                   {{"jitter_ps", std::sqrt((100e6 - 10e3) / 125e6), 0.02}});

    expect_failure("jitter: band above the Nyquist frequency", arguments(white_path, "200e6"), "does not fit");
    expect_failure("jitter: two segments only", arguments(jitter_table("jitter_short.txt", 65535, tones)),
                   "fewer than three");
    expect_failure("jitter: one sample late",
                   arguments(jitter_table("jitter_uneven.txt", samples, tones, 0.1e-9)), "not evenly spaced");
}

// spur from edge times

std::string edge_table(const std::string& name, int ratio, int cycles, double a_ref, double a_second, double offset,
                       bool reversed = false)
{
    fs::path path = scratch / name;
    std::ofstream file(path);
    file << "edge\n";
    double period = t_ref / ratio / (1 + offset);
    std::vector<double> edges;
    for (int i = 0; i < ratio * cycles + 5; ++i) {
        double t = 1e-9 + i * period;
        edges.push_back(t + a_ref * std::sin(2 * pi * t / t_ref + 0.7) + a_second * std::sin(4 * pi * t / t_ref));
    }
    if (reversed)
        std::swap(edges[10], edges[11]);
    for (double t : edges)
        file << text(t) << "\n";
    return path.string();
}

void test_edge_spur()
{
    auto arguments = [](const std::string& path) {
        return std::vector<std::string>{"edgespur", "--ratio", "16", path};
    };

    // beta / 2 = pi f_out a
    double expected = 20 * std::log10(pi * 16 / t_ref * 0.1e-12);
    expect_figures("edgespur: 0.1 ps at the reference frequency",
                   arguments(edge_table("edges_01.txt", 16, 64, 0.1e-12, 0.3e-12, 0)), {{"spur_dbc", expected, 0.01}});
    expect_figures("edgespur: 0.2 ps and a 50 ppm offset",
                   arguments(edge_table("edges_02.txt", 16, 64, 0.2e-12, 0, 50e-6)),
                   {{"spur_dbc", expected + 20 * std::log10(2.0), 0.01}});
    expect_failure("edgespur: one reference cycle", arguments(edge_table("edges_short.txt", 16, 1, 0.1e-12, 0, 0)),
                   "fewer than two");
    expect_failure("edgespur: edges out of order",
                   arguments(edge_table("edges_order.txt", 16, 8, 0.1e-12, 0, 0, true)), "do not increase");
}

// step response against the model

// lag in ps at each cycle: a ramp from start to final over ramp cycles, and an optional trough of 6 ps
// beyond the final value over three cycles, two cycles after the ramp
std::vector<double> step_lags(int cycles, double start, double final, double ramp, bool trough)
{
    std::vector<double> lags;
    int end = static_cast<int>(std::ceil(ramp));
    double beyond = final > start ? 6 : -6;
    for (int k = 0; k < cycles; ++k) {
        double lag = start + (final - start) * std::min(k / ramp, 1.0);
        if (trough && (k == end + 1 || k == end + 5))
            lag = final + beyond / 2;
        if (trough && k >= end + 2 && k <= end + 4)
            lag = final + beyond;
        lags.push_back(lag);
    }
    return lags;
}

std::string settling_table(const std::string& name, const std::vector<double>& lags_ps, int missing_fb = -1)
{
    std::vector<double> ref = ref_rises(static_cast<int>(lags_ps.size()));
    std::vector<double> fb;
    for (std::size_t k = 0; k < ref.size(); ++k)
        if (static_cast<int>(k) != missing_fb)
            fb.push_back(ref[k] + lags_ps[k] * 1e-12);
    Clock ref_clock = shifted(ref, t_ref / 2);
    Clock fb_clock = shifted(fb, 0.3 * t_ref);

    std::vector<double> corners;
    ref_clock.add_corners(corners);
    fb_clock.add_corners(corners);
    std::vector<double> grid = time_grid(ref.back() + 1.5e-9, 1e-12, 9e-12, corners, 13);
    return write_table(name, grid, {{"v(ref)", ref_clock}, {"v(fb)", fb_clock}});
}

// the model's table, with its REF edges on a grid of its own
std::string model_table(const std::string& name, const std::vector<double>& lags_ps, const std::string& header,
                        const std::string& garble = "")
{
    fs::path path = scratch / name;
    std::ofstream file(path);
    file << header << "\n";
    for (std::size_t k = 0; k < lags_ps.size(); ++k) {
        file << k << " " << text(3e-9 + k * t_ref) << " ";
        file << (k == 7 && !garble.empty() ? garble : text(lags_ps[k] * 1e-12)) << " 64\n";
    }
    return path.string();
}

std::vector<std::string> agreement_arguments(const std::string& settling, const std::string& model, int held = 32)
{
    return {"agreement", "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", text(vdd), "--held", std::to_string(held),
            "--model", model, settling};
}

const std::string model_header = "cycle ref_edge lag fine";

// A ramp from 130 to 70 ps over 16 cycles crosses 124 ps at 1.6 cycles and 76 ps at 14.4, so the rise
// time is 12.8 cycles or 51.2 ns, and the peak move is 60 ps.
void test_agreement()
{
    const int n = 60;
    std::string base = settling_table("step_base.txt", step_lags(n, 130, 70, 16, false));
    auto same = model_table("model_base.txt", step_lags(n, 130, 70, 16, false), model_header);
    expect_figures("agreement: the same response reads 0", agreement_arguments(base, same),
                   {{"rise_ns_settling", 51.2, 0.01}, {"rise_ns_model", 51.2, 0.01},
                    {"peak_ps_settling", 60, 0.01}, {"peak_ps_model", 60, 0.01},
                    {"final_ps_settling", 70, 0.01}, {"final_ps_model", 70, 0.01},
                    {"overshoot_ps_settling", 0, 0.01}, {"overshoot_ps_model", 0, 0.01},
                    {"rise_diff_pct", 0, 0.01}, {"peak_diff_pct", 0, 0.01}, {"agreement_pct", 0, 0.01}});

    // worst of the two parts, each the larger in turn, and the trough in either run
    auto slow = model_table("model_slow.txt", step_lags(n, 130, 70, 20, true), model_header);
    expect_figures("agreement: rise time 25% off, peak 10% off", agreement_arguments(base, slow),
                   {{"rise_ns_settling", 51.2, 0.01}, {"rise_ns_model", 64, 0.01},
                    {"peak_ps_settling", 60, 0.01}, {"peak_ps_model", 66, 0.01},
                    {"final_ps_settling", 70, 0.01}, {"final_ps_model", 70, 0.01},
                    {"overshoot_ps_settling", 0, 0.01}, {"overshoot_ps_model", 6, 0.01},
                    {"rise_diff_pct", 25, 0.01}, {"peak_diff_pct", 10, 0.01}, {"agreement_pct", 25, 0.01}});
    auto near = model_table("model_near.txt", step_lags(n, 130, 70, 16.8, true), model_header);
    expect_figures("agreement: rise time 5% off, peak 10% off", agreement_arguments(base, near),
                   {{"rise_ns_settling", 51.2, 0.01}, {"rise_ns_model", 53.76, 0.01},
                    {"peak_ps_settling", 60, 0.01}, {"peak_ps_model", 66, 0.01},
                    {"final_ps_settling", 70, 0.01}, {"final_ps_model", 70, 0.01},
                    {"overshoot_ps_settling", 0, 0.01}, {"overshoot_ps_model", 6, 0.01},
                    {"rise_diff_pct", 5, 0.01}, {"peak_diff_pct", 10, 0.01}, {"agreement_pct", 10, 0.01}});
    std::string trough = settling_table("step_trough.txt", step_lags(n, 130, 70, 16, true));
    expect_figures("agreement: trough in the settling run", agreement_arguments(trough, same),
                   {{"rise_ns_settling", 51.2, 0.01}, {"rise_ns_model", 51.2, 0.01},
                    {"peak_ps_settling", 66, 0.01}, {"peak_ps_model", 60, 0.01},
                    {"final_ps_settling", 70, 0.01}, {"final_ps_model", 70, 0.01},
                    {"overshoot_ps_settling", 6, 0.01}, {"overshoot_ps_model", 0, 0.01},
                    {"rise_diff_pct", 0, 0.01}, {"peak_diff_pct", 100.0 / 11, 0.01},
                    {"agreement_pct", 100.0 / 11, 0.01}});

    // a single cycle 1.5 ps beyond the tail sets neither the peak nor the final value
    std::vector<double> glitch = step_lags(n, 130, 70, 16, false);
    glitch[40] = 68.5;
    std::string spike = settling_table("step_glitch.txt", glitch);
    expect_figures("agreement: one-cycle glitch in the tail", agreement_arguments(spike, same),
                   {{"rise_ns_settling", 51.2, 0.01}, {"rise_ns_model", 51.2, 0.01},
                    {"peak_ps_settling", 60, 0.01}, {"peak_ps_model", 60, 0.01},
                    {"final_ps_settling", 70, 0.01}, {"final_ps_model", 70, 0.01},
                    {"overshoot_ps_settling", 0, 0.01}, {"overshoot_ps_model", 0, 0.01},
                    {"rise_diff_pct", 0, 0.01}, {"peak_diff_pct", 0, 0.01}, {"agreement_pct", 0, 0.01}});

    // FB moving later, against a model twice as fast
    std::string rising = settling_table("step_rising.txt", step_lags(n, 10, 70, 16, false));
    auto fast = model_table("model_fast.txt", step_lags(n, 10, 70, 8, false), model_header);
    expect_figures("agreement: lag rising, model twice as fast", agreement_arguments(rising, fast),
                   {{"rise_ns_settling", 51.2, 0.01}, {"rise_ns_model", 25.6, 0.01},
                    {"peak_ps_settling", 60, 0.01}, {"peak_ps_model", 60, 0.01},
                    {"final_ps_settling", 70, 0.01}, {"final_ps_model", 70, 0.01},
                    {"overshoot_ps_settling", 0, 0.01}, {"overshoot_ps_model", 0, 0.01},
                    {"rise_diff_pct", 50, 0.01}, {"peak_diff_pct", 0, 0.01}, {"agreement_pct", 50, 0.01}});

    // missing and garbled inputs
    fs::path missing = scratch / "no_such_model.txt";
    fs::remove(missing);
    expect_failure("agreement: missing model table", agreement_arguments(base, missing.string()), "cannot open");
    expect_failure("agreement: model table without lag",
                   agreement_arguments(base, model_table("model_no_lag.txt", step_lags(n, 130, 70, 16, false),
                                                         "cycle ref_edge delay fine")),
                   "no column lag");
    expect_failure("agreement: model lag not a number",
                   agreement_arguments(base, model_table("model_text.txt", step_lags(n, 130, 70, 16, false),
                                                         model_header, "71ps")),
                   "'71ps'");
    expect_failure("agreement: model one cycle short",
                   agreement_arguments(base, model_table("model_short.txt", step_lags(n - 1, 130, 70, 16, false),
                                                         model_header)),
                   "holds 59 cycles, the settling run 60");
    std::string flat = settling_table("step_flat.txt", step_lags(n, 70, 70, 16, false));
    expect_failure("agreement: no step", agreement_arguments(flat, same), "moves by less than 1 ps");
    expect_failure("agreement: FB edge missing",
                   agreement_arguments(settling_table("step_gap.txt", step_lags(n, 130, 70, 16, false), 20), same),
                   "no FB edge within half a period");
    expect_failure("agreement: more held cycles than the record", agreement_arguments(base, same, 58),
                   "too few for 58 held cycles");
}

// garbled and missing inputs

void test_inputs()
{
    std::vector<std::string> phase = {"phase", "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7", "--cycles", "3"};
    auto with = [&](const std::string& path) {
        std::vector<std::string> arguments = phase;
        arguments.push_back(path);
        return arguments;
    };

    expect_figures("inputs: small clean table", with(case_file("clocks.txt")),
                   {{"phase_pp_ps", 0, 0.01}, {"phase_mean_ps", 30, 0.01}});

    fs::path missing = scratch / "no_such_file.txt";
    fs::remove(missing);
    expect_failure("inputs: missing file", with(missing.string()), "cannot open");

    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"empty.txt", "empty file"},
        {"header_only.txt", "no data rows"},
        {"no_header.txt", "not a header"},
        {"truncated_row.txt", "line 11 has 2 fields"},
        {"extra_field.txt", "line 11 has 4 fields"},
        {"non_numeric.txt", "'0.7V'"},
        {"nan_field.txt", "'nan'"},
        {"missing_column.txt", "no column v(fb)"},
        {"time_backwards.txt", "does not increase"},
        {"repeated_time.txt", "appears more than once"},
        {"split_table.txt", "blank line"},
        {"expression_header.txt", "has 2 fields, the header has 4"},
    };
    for (const auto& [name, message] : garbled)
        expect_failure("inputs: " + name, with(case_file(name)), message);

    expect_failure("usage: unknown subcommand", {"wander", case_file("clocks.txt")}, "unknown subcommand");
    std::vector<std::string> no_cycles(phase.begin(), phase.end() - 2);
    no_cycles.push_back(case_file("clocks.txt"));
    expect_failure("usage: missing --cycles", no_cycles, "needs --cycles");
    std::vector<std::string> bad_cycles = with(case_file("clocks.txt"));
    bad_cycles[8] = "2.5";
    expect_failure("usage: fractional --cycles", bad_cycles, "whole number");
}

// a real wrdata file from the simulator on the path

void test_ngspice()
{
    fs::path deck = fs::absolute(case_file("wrdata.cir"));
    fs::path data = scratch / "wrdata.txt";
    fs::remove(data);
    std::string command = "cd " + quote(scratch.string()) + " && ngspice -b " + quote(deck.string())
                          + " > ngspice.log 2>&1";
    int status = std::system(command.c_str());
    if (status != 0 || !fs::exists(data))
        return report("ngspice: wrdata run", "ngspice failed or wrote no table, see " + (scratch / "ngspice.log").string());
    report("ngspice: wrdata run", "");

    std::string path = data.string();
    expect_figures("ngspice: frequency",
                   {"frequency", "--ref", "v(ref)", "--out", "v(out)", "--vdd", "0.7", "--cycles", "10", "--ratio",
                    "16", path},
                   {{"freq_error_ppm", 0, 0.1}, {"out_ghz", 4, 1e-6}});
    expect_figures("ngspice: phase",
                   {"phase", "--ref", "v(ref)", "--fb", "v(fb)", "--vdd", "0.7", "--cycles", "10", path},
                   {{"phase_pp_ps", 0, 0.01}, {"phase_mean_ps", 30, 0.01}});
    expect_figures("ngspice: duty",
                   {"duty", "--ref", "v(ref)", "--out", "v(out)", "--vdd", "0.7", "--cycles", "10", path},
                   {{"duty_pct", 40, 0.01}});
    expect_figures("ngspice: power",
                   {"power", "--supply", "i(vsup)", "--ref", "v(ref)", "--vdd", "0.7", "--cycles", "10", path},
                   {{"power_mw", 0.7, 1e-6}});
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: measure_test TOOL CASES SCRATCH\n";
        return 2;
    }
    tool = fs::absolute(argv[1]).string();
    cases = argv[2];
    scratch = argv[3];

    if (!fs::exists(tool))
        report("tool", "no tool at " + tool);
    fs::create_directories(scratch);

    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"phase", test_phase}, {"frequency", test_frequency}, {"power", test_power}, {"spur", test_spur},
        {"duty", test_duty},   {"dll", test_dll},             {"bands", test_bands}, {"tdc", test_tdc}, {"vernier", test_vernier},
        {"transfer", test_transfer}, {"jitter", test_jitter}, {"edgespur", test_edge_spur},
        {"agreement", test_agreement},
        {"inputs", test_inputs}, {"ngspice", test_ngspice},
    };
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& error) {
            report(name, error.what());
        }
    }

    std::cout << "measure: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
