#include "params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace {

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool is_name(const std::string& text)
{
    if (text.empty())
        return false;
    for (char c : text)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_'))
            return false;
    return true;
}

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%g", value);
    return buffer;
}

}

Params read_params(const std::string& path)
{
    Params p{};
    std::size_t slash = path.find_last_of('/');
    std::string file = slash == std::string::npos ? path : path.substr(slash + 1);
    p.corner = file.substr(0, file.find('.'));

    double band = 0;
    std::vector<Field> fields = {
        {"dco_fmin_hz", &p.dco_fmin, 0.1e9, 20e9},
        {"dco_fmax_hz", &p.dco_fmax, 0.1e9, 20e9},
        {"dco_band_step_hz", &p.dco_band_step, 1e6, 1e9},
        {"dco_fine_step_hz", &p.dco_fine_step, 1e3, 1e8},
        {"dco_band", &band, 1, 62},
        {"dco_band_hz", &p.dco_band_f, 0.1e9, 20e9},
        {"dco_white_dbc_1mhz", &p.dco_white_dbc, -200, -40},
        {"dco_flicker_corner_hz", &p.dco_flicker_corner, 0, 1e9},
        {"div_delay_s", &p.div_delay, 0, 1e-9},
        // a quarter to four steps, so that a converter far off T_dco/20 still gives loop figures
        {"tdc_gain_15", &p.tdc_gain[0], 0.25, 4},
        {"tdc_gain_16", &p.tdc_gain[1], 0.25, 4},
        {"tdc_gain_17", &p.tdc_gain[2], 0.25, 4},
        {"tdc_arbiter_offset_s", &p.tdc_arbiter_offset, -50e-12, 50e-12},
        {"tdc_noise_s", &p.tdc_noise, 0, 50e-12},
        {"dll1_noise_s", &p.dll1_noise, 0, 10e-12},
        {"dll2_noise_s", &p.dll2_noise, 0, 10e-12},
        {"dll1_bandwidth_hz", &p.dll1_bandwidth, 1e3, 1e12},
        {"dll2_bandwidth_hz", &p.dll2_bandwidth, 1e3, 1e12},
        {"dll_cell_min_s", &p.dll_cell_min, 10e-12, 1e-9},
        {"dll_cell_max_s", &p.dll_cell_max, 10e-12, 1e-9},
    };
    for (int k = 0; k < tdc_stages; ++k)
        fields.push_back({"tdc_inl_" + std::to_string(k), &p.tdc_inl[k], -3, 3});
    for (int ratio = 15; ratio <= 17; ++ratio) {
        fields.push_back({"dll1_lock_s_" + std::to_string(ratio), &p.dll1_lock[ratio - 15], 0, 10e-6, true});
        fields.push_back({"dll2_lock_s_" + std::to_string(ratio), &p.dll2_lock[ratio - 15], 0, 10e-6, true});
    }
    read_fields(path, fields);

    if (band != std::floor(band))
        throw std::runtime_error(path + ": dco_band is not a whole number");
    p.dco_band = static_cast<int>(band);
    if (p.dco_fmin >= p.dco_fmax)
        throw std::runtime_error(path + ": dco_fmin_hz is not below dco_fmax_hz");
    if (p.dll_cell_min >= p.dll_cell_max)
        throw std::runtime_error(path + ": dll_cell_min_s is not below dll_cell_max_s");
    return p;
}

