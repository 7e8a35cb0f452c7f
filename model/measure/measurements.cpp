#include "measurements.hpp"

#include "edges.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace {

const double pi = std::acos(-1.0);

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

std::string picoseconds(double t)
{
    return number(t * 1e12) + " ps";
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, std::size_t i, double t)
{
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1]);
}

double mean(const std::vector<double>& values)
{
    double sum = 0;
    for (double v : values)
        sum += v;
    return sum / values.size();
}

}

Window last_cycles(const std::vector<double>& t_ref, int cycles)
{
    if (t_ref.size() < static_cast<std::size_t>(cycles) + 1)
        throw std::runtime_error("REF has " + std::to_string(t_ref.size()) + " rising edges, " + std::to_string(cycles)
                                 + " cycles need " + std::to_string(cycles + 1));
    return {t_ref[t_ref.size() - 1 - cycles], t_ref.back()};
}

// Each REF edge is paired with the FB edge nearest to it plus the circular mean phase, so the offsets never
// jump by a period, whether FB sits at REF or half a period away. REF edges within a period of either end of
// the record are left out because their partner may lie outside it.
PhaseError phase_error(const std::vector<double>& t_ref, const std::vector<double>& t_fb, double record_start,
                       double record_stop, int cycles)
{
    if (t_ref.size() < 2)
        throw std::runtime_error("REF has fewer than two rising edges");
    if (t_fb.empty())
        throw std::runtime_error("FB has no rising edges");
    double period = (t_ref.back() - t_ref.front()) / (t_ref.size() - 1);

    // window
    std::vector<double> window;
    for (double t : t_ref)
        if (t - period >= record_start && t + period <= record_stop)
            window.push_back(t);
    if (window.size() < static_cast<std::size_t>(cycles))
        throw std::runtime_error("REF has " + std::to_string(window.size())
                                 + " rising edges a period inside the record, fewer than " + std::to_string(cycles));
    window.erase(window.begin(), window.end() - cycles);

    // pairing centre
    double sum_cos = 0;
    double sum_sin = 0;
    for (double t : window) {
        double angle = 2 * pi * (nearest(t_fb, t) - t) / period;
        sum_cos += std::cos(angle);
        sum_sin += std::sin(angle);
    }
    double centre = period * std::atan2(sum_sin, sum_cos) / (2 * pi);

    // offsets
    std::vector<double> offsets;
    for (double t : window) {
        double target = t + centre;
        double t_fb_paired = nearest(t_fb, target);
        if (std::abs(t_fb_paired - target) > period / 2)
            throw std::runtime_error("no FB edge within half a period of the REF edge at " + picoseconds(t));
        offsets.push_back(t_fb_paired - t);
    }

    auto [low, high] = std::minmax_element(offsets.begin(), offsets.end());
    return {*high - *low, mean(offsets)};
}

OutputFrequency output_frequency(const std::vector<double>& t_ref, const std::vector<double>& t_out, int cycles,
                                 int ratio)
{
    Window window = last_cycles(t_ref, cycles);
    std::vector<double> edges = between(t_out, window.start, window.stop);
    if (edges.size() < 2)
        throw std::runtime_error("OUT has fewer than two rising edges in the last " + std::to_string(cycles)
                                 + " REF cycles");

    double f_ref = cycles / (window.stop - window.start);
    double f_out = (edges.size() - 1) / (edges.back() - edges.front());
    return {(f_out / (ratio * f_ref) - 1) * 1e6, f_out};
}

double supply_power(const std::vector<double>& time, const std::vector<double>& current, double vdd, Window window)
{
    if (window.start < time.front() || window.stop > time.back())
        throw std::runtime_error("power window lies outside the record");

    // trapezoids on the simulator grid
    double charge = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double a = std::max(time[i - 1], window.start);
        double b = std::min(time[i], window.stop);
        if (b <= a)
            continue;
        charge += (b - a) * (interpolate(time, current, i, a) + interpolate(time, current, i, b)) / 2;
    }
    return -vdd * charge / (window.stop - window.start);
}

