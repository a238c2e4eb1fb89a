// Per-reference-cycle readout of transistor-loop waveforms written by ngspice's wrdata
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const {
        for (size_t i = 0; i < names.size(); ++i)
            if (names[i] == name) return columns[i];
        throw std::runtime_error("no column named " + name);
    }
};

// wrdata with wr_singlescale and wr_vecnames: one header line, then rows of numbers
Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Table table;
    std::string line;
    if (!std::getline(in, line)) throw std::runtime_error(path + " is empty");
    std::istringstream header(line);
    std::string name;
    while (header >> name) table.names.push_back(name);
    if (table.names.size() < 2) throw std::runtime_error(path + " has no header of vector names");
    table.columns.resize(table.names.size());
    size_t row = 1;
    while (std::getline(in, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::string field;
        size_t count = 0;
        while (fields >> field) {
            if (count >= table.names.size())
                throw std::runtime_error(path + ":" + std::to_string(row) + ": too many fields");
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(row) + ": not a number: " + field);
            table.columns[count++].push_back(value);
        }
        if (count != table.names.size())
            throw std::runtime_error(path + ":" + std::to_string(row) + ": too few fields");
    }
    if (table.columns[0].size() < 2) throw std::runtime_error(path + " has no data rows");
    const auto& time = table.columns[0];
    for (size_t i = 1; i < time.size(); ++i)
        if (!(time[i] >= time[i - 1])) throw std::runtime_error(path + ": time runs backwards");
    return table;
}

// threshold crossings by linear interpolation
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, bool rising) {
    std::vector<double> times;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1] - threshold, b = value[i] - threshold;
        bool cross = rising ? (a < 0 && b >= 0) : (a >= 0 && b < 0);
        if (!cross) continue;
        double share = a / (a - b);
        times.push_back(time[i - 1] + share * (time[i] - time[i - 1]));
    }
    return times;
}

size_t count_between(const std::vector<double>& edges, double from, double to) {
    return std::count_if(edges.begin(), edges.end(), [&](double t) { return t >= from && t < to; });
}

double first_between(const std::vector<double>& edges, double from, double to) {
    for (double t : edges)
        if (t >= from && t < to) return t;
    return NAN;
}

double sample(const std::vector<double>& time, const std::vector<double>& value, double t) {
    auto it = std::lower_bound(time.begin(), time.end(), t);
    if (it == time.begin() || it == time.end()) throw std::runtime_error("sample time outside the record");
    size_t i = it - time.begin();
    double span = time[i] - time[i - 1];
    if (!(span > 0)) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

struct Options {
    std::map<std::string, std::string> values;
    std::vector<std::string> files;

    std::string text(const std::string& key) const {
        auto it = values.find(key);
        if (it == values.end()) throw std::runtime_error("missing option --" + key);
        return it->second;
    }
    double number(const std::string& key) const {
        std::string field = text(key);
        char* end = nullptr;
        double value = std::strtod(field.c_str(), &end);
        if (end == field.c_str() || *end != '\0') throw std::runtime_error("--" + key + " is not a number");
        return value;
    }
    double number(const std::string& key, double fallback) const {
        return values.count(key) ? number(key) : fallback;
    }
};

Options parse(int argc, char** argv, int first) {
    Options options;
    for (int i = first; i < argc; ++i) {
        std::string arg = argv[i];
        if (arg.rfind("--", 0) == 0) {
            if (i + 1 >= argc) throw std::runtime_error("option " + arg + " needs a value");
            options.values[arg.substr(2)] = argv[++i];
        } else {
            options.files.push_back(arg);
        }
    }
    return options;
}

std::vector<int> parse_list(const std::string& text) {
    std::vector<int> list;
    std::istringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) {
        char* end = nullptr;
        long value = std::strtol(item.c_str(), &end, 10);
        if (end == item.c_str() || *end != '\0') throw std::runtime_error("bad list item " + item);
        list.push_back(static_cast<int>(value));
    }
    if (list.empty()) throw std::runtime_error("empty list");
    return list;
}