void read_fields(const std::string& path, const std::vector<Field>& fields)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot open");

    struct Value {
        double number;
        bool never;
        std::string where;
    };
    std::map<std::string, Value> values;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = path + ": line " + std::to_string(number);
        std::string text = trim(line.substr(0, line.find('#')));
        if (text.empty())
            continue;

        std::size_t equals = text.find('=');
        if (equals == std::string::npos || text.find('=', equals + 1) != std::string::npos)
            throw std::runtime_error(where + " is not 'name = value'");
        std::string name = trim(text.substr(0, equals));
        std::string value = trim(text.substr(equals + 1));
        if (!is_name(name))
            throw std::runtime_error(where + ": '" + name + "' is not a parameter name");

        Value parsed{INFINITY, value == "never", where};
        if (!parsed.never) {
            const char* begin = value.c_str();
            char* end = nullptr;
            errno = 0;
            parsed.number = std::strtod(begin, &end);
            if (value.empty() || end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(parsed.number))
                throw std::runtime_error(where + ": '" + value + "' for " + name + " is not a finite number");
        }
        if (!values.emplace(name, parsed).second)
            throw std::runtime_error(where + ": " + name + " is given twice");
    }
    if (input.bad())
        throw std::runtime_error(path + ": read error");

    for (const Field& field : fields) {
        auto found = values.find(field.name);
        if (found == values.end())
            throw std::runtime_error(path + ": no " + field.name);
        const Value& value = found->second;
        if (value.never && !field.never)
            throw std::runtime_error(value.where + ": 'never' for " + field.name + " is not a finite number");
        if (!value.never && (value.number < field.low || value.number > field.high))
            throw std::runtime_error(path + ": " + field.name + " = " + text(value.number) + " lies outside "
                                     + text(field.low) + " to " + text(field.high));
        *field.target = value.number;
        values.erase(found);
    }
    if (!values.empty())
        throw std::runtime_error(path + ": unknown parameter " + values.begin()->first);
}

Params with_transitions(const Params& corner, const std::string& table, int seed, int ratio, double f_ref)
{
    std::ifstream input(table);
    if (!input)
        throw std::runtime_error(table + ": cannot open");

    // columns by name
    std::string line;
    std::getline(input, line);
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string name; header >> name;)
        names.push_back(name);
    auto column = [&](const std::string& name) {
        for (std::size_t i = 0; i < names.size(); ++i)
            if (names[i] == name)
                return i;
        throw std::runtime_error(table + ": no column " + name);
    };
    std::size_t seed_column = column("seed");
    std::size_t code_column = column("code");
    std::size_t dt_column = column("dt_ps");

    std::vector<double> dt(tdc_stages + 1, NAN);
    int number = 1;
    while (std::getline(input, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<double> values;
        for (double value; words >> value;)
            values.push_back(value);
        if (!words.eof() || values.size() != names.size())
            throw std::runtime_error(table + ": line " + std::to_string(number) + " does not match the header");
        if (values[seed_column] != seed)
            continue;
        double code = values[code_column];
        if (code < 1 || code > tdc_stages || code != std::floor(code) || !std::isnan(dt[static_cast<int>(code)]))
            throw std::runtime_error(table + ": line " + std::to_string(number) + " repeats a code or has none");
        dt[static_cast<int>(code)] = values[dt_column] * 1e-12;
    }
    for (int code = 1; code <= tdc_stages; ++code)
        if (std::isnan(dt[code]))
            throw std::runtime_error(table + ": seed " + std::to_string(seed) + " has no code " + std::to_string(code));

    // step from the end transitions, the first one placing the offset and the rest the transition errors
    Params p = corner;
    double lsb = (dt[tdc_stages] - dt[1]) / (tdc_stages - 1);
    if (!(lsb > 0))
        throw std::runtime_error(table + ": seed " + std::to_string(seed) + " has no rising transitions");
    p.tdc_gain[ratio - 15] = lsb * 20 * ratio * f_ref;
    p.tdc_arbiter_offset = dt[1] - lsb;
    for (int k = 0; k < tdc_stages; ++k)
        p.tdc_inl[k] = (dt[k + 1] - dt[1] - k * lsb) / lsb;

    std::string where = table + ": seed " + std::to_string(seed);
    if (p.tdc_gain[ratio - 15] < 0.5 || p.tdc_gain[ratio - 15] > 2)
        throw std::runtime_error(where + " gives a step of " + text(p.tdc_gain[ratio - 15]) + " times T_dco/20");
    if (std::abs(p.tdc_arbiter_offset) > 50e-12)
        throw std::runtime_error(where + " gives an offset of " + text(p.tdc_arbiter_offset * 1e12) + " ps");
    for (double error : p.tdc_inl)
        if (std::abs(error) > 3)
            throw std::runtime_error(where + " gives a transition error of " + text(error) + " LSB");
    return p;
}
