#!/usr/bin/env bash
# Known-answer tests of jitter_integrate and jitter_budget.
set -u

build=${1:?usage: jitter.sh READOUT_BUILD CASES WORKDIR}
cases_dir=${2:?usage: jitter.sh READOUT_BUILD CASES WORKDIR}
work=${3:?usage: jitter.sh READOUT_BUILD CASES WORKDIR}
mkdir -p "$work"
integrate=$build/jitter_integrate
budget=$build/jitter_budget
failures=0
cases=0

# closed forms, all at f1 = 100 kHz and f2 = 25 MHz
f1=1e5
f2=25e6
f0=1.1625e9
n=23.25
closed() {
    awk -v f1=$f1 -v f2=$f2 -v f0=$f0 -v n=$n "BEGIN { pi = 3.141592653589793; w0 = 2 * pi * f0; $1 }"
}

# figure FIELD from OUTPUT
figure() {
    echo "$2" | awk -v field="$1" '$1 == field && $2 == "=" { print $3; found = 1; exit } END { exit !found }'
}

# expect NAME FIELD EXPECTED RELATIVE ABSOLUTE OUTPUT
expect() {
    local name=$1 field=$2 expected=$3 relative=$4 absolute=$5 output=$6 got
    cases=$((cases + 1))
    if ! got=$(figure "$field" "$output"); then
        echo "FAIL $name: no $field in the output"
        failures=$((failures + 1))
    elif awk -v got="$got" -v expected="$expected" -v relative="$relative" -v absolute="$absolute" \
        'BEGIN { d = got - expected; if (d < 0) d = -d; exit !(d <= relative * expected || d <= absolute) }'; then
        echo "PASS $name: $field $got (expected $expected)"
    else
        echo "FAIL $name: $field $got, expected $expected"
        failures=$((failures + 1))
    fi
}

# run TOOL ARGUMENT... prints the output, or nothing and counts a failure
run() {
    local output
    if ! output=$("$@" 2>"$work/stderr.txt"); then
        echo "FAIL $(basename "$1") exited non-zero on ${*:2}: $(head -1 "$work/stderr.txt")" >&2
        failures=$((failures + 1))
    fi
    echo "$output"
}

# reject NAME TOOL ARGUMENT... expects a non-zero exit
reject() {
    local name=$1
    shift
    cases=$((cases + 1))
    if "$@" >/dev/null 2>"$work/$name.err"; then
        echo "FAIL $name: accepted"
        failures=$((failures + 1))
    else
        echo "PASS $name: rejected ($(grep -v '^$' "$work/$name.err" | head -1))"
    fi
}

# residue FILE COUNT STEP AMPLITUDE DRIFT: a tone at 16.67 MHz and a straight drift
residue() {
    awk -v count="$2" -v step="$3" -v amplitude="$4" -v drift="$5" 'BEGIN {
        pi = 3.141592653589793
        for (k = 0; k < count; k++) {
            t = k * step
            printf "%.12e %.12e\n", t, amplitude * sin(2 * pi * 16.67e6 * t + 0.3) + drift * k / count
        }
    }' > "$1"
}

# integration of L(f)
out=$(run "$integrate" --f0 1.2e9 "$cases_dir/flat_100.txt")
flat=$(awk -v f1=$f1 -v f2=$f2 'BEGIN { print sqrt(2e-10 * (f2 - f1)) / (2 * 3.141592653589793 * 1.2e9) * 1e12 }')
expect flat_100 jitter_ps "$flat" 0.005 0 "$out"
out=$(run "$integrate" --f0 0.6e9 "$cases_dir/flat_100.txt")
expect flat_100_half_carrier jitter_ps "$(awk -v j="$flat" 'BEGIN { print 2 * j }')" 0.005 0 "$out"
out=$(run "$integrate" --f0 1.2e9 --f1 1e6 --f2 2e6 "$cases_dir/flat_100.txt")
expect flat_100_one_mhz jitter_ps "$(awk 'BEGIN { print sqrt(2e-10 * 1e6) / (2 * 3.141592653589793 * 1.2e9) * 1e12 }')" \
    0.005 0 "$out"
