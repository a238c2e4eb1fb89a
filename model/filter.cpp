#include "filter.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace mikal {

namespace {

constexpr double two_pi = 6.283185307179586;

// Rates closer than this share one term. A low-pass pole that meets an input
// rate then gets the s-times-exponential solution instead of a near-zero divisor.
bool same_rate(double a, double b) {
    return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

// Slew and clamp thresholds carry a small hysteresis, so that a mode entered
// exactly at its threshold is not left again on rounding.
constexpr double hysteresis = 1e-6;
constexpr double swing_margin = 1e-12;

}  // namespace

ExpSum::Term& ExpSum::term(double rate) {
    for (Term& existing : terms_) {
        if (same_rate(existing.rate, rate)) {
            return existing;
        }
    }
    terms_.push_back(Term{rate, {}});
    return terms_.back();
}

void ExpSum::add(double rate, int power, double coefficient) {
    if (power < 0 || power >= terms_degree) {
        throw std::logic_error("ExpSum: power out of range");
    }
    term(rate).coefficient[static_cast<std::size_t>(power)] += coefficient;
}

void ExpSum::add(const ExpSum& other, double scale) {
    for (const Term& source : other.terms_) {
        Term& target = term(source.rate);
        for (int k = 0; k < terms_degree; ++k) {
            target.coefficient[static_cast<std::size_t>(k)] += scale * source.coefficient[static_cast<std::size_t>(k)];
        }
    }
}

double ExpSum::value(double s) const {
    double sum = 0.0;
    for (const Term& entry : terms_) {
        double polynomial = 0.0;
        for (int k = terms_degree - 1; k >= 0; --k) {
            polynomial = polynomial * s + entry.coefficient[static_cast<std::size_t>(k)];
        }
        sum += entry.rate == 0.0 ? polynomial : polynomial * std::exp(-entry.rate * s);
    }
    return sum;
}

ExpSum ExpSum::lowpass(double a, double start) const {
    ExpSum result;
    double particular_start = 0.0;
    for (const Term& entry : terms_) {
        std::array<double, terms_degree> q{};
        const auto& p = entry.coefficient;
        if (same_rate(entry.rate, a)) {
            // q' = a p
            if (p[terms_degree - 1] != 0.0) {
                throw std::logic_error("ExpSum: degree overflow in lowpass");
            }
            for (int k = 0; k + 1 < terms_degree; ++k) {
                q[static_cast<std::size_t>(k + 1)] = a * p[static_cast<std::size_t>(k)] / (k + 1);
            }
        } else {
            // (a - r) q_k + (k + 1) q_(k+1) = a p_k
            const double gap = a - entry.rate;
            for (int k = terms_degree - 1; k >= 0; --k) {
                const double next = k + 1 < terms_degree ? (k + 1) * q[static_cast<std::size_t>(k + 1)] : 0.0;
                q[static_cast<std::size_t>(k)] = (a * p[static_cast<std::size_t>(k)] - next) / gap;
            }
        }
        Term& target = result.term(same_rate(entry.rate, a) ? a : entry.rate);
        for (int k = 0; k < terms_degree; ++k) {
            target.coefficient[static_cast<std::size_t>(k)] += q[static_cast<std::size_t>(k)];
        }
        particular_start += q[0];
    }
    result.add(a, 0, start - particular_start);
    return result;
}

LoopFilter::LoopFilter(const Params& params)
    : r1_(params.r1),
      c1_(params.c1),
      c2_(params.c2),
      r3_(params.r3),
      c3_(params.c3),
      omega_full_(two_pi * params.opamp_gbw),
      slew_full_(params.opamp_slew),
      vmin_(params.vctrl_min),
      vmax_(params.vctrl_max),
      tau_(params.r1 * params.c1 * params.c2 / (params.c1 + params.c2)),
      pole_(two_pi * params.tuning_pole) {}

void LoopFilter::start(double time, double vr) {
    vr_ = vr;
    current_ = 0.0;
    reset_ = false;
    low_power_ = false;
    build(time, State{0.0, 0.0, vr, vr, vr}, Mode::linear, true);
}

void LoopFilter::set_current(double time, double current) {
    if (current == current_) {
        return;
    }
    const State now = state(time);
    current_ = current;
    build(time, now, mode_, false);
}

void LoopFilter::set_switches(double time, bool reset, bool low_power, double vr) {
    if (reset == reset_ && low_power == low_power_ && vr == vr_) {
        return;
    }
    const State now = state(time);
    reset_ = reset;
    low_power_ = low_power;
    vr_ = vr;
    build(time, now, mode_, true);
}

LoopFilter::State LoopFilter::state(double time) const {
    const double s = time - origin_;
    return State{charge_.value(s), difference_.value(s), output_.value(s), vctrl_.value(s), tuned_.value(s)};
}

void LoopFilter::build(double time, State now, Mode mode, bool choose) {
    origin_ = time;
    omega_ = low_power_ ? omega_full_ / 10.0 : omega_full_;
    slew_ = low_power_ ? slew_full_ / 10.0 : slew_full_;
    charge_ = ExpSum();
    difference_ = ExpSum();
    target_ = ExpSum();
    output_ = ExpSum();
    demand_ = ExpSum();
    scanned_ = time;
    change_ = std::numeric_limits<double>::infinity();

    if (reset_) {
        // The reset switch shorts C2 at once, and C1 discharges through R1.
        // The op-amp follows Vr as a unity-gain buffer.
        mode_ = Mode::reset;
        const double across_c1 = (now.charge - c2_ * now.difference) / (c1_ + c2_);
        const double rate = 1.0 / (r1_ * c1_);
        charge_.add(rate, 0, c1_ * across_c1);
        difference_.add(rate, 0, -across_c1);
        target_.add(0.0, 0, vr_);
        output_ = target_.lowpass(omega_, now.output);
        vctrl_ = output_.lowpass(1.0 / (r3_ * c3_), now.vctrl);
        tuned_ = vctrl_.lowpass(pole_, now.tuned);
        return;
    }

    // charge falls by the pump current, and the difference relaxes through R1
    const double difference_final = -current_ * tau_ / c2_;
    charge_.add(0.0, 0, now.charge);
    charge_.add(0.0, 1, -current_);
    difference_.add(0.0, 0, difference_final);
    difference_.add(1.0 / tau_, 0, now.difference - difference_final);

    // the op-amp drives its output toward Vr + u2 at GBW
    target_.add(0.0, 0, vr_);
    target_.add(charge_, 1.0 / (c1_ + c2_));
    target_.add(difference_, c1_ / (c1_ + c2_));

    if (choose) {
        const double demand = omega_ * (target_.value(0.0) - now.output);
        if (now.output >= vmax_ && demand >= 0.0) {
            mode = Mode::clamp_high;
        } else if (now.output <= vmin_ && demand <= 0.0) {
            mode = Mode::clamp_low;
        } else if (demand > slew_) {
            mode = Mode::slew_up;
        } else if (demand < -slew_) {
            mode = Mode::slew_down;
        } else {
            mode = Mode::linear;
        }
    }
    mode_ = mode;

    switch (mode_) {
    case Mode::linear:
        output_ = target_.lowpass(omega_, now.output);
        break;
    case Mode::slew_up:
    case Mode::slew_down:
        output_.add(0.0, 0, now.output);
        output_.add(0.0, 1, mode_ == Mode::slew_up ? slew_ : -slew_);
        break;
    case Mode::clamp_high:
        output_.add(0.0, 0, vmax_);
        break;
    case Mode::clamp_low:
        output_.add(0.0, 0, vmin_);
        break;
    case Mode::reset:
        throw std::logic_error("LoopFilter: reset mode without the reset switch");
    }
    demand_.add(target_, omega_);
    demand_.add(output_, -omega_);
    vctrl_ = output_.lowpass(1.0 / (r3_ * c3_), now.vctrl);
    tuned_ = vctrl_.lowpass(pole_, now.tuned);
}

// Largest of the conditions that end the present mode. It is negative while
// the mode holds.
double LoopFilter::trigger(double s) const {
    const double demand = demand_.value(s);
    switch (mode_) {
    case Mode::linear: {
        const double output = output_.value(s);
        return std::max({std::fabs(demand) - slew_ * (1.0 + hysteresis), output - vmax_, vmin_ - output});
    }
    case Mode::slew_up:
        return std::max(slew_ * (1.0 - hysteresis) - demand, output_.value(s) - vmax_);
    case Mode::slew_down:
        return std::max(slew_ * (1.0 - hysteresis) + demand, vmin_ - output_.value(s));
    case Mode::clamp_high:
        return -demand - hysteresis * slew_;
    case Mode::clamp_low:
        return demand - hysteresis * slew_;
    case Mode::reset:
        break;
    }
    return -1.0;
}

LoopFilter::Mode LoopFilter::next_mode(double s) const {
    const double demand = demand_.value(s);
    const double output = output_.value(s);
    const bool at_top = output >= vmax_ - swing_margin;
    const bool at_bottom = output <= vmin_ + swing_margin;
    switch (mode_) {
    case Mode::linear:
        if (at_top && demand >= 0.0) {
            return Mode::clamp_high;
        }
        if (at_bottom && demand <= 0.0) {
            return Mode::clamp_low;
        }
        return demand > 0.0 ? Mode::slew_up : Mode::slew_down;
    case Mode::slew_up:
        return at_top ? Mode::clamp_high : Mode::linear;
    case Mode::slew_down:
        return at_bottom ? Mode::clamp_low : Mode::linear;
    default:
        return Mode::linear;
    }
}

double LoopFilter::next_change(double limit) {
    if (change_ <= limit) {
        return change_;
    }
    if (mode_ == Mode::reset || std::isfinite(change_)) {
        return limit;
    }

    // Scan at a quarter of the fastest time constant, then bisect. A mode that
    // would begin and end within one scan step is missed.
    const double step = 0.25 / std::max(omega_, 1.0 / tau_);
    double low = scanned_ - origin_;
    const double end = limit - origin_;
    while (low < end) {
        const double high = std::min(low + step, end);
        if (trigger(high) > 0.0) {
            // Bisect until the two ends are neighbouring times, and decide the
            // next mode at the end where the trigger holds.
            double a = low;
            double b = high;
            while (origin_ + a < origin_ + b) {
                const double middle = 0.5 * (a + b);
                if (middle <= a || middle >= b) {
                    break;
                }
                if (trigger(middle) > 0.0) {
                    b = middle;
                } else {
                    a = middle;
                }
            }
            change_ = origin_ + b;
            change_mode_ = next_mode(b);
            scanned_ = change_;
            return change_;
        }
        low = high;
        scanned_ = origin_ + high;
    }
    return limit;
}

void LoopFilter::take_change() {
    if (!std::isfinite(change_)) {
        throw std::logic_error("LoopFilter: no mode change to take");
    }
    const double time = change_;
    const Mode mode = change_mode_;
    State now = state(time);
    if (mode == Mode::clamp_high) {
        now.output = vmax_;
    } else if (mode == Mode::clamp_low) {
        now.output = vmin_;
    }
    build(time, now, mode, false);
}

}  // namespace mikal
