// Event-driven loop around the Verilated logic
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <queue>
#include <vector>

#include "filter.hpp"
#include "logic.hpp"
#include "params.hpp"
#include "ring.hpp"

namespace mikal {

struct ModelOptions {
    double reference_start = 20e-9;  // first reference edge
    bool reference_noise = false;    // white phase noise at ref_pn
    std::uint64_t noise_seed = 1;
    double pclk_period = 22e-9;
};

// One comparison: the residue-weighted edge of pha and phb against the
// reference edge nearest to it, which may still be to come.
struct Comparison {
    long reference_index;
    double reference_time;
    double error;        // weighted edge minus reference edge, s
    int late_units;      // units on the later edge
};

class Model {
public:
    Model(const Params& params, const ModelOptions& options = ModelOptions());

    double time() const { return time_; }

    // run for a time, or until done() holds after an event (false on timeout)
    void run(double duration);
    bool run_until(const std::function<bool()>& done, double timeout);

    // APB transfers on pclk, the write returning pslverr
    bool apb_write(std::uint8_t address, std::uint32_t data);
    std::uint32_t apb_read(std::uint8_t address);

    // environment
    void set_drift(double factor) { ring_.set_drift(factor); }
    // reference edges from time on come later by step
    void reference_step(double time, double step);

    // observation
    const Params& params() const { return params_; }
    const RingTable& ring() const { return ring_; }
    const LogicOutputs& logic() const { return logic_.outputs(); }
    double vctrl() const { return filter_.vctrl(time_); }
    double ring_frequency() const;
    double ring_phase() const { return static_cast<double>(edges_) + phase_; }
    double pump_current_scale() const;
    double reference_period() const { return 1.0 / params_.fref; }
    long reference_index() const { return reference_index_; }
    long mode_changes() const { return mode_changes_; }
    long ring_edges() const { return edges_; }

    void on_comparison(std::function<void(const Comparison&)> observer) { comparison_observer_ = std::move(observer); }
    // every reference edge: index, time and the ring phase there (cycles)
    void on_reference(std::function<void(long, double, double)> observer) { reference_observer_ = std::move(observer); }
    // vctrl at start + k * step until the observer is cleared
    void sample_vctrl(double start, double step, std::function<void(double, double)> observer);

private:
    enum class Kind {
        reference_rise,
        reference_fall,
        pclk_rise,
        pclk_fall,
        divider_output,
        phase_rise,
        phase_fall,
        detector_reset,
        late_check,
        sample
    };
    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        long data;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };
    struct RingAction {
        long edge;
        int path;
        bool rise;
        double delay;
    };
    struct Transfer {
        bool write;
        std::uint8_t address;
        std::uint32_t data;
        bool done = false;
        std::uint32_t read = 0;
        bool error = false;
    };

    void schedule(double time, Kind kind, long data = 0);
    void step_to(double target);
    bool ring_step(double limit);
    double ring_integral(double from, double to) const;
    double frequency_at(double time) const;

    void process(const Event& event);
    void on_ring_edge();
    void schedule_reference(long index);
    double reference_time(long index);
    void pclk_edge(bool rising);
    void detector_input(int path, bool reference);
    void phase_edge(int path, bool rise);
    void update_late();
    void apply_logic();
    void update_pump();
    void clear_loop();
    void record_comparison();

    const Params params_;
    const ModelOptions options_;
    RingTable ring_;
    LoopFilter filter_;
    Logic logic_;
    LogicInputs inputs_;
    LogicOutputs last_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;
    double time_ = 0.0;

    // ring
    long edges_ = 0;
    double phase_ = 0.0;
    bool parked_ = false;
    int band_ = 0;

    // divider and retimer
    long count_ = 0;
    long modulus_ = 16;
    std::deque<RingAction> actions_;
    bool phase_high_[2] = {false, false};
    double phase_rise_time_[2] = {0.0, 0.0};

    // detectors
    bool up_[2] = {false, false};
    bool dn_[2] = {false, false};
    long reset_token_[2] = {0, 0};
    bool reset_pending_[2] = {false, false};
    long pulse_a_ = 0;
    bool pulse_a_high_ = false;
    bool late_ = false;

    // reference
    long reference_index_ = -1;
    double step_time_ = 1e300;
    double step_size_ = 0.0;
    double reference_jitter_ = 0.0;
    std::uint64_t noise_state_;
    std::vector<double> reference_times_;
    std::vector<double> reference_phases_;

    // APB
    std::deque<Transfer> transfers_;
    int apb_state_ = 0;
    int reset_cycles_ = 0;

    // observers
    std::function<void(const Comparison&)> comparison_observer_;
    std::function<void(long, double, double)> reference_observer_;
    std::function<void(double, double)> sample_observer_;
    double sample_step_ = 0.0;
    long mode_changes_ = 0;
};

}  // namespace mikal
