// Phase-noise profiles and their integration to rms jitter.
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace mikal {

// Straight lines on log-log axes through positive (frequency, value) points.
// Beyond the first and last points the end segments carry on, and a single
// point gives a flat profile.
class PowerLaw {
public:
    explicit PowerLaw(std::vector<std::pair<double, double>> points);

    double operator()(double frequency) const;
    double integral(double low, double high) const;
    double first() const { return points_.front().first; }
    double last() const { return points_.back().first; }

private:
    double slope(std::size_t segment) const;

    std::vector<std::pair<double, double>> points_;
};

// L(f) in dBc/Hz to a linear profile (1/Hz)
PowerLaw from_dbc(const std::vector<std::pair<double, double>>& points);

// sqrt(2 * integral of L from low to high) / (2 pi carrier), L linear
double rms_jitter(const PowerLaw& ssb, double low, double high, double carrier);

// Two numbers a line (offset in Hz, then a level), "#" starts a comment.
std::vector<std::pair<double, double>> read_profile(const std::string& path);

}  // namespace mikal
