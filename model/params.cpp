#include "params.hpp"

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

struct Item {
    std::size_t line;
    std::vector<std::string> values;
};

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {}

    void load() {
        std::ifstream file(path_);
        if (!file) {
            throw std::runtime_error(path_ + ": cannot open");
        }
        std::string text;
        std::size_t line = 0;
        while (std::getline(file, text)) {
            ++line;
            const auto comment = text.find('#');
            if (comment != std::string::npos) {
                text.erase(comment);
            }
            std::istringstream fields(text);
            std::string key;
            if (!(fields >> key)) {
                continue;
            }
            Item item{line, {}};
            std::string token;
            while (fields >> token) {
                item.values.push_back(token);
            }
            items_[key].push_back(item);
        }
        if (file.bad()) {
            throw std::runtime_error(path_ + ": read error");
        }
    }

    // every key must be taken by the end
    void check_all_used() const {
        for (const auto& [key, list] : items_) {
            if (used_.count(key) == 0) {
                throw error(list.front().line, key, "unknown key");
            }
        }
    }

    const std::vector<Item>& repeated(const std::string& key, std::size_t least) {
        used_.insert(key);
        const auto found = items_.find(key);
        if (found == items_.end()) {
            throw std::runtime_error(path_ + ": missing key '" + key + "'");
        }
        if (found->second.size() < least) {
            throw error(found->second.front().line, key,
                        "needs at least " + std::to_string(least) + " lines, found " +
                            std::to_string(found->second.size()));
        }
        return found->second;
    }

    bool has(const std::string& key) const {
        return items_.count(key) != 0;
    }

    const Item& single(const std::string& key) {
        const auto& list = repeated(key, 1);
        if (list.size() > 1) {
            throw error(list[1].line, key, "duplicated key (first on line " + std::to_string(list[0].line) + ")");
        }
        return list.front();
    }

    std::vector<double> numbers(const std::string& key, const Item& item, std::size_t count) const {
        if (count != 0 && item.values.size() != count) {
            throw error(item.line, key,
                        "expected " + std::to_string(count) + " numbers, found " + std::to_string(item.values.size()));
        }
        if (item.values.empty()) {
            throw error(item.line, key, "no value");
        }
        std::vector<double> result;
        for (const auto& token : item.values) {
            result.push_back(number(key, item.line, token));
        }
        return result;
    }

    double scalar(const std::string& key) {
        return numbers(key, single(key), 1).front();
    }

    double positive(const std::string& key) {
        const double value = scalar(key);
        if (value <= 0.0) {
            throw error(single(key).line, key, "must be positive");
        }
        return value;
    }

    long integer(const std::string& key, const Item& item, const std::string& token) const {
        const double value = number(key, item.line, token);
        if (value != std::floor(value) || std::fabs(value) > 1e9) {
            throw error(item.line, key, "not an integer: '" + token + "'");
        }
        return static_cast<long>(value);
    }

    std::string word(const std::string& key) {
        const Item& item = single(key);
        if (item.values.size() != 1) {
            throw error(item.line, key, "expected one word");
        }
        return item.values.front();
    }

    SpectrumPoints spectrum(const std::string& key, bool in_dbc) {
        SpectrumPoints points;
        std::set<double> offsets;
        for (const Item& item : repeated(key, 3)) {
            const auto values = numbers(key, item, 2);
            if (values[0] <= 0.0) {
                throw error(item.line, key, "offset must be positive");
            }
            if (!in_dbc && values[1] < 0.0) {
                throw error(item.line, key, "density must not be negative");
            }
            if (!offsets.insert(values[0]).second) {
                throw error(item.line, key, "offset given twice");
            }
            points.emplace_back(values[0], values[1]);
        }
        std::sort(points.begin(), points.end());
        for (double decade : {1e5, 1e6, 1e7}) {
            if (offsets.count(decade) == 0) {
                throw std::runtime_error(path_ + ": key '" + key + "': no point at " + format(decade) + " Hz");
            }
        }
        return points;
    }

    std::runtime_error error(std::size_t line, const std::string& key, const std::string& what) const {
        return std::runtime_error(path_ + ":" + std::to_string(line) + ": key '" + key + "': " + what);
    }

private:
    double number(const std::string& key, std::size_t line, const std::string& token) const {
        const char* begin = token.c_str();
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno != 0 || !std::isfinite(value)) {
            throw error(line, key, "not a number: '" + token + "'");
        }
        return value;
    }

    static std::string format(double value) {
        std::ostringstream text;
        text << value;
        return text.str();
    }

    std::string path_;
    std::map<std::string, std::vector<Item>> items_;
    std::set<std::string> used_;
};

}  // namespace

double Params::trim_scale(int code) const {
    if (code < 0 || code > 31) {
        throw std::runtime_error("trim code out of range: " + std::to_string(code));
    }
    return unit_trim[static_cast<std::size_t>(code)] / unit_trim[static_cast<std::size_t>(trim_measured)];
}