// The output is resampled at 256 points per nominal output period, so the window holds ratio x cycles whole
// periods and harmonics of the edges alias only onto multiples of the carrier bin.
double reference_spur(const std::vector<double>& time, const std::vector<double>& out, Window window, int cycles,
                      int ratio)
{
    if (cycles > 256)
        throw std::runtime_error("spur takes at most 256 cycles, to bound the DFT");
    const long long samples_per_period = 256;
    const long long samples = samples_per_period * ratio * cycles;
    const long long carrier = static_cast<long long>(ratio) * cycles;

    // even resampling
    std::vector<double> x(samples);
    std::size_t i = 1;
    for (long long m = 0; m < samples; ++m) {
        double t = window.start + (window.stop - window.start) * m / samples;
        while (i + 1 < time.size() && time[i] < t)
            ++i;
        if (t < time[i - 1] || t > time[i])
            throw std::runtime_error("spur window lies outside the record");
        x[m] = interpolate(time, out, i, t);
    }

    // single bins
    std::vector<std::complex<double>> twiddle(samples);
    for (long long m = 0; m < samples; ++m)
        twiddle[m] = std::polar(1.0, -2 * pi * m / samples);
    auto magnitude = [&](long long bin) {
        std::complex<double> sum = 0;
        for (long long m = 0; m < samples; ++m)
            sum += x[m] * twiddle[(bin * m) % samples];
        return std::abs(sum);
    };

    // carrier check
    std::vector<double> near(2 * cycles + 1);
    for (long long offset = -cycles; offset <= cycles; ++offset)
        near[offset + cycles] = magnitude(carrier + offset);
    double carrier_magnitude = near[cycles];
    for (long long offset = -cycles; offset <= cycles; ++offset)
        if (offset != 0 && near[offset + cycles] >= carrier_magnitude)
            throw std::runtime_error("bin " + std::to_string(carrier + offset) + " exceeds the carrier bin "
                                     + std::to_string(carrier) + ", so OUT is not locked at the given ratio");

    double spur = std::max(near.front(), near.back());
    return 20 * std::log10(spur / carrier_magnitude);
}

double duty_cycle(const std::vector<double>& t_rise, const std::vector<double>& t_fall, Window window)
{
    std::vector<double> rising = between(t_rise, window.start, window.stop);
    if (rising.size() < 2)
        throw std::runtime_error("OUT has fewer than two rising edges in the window");

    double high = 0;
    double period = 0;
    for (std::size_t i = 1; i < rising.size(); ++i) {
        auto fall = std::upper_bound(t_fall.begin(), t_fall.end(), rising[i - 1]);
        if (fall == t_fall.end() || *fall >= rising[i])
            throw std::runtime_error("OUT has no falling edge after the rising edge at " + picoseconds(rising[i - 1]));
        high += *fall - rising[i - 1];
        period += rising[i] - rising[i - 1];
    }
    return high / period;
}

// Every DLY edge is paired with the nearest CLK edge, so a locked line reads its static error about zero and
// the figure does not jump by a period when DLY straddles CLK.
DllError dll_error(const std::vector<double>& t_clk, const std::vector<double>& t_dly, int cycles, double window)
{
    if (t_clk.size() < 2)
        throw std::runtime_error("CLK has fewer than two rising edges");

    struct Pair {
        double t_clk;
        double error;
    };
    std::vector<Pair> pairs;
    for (double t : t_dly) {
        if (t < t_clk.front() || t > t_clk.back())
            continue;
        double t_clk_paired = nearest(t_clk, t);
        pairs.push_back({t_clk_paired, t - t_clk_paired});
    }
    if (pairs.size() < static_cast<std::size_t>(cycles))
        throw std::runtime_error("DLY has " + std::to_string(pairs.size()) + " rising edges within the CLK edges, fewer than "
                                 + std::to_string(cycles));

    double sum = 0;
    for (auto pair = pairs.end() - cycles; pair != pairs.end(); ++pair)
        sum += pair->error;

    // last entry into the window
    std::size_t first_locked = pairs.size();
    while (first_locked > 0 && std::abs(pairs[first_locked - 1].error) <= window)
        --first_locked;
    if (first_locked == pairs.size())
        throw std::runtime_error("not locked: the last DLY edge is " + picoseconds(pairs.back().error)
                                 + " from CLK, outside the window");

    return {sum / cycles, pairs[first_locked].t_clk};
}

