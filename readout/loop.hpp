// Small-signal loop of the model: filter, open-loop gain and noise transfers.
#pragma once

#include <complex>

#include "parameters.hpp"

namespace mikal {

struct Loop {
    double icp = 0.0;        // A, all 16 units
    double kv = 0.0;         // Hz/V
    double n = 0.0;
    double f0 = 0.0;         // Hz
    double r1 = 0.0, c1 = 0.0, c2 = 0.0, r3 = 0.0, c3 = 0.0;
    double opamp_gbw = 0.0;  // Hz
    double delay = 0.0;      // s
    double tuning_pole = 0.0;  // Hz, vctrl to the ring's frequency

    static Loop from(const KeyFile& file);

    // pump current to vctrl, sign of the inversion left out
    std::complex<double> transimpedance(double frequency) const;
    // op-amp input to vctrl
    std::complex<double> follower(double frequency) const;
    // vctrl to the ring's frequency, over Kv
    std::complex<double> tuning(double frequency) const;
    // pump current to output phase, open loop (rad/A)
    std::complex<double> forward(double frequency) const;
    std::complex<double> open_loop(double frequency) const;
    double open_loop_phase_deg(double frequency) const;

    double unity_gain_frequency() const;
    double phase_margin_deg() const;
};

}  // namespace mikal