out=$(run "$integrate" --f0 1.2e9 "$cases_dir/slope_20.txt")
expect slope_20 jitter_ps "$(awk -v f1=$f1 -v f2=$f2 'BEGIN {
    print sqrt(2 * 1e-8 * 1e10 * (1 / f1 - 1 / f2)) / (2 * 3.141592653589793 * 1.2e9) * 1e12 }')" 0.005 0 "$out"

# budget, loop far narrower than the band: ring and both currents and the
# op-amp open loop, the reference gone
residue "$work/tone.txt" 4000 20e-9 2e-12 10e-12
narrow=$(run "$budget" --loop "$cases_dir/loop_narrow.txt" --params "$cases_dir/params_narrow.txt" --residue "$work/tone.txt")
inverse='(1 / f1 - 1 / f2)'
ring=$(closed "print sqrt(2 * 1e-8 * 1e10 * $inverse) / w0 * 1e12")
pump=$(closed "print sqrt(1e-20 * 1e3 ^ 2 * 1e8 ^ 2 * $inverse) / w0 * 1e12")
opamp=$(closed "print sqrt(2.5e-15 * 1e8 ^ 2 * $inverse) / w0 * 1e12")
opamp_narrow=$opamp
bias=$(closed "print sqrt(4e-21 * 1e3 ^ 2 * 1e8 ^ 2 * $inverse) / w0 * 1e12")
reference=$(closed "fc = 1e-6 * 1e3 * 1e8 / (2 * pi * n); print sqrt(2e-15 * n ^ 2 * fc ^ 2 * $inverse) / w0 * 1e12")
tone=$(awk 'BEGIN { print 2 / sqrt(2) }')
expect narrow_ring jitter_ring_ps "$ring" 0.01 0 "$narrow"
expect narrow_pump jitter_pump_ps "$pump" 0.01 0 "$narrow"
expect narrow_opamp jitter_opamp_ps "$opamp" 0.01 0 "$narrow"
expect narrow_bias jitter_bias_ps "$bias" 0.01 0 "$narrow"
expect narrow_reference jitter_reference_ps "$reference" 0 0.001 "$narrow"
expect narrow_residue jitter_residue_ps "$tone" 0.01 0 "$narrow"
expect narrow_total jitter_ps "$(awk -v a="$ring" -v b="$pump" -v c="$opamp" -v d="$bias" -v e="$reference" -v f="$tone" \
    'BEGIN { print sqrt(a * a + b * b + c * c + d * d + e * e + f * f) }')" 0.01 0 "$narrow"
expect narrow_unity_gain unity_gain_hz "$(closed 'print 1e-6 * 1e3 * 1e8 / (2 * pi * n)')" 0.01 0 "$narrow"

# budget, loop far wider than the band: reference N^2 times over, currents
# through 2 pi N / Icp, op-amp through 2 pi N / (Icp R1), ring gone
wide=$(run "$budget" --loop "$cases_dir/loop_wide.txt" --params "$cases_dir/params_wide.txt" --residue "$work/tone.txt")
span='(f2 - f1)'
pump=$(closed "print sqrt(1e-23 * (2 * pi * n / 1e-4) ^ 2 * $span) / w0 * 1e12")
opamp=$(closed "print sqrt(4e-12 * (2 * pi * n / (1e-4 * 1e6)) ^ 2 * $span) / w0 * 1e12")
bias=$(closed "print sqrt(2.5e-24 * (2 * pi * n / 1e-4) ^ 2 * $span) / w0 * 1e12")
reference=$(closed "print sqrt(2e-15 * n ^ 2 * $span) / w0 * 1e12")
expect wide_ring jitter_ring_ps 0 0 0.001 "$wide"
expect wide_pump jitter_pump_ps "$pump" 0.01 0 "$wide"
expect wide_opamp jitter_opamp_ps "$opamp" 0.01 0 "$wide"
expect wide_bias jitter_bias_ps "$bias" 0.01 0 "$wide"
expect wide_reference jitter_reference_ps "$reference" 0.01 0 "$wide"
expect wide_residue jitter_residue_ps "$tone" 0.01 0 "$wide"

