# Readouts

The readouts turn simulated waveforms and the model's records into the figures that sign-off reads. They are plain C++17 with no outside library, and `make readout` builds them into `build/readout/`. Every tool prints its figures as `name = value` lines on stdout, and exits non-zero on a missing file, an unparsed line or a bad option.

| Tool | Input | Prints |
|---|---|---|
| `spur_readout` | ngspice control voltage | sidebands at multiples of fref/denominator (`spur_dbc`) |
| `spur_search` | phase-error record or control voltage | the largest tone at any offset (`spur_dbc`, `spur_offset_hz`, `spur_found`) |
| `jitter_integrate` | L(f) table | `jitter_ps` between two offsets |
| `jitter_budget` | loop file, parameter file, residue record | `jitter_ps` and one `jitter_<source>_ps` a source |
| `cycles` | transistor-loop waveforms | per-cycle phase error and charge |
| `kicks` | a ring period, or kick times and ring edges | kick times on that period, or each kick's phase and `kick_coverage` |

## Spectrum

`spectrum.hpp` gives a one-sided power spectral density with a periodic Hann window, either one periodogram over the record or a Welch average at 50% overlap. The transform is our own (radix 2, and Bluestein for other lengths), so a record needs no padding. Each bin is scaled so that white noise of variance s² sampled at fs reads s²/(fs/2) per Hz, and a bin stands for the band within half a bin of its frequency. The DC and Nyquist bins therefore count half a bin, and summing density times width over a tone's main lobe gives A²/2 for a tone of amplitude A wherever it falls between bins.

## Spur search

`spur_search` looks for discrete tones between `--fmin` and `--fmax`, wherever they fall. A bin counts as a tone when all of the following hold:

- it is a local maximum and stands at least 15 dB (`--threshold`) over the median of the 32 bins on each side beyond the lobe,
- its larger neighbour lies 0 to 9 dB below it, which fixes the tone's offset within the bin,
- the other bins of the lobe stay within twice the Hann shape for that offset, plus ten times the floor.

The tone's power is the sum over seven bins around the peak with the median taken off. For noise alone the median sits 1.6 dB under the mean density of a single periodogram, so a 15 dB threshold gives fewer than one false tone in 10⁹ bins, and we found none on the white-noise tests. A broad hump (many close tones or a noise bump) fails the shape test.

With `--input phase` the file holds one sample a reference cycle, time in s and the output's time error in s, on a uniform grid (each step within 1% of the mean). The error is taken to phase as θ = 2π f0 t, and a phase tone of peak θp is reported as (θp/2)², or 20 log10(θp/2) dBc for each first sideband. For example, 2 ps at 16.67 MHz on a 1.1625 GHz carrier reads -42.7 dBc. With `--input vctrl` an ngspice waveform is resampled at `--rate` and each bin is weighted by (Kv/f)² before the search, which is the same narrowband FM rule that `spur_readout` uses.

If no bin passes, `spur_found = 0` is printed and `spur_dbc` is the largest power in any seven-bin window, which is a ceiling for a tone hidden in the noise. A tone at exactly fref/2 cannot be read from one sample a cycle, because its level then depends on the sampling phase, so the tool warns when the largest tone lies within the lobe of the Nyquist bin.

## Jitter integration

A phase-noise profile is a straight line on log-log axes between its points, and the end segments carry on beyond the first and last points (a single point is flat). Each segment is integrated in closed form, and the rms jitter is

σt = sqrt(2 ∫ 10^(L/10) df) / (2π f0).

A flat -100 dBc/Hz from 100 kHz to 25 MHz at 1.2 GHz gives 9.36 ps.

## Jitter budget

`jitter_budget` adds the output jitter of each source from 100 kHz to 25 MHz (`--f1`, `--f2`) as a root sum of squares. It states on stderr that the figure is an estimate from simulated sensitivities and device noise. The open loop is

L(s) = (Icp/2π) Z(s) T(s) (2π Kv/s) / N e^(−s·delay),

where Z is the feedback network (R1 in series with C1, all in parallel with C2), times the op-amp's closed-loop response GBW/(s + GBW), times the post filter 1/(1 + s R3 C3), and T(s) = 1/(1 + s/(2π fp)) is the ring's tuning pole fp. Every transfer below that passes through Kv carries T(s) too. Because the summing node is driven by a current, the op-amp runs at a noise gain of one, so its input noise reaches Vctrl through the same GBW/(s + GBW) and the post filter. The pump capacitance at the summing node is not counted.

