#include "cases.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <numeric>
#include <stdexcept>

#include "loop.hpp"

namespace mikal {

namespace {

constexpr double settle_time = 20e-6;
constexpr int record_cycles = 8192;
constexpr std::uint32_t loop_options = registers::dac_en | registers::swap_en | registers::dwa_en;

std::FILE* open_output(const std::string& path) {
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr) {
        throw std::runtime_error(path + ": cannot write");
    }
    return file;
}

std::string quote(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) {
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    }
    return quoted + "'";
}

// Ring phase at every reference edge for a number of cycles, as the time error
// of the output clock (s) against the ideal N x fref grid, mean removed
std::vector<double> record_phase_error(Model& model, double n, int cycles) {
    std::vector<double> phase;
    model.on_reference([&phase](long, double, double ring_phase) { phase.push_back(ring_phase); });
    const bool done = model.run_until([&phase, cycles] { return phase.size() >= static_cast<std::size_t>(cycles); },
                                      (cycles + 2.0) * model.reference_period());
    model.on_reference(nullptr);
    if (!done) {
        throw std::runtime_error("reference edges missing in the recorded window");
    }
    const double carrier = n * model.params().fref;
    std::vector<double> error(phase.size());
    for (std::size_t k = 0; k < phase.size(); ++k) {
        error[k] = (phase[k] - phase[0] - n * static_cast<double>(k)) / carrier;
    }
    const double mean = std::accumulate(error.begin(), error.end(), 0.0) / static_cast<double>(error.size());
    for (double& value : error) {
        value -= mean;
    }
    return error;
}

void write_samples(const std::string& path, const std::vector<double>& samples, double period) {
    std::FILE* file = open_output(path);
    for (std::size_t k = 0; k < samples.size(); ++k) {
        std::fprintf(file, "%.12e %.9e\n", static_cast<double>(k) * period, samples[k]);
    }
    std::fclose(file);
}

std::string tool(const CaseContext& context, const std::string& name) {
    const std::string path = context.readout + "/" + name;
    std::FILE* file = std::fopen(path.c_str(), "r");
    if (file == nullptr) {
        throw std::runtime_error(path + ": readout tool missing (make readout)");
    }
    std::fclose(file);
    return path;
}

// bandwidth

int bandwidth_case(CaseContext& context) {
    const Params& params = context.params;
    std::vector<double> targets = {16.0, 17.5, 19.0, 20.5, 22.0, 23.25, 23.9, 24.0};

    // A pair either side of the band edge nearest 1 GHz at 0.9 V, where the
    // search may take either band and the lock point is furthest from 0.9 V.
    const RingTable ring(params);
    for (int band = 0; band < 31; ++band) {
        const double fast = ring.frequency(band, 0.9);
        const double slow = ring.frequency(band + 1, 0.9);
        if (slow <= 20.0 * params.fref && 20.0 * params.fref < fast) {
            const double edge = 0.5 * (fast + slow) / params.fref;
            targets.push_back(edge * 0.9975);
            targets.push_back(edge * 1.0025);
            break;
        }
    }
    if (context.n > 0.0) {
        targets.assign(1, context.n);
    }

    std::FILE* table = open_output(context.file("bandwidth.txt"));
    std::fprintf(table, "# n band trim vctrl_v kv_mhz_per_v icp_ua fc_mhz pm_deg lock_us\n");
    int misses = 0;
    double bw_min = std::numeric_limits<double>::infinity();
    double bw_max = 0.0;
    double pm_min = std::numeric_limits<double>::infinity();
    for (double target : targets) {
        Model model(params);
        const Ratio ratio = ratio_of(target);
        const LockResult lock = start_and_lock(model, ratio, loop_options);
        if (!lock.locked) {
            ++misses;
            std::fprintf(stderr, "bandwidth: N %.5f no lock (state %d, band %d, trim %d, cal_fail %d)\n", ratio.value(),
                         lock.status.state, lock.status.band, lock.status.trim, lock.status.cal_fail ? 1 : 0);
            std::fprintf(table, "%.5f %d %d nan nan nan nan nan nan\n", ratio.value(), lock.status.band,
                         lock.status.trim);
            continue;
        }
        model.run(settle_time);
        const double vctrl = mean_vctrl(model, 100);
        const Loop loop = small_signal(model, ratio.value(), vctrl);
        const double fc = loop.unity_gain_frequency();
        const double pm = loop.phase_margin_deg();
        bw_min = std::min(bw_min, fc);
        bw_max = std::max(bw_max, fc);
        pm_min = std::min(pm_min, pm);
        std::fprintf(stderr,
                     "bandwidth: N %.5f band %d trim %d vctrl %.4f V kv %.1f MHz/V icp %.1f uA fc %.3f MHz pm %.2f deg "
                     "lock %.1f us\n",
                     ratio.value(), model.logic().band, model.logic().trim, vctrl, loop.kv * 1e-6, loop.icp * 1e6,
                     fc * 1e-6, pm, lock.time * 1e6);
        std::fprintf(table, "%.5f %d %d %.5f %.3f %.3f %.4f %.3f %.2f\n", ratio.value(), model.logic().band,
                     model.logic().trim, vctrl, loop.kv * 1e-6, loop.icp * 1e6, fc * 1e-6, pm, lock.time * 1e6);
    }
    std::fclose(table);

    if (misses == static_cast<int>(targets.size())) {
        throw std::runtime_error("no target locked");
    }
    context.figure("bw_min_mhz", bw_min * 1e-6);
    context.figure("bw_max_mhz", bw_max * 1e-6);
    context.figure("pm_min_deg", pm_min);
    context.figure("unlocked_targets", misses);

    // An unlocked target is a figure of its own, so the others still count.
    return 0;
}

