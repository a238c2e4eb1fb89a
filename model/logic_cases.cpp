// Logic bench, with the logic's own loops closed around the model
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <limits>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"
#include "loop.hpp"

namespace mikal {

namespace {

constexpr std::uint32_t loop_options = registers::dac_en | registers::swap_en | registers::dwa_en;

constexpr double cold_start_budget = 125e-6;
constexpr double no_band_budget = 60e-6;
constexpr double settle_time = 20e-6;
constexpr double vctrl_low = 0.4;
constexpr double vctrl_high = 1.4;
constexpr double error_bound = 50e-12;
constexpr double fc_low = 1.6e6;
constexpr double fc_high = 2.4e6;
constexpr double design_drift = 0.05;
constexpr double reach_tolerance = 0.03;
constexpr double spur_gain_least = 15.0;

// gain counts at which the trim saturates (above 21 uA or below 3.5 uA a unit)
constexpr int saturated_low_count = 51;
constexpr int saturated_high_count = 307;

std::string format(const char* text, ...) {
    char buffer[512];
    va_list arguments;
    va_start(arguments, text);
    std::vsnprintf(buffer, sizeof buffer, text, arguments);
    va_end(arguments);
    return buffer;
}

class Checks {
public:
    Checks(CaseContext& context, const char* name) : context_(context), name_(name) {}

    const Params& params() const { return context_.params; }
    CaseContext& context() { return context_; }
    int failures() const { return failures_; }