| Source | Parameter key | Transfer to output phase |
|---|---|---|
| ring | `ring_pn` (dBc/Hz) | 1/(1 + L) |
| pump | `pump_noise` (A²/Hz) | Z (2π Kv/s) / (1 + L) |
| bias | `bias_noise` (A²/Hz) | Z (2π Kv/s) / (1 + L) |
| op-amp | `opamp_noise` (V²/Hz) | GBW/(s + GBW) / (1 + s R3 C3) (2π Kv/s) / (1 + L) |
| reference | `ref_pn` (dBc/Hz, flat) | N L / (1 + L) |
| residue | the residue record | none, read as it is |

The residue record holds the model's own phase error with the DAC on, in the format of `spur_search --input phase`, and must come from a run without noise sources, or their noise would be counted twice. It is sampled at fref, so its Nyquist frequency is exactly the 25 MHz upper limit. We take a straight line out of it, form one periodogram, and integrate the density from f1 to f2 as time error directly. The record must resolve f1/2 (1000 cycles at 50 MHz for 100 kHz).

The tool also prints `unity_gain_hz` and `phase_margin_deg` of the loop it was given.

### Loop file

The model writes the loop file at its settled point. It has the syntax of the parameter file (a key and its number a line, `#` for comments, SI units), and every key below must appear exactly once.

| Key | Unit | Meaning |
|---|---|---|
| `icp` | A | pump current of all 16 units |
| `kv` | Hz/V | ring gain at the settled Vctrl |
| `n` | | division ratio (23.25 for the budget) |
| `f0` | Hz | output frequency, within 1% of n fref |
| `r1`, `c1`, `c2` | Ω, F | feedback network |
| `r3`, `c3` | Ω, F | post filter |
| `opamp_gbw` | Hz | op-amp gain-bandwidth with the filter as its load |
| `delay` | s | divider and retimer delay in the loop |
| `tuning_pole` | Hz | pole from Vctrl to the ring's frequency |

The filter keys and `tuning_pole` are also in the parameter file. When the two differ by more than 1% the tool says so on stderr and uses the loop file.

### Parameter file

`parameters.hpp` reads the model bench's `params.txt` with the contract's rules. A missing key, an unknown key, a key given twice (only `ring_band`, `ring_pn`, `pump_noise`, `opamp_noise` and `bias_noise` repeat) or a value that is not a number stops it with the file, line and key. It also checks the counts (16 unit currents each way, 32 trim points, one frequency a `ring_vctrl` point), bands 0 and 31 plus at least four others, and `ring_pn` and `pump_noise` points at 100 kHz, 1 MHz and 10 MHz.

## Kick placement

The model bench measures the ring's impulse sensitivity with charge kicks, each a fixed step later in the cycle than the last and several periods after it. `kicks place --start S --period P --count N --spacing M` prints kick k at S + (k M + (k + 0.5)/N) P. The period must be the ring's own, measured at the band and Vctrl of the kick deck, because an error e in it walks the phases by about N M e of a cycle, so 30 kicks four periods apart on a ring 1% slow pile up in a fifth of the cycle.

`kicks cover --kicks FILE --edges FILE` takes each kick's phase after the ring edge before it, on the local period, and prints them with `kick_coverage`, one less the largest gap between neighbouring phases around the cycle. It exits non-zero below `--least` (0.9), so the bench stops when the kicks miss part of the cycle. Thirty evenly placed kicks cover 29/30.

## Tests

`make readout-test` runs the known-answer tests in `tests/readout/` on synthetic records. The spectrum tests use Gaussian noise from a fixed seed. The budget tests use two made-up loops in `tests/cases/readout/`, one far narrower than 100 kHz and one far wider than 25 MHz with an ideal filter, where every share has a closed form. Further loops check the op-amp pole, the C2 pole, the post pole, the tuning pole and the delay against closed forms or a direct sum. The kick tests place 30 kicks on a ring 1% slow against 1.1625 GHz: on its own period they cover 29/30 of the cycle, on the target period they cover under half and the tool refuses them.
