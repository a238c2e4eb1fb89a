#include "model.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace mikal {

namespace {

constexpr double two_pi = 6.283185307179586;
constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double late_time = 5e-9;
constexpr int pulse_periods = 3;
constexpr double quadrature_panel = 1e-9;

// four-point Gauss-Legendre on [-1, 1]
constexpr double gauss_node[2] = {0.3399810435848563, 0.8611363115940526};
constexpr double gauss_weight[2] = {0.6521451548625461, 0.3478548451374538};

std::uint64_t split_mix(std::uint64_t& state) {
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

double uniform(std::uint64_t& state) {
    return (static_cast<double>(split_mix(state) >> 11) + 0.5) * (1.0 / 9007199254740992.0);
}

double gaussian(std::uint64_t& state) {
    return std::sqrt(-2.0 * std::log(uniform(state))) * std::cos(two_pi * uniform(state));
}

}  // namespace

Model::Model(const Params& params, const ModelOptions& options)
    : params_(params), options_(options), ring_(params), filter_(params), noise_state_(options.noise_seed) {
    // White reference phase noise of ref_pn dBc/Hz over 0 to fref/2, as edge jitter
    if (options_.reference_noise) {
        if (!params_.has_noise) {
            throw std::runtime_error("reference noise asked for without ref_pn in the parameters");
        }
        const double phase_rms = std::sqrt(2.0 * std::pow(10.0, params_.ref_pn / 10.0) * params_.fref / 2.0);
        reference_jitter_ = phase_rms / (two_pi * params_.fref);
    }

    filter_.start(0.0, params_.vr);
    inputs_.presetn = false;
    reset_cycles_ = 4;
    last_ = logic_.evaluate(inputs_);
    last_.div_rst = !last_.div_rst;
    apply_logic();

    schedule_reference(0);
    schedule(0.5 * options_.pclk_period, Kind::pclk_rise);
}

void Model::schedule(double time, Kind kind, long data) {
    queue_.push(Event{std::max(time, time_), order_++, kind, data});
}

// main loop

void Model::run(double duration) {
    run_until([] { return false; }, duration);
}

bool Model::run_until(const std::function<bool()>& done, double timeout) {
    const double stop = time_ + timeout;
    while (true) {
        if (done()) {
            return true;
        }
        const double next = queue_.empty() ? infinity : queue_.top().time;
        const double target = std::min(next, stop);
        if (time_ < target) {
            step_to(target);
            if (time_ < target) {
                continue;
            }
        }
        if (next > stop) {
            return false;
        }
        const Event event = queue_.top();
        queue_.pop();
        process(event);
    }
}

// Moves the ring and filter to target, or to the next ring edge before it
void Model::step_to(double target) {
    int stalls = 0;
    while (time_ < target) {
        const double limit = filter_.next_change(target);
        if (limit <= time_) {
            filter_.take_change();
            ++mode_changes_;
            if (++stalls > 10000) {
                throw std::runtime_error("op-amp mode changes without progress at t = " + std::to_string(time_));
            }
            continue;
        }
        if (parked_) {
            time_ = limit;
            continue;
        }
        if (ring_step(limit)) {
            on_ring_edge();
            return;
        }
    }
}

double Model::frequency_at(double time) const {
    return ring_.frequency(band_, filter_.tuned(time));
}

double Model::ring_frequency() const {
    return parked_ ? 0.0 : frequency_at(time_);
}

double Model::ring_integral(double from, double to) const {
    const int panels = std::max(1, static_cast<int>(std::ceil((to - from) / quadrature_panel)));
    const double width = (to - from) / panels;
    double sum = 0.0;
    for (int i = 0; i < panels; ++i) {
        const double middle = from + (i + 0.5) * width;
        const double half = 0.5 * width;
        for (int k = 0; k < 2; ++k) {
            sum += gauss_weight[k] * half *
                   (frequency_at(middle - gauss_node[k] * half) + frequency_at(middle + gauss_node[k] * half));
        }
    }
    return sum;
}

// The ring's phase is the integral of f(band, tuned(t)) over the filter's exact
// trajectory. A rising edge is where it crosses a whole cycle, found by Newton
// steps on that integral.
bool Model::ring_step(double limit) {
    const double need = 1.0 - phase_;
    double step = need / frequency_at(time_);
    if (time_ + step > limit) {
        const double gained = ring_integral(time_, limit);
        if (gained < need) {
            phase_ += gained;
            time_ = limit;
            return false;
        }
        step = limit - time_;
    }
    for (int i = 0; i < 30; ++i) {
        const double excess = ring_integral(time_, time_ + step) - need;
        if (excess < 0.0 && step >= limit - time_) {
            // the ring slowed down and reaches no edge before the limit
            phase_ += need + excess;
            time_ = limit;
            return false;
        }
        const double correction = excess / frequency_at(time_ + step);
        step = std::min(std::max(step - correction, 0.0), limit - time_);
        if (std::fabs(correction) < 1e-17) {
            break;
        }
    }
    time_ += step;
    phase_ = 0.0;
    ++edges_;
    return true;
}

// events

void Model::process(const Event& event) {
    switch (event.kind) {
    case Kind::reference_rise: {
        reference_index_ = event.data;
        reference_phases_.push_back(ring_phase());
        if (reference_observer_) {
            reference_observer_(event.data, time_, ring_phase());
        }
        inputs_.ref_clk = true;
        detector_input(0, true);
        detector_input(1, true);
        apply_logic();
        schedule(params_.fref > 0.0 ? time_ + 0.5 / params_.fref : time_, Kind::reference_fall);
        schedule_reference(event.data + 1);
        break;
    }
    case Kind::reference_fall:
        inputs_.ref_clk = false;
        apply_logic();
        break;
    case Kind::pclk_rise:
        pclk_edge(true);
        break;
    case Kind::pclk_fall:
        pclk_edge(false);
        break;
    case Kind::divider_output:
        modulus_ = 16 + last_.p;
        break;
    case Kind::phase_rise:
    case Kind::phase_fall:
        phase_edge(static_cast<int>(event.data), event.kind == Kind::phase_rise);
        break;
    case Kind::detector_reset: {
        const int path = static_cast<int>(event.data & 1);
        if ((event.data >> 1) != reset_token_[path]) {
            break;
        }
        up_[path] = false;
        dn_[path] = false;
        reset_pending_[path] = false;
        update_late();
        apply_logic();
        break;
    }
    case Kind::late_check:
        if (event.data == pulse_a_ && pulse_a_high_ && !late_) {
            late_ = true;
            inputs_.late = true;
            apply_logic();
        }
        break;
    case Kind::sample:
        if (sample_observer_) {
            sample_observer_(time_, vctrl());
            schedule(time_ + sample_step_, Kind::sample);
        }
        break;
    }
}

void Model::on_ring_edge() {
    // divider: modulus 16 + p, with p taken at its own output edge
    if (!last_.div_rst) {
        if (++count_ >= modulus_) {
            count_ = 0;
            schedule(time_ + params_.div_delay, Kind::divider_output);

            // The retimer lands e0 on a later ring edge plus a fixed clock-to-output
            // delay, chosen so that the mean latency is the measured one.
            const double period = 1.0 / frequency_at(time_);
            const double periods = params_.retimer_latency + params_.div_delay / period;
            const long whole = static_cast<long>(std::ceil(periods)) - 1;
            const double clock_to_output = (periods - static_cast<double>(whole)) * period;
            actions_.push_back(RingAction{edges_ + whole, -1, true, clock_to_output});
        }
    }

    // retimer outputs due on this edge
    while (!actions_.empty() && actions_.front().edge <= edges_) {
        const RingAction action = actions_.front();
        actions_.pop_front();
        if (action.edge < edges_) {
            continue;
        }
        if (action.path < 0) {
            // the mux flops read swap on the e0 edge
            const int early = last_.swap ? 1 : 0;
            const int later = 1 - early;
            const double skew[2] = {0.0, params_.path_skew};
            schedule(time_ + action.delay + skew[early], Kind::phase_rise, early);
            const RingAction rest[3] = {{edges_ + 1, later, true, action.delay + skew[later]},
                                        {edges_ + pulse_periods, early, false, action.delay + skew[early]},
                                        {edges_ + pulse_periods + 1, later, false, action.delay + skew[later]}};
            for (const RingAction& next : rest) {
                auto place = std::upper_bound(actions_.begin(), actions_.end(), next.edge,
                                              [](long edge, const RingAction& other) { return edge < other.edge; });
                actions_.insert(place, next);
            }
        } else {
            schedule(time_ + action.delay, action.rise ? Kind::phase_rise : Kind::phase_fall, action.path);
        }
    }
}

double Model::reference_time(long index) {
    const double nominal = options_.reference_start + static_cast<double>(index) / params_.fref;
    double time = nominal + (nominal >= step_time_ ? step_size_ : 0.0);
    if (reference_jitter_ > 0.0) {
        time += reference_jitter_ * gaussian(noise_state_);
    }
    return time;
}

void Model::schedule_reference(long index) {
    const double time = reference_time(index);
    reference_times_.push_back(time);
    schedule(time, Kind::reference_rise, index);
}

void Model::reference_step(double time, double step) {
    if (time < time_ + 2.0 / params_.fref) {
        throw std::runtime_error("a reference step must be set at least two periods ahead");
    }
    step_time_ = time;
    step_size_ = step;
}

void Model::sample_vctrl(double start, double step, std::function<void(double, double)> observer) {
    sample_observer_ = std::move(observer);
    sample_step_ = step;
    if (sample_observer_) {
        schedule(start, Kind::sample);
    }
}

// APB master: inputs move on the falling edge of pclk, pready is taken on the rising one
void Model::pclk_edge(bool rising) {
    if (rising) {
        if (apb_state_ == 2 && last_.pready && !transfers_.empty()) {
            Transfer& transfer = transfers_.front();
            transfer.done = true;
            transfer.read = last_.prdata;
            transfer.error = last_.pslverr;
            apb_state_ = 3;
        }
        inputs_.pclk = true;
        apply_logic();
        schedule(time_ + 0.5 * options_.pclk_period, Kind::pclk_fall);
        return;
    }

    if (reset_cycles_ > 0) {
        if (--reset_cycles_ == 0) {
            inputs_.presetn = true;
        }
    } else if (apb_state_ == 0 && !transfers_.empty() && !transfers_.front().done) {
        const Transfer& transfer = transfers_.front();
        inputs_.psel = true;
        inputs_.penable = false;
        inputs_.pwrite = transfer.write;
        inputs_.paddr = transfer.address;
        inputs_.pwdata = transfer.write ? transfer.data : 0;
        apb_state_ = 1;
    } else if (apb_state_ == 1) {
        inputs_.penable = true;
        apb_state_ = 2;
    } else if (apb_state_ == 3) {
        inputs_.psel = false;
        inputs_.penable = false;
        inputs_.pwrite = false;
        apb_state_ = 0;
    }
    inputs_.pclk = false;
    apply_logic();
    schedule(time_ + 0.5 * options_.pclk_period, Kind::pclk_rise);
}

bool Model::apb_write(std::uint8_t address, std::uint32_t data) {
    transfers_.push_back(Transfer{true, address, data});
    if (!run_until([this] { return transfers_.front().done; }, 10e-6)) {
        throw std::runtime_error("APB write to " + std::to_string(address) + " did not complete");
    }
    const bool error = transfers_.front().error;
    transfers_.pop_front();
    return error;
}

std::uint32_t Model::apb_read(std::uint8_t address) {
    transfers_.push_back(Transfer{false, address, 0});
    if (!run_until([this] { return transfers_.front().done; }, 10e-6)) {
        throw std::runtime_error("APB read of " + std::to_string(address) + " did not complete");
    }
    const std::uint32_t data = transfers_.front().read;
    transfers_.pop_front();
    return data;
}

// detectors

void Model::detector_input(int path, bool reference) {
    if (last_.div_rst) {
        return;
    }
    if (reference) {
        up_[path] = true;
    } else {
        dn_[path] = true;
    }
    if (up_[path] && dn_[path] && !reset_pending_[path]) {
        reset_pending_[path] = true;
        schedule(time_ + params_.detector_overlap, Kind::detector_reset, path | (reset_token_[path] << 1));
    }
    update_late();
    update_pump();
}

void Model::phase_edge(int path, bool rise) {
    phase_high_[path] = rise;
    (path == 0 ? inputs_.pha : inputs_.phb) = rise;
    if (rise) {
        phase_rise_time_[path] = time_;
        detector_input(path, false);
    } else if (!phase_high_[0] && !phase_high_[1]) {
        // the falling edge of (pha OR phb) is the loop clock
        record_comparison();
    }
    apply_logic();
}

void Model::update_late() {
    const bool high = up_[0] || dn_[0];
    if (high && !pulse_a_high_) {
        ++pulse_a_;
        schedule(time_ + late_time, Kind::late_check, pulse_a_);
    }
    pulse_a_high_ = high;
    if (!high && late_) {
        late_ = false;
        inputs_.late = false;
    }
}

void Model::record_comparison() {
    if (!comparison_observer_ || reference_times_.empty()) {
        return;
    }
    const int late_on_b = static_cast<int>(std::bitset<16>(last_.sel).count());
    const double weighted = ((16 - late_on_b) * phase_rise_time_[0] + late_on_b * phase_rise_time_[1]) / 16.0;

    // nearest reference edge, the next scheduled one included
    std::size_t index = reference_times_.size() - 1;
    while (index > 0 && std::fabs(reference_times_[index - 1] - weighted) < std::fabs(reference_times_[index] - weighted)) {
        --index;
    }
    const bool b_later = phase_rise_time_[1] > phase_rise_time_[0];
    comparison_observer_(Comparison{static_cast<long>(index), reference_times_[index],
                                    weighted - reference_times_[index], b_later ? late_on_b : 16 - late_on_b});
}

// logic outputs into the analog blocks

void Model::apply_logic() {
    for (int pass = 0; pass < 4; ++pass) {
        const LogicInputs before = inputs_;
        const LogicOutputs now = logic_.evaluate(inputs_);

        band_ = now.band;
        if (now.park != parked_) {
            parked_ = now.park;
            // a parked ring stops with its output low, half a cycle from a rising edge
            if (parked_) {
                phase_ = 0.5;
            }
        }
        if (now.div_rst && !last_.div_rst) {
            last_ = now;
            clear_loop();
        } else if (!now.div_rst && last_.div_rst) {
            count_ = 0;
            modulus_ = 16 + now.p;
        }
        const double vr = now.vrsel0 ? params_.vr_low : (now.vrsel1 ? params_.vr_high : params_.vr);
        filter_.set_switches(time_, now.filter_rst, now.lp, vr);
        last_ = now;
        update_pump();

        if (before.pha == inputs_.pha && before.phb == inputs_.phb && before.late == inputs_.late) {
            return;
        }
    }
    throw std::runtime_error("logic outputs do not settle");
}

// divider, retimer and detectors held in reset
void Model::clear_loop() {
    count_ = 0;
    actions_.clear();
    for (int path = 0; path < 2; ++path) {
        phase_high_[path] = false;
        up_[path] = false;
        dn_[path] = false;
        reset_pending_[path] = false;
        ++reset_token_[path];
    }
    inputs_.pha = false;
    inputs_.phb = false;
    pulse_a_high_ = false;
    late_ = false;
    inputs_.late = false;
}

double Model::pump_current_scale() const {
    return params_.trim_scale(last_.trim);
}

void Model::update_pump() {
    double current = 0.0;
    if (last_.bias_en && !last_.mute && !last_.hold) {
        const double scale = params_.trim_scale(last_.trim);
        int on_b = 0;
        for (int k = 0; k < 16; ++k) {
            const int path = (last_.sel >> k) & 1;
            on_b += path;
            if (dn_[path]) {
                current += params_.unit_dn[static_cast<std::size_t>(k)];
            }
            if (up_[path]) {
                current -= params_.unit_up[static_cast<std::size_t>(k)];
            }
        }
        current *= params_.pump_charge_gain;

        // Offset charge spread over each path's overlap, in proportion to its units.
        // It is positive when the up side wins, so it sinks, as up does.
        const double offset = params_.pump_offset_charge / params_.detector_overlap / 16.0;
        if (up_[0] && dn_[0]) {
            current -= offset * (16 - on_b);
        }
        if (up_[1] && dn_[1]) {
            current -= offset * on_b;
        }
        current *= scale;
    }
    filter_.set_current(time_, current);
}

}  // namespace mikal
