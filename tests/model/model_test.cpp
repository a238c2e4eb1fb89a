// Known-answer tests of the model's filter, ring, parameter reader and polarity.
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"
#include "filter.hpp"
#include "model.hpp"
#include "params.hpp"
#include "registers.hpp"
#include "ring.hpp"

namespace {

int failures = 0;

void check(bool good, const std::string& name, const std::string& detail) {
    std::printf("%s %s: %s\n", good ? "pass" : "FAIL", name.c_str(), detail.c_str());
    if (!good) {
        ++failures;
    }
}

std::string format(const char* pattern, double a, double b = 0.0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b);
    return text;
}

// A fast op-amp and a negligible post pole, whose first-order effect is
// 1/(2 pi GBW t) of the excursion: vctrl = Vr - I/(C1 + C2) (t + R1 C1^2/(C1 + C2) (1 - exp(-t/tau)))
void filter_step(mikal::Params params) {
    params.opamp_gbw = 1e12;
    params.opamp_slew = 1e15;
    params.r3 = 1e-3;
    params.vctrl_min = -100.0;
    params.vctrl_max = 100.0;
    const double current = 20e-6;
    mikal::LoopFilter filter(params);
    filter.start(0.0, params.vr);
    filter.set_current(0.0, current);

    const double total = params.c1 + params.c2;
    const double tau = params.r1 * params.c1 * params.c2 / total;
    const double zero = params.r1 * params.c1 * params.c1 / total;
    double worst = 0.0;
    for (double t : {1e-9, 5e-9, 20e-9, 100e-9, 300e-9}) {
        filter.next_change(t);
        const double expected = params.vr - current / total * (t + zero * (1.0 - std::exp(-t / tau)));
        worst = std::max(worst, std::fabs(filter.vctrl(t) - expected) / std::fabs(expected - params.vr));
    }
    check(worst < 1e-3, "filter step", format("worst relative error %.3g against the closed form", worst));
}

// On the ramp that a current step leaves, the voltage the ring follows lags
// vctrl by 1/(2 pi fp) of the tuning pole fp.
void tuning_pole(mikal::Params params) {
    params.opamp_gbw = 1e12;
    params.opamp_slew = 1e15;
    params.r3 = 1e-3;
    params.vctrl_min = -100.0;
    params.vctrl_max = 100.0;
    params.tuning_pole = 20e6;
    mikal::LoopFilter filter(params);
    filter.start(0.0, params.vr);
    filter.set_current(0.0, 20e-6);

    const double lag = 1.0 / (6.283185307179586 * params.tuning_pole);
    const double t = 400e-9;
    filter.next_change(t);
    const double expected = filter.vctrl(t - lag);
    const double error = std::fabs(filter.tuned(t) - expected) / std::fabs(filter.vctrl(t) - params.vr);
    check(error < 1e-3, "tuning pole lag",
          format("tuned %.6f V against vctrl %.6f V one pole time constant earlier", filter.tuned(t), expected));
}

