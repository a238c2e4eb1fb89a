#!/usr/bin/env bash
# Known answers of the model's match case, with responses made by the model itself
set -u

model=${1:?usage: match.sh MIKAL_MODEL PARAMS WORKDIR}
params=${2:?usage: match.sh MIKAL_MODEL PARAMS WORKDIR}
work=${3:?usage: match.sh MIKAL_MODEL PARAMS WORKDIR}
rm -rf "$work"
mkdir -p "$work"
failures=0

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }
check() {
  local name=$1 value=$2 low=$3 high=$4
  if awk -v v="$value" -v a="$low" -v b="$high" 'BEGIN { exit !(v != "" && v >= a && v <= b) }'; then
    echo "pass $name: $value"
  else
    echo "FAIL $name: '$value' not within $low to $high"
    failures=$((failures + 1))
  fi
}
refuse() {
  local name=$1
  shift
  if "$@" > "$work/refused.out" 2>&1; then
    echo "FAIL $name: accepted"
    failures=$((failures + 1))
  else
    echo "pass $name refused"
  fi
}

# band and trim that the logic picks at N = 24
"$model" --params "$params" --out "$work" --n 24 bandwidth > "$work/bandwidth.out" 2>/dev/null
read -r band trim < <(awk '$1 == "24.00000" { print $2, $3 }' "$work/bandwidth.txt")
[[ $band =~ ^[0-9]+$ && $trim =~ ^[0-9]+$ ]] || { echo "FAIL no band and trim at N = 24"; exit 1; }

# a first response from any decaying step, 150 cycles so that it settles
awk 'BEGIN { print "# seed"; for (k = 0; k < 150; k++) printf "%d %.9e %.6e\n", k, k * 20e-9, 300e-12 * exp(-k / 20) }' \
  > "$work/seed.txt"
"$model" --params "$params" --out "$work/seed" --band "$band" --trim "$trim" --compare "$work/seed.txt" match \
  > "$work/seed.out" 2>/dev/null

# the model's own response, offset by 10 ps as a static error, must match itself
awk '!/^#/ { printf "%d %.9e %.6e\n", $1, $1 * 20e-9, $3 + 10e-12 }' "$work/seed/match.txt" > "$work/self.txt"
"$model" --params "$params" --out "$work/self" --band "$band" --trim "$trim" --compare "$work/self.txt" match \
  > "$work/self.out" 2>/dev/null
check "own response" "$(figure step_err_pct "$work/self.out")" 0 1

# a bump of a tenth of the step in one cycle reads as 10%
step=$(figure match_step_ps "$work/self.out")
awk -v step="$step" '$1 == 5 { $3 = $3 + 0.1 * step * 1e-12 } { printf "%d %.9e %.6e\n", $1, $2, $3 }' \
  "$work/self.txt" > "$work/bump.txt"
"$model" --params "$params" --out "$work/bump" --band "$band" --trim "$trim" --compare "$work/bump.txt" match \
  > "$work/bump.out" 2>/dev/null
check "tenth-of-step bump" "$(figure step_err_pct "$work/bump.out")" 9 11

# the same with the sign of the step turned
awk '{ printf "%d %.9e %.6e\n", $1, $2, -$3 }' "$work/bump.txt" > "$work/negative.txt"
"$model" --params "$params" --out "$work/negative" --band "$band" --trim "$trim" --compare "$work/negative.txt" match \
  > "$work/negative.out" 2>/dev/null
check "negative step with bump" "$(figure step_err_pct "$work/negative.out")" 9 11

# bad input
head -10 "$work/self.txt" > "$work/short.txt"
sed '12s/.*/12 2.4e-7 garbled/' "$work/self.txt" > "$work/garbled.txt"
refuse "short record" "$model" --params "$params" --out "$work/x" --band "$band" --trim "$trim" --compare "$work/short.txt" match
refuse "garbled line" "$model" --params "$params" --out "$work/x" --band "$band" --trim "$trim" --compare "$work/garbled.txt" match
refuse "missing file" "$model" --params "$params" --out "$work/x" --band "$band" --trim "$trim" --compare "$work/none.txt" match
refuse "no band" "$model" --params "$params" --out "$work/x" --trim "$trim" --compare "$work/self.txt" match

echo "match_failures = $failures"
[ "$failures" -eq 0 ]
