#include "edges.hpp"
#include "measurements.hpp"
#include "table.hpp"

#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: measure SUBCOMMAND [options] FILE\n"
    "  phase     --ref COL --fb COL --vdd V --cycles K\n"
    "  frequency --ref COL --out COL --vdd V --cycles K --ratio N\n"
    "  power     --supply COL --ref COL --vdd V --cycles K\n"
    "  spur      --ref COL --out COL --vdd V --cycles K --ratio N\n"
    "  duty      --ref COL --out COL --vdd V --cycles K\n"
    "  dll       --clk COL --dly COL --vdd V --cycles K --window PS\n"
    "  bands\n"
    "  tdc       --vdd V\n"
    "  vernier   (table of stage, slow and fast tap times)\n"
    "  transfer  (table of time, f_mod, x_ref and x_out in seconds, one row a REF cycle at the REF edges)\n"
    "  jitter    --from HZ --to HZ (table of time and x in seconds)\n"
    "  edgespur  --ratio N (table of output edge times)\n"
    "  agreement --ref COL --fb COL --vdd V --held K --model TABLE (settling run against the model's\n"
    "            table of cycle, ref_edge and lag)\n"
    "waveform subcommands and tdc also take --threshold V (default vdd/2)\n";

const std::map<std::string, std::set<std::string>> required = {
    {"phase", {"ref", "fb", "vdd", "cycles"}},
    {"frequency", {"ref", "out", "vdd", "cycles", "ratio"}},
    {"power", {"supply", "ref", "vdd", "cycles"}},
    {"spur", {"ref", "out", "vdd", "cycles", "ratio"}},
    {"duty", {"ref", "out", "vdd", "cycles"}},
    {"dll", {"clk", "dly", "vdd", "cycles", "window"}},
    {"bands", {}},
    {"tdc", {"vdd"}},
    {"vernier", {}},
    {"transfer", {}},
    {"jitter", {"from", "to"}},
    {"edgespur", {"ratio"}},
    {"agreement", {"ref", "fb", "vdd", "held", "model"}},
};

const std::set<std::string> waveform_commands = {"phase", "frequency", "power", "spur", "duty", "dll", "tdc",
                                                 "agreement"};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Options {
    std::map<std::string, std::string> values;

    const std::string& text(const std::string& name) const { return values.at(name); }

    double real(const std::string& name) const
    {
        const std::string& value = text(name);
        char* end = nullptr;
        errno = 0;
        double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
            throw UsageError("--" + name + " " + value + " is not a number");
        return number;
    }

    double positive(const std::string& name) const
    {
        double number = real(name);
        if (number <= 0)
            throw UsageError("--" + name + " must be positive");
        return number;
    }

    int count(const std::string& name) const
    {
        double number = positive(name);
        if (number != std::floor(number) || number > 1e6)
            throw UsageError("--" + name + " must be a whole number up to 1e6");
        return static_cast<int>(number);
    }
};

using Figures = std::vector<std::pair<std::string, double>>;

struct Waveforms {
    Table table;
    const std::vector<double>& time;
    double vdd;
    double threshold;

    Waveforms(const std::string& path, const Options& options)
        : table(read_table(path)), time(table.column("time")), vdd(options.positive("vdd")),
          threshold(options.values.count("threshold") ? options.real("threshold") : vdd / 2)
    {
        require_increasing(table, "time");
        if (table.rows() < 2)
            throw std::runtime_error(path + ": fewer than two time points");
    }

    // schmitt band of 5% of vdd about the threshold
    Edges edges(const Options& options, const std::string& option) const
    {
        const std::string& name = options.text(option);
        Edges found = find_edges(time, table.column(name), threshold, 0.05 * vdd);
        if (found.rising.empty())
            throw std::runtime_error(name + " has no rising edge at the threshold");
        return found;
    }
};