Params read_params(const std::string& path) {
    Reader reader(path);
    reader.load();
    Params params;

    // run
    params.corner = reader.word("corner");
    params.temp = reader.scalar("temp");
    params.vdd = reader.positive("vdd");
    {
        const Item& item = reader.single("seed");
        if (item.values.size() != 1) {
            throw reader.error(item.line, "seed", "expected one number");
        }
        params.seed = reader.integer("seed", item, item.values.front());
    }
    params.fref = reader.positive("fref");

    // ring
    {
        const Item& item = reader.single("ring_vctrl");
        params.ring_vctrl = reader.numbers("ring_vctrl", item, 0);
        if (params.ring_vctrl.size() < 3) {
            throw reader.error(item.line, "ring_vctrl", "needs at least 3 points");
        }
        for (std::size_t i = 1; i < params.ring_vctrl.size(); ++i) {
            if (params.ring_vctrl[i] <= params.ring_vctrl[i - 1]) {
                throw reader.error(item.line, "ring_vctrl", "points must increase");
            }
        }
    }
    for (const Item& item : reader.repeated("ring_band", 6)) {
        const auto values = reader.numbers("ring_band", item, params.ring_vctrl.size() + 1);
        const long band = reader.integer("ring_band", item, item.values.front());
        if (band < 0 || band > 31) {
            throw reader.error(item.line, "ring_band", "band code outside 0..31");
        }
        if (params.ring_band.count(static_cast<int>(band)) != 0) {
            throw reader.error(item.line, "ring_band", "band " + std::to_string(band) + " given twice");
        }
        std::vector<double> frequencies(values.begin() + 1, values.end());
        for (std::size_t i = 0; i < frequencies.size(); ++i) {
            if (frequencies[i] <= 0.0) {
                throw reader.error(item.line, "ring_band", "frequency must be positive");
            }
            if (i > 0 && frequencies[i] <= frequencies[i - 1]) {
                throw reader.error(item.line, "ring_band", "frequency must rise with vctrl");
            }
        }
        params.ring_band[static_cast<int>(band)] = frequencies;
    }
    if (params.ring_band.count(0) == 0 || params.ring_band.count(31) == 0) {
        throw std::runtime_error(path + ": key 'ring_band': bands 0 and 31 are required");
    }
    params.tuning_pole = reader.positive("tuning_pole");
    if (reader.has("ring_drift")) {
        params.ring_drift = reader.positive("ring_drift");
    }

    // divider and retimer
    params.div_delay = reader.positive("div_delay");
    params.retimer_latency = reader.positive("retimer_latency");
    params.path_skew = reader.scalar("path_skew");
    params.detector_overlap = reader.positive("detector_overlap");

    // pump
    const auto unit_list = [&reader](const std::string& key, std::size_t count) {
        const Item& item = reader.single(key);
        const auto values = reader.numbers(key, item, count);
        for (double value : values) {
            if (value <= 0.0) {
                throw reader.error(item.line, key, "currents must be positive");
            }
        }
        return values;
    };
    const auto up = unit_list("unit_up", 16);
    const auto dn = unit_list("unit_dn", 16);
    const auto trim = unit_list("unit_trim", 32);
    std::copy(up.begin(), up.end(), params.unit_up.begin());
    std::copy(dn.begin(), dn.end(), params.unit_dn.begin());
    std::copy(trim.begin(), trim.end(), params.unit_trim.begin());
    {
        const Item& item = reader.single("trim_measured");
        if (item.values.size() != 1) {
            throw reader.error(item.line, "trim_measured", "expected one number");
        }
        const long code = reader.integer("trim_measured", item, item.values.front());
        if (code < 0 || code > 31) {
            throw reader.error(item.line, "trim_measured", "code outside 0..31");
        }
        params.trim_measured = static_cast<int>(code);
    }
    params.pump_offset_charge = reader.scalar("pump_offset_charge");
    params.pump_charge_gain = reader.positive("pump_charge_gain");

    // filter and op-amp
    params.r1 = reader.positive("r1");
    params.c1 = reader.positive("c1");
    params.c2 = reader.positive("c2");
    params.r3 = reader.positive("r3");
    params.c3 = reader.positive("c3");
    params.opamp_gbw = reader.positive("opamp_gbw");
    params.opamp_slew = reader.positive("opamp_slew");
    params.vctrl_min = reader.scalar("vctrl_min");
    params.vctrl_max = reader.scalar("vctrl_max");
    params.vr = reader.positive("vr");
    params.vr_low = reader.positive("vr_low");
    params.vr_high = reader.positive("vr_high");
    if (!(params.vctrl_min < params.vr_low && params.vr_low < params.vr && params.vr < params.vr_high &&
          params.vr_high < params.vctrl_max)) {
        throw std::runtime_error(path + ": keys 'vctrl_min' < 'vr_low' < 'vr' < 'vr_high' < 'vctrl_max' must hold");
    }

    // Noise comes as a whole or not at all: a run that serves no noise row
    // leaves its decks out.
    const std::vector<std::string> noise_keys = {"ring_pn", "pump_noise", "opamp_noise", "bias_noise", "ref_pn"};
    std::size_t noise_given = 0;
    for (const std::string& key : noise_keys) {
        noise_given += reader.has(key) ? 1 : 0;
    }
    if (noise_given == noise_keys.size()) {
        params.has_noise = true;
        params.ring_pn = reader.spectrum("ring_pn", true);
        params.pump_noise = reader.spectrum("pump_noise", false);
        params.opamp_noise = reader.spectrum("opamp_noise", false);
        params.bias_noise = reader.spectrum("bias_noise", false);
        params.ref_pn = reader.scalar("ref_pn");
    } else if (noise_given != 0) {
        for (const std::string& key : noise_keys) {
            if (!reader.has(key)) {
                throw std::runtime_error(path + ": missing key '" + key + "' (the noise keys come all or none)");
            }
        }
    }
    params.cpu_seconds = reader.scalar("cpu_seconds");

    reader.check_all_used();
    return params;
}

}  // namespace mikal
