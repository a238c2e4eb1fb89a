#!/usr/bin/env bash
# DAC bench: the unit current and the three settings in one transient, then the per-cycle readout
set -euo pipefail

. "$(dirname "$0")/../lib/common.sh"
cd "$run"

# kit, cells, IP and the logic's library at this corner, for both decks
{
  models
  echo ".model mikal_logic d_cosim(simulation=\"$logic\" delay=10p)"
} > corner.sp
# one deck at a time, since the transient takes about 2 GB
cp "$root/bench/dac/unit.sp" "$root/bench/dac/sequence.sp" .
spice unit.sp
spice sequence.sp

current=$(figure unit_current_a unit.log)
half=$(calc "$vdd / 2")

# The bias's operating point can land with the source mirror off and Vr below
# ground, which leaves a steady current into the filter and a charge offset of
# hundreds of fC a cycle. Both decks must start with Vr near mid-rail.
for log in unit.log sequence.log; do
  start=$(figure vr_start_v "$log")
  awk -v vr="$start" -v half="$half" 'BEGIN { exit !(vr > half - 0.2 && vr < half + 0.2) }' \
    || { echo "$log: Vr starts at $start V, not near $half V" >&2; exit 1; }
done
tref=$(figure tref_s sequence.log)
period=$(figure tref_period_s sequence.log)
count=$(figure cycles sequence.log)

# One table per setting, from just before its first judged window to the
# reference edge after its last, which the readout needs to close that window
section() {
  local first
  first=$(figure "$1" sequence.log)
  awk -v from="$(calc "$tref + ($first - 0.3) * $period")" -v to="$(calc "$tref + ($first + $count + 0.05) * $period")" \
    'NR == 1 || ($1 >= from && $1 <= to)' sequence.txt
}
section first_on > n23_on.txt
section first_off > n23_off.txt
section first_b > n16_on.txt

# Per-cycle readout, with the cancellation at N = 23.25 and the pump equation
# on every table. Windows open a quarter period before each reference edge.
readout() {
  local start
  start=$(calc "$tref + ($(figure "$1" sequence.log) - 0.25) * $period")
  shift
  "$cycles" ten "$@" --ref 'v(ref)' --a 'v(pha)' --b 'v(phb)' --div 'v(div)' --clk 'v(ring)' \
    --current 'i(vamm)' --vth "$half" --period "$period" --start "$start" \
    --sel-prefix 'v(sel' --swap 'v(swap)' --unit-current "$current"
}
readout first_on n23_on.txt n23_off.txt --pattern 23,23,23,24 > n23.txt
readout first_b n16_on.txt --pattern 16,17 > n16.txt
for name in n23 n16; do
  sed "s/ = /_$name = /" "$name.txt"
done

# totals over both values of N
for item in edge_faults clock_faults div_faults select_faults swap_faults; do
  echo "$item = $(( $(figure "$item" n23.txt) + $(figure "$item" n16.txt) ))"
done
for item in sink source current; do
  echo "unit_${item}_ua = $(calc "$(figure "unit_${item}_a" unit.log) * 1e6")"
done
echo "cancel_db = $(figure cancel_db n23.txt)"
echo "charge_err_units = $(figure charge_err_units n23.txt)"
for deck in unit sequence; do
  echo "cpu_${deck}_s = $(awk '{ print $1 + $2 }' "$deck.time")"
done
echo "cpu_s = $cpu"
