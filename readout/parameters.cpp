#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace mikal {

namespace {

std::runtime_error file_error(const std::string& path, const std::string& what) {
    return std::runtime_error(path + ": " + what);
}

bool parse_number(const std::string& token, double& number) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    number = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno == 0 && std::isfinite(number);
}

bool whole(double value) {
    return value == std::floor(value);
}

const std::vector<KeySpec> parameter_keys = {
    {"corner", 0, false},
    {"temp", 1, false},
    {"vdd", 1, false},
    {"seed", 1, false},
    {"fref", 1, false},
    {"ring_vctrl", any_count, false},
    {"ring_band", any_count, true},
    {"ring_pn", 2, true},
    {"tuning_pole", 1, false},
    {"div_delay", 1, false},
    {"retimer_latency", 1, false},
    {"path_skew", 1, false},
    {"detector_overlap", 1, false},
    {"unit_up", 16, false},
    {"unit_dn", 16, false},
    {"unit_trim", 32, false},
    {"trim_measured", 1, false},
    {"pump_offset_charge", 1, false},
    {"pump_charge_gain", 1, false},
    {"r1", 1, false},
    {"c1", 1, false},
    {"c2", 1, false},
    {"r3", 1, false},
    {"c3", 1, false},
    {"opamp_gbw", 1, false},
    {"opamp_slew", 1, false},
    {"vctrl_min", 1, false},
    {"vctrl_max", 1, false},
    {"vr", 1, false},
    {"vr_low", 1, false},
    {"vr_high", 1, false},
    {"pump_noise", 2, true},
    {"opamp_noise", 2, true},
    {"bias_noise", 2, true},
    {"ref_pn", 1, false},
    {"cpu_seconds", 1, false},
};

const std::vector<KeySpec> loop_keys = {
    {"icp", 1, false}, {"kv", 1, false}, {"n", 1, false},  {"f0", 1, false},
    {"r1", 1, false},  {"c1", 1, false}, {"c2", 1, false}, {"r3", 1, false},
    {"c3", 1, false},  {"opamp_gbw", 1, false}, {"delay", 1, false},
    {"tuning_pole", 1, false},
};

void require_positive(const KeyFile& file, const std::vector<std::string>& keys) {
    for (const std::string& key : keys) {
        for (const auto& line : file.all(key)) {
            for (double value : line) {
                if (!(value > 0.0)) {
                    throw file_error(file.path, key + " must be positive");
                }
            }
        }
    }
}

// offsets of a profile key: increasing order not needed, but distinct and
// covering every offset in needed
void check_profile(const KeyFile& file, const std::string& key, const std::vector<double>& needed) {
    std::set<double> offsets;
    for (const auto& line : file.all(key)) {
        if (!offsets.insert(line[0]).second) {
            throw file_error(file.path, key + " has two lines at " + std::to_string(line[0]) + " Hz");
        }
    }
    for (double offset : needed) {
        if (offsets.count(offset) == 0) {
            std::ostringstream text;
            text << key << " has no point at " << offset << " Hz";
            throw file_error(file.path, text.str());
        }
    }
}

}  // namespace

double KeyFile::number(const std::string& key) const {
    const std::vector<double>& values = numbers(key);
    if (values.size() != 1) {
        throw file_error(path, key + " holds more than one number");
    }
    return values[0];
}

const std::vector<double>& KeyFile::numbers(const std::string& key) const {
    const auto& lines_of_key = all(key);
    if (lines_of_key.size() != 1) {
        throw file_error(path, key + " appears on more than one line");
    }
    return lines_of_key[0];
}

const std::vector<std::vector<double>>& KeyFile::all(const std::string& key) const {
    const auto found = lines.find(key);
    if (found == lines.end()) {
        throw file_error(path, "no key " + key);
    }
    return found->second;
}

std::string KeyFile::word(const std::string& key) const {
    const auto found = words.find(key);
    if (found == words.end()) {
        throw file_error(path, "no key " + key);
    }
    return found->second;
}

