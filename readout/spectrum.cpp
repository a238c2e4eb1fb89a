#include "spectrum.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace mikal {

namespace {

constexpr double pi = 3.141592653589793;

using Complex = std::complex<double>;

bool power_of_two(std::size_t n) {
    return n != 0 && (n & (n - 1)) == 0;
}

// in-place iterative radix 2, forward sign
void radix_two(std::vector<Complex>& data, bool inverse) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) {
            j ^= bit;
        }
        j ^= bit;
        if (i < j) {
            std::swap(data[i], data[j]);
        }
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const double angle = (inverse ? 2.0 : -2.0) * pi / static_cast<double>(length);
        const std::size_t half = length / 2;
        for (std::size_t start = 0; start < n; start += length) {
            for (std::size_t k = 0; k < half; ++k) {
                const Complex twiddle = std::polar(1.0, angle * static_cast<double>(k));
                const Complex even = data[start + k];
                const Complex odd = data[start + k + half] * twiddle;
                data[start + k] = even + odd;
                data[start + k + half] = even - odd;
            }
        }
    }
    if (inverse) {
        for (Complex& value : data) {
            value /= static_cast<double>(n);
        }
    }
}

// Bluestein: the DFT as a convolution with a chirp, done by radix 2
std::vector<Complex> chirp_transform(const std::vector<Complex>& input) {
    const std::size_t n = input.size();
    std::size_t m = 1;
    while (m < 2 * n - 1) {
        m <<= 1;
    }

    // k^2 is taken modulo 2n so that the angle stays exact for long records
    std::vector<Complex> chirp(n);
    for (std::size_t k = 0; k < n; ++k) {
        const std::size_t square = static_cast<std::size_t>((static_cast<unsigned long long>(k) * k) % (2ULL * n));
        chirp[k] = std::polar(1.0, -pi * static_cast<double>(square) / static_cast<double>(n));
    }

    std::vector<Complex> a(m, 0.0);
    std::vector<Complex> b(m, 0.0);
    for (std::size_t k = 0; k < n; ++k) {
        a[k] = input[k] * chirp[k];
    }
    b[0] = std::conj(chirp[0]);
    for (std::size_t k = 1; k < n; ++k) {
        b[k] = std::conj(chirp[k]);
        b[m - k] = std::conj(chirp[k]);
    }
    radix_two(a, false);
    radix_two(b, false);
    for (std::size_t k = 0; k < m; ++k) {
        a[k] *= b[k];
    }
    radix_two(a, true);

    std::vector<Complex> output(n);
    for (std::size_t k = 0; k < n; ++k) {
        output[k] = a[k] * chirp[k];
    }
    return output;
}

void detrend(std::vector<double>& segment, Detrend kind) {
    const double count = static_cast<double>(segment.size());
    double mean = 0.0;
    for (double value : segment) {
        mean += value;
    }
    mean /= count;

    double slope = 0.0;
    const double centre = (count - 1.0) / 2.0;
    if (kind == Detrend::linear && segment.size() > 1) {
        double moment = 0.0;
        double spread = 0.0;
        for (std::size_t k = 0; k < segment.size(); ++k) {
            const double x = static_cast<double>(k) - centre;
            moment += x * (segment[k] - mean);
            spread += x * x;
        }
        slope = moment / spread;
    }
    for (std::size_t k = 0; k < segment.size(); ++k) {
        segment[k] -= mean + slope * (static_cast<double>(k) - centre);
    }
}

// reorders values
double median(std::vector<double>& values) {
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 == 0 ? 0.5 * (values[middle - 1] + values[middle]) : values[middle];
}

}  // namespace

std::vector<Complex> fourier_transform(const std::vector<Complex>& input) {
    if (input.empty()) {
        throw std::runtime_error("fourier_transform: empty input");
    }
    if (power_of_two(input.size())) {
        std::vector<Complex> data = input;
        radix_two(data, false);
        return data;
    }
    return chirp_transform(input);
}

double Spectrum::bin_width(std::size_t k) const {
    const double low = std::max(0.0, frequency[k] - 0.5 * resolution);
    const double high = std::min(0.5 * rate, frequency[k] + 0.5 * resolution);
    return std::max(0.0, high - low);
}