BandCoverage band_coverage(const std::vector<double>& band, const std::vector<double>& fine,
                           const std::vector<double>& freq)
{
    struct Span {
        double at_min = NAN;
        double at_max = NAN;
    };
    const int fine_min = 0;
    const int fine_max = 127;

    // rows by band
    std::map<int, Span> spans;
    for (std::size_t row = 0; row < band.size(); ++row) {
        std::string where = "data row " + std::to_string(row + 1);
        if (band[row] != std::round(band[row]) || fine[row] != std::round(fine[row]))
            throw std::runtime_error(where + ": band and fine must be integers");
        if (freq[row] <= 0)
            throw std::runtime_error(where + ": frequency must be positive");
        Span& span = spans[static_cast<int>(band[row])];
        double* slot = fine[row] == fine_min ? &span.at_min : fine[row] == fine_max ? &span.at_max : nullptr;
        if (!slot)
            throw std::runtime_error(where + ": fine code " + number(fine[row]) + " is neither 0 nor 127");
        if (!std::isnan(*slot))
            throw std::runtime_error(where + ": band " + std::to_string(static_cast<int>(band[row]))
                                     + " has this fine code twice");
        *slot = freq[row];
    }
    if (spans.size() < 2)
        throw std::runtime_error("fewer than two bands");
    for (const auto& [code, span] : spans)
        if (std::isnan(span.at_min) || std::isnan(span.at_max))
            throw std::runtime_error("band " + std::to_string(code) + " lacks a row at fine 0 or 127");
    if (spans.rbegin()->first - spans.begin()->first + 1 != static_cast<int>(spans.size()))
        throw std::runtime_error("band codes are not contiguous");

    BandCoverage coverage{INFINITY, -INFINITY, INFINITY, 0};
    const Span* previous = nullptr;
    for (const auto& [code, span] : spans) {
        double low = std::min(span.at_min, span.at_max);
        double high = std::max(span.at_min, span.at_max);
        coverage.f_min = std::min(coverage.f_min, low);
        coverage.f_max = std::max(coverage.f_max, high);

        if (previous) {
            double previous_low = std::min(previous->at_min, previous->at_max);
            double previous_high = std::max(previous->at_min, previous->at_max);
            double wider = std::max(high - low, previous_high - previous_low);
            if (wider <= 0)
                throw std::runtime_error("bands " + std::to_string(code - 1) + " and " + std::to_string(code)
                                         + " both have no fine range");
            double overlap = std::min(high, previous_high) - std::max(low, previous_low);
            coverage.overlap_min = std::min(coverage.overlap_min, overlap / wider);
            coverage.band_step_max = std::max({coverage.band_step_max, std::abs(span.at_min - previous->at_min),
                                               std::abs(span.at_max - previous->at_max)});
        }
        previous = &span;
    }
    return coverage;
}

// A transition is placed by counting the rows where its bit is off, which equals the crossing on a clean
// ramp and stays within a row of it when a bubble or a metastable capture flips the bit once more.
// slope of the transition times against the stage index
double least_squares_step(const std::array<double, tdc_bits>& t)
{
    const double k_mean = (tdc_bits - 1) / 2.0;
    double t_mean = 0;
    for (double t_k : t)
        t_mean += t_k / tdc_bits;
    double covariance = 0;
    double variance = 0;
    for (int k = 0; k < tdc_bits; ++k) {
        covariance += (k - k_mean) * (t[k] - t_mean);
        variance += (k - k_mean) * (k - k_mean);
    }
    return covariance / variance;
}