// Phase error of the settled loop: each reference edge against the earlier of
// the two retimed divider edges that follow or precede it by less than half a period.
int lock(const Options& options) {
    if (options.files.size() != 1) throw std::runtime_error("lock takes one waveform file");
    Table table = read_table(options.files[0]);
    const auto& time = table.columns[0];
    double threshold = options.number("vth");
    double period = options.number("period");
    int last = static_cast<int>(options.number("last"));
    auto ref = crossings(time, table.column(options.text("ref")), threshold, true);
    auto a = crossings(time, table.column(options.text("a")), threshold, true);
    auto b = crossings(time, table.column(options.text("b")), threshold, true);
    std::vector<double> errors;
    for (double r : ref) {
        if (r + period / 2 > time.back()) break;
        double best = NAN;
        for (const auto* edges : {&a, &b})
            for (double t : *edges)
                if (std::fabs(t - r) < period / 2 && (std::isnan(best) || t < best)) best = t;
        errors.push_back(std::isnan(best) ? NAN : best - r);
    }
    if (static_cast<int>(errors.size()) < last)
        throw std::runtime_error("only " + std::to_string(errors.size()) + " reference cycles in the file");
    double worst = 0;
    for (size_t k = errors.size() - last; k < errors.size(); ++k) {
        if (std::isnan(errors[k]))
            throw std::runtime_error("reference cycle " + std::to_string(k) + " has no divider edge");
        worst = std::max(worst, std::fabs(errors[k]));
    }
    double mean = 0;
    for (size_t k = errors.size() - last; k < errors.size(); ++k) mean += errors[k];
    mean /= last;
    if (options.values.count("errors")) {
        const std::string& path = options.values.at("errors");
        std::FILE* file = std::fopen(path.c_str(), "w");
        if (!file) throw std::runtime_error("cannot write " + path);
        std::fprintf(file, "# reference_cycle time_s phase_error_s\n");
        for (size_t k = 0; k < errors.size(); ++k)
            if (!std::isnan(errors[k])) std::fprintf(file, "%zu %.9e %.6e\n", k, ref[k], errors[k]);
        std::fclose(file);
    }
    std::printf("phase_err_first_ps = %.2f\n", errors.front() * 1e12);
    std::printf("phase_err_ps = %.2f\n", worst * 1e12);
    std::printf("phase_err_mean_ps = %.2f\n", mean * 1e12);
    std::printf("ref_cycles = %zu\n", errors.size());
    return 0;
}

// The selects and edges of one comparison, for the pump equation
struct Comparison {
    double ref = NAN, a = NAN, b = NAN;
    unsigned select = 0;
    bool steady = true, swap_right = true;
};

struct TenCycle {
    int edge_faults = 0, clock_faults = 0;
    std::vector<int> lengths;
    std::vector<double> charge;
    std::vector<Comparison> comparisons;
    double ring_period = NAN;
};

constexpr int units = 16;

// a logic level well away from the threshold, or the input is not trusted
int logic_level(double value, double threshold, const std::string& name, double t) {
    if (value < 0.6 * threshold) return 0;
    if (value > 1.4 * threshold) return 1;
    char text[96];
    std::snprintf(text, sizeof text, " is undecided (%.3f V) at %.4f ns", value, t * 1e9);
    throw std::runtime_error(name + text);
}

// v(sel gives v(sel0) to v(sel15), sel gives sel0 to sel15
std::string select_column(const std::string& prefix, int unit) {
    bool open = prefix.find('(') != std::string::npos && prefix.find(')') == std::string::npos;
    return prefix + std::to_string(unit) + (open ? ")" : "");
}

