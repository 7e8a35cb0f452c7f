#include "runs.hpp"

#include "measure/measurements.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>

namespace {

const double pi = std::acos(-1.0);

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// output time error against an ideal clock at ratio times f_ref, sampled on the REF grid
struct PhaseRecord {
    Loop& loop;
    double f_out;
    double t0;
    double phase0;

    PhaseRecord(Loop& loop, int ratio)
        : loop(loop), f_out(ratio / loop.t_ref()), t0(loop.time()), phase0(loop.output_phase(loop.time()))
    {
    }

    double x(double t) const { return -(loop.output_phase(t) - phase0 - f_out * (t - t0)) / f_out; }
};

Setup noisy(std::uint64_t seed)
{
    Setup setup;
    setup.seed = seed;
    return setup;
}

Start locked_start(Loop& loop, int ratio)
{
    Start start = cold_start(loop, ratio);
    if (!start.locked)
        throw std::runtime_error("no lock at ratio " + std::to_string(ratio) + " (flags " + flag_names(start.flags)
                                 + ", state " + std::to_string(start.state) + ")");
    return start;
}

}

std::string flag_names(std::uint32_t flags)
{
    const std::pair<std::uint32_t, const char*> all[] = {{reg::dll_fail, "dll_fail"}, {reg::search_fail, "search_fail"},
                                                         {reg::cal_fail, "cal_fail"}, {reg::acq_fail, "acq_fail"},
                                                         {reg::lol, "lol"}};
    std::string names;
    for (const auto& [mask, name] : all)
        if (flags & mask)
            names += std::string(names.empty() ? "" : ",") + name;
    return names.empty() ? "none" : names;
}

double frequency_error_ppm(Loop& loop, int ratio, int cycles)
{
    double t1 = loop.time();
    double phase1 = loop.output_phase(t1);
    loop.cycles(cycles);
    double t2 = loop.time();
    double f = (loop.output_phase(t2) - phase1) / (t2 - t1);
    return (f * loop.t_ref() / ratio - 1) * 1e6;
}

// From the release of rst_n to the locked output, with a ratio write first where the ratio is not the
// reset value. The state is read every 64 cycles so that a failed sequence ends the run early.
Start cold_start(Loop& loop, int ratio, int max_cycles, std::vector<ColdStep>* trace)
{
    Start start;
    loop.reset(8);
    double t0 = loop.time();

    // Each edge is read 7/8 of a REF period after it, when a locked line's capture is done. A sampler
    // rather than the loop below is used, so that the cycles of the ratio write are seen too.
    std::vector<Interval> intervals;
    if (trace) {
        double delay = 0.875 * loop.t_ref();
        loop.interval_record = &intervals;
        loop.sample_every(loop.t_ref(), [&, delay](double t) {
            int code = intervals.empty() ? -1 : intervals.back().ones;
            trace->push_back({t - delay - t0, loop.state(), loop.band(), loop.fine(), code, loop.locked()});
        }, t0 + delay);
    }

    if (ratio != 16)
        loop.write(reg::ctrl, reg::ratio_field(ratio) | reg::ctrl_enables);

    for (int cycle = 0; cycle < max_cycles && !loop.locked(); ++cycle) {
        loop.cycle();
        if (cycle % 64 == 63 && reg::state(loop.read(reg::status)) == reg::state_failed)
            break;
    }
    start.locked = loop.locked();
    start.t_lock = loop.time() - t0;
    if (start.locked)
        start.error_ppm = frequency_error_ppm(loop, ratio, 64);
    start.flags = loop.read(reg::flags);
    start.state = reg::state(loop.read(reg::status));
    start.band = loop.band();
    start.fine = loop.fine();
    if (trace) {
        loop.sample_every(loop.t_ref(), nullptr);
        loop.interval_record = nullptr;
    }
    return start;
}