TdcTransfer tdc_transfer(const std::vector<double>& dt, const std::array<std::vector<double>, tdc_bits>& code,
                         double threshold)
{
    std::size_t rows = dt.size();
    TdcTransfer transfer{};

    // bubbles
    for (std::size_t row = 0; row < rows; ++row)
        for (int k = 0; k + 1 < tdc_bits; ++k)
            if (code[k][row] <= threshold && code[k + 1][row] > threshold) {
                ++transfer.bubbles;
                break;
            }

    // transitions
    std::array<double, tdc_bits> t{};
    for (int k = 0; k < tdc_bits; ++k) {
        std::size_t off = std::count_if(code[k].begin(), code[k].end(), [&](double v) { return v <= threshold; });
        if (off == 0 || off == rows)
            throw std::runtime_error("code" + std::to_string(k) + " does not turn on within the dt sweep");
        t[k] = (dt[off - 1] + dt[off]) / 2;
    }

    transfer.step = least_squares_step(t);
    transfer.offset = t[0];

    // end-point line
    double lsb = (t[tdc_bits - 1] - t[0]) / (tdc_bits - 1);
    if (lsb <= 0)
        throw std::runtime_error("transitions do not increase from code0 to code" + std::to_string(tdc_bits - 1));
    for (int k = 0; k < tdc_bits; ++k)
        transfer.inl = std::max(transfer.inl, std::abs(t[k] - (t[0] + k * lsb)) / lsb);
    for (int k = 0; k + 1 < tdc_bits; ++k)
        transfer.dnl = std::max(transfer.dnl, std::abs((t[k + 1] - t[k]) / lsb - 1));
    return transfer;
}

VernierStep vernier_step(const std::vector<double>& stage, const std::vector<double>& slow,
                         const std::vector<double>& fast)
{
    if (stage.size() != tdc_bits)
        throw std::runtime_error("expected " + std::to_string(tdc_bits) + " stages, found " +
                                 std::to_string(stage.size()));
    for (int k = 0; k < tdc_bits; ++k) {
        if (stage[k] != k + 1)
            throw std::runtime_error("stage " + std::to_string(k + 1) + " is missing or out of order");
        if (k > 0 && (slow[k] <= slow[k - 1] || fast[k] <= fast[k - 1]))
            throw std::runtime_error("tap times do not increase at stage " + std::to_string(k + 1));
    }

    // stage k decides at dt = slow_k - fast_k plus the arbiter offset, which is common to every stage
    std::array<double, tdc_bits> t{};
    for (int k = 0; k < tdc_bits; ++k)
        t[k] = slow[k] - fast[k];

    VernierStep result{least_squares_step(t), 0};
    if (result.step <= 0)
        throw std::runtime_error("the slow chain does not gain on the fast chain");

    double lsb = (t[tdc_bits - 1] - t[0]) / (tdc_bits - 1);
    for (int k = 0; k + 1 < tdc_bits; ++k)
        result.dnl = std::max(result.dnl, std::abs((t[k + 1] - t[k]) / lsb - 1));
    return result;
}

namespace {

struct Tone {
    std::complex<double> amplitude;
    double residual_rms;
};

// least squares of x against cos, sin, an offset and a slope, so slow drift leaves the tone alone
Tone fit_tone(const std::vector<double>& t, const std::vector<double>& x, std::size_t begin, std::size_t end,
              double omega)
{
    double t_mid = (t[begin] + t[end - 1]) / 2;
    double t_half = std::max((t[end - 1] - t[begin]) / 2, 1e-300);
    auto basis = [&](std::size_t i) {
        double u = t[i] - t_mid;
        return std::array<double, 4>{std::cos(omega * t[i]), std::sin(omega * t[i]), 1.0, u / t_half};
    };

    std::array<std::array<double, 5>, 4> system{};
    for (std::size_t i = begin; i < end; ++i) {
        std::array<double, 4> b = basis(i);
        for (int row = 0; row < 4; ++row) {
            for (int column = 0; column < 4; ++column)
                system[row][column] += b[row] * b[column];
            system[row][4] += b[row] * x[i];
        }
    }

    // gaussian elimination with partial pivoting
    for (int column = 0; column < 4; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 4; ++row)
            if (std::abs(system[row][column]) > std::abs(system[pivot][column]))
                pivot = row;
        std::swap(system[column], system[pivot]);
        if (std::abs(system[column][column]) < 1e-12 * (end - begin))
            throw std::runtime_error("tone fit is singular (too few points or too few periods)");
        for (int row = 0; row < 4; ++row) {
            if (row == column)
                continue;
            double factor = system[row][column] / system[column][column];
            for (int k = column; k < 5; ++k)
                system[row][k] -= factor * system[column][k];
        }
    }
    std::array<double, 4> c{};
    for (int row = 0; row < 4; ++row)
        c[row] = system[row][4] / system[row][row];

