#include <sys/wait.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

// time-out of the wait_timeout case and the relock time-out of the logic in reference cycles, and the
// model time that the wait may take with the bus cycles of its polls
const unsigned wait_timeout = 256;
const unsigned relock_timeout = 1024;
const double timeout_bound_us = 2 * wait_timeout * 4e-3;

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

std::string case_file(const std::string& name)
{
    fs::path path = cases / name;
    if (!fs::exists(path))
        throw std::runtime_error("test input " + path.string() + " is missing");
    return path.string();
}

struct Call {
    std::string name;
    std::string result;
    std::string state;
    unsigned waited;
    double us;
};

struct Outcome {
    bool pass;
    std::vector<Call> calls;
};

// every line of the output parsed, or a problem
struct Run {
    int status = -1;
    std::string err;
    std::map<std::string, Outcome> cases;
    std::map<std::string, double> figures;
    std::string problem;
};

Run bringup(const std::vector<std::string>& arguments)
{
    fs::path err_path = scratch / "stderr.txt";
    std::string command = quote(tool) + " bringup";
    for (const std::string& argument : arguments)
        command += " " + quote(argument);
    command += " 2> " + quote(err_path.string());

    Run result;
    std::string out;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        result.problem = "cannot run " + command;
        return result;
    }
    char buffer[4096];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0)
        out.append(buffer, count);
    int status = pclose(pipe);
    if (status != -1 && WIFEXITED(status))
        result.status = WEXITSTATUS(status);
    std::ifstream err(err_path);
    std::stringstream text;
    text << err.rdbuf();
    result.err = text.str();

    const std::regex case_line(R"(^case ([a-z0-9_]+): (pass|FAIL), (.*)$)");
    const std::regex call_text(R"(^(.+): ([a-z_]+), state ([a-z_]+), .*, (\d+) waited cycles \(([0-9.]+) us\)$)");
    const std::regex figure_line(R"(^([a-z_]+) = ([-+0-9.eE]+)$)");
    std::istringstream lines(out);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_match(line, match, figure_line)) {
            result.figures[match[1]] = std::strtod(match[2].str().c_str(), nullptr);
            continue;
        }
        if (!std::regex_match(line, match, case_line)) {
            result.problem = "unparsed line '" + line + "'";
            return result;
        }
        Outcome outcome{match[2] == "pass", {}};
        std::string name = match[1];
        std::string detail = match[3];
        for (std::size_t start = 0; start <= detail.size();) {
            std::size_t end = detail.find("; ", start);
            std::string part = detail.substr(start, end == std::string::npos ? std::string::npos : end - start);
            std::smatch call;
            if (!std::regex_match(part, call, call_text)) {
                result.problem = "unparsed call '" + part + "' of case " + name;
                return result;
            }
            outcome.calls.push_back({call[1], call[2], call[3], static_cast<unsigned>(std::stoul(call[4])),
                                     std::strtod(call[5].str().c_str(), nullptr)});
            if (end == std::string::npos)
                break;
            start = end + 2;
        }
        result.cases[name] = outcome;
    }
    return result;
}

// case name and the result of each of its calls
std::map<std::string, std::vector<std::string>> read_expected()
{
    std::ifstream file(case_file("sw/expected.txt"));
    std::map<std::string, std::vector<std::string>> expected;
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        std::string name, result;
        words >> name;
        while (words >> result)
            expected[name].push_back(result);
        if (expected[name].empty())
            throw std::runtime_error("sw/expected.txt: no results for " + name);
    }
    if (expected.empty())
        throw std::runtime_error("sw/expected.txt holds no cases");
    return expected;
}

std::string check_corner(const Run& run, const std::map<std::string, std::vector<std::string>>& expected)
{
    if (!run.problem.empty())
        return run.problem;
    if (run.status != 0)
        return "exit " + std::to_string(run.status) + ", stderr '" + run.err + "'";
    std::string problems;
    auto failures = run.figures.find("bringup_failures");
    if (failures == run.figures.end())
        problems += "no bringup_failures; ";
    else if (failures->second != 0)
        problems += "bringup_failures = " + std::to_string(failures->second) + "; ";
    if (run.cases.size() != expected.size())
        problems += std::to_string(run.cases.size()) + " cases, expected " + std::to_string(expected.size()) + "; ";
    for (const auto& [name, results] : expected) {
        auto found = run.cases.find(name);
        if (found == run.cases.end()) {
            problems += name + " missing; ";
            continue;
        }
        const Outcome& outcome = found->second;
        std::string got;
        for (const Call& call : outcome.calls)
            got += " " + call.result;
        std::string want;
        for (const std::string& result : results)
            want += " " + result;
        if (!outcome.pass || got != want)
            problems += name + (outcome.pass ? " pass" : " FAIL") + " with" + got + ", expected" + want + "; ";
    }
    return problems;
}

