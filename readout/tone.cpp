#include "tone.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace mikal {

double tone_amplitude(const std::vector<double>& samples, double rate, double frequency, Window window) {
    const std::size_t count = samples.size();
    if (count < 2 || rate <= 0.0) {
        throw std::runtime_error("tone_amplitude: too few samples");
    }
    constexpr double two_pi = 6.283185307179586;

    double mean = 0.0;
    for (double sample : samples) {
        mean += sample;
    }
    mean /= static_cast<double>(count);

    // Periodic Hann, whose sidelobes vanish on the other bins of a coherent record.
    double real = 0.0;
    double imaginary = 0.0;
    double weight_sum = 0.0;
    const double step = two_pi * frequency / rate;
    for (std::size_t k = 0; k < count; ++k) {
        double weight = 1.0;
        if (window == Window::hann) {
            weight = 0.5 - 0.5 * std::cos(two_pi * static_cast<double>(k) / static_cast<double>(count));
        }
        const double phase = step * static_cast<double>(k);
        const double x = (samples[k] - mean) * weight;
        real += x * std::cos(phase);
        imaginary -= x * std::sin(phase);
        weight_sum += weight;
    }
    return 2.0 * std::hypot(real, imaginary) / weight_sum;
}

double sideband_dbc(double amplitude, double kv, double offset) {
    if (kv <= 0.0 || offset <= 0.0) {
        throw std::runtime_error("sideband_dbc: kv and offset must be positive");
    }

    // Narrowband FM: modulation index kv * amplitude / offset, half of it in each sideband.
    const double ratio = std::max(kv * amplitude / (2.0 * offset), 1e-20);
    return 20.0 * std::log10(ratio);
}

}  // namespace mikal