    double square = 0;
    for (std::size_t i = begin; i < end; ++i) {
        std::array<double, 4> b = basis(i);
        double residual = x[i] - (c[0] * b[0] + c[1] * b[1] + c[2] * b[2] + c[3] * b[3]);
        square += residual * residual;
    }
    return {{c[0], -c[1]}, std::sqrt(square / (end - begin))};
}

void fft(std::vector<std::complex<double>>& a)
{
    std::size_t n = a.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(a[i], a[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> root = std::polar(1.0, -2 * pi / length);
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = a[start + k];
                std::complex<double> odd = a[start + k + length / 2] * w;
                a[start + k] = even + odd;
                a[start + k + length / 2] = even - odd;
                w *= root;
            }
        }
    }
}

}

std::complex<double> SampledLoop::response(double f) const
{
    std::complex<double> z = std::polar(1.0, 2 * pi * f * t_ref);
    std::complex<double> open = (alpha + beta * z / (z - 1.0)) / (z * (z - 1.0));
    return open / (1.0 + open);
}

namespace {

struct TonePoint {
    double f;
    std::complex<double> h;
};

// The open loop y = L z (z - 1) = alpha + beta z / (z - 1) is linear in both gains, so each pass is a weighted
// linear least squares. A tone's weight |dH/dy| = |(1 - H)^2 / (z (z - 1))| turns the error in y into the error
// in H, and every pass after the first takes H from the fit before it, so the fit converges on the least
// squares of H itself.
SampledLoop fit_sampled_loop(const std::vector<TonePoint>& points, double t_ref)
{
    SampledLoop loop{0, 0, t_ref};
    for (int pass = 0; pass < 4; ++pass) {
        std::array<double, 5> sum{};
        for (const TonePoint& point : points) {
            std::complex<double> z = std::polar(1.0, 2 * pi * point.f * t_ref);
            std::complex<double> y = point.h / (1.0 - point.h) * z * (z - 1.0);
            std::complex<double> c = z / (z - 1.0);
            std::complex<double> h = pass == 0 ? point.h : loop.response(point.f);
            double w = std::norm((1.0 - h) * (1.0 - h) / (z * (z - 1.0)));
            sum[0] += w;
            sum[1] += w * c.real();
            sum[2] += w * std::norm(c);
            sum[3] += w * y.real();
            sum[4] += w * (y * std::conj(c)).real();
        }
        double det = sum[0] * sum[2] - sum[1] * sum[1];
        loop.alpha = (sum[3] * sum[2] - sum[4] * sum[1]) / det;
        loop.beta = (sum[0] * sum[4] - sum[1] * sum[3]) / det;
        if (!std::isfinite(loop.alpha) || !std::isfinite(loop.beta))
            throw std::runtime_error("the tones give no sampled-loop fit");
    }
    return loop;
}

}

