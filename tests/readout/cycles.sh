#!/usr/bin/env bash
# Known-answer tests of the per-cycle readout
set -u
tool=${1:?cycles binary}
work=${2:?scratch folder}
mkdir -p "$work"
. "$(dirname "$0")/common.sh"

# Waveform writer. Each signal is a list of rising and falling times with
# 10 ps edges, sampled every 5 ps; the current column carries rectangular
# pulses given as start, width and amplitude.
write_wave() {
  local file=$1 stop=$2
  shift 2
  awk -v stop="$stop" -v spec="$*" '
    # signals are read with a cursor each, since time only grows
    function level(i, t,   v, e) {
      while (cursor[i] + 2 <= count[i] && t >= edge[i, cursor[i] + 2]) cursor[i] += 2
      v = 0
      if (cursor[i] + 1 <= count[i]) {
        e = edge[i, cursor[i]]
        if (t >= e + 10e-12) v = 1.8
        else if (t > e) v = 1.8 * (t - e) / 10e-12
        e = edge[i, cursor[i] + 1]
        if (t >= e + 10e-12) v = 0
        else if (t > e && v > 0) v = 1.8 * (1 - (t - e) / 10e-12)
      }
      return v
    }
    function current(i, t,   k, s) {
      s = 0
      for (k = 1; k + 2 <= count[i]; k += 3)
        if (t >= edge[i, k] && t < edge[i, k] + edge[i, k + 1]) s += edge[i, k + 2]
      return s
    }
    BEGIN {
      n = split(spec, fields, " ")
      for (i = 1; i <= n; i++) {
        split(fields[i], kv, "=")
        names[i] = kv[1]
        count[i] = split(kv[2], parts, ",")
        for (k = 1; k <= count[i]; k++) edge[i, k] = parts[k] + 0
        cursor[i] = 1
      }
      line = "time"
      for (i = 1; i <= n; i++) line = line " " names[i]
      print line
      for (t = 0; t <= stop + 1e-15; t += 5e-12) {
        line = sprintf("%.6e", t)
        for (i = 1; i <= n; i++)
          line = line sprintf(" %.6e", names[i] == "i" ? current(i, t) : level(i, t))
        print line
      }
    }' > "$file"
}

# edges: ref every 20 ns from 10 ns; pha/phb pulses 2.5 ns wide, phb 0.8 ns later
edges() {
  awk -v n="$1" -v offsets="$2" -v late="${3:-0.8e-9}" -v width="${4:-2.5e-9}" -v swapped="${5:-}" '
    BEGIN {
      split(offsets, off, ",")
      split(swapped, sw, ",")
      for (k = 0; k < n; k++) {
        r = 10e-9 + 20e-9 * k
        o = (k + 1) in off ? off[k + 1] : 0
        ref = ref (k ? "," : "") sprintf("%.6e,%.6e", r, r + 10e-9)
        e0 = r + o; e1 = e0 + late
        if ((k + 1) in sw && sw[k + 1] == 1) { t = e0; e0 = e1; e1 = t }
        a = a (k ? "," : "") sprintf("%.6e,%.6e", e0, e0 + width)
        b = b (k ? "," : "") sprintf("%.6e,%.6e", e1, e1 + width)
      }
      print "ref=" ref " pha=" a " phb=" b
    }'
}