// Sinusoidal delay on REF, one tone at a time, each settled before it is recorded on the nominal REF edges.
// The gains are those that the calibration set, at the fine gain of the law where the loop locked.
Transfer pm_transfer(const Params& p, int ratio, std::uint64_t seed, double amplitude)
{
    const int settle = 512;
    const int record = 65536;
    const std::vector<double> tones = {0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 3.5e6, 4e6, 5e6, 6e6,
                                       7e6,   8e6, 10e6,  12e6, 15e6, 20e6, 25e6, 32e6, 40e6};

    Loop loop(p, noisy(seed));
    Start start = locked_start(loop, ratio);
    std::uint32_t gain = loop.read(reg::gain);
    const DcoLaw& law = loop.dco_law();
    double k_dco = (law.frequency(start.band, start.fine + 1) - law.frequency(start.band, start.fine - 1)) / 2;
    double lsb_per_cycle = 20 * k_dco * loop.t_ref() / p.tdc_gain[ratio - 15];
    double alpha = lsb_per_cycle * reg::kp(gain) / 64;
    double beta = lsb_per_cycle * reg::ki(gain) / 1024;
    loop.cycles(256);

    double f_mod = 0;
    double t_tone = 0;
    loop.ref_delay = [&](double t) { return f_mod > 0 ? amplitude * std::sin(2 * pi * f_mod * (t - t_tone)) : 0.0; };

    PhaseRecord phase(loop, ratio);
    bool recording = false;
    std::vector<double> time, f_column, x_ref, x_out;
    loop.sample_every(loop.t_ref(), [&](double t) {
        if (!recording)
            return;
        time.push_back(t);
        f_column.push_back(f_mod);
        x_ref.push_back(loop.ref_delay(t));
        x_out.push_back(phase.x(t));
    }, loop.t_ref() / 2);

    for (double f : tones) {
        f_mod = f;
        t_tone = loop.time();
        loop.cycles(settle);
        recording = true;
        loop.cycles(record);
        recording = false;
    }
    if (!loop.locked() || loop.read(reg::flags) != 0)
        throw std::runtime_error("lock was lost under phase modulation");
    return {alpha, beta, loop_transfer(time, f_column, x_ref, x_out)};
}

namespace {

struct LockedRecord {
    std::vector<double> time;
    std::vector<double> x;
    std::vector<double> edges;
};

LockedRecord locked_record(const Params& p, int ratio, std::uint64_t seed)
{
    const int samples = 5 * 32768;
    const int spur_cycles = 256;

    Loop loop(p, noisy(seed));
    locked_start(loop, ratio);
    loop.cycles(1024);

    PhaseRecord phase(loop, ratio);
    LockedRecord record;
    loop.sample_every(loop.t_ref(), [&](double t) {
        record.time.push_back(t);
        record.x.push_back(phase.x(t));
    });
    loop.cycles(samples - spur_cycles);

    loop.edge_record = &record.edges;
    loop.cycles(spur_cycles);
    loop.edge_record = nullptr;
    loop.sample_every(loop.t_ref(), nullptr);
    if (!loop.locked() || loop.read(reg::flags) != 0)
        throw std::runtime_error("lock was lost in the jitter run");
    if (record.time.size() != static_cast<std::size_t>(samples))
        throw std::runtime_error("the jitter run recorded " + std::to_string(record.time.size()) + " samples, not "
                                 + std::to_string(samples));
    return record;
}

const double jitter_low = 10e3;
const double jitter_high = 100e6;

// The DCO's white FM can't be switched apart from its flicker, whose level is h_0 f_c, so the white FM
// is lowered by 100 dB and the corner raised by as much where the flicker stays on.
Params sources_alone(const Params& p, const std::string& source)
{
    if (source == "all")
        return p;
    Params alone = p;
    if (source != "chains")
        alone.tdc_noise = 0;
    if (source != "dll1")
        alone.dll1_noise = 0;
    if (source != "dll2")
        alone.dll2_noise = 0;
    if (source != "dco_flicker")
        alone.dco_flicker_corner = 0;
    if (source != "dco_white") {
        alone.dco_white_dbc -= 100;
        alone.dco_flicker_corner *= 1e10;
    }
    return alone;
}

}

Jitter locked_jitter(const Params& p, int ratio, std::uint64_t seed)
{
    LockedRecord record = locked_record(p, ratio, seed);
    return {integrated_jitter(record.time, record.x, jitter_low, jitter_high), edge_spur(record.edges, ratio)};
}

const std::vector<std::string> noise_sources = {"all",  "dco_white", "dco_flicker", "chains",
                                                "dll1", "dll2",      "quantisation"};