// One run of the ten-cycle bench: edges per reference period, loop clocks,
// divider cycle lengths in ring periods, and net charge per reference period.
TenCycle ten_cycle(const Options& options, const std::string& path) {
    Table table = read_table(path);
    const auto& time = table.columns[0];
    double threshold = options.number("vth");
    double period = options.number("period");
    double start = options.number("start");
    const auto& va = table.column(options.text("a"));
    const auto& vb = table.column(options.text("b"));
    std::vector<double> either(va.size());
    for (size_t i = 0; i < va.size(); ++i) either[i] = std::max(va[i], vb[i]);
    auto ref = crossings(time, table.column(options.text("ref")), threshold, true);
    auto a = crossings(time, va, threshold, true);
    auto b = crossings(time, vb, threshold, true);
    auto clock = crossings(time, either, threshold, false);
    auto div = crossings(time, table.column(options.text("div")), threshold, true);
    auto ring = crossings(time, table.column(options.text("clk")), threshold, true);
    const auto& current = table.column(options.text("current"));
    bool compare = options.values.count("sel-prefix") > 0;
    std::vector<const std::vector<double>*> selects;
    if (compare)
        for (int unit = 0; unit < units; ++unit)
            selects.push_back(&table.column(select_column(options.text("sel-prefix"), unit)));
    const std::vector<double>* swap = options.values.count("swap") ? &table.column(options.text("swap")) : nullptr;

    TenCycle result;
    std::vector<double> windows;
    for (double r : ref)
        if (r >= start && r + period <= time.back()) windows.push_back(r);
    if (windows.size() < 4) throw std::runtime_error(path + ": fewer than four reference periods after start");

    // each window runs from a quarter period before a reference edge
    for (double r : windows) {
        double from = r - period / 4, to = r + 3 * period / 4;
        if (count_between(a, from, to) != 1 || count_between(b, from, to) != 1) ++result.edge_faults;
        if (count_between(clock, from, to) != 1) ++result.clock_faults;
        double charge = 0;
        for (size_t i = 1; i < time.size(); ++i) {
            double t0 = std::max(time[i - 1], from), t1 = std::min(time[i], to);
            if (t1 <= t0) continue;
            double span = time[i] - time[i - 1];
            double v0 = current[i - 1] + (current[i] - current[i - 1]) * (t0 - time[i - 1]) / span;
            double v1 = current[i - 1] + (current[i] - current[i - 1]) * (t1 - time[i - 1]) / span;
            charge += 0.5 * (v0 + v1) * (t1 - t0);
        }
        result.charge.push_back(charge);

        // Selects are read at the first edge of the comparison and again at its
        // last, since they may only move after both pulses have ended.
        if (!compare) continue;
        Comparison comparison;
        comparison.ref = r;
        comparison.a = first_between(a, from, to);
        comparison.b = first_between(b, from, to);
        if (!std::isnan(comparison.a) && !std::isnan(comparison.b)) {
            double first = std::min({r, comparison.a, comparison.b});
            double last = std::max({r, comparison.a, comparison.b});
            for (int unit = 0; unit < units; ++unit) {
                std::string name = select_column(options.text("sel-prefix"), unit);
                int early = logic_level(sample(time, *selects[unit], first), threshold, name, first);
                int late = logic_level(sample(time, *selects[unit], last), threshold, name, last);
                if (early) comparison.select |= 1u << unit;
                if (early != late) comparison.steady = false;
            }
            if (swap) {
                int level = logic_level(sample(time, *swap, first), threshold, options.text("swap"), first);
                comparison.swap_right = (comparison.b > comparison.a) == (level == 0);
            }
        }
        result.comparisons.push_back(comparison);
    }

    std::vector<double> ring_after;
    for (double t : ring)
        if (t >= start) ring_after.push_back(t);
    if (ring_after.size() < 3) throw std::runtime_error(path + ": no ring clock after start");
    double ring_period = (ring_after.back() - ring_after.front()) / (ring_after.size() - 1);
    for (size_t k = 1; k < div.size(); ++k) {
        if (div[k - 1] < start) continue;
        result.lengths.push_back(static_cast<int>(std::lround((div[k] - div[k - 1]) / ring_period)));
    }
    result.ring_period = ring_period;
    return result;
}

struct ChargeCheck {
    std::vector<int> late;
    std::vector<double> model;
    double offset = 0, error_units = 0, gain = NAN;
    int select_faults = 0, swap_faults = 0;
};

