// jitter_budget: integrated output jitter of the model's loop, source by source.
#include <cmath>
#include <complex>
#include <cstdio>
#include <exception>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "loop.hpp"
#include "parameters.hpp"
#include "phase_noise.hpp"
#include "spectrum.hpp"
#include "waveform.hpp"

namespace {

constexpr double two_pi = 6.283185307179586;

const char* const usage_text =
    "usage: jitter_budget --loop FILE --params FILE --residue FILE [--f1 HZ] [--f2 HZ]\n"
    "\n"
    "--loop is the model's loop file (icp kv n f0 r1 c1 c2 r3 c3 opamp_gbw\n"
    "delay), --params the parameter file of the model bench, and --residue the\n"
    "model's noiseless phase error with the DAC on, one sample (time in s,\n"
    "error in s) a reference cycle. The jitter from --f1 (1e5) to --f2 (25e6)\n"
    "is printed for each source and in total (root sum of squares).\n";

// integral of a density over frequency, Simpson's rule on a log axis
double integrate(const std::function<double(double)>& density, double low, double high) {
    const double span = std::log(high / low);
    const int intervals = 2 * static_cast<int>(std::ceil(span / std::log(10.0) * 1000.0));
    const double step = span / intervals;
    double total = 0.0;
    for (int i = 0; i <= intervals; ++i) {
        const double frequency = low * std::exp(step * i);
        const double weight = (i == 0 || i == intervals) ? 1.0 : (i % 2 == 1 ? 4.0 : 2.0);
        total += weight * density(frequency) * frequency;
    }
    return total * step / 3.0;
}

void note_extension(const std::string& key, const mikal::PowerLaw& profile, double low, double high) {
    if (profile.first() == profile.last()) {
        std::fprintf(stderr, "jitter_budget: %s has one point and is taken as flat\n", key.c_str());
    } else if (low < profile.first() || high > profile.last()) {
        std::fprintf(stderr, "jitter_budget: %s spans %.6g to %.6g Hz and is extended along its end slopes\n",
                     key.c_str(), profile.first(), profile.last());
    }
}

void compare_filter(const mikal::KeyFile& loop_file, const mikal::KeyFile& parameters) {
    for (const std::string key : {"r1", "c1", "c2", "r3", "c3", "opamp_gbw", "tuning_pole"}) {
        const double in_loop = loop_file.number(key);
        const double measured = parameters.number(key);
        if (std::fabs(in_loop - measured) > 0.01 * measured) {
            std::fprintf(stderr, "jitter_budget: note: %s is %.6g in the loop file and %.6g in the parameter file; "
                                 "the loop file is used\n",
                         key.c_str(), in_loop, measured);
        }
    }
}

std::string hertz(double value) {
    std::ostringstream text;
    text << value << " Hz";
    return text.str();
}

double residue_jitter(const std::string& path, double low, double high) {
    const mikal::Waveform waveform = mikal::read_waveform(path);
    double rate = 0.0;
    try {
        rate = mikal::uniform_rate(waveform, 0.01);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
    if (rate / 2.0 < high * (1.0 - 1e-6)) {
        throw std::runtime_error(path + ": its Nyquist frequency of " + hertz(rate / 2.0) + " lies below " + hertz(high));
    }

    // Drift is taken out with a straight line, so that a slow settling tail
    // does not leak into the lowest bins.
    mikal::SpectrumOptions options;
    options.detrend = mikal::Detrend::linear;
    const mikal::Spectrum spectrum = mikal::power_spectral_density(waveform.value, rate, options);
    if (spectrum.resolution > low / 2.0) {
        throw std::runtime_error(path + ": " + std::to_string(waveform.value.size()) + " samples resolve only " +
                                 hertz(spectrum.resolution) + ", and half of " + hertz(low) + " is needed");
    }
    return std::sqrt(spectrum.power(low, high));
}

int run(const mikal::CommandLine& options) {
    if (!options.files().empty()) {
        throw mikal::UsageError("unexpected argument " + options.files()[0]);
    }
    const double low = options.number("f1", 1e5);
    const double high = options.number("f2", 25e6);
    if (!(low > 0.0) || !(high > low)) {
        throw mikal::UsageError("0 < --f1 < --f2 must hold");
    }
    const mikal::KeyFile loop_file = mikal::read_loop(options.text("loop"));
    const mikal::KeyFile parameters = mikal::read_parameters(options.text("params"));
    const double residue = residue_jitter(options.text("residue"), low, high);

    const mikal::Loop loop = mikal::Loop::from(loop_file);
    const double fref = parameters.number("fref");

    // f0 is read off the tuning table at the settled Vctrl, so it lies only near n fref
    if (std::fabs(loop.f0 - loop.n * fref) > 0.01 * loop.f0) {
        throw std::runtime_error(loop_file.path + ": f0 lies more than 1% from n times fref of " + parameters.path);
    }
    compare_filter(loop_file, parameters);

    const mikal::PowerLaw ring = mikal::from_dbc(mikal::profile(parameters, "ring_pn"));
    const mikal::PowerLaw pump = mikal::PowerLaw(mikal::profile(parameters, "pump_noise"));
    const mikal::PowerLaw opamp = mikal::PowerLaw(mikal::profile(parameters, "opamp_noise"));
    const mikal::PowerLaw bias = mikal::PowerLaw(mikal::profile(parameters, "bias_noise"));
    const double reference = std::pow(10.0, parameters.number("ref_pn") / 10.0);
    note_extension("ring_pn", ring, low, high);
    note_extension("pump_noise", pump, low, high);
    note_extension("opamp_noise", opamp, low, high);
    note_extension("bias_noise", bias, low, high);

    // Every density below is L(f) of the output, half the phase density.
    const auto high_pass = [&](double f) { return std::norm(1.0 / (1.0 + loop.open_loop(f))); };
    const auto current = [&](const mikal::PowerLaw& source) {
        return [&, source](double f) { return 0.5 * source(f) * std::norm(loop.forward(f)) * high_pass(f); };
    };
    const auto ring_density = [&](double f) { return ring(f) * high_pass(f); };
    const auto opamp_density = [&](double f) {
        const std::complex<double> gain = loop.follower(f) * loop.kv / f;
        return 0.5 * opamp(f) * std::norm(gain) * high_pass(f);
    };
    const auto reference_density = [&](double f) {
        const std::complex<double> open = loop.open_loop(f);
        return reference * loop.n * loop.n * std::norm(open / (1.0 + open));
    };

    const auto seconds = [&](double ssb_power) { return std::sqrt(2.0 * ssb_power) / (two_pi * loop.f0); };
    struct Share {
        const char* name;
        double jitter;
    };
    const std::vector<Share> shares = {
        {"ring", seconds(integrate(ring_density, low, high))},
        {"pump", seconds(integrate(current(pump), low, high))},
        {"opamp", seconds(integrate(opamp_density, low, high))},
        {"bias", seconds(integrate(current(bias), low, high))},
        {"reference", seconds(integrate(reference_density, low, high))},
        {"residue", residue},
    };

    std::printf("unity_gain_hz = %.6g\n", loop.unity_gain_frequency());
    std::printf("phase_margin_deg = %.2f\n", loop.phase_margin_deg());
    double total = 0.0;
    for (const Share& share : shares) {
        std::printf("jitter_%s_ps = %.4f\n", share.name, share.jitter * 1e12);
        total += share.jitter * share.jitter;
    }
    std::printf("jitter_ps = %.4f\n", std::sqrt(total) * 1e12);
    std::fprintf(stderr,
                 "jitter_budget: %.6g to %.6g Hz at N = %.6g; an estimate from simulated sensitivities and device "
                 "noise\n",
                 low, high, loop.n);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const mikal::CommandLine options(argc, argv, {"loop", "params", "residue", "f1", "f2"});
        if (options.help()) {
            std::fputs(usage_text, stdout);
            return 0;
        }
        return run(options);
    } catch (const mikal::UsageError& error) {
        std::fprintf(stderr, "jitter_budget: %s\n\n", error.what());
        std::fputs(usage_text, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jitter_budget: %s\n", error.what());
        return 1;
    }
}