// Every run keeps the converter's quantisation, because the TDC is the loop's own detector. Each cell's
// power is the difference of the jitter integrated from 10 kHz to its two ends, so the cells hold the
// bins of the jitter's own Welch spectrum and add up to it.
Spectrum noise_spectrum(const Params& p, int ratio, std::uint64_t seed)
{
    const int cells_per_decade = 20;
    double f_ref = Setup{}.f_ref;
    double f_out = ratio * f_ref;

    // cell ends halfway between the bins of the Welch segment that resolves 10 kHz
    std::size_t length = 1;
    while (length < f_ref / jitter_low)
        length <<= 1;
    double bin = f_ref / length;
    std::vector<long> last_bins;
    for (int k = 0; k <= 4 * cells_per_decade; ++k) {
        long last = std::lround(std::floor(jitter_low * std::pow(10.0, k / double(cells_per_decade)) / bin));
        if (last_bins.empty() || last > last_bins.back())
            last_bins.push_back(last);
    }
    last_bins.back() = static_cast<long>(std::floor(jitter_high / bin));

    Spectrum spectrum;
    for (std::size_t j = 1; j < last_bins.size(); ++j) {
        spectrum.offset.push_back((last_bins[j - 1] + 1 + last_bins[j]) / 2.0 * bin);
        spectrum.width.push_back((last_bins[j] - last_bins[j - 1]) * bin);
    }

    for (const std::string& source : noise_sources) {
        Params alone = sources_alone(p, source);
        LockedRecord record = locked_record(alone, ratio, seed);
        double total = integrated_jitter(record.time, record.x, jitter_low, jitter_high);
        spectrum.jitter.push_back(total);

        std::vector<double> level;
        double below = 0;
        for (std::size_t j = 1; j < last_bins.size(); ++j) {
            double top = (last_bins[j] + 0.5) * bin;
            double variance = j + 1 == last_bins.size() ? total * total
                                                         : std::pow(integrated_jitter(record.time, record.x,
                                                                                      jitter_low, top), 2);
            double power = variance - below;
            below = variance;
            if (!(power > 0))
                throw std::runtime_error("no " + source + " noise in the cell at "
                                         + std::to_string(spectrum.offset[j - 1]) + " Hz");
            double phase = power / spectrum.width[j - 1] * std::pow(2 * pi * f_out, 2);
            level.push_back(10 * std::log10(phase / 2));
        }
        spectrum.level.push_back(level);
    }
    return spectrum;
}

// The DCO slows by 1.5 bands and comes back, so the band follower steps up once and down once.
Drift band_drift(const Params& p, std::uint64_t seed)
{
    const int ramp = 25000;
    const double span = 1.5 * p.dco_band_step / 4e9;

    Loop loop(p, noisy(seed));
    locked_start(loop, 16);
    loop.cycles(256);

    double t0 = loop.time();
    double t_ramp = ramp * loop.t_ref();
    loop.dco_drift = [&](double t) {
        double x = (t - t0) / t_ramp;
        double fall = x < 1 ? x : x < 2 ? 2 - x : 0;
        return 1 - span * fall;
    };

    std::vector<Interval> intervals;
    loop.interval_record = &intervals;
    Drift drift;
    drift.locked_throughout = true;
    int band = loop.band();
    for (int cycle = 0; cycle < 2 * ramp + 512; ++cycle) {
        loop.cycle();
        drift.locked_throughout = drift.locked_throughout && loop.locked();
        if (loop.band() != band) {
            ++drift.band_changes;
            band = loop.band();
        }
    }
    loop.interval_record = nullptr;
    drift.flags = loop.read(reg::flags);

    // excursion about the mean, against the distance from the 5/6 edge to the nearer saturated code
    double mean = 0;
    for (const Interval& interval : intervals)
        mean += interval.dt / intervals.size();
    for (const Interval& interval : intervals) {
        drift.excursion = std::max(drift.excursion, std::abs(interval.dt - mean));
        if (interval.ones == 0 || interval.ones == tdc_stages)
            ++drift.saturated;
    }
    drift.bound = 5 * p.tdc_gain[1] * loop.t_ref() / 16 / 20;
    return drift;
}

// LFSR of the dither generator, x^16 + x^14 + x^13 + x^11 + 1, and the level it gives
std::uint16_t lfsr_next(std::uint16_t state)
{
    int feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1;
    return static_cast<std::uint16_t>((state << 1) | feedback);
}

int lfsr_level(std::uint16_t state)
{
    return (((state >> 8) ^ state) & 1) << 1 | (state & 1);
}

// State from which the LFSR gives the levels in order, searched along the sequence from the reset state
std::uint16_t lfsr_state(const std::vector<int>& levels)
{
    std::uint16_t start = 1;
    for (int position = 0; position < 65535; ++position) {
        std::uint16_t state = start;
        std::size_t k = 0;
        while (k < levels.size() && lfsr_level(state) == levels[k]) {
            state = lfsr_next(state);
            ++k;
        }
        if (k == levels.size())
            return start;
        start = lfsr_next(start);
    }
    throw std::runtime_error("the dither levels are no window of the LFSR sequence");
}

