// Known-answer tests of the spectrum library and the power-law integral.
#include <cmath>
#include <complex>
#include <cstdio>
#include <random>
#include <string>
#include <vector>

#include "phase_noise.hpp"
#include "spectrum.hpp"

namespace {

constexpr double pi = 3.141592653589793;

int cases = 0;
int failures = 0;

void check(const std::string& name, double got, double expected, double tolerance) {
    ++cases;
    const bool pass = std::fabs(got - expected) <= tolerance;
    std::printf("%s %s: %.6g (expected %.6g within %.3g)\n", pass ? "PASS" : "FAIL", name.c_str(), got, expected,
                tolerance);
    if (!pass) {
        ++failures;
    }
}

// Box-Muller on the 64-bit Mersenne twister, whose sequence the standard fixes
class Gaussian {
public:
    explicit Gaussian(unsigned long long seed) : engine_(seed) {}
    double operator()() {
        const double u1 = (static_cast<double>(engine_() >> 11) + 0.5) * 0x1p-53;
        const double u2 = static_cast<double>(engine_() >> 11) * 0x1p-53;
        return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * pi * u2);
    }

private:
    std::mt19937_64 engine_;
};

double transform_error(std::size_t length) {
    Gaussian noise(length);
    std::vector<std::complex<double>> input(length);
    for (auto& value : input) {
        value = {noise(), noise()};
    }
    const auto output = mikal::fourier_transform(input);
    double worst = 0.0;
    for (std::size_t k = 0; k < length; ++k) {
        std::complex<double> direct = 0.0;
        for (std::size_t n = 0; n < length; ++n) {
            direct += input[n] * std::polar(1.0, -2.0 * pi * static_cast<double>((k * n) % length) /
                                                     static_cast<double>(length));
        }
        worst = std::max(worst, std::abs(output[k] - direct));
    }
    return worst;
}

// mean density over the bins away from DC and Nyquist
double mean_density(const mikal::Spectrum& spectrum) {
    double total = 0.0;
    std::size_t count = 0;
    for (std::size_t k = 2; k + 2 < spectrum.density.size(); ++k) {
        total += spectrum.density[k];
        ++count;
    }
    return total / static_cast<double>(count);
}

}  // namespace

