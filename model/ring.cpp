#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <stdexcept>

namespace mikal {

TuningCurve::TuningCurve(const std::vector<double>& vctrl, const std::vector<double>& frequency)
    : vctrl_(vctrl), frequency_(frequency), tangent_(vctrl.size()) {
    const std::size_t count = vctrl.size();
    if (count < 2 || frequency.size() != count) {
        throw std::runtime_error("tuning curve needs matching vctrl and frequency points");
    }

    // Fritsch-Carlson tangents
    std::vector<double> secant(count - 1);
    for (std::size_t i = 0; i + 1 < count; ++i) {
        secant[i] = (frequency[i + 1] - frequency[i]) / (vctrl[i + 1] - vctrl[i]);
    }
    tangent_[0] = secant[0];
    tangent_[count - 1] = secant[count - 2];
    for (std::size_t i = 1; i + 1 < count; ++i) {
        tangent_[i] = secant[i - 1] * secant[i] <= 0.0 ? 0.0 : 0.5 * (secant[i - 1] + secant[i]);
    }
    for (std::size_t i = 0; i + 1 < count; ++i) {
        if (secant[i] == 0.0) {
            tangent_[i] = tangent_[i + 1] = 0.0;
            continue;
        }
        const double alpha = tangent_[i] / secant[i];
        const double beta = tangent_[i + 1] / secant[i];
        const double radius = std::hypot(alpha, beta);
        if (radius > 3.0) {
            tangent_[i] = 3.0 / radius * alpha * secant[i];
            tangent_[i + 1] = 3.0 / radius * beta * secant[i];
        }
    }
}

double TuningCurve::frequency(double vctrl) const {
    if (vctrl <= vctrl_.front()) {
        return frequency_.front() + tangent_.front() * (vctrl - vctrl_.front());
    }
    if (vctrl >= vctrl_.back()) {
        return frequency_.back() + tangent_.back() * (vctrl - vctrl_.back());
    }
    const std::size_t i = static_cast<std::size_t>(
        std::distance(vctrl_.begin(), std::upper_bound(vctrl_.begin(), vctrl_.end(), vctrl)) - 1);
    const double width = vctrl_[i + 1] - vctrl_[i];
    const double t = (vctrl - vctrl_[i]) / width;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * frequency_[i] + (t3 - 2 * t2 + t) * width * tangent_[i] +
           (-2 * t3 + 3 * t2) * frequency_[i + 1] + (t3 - t2) * width * tangent_[i + 1];
}

double TuningCurve::slope(double vctrl) const {
    if (vctrl <= vctrl_.front()) {
        return tangent_.front();
    }
    if (vctrl >= vctrl_.back()) {
        return tangent_.back();
    }
    const std::size_t i = static_cast<std::size_t>(
        std::distance(vctrl_.begin(), std::upper_bound(vctrl_.begin(), vctrl_.end(), vctrl)) - 1);
    const double width = vctrl_[i + 1] - vctrl_[i];
    const double t = (vctrl - vctrl_[i]) / width;
    const double t2 = t * t;
    return ((6 * t2 - 6 * t) * frequency_[i] + (-6 * t2 + 6 * t) * frequency_[i + 1]) / width +
           (3 * t2 - 4 * t + 1) * tangent_[i] + (3 * t2 - 2 * t) * tangent_[i + 1];
}

RingTable::RingTable(const Params& params) {
    for (const auto& [band, frequencies] : params.ring_band) {
        curves_.emplace(band, TuningCurve(params.ring_vctrl, frequencies));
    }
}

RingTable::Bracket RingTable::bracket(int band) const {
    if (band < 0 || band > 31) {
        throw std::runtime_error("band code out of range: " + std::to_string(band));
    }
    const auto exact = curves_.find(band);
    if (exact != curves_.end()) {
        return {&exact->second, &exact->second, 0.0};
    }
    const auto above = curves_.upper_bound(band);
    const auto below = std::prev(above);
    const double weight = static_cast<double>(band - below->first) / static_cast<double>(above->first - below->first);
    return {&below->second, &above->second, weight};
}

// Period is affine in the band capacitance, so bands between measured ones are
// interpolated in period.
double RingTable::frequency(int band, double vctrl) const {
    const Bracket pair = bracket(band);
    const double low = std::max(pair.low->frequency(vctrl), minimum_frequency);
    const double high = std::max(pair.high->frequency(vctrl), minimum_frequency);
    const double period = (1.0 - pair.weight) / low + pair.weight / high;
    return std::max(drift_ / period, minimum_frequency);
}

double RingTable::slope(int band, double vctrl) const {
    const Bracket pair = bracket(band);
    const double low = std::max(pair.low->frequency(vctrl), minimum_frequency);
    const double high = std::max(pair.high->frequency(vctrl), minimum_frequency);
    const double period = (1.0 - pair.weight) / low + pair.weight / high;
    const double period_slope =
        -(1.0 - pair.weight) * pair.low->slope(vctrl) / (low * low) - pair.weight * pair.high->slope(vctrl) / (high * high);
    return -drift_ * period_slope / (period * period);
}

}  // namespace mikal