// Net pump charge of each comparison against the pump equation on the measured
// edges, Q = -I sum(t_path - t_ref), where a unit takes phb when its select is 1
// and pha when it is 0. The mean difference is the static offset charge and is
// taken off. The largest remainder is given in units of I T_ring.
ChargeCheck charge_check(const Options& options, const TenCycle& run) {
    double unit_current = options.number("unit-current");
    if (!(unit_current > 0)) throw std::runtime_error("--unit-current must be positive");
    size_t cycles = run.comparisons.size();
    if (cycles < 3) throw std::runtime_error("the charge comparison needs three reference cycles or more");

    ChargeCheck check;
    std::vector<double> difference;
    for (size_t k = 0; k < cycles; ++k) {
        const Comparison& c = run.comparisons[k];
        if (std::isnan(c.a) || std::isnan(c.b))
            throw std::runtime_error("reference cycle " + std::to_string(k) + " lacks an edge on one path");
        double sum = 0;
        int late = 0;
        for (int unit = 0; unit < units; ++unit) {
            bool path_b = (c.select >> unit) & 1u;
            sum += (path_b ? c.b : c.a) - c.ref;
            if (path_b == (c.b > c.a)) ++late;
        }
        check.late.push_back(late);
        check.model.push_back(-unit_current * sum);
        difference.push_back(run.charge[k] - check.model.back());
        if (!c.steady) ++check.select_faults;
        if (!c.swap_right) ++check.swap_faults;
    }
    for (double d : difference) check.offset += d;
    check.offset /= cycles;
    double worst = 0;
    for (double d : difference) worst = std::max(worst, std::fabs(d - check.offset));
    check.error_units = worst / (unit_current * run.ring_period);

    // measured charge against the model's by least squares, where the model varies
    double model_mean = 0, charge_mean = 0, covariance = 0, variance = 0;
    for (size_t k = 0; k < cycles; ++k) {
        model_mean += check.model[k] / cycles;
        charge_mean += run.charge[k] / cycles;
    }
    for (size_t k = 0; k < cycles; ++k) {
        covariance += (check.model[k] - model_mean) * (run.charge[k] - charge_mean);
        variance += (check.model[k] - model_mean) * (check.model[k] - model_mean);
    }
    double unit_charge = unit_current * run.ring_period;
    if (variance > cycles * unit_charge * unit_charge) check.gain = covariance / variance;
    return check;
}

void print_check(const ChargeCheck& check, const std::string& tag) {
    for (size_t k = 0; k < check.model.size(); ++k) {
        std::printf("late_units_%02zu_%s = %d\n", k, tag.c_str(), check.late[k]);
        std::printf("charge_model_%02zu_%s_fc = %.3f\n", k, tag.c_str(), check.model[k] * 1e15);
    }
    std::printf("charge_offset_%s_fc = %.3f\n", tag.c_str(), check.offset * 1e15);
}

// cycles must repeat the pattern from some rotation of it
int pattern_faults(const std::vector<int>& lengths, const std::vector<int>& pattern) {
    int best = static_cast<int>(lengths.size()) + 1;
    for (size_t shift = 0; shift < pattern.size(); ++shift) {
        int faults = 0;
        for (size_t k = 0; k < lengths.size(); ++k)
            if (lengths[k] != pattern[(k + shift) % pattern.size()]) ++faults;
        best = std::min(best, faults);
    }
    return best;
}