KeyFile read_key_file(const std::string& path, const std::vector<KeySpec>& specs) {
    std::ifstream stream(path);
    if (!stream) {
        throw file_error(path, "cannot open");
    }

    KeyFile file;
    file.path = path;
    std::string text;
    std::size_t line = 0;
    while (std::getline(stream, text)) {
        ++line;
        const std::string where = path + ":" + std::to_string(line) + ": ";
        std::istringstream fields(text.substr(0, text.find('#')));
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token) {
            tokens.push_back(token);
        }
        if (tokens.empty()) {
            continue;
        }

        const std::string& key = tokens[0];
        const auto spec = std::find_if(specs.begin(), specs.end(), [&](const KeySpec& s) { return s.name == key; });
        if (spec == specs.end()) {
            throw std::runtime_error(where + "unknown key " + key);
        }
        const bool seen = file.lines.count(key) != 0 || file.words.count(key) != 0;
        if (seen && !spec->repeated) {
            throw std::runtime_error(where + "key " + key + " given twice");
        }
        const std::size_t values = tokens.size() - 1;

        if (spec->count == 0) {
            double number = 0.0;
            if (values != 1 || parse_number(tokens[1], number)) {
                throw std::runtime_error(where + key + " takes one word");
            }
            file.words[key] = tokens[1];
            continue;
        }
        if (spec->count == any_count ? values == 0 : values != spec->count) {
            throw std::runtime_error(where + key + " takes " +
                                     (spec->count == any_count ? std::string("at least one number")
                                      : spec->count == 1       ? std::string("one number")
                                                               : std::to_string(spec->count) + " numbers") +
                                     ", found " + std::to_string(values));
        }
        std::vector<double> numbers(values);
        for (std::size_t i = 0; i < values; ++i) {
            if (!parse_number(tokens[i + 1], numbers[i])) {
                throw std::runtime_error(where + key + ": not a number: '" + tokens[i + 1] + "'");
            }
        }
        file.lines[key].push_back(numbers);
    }
    if (stream.bad()) {
        throw file_error(path, "read error");
    }

    for (const KeySpec& spec : specs) {
        if (file.lines.count(spec.name) == 0 && file.words.count(spec.name) == 0) {
            throw file_error(path, "missing key " + spec.name);
        }
    }
    return file;
}

KeyFile read_parameters(const std::string& path) {
    KeyFile file = read_key_file(path, parameter_keys);

    // integers
    const double seed = file.number("seed");
    if (!whole(seed) || seed < 0.0) {
        throw file_error(path, "seed must be a whole number, 0 or more");
    }
    const double trim = file.number("trim_measured");
    if (!whole(trim) || trim < 0.0 || trim > 31.0) {
        throw file_error(path, "trim_measured must be a code from 0 to 31");
    }

    // ring table: bands 0 and 31 and at least four more, one frequency a Vctrl point
    const std::vector<double>& vctrl = file.numbers("ring_vctrl");
    if (vctrl.size() < 2 || !std::is_sorted(vctrl.begin(), vctrl.end()) ||
        std::adjacent_find(vctrl.begin(), vctrl.end()) != vctrl.end()) {
        throw file_error(path, "ring_vctrl must hold two or more increasing points");
    }
    std::set<int> bands;
    for (const auto& band : file.all("ring_band")) {
        if (band.size() != vctrl.size() + 1) {
            throw file_error(path, "ring_band needs a band code and " + std::to_string(vctrl.size()) + " frequencies");
        }
        if (!whole(band[0]) || band[0] < 0.0 || band[0] > 31.0) {
            throw file_error(path, "ring_band code must be a whole number from 0 to 31");
        }
        if (!bands.insert(static_cast<int>(band[0])).second) {
            throw file_error(path, "ring_band " + std::to_string(static_cast<int>(band[0])) + " given twice");
        }
        for (std::size_t i = 1; i < band.size(); ++i) {
            if (!(band[i] > 0.0)) {
                throw file_error(path, "ring_band frequencies must be positive");
            }
        }
    }
    if (bands.count(0) == 0 || bands.count(31) == 0 || bands.size() < 6) {
        throw file_error(path, "ring_band needs bands 0 and 31 and at least four others");
    }

    // noise profiles
    check_profile(file, "ring_pn", {1e5, 1e6, 1e7});
    check_profile(file, "pump_noise", {1e5, 1e6, 1e7});
    check_profile(file, "opamp_noise", {});
    check_profile(file, "bias_noise", {});
    for (const std::string key : {"ring_pn", "pump_noise", "opamp_noise", "bias_noise"}) {
        for (const auto& line : file.all(key)) {
            if (!(line[0] > 0.0)) {
                throw file_error(path, key + " offsets must be positive");
            }
        }
    }
    require_positive(file, {"pump_noise", "opamp_noise", "bias_noise"});

    require_positive(file, {"vdd", "fref", "div_delay", "retimer_latency", "detector_overlap", "unit_up", "unit_dn",
                            "unit_trim", "pump_charge_gain", "r1", "c1", "c2", "r3", "c3", "opamp_gbw", "opamp_slew",
                            "tuning_pole"});
    if (!(file.number("vctrl_min") < file.number("vctrl_max")) ||
        !(file.number("vr_low") < file.number("vr") && file.number("vr") < file.number("vr_high"))) {
        throw file_error(path, "vctrl_min < vctrl_max and vr_low < vr < vr_high must hold");
    }
    return file;
}

KeyFile read_loop(const std::string& path) {
    KeyFile file = read_key_file(path, loop_keys);
    require_positive(file, {"icp", "kv", "n", "f0", "r1", "c1", "c2", "r3", "c3", "opamp_gbw", "tuning_pole"});
    if (!(file.number("delay") >= 0.0)) {
        throw file_error(path, "delay must not be negative");
    }
    return file;
}

std::vector<std::pair<double, double>> profile(const KeyFile& file, const std::string& key) {
    std::vector<std::pair<double, double>> points;
    for (const auto& line : file.all(key)) {
        if (line.size() != 2) {
            throw file_error(file.path, key + " lines take an offset and a value");
        }
        points.emplace_back(line[0], line[1]);
    }
    return points;
}

}  // namespace mikal
