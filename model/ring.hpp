// Ring frequency against band code and vctrl, from the measured tuning table.
#pragma once

#include <map>
#include <vector>

#include "params.hpp"

namespace mikal {

// One measured band: a monotone cubic through the table points, extended
// linearly beyond the first and last point with the end slopes.
class TuningCurve {
public:
    TuningCurve(const std::vector<double>& vctrl, const std::vector<double>& frequency);
    double frequency(double vctrl) const;
    double slope(double vctrl) const;

private:
    std::vector<double> vctrl_;
    std::vector<double> frequency_;
    std::vector<double> tangent_;
};

class RingTable {
public:
    explicit RingTable(const Params& params);

    // Frequency in Hz, never below minimum_frequency. Bands between measured
    // ones are interpolated linearly in period.
    double frequency(int band, double vctrl) const;
    double slope(int band, double vctrl) const;

    // supply and temperature drift, a factor on every frequency
    void set_drift(double factor) { drift_ = factor; }
    double drift() const { return drift_; }

    static constexpr double minimum_frequency = 10e6;

private:
    struct Bracket {
        const TuningCurve* low;
        const TuningCurve* high;
        double weight;
    };
    Bracket bracket(int band) const;

    std::map<int, TuningCurve> curves_;
    double drift_ = 1.0;
};

}  // namespace mikal