# A 1 MHz op-amp in the narrow loop rolls off the pump and op-amp shares:
# integral of 1 / (f^2 (1 + f^2 / g^2)) is (1/f1 - 1/f2) - (atan(f2/g) - atan(f1/g)) / g.
sed 's/^opamp_gbw .*/opamp_gbw 1e6/' "$cases_dir/loop_narrow.txt" > "$work/loop_slow_opamp.txt"
out=$(run "$budget" --loop "$work/loop_slow_opamp.txt" --params "$cases_dir/params_narrow.txt" --residue "$work/tone.txt")
rolled='((1 / f1 - 1 / f2) - (atan2(f2, 1e6) - atan2(f1, 1e6)) / 1e6)'
expect slow_opamp_pump jitter_pump_ps "$(closed "print sqrt(1e-20 * 1e3 ^ 2 * 1e8 ^ 2 * $rolled) / w0 * 1e12")" 0.01 0 "$out"
expect slow_opamp_opamp jitter_opamp_ps "$(closed "print sqrt(2.5e-15 * 1e8 ^ 2 * $rolled) / w0 * 1e12")" 0.01 0 "$out"
expect slow_opamp_ring jitter_ring_ps "$ring" 0.01 0 "$out"

# A first-order loop of 2 MHz with one extra pole at 2 MHz (op-amp, post
# filter or the ring's tuning path) crosses unity at 0.786 of it with 51.83
# degrees of margin, and with a delay of 1/(8 fc) instead it keeps 2 MHz and
# 45 degrees.
first_order() {
    sed -e "s/^icp .*/icp $(closed 'printf "%.9g", 2e6 * 2 * pi * n / (1e3 * 1e8)')/" \
        -e "s/^opamp_gbw .*/opamp_gbw $1/" -e "s/^r3 .*/r3 $2/" -e "s/^c3 .*/c3 $3/" -e "s/^delay .*/delay $4/" \
        -e "s/^tuning_pole .*/tuning_pole ${5:-1e15}/" \
        "$cases_dir/loop_narrow.txt" > "$work/loop_first_order.txt"
    run "$budget" --loop "$work/loop_first_order.txt" --params "$cases_dir/params_narrow.txt" --residue "$work/tone.txt"
}
crossing=$(awk 'BEGIN { print 2e6 * sqrt((sqrt(5) - 1) / 2) }')
out=$(first_order 2e6 1e-6 1e-18 0)
expect opamp_pole_unity_gain unity_gain_hz "$crossing" 0.005 0 "$out"
expect opamp_pole_margin phase_margin_deg 51.83 0 0.05 "$out"
out=$(first_order 1e15 1e3 "$(closed 'printf "%.9g", 1 / (2 * pi * 1e3 * 2e6)')" 0)
expect post_pole_unity_gain unity_gain_hz "$crossing" 0.005 0 "$out"
expect post_pole_margin phase_margin_deg 51.83 0 0.05 "$out"
out=$(first_order 1e15 1e-6 1e-18 0 2e6)
expect tuning_pole_unity_gain unity_gain_hz "$crossing" 0.005 0 "$out"
expect tuning_pole_margin phase_margin_deg 51.83 0 0.05 "$out"
out=$(first_order 1e15 1e-6 1e-18 62.5e-9)
expect delay_unity_gain unity_gain_hz 2e6 0.005 0 "$out"
expect delay_margin phase_margin_deg 45 0 0.05 "$out"