    void fail(const std::string& what) {
        std::printf("FAIL %s: %s\n", name_, what.c_str());
        std::fflush(stdout);
        ++failures_;
    }
    bool expect(bool good, const std::string& what) {
        if (!good) {
            fail(what);
        }
        return good;
    }
    void note(const std::string& what) const { std::fprintf(stderr, "%s: %s\n", name_, what.c_str()); }

private:
    CaseContext& context_;
    const char* name_;
    int failures_ = 0;
};

std::string label(Ratio ratio) {
    return format("N %.5f", ratio.value());
}

std::string describe(const registers::Status& status) {
    return format("state %d, lock %d, lost %d, cal_fail %d, band %d, trim %d, losses %d", status.state,
                  status.lock ? 1 : 0, status.lost ? 1 : 0, status.cal_fail ? 1 : 0, status.band, status.trim,
                  status.loss_count);
}

registers::Status read_status(Model& model) {
    return registers::decode_status(model.apb_read(registers::status));
}

// Bands against the tuning table at the search's vctrl, which is Vr (the
// filter is in reset), with the model's drift. Vr moves with the corner.

int nearest_band(const RingTable& ring, double target, double vctrl) {
    int best = 0;
    for (int band = 1; band < 32; ++band) {
        if (std::fabs(ring.frequency(band, vctrl) - target) < std::fabs(ring.frequency(best, vctrl) - target)) {
            best = band;
        }
    }
    return best;
}

// The search counts divider edges at N = 16 over 128 reference cycles, so a band
// within one edge of that count (16 fref / 128 of ring frequency) of the nearest
// is as near as the logic can tell.
bool near_enough(const RingTable& ring, const Params& params, int band, double target) {
    const double resolution = 16.0 * params.fref / 128.0;
    const int best = nearest_band(ring, target, params.vr);
    return std::fabs(ring.frequency(band, params.vr) - target) <=
           std::fabs(ring.frequency(best, params.vr) - target) + resolution;
}

// successive approximation as the logic runs it, keeping a bit while the band is still fast enough
int search_result(const RingTable& ring, double target, double vctrl) {
    int code = 0;
    for (int bit = 4; bit >= 0; --bit) {
        const int trial = code | (1 << bit);
        if (ring.frequency(trial, vctrl) >= target) {
            code = trial;
        }
    }
    return code;
}

// vctrl at which a band runs at a frequency, by bisection within the op-amp's swing
double vctrl_for(const RingTable& ring, const Params& params, int band, double frequency) {
    double low = params.vctrl_min;
    double high = params.vctrl_max;
    if (ring.frequency(band, low) > frequency) {
        return low - 1.0;
    }
    if (ring.frequency(band, high) < frequency) {
        return high + 1.0;
    }
    for (int i = 0; i < 60; ++i) {
        const double middle = 0.5 * (low + high);
        (ring.frequency(band, middle) < frequency ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

struct Settled {
    double vctrl;
    double error_peak;  // largest |phase error| over the window
};

Settled settle(Model& model, double time, int comparisons) {
    model.run(time);
    Settled settled{mean_vctrl(model, 100), 0.0};
    int count = 0;
    model.on_comparison([&settled, &count](const Comparison& row) {
        settled.error_peak = std::max(settled.error_peak, std::fabs(row.error));
        ++count;
    });
    model.run_until([&count, comparisons] { return count >= comparisons; },
                    (comparisons + 4.0) * model.reference_period());
    model.on_comparison(nullptr);
    if (count < comparisons) {
        throw std::runtime_error("comparisons missing in the settled window");
    }
    return settled;
}

// common lock checks
bool check_lock(Checks& checks, Model& model, Ratio ratio, const LockResult& lock, double budget,
                const std::string& where, bool check_error = true) {
    const std::string name = label(ratio) + " " + where;
    if (!checks.expect(lock.locked, name + ": no lock (" + describe(lock.status) + ")")) {
        return false;
    }
    checks.expect(lock.time <= budget, format("%s: lock after %.1f us, over %.0f us", name.c_str(), lock.time * 1e6,
                                              budget * 1e6));
    checks.expect(!lock.status.cal_fail, name + ": cal_fail with lock");
    const double target = ratio.value() * checks.params().fref;
    const int best = nearest_band(model.ring(), target, checks.params().vr);
    checks.expect(near_enough(model.ring(), checks.params(), lock.status.band, target),
                  format("%s: band %d, nearest at Vr is %d (%.2f against %.2f MHz off)", name.c_str(),
                         lock.status.band, best, (model.ring().frequency(lock.status.band, checks.params().vr) - target) * 1e-6,
                         (model.ring().frequency(best, checks.params().vr) - target) * 1e-6));
    const Settled settled = settle(model, settle_time, 256);
    checks.expect(settled.vctrl >= vctrl_low && settled.vctrl <= vctrl_high,
                  format("%s: settled vctrl %.3f V outside 0.4 to 1.4 V", name.c_str(), settled.vctrl));
    if (check_error) {
        checks.expect(settled.error_peak <= error_bound,
                      format("%s: phase error up to %.1f ps after settling, over 50 ps", name.c_str(),
                             settled.error_peak * 1e12));
    }
    const registers::Status status = read_status(model);
    checks.expect(status.lock && status.state == registers::state_run && !status.lost,
                  name + ": STATUS after settling: " + describe(status));
    const std::uint32_t measure = model.apb_read(registers::measure);
    checks.note(format("%s: lock %.1f us, band %d (nearest %d), trim %d, dcount %d, vctrl %.3f V, error peak %.1f ps",
                       name.c_str(), lock.time * 1e6, lock.status.band, best, lock.status.trim,
                       static_cast<int>(static_cast<std::int16_t>(measure >> 16)), settled.vctrl,
                       settled.error_peak * 1e12));
    return true;
}

// Polls STATUS every step until done() holds on it, collecting every state seen
struct Watch {
    registers::Status status{};
    std::vector<int> states;
    double time = 0.0;
    bool seen(int state) const { return std::find(states.begin(), states.end(), state) != states.end(); }
};

template <typename Done>
Watch watch(Model& model, double timeout, double step, Done done) {
    Watch result;
    const double start = model.time();
    while (model.time() - start < timeout) {
        model.run(step);
        result.status = read_status(model);
        if (result.states.empty() || result.states.back() != result.status.state) {
            result.states.push_back(result.status.state);
        }
        if (done(result.status)) {
            break;
        }
    }
    result.time = model.time() - start;
    return result;
}

bool in_lock(const registers::Status& status) {
    return status.lock && status.state == registers::state_run;
}

Model& locked_model(std::unique_ptr<Model>& model, const Params& params, Ratio ratio, std::uint32_t options) {
    model = std::make_unique<Model>(params);
    const LockResult lock = start_and_lock(*model, ratio, options);
    if (!lock.locked) {
        throw std::runtime_error(label(ratio) + ": no lock to start from (" + describe(lock.status) + ")");
    }
    model->run(settle_time);
    return *model;
}

// cold start

void startup(Checks& checks) {
    for (double n : {16.0, 23.25, 24.0}) {
        const Ratio ratio = ratio_of(n);
        Model model(checks.params());
        const LockResult lock = start_and_lock(model, ratio, loop_options);
        check_lock(checks, model, ratio, lock, cold_start_budget, "cold start");
    }
}

// band sweep

void bands(Checks& checks) {
    const Params& params = checks.params();
    const RingTable ring(params);
    std::vector<double> targets;
    for (int step = 0; step <= 256; ++step) {
        const double n = 16.0 + step / 32.0;
        const int found = search_result(ring, n * params.fref, params.vr);
        if (found != nearest_band(ring, n * params.fref, params.vr)) {
            targets.push_back(n);
        }
    }
    // 0.1% below each band's own frequency at 0.9 V
    for (int band = 0; band < 32; ++band) {
        const double n = 0.999 * ring.frequency(band, params.vr) / params.fref;
        if (n >= 16.0 && n < 24.0) {
            targets.push_back(n);
        }
    }
    std::sort(targets.begin(), targets.end());

    int misses = 0;
    int off_nearest = 0;
    double vctrl_least = std::numeric_limits<double>::infinity();
    double vctrl_most = -vctrl_least;
    for (double n : targets) {
        const Ratio ratio = ratio_of(n);
        const double target = ratio.value() * params.fref;
        Model model(params);
        const LockResult lock = start_and_lock(model, ratio, loop_options);
        const std::string name = label(ratio) + " band sweep";
        if (!checks.expect(lock.locked, name + ": no lock (" + describe(lock.status) + ")")) {
            ++misses;
            continue;
        }
        const int best = nearest_band(model.ring(), target, checks.params().vr);
        bool good = checks.expect(near_enough(model.ring(), params, lock.status.band, target),
                                  format("%s: band %d, nearest at Vr is %d (search alone gives %d)", name.c_str(),
                                         lock.status.band, best, search_result(model.ring(), target, checks.params().vr)));
        off_nearest += lock.status.band == best ? 0 : 1;
        model.run(10e-6);
        const double vctrl = mean_vctrl(model, 50);
        vctrl_least = std::min(vctrl_least, vctrl);
        vctrl_most = std::max(vctrl_most, vctrl);
        good = checks.expect(vctrl >= vctrl_low && vctrl <= vctrl_high,
                             format("%s: settled vctrl %.3f V outside 0.4 to 1.4 V", name.c_str(), vctrl)) && good;
        misses += good ? 0 : 1;
    }
    checks.note(format("%zu targets, %d missed, %d on a band other than the nearest, vctrl %.3f to %.3f V",
                       targets.size(), misses, off_nearest, vctrl_least, vctrl_most));
}

// Whether calibration can reach a target. Some band brackets it at Vr, or the
// end band beyond which it lies reaches it on the secant from Vr to the tap on
// that side, carried 2.25 tap steps (0.45 V) past Vr, as the logic judges it.
// Within 3% of that reach either outcome is accepted, because the logic rounds
// its counts there.
enum class Reach { yes, no, either };

Reach reach_of(const RingTable& ring, const Params& params, double target) {
    const double fastest = ring.frequency(0, params.vr);
    const double slowest = ring.frequency(31, params.vr);
    if (target <= fastest && target >= slowest) {
        return Reach::yes;
    }
    const int band = target > fastest ? 0 : 31;
    const double middle = ring.frequency(band, params.vr);
    const double tap = ring.frequency(band, band == 0 ? params.vr_high : params.vr_low);
    const double reach = middle + 2.25 * (tap - middle);
    const double shortfall = band == 0 ? 1.0 - reach / target : reach / target - 1.0;
    if (std::fabs(shortfall) < reach_tolerance) {
        return Reach::either;
    }
    return shortfall < 0.0 ? Reach::yes : Reach::no;
}

// pump trim at the ring gain extremes

// The tuning table with every band's slope scaled about 0.9 V, so that the ring
// gain at 1.2 GHz is kv.
Params scaled_gain(const Params& params, double kv) {
    const RingTable ring(params);
    const int band = nearest_band(ring, 1.2e9, params.vr);
    const double gain = ring.slope(band, 0.9) * 1.2e9 / ring.frequency(band, 0.9);
    const double scale = kv / gain;
    Params scaled = params;
    for (auto& [code, frequencies] : scaled.ring_band) {
        const double middle = TuningCurve(params.ring_vctrl, frequencies).frequency(0.9);
        for (double& frequency : frequencies) {
            frequency = middle + scale * (frequency - middle);
        }
    }
    return scaled;
}

void trim(Checks& checks) {
    for (double kv : {118e6, 273e6, 69e6, 347e6}) {
        const Params params = scaled_gain(checks.params(), kv);
        for (double n : {24.0, 16.0}) {
            const Ratio ratio = ratio_of(n);
            const RingTable ring(params);
            const double target = ratio.value() * params.fref;
            const int band = nearest_band(ring, target, params.vr);
            const double dcount = (ring.frequency(band, params.vr_high) - ring.frequency(band, params.vr_low)) /
                                  ratio.value() * 2048.0 / params.fref;
            const std::string name = format("Kv %.0f MHz/V at 1.2 GHz, %s", kv * 1e-6, label(ratio).c_str());

            // a gain count within 3 of a saturation limit may land either way
            const bool saturates = dcount <= saturated_low_count - 3 || dcount >= saturated_high_count + 3;
            const bool either = std::fabs(dcount - saturated_low_count) < 3 || std::fabs(dcount - saturated_high_count) < 3;

            // a ring whose gain is scaled down may no longer reach the ends of the range
            const Reach reach = reach_of(ring, params, target);
            Model model(params);
            const LockResult lock = start_and_lock(model, ratio, loop_options);
            checks.note(format("%s: expected dcount %.1f, %s", name.c_str(), dcount,
                               reach == Reach::no ? "out of reach, CAL_FAIL expected"
                                                  : (saturates ? "CAL_FAIL expected" : "trim expected")));
            if (reach != Reach::yes && lock.status.cal_fail) {
                checks.expect(lock.status.state == registers::state_fail && lock.status.band == band,
                              name + format(": CAL_FAIL out of reach without band %d (", band) +
                                  describe(lock.status) + ")");
                continue;
            }
            if (reach == Reach::no) {
                checks.fail(name + ": out of reach but no CAL_FAIL (" + describe(lock.status) + ")");
                continue;
            }
            if (lock.status.cal_fail && (saturates || either)) {
                const int end_code = dcount < 0.5 * (saturated_low_count + saturated_high_count) ? 31 : 0;
                checks.expect(lock.status.state == registers::state_fail && lock.status.trim == end_code,
                              name + format(": CAL_FAIL without trim end code %d (", end_code) +
                                  describe(lock.status) + ")");
                continue;
            }
            if (saturates) {
                checks.fail(name + format(": trim saturates (dcount %.1f) but no CAL_FAIL (", dcount) +
                            describe(lock.status) + ")");
                continue;
            }
            if (!check_lock(checks, model, ratio, lock, cold_start_budget, "trim", false)) {
                continue;
            }
            const double vctrl = mean_vctrl(model, 100);
            const Loop loop = small_signal(model, ratio.value(), vctrl);
            const double fc = loop.unity_gain_frequency();
            checks.expect(fc >= fc_low && fc <= fc_high,
                          format("%s: bandwidth %.3f MHz outside 1.6 to 2.4 MHz (trim %d, Kv %.1f MHz/V)",
                                 name.c_str(), fc * 1e-6, model.logic().trim, loop.kv * 1e-6));
            checks.note(format("%s: trim %d, local Kv %.1f MHz/V, bandwidth %.3f MHz", name.c_str(),
                               model.logic().trim, loop.kv * 1e-6, fc * 1e-6));
        }
    }
}

// no band brackets the target

void no_band(Checks& checks) {
    const Params& params = checks.params();
    const RingTable ring(params);
    struct Run {
        double n;
        double factor;
        int code;
        const char* what;
    };
    // The logic keeps an end band for a target beyond it at Vr when the ring
    // still reaches the target inside the control range, so the ring is scaled
    // to miss by 10% at 1.4 V (band 0) or 0.4 V (band 31).
    const Run runs[2] = {
        {24.0, 0.9 * 24.0 * params.fref / ring.frequency(0, vctrl_high), 0, "ring too slow"},
        {16.0, 1.1 * 16.0 * params.fref / ring.frequency(31, vctrl_low), 31, "ring too fast"},
    };
    for (const Run& run : runs) {
        const Ratio ratio = ratio_of(run.n);
        const std::string name = label(ratio) + ", " + run.what;
        Model model(params);
        model.set_drift(run.factor);
        const LockResult lock = start_and_lock(model, ratio, loop_options);
        checks.expect(lock.status.cal_fail && lock.status.state == registers::state_fail && !lock.status.lock,
                      name + ": no CAL_FAIL (" + describe(lock.status) + ")");
        checks.expect(lock.time <= no_band_budget, format("%s: CAL_FAIL after %.1f us, over %.0f us", name.c_str(),
                                                          lock.time * 1e6, no_band_budget * 1e6));
        checks.expect(lock.status.band == run.code,
                      format("%s: band %d in STATUS, nearest code is %d", name.c_str(), lock.status.band, run.code));
        checks.note(format("%s: %s after %.1f us", name.c_str(), describe(lock.status).c_str(), lock.time * 1e6));
    }
}

// refused DIV writes

void div_errors(Checks& checks) {
    const Ratio ratio = ratio_of(23.25);
    std::unique_ptr<Model> holder;
    Model& model = locked_model(holder, checks.params(), ratio, loop_options);
    const std::uint32_t before = model.apb_read(registers::div);
    const registers::Status status = read_status(model);

    const std::uint32_t words[4] = {registers::div_word(15, 0), registers::div_word(25, 0),
                                    registers::div_word(24, 1), registers::div_word(24, 0x8000)};
    for (std::uint32_t word : words) {
        checks.expect(model.apb_write(registers::div, word), format("DIV write 0x%06x: no PSLVERR", word));
        const std::uint32_t after = model.apb_read(registers::div);
        checks.expect(after == before, format("DIV write 0x%06x: DIV reads 0x%06x, was 0x%06x", word, after, before));
    }
    checks.expect(!model.apb_write(registers::div, before), "DIV write of the same N: PSLVERR");

    const Settled settled = settle(model, settle_time, 256);
    const registers::Status now = read_status(model);
    checks.expect(in_lock(now) && !now.lost && now.loss_count == 0 && now.band == status.band &&
                      now.trim == status.trim,
                  "after the refused writes: " + describe(now) + ", before: " + describe(status));
    checks.expect(settled.error_peak <= error_bound,
                  format("after the refused writes: phase error up to %.1f ps, over 50 ps", settled.error_peak * 1e12));
}

// DIV change

void check_recalibration(Checks& checks, Model& model, Ratio ratio, const std::string& name, double start) {
    const Watch seen = watch(model, 300e-6, 1e-6, [](const registers::Status& status) {
        return in_lock(status) || status.cal_fail;
    });
    checks.expect(seen.seen(registers::state_search) && seen.seen(registers::state_trim),
                  name + ": band search and trim did not both run");
    LockResult lock{in_lock(seen.status), model.time() - start, seen.status};
    check_lock(checks, model, ratio, lock, cold_start_budget, name);
}

void div_change(Checks& checks) {
    const Params& params = checks.params();
    const Ratio first = ratio_of(23.25);

    // while running
    {
        const Ratio next = ratio_of(17.5);
        std::unique_ptr<Model> holder;
        Model& model = locked_model(holder, params, first, loop_options);
        const double start = model.time();
        checks.expect(!model.apb_write(registers::div, registers::div_word(next.nint, next.frac)),
                      "running: DIV write refused");
        const Watch left = watch(model, 5e-6, 0.5e-6, [](const registers::Status& status) {
            return status.state == registers::state_search;
        });
        checks.expect(left.status.state == registers::state_search && !left.status.lock,
                      format("running: %.1f us after the DIV write, ", left.time * 1e6) + describe(left.status));
        check_recalibration(checks, model, next, "changed while running", start);
    }

    // in standby, taken at the exit
    {
        const Ratio next = ratio_of(20.0);
        std::unique_ptr<Model> holder;
        Model& model = locked_model(holder, params, first, loop_options);
        model.apb_write(registers::ctrl, loop_options | registers::enable | registers::standby);
        const Watch entry = watch(model, 10e-6, 0.5e-6, [](const registers::Status& status) {
            return status.state == registers::state_standby;
        });
        checks.expect(entry.status.state == registers::state_standby, "standby not reached: " + describe(entry.status));
        checks.expect(!model.apb_write(registers::div, registers::div_word(next.nint, next.frac)),
                      "standby: DIV write refused");
        const Watch held = watch(model, 20e-6, 1e-6, [](const registers::Status&) { return false; });
        checks.expect(held.states.size() == 1 && held.status.state == registers::state_standby && model.logic().park,
                      "standby: left standby or unparked after the DIV write: " + describe(held.status));
        const double start = model.time();
        model.apb_write(registers::ctrl, loop_options | registers::enable);
        check_recalibration(checks, model, next, "changed in standby", start);
    }
}

// standby entry and exit

void standby(Checks& checks) {
    const Ratio ratio = ratio_of(23.25);
    std::unique_ptr<Model> holder;
    Model& model = locked_model(holder, checks.params(), ratio, loop_options);
    const registers::Status before = read_status(model);

    model.apb_write(registers::ctrl, loop_options | registers::enable | registers::standby);
    const Watch entry = watch(model, 10e-6, 0.5e-6, [](const registers::Status& status) {
        return status.state == registers::state_standby;
    });
    checks.expect(entry.status.state == registers::state_standby, "standby not reached: " + describe(entry.status));
    checks.expect(model.logic().park && model.logic().mute && model.logic().hold && model.logic().lp,
                  "in standby: park, mute, hold and lp not all asserted");
    model.run(20e-6);

    // relock to 50 ps, counted from the exit request
    const double exit = model.time();
    double last_outside = exit;
    model.on_comparison([&last_outside](const Comparison& row) {
        if (std::fabs(row.error) > error_bound) {
            last_outside = row.reference_time;
        }
    });
    model.apb_write(registers::ctrl, loop_options | registers::enable);
    const Watch wake = watch(model, 20e-6, 0.5e-6, in_lock);
    model.run(10e-6);
    model.on_comparison(nullptr);

    checks.expect(in_lock(wake.status), format("no lock within 20 us of the exit: ") + describe(wake.status));
    checks.expect(!wake.seen(registers::state_search) && !wake.seen(registers::state_trim),
                  "the exit reran band search or trim");
    const registers::Status after = read_status(model);
    checks.expect(in_lock(after), "STATUS after the exit: " + describe(after));
    checks.expect(!after.lost && after.loss_count == 0,
                  format("sticky loss of lock after the exit: lost %d, losses %d", after.lost ? 1 : 0, after.loss_count));
    checks.expect(after.band == before.band && after.trim == before.trim,
                  format("codes moved in standby: band %d to %d, trim %d to %d", before.band, after.band, before.trim,
                         after.trim));
    checks.note(format("lock in STATUS %.2f us after the exit, phase error within 50 ps from %.2f us",
                       wake.time * 1e6, (last_outside - exit) * 1e6));
}

// supply and temperature drift

enum class Outcome { hold, relock, fail, hold_or_relock, relock_or_fail };

const char* outcome_name(Outcome outcome) {
    switch (outcome) {
    case Outcome::hold:
        return "lock holds";
    case Outcome::relock:
        return "re-search and relock";
    case Outcome::fail:
        return "re-search and CAL_FAIL";
    case Outcome::hold_or_relock:
        return "lock holds, or re-search and relock";
    case Outcome::relock_or_fail:
        return "re-search, then relock or CAL_FAIL";
    }
    return "";
}

void drift_run(Checks& checks, double drift, int direction) {
    const Params& params = checks.params();
    const double end_factor = direction > 0 ? 1.0 + drift : 1.0 / (1.0 + drift);
    const RingTable ring(params);
    RingTable drifted(params);
    drifted.set_drift(end_factor);

    // targets where the drifted bands still reach them, else the end of the range
    const double fastest = ring.frequency(0, params.vr);
    const double slowest = ring.frequency(31, params.vr);
    double low = std::max(16.0 * params.fref, std::max(slowest, slowest * end_factor));
    double high = std::min(23.9 * params.fref, std::min(fastest, fastest * end_factor));
    double preferred = 0.5 * (low + high);
    if (low > high) {
        preferred = std::clamp(direction > 0 ? low : high, 16.0 * params.fref, 23.9 * params.fref);
    }

    // Worst start, between the two bands nearest the preferred frequency and
    // just on the side of the band that the ramp pushes away from the target
    int pair = 0;
    for (int band = 0; band < 31; ++band) {
        const double middle = 0.5 * (ring.frequency(band, params.vr) + ring.frequency(band + 1, params.vr));
        const double best = 0.5 * (ring.frequency(pair, params.vr) + ring.frequency(pair + 1, params.vr));
        if (std::fabs(middle - preferred) < std::fabs(best - preferred)) {
            pair = band;
        }
    }
    const double middle = 0.5 * (ring.frequency(pair, params.vr) + ring.frequency(pair + 1, params.vr));
    const Ratio ratio = ratio_of(std::clamp(middle * (1.0 + 0.002 * direction) / params.fref, 16.01, 23.99));
    const double target = ratio.value() * params.fref;
    const int band = nearest_band(ring, target, params.vr);

    // expected outcome from the vctrl the calibrated band needs after the ramp
    const double needed = vctrl_for(drifted, params, band, target);
    Outcome expected = Outcome::hold;
    if (needed < params.vctrl_min || needed > params.vctrl_max) {
        const Reach reach = reach_of(drifted, params, target);
        expected = reach == Reach::yes ? Outcome::relock : (reach == Reach::no ? Outcome::fail : Outcome::relock_or_fail);
    } else if (needed < vctrl_low || needed > vctrl_high) {
        expected = Outcome::hold_or_relock;
    }
    const std::string name = format("drift %.1f%% %s, %s band %d", drift * 100.0, direction > 0 ? "up" : "down",
                                    label(ratio).c_str(), band);
    const bool reachable = needed >= params.vctrl_min && needed <= params.vctrl_max;
    checks.note(format("%s: %s after the ramp, expect %s", name.c_str(),
                       reachable ? format("vctrl %.3f V needed", needed).c_str() : "beyond the op-amp's swing",
                       outcome_name(expected)));

    std::unique_ptr<Model> holder;
    Model& model = locked_model(holder, params, ratio, loop_options);
    const registers::Status start = read_status(model);
    if (start.band != band) {
        checks.note(format("%s: calibrated on band %d, not %d", name.c_str(), start.band, band));
    }

    // The ramp takes 20 us, slow for the loop but inside the 2000-cycle loss
    // timeout, so that a re-search always sees the ring at its final drift.
    bool lock_fell = false;
    const int steps = 50;
    for (int step = 1; step <= steps; ++step) {
        model.set_drift(1.0 + (end_factor - 1.0) * step / steps);
        model.run(0.4e-6);
        const registers::Status status = read_status(model);
        lock_fell = lock_fell || !in_lock(status);
    }
    const Watch after = watch(model, 400e-6, 2e-6, [](const registers::Status& status) {
        return status.cal_fail || (in_lock(status) && status.loss_count > 0);
    });
    model.run(settle_time);
    const registers::Status final = read_status(model);
    lock_fell = lock_fell || after.states.size() > 1;

    const bool held = !lock_fell && in_lock(final) && !final.lost && final.loss_count == 0;
    const bool relocked = in_lock(final) && final.lost && final.loss_count > 0;
    const bool failed = final.cal_fail && final.state == registers::state_fail && final.loss_count > 0;
    bool good = false;
    switch (expected) {
    case Outcome::hold:
        good = held;
        break;
    case Outcome::relock:
        good = relocked;
        break;
    case Outcome::fail:
        good = failed && (final.band == 0 || final.band == 31);
        break;
    case Outcome::hold_or_relock:
        good = held || relocked;
        break;
    case Outcome::relock_or_fail:
        good = relocked || (failed && (final.band == 0 || final.band == 31));
        break;
    }
    checks.expect(good, format("%s: expected %s, ended with ", name.c_str(), outcome_name(expected)) +
                            describe(final) + (lock_fell ? ", lock fell" : ""));
    if (good && (relocked || held)) {
        const double vctrl = mean_vctrl(model, 100);
        checks.expect(vctrl >= vctrl_low && vctrl <= vctrl_high,
                      format("%s: vctrl %.3f V after the ramp, outside 0.4 to 1.4 V", name.c_str(), vctrl));
    }
    checks.note(format("%s: ended with %s", name.c_str(), describe(final).c_str()));
}

void drift(Checks& checks) {
    const double measured = checks.params().ring_drift > 0.0 ? checks.params().ring_drift : checks.context().drift;
    for (int direction : {1, -1}) {
        drift_run(checks, design_drift, direction);
    }
    if (!checks.expect(measured > 0.0, "no measured drift: ring_drift in the parameter file or --drift")) {
        return;
    }
    for (int direction : {1, -1}) {
        drift_run(checks, measured, direction);
    }
}

// DAC residue alignment

struct Tones {
    double peak_to_peak;  // residue-weighted phase error, s
    double spur;          // largest fractional tone of the ring's time error, s
};

// Ring time error at each reference edge against the N fref grid, and its tones at fref/4 and fref/2
Tones record_tones(Model& model, Ratio ratio, int cycles) {
    double lowest = std::numeric_limits<double>::infinity();
    double highest = -lowest;
    model.on_comparison([&lowest, &highest](const Comparison& row) {
        lowest = std::min(lowest, row.error);
        highest = std::max(highest, row.error);
    });
    std::vector<double> phase;
    model.on_reference([&phase](long, double, double ring_phase) { phase.push_back(ring_phase); });
    model.run_until([&phase, cycles] { return phase.size() >= static_cast<std::size_t>(cycles); },
                    (cycles + 2.0) * model.reference_period());
    model.on_reference(nullptr);
    model.on_comparison(nullptr);
    if (phase.size() < static_cast<std::size_t>(cycles)) {
        throw std::runtime_error("reference edges missing in the recorded window");
    }

    // trend removed, so that a slow residual drift does not leak into the bins
    const double n = ratio.value();
    const double carrier = n * model.params().fref;
    std::vector<double> error(phase.size());
    double mean_k = 0.0, mean_e = 0.0;
    for (std::size_t k = 0; k < phase.size(); ++k) {
        error[k] = (phase[k] - phase[0] - n * static_cast<double>(k)) / carrier;
        mean_k += static_cast<double>(k);
        mean_e += error[k];
    }
    mean_k /= static_cast<double>(error.size());
    mean_e /= static_cast<double>(error.size());
    double covariance = 0.0, variance = 0.0;
    for (std::size_t k = 0; k < error.size(); ++k) {
        covariance += (static_cast<double>(k) - mean_k) * (error[k] - mean_e);
        variance += (static_cast<double>(k) - mean_k) * (static_cast<double>(k) - mean_k);
    }
    const double slope = covariance / variance;
    for (std::size_t k = 0; k < error.size(); ++k) {
        error[k] -= mean_e + slope * (static_cast<double>(k) - mean_k);
    }

    double spur = 0.0;
    for (int divisor : {4, 2}) {
        double real = 0.0, imaginary = 0.0;
        for (std::size_t k = 0; k < error.size(); ++k) {
            const double angle = 6.283185307179586 * static_cast<double>(k) / divisor;
            real += error[k] * std::cos(angle);
            imaginary += error[k] * std::sin(angle);
        }
        const double scale = divisor == 2 ? 1.0 : 2.0;
        spur = std::max(spur, scale * std::hypot(real, imaginary) / static_cast<double>(error.size()));
    }
    return Tones{highest - lowest, spur};
}

void dac(Checks& checks) {
    const Ratio ratio = ratio_of(23.25);
    const int cycles = 4096;
    const double period = 1.0 / (ratio.value() * checks.params().fref);

    std::unique_ptr<Model> with;
    Model& on = locked_model(with, checks.params(), ratio, loop_options);
    const Tones dac_on = record_tones(on, ratio, cycles);
    std::unique_ptr<Model> without;
    Model& off = locked_model(without, checks.params(), ratio, registers::swap_en | registers::dwa_en);
    const Tones dac_off = record_tones(off, ratio, cycles);

    // A residue one cycle late leaves -4, -4, -4, +12 units of error at N = 23.25,
    // a pattern one ring period peak to peak, so an eighth of a period is the bound.
    checks.expect(dac_on.peak_to_peak <= period / 8.0,
                  format("DAC on: weighted phase error %.1f ps peak to peak, over %.1f ps (a ring period / 8)",
                         dac_on.peak_to_peak * 1e12, period / 8.0 * 1e12));
    const double gain = 20.0 * std::log10(dac_off.spur / dac_on.spur);
    checks.expect(gain >= spur_gain_least, format("fractional spur %.1f dB lower with the DAC on, under 15 dB", gain));
    checks.note(format("weighted error %.1f ps peak to peak with the DAC on, %.1f ps off, spur gain %.1f dB",
                       dac_on.peak_to_peak * 1e12, dac_off.peak_to_peak * 1e12, gain));
}

// registration

using Body = void (*)(Checks&);

struct Part {
    const char* name;
    Body body;
};

const Part parts[] = {
    {"logic_startup", startup},       {"logic_bands", bands},           {"logic_trim", trim},
    {"logic_no_band", no_band},       {"logic_div_errors", div_errors}, {"logic_div_change", div_change},
    {"logic_standby", standby},       {"logic_drift", drift},           {"logic_dac", dac},
};

// A check that cannot run counts as failed, and the run goes on with the next part.
int run_part(CaseContext& context, const Part& part) {
    Checks checks(context, part.name);
    try {
        part.body(checks);
    } catch (const std::exception& error) {
        checks.fail(std::string("could not run: ") + error.what());
    }
    context.checks = true;
    context.failures += checks.failures();
    std::fprintf(stderr, "%s: %d failures\n", part.name, checks.failures());
    return checks.failures();
}

}  // namespace

std::map<std::string, CaseFunction> logic_cases() {
    std::map<std::string, CaseFunction> cases;
    for (const Part& part : parts) {
        cases.emplace(part.name, [&part](CaseContext& context) { return run_part(context, part); });
    }
    cases.emplace("logic", [](CaseContext& context) {
        int failures = 0;
        for (const Part& part : parts) {
            failures += run_part(context, part);
        }
        return failures;
    });
    return cases;
}

}  // namespace mikal