// The exact update against a fine fourth-order Runge-Kutta run of the circuit
// equations, with a train of current pulses through the full filter.
void filter_pulses(mikal::Params params) {
    params.opamp_slew = 1e15;
    struct Pulse {
        double start, stop, current;
    };
    const std::vector<Pulse> pulses = {{1e-9, 1.5e-9, 120e-6}, {4e-9, 5e-9, -60e-6}, {9e-9, 9.3e-9, 200e-6},
                                       {20e-9, 23e-9, -30e-6}};
    const auto current_at = [&pulses](double t) {
        for (const Pulse& pulse : pulses) {
            if (t >= pulse.start && t < pulse.stop) {
                return pulse.current;
            }
        }
        return 0.0;
    };

    // u1, u2 across C1 and C2, op-amp output, vctrl
    const double omega = 6.283185307179586 * params.opamp_gbw;
    const auto derivative = [&](const std::vector<double>& x, double current) {
        const double through_r1 = (x[1] - x[0]) / params.r1;
        return std::vector<double>{through_r1 / params.c1, (-current - through_r1) / params.c2,
                                   omega * (params.vr - x[2] + x[1]), (x[2] - x[3]) / (params.r3 * params.c3)};
    };
    std::vector<double> x = {0.0, 0.0, params.vr, params.vr};
    const double step = 1e-13;
    std::vector<double> checkpoints = {2e-9, 6e-9, 10e-9, 25e-9, 60e-9};
    std::vector<double> reference;
    double t = 0.0;
    for (double checkpoint : checkpoints) {
        while (t < checkpoint - 0.5 * step) {
            const double current = current_at(t + 0.5 * step);
            auto add = [](const std::vector<double>& a, const std::vector<double>& b, double scale) {
                std::vector<double> sum(a.size());
                for (std::size_t i = 0; i < a.size(); ++i) {
                    sum[i] = a[i] + scale * b[i];
                }
                return sum;
            };
            const auto k1 = derivative(x, current);
            const auto k2 = derivative(add(x, k1, 0.5 * step), current);
            const auto k3 = derivative(add(x, k2, 0.5 * step), current);
            const auto k4 = derivative(add(x, k3, step), current);
            for (std::size_t i = 0; i < x.size(); ++i) {
                x[i] += step / 6.0 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
            }
            t += step;
        }
        reference.push_back(x[3]);
    }

    mikal::LoopFilter filter(params);
    filter.start(0.0, params.vr);
    std::vector<double> events;
    for (const Pulse& pulse : pulses) {
        events.push_back(pulse.start);
        events.push_back(pulse.stop);
    }
    double worst = 0.0;
    double largest = 0.0;
    std::size_t next_event = 0;
    for (std::size_t i = 0; i < checkpoints.size(); ++i) {
        while (next_event < events.size() && events[next_event] <= checkpoints[i]) {
            filter.next_change(events[next_event]);
            filter.set_current(events[next_event], current_at(events[next_event]));
            ++next_event;
        }
        filter.next_change(checkpoints[i]);
        worst = std::max(worst, std::fabs(filter.vctrl(checkpoints[i]) - reference[i]));
        largest = std::max(largest, std::fabs(reference[i] - params.vr));
    }
    check(worst < 1e-6 * largest && largest > 1e-3, "filter pulses",
          format("worst error %.3g V on excursions up to %.3g V against Runge-Kutta", worst, largest));
}

// A large current slews the op-amp output at exactly the slew rate, and a
// lasting one leaves it at the bottom of its swing.
void filter_limits(const mikal::Params& params) {
    mikal::LoopFilter filter(params);
    filter.start(0.0, params.vr);
    filter.set_current(0.0, 1e-3);
    double t = 0.0;
    while (filter.mode() != mikal::LoopFilter::Mode::slew_down && t < 10e-9) {
        t = filter.next_change(10e-9);
        if (t < 10e-9) {
            filter.take_change();
        }
    }
    const double from = filter.origin() + 1e-9;
    const double to = from + 2e-9;
    filter.next_change(to);
    const double rate = (filter.output(to) - filter.output(from)) / (to - from);
    check(filter.mode() == mikal::LoopFilter::Mode::slew_down && std::fabs(rate + params.opamp_slew) < 1e-6 * params.opamp_slew,
          "filter slew", format("output moves at %.6g V/s, slew limit %.6g V/s", rate, params.opamp_slew));

    mikal::LoopFilter held(params);
    held.start(0.0, params.vr);
    held.set_current(0.0, 10e-6);
    double time = 0.0;
    int changes = 0;
    while (time < 20e-6 && changes < 100) {
        time = held.next_change(20e-6);
        if (time < 20e-6) {
            held.take_change();
            ++changes;
        }
    }
    check(held.mode() == mikal::LoopFilter::Mode::clamp_low && std::fabs(held.vctrl(20e-6) - params.vctrl_min) < 1e-9,
          "filter swing", format("vctrl %.6f V after 20 us of 10 uA, swing bottom %.3f V", held.vctrl(20e-6), params.vctrl_min));
}