# C2 puts a pole at 1 MHz in the filter, which rolls off the pump and leaves
# the op-amp, whose input sees no filter impedance.
sed 's/^c2 .*/c2 1.59154943e-10/' "$cases_dir/loop_narrow.txt" > "$work/loop_c2_pole.txt"
out=$(run "$budget" --loop "$work/loop_c2_pole.txt" --params "$cases_dir/params_narrow.txt" --residue "$work/tone.txt")
expect c2_pole_pump jitter_pump_ps "$(closed "print sqrt(1e-20 * 1e3 ^ 2 * 1e8 ^ 2 * $rolled) / w0 * 1e12")" 0.01 0 "$out"
expect c2_pole_opamp jitter_opamp_ps "$opamp_narrow" 0.01 0 "$out"

# The delayed first-order loop peaks near 2 MHz. Its shares are checked against
# a plain Simpson sum of L = (fc / jf) exp(-j 2 pi f delay) on a log axis.
delayed() {
    closed "fc = 2e6; tau = 62.5e-9; m = 20000; h = log(f2 / f1) / m; total = 0
        for (i = 0; i <= m; i++) {
            f = f1 * exp(h * i); a = fc / f; phi = 2 * pi * f * tau
            re = 1 - a * sin(phi); im = -a * cos(phi); denominator = re * re + im * im
            weight = (i == 0 || i == m) ? 1 : (i % 2 ? 4 : 2)
            total += weight * ($1) * f
        }
        print sqrt(total * h / 3) / w0 * 1e12"
}
out=$(first_order 1e15 1e-6 1e-18 62.5e-9)
expect delay_ring jitter_ring_ps "$(delayed '2 * 1e-8 * 1e10 / (f * f) / denominator')" 0.01 0 "$out"
expect delay_pump jitter_pump_ps "$(delayed '1e-20 * (1e3 * 1e8 / f) ^ 2 / denominator')" 0.01 0 "$out"
expect delay_reference jitter_reference_ps "$(delayed '2e-15 * n * n * a * a / denominator')" 0.01 0 "$out"

# one source switched on: the ring alone makes the total
sed -e 's/^ring_pn \([^ ]*\) .*/ring_pn \1 -300/' -e 's/^\(pump_noise\|opamp_noise\|bias_noise\) \([^ ]*\) .*/\1 \2 1e-60/' \
    -e 's/^ref_pn .*/ref_pn -300/' "$cases_dir/params_narrow.txt" > "$work/silent.txt"
sed -e 's/^ring_pn \([^ ]*\) .*/#&/' "$work/silent.txt" > "$work/ring_only.txt"
grep '^ring_pn' "$cases_dir/params_narrow.txt" >> "$work/ring_only.txt"
residue "$work/quiet.txt" 4000 20e-9 0 0
out=$(run "$budget" --loop "$cases_dir/loop_narrow.txt" --params "$work/ring_only.txt" --residue "$work/quiet.txt")
expect ring_only_total jitter_ps "$(closed "print sqrt(2 * 1e-8 * 1e10 * $inverse) / w0 * 1e12")" 0.01 0 "$out"
expect ring_only_pump jitter_pump_ps 0 0 0.0001 "$out"
out=$(run "$budget" --loop "$cases_dir/loop_narrow.txt" --params "$work/silent.txt" --residue "$work/tone.txt")
expect residue_only_total jitter_ps "$tone" 0.01 0 "$out"

# the estimate is stated
cases=$((cases + 1))
if "$budget" --loop "$cases_dir/loop_narrow.txt" --params "$cases_dir/params_narrow.txt" --residue "$work/tone.txt" \
    2>&1 >/dev/null | grep -q "estimate from simulated sensitivities and device noise"; then
    echo "PASS estimate_stated"
else
    echo "FAIL estimate_stated: no statement on stderr"
    failures=$((failures + 1))
fi