# lock: the worst of the last five cycles, given in both orders
spec=$(edges 8 "300e-12,-200e-12,40e-12,-25e-12,10e-12,-5e-12,3e-12,-2e-12")
write_wave "$work/lock1.txt" 170e-9 $spec
out=$("$tool" lock "$work/lock1.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 5)
near "$(echo "$out" | figure phase_err_ps)" 25 0.5 || fail "lock worst late in the window: $out"
near "$(echo "$out" | figure phase_err_first_ps)" 300 0.5 || fail "lock first error: $out"

# lock: the per-cycle errors, in order and with their signs
"$tool" lock "$work/lock1.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 5 \
  --errors "$work/lock1_errors.txt" > /dev/null
[ "$(grep -vc '^#' "$work/lock1_errors.txt")" = 8 ] || fail "lock errors file does not hold eight cycles"
near "$(awk '!/^#/ && $1 == 1 { print $3 * 1e12 }' "$work/lock1_errors.txt")" -200 0.5 \
  || fail "lock errors file: second cycle not -200 ps"
near "$(awk '!/^#/ && $1 == 7 { print $3 * 1e12 }' "$work/lock1_errors.txt")" -2 0.5 \
  || fail "lock errors file: last cycle not -2 ps"

spec=$(edges 8 "300e-12,-200e-12,-2e-12,3e-12,-5e-12,10e-12,-25e-12,40e-12")
write_wave "$work/lock2.txt" 170e-9 $spec
out=$("$tool" lock "$work/lock2.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 5)
near "$(echo "$out" | figure phase_err_ps)" 40 0.5 || fail "lock worst at the end of the window: $out"

# lock: the earlier edge counts whichever output carries it
spec=$(edges 8 "0,0,0,0,0,0,-30e-12,20e-12" 0.8e-9 2.5e-9 "0,1,0,1,0,1,1,0")
write_wave "$work/lock3.txt" 170e-9 $spec
out=$("$tool" lock "$work/lock3.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 3)
near "$(echo "$out" | figure phase_err_ps)" 30 0.5 || fail "lock with swapped outputs: $out"

# lock: a cycle with no divider edge fails
write_wave "$work/lock4.txt" 170e-9 "ref=10e-9,20e-9,30e-9,40e-9,50e-9,60e-9,70e-9,80e-9,90e-9,100e-9" \
  "pha=10e-9,12e-9,30e-9,32e-9,70e-9,72e-9" "phb=10.8e-9,12.8e-9,30.8e-9,32.8e-9,70.8e-9,72.8e-9"
"$tool" lock "$work/lock4.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 3 >/dev/null 2>&1 \
  && fail "lock passed a cycle without a divider edge"

# ten-cycle: ring clock at 1 ns, divider cycles 3, 3, 3, 4 ring periods wide, known charges
ten_files() {
  local name=$1 charges=$2 extra_a=${3:-} lengths=${4:-20,20,20,20,20,20,20,20}
  local ring="" div="" current="" t k
  ring=$(awk 'BEGIN { for (k = 0; k < 190; k++) printf "%s%.6e,%.6e", (k ? "," : ""), k * 1e-9, k * 1e-9 + 0.5e-9 }')
  div=$(awk -v lengths="$lengths" 'BEGIN {
    n = split(lengths, len, ","); t = 9e-9
    for (k = 1; k <= n; k++) { printf "%s%.6e,%.6e", (k > 1 ? "," : ""), t, t + 2e-9; t += len[k] * 1e-9 } }')
  current=$(awk -v q="$charges" 'BEGIN {
    n = split(q, c, ",")
    for (k = 1; k <= n; k++) printf "%s%.6e,1e-9,%.6e", (k > 1 ? "," : ""), 10e-9 + 20e-9 * (k - 1), c[k] / 1e-9 }')
  local pulses
  pulses=$(edges 8 "0,0,0,0,0,0,0,0")
  local a=${pulses#*pha=}; a=${a%% *}
  [ -n "$extra_a" ] && a="$a,$extra_a"
  a=$(echo "$a" | tr ',' '\n' | sort -g | paste -sd, -)
  write_wave "$work/$name.txt" 175e-9 "${pulses%% pha=*}" "pha=$a" "phb=${pulses##*phb=}" "div=$div" "clk=$ring" "i=$current"
}

ten_args=(--ref ref --a pha --b phb --div div --clk clk --current i --vth 0.9 --period 20e-9 --start 5e-9)
ten_files on "1e-15,1.2e-15,0.9e-15,1.1e-15,1e-15,1e-15,1e-15,1e-15"
ten_files off "0,4e-15,8e-15,12e-15,0,4e-15,8e-15,12e-15"
out=$("$tool" ten "$work/on.txt" "$work/off.txt" "${ten_args[@]}" --pattern 20,20,20,20)
near "$(echo "$out" | figure cancel_db)" 32.04 0.05 || fail "cancel_db: $out"
[ "$(echo "$out" | figure edge_faults)" = 0 ] || fail "edge faults on clean pulses: $out"
[ "$(echo "$out" | figure clock_faults)" = 0 ] || fail "clock faults on clean pulses: $out"
[ "$(echo "$out" | figure div_faults)" = 0 ] || fail "div faults on the right pattern: $out"
near "$(echo "$out" | figure charge_03_off_fc)" 12 0.01 || fail "charge of cycle 3: $out"

# the order of the two runs matters: DAC on first
out=$("$tool" ten "$work/off.txt" "$work/on.txt" "${ten_args[@]}" --pattern 20,20,20,20)
near "$(echo "$out" | figure cancel_db)" -32.04 0.05 || fail "cancel_db with the runs exchanged: $out"

# a second edge on pha in one period, a cycle of the wrong length
ten_files on_double "1e-15,1e-15,1e-15,1e-15,1e-15,1e-15,1e-15,1e-15" "55e-9,55.5e-9"
out=$("$tool" ten "$work/on_double.txt" "$work/off.txt" "${ten_args[@]}" --pattern 20,20,20,20)
[ "$(echo "$out" | figure edge_faults)" = 1 ] || fail "double edge not counted once: $out"
[ "$(echo "$out" | figure clock_faults)" = 1 ] || fail "extra loop clock not counted once: $out"
ten_files on_long "1e-15,1e-15,1e-15,1e-15,1e-15,1e-15,1e-15,1e-15" "" 20,20,21,19,20,20,20,20
out=$("$tool" ten "$work/on_long.txt" "$work/off.txt" "${ten_args[@]}" --pattern 20,20,20,20)
[ "$(echo "$out" | figure div_faults)" = 2 ] || fail "two wrong divider cycles not counted: $out"

# the DAC-on run alone: its counts, its charges and no cancellation
out=$("$tool" ten "$work/on_long.txt" "${ten_args[@]}" --pattern 20,20,20,20 2>&1) || fail "one file failed: $out"
[ "$(echo "$out" | figure div_faults)" = 2 ] || fail "one file, two wrong divider cycles not counted: $out"
near "$(echo "$out" | figure charge_01_on_fc)" 1 0.01 || fail "one file, charge of cycle 1: $out"
echo "$out" | grep -q cancel_db && fail "one file printed a cancellation: $out"
"$tool" ten "$work/on.txt" "$work/off.txt" "$work/on.txt" "${ten_args[@]}" --pattern 20,20,20,20 >/dev/null 2>&1 \
  && fail "three files passed"

# Pump-equation comparison. Eight cycles at a 1 ns ring: m = 0, 4, 8, 12 late
# units (units 0 to m-1), swap alternating from 0, the early edge placed so that
# the DAC cancels the quantization error, 10 uA a unit and 2 fC of offset.
# Charges follow the pump wired as given (reversed: sel = 1 follows pha) plus
# the listed errors. The selects change 8 ns before each reference edge, or
# for unit 5 in cycle "move" 0.3 ns after it.
dac_file() {
  local name=$1 dac=$2 reversed=$3 errors=$4 swap_bad=${5:--1} move=${6:--1}
  local spec
  spec=$(awk -v dac="$dac" -v reversed="$reversed" -v errors="$errors" -v swap_bad="$swap_bad" -v move="$move" '
    function add(list, text) { return list (list == "" ? "" : ",") text }
    BEGIN {
      n = 8; current = 10e-6; ring = 1e-9; split(errors, error, ",")
      for (k = 0; k < n; k++) {
        r = 10e-9 + 20e-9 * k
        m = dac ? (4 * k) % 16 : 0
        swap = k % 2
        e0 = r + 0.3e-9 - (4 * k % 16) / 16 * ring + 0.02e-9 * (k % 3 - 1)
        e1 = e0 + ring
        a = swap ? e1 : e0; b = swap ? e0 : e1
        ref = add(ref, sprintf("%.6e,%.6e", r, r + 10e-9))
        pha = add(pha, sprintf("%.6e,%.6e", a, a + 2.5e-9))
        phb = add(phb, sprintf("%.6e,%.6e", b, b + 2.5e-9))
        div = add(div, sprintf("%.6e,%.6e", r - 1e-9, r + 1e-9))
        sum = 0
        for (u = 0; u < 16; u++) {
          sel[u, k] = ((u < m) != swap)
          path_b = reversed ? !sel[u, k] : sel[u, k]
          sum += (path_b ? b : a) - r
        }
        charge = -current * sum + 2e-15 + ((k + 1) in error ? error[k + 1] : 0)
        pulses = add(pulses, sprintf("%.6e,1e-9,%.6e", r + 5e-9, charge / 1e-9))
        level[k] = (k == swap_bad) ? !swap : swap
      }
      for (k = 0; k < 190; k++) clk = add(clk, sprintf("%.6e,%.6e", k * ring, k * ring + 0.5e-9))
      printf "ref=%s pha=%s phb=%s div=%s clk=%s i=%s", ref, pha, phb, div, clk, pulses
      # each select as rising and falling times from its level in each cycle
      for (u = -1; u < 16; u++) {
        edges = ""; high = 0
        for (k = 0; k < n; k++) {
          value = (u < 0) ? level[k] : sel[u, k]
          t = (k == 0) ? 1e-9 : ((u == 5 && k == move) ? 10.3e-9 : 2e-9) + 20e-9 * k
          if (value && !high) edges = add(edges, sprintf("%.6e", t))
          if (!value && high) edges = add(edges, sprintf("%.6e", t))
          high = value
        }
        if (high) edges = add(edges, "1")
        printf " %s=%s", (u < 0 ? "swap" : "sel" u), (edges == "" ? "2,2" : edges)
      }
    }')
  # shellcheck disable=SC2086
  write_wave "$work/$name.txt" 175e-9 $spec
}

dac_args=(--ref ref --a pha --b phb --div div --clk clk --current i --vth 0.9 --period 20e-9 --start 5e-9
  --pattern 20,20,20,20 --sel-prefix sel --unit-current 10e-6 --swap swap)
dac_file dac_right 1 0 "0,0,3e-15,0,0,0,0,-1e-15"
out=$("$tool" ten "$work/dac_right.txt" "${dac_args[@]}" 2>&1) || fail "pump equation, right wiring: $out"
near "$(echo "$out" | figure charge_err_units)" 0.275 0.002 || fail "charge error of a right pump: $out"
near "$(echo "$out" | figure charge_offset_on_fc)" 2.25 0.01 || fail "offset charge: $out"
near "$(echo "$out" | figure unit_charge_fc)" 10 0.01 || fail "unit charge: $out"
[ "$(echo "$out" | figure late_units_03_on)" = 12 ] || fail "late units of cycle 3: $out"
[ "$(echo "$out" | figure select_faults)" = 0 ] || fail "select faults on steady selects: $out"
[ "$(echo "$out" | figure swap_faults)" = 0 ] || fail "swap faults on the right swap: $out"

# A reversed select puts 16 - m units on the late edge instead of m, so cycles
# move by -16, -8, 0 and 8 unit charges, or 12 about their mean.
dac_file dac_reversed 1 1 ""
out=$("$tool" ten "$work/dac_reversed.txt" "${dac_args[@]}" 2>&1) || fail "pump equation, reversed: $out"
near "$(echo "$out" | figure charge_err_units)" 12 0.002 || fail "charge error of a reversed select: $out"

# the DAC-off run beside it, and the selects named as ngspice writes them
dac_file dac_off 0 0 ""
out=$("$tool" ten "$work/dac_right.txt" "$work/dac_off.txt" "${dac_args[@]}" 2>&1) || fail "two runs compared: $out"
near "$(echo "$out" | figure charge_err_units)" 0.275 0.002 || fail "charge error beside a DAC-off run: $out"
near "$(echo "$out" | figure charge_err_off_units)" 0 0.002 || fail "charge error of the DAC-off run: $out"
[ "$(echo "$out" | figure late_units_02_off)" = 0 ] || fail "late units with the DAC off: $out"
near "$(echo "$out" | figure charge_spread_off_fc)" 123.2 0.05 || fail "DAC-off spread: $out"
near "$(echo "$out" | figure charge_gain_off)" 1 0.0005 || fail "DAC-off charge gain: $out"
sed '1s/sel\([0-9]*\)/v(sel\1)/g' "$work/dac_right.txt" > "$work/dac_vectors.txt"
out=$("$tool" ten "$work/dac_vectors.txt" "${dac_args[@]}" --sel-prefix 'v(sel' 2>&1) || fail "v(sel prefix: $out"
near "$(echo "$out" | figure charge_err_units)" 0.275 0.002 || fail "charge error with v(sel columns: $out"

# a wrong swap level and a select moving inside a comparison are counted
dac_file dac_swap 1 0 "" 3
out=$("$tool" ten "$work/dac_swap.txt" "${dac_args[@]}" 2>&1) || fail "wrong swap: $out"
[ "$(echo "$out" | figure swap_faults)" = 1 ] || fail "one wrong swap not counted: $out"
dac_file dac_move 1 0 "" -1 1
out=$("$tool" ten "$work/dac_move.txt" "${dac_args[@]}" 2>&1) || fail "moving select: $out"
[ "$(echo "$out" | figure select_faults)" = 1 ] || fail "select moving in a comparison not counted: $out"

# a select missing, undecided or not asked for, and a bad unit current
awk '{ $NF = ""; print }' "$work/dac_right.txt" > "$work/dac_missing.txt"
"$tool" ten "$work/dac_missing.txt" "${dac_args[@]}" >/dev/null 2>&1 && fail "missing select column passed"
awk 'NR == 1 { for (c = 1; c <= NF; c++) if ($c == "sel3") col = c }
     NR > 1 && $1 > 40e-9 && $1 < 60e-9 { $col = "9.000000e-01" } { print }' "$work/dac_right.txt" > "$work/dac_mid.txt"
"$tool" ten "$work/dac_mid.txt" "${dac_args[@]}" >/dev/null 2>&1 && fail "select at mid-rail passed"
"$tool" ten "$work/dac_right.txt" "${dac_args[@]}" --unit-current 0 >/dev/null 2>&1 && fail "zero unit current passed"
"$tool" ten "$work/dac_right.txt" "${ten_args[@]}" --pattern 20,20,20,20 --sel-prefix sel >/dev/null 2>&1 \
  && fail "comparison without a unit current passed"
"$tool" ten "$work/dac_right.txt" "${ten_args[@]}" --pattern 20,20,20,20 --unit-current 10e-6 >/dev/null 2>&1 \
  && fail "unit current without selects passed"

# inputs that must fail
"$tool" lock "$work/none.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 3 >/dev/null 2>&1 \
  && fail "missing file passed"
: > "$work/empty.txt"
"$tool" lock "$work/empty.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 3 >/dev/null 2>&1 \
  && fail "empty file passed"
sed '100s/.*/ 4.9e-10 0.0 1.8 x/' "$work/lock1.txt" > "$work/garbled.txt"
"$tool" lock "$work/garbled.txt" --ref ref --a pha --b phb --vth 0.9 --period 20e-9 --last 5 >/dev/null 2>&1 \
  && fail "garbled line passed"
"$tool" lock "$work/lock1.txt" --ref ref --a pha --b nosuch --vth 0.9 --period 20e-9 --last 5 >/dev/null 2>&1 \
  && fail "missing column passed"

echo "cycles_failures = $failures"
[ "$failures" = 0 ]