Figures measure(const std::string& command, const Options& options, const std::string& path)
{
    Figures figures;

    if (command == "bands") {
        Table table = read_table(path);
        BandCoverage coverage = band_coverage(table.column("band"), table.column("fine"), table.column("freq"));
        figures.emplace_back("fmin_ghz", coverage.f_min / 1e9);
        figures.emplace_back("fmax_ghz", coverage.f_max / 1e9);
        figures.emplace_back("overlap_min", coverage.overlap_min);
        figures.emplace_back("band_step_max_mhz", coverage.band_step_max / 1e6);
        return figures;
    }

    if (command == "tdc") {
        Table table = read_table(path);
        require_increasing(table, "dt");
        std::array<std::vector<double>, tdc_bits> code;
        for (int k = 0; k < tdc_bits; ++k)
            code[k] = table.column("code" + std::to_string(k));
        double vdd = options.positive("vdd");
        double threshold = options.values.count("threshold") ? options.real("threshold") : vdd / 2;
        TdcTransfer transfer = tdc_transfer(table.column("dt"), code, threshold);
        figures.emplace_back("step_ps", transfer.step * 1e12);
        figures.emplace_back("offset_ps", transfer.offset * 1e12);
        figures.emplace_back("inl_lsb", transfer.inl);
        figures.emplace_back("dnl_lsb", transfer.dnl);
        figures.emplace_back("bubbles", transfer.bubbles);
        return figures;
    }

    if (command == "vernier") {
        Table table = read_table(path);
        VernierStep result = vernier_step(table.column("stage"), table.column("slow"), table.column("fast"));
        figures.emplace_back("step_ps", result.step * 1e12);
        figures.emplace_back("stage_dnl_lsb", result.dnl);
        return figures;
    }

    if (command == "transfer") {
        Table table = read_table(path);
        require_increasing(table, "time");
        LoopTransfer transfer = loop_transfer(table.column("time"), table.column("f_mod"), table.column("x_ref"),
                                              table.column("x_out"));
        figures.emplace_back("bw_mhz", transfer.bandwidth / 1e6);
        figures.emplace_back("peaking_db", transfer.peaking_db);
        figures.emplace_back("alpha", transfer.loop.alpha);
        figures.emplace_back("beta", transfer.loop.beta);
        figures.emplace_back("fit_error", transfer.fit_error);
        figures.emplace_back("tone_peaking_db", transfer.tone_peaking_db);
        figures.emplace_back("tones", transfer.tones);
        return figures;
    }

    if (command == "jitter") {
        Table table = read_table(path);
        require_increasing(table, "time");
        double jitter = integrated_jitter(table.column("time"), table.column("x"), options.positive("from"),
                                          options.positive("to"));
        figures.emplace_back("jitter_ps", jitter * 1e12);
        return figures;
    }

    if (command == "edgespur") {
        Table table = read_table(path);
        figures.emplace_back("spur_dbc", edge_spur(table.column("edge"), options.count("ratio")));
        return figures;
    }

    Waveforms waveforms(path, options);

    if (command == "agreement") {
        int held = options.count("held");
        std::vector<double> t_ref = waveforms.edges(options, "ref").rising;
        std::vector<double> lags = cycle_lags(t_ref, waveforms.edges(options, "fb").rising, waveforms.time.back());
        t_ref.resize(lags.size());
        StepResponse settling = step_response(t_ref, lags, held);

        Table table = read_table(options.text("model"));
        require_increasing(table, "ref_edge");
        if (table.rows() != lags.size())
            throw std::runtime_error(table.path + " holds " + std::to_string(table.rows())
                                     + " cycles, the settling run " + std::to_string(lags.size()));
        StepResponse model = step_response(table.column("ref_edge"), table.column("lag"), held);

        Agreement result = agreement(model, settling);
        const std::pair<std::string, StepResponse> runs[] = {{"settling", settling}, {"model", model}};
        for (const auto& [name, response] : runs) {
            figures.emplace_back("rise_ns_" + name, response.rise_time * 1e9);
            figures.emplace_back("peak_ps_" + name, response.peak * 1e12);
            figures.emplace_back("final_ps_" + name, response.final * 1e12);
            figures.emplace_back("overshoot_ps_" + name,
                                 (response.peak - std::abs(response.final - response.start)) * 1e12);
        }
        figures.emplace_back("rise_diff_pct", result.rise_pct);
        figures.emplace_back("peak_diff_pct", result.peak_pct);
        figures.emplace_back("agreement_pct", result.worst_pct);
        return figures;
    }

    int cycles = options.count("cycles");
    std::vector<double> t_ref = waveforms.edges(options, command == "dll" ? "clk" : "ref").rising;

    if (command == "phase") {
        std::vector<double> t_fb = waveforms.edges(options, "fb").rising;
        PhaseError error = phase_error(t_ref, t_fb, waveforms.time.front(), waveforms.time.back(), cycles);
        figures.emplace_back("phase_pp_ps", error.peak_to_peak * 1e12);
        figures.emplace_back("phase_mean_ps", error.mean * 1e12);
    } else if (command == "frequency") {
        std::vector<double> t_out = waveforms.edges(options, "out").rising;
        OutputFrequency frequency = output_frequency(t_ref, t_out, cycles, options.count("ratio"));
        figures.emplace_back("freq_error_ppm", frequency.error_ppm);
        figures.emplace_back("out_ghz", frequency.f_out / 1e9);
    } else if (command == "power") {
        const std::vector<double>& current = waveforms.table.column(options.text("supply"));
        double power = supply_power(waveforms.time, current, waveforms.vdd, last_cycles(t_ref, cycles));
        figures.emplace_back("power_mw", power * 1e3);
    } else if (command == "spur") {
        const std::vector<double>& out = waveforms.table.column(options.text("out"));
        double spur = reference_spur(waveforms.time, out, last_cycles(t_ref, cycles), cycles, options.count("ratio"));
        figures.emplace_back("spur_dbc", spur);
    } else if (command == "duty") {
        Edges out = waveforms.edges(options, "out");
        double duty = duty_cycle(out.rising, out.falling, last_cycles(t_ref, cycles));
        figures.emplace_back("duty_pct", 100 * duty);
    } else if (command == "dll") {
        std::vector<double> t_dly = waveforms.edges(options, "dly").rising;
        DllError error = dll_error(t_ref, t_dly, cycles, options.positive("window") * 1e-12);
        figures.emplace_back("delta_ps", error.delta * 1e12);
        figures.emplace_back("lock_ns", error.lock_time * 1e9);
    }
    return figures;
}

}