# bad inputs
loop=$cases_dir/loop_narrow.txt
params=$cases_dir/params_narrow.txt
bad() {
    local name=$1 kind=$2 script=$3 source=$loop
    [ "$kind" = params ] && source=$params
    sed -e "$script" "$source" > "$work/$name.txt"
    if cmp -s "$source" "$work/$name.txt"; then
        cases=$((cases + 1))
        echo "FAIL $name: the edit changed nothing"
        failures=$((failures + 1))
    elif [ "$kind" = loop ]; then
        reject "$name" "$budget" --loop "$work/$name.txt" --params "$params" --residue "$work/tone.txt"
    else
        reject "$name" "$budget" --loop "$loop" --params "$work/$name.txt" --residue "$work/tone.txt"
    fi
}
reject missing_loop "$budget" --loop "$work/none.txt" --params "$params" --residue "$work/tone.txt"
reject missing_params "$budget" --loop "$loop" --params "$work/none.txt" --residue "$work/tone.txt"
reject missing_residue "$budget" --loop "$loop" --params "$params" --residue "$work/none.txt"
reject no_residue_option "$budget" --loop "$loop" --params "$params"
bad loop_missing_delay loop '/^delay/d'
bad loop_missing_pole loop '/^tuning_pole/d'
bad loop_zero_pole loop 's/^tuning_pole .*/tuning_pole 0/'
bad loop_garbled_icp loop 's/^icp .*/icp 1e-6x/'
bad loop_two_numbers loop 's/^icp .*/icp 1e-6 2e-6/'
bad loop_unknown_key loop '$a\gain 3'
bad loop_twice loop '$a\kv 1e8'
bad loop_wrong_f0 loop 's/^f0 .*/f0 1.2e9/'
bad loop_negative_kv loop 's/^kv .*/kv -1e8/'
bad params_missing_bias params '/^bias_noise/d'
bad params_missing_cpu params '/^cpu_seconds/d'
bad params_garbled_r1 params 's/^r1 .*/r1 1e3x/'
bad params_twice params '$a\r1 1e3'
bad params_unknown_key params '$a\ring_gain 1e8'
bad params_ring_pn_gap params '/^ring_pn 1e+07/d'
bad params_fifteen_units params 's/^unit_up [^ ]* /unit_up /'
bad params_five_bands params '/^ring_band 12 /d'
bad params_band_twice params 's/^ring_band 12 /ring_band 6 /'
bad params_negative_pump params 's/^pump_noise 1e+06 .*/pump_noise 1e+06 -1e-20/'
bad params_numeric_corner params 's/^corner .*/corner 27/'
sed '1000d' "$work/tone.txt" > "$work/gap.txt"
reject residue_gap "$budget" --loop "$loop" --params "$params" --residue "$work/gap.txt"
residue "$work/short.txt" 100 20e-9 2e-12 0
reject residue_short "$budget" --loop "$loop" --params "$params" --residue "$work/short.txt"
residue "$work/slow.txt" 4000 40e-9 2e-12 0
reject residue_slow "$budget" --loop "$loop" --params "$params" --residue "$work/slow.txt"
sed '10s/.*/1.8e-07 2e-12 3/' "$work/tone.txt" > "$work/three_columns.txt"
reject residue_three_columns "$budget" --loop "$loop" --params "$params" --residue "$work/three_columns.txt"
reject integrate_missing "$integrate" --f0 1.2e9 "$work/none.txt"
printf '1e5 -100\n1e6 -100x\n' > "$work/garbled_profile.txt"
reject integrate_garbled "$integrate" --f0 1.2e9 "$work/garbled_profile.txt"
printf '1e5 -100\n1e6 -100 -90\n' > "$work/three_profile.txt"
reject integrate_three_numbers "$integrate" --f0 1.2e9 "$work/three_profile.txt"
reject integrate_no_f0 "$integrate" "$cases_dir/flat_100.txt"
reject integrate_reversed "$integrate" --f0 1.2e9 --f1 25e6 --f2 1e5 "$cases_dir/flat_100.txt"

echo "jitter tests: $cases cases, $failures failures"
[ "$failures" -eq 0 ]
