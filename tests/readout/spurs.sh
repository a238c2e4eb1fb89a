#!/usr/bin/env bash
# Known-answer tests of spur_search on synthetic phase-error and control-voltage tones.
set -u

tool=${1:?usage: spurs.sh SPUR_SEARCH WORKDIR}
work=${2:?usage: spurs.sh SPUR_SEARCH WORKDIR}
mkdir -p "$work"
failures=0
cases=0
f0=1.1625e9

# phase FILE COUNT NOISE TERM... writes one phase-error sample (s) a 50 MHz
# reference cycle. A term is FREQ:AMPLITUDE:PHASE, and NOISE is the peak of a
# uniform noise from a fixed Park-Miller sequence.
phase() {
    local file=$1 count=$2 noise=$3
    shift 3
    awk -v count="$count" -v noise="$noise" -v terms="$*" 'BEGIN {
        n = split(terms, term, " ")
        pi = 3.141592653589793
        seed = 12345
        for (k = 0; k < count; k++) {
            t = k / 50e6
            seed = (16807 * seed) % 2147483647
            v = noise * (2 * seed / 2147483647 - 1)
            for (j = 1; j <= n; j++) {
                split(term[j], field, ":")
                v += field[2] * sin(2 * pi * field[1] * t + field[3])
            }
            printf "%.12e %.12e\n", t, v
        }
    }' > "$file"
}

# vctrl FILE DURATION FREQ AMPLITUDE writes 0.9 V plus a tone on an uneven grid
vctrl() {
    awk -v duration="$2" -v frequency="$3" -v amplitude="$4" 'BEGIN {
        pi = 3.141592653589793
        t = 0; i = 0
        while (t <= duration) {
            printf "%.12e %.12e\n", t, 0.9 + amplitude * sin(2 * pi * frequency * t + 0.2)
            t += 200e-12 * (1 + 0.5 * sin(0.37 * i)); i++
        }
    }' > "$1"
}

# sideband of a phase tone of peak AMPLITUDE seconds at the carrier: 20 log10(theta / 2)
phase_level() {
    awk -v amplitude="$1" -v f0="${2:-$f0}" 'BEGIN {
        printf "%.3f", 20 * log(3.141592653589793 * f0 * amplitude) / log(10) }'
}

# check NAME FIELD EXPECTED TOLERANCE FILE OPTION... compares one printed figure
check() {
    local name=$1 field=$2 expected=$3 tolerance=$4 file=$5
    shift 5
    cases=$((cases + 1))
    local output got
    if ! output=$("$tool" "$@" "$file" 2>&1); then
        echo "FAIL $name: spur_search exited non-zero"
        echo "$output" | sed 's/^/    /'
        failures=$((failures + 1))
        return
    fi
    got=$(echo "$output" | awk -v field="$field" '$1 == field && $2 == "=" { print $3; exit }')
    if [ -z "$got" ]; then
        echo "FAIL $name: no '$field' in the output"
        failures=$((failures + 1))
    elif awk -v got="$got" -v expected="$expected" -v tolerance="$tolerance" \
        'BEGIN { d = got - expected; exit !(d <= tolerance && d >= -tolerance) }'; then
        echo "PASS $name: $field $got (expected $expected)"
    else
        echo "FAIL $name: $field $got, expected $expected within $tolerance"
        failures=$((failures + 1))
    fi
}

# reject NAME FILE OPTION... expects a non-zero exit
reject() {
    local name=$1 file=$2
    shift 2
    cases=$((cases + 1))
    if "$tool" "$@" "$file" >/dev/null 2>"$work/$name.err"; then
        echo "FAIL $name: accepted"
        failures=$((failures + 1))
    else
        echo "PASS $name: rejected ($(grep -v '^$' "$work/$name.err" | head -1))"
    fi
}

# one tone off the bin grid: 2 ps at 16.67 MHz, the spur of a third
phase "$work/third.txt" 4000 0.2e-12 16.67e6:2e-12:0.3
check third spur_dbc "$(phase_level 2e-12)" 0.5 "$work/third.txt" --input phase --f0 $f0
check third_offset spur_offset_hz 16670000 2500 "$work/third.txt" --input phase --f0 $f0
check third_found spur_found 1 0 "$work/third.txt" --input phase --f0 $f0
check third_welch spur_dbc "$(phase_level 2e-12)" 0.5 "$work/third.txt" --input phase --f0 $f0 --segments 7

