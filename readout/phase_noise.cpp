#include "phase_noise.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace mikal {

namespace {

constexpr double two_pi = 6.283185307179586;

// integral of value * (f / reference)^slope from low to high
double power_law_integral(double reference, double value, double slope, double low, double high) {
    const double exponent = slope + 1.0;
    if (std::fabs(exponent) < 1e-9) {
        return value * reference * std::log(high / low);
    }
    const double upper = std::pow(high / reference, exponent);
    const double lower = std::pow(low / reference, exponent);
    return value * reference * (upper - lower) / exponent;
}

}  // namespace

PowerLaw::PowerLaw(std::vector<std::pair<double, double>> points) : points_(std::move(points)) {
    if (points_.empty()) {
        throw std::runtime_error("profile has no points");
    }
    std::sort(points_.begin(), points_.end());
    for (std::size_t k = 0; k < points_.size(); ++k) {
        if (!(points_[k].first > 0.0) || !(points_[k].second > 0.0) || !std::isfinite(points_[k].second)) {
            throw std::runtime_error("profile point at " + std::to_string(points_[k].first) +
                                     " Hz: offset and value must be positive");
        }
        if (k > 0 && points_[k].first == points_[k - 1].first) {
            throw std::runtime_error("profile has two points at " + std::to_string(points_[k].first) + " Hz");
        }
    }
}

double PowerLaw::slope(std::size_t segment) const {
    if (points_.size() == 1) {
        return 0.0;
    }
    const auto& a = points_[segment];
    const auto& b = points_[segment + 1];
    return std::log(b.second / a.second) / std::log(b.first / a.first);
}

double PowerLaw::operator()(double frequency) const {
    if (!(frequency > 0.0)) {
        throw std::runtime_error("profile read at a frequency that is not positive");
    }
    std::size_t segment = 0;
    while (segment + 2 < points_.size() && frequency > points_[segment + 1].first) {
        ++segment;
    }
    const auto& anchor = points_[segment];
    return anchor.second * std::pow(frequency / anchor.first, slope(segment));
}

double PowerLaw::integral(double low, double high) const {
    if (!(low > 0.0) || !(high > low)) {
        throw std::runtime_error("profile integral needs 0 < low < high");
    }
    if (points_.size() == 1) {
        return points_[0].second * (high - low);
    }

    // split at the inner points, each piece on its own segment's law
    double total = 0.0;
    const std::size_t segments = points_.size() - 1;
    for (std::size_t segment = 0; segment < segments; ++segment) {
        const double from = segment == 0 ? low : std::max(low, points_[segment].first);
        const double to = segment + 1 == segments ? high : std::min(high, points_[segment + 1].first);
        if (to > from) {
            total += power_law_integral(points_[segment].first, points_[segment].second, slope(segment), from, to);
        }
    }
    return total;
}

PowerLaw from_dbc(const std::vector<std::pair<double, double>>& points) {
    std::vector<std::pair<double, double>> linear;
    for (const auto& [offset, level] : points) {
        linear.emplace_back(offset, std::pow(10.0, level / 10.0));
    }
    return PowerLaw(linear);
}

double rms_jitter(const PowerLaw& ssb, double low, double high, double carrier) {
    if (!(carrier > 0.0)) {
        throw std::runtime_error("carrier frequency must be positive");
    }
    return std::sqrt(2.0 * ssb.integral(low, high)) / (two_pi * carrier);
}

std::vector<std::pair<double, double>> read_profile(const std::string& path) {
    std::ifstream file(path);
    if (!file) {
        throw std::runtime_error(path + ": cannot open");
    }
    std::vector<std::pair<double, double>> points;
    std::string text;
    std::size_t line = 0;
    while (std::getline(file, text)) {
        ++line;
        const std::string body = text.substr(0, text.find('#'));
        std::istringstream fields(body);
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token) {
            tokens.push_back(token);
        }
        if (tokens.empty()) {
            continue;
        }
        if (tokens.size() != 2) {
            throw std::runtime_error(path + ":" + std::to_string(line) + ": expected two numbers (offset, level)");
        }
        double values[2];
        for (int i = 0; i < 2; ++i) {
            char* end = nullptr;
            errno = 0;
            values[i] = std::strtod(tokens[i].c_str(), &end);
            if (end == tokens[i].c_str() || *end != '\0' || errno != 0 || !std::isfinite(values[i])) {
                throw std::runtime_error(path + ":" + std::to_string(line) + ": not a number: '" + tokens[i] + "'");
            }
        }
        if (!(values[0] > 0.0)) {
            throw std::runtime_error(path + ":" + std::to_string(line) + ": offset must be positive");
        }
        points.emplace_back(values[0], values[1]);
    }
    if (file.bad()) {
        throw std::runtime_error(path + ": read error");
    }
    if (points.empty()) {
        throw std::runtime_error(path + ": no points");
    }
    return points;
}

}  // namespace mikal
