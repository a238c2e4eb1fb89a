// Parameter file of the model, as the parameter decks write it.
#pragma once

#include <array>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace mikal {

// offset (Hz) and a spectral density at that offset
using SpectrumPoints = std::vector<std::pair<double, double>>;

struct Params {
    std::string corner;
    double temp = 0.0;
    double vdd = 0.0;
    long seed = 0;
    double fref = 0.0;

    // ring: frequency (Hz) at each ring_vctrl point, for every measured band
    std::vector<double> ring_vctrl;
    std::map<int, std::vector<double>> ring_band;
    SpectrumPoints ring_pn;
    double ring_drift = 0.0;  // optional: largest frequency change over supply and temperature, a fraction
    double tuning_pole = 0.0; // Hz, from vctrl to the ring's frequency

    double div_delay = 0.0;
    double retimer_latency = 0.0;
    double path_skew = 0.0;
    double detector_overlap = 0.0;

    std::array<double, 16> unit_up{};
    std::array<double, 16> unit_dn{};
    std::array<double, 32> unit_trim{};
    int trim_measured = 0;
    double pump_offset_charge = 0.0;
    double pump_charge_gain = 0.0;  // charge per second of edge offset over the DC current

    double r1 = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double r3 = 0.0;
    double c3 = 0.0;
    double opamp_gbw = 0.0;
    double opamp_slew = 0.0;
    double vctrl_min = 0.0;
    double vctrl_max = 0.0;
    double vr = 0.0;
    double vr_low = 0.0;
    double vr_high = 0.0;

    bool has_noise = false;  // ring_pn, pump_noise, opamp_noise, bias_noise and ref_pn
    SpectrumPoints pump_noise;
    SpectrumPoints opamp_noise;
    SpectrumPoints bias_noise;
    double ref_pn = 0.0;
    double cpu_seconds = 0.0;

    // unit current scale of a trim code against the code the units were measured at
    double trim_scale(int code) const;
};

// Throws std::runtime_error naming the file, line and key on a missing,
// duplicated, unknown or garbled item.
Params read_params(const std::string& path);

}  // namespace mikal