// fractional spur with the DAC on and off

int spur_case(CaseContext& context) {
    const Params& params = context.params;
    const Ratio ratio = ratio_of(context.n > 0.0 ? context.n : 23.25);
    const std::string search = tool(context, "spur_search");
    double level[2] = {0.0, 0.0};
    for (int dac = 1; dac >= 0; --dac) {
        Model model(params);
        const std::uint32_t options = registers::swap_en | registers::dwa_en | (dac ? registers::dac_en : 0u);
        const LockResult lock = start_and_lock(model, ratio, options);
        const char* name = dac ? "on" : "off";
        if (!lock.locked) {
            throw std::runtime_error(std::string("spur: no lock with the DAC ") + name);
        }
        model.run(settle_time);
        const std::vector<double> error = record_phase_error(model, ratio.value(), record_cycles);
        const std::string path = context.file(std::string("spur_dac_") + name + ".txt");
        write_samples(path, error, model.reference_period());

        char carrier[64];
        std::snprintf(carrier, sizeof carrier, "%.9g", ratio.value() * params.fref);
        const auto figures = run_tool(quote(search) + " --input phase --f0 " + carrier + " " + quote(path));
        const auto found = figures.find("spur_dbc");
        if (found == figures.end()) {
            throw std::runtime_error("spur_search printed no spur_dbc for " + path);
        }
        level[dac] = found->second;
        std::fprintf(stderr, "spur: DAC %s, lock %.1f us, spur %.2f dBc at %.6g Hz\n", name, lock.time * 1e6,
                     found->second, figures.count("spur_offset_hz") ? figures.at("spur_offset_hz") : 0.0);
    }
    context.figure("spur_on_dbc", level[1]);
    context.figure("spur_off_dbc", level[0]);
    context.figure("spur_gain_db", level[0] - level[1]);
    return 0;
}

// reference phase steps from lock