# a factor of 2 in amplitude or carrier moves the level by 6 dB
phase "$work/third_half.txt" 4000 0.2e-12 16.67e6:1e-12:1.3
check half_amplitude spur_dbc "$(phase_level 1e-12)" 0.5 "$work/third_half.txt" --input phase --f0 $f0
check half_carrier spur_dbc "$(phase_level 2e-12 5.8125e8)" 0.5 "$work/third.txt" --input phase --f0 5.8125e8

# the larger of two tones 3 dB apart, in both orders
phase "$work/upper_larger.txt" 5000 0.2e-12 6.13e6:1.416e-12:0.1 16.67e6:2e-12:0.9
phase "$work/lower_larger.txt" 5000 0.2e-12 6.13e6:2e-12:0.1 16.67e6:1.416e-12:0.9
check upper_larger spur_dbc "$(phase_level 2e-12)" 0.5 "$work/upper_larger.txt" --input phase --f0 $f0
check upper_larger_offset spur_offset_hz 16670000 2500 "$work/upper_larger.txt" --input phase --f0 $f0
check lower_larger spur_dbc "$(phase_level 2e-12)" 0.5 "$work/lower_larger.txt" --input phase --f0 $f0
check lower_larger_offset spur_offset_hz 6130000 2500 "$work/lower_larger.txt" --input phase --f0 $f0

# the search limits hold: with --fmax under the larger tone, the smaller one is read
check below_fmax spur_offset_hz 6130000 2500 "$work/upper_larger.txt" --input phase --f0 $f0 --fmax 10e6
check below_fmax_level spur_dbc "$(phase_level 1.416e-12)" 0.5 "$work/upper_larger.txt" --input phase --f0 $f0 --fmax 10e6
check above_fmin spur_offset_hz 16670000 2500 "$work/lower_larger.txt" --input phase --f0 $f0 --fmin 10e6

# Noise alone gives no tone. Its ceiling is the largest lobe of seven bins, which
# lies a few dB over the mean lobe of -89 dBc for this noise (0.4 ps peak to peak).
phase "$work/noise.txt" 4000 0.2e-12
check noise_found spur_found 0 0 "$work/noise.txt" --input phase --f0 $f0
check noise_ceiling spur_dbc -84 4 "$work/noise.txt" --input phase --f0 $f0

# A hump of 41 tones 5 kHz apart (16 bins wide) stands well over the floor but
# is no Hann lobe, so no tone is found in it.
hump=$(awk 'BEGIN { for (k = -20; k <= 20; k++) printf "%.0f:0.4e-12:%.4f ", 10e6 + 5e3 * k, 0.7 * k * k }')
phase "$work/hump.txt" 4000 0.02e-12 $hump
check hump_found spur_found 0 0 "$work/hump.txt" --input phase --f0 $f0
phase "$work/hump_tone.txt" 4000 0.02e-12 $hump 16.67e6:0.5e-12:0.2
check hump_tone spur_offset_hz 16670000 2500 "$work/hump_tone.txt" --input phase --f0 $f0
check hump_tone_level spur_dbc "$(phase_level 0.5e-12)" 0.5 "$work/hump_tone.txt" --input phase --f0 $f0

# control voltage: 1 mV at 16.67 MHz on 150 MHz/V reads 20 log10(kv A / (2 f))
vctrl "$work/vctrl.txt" 20e-6 16.67e6 1e-3
vctrl_level=$(awk 'BEGIN { printf "%.3f", 20 * log(150e6 * 1e-3 / (2 * 16.67e6)) / log(10) }')
check vctrl spur_dbc "$vctrl_level" 0.5 "$work/vctrl.txt" --input vctrl --kv 150e6 --rate 200e6
check vctrl_offset spur_offset_hz 16670000 25000 "$work/vctrl.txt" --input vctrl --kv 150e6 --rate 200e6

# bad inputs
reject missing_file "$work/does_not_exist.txt" --input phase --f0 $f0
: > "$work/empty.txt"
reject empty_file "$work/empty.txt" --input phase --f0 $f0
sed '1000s/.*/1.998e-05 1.0e-12x/' "$work/third.txt" > "$work/garbled.txt"
reject garbled_line "$work/garbled.txt" --input phase --f0 $f0
sed '1000d' "$work/third.txt" > "$work/gap.txt"
reject missing_cycle "$work/gap.txt" --input phase --f0 $f0
reject no_f0 "$work/third.txt" --input phase
reject no_input "$work/third.txt" --f0 $f0
reject kv_on_phase "$work/third.txt" --input phase --f0 $f0 --kv 150e6
reject fmax_above_nyquist "$work/third.txt" --input phase --f0 $f0 --fmax 30e6
reject unknown_option "$work/third.txt" --input phase --f0 $f0 --window rect

echo "spur_search tests: $cases cases, $failures failures"
[ "$failures" -eq 0 ]
