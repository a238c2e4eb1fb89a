#include "loop.hpp"

#include <cmath>
#include <stdexcept>

namespace mikal {

namespace {

constexpr double pi = 3.141592653589793;
using Complex = std::complex<double>;

}  // namespace

Loop Loop::from(const KeyFile& file) {
    Loop loop;
    loop.icp = file.number("icp");
    loop.kv = file.number("kv");
    loop.n = file.number("n");
    loop.f0 = file.number("f0");
    loop.r1 = file.number("r1");
    loop.c1 = file.number("c1");
    loop.c2 = file.number("c2");
    loop.r3 = file.number("r3");
    loop.c3 = file.number("c3");
    loop.opamp_gbw = file.number("opamp_gbw");
    loop.delay = file.number("delay");
    loop.tuning_pole = file.number("tuning_pole");
    return loop;
}

Complex Loop::follower(double frequency) const {
    const Complex s(0.0, 2.0 * pi * frequency);
    const double unity = 2.0 * pi * opamp_gbw;

    // The summing node is driven by a current, so the op-amp runs at a noise
    // gain of one and closes at its own gain-bandwidth.
    return unity / (s + unity) / (1.0 + s * r3 * c3);
}

Complex Loop::transimpedance(double frequency) const {
    const Complex s(0.0, 2.0 * pi * frequency);
    const Complex series = r1 + 1.0 / (s * c1);
    const Complex feedback = series / (1.0 + s * c2 * series);
    return feedback * follower(frequency);
}

Complex Loop::tuning(double frequency) const {
    return 1.0 / Complex(1.0, frequency / tuning_pole);
}

Complex Loop::forward(double frequency) const {
    const Complex s(0.0, 2.0 * pi * frequency);
    return transimpedance(frequency) * tuning(frequency) * (2.0 * pi * kv) / s;
}

Complex Loop::open_loop(double frequency) const {
    const Complex delayed = std::polar(1.0, -2.0 * pi * frequency * delay);
    return icp / (2.0 * pi) * forward(frequency) / n * delayed;
}

double Loop::open_loop_phase_deg(double frequency) const {
    // factor by factor, so that nothing wraps past -180 degrees
    const Complex s(0.0, 2.0 * pi * frequency);
    const Complex series = r1 + 1.0 / (s * c1);
    const double radians = std::arg(series) - std::arg(1.0 + s * c2 * series) +
                           std::arg(2.0 * pi * opamp_gbw / (s + 2.0 * pi * opamp_gbw)) -
                           std::arg(1.0 + s * r3 * c3) + std::arg(tuning(frequency)) - pi / 2.0 -
                           2.0 * pi * frequency * delay;
    return radians * 180.0 / pi;
}

double Loop::unity_gain_frequency() const {
    double low = 1.0;
    double high = 1e12;
    if (std::abs(open_loop(low)) < 1.0 || std::abs(open_loop(high)) > 1.0) {
        throw std::runtime_error("loop gain does not cross unity between 1 Hz and 1 THz");
    }

    // first crossing from above, by bisection on a log scale
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        if (std::abs(open_loop(middle)) > 1.0) {
            low = middle;
        } else {
            high = middle;
        }
    }
    return std::sqrt(low * high);
}

double Loop::phase_margin_deg() const {
    return 180.0 + open_loop_phase_deg(unity_gain_frequency());
}

}  // namespace mikal
