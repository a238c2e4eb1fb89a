// jitter_integrate: rms jitter of a single-sideband phase-noise profile.
#include <cmath>
#include <cstdio>
#include <exception>

#include "command_line.hpp"
#include "phase_noise.hpp"

namespace {

const char* const usage_text =
    "usage: jitter_integrate --f0 HZ [--f1 HZ] [--f2 HZ] FILE\n"
    "\n"
    "FILE holds L(f), one offset (Hz) and level (dBc/Hz) a line. The profile\n"
    "is a straight line on log-log axes between points, and its end segments\n"
    "carry on beyond the first and last points. The rms jitter from --f1\n"
    "(1e5) to --f2 (25e6) is sqrt(2 * integral of L) / (2 pi f0).\n";

int run(const mikal::CommandLine& options) {
    if (options.files().size() != 1) {
        throw mikal::UsageError("one profile file is needed");
    }
    const double carrier = options.number("f0");
    const double low = options.number("f1", 1e5);
    const double high = options.number("f2", 25e6);
    if (!(carrier > 0.0) || !(low > 0.0) || !(high > low)) {
        throw mikal::UsageError("--f0 must be positive and 0 < --f1 < --f2");
    }

    const mikal::PowerLaw profile = mikal::from_dbc(mikal::read_profile(options.files()[0]));
    if (low < profile.first() || high > profile.last()) {
        std::fprintf(stderr, "jitter_integrate: the profile spans %.6g to %.6g Hz and is extended along its end slopes\n",
                     profile.first(), profile.last());
    }
    const double phase_power = 2.0 * profile.integral(low, high);
    const double jitter = mikal::rms_jitter(profile, low, high, carrier);
    std::printf("phase_rms_rad = %.6g\n", std::sqrt(phase_power));
    std::printf("jitter_s = %.6g\n", jitter);
    std::printf("jitter_ps = %.4f\n", jitter * 1e12);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const mikal::CommandLine options(argc, argv, {"f0", "f1", "f2"});
        if (options.help()) {
            std::fputs(usage_text, stdout);
            return 0;
        }
        return run(options);
    } catch (const mikal::UsageError& error) {
        std::fprintf(stderr, "jitter_integrate: %s\n\n", error.what());
        std::fputs(usage_text, stderr);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jitter_integrate: %s\n", error.what());
        return 1;
    }
}