const Call* find_call(const Run& run, const std::string& name, std::size_t index)
{
    auto found = run.cases.find(name);
    if (found == run.cases.end() || found->second.calls.size() <= index)
        return nullptr;
    return &found->second.calls[index];
}

void test_corners()
{
    auto expected = read_expected();
    for (const std::string corner : {"tt", "ss", "ff"}) {
        Run run = bringup({case_file("model/" + corner + ".params")});
        report("bring-up: every case at " + corner + " gives its own result", check_corner(run, expected));

        if (corner != "tt")
            continue;
        const Call* call = find_call(run, "unknown_state", 0);
        report("bring-up: undefined state code 12 gives bad_status at the first poll",
               call && call->result == "bad_status" && call->state == "undefined" && call->waited == 0
                   ? ""
                   : "unknown_state gave no bad_status at 0 waited cycles");

        call = find_call(run, "wait_timeout", 0);
        std::string problem;
        if (!call)
            problem = "no wait_lock call in wait_timeout";
        else if (call->result != "timeout" || call->waited != wait_timeout)
            problem = call->result + " after " + std::to_string(call->waited) + " waited cycles";
        else if (call->us > timeout_bound_us)
            problem = "time-out took " + std::to_string(call->us) + " us of model time";
        report("bring-up: a wait of 256 cycles during the sequence times out after 256 waited cycles", problem);

        call = find_call(run, "lock_timeout", 2);
        problem.clear();
        if (!call)
            problem = "no wait_lock call in lock_timeout";
        else if (call->result != "acq_fail" || call->state != "failed" || call->waited > relock_timeout)
            problem = call->result + " in " + call->state + " after " + std::to_string(call->waited) + " waited cycles";
        report("bring-up: a relock beyond the fine range fails with acq_fail within 1024 cycles", problem);

        call = find_call(run, "state_upset", 1);
        report("bring-up: an upset state code restarts the sequence",
               call && call->result == "loss_of_lock" && call->state != "undefined"
                   ? ""
                   : "state_upset gave no loss_of_lock with a defined state");
    }
}

void test_faults()
{
    Run run = bringup({case_file("sw/dll_slow_lock.params"), "lock_16"});
    const Call* call = find_call(run, "lock_16", 0);
    std::string problem;
    if (!run.problem.empty() || run.status != 0)
        problem = run.problem.empty() ? "exit " + std::to_string(run.status) : run.problem;
    else if (!call || call->result != "dll_fail" || run.cases.at("lock_16").pass)
        problem = "lock_16 did not fail with dll_fail";
    else if (run.figures.count("bringup_failures") == 0 || run.figures.at("bringup_failures") != 1)
        problem = "bringup_failures is not 1";
    report("bring-up: a DLL that locks after the DLL wait gives dll_fail and one failure", problem);

    run = bringup({case_file("model/dll1_never_17.params"), "lock_16", "lock_17"});
    const Call* at16 = find_call(run, "lock_16", 0);
    const Call* at17 = find_call(run, "lock_17", 0);
    problem.clear();
    if (!run.problem.empty() || run.status != 0)
        problem = run.problem.empty() ? "exit " + std::to_string(run.status) : run.problem;
    else if (!at16 || at16->result != "ok" || !at17 || at17->result != "dll_fail")
        problem = "lock_16 and lock_17 did not give ok and dll_fail";
    report("bring-up: a DLL1 lock time of never at 17 gives dll_fail at 17 and locks at 16", problem);

    run = bringup({case_file("model/tt.params"), "no_such_case"});
    report("bring-up: unknown case name",
           run.status == 1 && run.cases.empty() && run.err.find("no bring-up case no_such_case") != std::string::npos
               ? ""
               : "expected exit 1 and 'no bring-up case' on stderr, got exit " + std::to_string(run.status));
}

}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: bringup_test TOOL CASES SCRATCH\n";
        return 2;
    }
    tool = fs::absolute(argv[1]).string();
    cases = argv[2];
    scratch = argv[3];

    if (!fs::exists(tool))
        report("tool", "no tool at " + tool);
    fs::create_directories(scratch);

    for (const auto& group : {test_corners, test_faults}) {
        try {
            group();
        } catch (const std::exception& error) {
            report("bring-up", error.what());
        }
    }

    std::cout << "bring-up: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 && passed > 0 ? 0 : 1;
}
