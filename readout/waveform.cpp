#include "waveform.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace mikal {

namespace {

bool parse_number(const std::string& token, double& number) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    number = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(number);
}

std::runtime_error line_error(const std::string& path, std::size_t line, const std::string& what) {
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

}  // namespace

Waveform read_waveform(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw std::runtime_error(path + ": cannot open");
    }

    Waveform waveform;
    std::string text;
    std::size_t line = 0;
    std::size_t blank_line = 0;
    while (std::getline(file, text)) {
        ++line;
        std::istringstream fields(text);
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token) {
            tokens.push_back(token);
        }

        // A blank line ends a wrdata block, so data after one belongs to another run.
        if (tokens.empty()) {
            if (blank_line == 0) {
                blank_line = line;
            }
            continue;
        }
        if (blank_line != 0 && !waveform.time.empty()) {
            throw line_error(path, line, "data after a blank line (more than one block)");
        }
        if (tokens.size() != 2) {
            throw line_error(path, line, "expected two columns (time, value), found " + std::to_string(tokens.size()));
        }

        double time = 0.0;
        double value = 0.0;
        if (!parse_number(tokens[0], time) || !parse_number(tokens[1], value)) {
            throw line_error(path, line, "not a number: '" + text + "'");
        }
        if (!waveform.time.empty() && time < waveform.time.back()) {
            throw line_error(path, line, "time goes backwards");
        }

        // ngspice can repeat a time point at a breakpoint, and the later value holds.
        if (!waveform.time.empty() && time == waveform.time.back()) {
            waveform.value.back() = value;
            continue;
        }
        waveform.time.push_back(time);
        waveform.value.push_back(value);
        blank_line = 0;
    }
    if (file.bad()) {
        throw std::runtime_error(path + ": read error");
    }
    if (waveform.time.size() < 2) {
        throw std::runtime_error(path + ": fewer than two samples");
    }
    return waveform;
}

std::vector<double> resample(const Waveform& waveform, double start, double step, std::size_t count) {
    const std::vector<double>& time = waveform.time;
    const std::vector<double>& value = waveform.value;
    if (count == 0 || step <= 0.0) {
        throw std::runtime_error("resampling needs a positive step and count");
    }
    const double last = start + step * static_cast<double>(count - 1);
    if (start < time.front() || last > time.back()) {
        throw std::runtime_error("resampling window lies outside the waveform");
    }

    std::vector<double> samples(count);
    std::size_t segment = 0;
    for (std::size_t k = 0; k < count; ++k) {
        const double t = start + step * static_cast<double>(k);
        while (segment + 2 < time.size() && time[segment + 1] < t) {
            ++segment;
        }
        const double span = time[segment + 1] - time[segment];
        const double fraction = (t - time[segment]) / span;
        samples[k] = value[segment] + fraction * (value[segment + 1] - value[segment]);
    }
    return samples;
}

double uniform_rate(const Waveform& waveform, double tolerance) {
    const std::vector<double>& time = waveform.time;
    const double mean_step = (time.back() - time.front()) / static_cast<double>(time.size() - 1);
    for (std::size_t k = 1; k < time.size(); ++k) {
        const double step = time[k] - time[k - 1];
        if (std::fabs(step - mean_step) > tolerance * mean_step) {
            std::ostringstream text;
            text << "sample " << k + 1 << " at " << time[k] << " s is off the uniform grid of " << mean_step << " s";
            throw std::runtime_error(text.str());
        }
    }
    return 1.0 / mean_step;
}

}  // namespace mikal