int step_case(CaseContext& context) {
    const Params& params = context.params;
    const Ratio ratio = ratio_of(context.n > 0.0 ? context.n : 24.0);
    const double steps[2] = {200e-12, 5e-9};
    const char* names[2] = {"200ps", "5ns"};
    for (int i = 0; i < 2; ++i) {
        Model model(params);
        const LockResult lock = start_and_lock(model, ratio, loop_options);
        if (!lock.locked) {
            throw std::runtime_error(std::string("step: no lock before the ") + names[i] + " step");
        }
        model.run(settle_time);

        const double period = model.reference_period();
        const double step_time = model.time() + 1e-6;
        model.reference_step(step_time, steps[i]);
        std::vector<Comparison> rows;
        model.on_comparison([&rows](const Comparison& row) { rows.push_back(row); });
        model.run(1e-6 + 15e-6);
        model.on_comparison(nullptr);

        // Edge 0 is the first reference edge that the step moves, and times are
        // counted from its place before the step.
        long first = -1;
        for (const Comparison& row : rows) {
            if (first < 0 && row.reference_time >= step_time) {
                first = row.reference_index;
            }
        }
        if (first < 0) {
            throw std::runtime_error("step: no comparison after the step");
        }
        double settled = 0.0;
        int tail = 0;
        for (auto row = rows.rbegin(); row != rows.rend() && tail < 64; ++row, ++tail) {
            settled += row->error;
        }
        settled /= tail;

        const std::string path = context.file(std::string("step_") + names[i] + ".txt");
        std::FILE* file = open_output(path);
        std::fprintf(file, "# edge time_s phase_error_s\n");
        double settle = 0.0;
        double peak = 0.0;
        for (const Comparison& row : rows) {
            const long edge = row.reference_index - first;
            const double time = static_cast<double>(edge) * period;
            std::fprintf(file, "%ld %.9e %.6e\n", edge, time, row.error);
            if (edge >= 0) {
                peak = std::max(peak, std::fabs(row.error));
                if (std::fabs(row.error - settled) > 0.02 * steps[i]) {
                    settle = std::max(settle, time);
                }
            }
        }
        std::fclose(file);
        std::fprintf(stderr, "step: %s at N %.5f, lock %.1f us, peak %.1f ps, settled %.2f ps, settles in %.3f us\n",
                     names[i], ratio.value(), lock.time * 1e6, peak * 1e12, settled * 1e12, settle * 1e6);
        context.figure(std::string("settle_") + names[i] + "_us", settle * 1e6);
        context.figure(std::string("peak_") + names[i] + "_ps", peak * 1e12);
    }
    return 0;
}

// inputs of the jitter budget

int noise_case(CaseContext& context) {
    const Params& params = context.params;
    if (!params.has_noise) {
        throw std::runtime_error("noise: " + context.params_path + " holds no noise figures (ring_pn and the rest)");
    }
    const Ratio ratio = ratio_of(context.n > 0.0 ? context.n : 23.25);
    Model model(params);
    const LockResult lock = start_and_lock(model, ratio, loop_options);
    if (!lock.locked) {
        throw std::runtime_error("noise: no lock");
    }
    model.run(settle_time);
    const double vctrl = mean_vctrl(model, 100);
    const Loop loop = small_signal(model, ratio.value(), vctrl);

    const std::string loop_path = context.file("loop.txt");
    std::FILE* file = open_output(loop_path);
    std::fprintf(file, "icp %.9g\nkv %.9g\nn %.9g\nf0 %.9g\n", loop.icp, loop.kv, loop.n, loop.f0);
    std::fprintf(file, "r1 %.9g\nc1 %.9g\nc2 %.9g\nr3 %.9g\nc3 %.9g\n", loop.r1, loop.c1, loop.c2, loop.r3, loop.c3);
    std::fprintf(file, "opamp_gbw %.9g\ndelay %.9g\ntuning_pole %.9g\n", loop.opamp_gbw, loop.delay, loop.tuning_pole);
    std::fclose(file);

    const std::string residue_path = context.file("residue.txt");
    write_samples(residue_path, record_phase_error(model, ratio.value(), record_cycles), model.reference_period());
    std::fprintf(stderr, "noise: N %.5f band %d trim %d vctrl %.4f V, loop in %s, residue in %s\n", ratio.value(),
                 model.logic().band, model.logic().trim, vctrl, loop_path.c_str(), residue_path.c_str());

    const auto figures = run_tool(quote(tool(context, "jitter_budget")) + " --loop " + quote(loop_path) +
                                  " --params " + quote(context.params_path) + " --residue " + quote(residue_path));
    const auto jitter = figures.find("jitter_ps");
    if (jitter == figures.end()) {
        throw std::runtime_error("jitter_budget printed no jitter_ps");
    }
    for (const auto& [name, value] : figures) {
        if (name.rfind("jitter_", 0) == 0 && name != "jitter_ps") {
            context.figure(name, value);
        }
    }
    context.figure("jitter_ps", jitter->second);
    return 0;
}

}  // namespace

