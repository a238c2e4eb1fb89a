#!/usr/bin/env bash
# Known-answer tests of spur_readout on synthetic control-voltage tones.
set -u

tool=${1:?usage: run.sh SPUR_READOUT WORKDIR}
work=${2:?usage: run.sh SPUR_READOUT WORKDIR}
mkdir -p "$work"
failures=0
cases=0

# synth FILE DURATION TERM... writes vctrl = 0.9 V plus each term on an uneven
# time grid like ngspice's. A term is tone:FREQ:AMPLITUDE:PHASE or decay:AMPLITUDE:TAU.
synth() {
    local file=$1 duration=$2
    shift 2
    awk -v duration="$duration" -v terms="$*" 'BEGIN {
        n = split(terms, term, " ")
        pi = 3.141592653589793
        t = 0; i = 0
        while (t <= duration) {
            v = 0.9
            for (j = 1; j <= n; j++) {
                split(term[j], field, ":")
                if (field[1] == "tone") v += field[3] * sin(2 * pi * field[2] * t + field[4])
                else v += field[2] * exp(-t / field[3])
            }
            printf "%.12e %.12e\n", t, v
            t += 50e-12 * (1 + 0.5 * sin(0.37 * i)); i++
        }
    }' > "$file"
}

# expected level of a tone: 20 log10(kv A / (2 f))
level() {
    awk -v kv="$1" -v amplitude="$2" -v offset="$3" 'BEGIN { printf "%.3f", 20 * log(kv * amplitude / (2 * offset)) / log(10) }'
}

# check NAME FIELD EXPECTED TOLERANCE FILE OPTION... compares one printed figure
check() {
    local name=$1 field=$2 expected=$3 tolerance=$4 file=$5
    shift 5
    cases=$((cases + 1))
    local output got
    if ! output=$("$tool" "$@" "$file" 2>&1); then
        echo "FAIL $name: spur_readout exited non-zero"
        echo "$output" | sed 's/^/    /'
        failures=$((failures + 1))
        return
    fi
    got=$(echo "$output" | awk -v field="$field" '
        index($0, field) == 1 { sub(/^[^=:]*[=:] */, ""); print $1; exit }')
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
        echo "PASS $name: rejected ($(head -1 "$work/$name.err"))"
    fi
}

kv=150e6

# absolute level: 1 mV at 12.5 MHz is -44.4 dBc
synth "$work/one_mv.txt" 5e-6 tone:12.5e6:1e-3:0.3
check one_mv spur_dbc "$(level $kv 1e-3 12.5e6)" 0.2 "$work/one_mv.txt" --kv $kv
check one_mv_offset spur_offset_hz 12500000 1 "$work/one_mv.txt" --kv $kv
check one_mv_rect spur_dbc "$(level $kv 1e-3 12.5e6)" 0.2 "$work/one_mv.txt" --kv $kv --window rect

# a factor of 2 in amplitude or gain moves the level by 6 dB
synth "$work/two_mv.txt" 5e-6 tone:12.5e6:2e-3:1.1
synth "$work/half_mv.txt" 5e-6 tone:12.5e6:0.5e-3:2.0
check two_mv spur_dbc "$(level $kv 2e-3 12.5e6)" 0.2 "$work/two_mv.txt" --kv $kv
check half_mv spur_dbc "$(level $kv 0.5e-3 12.5e6)" 0.2 "$work/half_mv.txt" --kv $kv
check half_kv spur_dbc "$(level 75e6 1e-3 12.5e6)" 0.2 "$work/one_mv.txt" --kv 75e6

# the largest spur is picked in either order, and the reference tone is not a fractional spur
synth "$work/upper_larger.txt" 5e-6 tone:12.5e6:1e-3:0.5 tone:25e6:4e-3:1.5 tone:50e6:20e-3:0
synth "$work/lower_larger.txt" 5e-6 tone:12.5e6:4e-3:0.5 tone:25e6:1e-3:1.5 tone:50e6:20e-3:0
check upper_larger spur_dbc "$(level $kv 4e-3 25e6)" 0.2 "$work/upper_larger.txt" --kv $kv
check upper_larger_offset spur_offset_hz 25000000 1 "$work/upper_larger.txt" --kv $kv
check lower_larger spur_dbc "$(level $kv 4e-3 12.5e6)" 0.2 "$work/lower_larger.txt" --kv $kv
check lower_larger_offset spur_offset_hz 12500000 1 "$work/lower_larger.txt" --kv $kv
check lower_larger_second "offset 2.5e+07 Hz" "$(level $kv 1e-3 25e6)" 0.2 "$work/lower_larger.txt" --kv $kv

# a settling transient before --start stays out of the window
synth "$work/settling.txt" 8e-6 decay:0.2:0.3e-6 tone:12.5e6:1e-3:0.7
check settling spur_dbc "$(level $kv 1e-3 12.5e6)" 0.2 "$work/settling.txt" --kv $kv --start 3e-6

# a requested tone above --fmax
synth "$work/high_tone.txt" 5e-6 tone:37.5e6:1e-3:0.4
check high_tone "tone 3.75e+07 Hz" "$(level $kv 1e-3 37.5e6)" 0.2 "$work/high_tone.txt" --kv $kv --tone 37.5e6

# bad inputs
reject missing_file "$work/does_not_exist.txt" --kv $kv
: > "$work/empty.txt"
reject empty_file "$work/empty.txt" --kv $kv
{ head -1000 "$work/one_mv.txt"; echo "1.0e-6 0.9x"; tail -n +1001 "$work/one_mv.txt"; } > "$work/garbled.txt"
reject garbled_line "$work/garbled.txt" --kv $kv
{ head -1000 "$work/one_mv.txt"; echo "1.0e-6"; tail -n +1001 "$work/one_mv.txt"; } > "$work/one_column.txt"
reject one_column "$work/one_column.txt" --kv $kv
{ head -1000 "$work/one_mv.txt"; echo "1.0e-9 0.9"; tail -n +1001 "$work/one_mv.txt"; } > "$work/backwards.txt"
reject time_backwards "$work/backwards.txt" --kv $kv
synth "$work/short.txt" 50e-9 tone:12.5e6:1e-3:0
reject short_window "$work/short.txt" --kv $kv
reject no_kv "$work/one_mv.txt"

echo "readout tests: $cases cases, $failures failures"
[ "$failures" -eq 0 ]