int main() {
    // transform against the plain sum, radix 2 and Bluestein lengths
    for (std::size_t length : {64, 100, 37, 1}) {
        check("dft_length_" + std::to_string(length), transform_error(length), 0.0, 1e-9 * static_cast<double>(length));
    }

    // white noise of 2 ps rms at 50 MHz reads s^2 / (fs / 2)
    const double rate = 50e6;
    const double sigma = 2e-12;
    Gaussian noise(20261220);
    std::vector<double> white(50000);
    for (double& value : white) {
        value = sigma * noise();
    }
    mikal::SpectrumOptions welch;
    welch.segment = 4096;
    const mikal::Spectrum spectrum = mikal::power_spectral_density(white, rate, welch);
    const double expected = sigma * sigma / (rate / 2.0);
    check("white_density_ratio", mean_density(spectrum) / expected, 1.0, 0.03);
    check("white_power_ratio", spectrum.power(0.0, rate / 2.0) / (sigma * sigma), 1.0, 0.03);
    check("white_half_band_ratio", spectrum.power(0.0, rate / 4.0) / (sigma * sigma), 0.5, 0.02);
    check("hann_noise_bandwidth_bins", spectrum.noise_bandwidth / spectrum.resolution, 1.5, 1e-9);

    // an odd segment goes through Bluestein and has no Nyquist bin
    welch.segment = 3001;
    const mikal::Spectrum odd = mikal::power_spectral_density(white, rate, welch);
    check("white_odd_segment_ratio", mean_density(odd) / expected, 1.0, 0.03);
    check("white_odd_power_ratio", odd.power(0.0, rate / 2.0) / (sigma * sigma), 1.0, 0.03);

    // the whole record as one periodogram
    const mikal::Spectrum single = mikal::power_spectral_density(white, rate, mikal::SpectrumOptions());
    check("white_single_power_ratio", single.power(0.0, rate / 2.0) / (sigma * sigma), 1.0, 0.03);

    // a tone of 3 ps at 16.67 MHz, off the bin grid, holds A^2 / 2 in its lobe
    const double amplitude = 3e-12;
    const double frequency = 16.67e6;
    std::vector<double> tone(20000);
    for (std::size_t k = 0; k < tone.size(); ++k) {
        tone[k] = amplitude * std::sin(2.0 * pi * frequency * static_cast<double>(k) / rate + 0.4) +
                  0.01 * sigma * noise();
    }
    const mikal::Spectrum tone_spectrum = mikal::power_spectral_density(tone, rate, mikal::SpectrumOptions());
    const double resolution = tone_spectrum.resolution;
    const double lobe = tone_spectrum.power(frequency - 4.0 * resolution, frequency + 4.0 * resolution);
    check("tone_lobe_power_ratio", lobe / (amplitude * amplitude / 2.0), 1.0, 0.01);
    const auto tones = mikal::find_tones(tone_spectrum, 1e6, rate / 2.0, mikal::ToneRule());
    check("tone_count", static_cast<double>(tones.size()), 1.0, 0.0);
    if (!tones.empty()) {
        check("tone_power_db", 10.0 * std::log10(tones[0].power / (amplitude * amplitude / 2.0)), 0.0, 0.1);
        check("tone_frequency_bins", (tones[0].frequency - frequency) / resolution, 0.0, 0.15);
    }

    // tones on a bin, a quarter off and half off: one tone each, its full power
    for (double offset : {0.0, 0.25, 0.5}) {
        const double centre = (1500.0 + offset) * rate / 4096.0;
        std::vector<double> record(4096);
        for (std::size_t k = 0; k < record.size(); ++k) {
            record[k] = amplitude * std::cos(2.0 * pi * centre * static_cast<double>(k) / rate) + 0.01 * sigma * noise();
        }
        const auto found = mikal::find_tones(mikal::power_spectral_density(record, rate, mikal::SpectrumOptions()), 1e6,
                                             rate / 2.0, mikal::ToneRule());
        const std::string name = "tone_offset_" + std::to_string(offset).substr(0, 4);
        check(name + "_count", static_cast<double>(found.size()), 1.0, 0.0);
        if (!found.empty()) {
            check(name + "_power_db", 10.0 * std::log10(found[0].power / (amplitude * amplitude / 2.0)), 0.0, 0.1);
        }
    }

    // noise alone gives no tone at the default rule, averaged or not
    const auto none = mikal::find_tones(spectrum, 1e5, rate / 2.0, mikal::ToneRule());
    check("white_false_tones", static_cast<double>(none.size()), 0.0, 0.0);
    const auto none_single = mikal::find_tones(single, 1e5, rate / 2.0, mikal::ToneRule());
    check("white_single_false_tones", static_cast<double>(none_single.size()), 0.0, 0.0);

    // a ramp is removed by the linear detrend and not by the mean
    std::vector<double> ramp(4096);
    for (std::size_t k = 0; k < ramp.size(); ++k) {
        ramp[k] = 1e-12 * static_cast<double>(k);
    }
    mikal::SpectrumOptions linear;
    linear.detrend = mikal::Detrend::linear;
    check("ramp_linear_detrend", mikal::power_spectral_density(ramp, rate, linear).power(0.0, rate / 2.0), 0.0, 1e-40);
    ++cases;
    if (mikal::power_spectral_density(ramp, rate, mikal::SpectrumOptions()).power(0.0, rate / 2.0) > 1e-24) {
        std::printf("PASS ramp_mean_detrend: the ramp stays\n");
    } else {
        std::printf("FAIL ramp_mean_detrend: the ramp vanished\n");
        ++failures;
    }

    // power laws: -20 dB/decade from -80 dBc/Hz at 100 kHz, and a flat line
    const mikal::PowerLaw sloped = mikal::from_dbc({{1e5, -80.0}, {1e6, -100.0}, {1e7, -120.0}});
    const double sloped_exact = 1e-8 * 1e5 * 1e5 * (1.0 / 1e5 - 1.0 / 25e6);
    check("power_law_sloped_ratio", sloped.integral(1e5, 25e6) / sloped_exact, 1.0, 1e-9);
    check("power_law_value_3e5", 10.0 * std::log10(sloped(3e5)), -80.0 - 20.0 * std::log10(3.0), 1e-9);
    const mikal::PowerLaw flat = mikal::from_dbc({{1e5, -100.0}, {1e7, -100.0}});
    check("power_law_flat_ratio", flat.integral(1e5, 25e6) / (1e-10 * (25e6 - 1e5)), 1.0, 1e-9);
    const mikal::PowerLaw inverse({{1e5, 1.0}, {1e6, 0.1}});
    check("power_law_inverse_ratio", inverse.integral(1e5, 1e7) / (1e5 * std::log(100.0)), 1.0, 1e-9);

    std::printf("spectrum tests: %d cases, %d failures\n", cases, failures);
    return failures == 0 ? 0 : 1;
}
