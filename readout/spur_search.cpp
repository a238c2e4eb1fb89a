// spur_search: the largest discrete tone at any offset, in dBc of the carrier.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <stdexcept>
#include <string>
#include <vector>

#include "command_line.hpp"
#include "spectrum.hpp"
#include "waveform.hpp"

namespace {

constexpr double two_pi = 6.283185307179586;

const char* const usage_text =
    "usage: spur_search --input phase --f0 HZ [options] FILE\n"
    "       spur_search --input vctrl --kv HZ_PER_V [options] FILE\n"
    "\n"
    "A phase FILE holds the time (s) and the phase error (s) of one sample a\n"
    "reference cycle, on a uniform grid. A vctrl FILE holds time (s) and\n"
    "control voltage (V) as written by ngspice wrdata, and is resampled at\n"
    "--rate. A tone counts when its peak bin stands --threshold dB over the\n"
    "median of the bins around it and its neighbours fit a Hann main lobe.\n"
    "Its level is the lobe's power over that median, as the level of each\n"
    "first sideband of the carrier.\n"
    "\n"
    "  --f0 HZ            carrier of the phase error (phase input)\n"
    "  --kv HZ_PER_V      oscillator gain (vctrl input)\n"
    "  --rate HZ          resampling rate of vctrl input (400e6)\n"
    "  --start S          vctrl window start (first sample)\n"
    "  --stop S           vctrl window end (last sample)\n"
    "  --fmin HZ          lowest offset searched (4 bins)\n"
    "  --fmax HZ          highest offset searched (Nyquist)\n"
    "  --threshold DB     peak over the local median (15)\n"
    "  --segments K       Welch segments at 50% overlap (1)\n"
    "  --list K           tones printed (10)\n";

double level_dbc(double phase_power) {
    return 10.0 * std::log10(std::max(phase_power / 2.0, 1e-30));
}

int run(const mikal::CommandLine& options) {
    if (options.files().size() != 1) {
        throw mikal::UsageError("one input file is needed");
    }
    const std::string& path = options.files()[0];
    const std::string input = options.text("input");
    if (input != "phase" && input != "vctrl") {
        throw mikal::UsageError("--input: phase or vctrl, not " + input);
    }
    const double threshold = options.number("threshold", 15.0);
    const double segments = options.number("segments", 1.0);
    const double list = options.number("list", 10.0);
    if (!(segments >= 1.0) || segments != std::floor(segments) || !(list >= 0.0)) {
        throw mikal::UsageError("--segments must be a whole number, 1 or more, and --list not negative");
    }

    const mikal::Waveform waveform = mikal::read_waveform(path);
    std::vector<double> samples;
    double rate = 0.0;
    double carrier = 0.0;
    double kv = 0.0;
    if (input == "phase") {
        carrier = options.number("f0");
        if (!(carrier > 0.0)) {
            throw mikal::UsageError("--f0 must be positive");
        }
        if (options.has("kv") || options.has("rate") || options.has("start") || options.has("stop")) {
            throw mikal::UsageError("--kv, --rate, --start and --stop belong to vctrl input");
        }
        try {
            rate = mikal::uniform_rate(waveform, 0.01);
        } catch (const std::exception& error) {
            throw std::runtime_error(path + ": " + error.what());
        }
        samples = waveform.value;
    } else {
        kv = options.number("kv");
        rate = options.number("rate", 400e6);
        if (!(kv > 0.0) || !(rate > 0.0)) {
            throw mikal::UsageError("--kv and --rate must be positive");
        }
        if (options.has("f0")) {
            throw mikal::UsageError("--f0 belongs to phase input");
        }
        const double start = options.number("start", waveform.time.front());
        const double stop = std::min(options.number("stop", waveform.time.back()), waveform.time.back());
        if (start < waveform.time.front() || !(stop > start)) {
            throw std::runtime_error(path + ": window outside the waveform");
        }
        const auto count = static_cast<std::size_t>(std::floor((stop - start) * rate * (1.0 + 1e-12))) + 1;
        samples = mikal::resample(waveform, start, 1.0 / rate, count);
    }

    // spectrum
    mikal::SpectrumOptions spectrum_options;
    spectrum_options.segment = static_cast<std::size_t>(2.0 * static_cast<double>(samples.size()) / (segments + 1.0));
    if (segments == 1.0) {
        spectrum_options.segment = samples.size();
    }
    mikal::Spectrum spectrum = mikal::power_spectral_density(samples, rate, spectrum_options);

    // to phase in rad^2/Hz
    for (std::size_t k = 0; k < spectrum.density.size(); ++k) {
        if (input == "phase") {
            spectrum.density[k] *= (two_pi * carrier) * (two_pi * carrier);
        } else if (k == 0) {
            spectrum.density[k] = 0.0;
        } else {
            const double gain = kv / spectrum.frequency[k];
            spectrum.density[k] *= gain * gain;
        }
    }

    mikal::ToneRule rule;
    rule.threshold_db = threshold;
    const double nyquist = rate / 2.0;
    const double low = options.number("fmin", static_cast<double>(rule.lobe + 1) * spectrum.resolution);
    const double high = options.number("fmax", nyquist);
    if (!(low > 0.0) || !(high > low)) {
        throw mikal::UsageError("0 < --fmin < --fmax must hold");
    }
    if (high > nyquist * (1.0 + 1e-9)) {
        char text[96];
        std::snprintf(text, sizeof text, "--fmax lies above the Nyquist frequency of %g Hz", nyquist);
        throw mikal::UsageError(text);
    }

    std::printf("sample_rate_hz = %.9g\n", rate);
    std::printf("resolution_hz = %.6g\n", spectrum.resolution);
    std::printf("segments = %zu\n", spectrum.segments);

    const std::vector<mikal::Tone> tones = mikal::find_tones(spectrum, low, high, rule);
    for (std::size_t i = 0; i < tones.size() && static_cast<double>(i) < list; ++i) {
        std::printf("tone %.6g Hz: %.2f dBc, %.1f dB over the floor\n", tones[i].frequency, level_dbc(tones[i].power),
                    tones[i].excess_db);
    }

    if (tones.empty()) {
        const mikal::Tone ceiling = mikal::largest_lobe(spectrum, low, high, rule);
        std::fprintf(stderr,
                     "spur_search: no tone passes the rule; spur_dbc is the largest lobe-wide power, a ceiling\n");
        std::printf("spur_found = 0\n");
        std::printf("spur_dbc = %.2f\n", level_dbc(ceiling.power));
        std::printf("spur_offset_hz = %.6g\n", ceiling.frequency);
        return 0;
    }
    const mikal::Tone& largest = tones.front();
    if (largest.frequency > nyquist - static_cast<double>(rule.lobe) * spectrum.resolution) {
        std::fprintf(stderr,
                     "spur_search: warning: the largest tone lies within the lobe of the Nyquist frequency, where its "
                     "level depends on the sampling phase\n");
    }
    std::printf("spur_found = 1\n");
    std::printf("spur_dbc = %.2f\n", level_dbc(largest.power));
    std::printf("spur_offset_hz = %.6g\n", largest.frequency);
    std::printf("floor_dbc_hz = %.2f\n", level_dbc(largest.floor));
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const mikal::CommandLine options(
            argc, argv, {"input", "f0", "kv", "rate", "start", "stop", "fmin", "fmax", "threshold", "segments", "list"});
        if (options.help()) {
            std::fputs(usage_text, stdout);
            return 0;
        }
        return run(options);
    } catch (const mikal::UsageError& error) {
        std::fprintf(stderr, "spur_search: %s\n\n", error.what());
        std::fputs(usage_text, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "spur_search: %s\n", error.what());
        return 1;
    }
}
