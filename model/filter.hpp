// Loop filter and op-amp, solved exactly between pump current changes
#pragma once

#include <array>
#include <limits>
#include <vector>

#include "params.hpp"

namespace mikal {

// sum of terms (c0 + c1 s + c2 s^2 + c3 s^3) exp(-rate s)
class ExpSum {
public:
    static constexpr int terms_degree = 4;
    struct Term {
        double rate;
        std::array<double, terms_degree> coefficient;
    };

    void add(double rate, int power, double coefficient);
    void add(const ExpSum& other, double scale);
    double value(double s) const;

    // output y of y' = a (x - y), y(0) = start, for this input x
    ExpSum lowpass(double a, double start) const;

    const std::vector<Term>& terms() const { return terms_; }

private:
    Term& term(double rate);
    std::vector<Term> terms_;
};

class LoopFilter {
public:
    enum class Mode { linear, slew_up, slew_down, clamp_high, clamp_low, reset };

    // charge = C1 u1 + C2 u2 and difference = u2 - u1, where u1 and u2 are the
    // voltages across C1 and C2 (output side minus summing node). tuned is
    // vctrl through the ring's tuning pole, the voltage its frequency follows.
    struct State {
        double charge;
        double difference;
        double output;
        double vctrl;
        double tuned;
    };

    explicit LoopFilter(const Params& params);

    // at rest with every node at vr
    void start(double time, double vr);

    // current into the summing node (dn positive)
    void set_current(double time, double current);
    void set_switches(double time, bool reset, bool low_power, double vr);

    // time of the next op-amp mode change, or limit when there is none before it
    double next_change(double limit);
    // move to the mode that starts at the change time found by next_change
    void take_change();

    State state(double time) const;
    double vctrl(double time) const { return vctrl_.value(time - origin_); }
    double tuned(double time) const { return tuned_.value(time - origin_); }
    double output(double time) const { return output_.value(time - origin_); }
    Mode mode() const { return mode_; }
    double origin() const { return origin_; }
    double current() const { return current_; }

private:
    void build(double time, State state, Mode mode, bool choose);
    double trigger(double s) const;
    Mode next_mode(double s) const;

    // fixed values
    double r1_, c1_, c2_, r3_, c3_;
    double omega_full_, slew_full_;
    double vmin_, vmax_;
    double tau_;
    double pole_;

    // switches and input
    bool reset_ = false;
    bool low_power_ = false;
    double vr_ = 0.0;
    double current_ = 0.0;

    // present piece
    double origin_ = 0.0;
    Mode mode_ = Mode::linear;
    double omega_ = 0.0;
    double slew_ = 0.0;
    ExpSum charge_, difference_, target_, output_, demand_, vctrl_, tuned_;
    double scanned_ = 0.0;
    double change_ = std::numeric_limits<double>::infinity();
    Mode change_mode_ = Mode::linear;
};

}  // namespace mikal
