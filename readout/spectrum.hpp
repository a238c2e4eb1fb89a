// Power spectral density of uniformly sampled records, and the tones in it.
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

namespace mikal {

// Discrete Fourier transform of any length (radix 2, Bluestein otherwise).
std::vector<std::complex<double>> fourier_transform(const std::vector<std::complex<double>>& input);

enum class Detrend { mean, linear };

struct SpectrumOptions {
    std::size_t segment = 0;  // samples a Welch segment, 0 for the whole record
    double overlap = 0.5;
    Detrend detrend = Detrend::mean;
};

// One-sided density on bins k * resolution, k = 0 .. segment / 2, Hann window.
// A bin stands for the band within half a resolution of its frequency, clipped
// at 0 and at the Nyquist frequency.
struct Spectrum {
    double rate = 0.0;
    double resolution = 0.0;
    double noise_bandwidth = 0.0;
    std::size_t segments = 0;
    std::vector<double> frequency;
    std::vector<double> density;

    double bin_width(std::size_t k) const;
    double power(double low, double high) const;
};

Spectrum power_spectral_density(const std::vector<double>& samples, double rate, const SpectrumOptions& options);

struct ToneRule {
    double threshold_db = 15.0;   // peak bin over the local median
    std::size_t lobe = 3;         // half-width in bins of the summed main lobe
    std::size_t span = 32;        // bins each side for the median, beyond the lobe
};

struct Tone {
    double frequency = 0.0;
    double power = 0.0;     // above the floor, summed over the main lobe
    double floor = 0.0;     // local median density
    double excess_db = 0.0; // peak bin over the floor
};

// Discrete tones with their peak bin between low and high, largest first.
std::vector<Tone> find_tones(const Spectrum& spectrum, double low, double high, const ToneRule& rule);

// Largest lobe-wide power between low and high with no floor taken off, the
// ceiling of any tone that the rule cannot separate from the noise.
Tone largest_lobe(const Spectrum& spectrum, double low, double high, const ToneRule& rule);

}  // namespace mikal