double spread(const std::vector<double>& values) {
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

// One file gives the edge, clock and pattern counts of a DAC-on run. With the
// DAC-off run as a second file, the charges of both and the cancellation follow.
// With --sel-prefix each run's charges are also held against the pump equation.
int ten(const Options& options) {
    if (options.files.empty() || options.files.size() > 2)
        throw std::runtime_error("ten takes the DAC-on file, then optionally the DAC-off file");
    auto pattern = parse_list(options.text("pattern"));
    bool compare = options.values.count("sel-prefix") > 0;
    if (!compare && (options.values.count("unit-current") || options.values.count("swap")))
        throw std::runtime_error("--unit-current and --swap need --sel-prefix");
    std::vector<TenCycle> runs;
    for (const auto& file : options.files) {
        runs.push_back(ten_cycle(options, file));
        if (runs.back().lengths.size() < pattern.size())
            throw std::runtime_error("fewer divider cycles than the pattern holds");
    }
    std::vector<ChargeCheck> checks;
    if (compare)
        for (const auto& run : runs) checks.push_back(charge_check(options, run));

    TenCycle& on = runs[0];
    int edge_faults = 0, clock_faults = 0, div_faults = 0;
    for (const auto& run : runs) {
        edge_faults += run.edge_faults;
        clock_faults += run.clock_faults;
        div_faults += pattern_faults(run.lengths, pattern);
    }
    std::printf("edge_faults = %d\n", edge_faults);
    std::printf("clock_faults = %d\n", clock_faults);
    std::printf("div_faults = %d\n", div_faults);

    if (runs.size() == 1) {
        std::printf("reference_cycles = %zu\n", on.charge.size());
        for (size_t k = 0; k < on.charge.size(); ++k) std::printf("charge_%02zu_on_fc = %.3f\n", k, on.charge[k] * 1e15);
    } else {
        TenCycle& off = runs[1];
        size_t cycles = std::min(on.charge.size(), off.charge.size());
        std::vector<double> on_charge(on.charge.begin(), on.charge.begin() + cycles);
        std::vector<double> off_charge(off.charge.begin(), off.charge.begin() + cycles);
        double spread_on = spread(on_charge), spread_off = spread(off_charge);
        if (!(spread_off > 0)) throw std::runtime_error("the DAC-off charge does not vary");
        std::printf("reference_cycles = %zu\n", cycles);
        for (size_t k = 0; k < cycles; ++k)
            std::printf("charge_%02zu_on_fc = %.3f\ncharge_%02zu_off_fc = %.3f\n", k, on_charge[k] * 1e15, k,
                        off_charge[k] * 1e15);
        std::printf("charge_spread_on_fc = %.3f\n", spread_on * 1e15);
        std::printf("charge_spread_off_fc = %.3f\n", spread_off * 1e15);
        std::printf("cancel_db = %.2f\n", 20 * std::log10(spread_off / std::max(spread_on, 1e-21)));
    }
    if (!compare) return 0;

    // the DAC-on run's extra cycles are compared too
    int select_faults = 0, swap_faults = 0;
    for (const auto& check : checks) {
        select_faults += check.select_faults;
        swap_faults += check.swap_faults;
    }
    if (on.charge.size() > runs.back().charge.size())
        for (size_t k = runs.back().charge.size(); k < on.charge.size(); ++k)
            std::printf("charge_%02zu_on_fc = %.3f\n", k, on.charge[k] * 1e15);
    print_check(checks[0], "on");
    if (checks.size() > 1) print_check(checks[1], "off");
    std::printf("select_faults = %d\n", select_faults);
    if (options.values.count("swap")) std::printf("swap_faults = %d\n", swap_faults);
    std::printf("unit_charge_fc = %.4f\n", options.number("unit-current") * on.ring_period * 1e15);
    std::printf("charge_err_units = %.4f\n", checks[0].error_units);
    if (checks.size() > 1) {
        std::printf("charge_err_off_units = %.4f\n", checks[1].error_units);
        if (!std::isnan(checks[1].gain)) std::printf("charge_gain_off = %.4f\n", checks[1].gain);
    }
    return 0;
}

void usage() {
    std::fputs(
        "usage: cycles lock FILE --ref COL --a COL --b COL --vth V --period S --last K [--errors OUT]\n"
        "       cycles ten ON_FILE [OFF_FILE] --ref COL --a COL --b COL --div COL --clk COL --current COL\n"
        "                  --vth V --period S --start S --pattern N,N,...\n"
        "                  [--sel-prefix PREFIX --unit-current A [--swap COL]]\n",
        stderr);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        usage();
        return 2;
    }
    try {
        std::string mode = argv[1];
        Options options = parse(argc, argv, 2);
        if (mode == "lock") return lock(options);
        if (mode == "ten") return ten(options);
        usage();
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "cycles: %s\n", error.what());
        return 1;
    }
}
