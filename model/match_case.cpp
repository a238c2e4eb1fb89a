// The model against the transistor loop on the same phase step
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cases.hpp"

namespace mikal {

namespace {

struct Cycle {
    long index;
    double error;
};

// "index time_s error_s" a line, as the cycle readout's lock mode writes it
std::vector<Cycle> read_errors(const std::string& path) {
    std::ifstream in(path);
    if (!in) {
        throw std::runtime_error("match: cannot read " + path);
    }
    std::vector<Cycle> cycles;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#') {
            continue;
        }
        std::istringstream fields(line);
        Cycle cycle{};
        double time = 0.0;
        std::string rest;
        if (!(fields >> cycle.index >> time >> cycle.error) || (fields >> rest) || !std::isfinite(cycle.error)) {
            throw std::runtime_error("match: " + path + ":" + std::to_string(number) + ": not 'index time error'");
        }
        cycles.push_back(cycle);
    }
    if (cycles.size() < 20) {
        throw std::runtime_error("match: " + path + " holds fewer than 20 cycles");
    }
    return cycles;
}

}  // namespace

// The transistor run starts from preset codes and Vctrl with the reference
// leading, which is a phase step from lock. We lock the model on the same band
// and trim, apply a step of the same size, and compare the two responses about
// their own settled errors, so that the static offsets drop out.
int match_case(CaseContext& context) {
    if (context.compare.empty() || context.band < 0 || context.trim < 0) {
        throw std::runtime_error("match needs --compare, --band and --trim");
    }
    const std::vector<Cycle> transistor = read_errors(context.compare);
    const int tail = 10;
    double final_transistor = 0.0;
    for (std::size_t k = transistor.size() - tail; k < transistor.size(); ++k) {
        final_transistor += transistor[k].error;
    }
    final_transistor /= tail;
    const double step = transistor.front().error - final_transistor;
    if (std::fabs(step) < 50e-12) {
        throw std::runtime_error("match: the transistor run starts within 50 ps of its settled error");
    }

    const Ratio ratio = ratio_of(context.n > 0.0 ? context.n : 24.0);
    Model model(context.params);
    model.apb_write(registers::band, static_cast<std::uint32_t>(context.band));
    model.apb_write(registers::trim, static_cast<std::uint32_t>(context.trim));
    const std::uint32_t options = registers::band_force | registers::trim_force;
    const LockResult lock = start_and_lock(model, ratio, options);
    if (!lock.locked) {
        throw std::runtime_error("match: no lock on the forced band and trim");
    }
    model.run(20e-6);

    // a later reference means a smaller error, so the step goes in with its sign turned
    const double step_time = model.time() + 1e-6;
    model.reference_step(step_time, -step);
    std::vector<Comparison> rows;
    model.on_comparison([&rows](const Comparison& row) { rows.push_back(row); });
    model.run(1e-6 + (static_cast<double>(transistor.size()) + 100.0) * model.reference_period());
    model.on_comparison(nullptr);

    std::vector<double> response;
    double before = 0.0;
    int count = 0;
    for (const Comparison& row : rows) {
        if (row.reference_time < step_time) {
            before += row.error;
            ++count;
        } else {
            response.push_back(row.error);
        }
    }
    if (count == 0 || response.size() < transistor.size()) {
        throw std::runtime_error("match: the model gave too few comparisons");
    }
    before /= count;

    const std::string path = context.file("match.txt");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (file == nullptr) {
        throw std::runtime_error("match: cannot write " + path);
    }
    std::fprintf(file, "# cycle transistor_s model_s (each about its settled error)\n");
    double worst = 0.0;
    for (std::size_t k = 0; k < transistor.size(); ++k) {
        const double measured = transistor[k].error - final_transistor;
        const double modelled = response[k] - before;
        worst = std::max(worst, std::fabs(measured - modelled));
        std::fprintf(file, "%zu %.6e %.6e\n", k, measured, modelled);
    }
    std::fclose(file);

    std::fprintf(stderr, "match: band %d trim %d, step %.1f ps, settled errors %.1f ps (transistors) and %.1f ps (model)\n",
                 context.band, context.trim, step * 1e12, final_transistor * 1e12, before * 1e12);
    context.figure("match_step_ps", step * 1e12);
    context.figure("match_cycles", static_cast<double>(transistor.size()));
    context.figure("step_err_pct", 100.0 * worst / std::fabs(step));
    return 0;
}

}  // namespace mikal