// Each run of rows with one f_mod is a tone, sampled once a REF cycle at the REF edges. The gain of the lowest
// tone must be near one and in phase, so an output record of the wrong sign or scale fails rather than giving a
// bandwidth. Bandwidth and peaking come from the sampled loop fitted to every tone, because a single tone's
// gain carries the loop's noise.
LoopTransfer loop_transfer(const std::vector<double>& time, const std::vector<double>& f_mod,
                           const std::vector<double>& x_ref, const std::vector<double>& x_out)
{
    std::vector<TonePoint> points;
    std::set<double> seen;
    double t_ref = NAN;

    // tones
    std::size_t begin = 0;
    while (begin < time.size()) {
        double f = f_mod[begin];
        std::size_t end = begin;
        while (end < time.size() && f_mod[end] == f)
            ++end;
        if (!(f > 0))
            throw std::runtime_error("f_mod " + number(f) + " is not a positive frequency");
        if (!seen.insert(f).second)
            throw std::runtime_error("tone " + number(f) + " Hz appears in two separate runs of rows");
        if (end - begin < 16 || (time[end - 1] - time[begin]) * f < 2)
            throw std::runtime_error("tone " + number(f) + " Hz spans fewer than two periods or 16 rows");
        if (std::isnan(t_ref))
            t_ref = (time[end - 1] - time[begin]) / (end - begin - 1);
        for (std::size_t i = begin + 1; i < end; ++i)
            if (std::abs(time[i] - time[i - 1] - t_ref) > 1e-6 * t_ref)
                throw std::runtime_error("the rows of tone " + number(f) + " Hz are not one REF period of "
                                         + number(t_ref) + " s apart");

        double omega = 2 * pi * f;
        Tone ref = fit_tone(time, x_ref, begin, end, omega);
        Tone out = fit_tone(time, x_out, begin, end, omega);
        if (!(std::abs(ref.amplitude) > 0) || ref.residual_rms > 0.1 * std::abs(ref.amplitude))
            throw std::runtime_error("x_ref holds no clean tone at " + number(f) + " Hz");
        points.push_back({f, out.amplitude / ref.amplitude});
        begin = end;
    }
    if (points.size() < 3)
        throw std::runtime_error("fewer than three tones");
    std::sort(points.begin(), points.end(), [](const TonePoint& a, const TonePoint& b) { return a.f < b.f; });
    if (points.back().f >= 0.5 / t_ref)
        throw std::runtime_error("tone " + number(points.back().f) + " Hz lies above half the sampling rate");

    // lowest tone in phase
    const TonePoint& lowest = points.front();
    double gain = std::abs(lowest.h);
    double phase_deg = std::arg(lowest.h) * 180 / pi;
    if (gain < 0.8 || gain > 1.25 || std::abs(phase_deg) > 45)
        throw std::runtime_error("the output does not follow the reference at " + number(lowest.f) + " Hz (gain "
                                 + number(gain) + ", phase " + number(phase_deg) + " deg)");

    LoopTransfer transfer{NAN, -INFINITY, fit_sampled_loop(points, t_ref), 0, -INFINITY,
                          static_cast<int>(points.size())};
    const SampledLoop& loop = transfer.loop;

    // Jury's test on z^3 - 2 z^2 + (1 + alpha + beta) z - alpha
    if (!(loop.beta > 0 && loop.beta < loop.alpha * (1 - loop.alpha)))
        throw std::runtime_error("the fitted loop (alpha " + number(loop.alpha) + ", beta " + number(loop.beta)
                                 + ") is not stable");
    for (const TonePoint& point : points) {
        transfer.fit_error += std::norm(point.h - loop.response(point.f)) / points.size();
        transfer.tone_peaking_db = std::max(transfer.tone_peaking_db, 20 * std::log10(std::abs(point.h)));
    }
    transfer.fit_error = std::sqrt(transfer.fit_error);
    if (transfer.fit_error > 0.05)
        throw std::runtime_error("the tones lie " + number(transfer.fit_error)
                                 + " rms from the fitted sampled loop, more than 0.05");

    // -3 dB point and peak of the fitted response, on a grid of 0.1% steps refined by bisection
    auto db = [&](double f) { return 20 * std::log10(std::abs(loop.response(f))); };
    const double corner = -10 * std::log10(2.0);
    double f = lowest.f / 10;
    for (; f < 0.5 / t_ref && db(f) >= corner; f *= 1.001)
        transfer.peaking_db = std::max(transfer.peaking_db, db(f));
    if (!(f <= points.back().f))
        throw std::runtime_error("the transfer stays above -3 dB up to " + number(points.back().f) + " Hz");
    double low = f / 1.001;
    double high = f;
    for (int i = 0; i < 40; ++i) {
        double middle = std::sqrt(low * high);
        (db(middle) >= corner ? low : high) = middle;
    }
    transfer.bandwidth = low;
    return transfer;
}

