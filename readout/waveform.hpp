// Waveforms written by ngspice wrdata, and their uniform resampling.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace mikal {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Reads two whitespace-separated numbers a line (time in s, value). Throws
// std::runtime_error naming the file and line on anything else.
Waveform read_waveform(const std::string& path);

// Linear interpolation at start + k * step for k = 0 .. count - 1. Every point
// must lie within the waveform's time span.
std::vector<double> resample(const Waveform& waveform, double start, double step, std::size_t count);

// Sample rate of a record taken once a cycle (a sample index, not its time,
// places it). Throws if any step differs from the mean by more than tolerance
// (a share of the mean step).
double uniform_rate(const Waveform& waveform, double tolerance);

}  // namespace mikal