// the ring's phase at a fixed vctrl, and the tuning table between measured bands
void ring_phase(const mikal::Params& params) {
    mikal::Model model(params);
    model.apb_write(mikal::registers::div, mikal::registers::div_word(18, 0));
    model.apb_write(mikal::registers::ctrl, mikal::registers::enable);

    // Band search starts from code 16 with the filter in reset, so vctrl = Vr.
    model.run_until([&model] { return !model.logic().park && model.logic().filter_rst; }, 20e-6);
    model.run(0.2e-6);
    const double expected = params.ring_band.at(16)[3];
    check(model.logic().band == 16 && params.ring_vctrl[3] == params.vr, "ring setup",
          format("band %.0f, vctrl point %.3f V", model.logic().band, params.ring_vctrl[3]));
    const double start_phase = model.ring_phase();
    const double start_time = model.time();
    model.run(1e-6);
    const double frequency = (model.ring_phase() - start_phase) / (model.time() - start_time);
    check(std::fabs(frequency / expected - 1.0) < 1e-6, "ring phase",
          format("%.9g Hz over 1 us at Vr, table %.9g Hz", frequency, expected));

    mikal::RingTable table(params);
    const double between = table.frequency(18, 0.9);
    const double periods = 0.5 / params.ring_band.at(16)[3] + 0.5 / params.ring_band.at(20)[3];
    check(std::fabs(between * periods - 1.0) < 1e-12, "ring bands",
          format("band 18 at %.9g Hz, mean period of bands 16 and 20 gives %.9g Hz", between, 1.0 / periods));
    table.set_drift(1.05);
    check(std::fabs(table.frequency(16, 0.9) / (1.05 * expected) - 1.0) < 1e-12, "ring drift",
          format("band 16 at %.9g Hz with a drift of 1.05", table.frequency(16, 0.9)));
}

// From lock at N = 20, a reference edge that comes 300 ps early leads the
// divider, so vctrl must rise over that cycle; one that comes late must lower
// it. The step is small enough to keep the op-amp linear.
void polarity(const mikal::Params& params) {
    for (const double step : {-300e-12, 300e-12}) {
        const std::string name = step < 0.0 ? "polarity, reference leads" : "polarity, reference lags";
        mikal::Model model(params);
        const mikal::LockResult lock = mikal::start_and_lock(model, mikal::ratio_of(20.0), mikal::registers::enable);
        if (!lock.locked) {
            check(false, name, "no lock at N = 20");
            continue;
        }
        model.run(5e-6);
        model.reference_step(model.time() + 3 * model.reference_period(), step);
        std::vector<double> errors;
        std::vector<double> vctrl;
        model.on_comparison([&](const mikal::Comparison& row) {
            errors.push_back(row.error);
            vctrl.push_back(model.vctrl());
        });
        model.run(6 * model.reference_period());

        // the first comparison whose error has moved by most of the step
        std::size_t k = 1;
        while (k < errors.size() && std::fabs(errors[k] - errors[0]) < 0.5 * std::fabs(step)) {
            ++k;
        }
        if (k >= errors.size()) {
            check(false, name, "the step never reached a comparison");
            continue;
        }
        const double lead = errors[k] - errors[0];
        const double rise = vctrl[k] - vctrl[k - 1];
        check(lead * -step > 0.0 && rise * -step > 0.0 && std::fabs(rise) > 2e-3, name,
              format("error moved %+.1f ps and vctrl %+.2f mV over that cycle", lead * 1e12, rise * 1e3));
    }
}

// files that must be refused, and the key the message must name
void bad_files(const std::string& folder) {
    struct Bad {
        const char* file;
        const char* key;
    };
    for (const Bad& bad : {Bad{"bad_missing.txt", "'r3'"}, Bad{"bad_garbled.txt", "'c1'"},
                           Bad{"bad_duplicate.txt", "'vr'"}, Bad{"bad_unknown.txt", "'vr_middle'"},
                           Bad{"bad_band_twice.txt", "'ring_band'"}, Bad{"bad_unit_count.txt", "'unit_dn'"}}) {
        std::string message;
        try {
            mikal::read_params(folder + "/" + bad.file);
        } catch (const std::runtime_error& error) {
            message = error.what();
        }
        check(!message.empty() && message.find(bad.key) != std::string::npos, std::string("refuse ") + bad.file,
              message.empty() ? "accepted" : message);
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_test PARAMS_FILE\n");
        return 2;
    }
    const std::string path = argv[1];
    const std::string folder = path.substr(0, path.rfind('/'));
    try {
        const mikal::Params params = mikal::read_params(path);
        filter_step(params);
        tuning_pole(params);
        filter_pulses(params);
        filter_limits(params);
        ring_phase(params);
        polarity(params);
        bad_files(folder);
    } catch (const std::exception& error) {
        std::printf("FAIL %s\n", error.what());
        ++failures;
    }
    std::printf("failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