// Welch average of Hann-windowed, detrended segments of a power-of-two length that resolves f_low,
// overlapped by half.
double integrated_jitter(const std::vector<double>& time, const std::vector<double>& x, double f_low, double f_high)
{
    std::size_t n = time.size();
    if (n < 2)
        throw std::runtime_error("fewer than two samples");
    double dt = (time.back() - time.front()) / (n - 1);
    for (std::size_t i = 1; i < n; ++i)
        if (std::abs(time[i] - time[i - 1] - dt) > 1e-6 * dt)
            throw std::runtime_error("samples are not evenly spaced at data row " + std::to_string(i + 1));
    double fs = 1 / dt;
    if (!(f_low > 0) || !(f_high > f_low) || f_high >= fs / 2)
        throw std::runtime_error("band " + number(f_low) + " to " + number(f_high) + " Hz does not fit below "
                                 + number(fs / 2) + " Hz");

    std::size_t length = 1;
    while (length < fs / f_low)
        length <<= 1;
    std::size_t hop = length / 2;
    std::size_t segments = n >= length ? (n - length) / hop + 1 : 0;
    if (segments < 3)
        throw std::runtime_error("the record holds " + std::to_string(n) + " samples, fewer than three "
                                 "overlapped segments of " + std::to_string(length));

    std::vector<double> window(length);
    double window_energy = 0;
    for (std::size_t i = 0; i < length; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * i / length);
        window_energy += window[i] * window[i];
    }

    std::vector<double> psd(length / 2, 0.0);
    std::vector<std::complex<double>> buffer(length);
    for (std::size_t segment = 0; segment < segments; ++segment) {
        std::size_t start = segment * hop;

        // linear detrend
        double i_mean = (length - 1) / 2.0;
        double x_mean = 0;
        for (std::size_t i = 0; i < length; ++i)
            x_mean += x[start + i] / length;
        double covariance = 0;
        double variance = 0;
        for (std::size_t i = 0; i < length; ++i) {
            covariance += (i - i_mean) * (x[start + i] - x_mean);
            variance += (i - i_mean) * (i - i_mean);
        }
        double slope = covariance / variance;

        for (std::size_t i = 0; i < length; ++i)
            buffer[i] = window[i] * (x[start + i] - x_mean - slope * (i - i_mean));
        fft(buffer);
        for (std::size_t k = 1; k < length / 2; ++k)
            psd[k] += 2 * std::norm(buffer[k]) / (fs * window_energy) / segments;
    }

    double bin = fs / length;
    double variance = 0;
    for (std::size_t k = 1; k < length / 2; ++k)
        if (k * bin >= f_low && k * bin <= f_high)
            variance += psd[k] * bin;
    return std::sqrt(variance);
}

// Edge times are fitted with a straight line and a tone at the reference frequency, which is one cycle in
// every ratio edges. A phase modulation of beta radians gives sidebands of beta / 2 against the carrier.
double edge_spur(const std::vector<double>& t_edge, int ratio)
{
    if (ratio < 2)
        throw std::runtime_error("ratio must be at least 2");
    std::size_t cycles = t_edge.size() / ratio;
    if (cycles < 2)
        throw std::runtime_error(std::to_string(t_edge.size()) + " edges hold fewer than two reference cycles");
    std::size_t n = cycles * ratio;
    for (std::size_t i = 1; i < n; ++i)
        if (!(t_edge[i] > t_edge[i - 1]))
            throw std::runtime_error("edge times do not increase at edge " + std::to_string(i + 1));

    std::vector<double> index(n);
    for (std::size_t i = 0; i < n; ++i)
        index[i] = static_cast<double>(i);
    Tone tone = fit_tone(index, t_edge, 0, n, 2 * pi / ratio);
    double f_out = (n - 1) / (t_edge[n - 1] - t_edge[0]);
    double beta = 2 * pi * f_out * std::abs(tone.amplitude);
    return 20 * std::log10(beta / 2);
}

