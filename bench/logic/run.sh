#!/usr/bin/env bash
# Logic bench: the model's logic cases on each parameter table
# run.sh [PART [TABLE...]] runs one part, or one part on some tables
set -uo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/logic}
model=$root/build/model/mikal_model
part=${1:-logic}
all_tables=(fitted_tt.txt fitted_ss.txt fitted_ff.txt params_tt.txt params_ss_hand.txt params_ff_hand.txt)
tables=("${all_tables[@]}")
[ $# -gt 1 ] && tables=("${@:2}")

# Drift of the ring at a fixed band and 0.9 V over supply and temperature, from
# the drift bench on the schematic (tt, ss, ff). The hand-made tables take the
# worst corner's. A table's own ring_drift overrides it.
declare -A measured_drift=([fitted_tt]=0.0422 [fitted_ss]=0.0714 [fitted_ff]=0.0475)
worst_drift=0.0714

[ -x "$model" ] || { echo "missing $model: run make model first" >&2; exit 1; }
mkdir -p "$run" || exit 1
TIMEFORMAT='%U %S'
cpu=0
total=0
total_listed=0
misses=$root/bench/logic/misses.txt
known=$(printf '%s\n' "${all_tables[@]}" | sed 's/\.txt$//; s/^params_//' | tr '\n' ' ')
[ -f "$misses" ] || { echo "missing $misses" >&2; exit 1; }

for table in "${tables[@]}"; do
  name=${table%.txt}
  name=${name#params_}
  params=$root/tests/cases/model/$table
  [ -f "$params" ] || { echo "missing $params" >&2; exit 1; }
  out=$run/$name
  mkdir -p "$out"

  { time "$model" --params "$params" --out "$out" --drift "${measured_drift[$name]:-$worst_drift}" "$part" \
      > "$out/logic.out" 2> "$out/logic.err"; } 2> "$out/time"
  status=$?
  cpu=$(awk -v c="$cpu" '{ print c + $1 + $2 }' "$out/time")

  # A finished run ends with its count, exit 0 with none and 1 with some. Anything else is a crash.
  count=$(awk '$1 == "failures" && $2 == "=" { value = $3 } END { print value }' "$out/logic.out")
  if ! [[ $count =~ ^[0-9]+$ ]] || { [ "$status" -ne 0 ] && [ "$count" -eq 0 ]; } || [ "$status" -gt 1 ]; then
    tail -5 "$out/logic.err" >&2
    echo "the model did not finish the logic cases on $table (exit $status)" >&2
    exit 1
  fi

  # listed misses apart
  if ! awk -v table="$name" -v part="$part" -v known="$known" -f "$root/bench/logic/misses.awk" "$misses" "$out/logic.out" \
      > "$out/misses.out"; then
    echo "$misses could not be read" >&2
    exit 1
  fi
  grep -Ev '^(listed|worse|stale) = ' "$out/misses.out" | sed "s/^/$name: /" >&2
  listed=$(awk '$1 == "listed" && $2 == "=" { print $3 }' "$out/misses.out")
  stale=$(awk '$1 == "stale" && $2 == "=" { print $3 }' "$out/misses.out")
  echo "failures_$name = $((count - listed + stale))"
  echo "listed_misses_$name = $listed"
  total=$((total + count - listed + stale))
  total_listed=$((total_listed + listed))
done

echo "listed_misses = $total_listed"
echo "failures = $total"
echo "cpu_s = $cpu"
