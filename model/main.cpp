// mikal_model: the event-driven loop model and its cases.
#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"
#include "params.hpp"

namespace {

const char* const usage_text =
    "usage: mikal_model --params FILE [--out DIR] [--readout DIR] [--n N] [--drift D]\n"
    "                   [--band B --trim T --compare FILE] CASE...\n"
    "\n"
    "Runs each CASE (bandwidth, spur, step, noise, or the logic bench: logic, or\n"
    "one of its parts logic_startup, logic_bands, logic_trim, logic_no_band,\n"
    "logic_div_errors, logic_div_change, logic_standby, logic_drift, logic_dac)\n"
    "on the parameter file and prints its figures as 'name = value' lines. Files\n"
    "go to --out (.), and the readout tools are taken from --readout (build/readout\n"
    "beside this program). --n replaces the case's own division ratio. --drift is\n"
    "the ring's measured supply and temperature drift as a fraction, for the logic\n"
    "bench when the parameter file has no ring_drift. The logic bench prints a FAIL\n"
    "line for each failed check and ends with 'failures = N'. The match case\n"
    "locks on the forced band and trim, repeats the phase step of the transistor\n"
    "run whose per-cycle errors --compare names, and prints step_err_pct.\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string program_folder() {
    std::vector<char> buffer(4096);
    const ssize_t length = readlink("/proc/self/exe", buffer.data(), buffer.size() - 1);
    if (length <= 0) {
        return ".";
    }
    std::string path(buffer.data(), static_cast<std::size_t>(length));
    const auto slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

int run(int argc, char** argv) {
    std::string params_path;
    std::string output = ".";
    std::string readout = program_folder() + "/../readout";
    double n = 0.0;
    double drift = 0.0;
    int band = -1;
    int trim = -1;
    std::string compare;
    std::vector<std::string> cases;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--help") {
            std::fputs(usage_text, stdout);
            return 0;
        }
        if (argument.rfind("--", 0) == 0) {
            if (i + 1 >= argc) {
                throw UsageError(argument + ": missing value");
            }
            const std::string value = argv[++i];
            if (argument == "--params") {
                params_path = value;
            } else if (argument == "--out") {
                output = value;
            } else if (argument == "--readout") {
                readout = value;
            } else if (argument == "--n") {
                char* end = nullptr;
                n = std::strtod(value.c_str(), &end);
                if (end == value.c_str() || *end != '\0' || !(n >= 16.0 && n <= 24.0)) {
                    throw UsageError("--n: a number from 16 to 24, not " + value);
                }
            } else if (argument == "--drift") {
                char* end = nullptr;
                drift = std::strtod(value.c_str(), &end);
                if (end == value.c_str() || *end != '\0' || !(drift > 0.0 && drift < 2.0)) {
                    throw UsageError("--drift: a fraction above 0 and below 2, not " + value);
                }
            } else if (argument == "--band" || argument == "--trim") {
                char* end = nullptr;
                const long code = std::strtol(value.c_str(), &end, 10);
                if (end == value.c_str() || *end != '\0' || code < 0 || code > 31) {
                    throw UsageError(argument + ": a code from 0 to 31, not " + value);
                }
                (argument == "--band" ? band : trim) = static_cast<int>(code);
            } else if (argument == "--compare") {
                compare = value;
            } else {
                throw UsageError("unknown option " + argument);
            }
            continue;
        }
        if (mikal::case_table().count(argument) == 0) {
            throw UsageError("unknown case " + argument);
        }
        cases.push_back(argument);
    }
    if (params_path.empty() || cases.empty()) {
        throw UsageError("--params and at least one case are needed");
    }
    if (mkdir(output.c_str(), 0777) != 0 && errno != EEXIST) {
        throw std::runtime_error(output + ": cannot create: " + std::strerror(errno));
    }

    const mikal::Params params = mikal::read_params(params_path);
    int misses = 0;
    bool checks = false;
    int failures = 0;
    for (const std::string& name : cases) {
        const std::clock_t start = std::clock();
        mikal::CaseContext context{params, params_path, output, readout, n, drift, band, trim, compare, {}, false, 0};
        misses += mikal::case_table().at(name)(context);
        checks = checks || context.checks;
        failures += context.failures;
        for (const auto& [figure, value] : context.figures) {
            std::printf("%s = %.6g\n", figure.c_str(), value);
        }
        std::fprintf(stderr, "%s: %.1f CPU seconds\n", name.c_str(),
                     static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC);
        std::fflush(stdout);
    }
    if (checks) {
        std::printf("failures = %d\n", failures);
    }
    return misses == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "mikal_model: %s\n\n", error.what());
        std::fputs(usage_text, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "mikal_model: %s\n", error.what());
        return 1;
    }
}
