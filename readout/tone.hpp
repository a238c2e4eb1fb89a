// Tone levels from uniformly sampled records.
#pragma once

#include <vector>

namespace mikal {

enum class Window { rectangular, hann };

// Peak amplitude of the tone at frequency (Hz) in samples taken at rate (Hz).
// Exact for a tone with a whole number of periods in the record.
double tone_amplitude(const std::vector<double>& samples, double rate, double frequency, Window window);

// Level of each first sideband, in dBc, that a control-voltage tone of peak
// amplitude (V) at offset (Hz) gives on an oscillator of gain kv (Hz/V).
double sideband_dbc(double amplitude, double kv, double offset);

}  // namespace mikal
