// Model cases, one function each
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "model.hpp"
#include "params.hpp"
#include "registers.hpp"

namespace mikal {

struct CaseContext {
    const Params& params;
    std::string params_path;
    std::string output;   // folder for the files a case writes
    std::string readout;  // folder of the readout tools
    double n = 0.0;       // division ratio from the command line, 0 for the case's own

    double drift = 0.0;   // measured supply and temperature drift from the command line, 0 if not given
    int band = -1;        // forced band and trim for the match case
    int trim = -1;
    std::string compare;  // the transistor run's phase errors for the match case

    std::vector<std::pair<std::string, double>> figures;
    bool checks = false;  // the case counts failed checks, which the run totals
    int failures = 0;
    void figure(const std::string& name, double value) { figures.emplace_back(name, value); }
    std::string file(const std::string& name) const { return output + "/" + name; }
};

// returns the number of targets or checks that did not give a result
using CaseFunction = std::function<int(CaseContext&)>;
const std::map<std::string, CaseFunction>& case_table();
std::map<std::string, CaseFunction> logic_cases();
int match_case(CaseContext& context);

// division ratio as the DIV register holds it
struct Ratio {
    int nint;
    int frac;
    double value() const { return nint + frac / 65536.0; }
};
Ratio ratio_of(double n);

struct LockResult {
    bool locked;
    double time;  // from the enabling write
    registers::Status status;
};

// Writes DIV and CTRL (with enable), then reads STATUS every 2 us until lock,
// CAL_FAIL or the timeout.
LockResult start_and_lock(Model& model, Ratio ratio, std::uint32_t ctrl, double timeout = 500e-6);

struct Loop;

// small-signal loop at the settled point: local ring gain from the tuning
// table, trimmed pump current, and the divider and retimer delay
Loop small_signal(const Model& model, double n, double vctrl);

// vctrl averaged over whole reference periods
double mean_vctrl(Model& model, int periods);

// runs a readout tool and returns its "name = value" figures
std::map<std::string, double> run_tool(const std::string& command);

}  // namespace mikal