// The DLLs start locked, as the settling run holds both pumps at their lock voltages from the start, and
// nothing is noisy, as in the settling run. With levels given, the dither runs through the same levels
// as the settling run's cosimulated LFSR, one a REF edge from the first.
StepRecord phase_step(const Params& corner, const StepSetup& step)
{
    Params p = corner;
    p.div_delay = step.div_delay;
    p.dll1_lock.fill(0);
    p.dll2_lock.fill(0);
    Setup setup;
    setup.f_ref = step.f_ref;
    setup.noise = false;
    setup.quadratic = step.dco;

    Loop loop(p, setup);
    loop.reset(8);
    if (!step.levels.empty() && static_cast<int>(step.levels.size()) != step.cycles)
        throw std::runtime_error("the step has " + std::to_string(step.cycles) + " cycles and "
                                 + std::to_string(step.levels.size()) + " dither levels");
    std::uint16_t lfsr = step.levels.empty() ? 0 : lfsr_state(step.levels);
    loop.close_at({step.ratio, step.kp, step.ki, step.preset, step.start_lag, lfsr});

    StepRecord record;
    std::vector<double> t_fb;
    loop.fb_record = &t_fb;
    for (int cycle = 0; cycle < step.cycles; ++cycle) {
        loop.cycle();
        record.t_ref.push_back(loop.time());
        record.fine.push_back(loop.fine());
        record.level.push_back(loop.dither());
        if (!step.levels.empty() && loop.dither() != step.levels[cycle])
            throw std::runtime_error("dither level " + std::to_string(loop.dither()) + " at cycle "
                                     + std::to_string(cycle) + ", not " + std::to_string(step.levels[cycle]));
        if (loop.state() != reg::state_acquire && loop.state() != reg::state_locked)
            throw std::runtime_error("the sequencer left acquire and locked at cycle " + std::to_string(cycle));
        if (loop.kp() != step.kp || loop.ki() != step.ki)
            throw std::runtime_error("the gains are " + std::to_string(loop.kp()) + " and " + std::to_string(loop.ki())
                                     + " at cycle " + std::to_string(cycle));
    }
    if (record.fine.front() != step.preset)
        throw std::runtime_error("fine is " + std::to_string(record.fine.front())
                                 + " in the first cycle, not the preset");

    // FB edge of each REF edge, within half a period of it
    loop.cycle();
    loop.fb_record = nullptr;
    for (double t : record.t_ref) {
        double lag = NAN;
        for (double t_edge : t_fb)
            if (std::abs(t_edge - t) < loop.t_ref() / 2)
                lag = t_edge - t;
        if (std::isnan(lag))
            throw std::runtime_error("no FB edge within half a period of the REF edge at "
                                     + std::to_string(t * 1e9) + " ns");
        record.lag.push_back(lag);
    }
    if (std::abs(record.lag.front() - step.start_lag) > 1e-15)
        throw std::runtime_error("the first FB edge is not at the start lag");
    return record;
}

