// kicks: charge-kick times on a ring's measured period, and the share of a cycle they cover.
#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"

namespace {

const char* const usage_text =
    "usage: kicks place --start S --period S --count N --spacing M\n"
    "       kicks cover --kicks FILE --edges FILE [--least FRACTION]\n"
    "\n"
    "place prints N kick times, kick k at start + (k M + (k + 0.5) / N) periods,\n"
    "so that on a ring of that period the kicks step through the cycle in\n"
    "1/N steps, M periods apart. The period must be the ring's measured one:\n"
    "an error of e in it walks the phases by about N M e of a cycle.\n"
    "\n"
    "cover reads kick times and the ring's rising edges (one time a line) and\n"
    "prints each kick's phase after the edge before it, on the local period,\n"
    "and kick_coverage, one less the largest gap between adjacent phases\n"
    "around the cycle. It fails below --least (0.9).\n";

std::vector<double> read_times(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw std::runtime_error(path + ": cannot open");
    }
    std::vector<double> times;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::string token;
        if (!(fields >> token)) {
            continue;
        }
        std::string extra;
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(token.c_str(), &end);
        if (*end != '\0' || end == token.c_str() || errno != 0 || !std::isfinite(value) || (fields >> extra)) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not one time: '" + line + "'");
        }
        if (!times.empty() && value <= times.back()) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": times must increase");
        }
        times.push_back(value);
    }
    if (times.empty()) {
        throw std::runtime_error(path + ": no times");
    }
    return times;
}

int place(const mikal::CommandLine& options) {
    const double start = options.number("start");
    const double period = options.number("period");
    const double count = options.number("count");
    const double spacing = options.number("spacing");
    if (!(period > 0.0) || !(start >= 0.0)) {
        throw mikal::UsageError("--period must be positive and --start not negative");
    }
    if (count != std::floor(count) || count < 2 || count > 1000 || spacing != std::floor(spacing) || spacing < 1) {
        throw mikal::UsageError("--count must be a whole number from 2 to 1000 and --spacing a whole number from 1");
    }
    const int kicks = static_cast<int>(count);
    for (int k = 0; k < kicks; ++k) {
        std::printf("%.9e\n", start + (k * spacing + (k + 0.5) / kicks) * period);
    }
    return 0;
}

int cover(const mikal::CommandLine& options) {
    const std::vector<double> kicks = read_times(options.text("kicks"));
    const std::vector<double> edges = read_times(options.text("edges"));
    const double least = options.number("least", 0.9);
    if (!(least > 0.0 && least <= 1.0)) {
        throw mikal::UsageError("--least must be in (0, 1]");
    }

    std::vector<double> phases;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const auto after = std::upper_bound(edges.begin(), edges.end(), kicks[k]);
        if (after == edges.begin() || after == edges.end()) {
            throw std::runtime_error("kick " + std::to_string(k) + " at " + std::to_string(kicks[k]) +
                                     " s has no ring edge on both sides");
        }
        const double before = *(after - 1);
        const double phase = (kicks[k] - before) / (*after - before);
        std::printf("kick_phase_%02zu = %.5f\n", k, phase);
        phases.push_back(phase);
    }

    std::sort(phases.begin(), phases.end());
    double gap = phases.front() + 1.0 - phases.back();
    for (std::size_t i = 1; i < phases.size(); ++i) {
        gap = std::max(gap, phases[i] - phases[i - 1]);
    }
    const double coverage = 1.0 - gap;
    std::printf("kick_coverage = %.5f\n", coverage);
    if (coverage < least) {
        std::fprintf(stderr, "kicks: the kicks cover %.3f of a cycle, under %.3f\n", coverage, least);
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const mikal::CommandLine options(argc, argv, {"start", "period", "count", "spacing", "kicks", "edges", "least"});
        if (options.help()) {
            std::fputs(usage_text, stdout);
            return 0;
        }
        if (options.files().size() != 1) {
            throw mikal::UsageError("one mode is needed: place or cover");
        }
        const std::string mode = options.files().front();
        if (mode == "place") {
            return place(options);
        }
        if (mode == "cover") {
            return cover(options);
        }
        throw mikal::UsageError("unknown mode " + mode);
    } catch (const mikal::UsageError& error) {
        std::fprintf(stderr, "kicks: %s\n\n", error.what());
        std::fputs(usage_text, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "kicks: %s\n", error.what());
        return 1;
    }
}