// REF to FB time of every REF edge, paired with the nearest FB edge. The record may end before the partner
// of a REF edge in its last half period, and that edge ends the list.
std::vector<double> cycle_lags(const std::vector<double>& t_ref, const std::vector<double>& t_fb, double record_stop)
{
    if (t_ref.size() < 2)
        throw std::runtime_error("REF has fewer than two rising edges");
    double period = (t_ref.back() - t_ref.front()) / (t_ref.size() - 1);
    std::vector<double> lags;
    for (double t : t_ref) {
        double lag = nearest(t_fb, t) - t;
        if (std::abs(lag) < period / 2)
            lags.push_back(lag);
        else if (t + period / 2 > record_stop)
            break;
        else
            throw std::runtime_error("no FB edge within half a period of the REF edge at " + picoseconds(t));
    }
    return lags;
}

// The lag passes through a three-cycle median first. Near lock the TDC reads the same count every cycle and
// the fine modulator moves one code now and then, which moves FB by about one fine step's phase for a single
// cycle in the settling run, so a single cycle must not set the peak or a crossing. The final value is the
// mean of the last held cycles, and the peak is the largest move from the start in the direction of the step.
StepResponse step_response(const std::vector<double>& t_ref, const std::vector<double>& lag, int held)
{
    std::size_t n = lag.size();
    if (t_ref.size() != n)
        throw std::runtime_error("the REF edges and the lags differ in number");
    if (held < 2 || n < static_cast<std::size_t>(held) + 3)
        throw std::runtime_error("the step record has " + std::to_string(n) + " cycles, too few for "
                                 + std::to_string(held) + " held cycles after the step");
    for (std::size_t k = 1; k < n; ++k)
        if (!(t_ref[k] > t_ref[k - 1]))
            throw std::runtime_error("the REF edges of the step record do not increase");

    std::vector<double> smooth(lag);
    for (std::size_t k = 1; k + 1 < n; ++k) {
        std::array<double, 3> three = {lag[k - 1], lag[k], lag[k + 1]};
        std::sort(three.begin(), three.end());
        smooth[k] = three[1];
    }

    StepResponse response{};
    response.start = lag.front();
    response.final = mean(std::vector<double>(smooth.end() - held, smooth.end()));
    double move = response.final - response.start;
    if (std::abs(move) < 1e-12)
        throw std::runtime_error("the lag moves by less than 1 ps from its start");
    double direction = move > 0 ? 1 : -1;

    // first crossing of a fraction of the move, between cycles
    auto crossing = [&](double fraction) {
        double level = response.start + fraction * move;
        for (std::size_t k = 1; k < n; ++k)
            if (direction * (smooth[k] - level) >= 0)
                return interpolate(smooth, t_ref, k, level);
        throw std::runtime_error("the lag never crosses " + number(100 * fraction) + "% of its move");
    };
    response.rise_time = crossing(0.9) - crossing(0.1);

    response.peak = 0;
    for (double value : smooth)
        response.peak = std::max(response.peak, direction * (value - response.start));
    return response;
}

Agreement agreement(const StepResponse& model, const StepResponse& reference)
{
    if (!(reference.rise_time > 0) || !(reference.peak > 0))
        throw std::runtime_error("the reference run has no rise time or peak to compare with");
    Agreement result{};
    result.rise_pct = 100 * std::abs(model.rise_time - reference.rise_time) / reference.rise_time;
    result.peak_pct = 100 * std::abs(model.peak - reference.peak) / reference.peak;
    result.worst_pct = std::max(result.rise_pct, result.peak_pct);
    return result;
}