std::vector<Case> logic_bench(const Params& p, const std::vector<Params>& sweep)
{
    std::vector<Case> cases;
    auto run = [&](const std::string& name, const std::function<Case()>& body) {
        try {
            cases.push_back(body());
        } catch (const std::exception& error) {
            cases.push_back({name, false, error.what()});
        }
        cases.back().name = name;
    };
    auto clean_lock = [](const Start& start) {
        return start.locked && start.t_lock <= 5e-6 && start.flags == 0 && std::abs(start.error_ppm) <= 300;
    };
    auto describe = [](const Start& start) {
        return format("locked %g, %.3f us, error %.1f ppm, band %g", start.locked, start.t_lock * 1e6, start.error_ppm,
                      start.band)
               + format(" fine %g, state %g, flags ", start.fine, start.state) + flag_names(start.flags);
    };

    // cold starts
    for (int ratio : {15, 16, 17})
        run("cold_start_" + std::to_string(ratio), [&] {
            Loop loop(p, noisy(10 + ratio));
            Start start = cold_start(loop, ratio);
            return Case{"", clean_lock(start), describe(start)};
        });

    run("ratio_16_to_17", [&] {
        Loop loop(p, noisy(20));
        Start first = cold_start(loop, 16);
        if (!clean_lock(first))
            return Case{"", false, "first lock at 16: " + describe(first)};
        double t0 = loop.time();
        loop.write(reg::ctrl, reg::ratio_field(17) | reg::ctrl_enables);
        int cycle = 0;
        for (; cycle < 64 && loop.locked(); ++cycle)
            loop.cycle();
        for (; cycle < 2000 && !loop.locked(); ++cycle)
            loop.cycle();
        Start second;
        second.locked = loop.locked();
        second.t_lock = loop.time() - t0;
        second.error_ppm = second.locked ? frequency_error_ppm(loop, 17, 64) : 0;
        second.flags = loop.read(reg::flags);
        second.state = reg::state(loop.read(reg::status));
        second.band = loop.band();
        second.fine = loop.fine();
        return Case{"", clean_lock(second), "relock at 17: " + describe(second)};
    });

    // reference out of range, 8% beyond each end of the DCO at N = 16
    auto out_of_range = [&](double f_ref) {
        Setup setup = noisy(30);
        setup.f_ref = f_ref;
        Loop loop(p, setup);
        Start start = cold_start(loop, 16);
        return Case{"", !start.locked && (start.flags & reg::search_fail), describe(start)};
    };
    run("ref_high", [&] { return out_of_range(1.08 * p.dco_fmax / 16); });
    run("ref_low", [&] { return out_of_range(0.92 * p.dco_fmin / 16); });

    run("dll_never_locks", [&] {
        Setup setup = noisy(40);
        setup.dll_never_lock = true;
        Loop loop(p, setup);
        Start start = cold_start(loop, 16);
        return Case{"", !start.locked && start.flags == reg::dll_fail, describe(start)};
    });

    // fine gain of 0.3 times the corner's, under the count floor
    run("dco_gain_low", [&] {
        Setup setup = noisy(50);
        setup.fine_scale = 0.3;
        Loop loop(p, setup);
        Start start = cold_start(loop, 16);
        return Case{"", !start.locked && start.flags == reg::cal_fail, describe(start)};
    });

    run("drift_band_change", [&] {
        Drift drift = band_drift(p, 60);
        bool pass = drift.locked_throughout && drift.band_changes >= 2 && drift.flags == 0 && drift.saturated == 0
                    && drift.excursion < drift.bound;
        return Case{"", pass,
                    format("locked throughout %g, band changes %g, excursion %.1f ps against %.1f ps, ",
                           drift.locked_throughout, drift.band_changes, drift.excursion * 1e12, drift.bound * 1e12)
                        + format("saturated codes %g, flags ", drift.saturated) + flag_names(drift.flags)};
    });

    // a 1.5 ns REF phase step saturates the TDC, and the sequence restarts and relocks
    run("loss_of_lock_restart", [&] {
        Loop loop(p, noisy(70));
        Start first = cold_start(loop, 16);
        if (!clean_lock(first))
            return Case{"", false, "first lock: " + describe(first)};
        loop.write(reg::ctrl, reg::ratio_field(16) | reg::ctrl_enables | reg::restart_on_lol);
        loop.cycles(64);
        double t_step = loop.time() + 2 * loop.t_ref();
        loop.ref_delay = [t_step](double t) { return t >= t_step ? 1.5e-9 : 0.0; };
        int cycle = 0;
        for (; cycle < 64 && loop.locked(); ++cycle)
            loop.cycle();
        bool dropped = !loop.locked();
        for (; cycle < 2500 && !loop.locked(); ++cycle)
            loop.cycle();
        std::uint32_t flags = loop.read(reg::flags);
        loop.write(reg::flags, flags);
        std::uint32_t cleared = loop.read(reg::flags);
        bool pass = dropped && loop.locked() && flags == reg::lol && cleared == 0;
        return Case{"", pass,
                    format("dropped %g, relocked %g after %g cycles, flags ", dropped, loop.locked(), cycle)
                        + flag_names(flags) + ", after clearing " + flag_names(cleared)};
    });

    // the target at eight points across one band at each corner and ratio
    for (const Params& corner : sweep)
        run("band_sweep_" + corner.corner, [&] {
            int locked = 0;
            int total = 0;
            std::string misses;
            for (int ratio : {15, 16, 17})
                for (int i = 0; i < 8; ++i) {
                    Setup setup = noisy(100 + 8 * ratio + i);
                    setup.dco_scale = 1 + i / 8.0 * corner.dco_band_step / 4e9;
                    Loop loop(corner, setup);
                    Start start = cold_start(loop, ratio);
                    ++total;
                    if (clean_lock(start))
                        ++locked;
                    else
                        misses += format(" [N %g, point %g: ", ratio, i) + describe(start) + "]";
                }
            return Case{"", locked == total, format("%g of %g locked", locked, total) + misses};
        });
    return cases;
}
