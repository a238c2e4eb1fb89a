// spur_readout: fractional spurs of an oscillator from its control voltage.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "tone.hpp"
#include "waveform.hpp"

namespace {

const char* const usage_text =
    "usage: spur_readout --kv HZ_PER_V [options] FILE\n"
    "\n"
    "FILE holds two columns, time (s) and control voltage (V), as written by\n"
    "ngspice wrdata. The window from --start to --stop is cut to a whole number\n"
    "of periods of fref/denominator and resampled uniformly. Every offset\n"
    "k*fref/denominator up to --fmax that is not a multiple of fref is read\n"
    "as a sideband level in dBc, and the largest is printed as spur_dbc.\n"
    "\n"
    "  --kv HZ_PER_V         oscillator gain (required)\n"
    "  --fref HZ             reference frequency (50e6)\n"
    "  --denominator D       fraction denominator (4)\n"
    "  --fmax HZ             highest offset read (fref/2)\n"
    "  --start S             window start (first sample)\n"
    "  --stop S              window end limit (last sample)\n"
    "  --tone HZ             also print the level at HZ (repeatable)\n"
    "  --window hann|rect    analysis window (hann)\n"
    "  --points N            samples a period of fref/denominator (64*denominator)\n";

struct Options {
    double kv = 0.0;
    double fref = 50e6;
    long denominator = 4;
    double fmax = 0.0;
    bool has_start = false;
    double start = 0.0;
    bool has_stop = false;
    double stop = 0.0;
    std::vector<double> tones;
    mikal::Window window = mikal::Window::hann;
    long points = 0;
    std::string path;
};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct HelpRequest {};

double parse_double(const std::string& option, const char* text) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) {
        throw UsageError(option + ": not a number: " + text);
    }
    return value;
}

long parse_long(const std::string& option, const char* text) {
    char* end = nullptr;
    const long value = std::strtol(text, &end, 10);
    if (end == text || *end != '\0') {
        throw UsageError(option + ": not an integer: " + text);
    }
    return value;
}

Options parse_options(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument.rfind("--", 0) != 0) {
            if (!options.path.empty()) {
                throw UsageError("more than one input file");
            }
            options.path = argument;
            continue;
        }
        if (argument == "--help") {
            throw HelpRequest();
        }
        if (i + 1 >= argc) {
            throw UsageError(argument + ": missing value");
        }
        const char* value = argv[++i];
        if (argument == "--kv") {
            options.kv = parse_double(argument, value);
        } else if (argument == "--fref") {
            options.fref = parse_double(argument, value);
        } else if (argument == "--denominator") {
            options.denominator = parse_long(argument, value);
        } else if (argument == "--fmax") {
            options.fmax = parse_double(argument, value);
        } else if (argument == "--start") {
            options.has_start = true;
            options.start = parse_double(argument, value);
        } else if (argument == "--stop") {
            options.has_stop = true;
            options.stop = parse_double(argument, value);
        } else if (argument == "--tone") {
            options.tones.push_back(parse_double(argument, value));
        } else if (argument == "--window") {
            const std::string name = value;
            if (name == "hann") {
                options.window = mikal::Window::hann;
            } else if (name == "rect") {
                options.window = mikal::Window::rectangular;
            } else {
                throw UsageError("--window: hann or rect, not " + name);
            }
        } else if (argument == "--points") {
            options.points = parse_long(argument, value);
        } else {
            throw UsageError("unknown option " + argument);
        }
    }

    if (options.path.empty()) {
        throw UsageError("no input file");
    }
    if (options.kv <= 0.0) {
        throw UsageError("--kv must be given and positive");
    }
    if (options.fref <= 0.0 || options.denominator < 2) {
        throw UsageError("--fref must be positive and --denominator at least 2");
    }
    if (options.fmax == 0.0) {
        options.fmax = options.fref / 2.0;
    }
    if (options.points == 0) {
        options.points = 64 * options.denominator;
    }
    if (options.points < 4) {
        throw UsageError("--points must be at least 4");
    }
    for (double tone : options.tones) {
        if (tone <= 0.0) {
            throw UsageError("--tone must be positive");
        }
    }
    return options;
}

int run(const Options& options) {
    const mikal::Waveform waveform = mikal::read_waveform(options.path);

    // window: whole periods of the lowest offset
    const double lowest = options.fref / static_cast<double>(options.denominator);
    const double period = 1.0 / lowest;
    const double start = options.has_start ? options.start : waveform.time.front();
    const double stop = options.has_stop ? std::min(options.stop, waveform.time.back()) : waveform.time.back();
    if (start < waveform.time.front() || start >= stop) {
        throw std::runtime_error(options.path + ": window start outside the waveform");
    }
    const long periods = static_cast<long>(std::floor((stop - start) / period * (1.0 + 1e-12)));
    if (periods < 1) {
        throw std::runtime_error(options.path + ": window shorter than one period of fref/denominator");
    }

    const std::size_t count = static_cast<std::size_t>(periods) * static_cast<std::size_t>(options.points);
    const double step = period / static_cast<double>(options.points);
    const std::vector<double> samples = mikal::resample(waveform, start, step, count);
    const double rate = 1.0 / step;
    const double window_length = static_cast<double>(count) * step;

    std::printf("window_start_s = %.9g\n", start);
    std::printf("window_length_s = %.9g\n", window_length);
    std::printf("window_periods = %ld\n", periods);

    // fractional offsets
    bool found = false;
    double worst_dbc = 0.0;
    double worst_offset = 0.0;
    for (long k = 1;; ++k) {
        const double offset = lowest * static_cast<double>(k);
        if (offset > options.fmax * (1.0 + 1e-12)) {
            break;
        }
        if (k % options.denominator == 0) {
            continue;
        }
        const double amplitude = mikal::tone_amplitude(samples, rate, offset, options.window);
        const double level = mikal::sideband_dbc(amplitude, options.kv, offset);
        std::printf("offset %.6g Hz: %.2f dBc (%.4g V)\n", offset, level, amplitude);
        if (!found || level > worst_dbc) {
            found = true;
            worst_dbc = level;
            worst_offset = offset;
        }
    }
    if (!found) {
        throw std::runtime_error("no fractional offset below --fmax");
    }

    // requested tones
    for (double tone : options.tones) {
        const double cycles = tone * window_length;
        if (std::fabs(cycles - std::round(cycles)) > 1e-6 * std::max(1.0, cycles)) {
            std::fprintf(stderr, "spur_readout: warning: %.6g Hz has no whole number of periods in the window\n", tone);
        }
        const double amplitude = mikal::tone_amplitude(samples, rate, tone, options.window);
        std::printf("tone %.6g Hz: %.2f dBc (%.4g V)\n", tone, mikal::sideband_dbc(amplitude, options.kv, tone), amplitude);
    }

    std::printf("spur_dbc = %.2f\n", worst_dbc);
    std::printf("spur_offset_hz = %.6g\n", worst_offset);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(parse_options(argc, argv));
    } catch (const HelpRequest&) {
        std::fputs(usage_text, stdout);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "spur_readout: %s\n\n", error.what());
        std::fputs(usage_text, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "spur_readout: %s\n", error.what());
        return 1;
    }
}