int main(int argc, char** argv)
{
    try {
        if (argc < 2 || required.count(argv[1]) == 0)
            throw UsageError(argc < 2 ? "no subcommand" : std::string("unknown subcommand ") + argv[1]);
        std::string command = argv[1];

        // options and file
        Options options;
        std::vector<std::string> files;
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                files.push_back(word);
                continue;
            }
            std::string name = word.substr(2);
            if (required.at(command).count(name) == 0 && !(name == "threshold" && waveform_commands.count(command)))
                throw UsageError("option " + word + " does not apply to " + command);
            if (i + 1 >= argc)
                throw UsageError("option " + word + " needs a value");
            if (!options.values.emplace(name, argv[++i]).second)
                throw UsageError("option " + word + " is given twice");
        }
        for (const std::string& name : required.at(command))
            if (options.values.count(name) == 0)
                throw UsageError(command + " needs --" + name);
        if (files.size() != 1)
            throw UsageError("exactly one FILE is needed");

        Figures figures = measure(command, options, files.front());
        for (const auto& [name, value] : figures)
            if (!std::isfinite(value))
                throw std::runtime_error(name + " is not finite");
        for (const auto& [name, value] : figures)
            std::printf("%s = %.9g\n", name.c_str(), value);
    } catch (const UsageError& error) {
        std::cerr << "measure: " << error.what() << "\n" << usage;
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "measure: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