double Spectrum::power(double low, double high) const {
    double total = 0.0;
    for (std::size_t k = 0; k < density.size(); ++k) {
        const double bin_low = std::max(0.0, frequency[k] - 0.5 * resolution);
        const double bin_high = std::min(0.5 * rate, frequency[k] + 0.5 * resolution);
        const double overlap = std::min(high, bin_high) - std::max(low, bin_low);
        if (overlap > 0.0) {
            total += density[k] * overlap;
        }
    }
    return total;
}

Spectrum power_spectral_density(const std::vector<double>& samples, double rate, const SpectrumOptions& options) {
    const std::size_t count = samples.size();
    const std::size_t length = options.segment == 0 ? count : options.segment;
    if (!(rate > 0.0) || length < 8) {
        throw std::runtime_error("spectrum: a positive rate and at least 8 samples a segment are needed");
    }
    if (length > count) {
        throw std::runtime_error("spectrum: segment of " + std::to_string(length) + " samples is longer than the record of " +
                                 std::to_string(count));
    }
    if (!(options.overlap >= 0.0 && options.overlap < 1.0)) {
        throw std::runtime_error("spectrum: overlap must lie in [0, 1)");
    }
    const std::size_t overlap = static_cast<std::size_t>(std::lround(options.overlap * static_cast<double>(length)));
    const std::size_t step = std::max<std::size_t>(1, length - overlap);

    // periodic Hann
    std::vector<double> window(length);
    double window_sum = 0.0;
    double window_square = 0.0;
    for (std::size_t k = 0; k < length; ++k) {
        window[k] = 0.5 - 0.5 * std::cos(2.0 * pi * static_cast<double>(k) / static_cast<double>(length));
        window_sum += window[k];
        window_square += window[k] * window[k];
    }

    Spectrum spectrum;
    spectrum.rate = rate;
    spectrum.resolution = rate / static_cast<double>(length);
    spectrum.noise_bandwidth = rate * window_square / (window_sum * window_sum);
    const std::size_t bins = length / 2 + 1;
    spectrum.frequency.resize(bins);
    spectrum.density.assign(bins, 0.0);
    for (std::size_t k = 0; k < bins; ++k) {
        spectrum.frequency[k] = spectrum.resolution * static_cast<double>(k);
    }

    // Welch average
    std::vector<double> segment(length);
    std::vector<Complex> data(length);
    for (std::size_t start = 0; start + length <= count; start += step) {
        std::copy(samples.begin() + static_cast<long>(start), samples.begin() + static_cast<long>(start + length),
                  segment.begin());
        detrend(segment, options.detrend);
        for (std::size_t k = 0; k < length; ++k) {
            data[k] = segment[k] * window[k];
        }
        const std::vector<Complex> transform = fourier_transform(data);
        for (std::size_t k = 0; k < bins; ++k) {
            spectrum.density[k] += std::norm(transform[k]);
        }
        ++spectrum.segments;
    }

    // Every bin is doubled, DC and Nyquist too, because bin_width halves them.
    const double scale = 2.0 / (rate * window_square * static_cast<double>(spectrum.segments));
    for (double& value : spectrum.density) {
        value *= scale;
    }
    return spectrum;
}