Loop small_signal(const Model& model, double n, double vctrl) {
    const Params& params = model.params();
    const int band = model.logic().band;
    Loop loop;
    loop.kv = model.ring().slope(band, vctrl);
    loop.f0 = model.ring().frequency(band, vctrl);
    const double up = std::accumulate(params.unit_up.begin(), params.unit_up.end(), 0.0);
    const double dn = std::accumulate(params.unit_dn.begin(), params.unit_dn.end(), 0.0);
    loop.icp = model.pump_current_scale() * params.pump_charge_gain * 0.5 * (up + dn);
    loop.n = n;
    loop.r1 = params.r1;
    loop.c1 = params.c1;
    loop.c2 = params.c2;
    loop.r3 = params.r3;
    loop.c3 = params.c3;
    loop.opamp_gbw = params.opamp_gbw;
    loop.delay = params.div_delay + params.retimer_latency / loop.f0;
    loop.tuning_pole = params.tuning_pole;
    return loop;
}

Ratio ratio_of(double n) {
    if (!(n >= 16.0 && n <= 24.0)) {
        throw std::runtime_error("N outside 16 to 24");
    }
    int nint = static_cast<int>(std::floor(n));
    int frac = static_cast<int>(std::lround((n - nint) * 65536.0));
    if (frac == 65536) {
        ++nint;
        frac = 0;
    }
    if (nint == 24 && frac != 0) {
        throw std::runtime_error("N above 24");
    }
    return Ratio{nint, frac};
}

LockResult start_and_lock(Model& model, Ratio ratio, std::uint32_t ctrl, double timeout) {
    if (model.apb_write(registers::div, registers::div_word(ratio.nint, ratio.frac))) {
        throw std::runtime_error("DIV write refused");
    }
    model.apb_write(registers::ctrl, ctrl | registers::enable);
    const double start = model.time();
    registers::Status status{};
    while (model.time() - start < timeout) {
        model.run(2e-6);
        status = registers::decode_status(model.apb_read(registers::status));
        if (status.lock && status.state == registers::state_run) {
            return LockResult{true, model.time() - start, status};
        }
        if (status.cal_fail) {
            break;
        }
    }
    return LockResult{false, model.time() - start, status};
}

double mean_vctrl(Model& model, int periods) {
    const int per_period = 8;
    const double step = model.reference_period() / per_period;
    double sum = 0.0;
    long count = 0;
    model.sample_vctrl(model.time(), step, [&sum, &count](double, double vctrl) {
        sum += vctrl;
        ++count;
    });
    model.run_until([&count, periods] { return count >= static_cast<long>(periods) * per_period; },
                    (periods + 1.0) * model.reference_period());
    model.sample_vctrl(0.0, 0.0, nullptr);
    if (count == 0) {
        throw std::runtime_error("no vctrl samples");
    }
    return sum / static_cast<double>(count);
}

std::map<std::string, double> run_tool(const std::string& command) {
    std::FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr) {
        throw std::runtime_error("cannot run " + command);
    }
    std::map<std::string, double> figures;
    char line[512];
    while (std::fgets(line, sizeof line, pipe) != nullptr) {
        char name[128];
        double value = 0.0;
        if (std::sscanf(line, "%127s = %lf", name, &value) == 2) {
            figures[name] = value;
        }
    }
    const int status = pclose(pipe);
    if (status != 0) {
        throw std::runtime_error("failed (" + std::to_string(status) + "): " + command);
    }
    return figures;
}

const std::map<std::string, CaseFunction>& case_table() {
    static const std::map<std::string, CaseFunction> table = [] {
        std::map<std::string, CaseFunction> cases = {
            {"bandwidth", bandwidth_case},
            {"spur", spur_case},
            {"step", step_case},
            {"noise", noise_case},
            {"match", match_case},
        };
        cases.merge(logic_cases());
        return cases;
    }();
    return table;
}

}  // namespace mikal
