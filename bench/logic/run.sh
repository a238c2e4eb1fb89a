#!/usr/bin/env bash
# Logic bench: the model's logic cases on each parameter table
set -uo pipefail

root=$PWD
run=${SIGNOFF_DIR:-$root/build/logic}
model=$root/build/model/mikal_model
tables=(fitted_tt.txt fitted_ss.txt fitted_ff.txt params_tt.txt params_ss_hand.txt params_ff_hand.txt)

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
[ -f "$misses" ] || { echo "missing $misses" >&2; exit 1; }

for table in "${tables[@]}"; do
  name=${table%.txt}
  name=${name#params_}
  params=$root/tests/cases/model/$table
  [ -f "$params" ] || { echo "missing $params" >&2; exit 1; }
  out=$run/$name
  mkdir -p "$out"

  { time "$model" --params "$params" --out "$out" --drift "${measured_drift[$name]:-$worst_drift}" logic \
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
  listed=0
  while IFS= read -r line; do
    text=${line#FAIL }
    if awk -v table="$name" -v text="$text" -F' [|] ' '
         /^#/ || NF < 2 { next }
         { split($1, key, " "); prefix = substr($1, length(key[1]) + 2) }
         key[1] == table && index(text, prefix) == 1 { found = 1 }
         END { exit !found }' "$misses"; then
      echo "$name: listed miss: $text" >&2
      listed=$((listed + 1))
    else
      echo "$name: $text" >&2
    fi
  done < <(grep '^FAIL ' "$out/logic.out")
  stale=$(grep '^FAIL ' "$out/logic.out" | sed 's/^FAIL //' | awk -v table="$name" -F' [|] ' '
    NR == FNR {
      if (/^#/ || NF < 2) next
      split($1, key, " ")
      if (key[1] == table) { prefix[++n] = substr($1, length(key[1]) + 2) }
      next
    }
    { for (i = 1; i <= n; i++) if (index($0, prefix[i]) == 1) hit[i] = 1 }
    END { for (i = 1; i <= n; i++) if (!hit[i]) { print "stale listed miss: " prefix[i] > "/dev/stderr"; count++ }
          print count + 0 }' "$misses" -)
  echo "failures_$name = $((count - listed + stale))"
  echo "listed_misses_$name = $listed"
  total=$((total + count - listed + stale))
  total_listed=$((total_listed + listed))
done

echo "listed_misses = $total_listed"
echo "failures = $total"
echo "cpu_s = $cpu"