namespace {

// density at bin j, mirrored about DC and Nyquist
double mirrored(const Spectrum& spectrum, long j) {
    const long length = static_cast<long>(std::lround(spectrum.rate / spectrum.resolution));
    long index = ((j % length) + length) % length;
    index = std::min(index, length - index);
    return spectrum.density[static_cast<std::size_t>(index)];
}

// magnitude of the Hann window's transform at x bins, relative to its peak
double hann_lobe(double x) {
    const double magnitude = std::fabs(x);
    if (magnitude < 1e-9) {
        return 1.0;
    }
    if (std::fabs(magnitude - 1.0) < 1e-9) {
        return 0.5;
    }
    return std::fabs(std::sin(pi * x) / (pi * x) / (1.0 - x * x));
}

// offset (0 to 0.5 bin) of a tone whose next bin holds ratio of its peak power
double lobe_offset(double ratio) {
    ratio = std::min(1.0, std::max(0.25, ratio));
    double low = 0.0;
    double high = 0.5;
    for (int i = 0; i < 40; ++i) {
        const double middle = 0.5 * (low + high);
        if (std::pow(hann_lobe(1.0 - middle) / hann_lobe(middle), 2.0) < ratio) {
            low = middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

double lobe_power(const Spectrum& spectrum, std::size_t peak, std::size_t lobe, double floor) {
    const std::size_t first = peak > lobe ? peak - lobe : 0;
    const std::size_t last = std::min(spectrum.density.size() - 1, peak + lobe);
    double total = 0.0;
    for (std::size_t k = first; k <= last; ++k) {
        total += (spectrum.density[k] - floor) * spectrum.bin_width(k);
    }
    return total;
}

std::pair<std::size_t, std::size_t> bin_range(const Spectrum& spectrum, double low, double high) {
    const double last = static_cast<double>(spectrum.density.size() - 1);
    const double first_bin = std::max(0.0, std::ceil(low / spectrum.resolution - 1e-9));
    const double last_bin = std::min(last, std::floor(high / spectrum.resolution + 1e-9));
    if (!(low < high) || first_bin > last_bin) {
        throw std::runtime_error("tone search: no bin between the limits");
    }
    return {static_cast<std::size_t>(first_bin), static_cast<std::size_t>(last_bin)};
}

}  // namespace

std::vector<Tone> find_tones(const Spectrum& spectrum, double low, double high, const ToneRule& rule) {
    const auto [first, last] = bin_range(spectrum, low, high);
    const std::size_t top = spectrum.density.size() - 1;
    const double threshold = std::pow(10.0, rule.threshold_db / 10.0);

    std::vector<Tone> tones;
    for (std::size_t k = first; k <= last; ++k) {
        const long j = static_cast<long>(k);
        const double peak = spectrum.density[k];
        const double left = mirrored(spectrum, j - 1);
        const double right = mirrored(spectrum, j + 1);
        if (!(peak > left && peak >= right)) {
            continue;
        }

        // floor: median beyond the lobe on both sides, DC left out
        std::vector<double> neighbours;
        for (std::size_t offset = rule.lobe + 1; offset <= rule.lobe + rule.span; ++offset) {
            if (k > offset && k - offset >= 1) {
                neighbours.push_back(spectrum.density[k - offset]);
            }
            if (k + offset <= top) {
                neighbours.push_back(spectrum.density[k + offset]);
            }
        }
        if (neighbours.size() < 8) {
            throw std::runtime_error("tone search: fewer than 8 bins for the floor near " +
                                     std::to_string(spectrum.frequency[k]) + " Hz");
        }
        const double floor = median(neighbours);
        if (!(peak >= threshold * floor)) {
            continue;
        }

        // The larger neighbour sets the tone's offset within the bin, and every
        // other bin of the lobe must then stay near the Hann shape for it. A bin may
        // exceed twice its share by up to ten times the floor, which noise seldom does.
        const double height = peak - floor;
        const int side = right > left ? 1 : -1;
        const double larger = (std::max(left, right) - floor) / height;
        if (larger < 0.125) {
            continue;
        }
        const double offset = lobe_offset(larger);
        bool fits = true;
        for (int bin : {-2, -1, 2}) {
            const double share = std::pow(hann_lobe(bin - offset) / hann_lobe(offset), 2.0);
            const double excess = mirrored(spectrum, j + side * bin) - floor;
            if (excess > 2.0 * share * height + 10.0 * floor) {
                fits = false;
            }
        }
        if (!fits) {
            continue;
        }

        Tone tone;
        tone.floor = floor;
        tone.excess_db = floor > 0.0 ? 10.0 * std::log10(peak / floor) : 300.0;
        tone.power = lobe_power(spectrum, k, rule.lobe, floor);

        // power-weighted centre of the three top bins
        double weight = 0.0;
        double moment = 0.0;
        for (long offset = -1; offset <= 1; ++offset) {
            const double excess = std::max(0.0, mirrored(spectrum, j + offset) - floor);
            weight += excess;
            moment += excess * static_cast<double>(offset);
        }
        tone.frequency = spectrum.frequency[k] + spectrum.resolution * moment / weight;
        tones.push_back(tone);
    }
    std::sort(tones.begin(), tones.end(), [](const Tone& a, const Tone& b) { return a.power > b.power; });
    return tones;
}

Tone largest_lobe(const Spectrum& spectrum, double low, double high, const ToneRule& rule) {
    const auto [first, last] = bin_range(spectrum, low, high);
    Tone best;
    for (std::size_t k = first; k <= last; ++k) {
        const double power = lobe_power(spectrum, k, rule.lobe, 0.0);
        if (k == first || power > best.power) {
            best.power = power;
            best.frequency = spectrum.frequency[k];
        }
    }
    return best;
}

}  // namespace mikal
