#!/usr/bin/env bash
# Transistor loop at 1.2 GHz, N = 24: preset band, trim and Vctrl, then lock from a phase step,
# and the model on the same step
set -euo pipefail

usage() {
  echo "usage: run.sh [--lead SECONDS] [--length SECONDS] [--judged CYCLES]" >&2
  exit 1
}

# The reference leads the second retimed edge by lead. The loop runs length
# after the first reference edge and is judged on its last judged cycles. CI
# runs 21 reference cycles, the first one muted, because the model's match
# needs 20 pumped cycles, and judges the last 10, which the match also takes
# as the settled error.
lead=300e-12
length=412e-9
judged=10
while (($#)); do
  case $1 in
    --lead) lead=${2:-} ;;
    --length) length=${2:-} ;;
    --judged) judged=${2:-} ;;
    *) usage ;;
  esac
  shift 2 || usage
done
number='^[0-9.]+([eE][+-]?[0-9]+)?$'
[[ $lead =~ $number && $length =~ $number && $judged =~ ^[0-9]+$ ]] || usage

. "$(dirname "$0")/../lib/common.sh"
cd "$run"
model=$root/build/model/mikal_model
[ -x "$model" ] || { echo "missing $model: run make all first" >&2; exit 1; }
decks=$root/bench/loop

# The decks include the project's files relative to its root, the corner's kit
# and cells from this folder, and the logic library as build/cosim.
echo "set sourcepath=( . $root )" >> .spiceinit
[ "$header" -ef header.spice ] || ln -sf "$header" header.spice
[ "$cells" -ef cells.spice ] || ln -sf "$cells" cells.spice
mkdir -p build
ln -sfn "$root/build/cosim" build/cosim

target=1.2e9
nint=24
fc=2e6
period=20e-9
tmax=20e-12
half=$(calc "$vdd / 2")

# progress on stderr, so that signoff reads the figures alone
progress() {
  echo "loop bench, $(date +%H:%M:%S): $*" >&2
}

# one deck, and its CPU seconds as figure NAME_cpu_s
run_deck() {
  local name=$1 simulated=$2
  progress "$name.sp, $simulated simulated"
  spice "$name.sp"
  progress "$name.sp done, $(awk '{ printf "%.0f", $1 + $2 }' "$name.time") CPU s"
}
deck_cpu() {
  awk '{ printf "%.1f", $1 + $2 }' "$1.time"
}

# 0. band bank switch nodes
deck "$decks/banks.sp"
run_deck banks "30 ns of ring"
tops=()
for bit in 0 1 2 3 4; do
  tops+=("top$bit=$(figure "switch_top_$bit" banks.log)")
done
awk -v list="${tops[*]}" -v top="$vdd" 'BEGIN { n = split(list, v, " "); if (n != 5) exit 1
  for (i = 1; i <= n; i++) { sub(/^top[0-9]=/, "", v[i]); if (!(v[i] > 0.3 && v[i] < top)) exit 1 } }' \
  || { echo "switch node tops ${tops[*]} are not between 0.3 V and the supply" >&2; exit 1; }
high_banks=()
for node in a b c; do
  if awk -v v="$(figure "park_$node" banks.log)" -v h="$half" 'BEGIN { exit !(v > h) }'; then
    high_banks+=("$node")
  fi
done
[ "${high_banks[*]}" = b ] || { echo "expected ring node b alone high while parked, found '${high_banks[*]}'" >&2; exit 1; }

# 1. band, Vctrl and Kv
deck "$decks/tune.sp" target=$target tmax=$tmax "${tops[@]}"
run_deck tune "5 x 20 ns and 7 x 17 ns of ring"
band=$(figure band tune.log)
vpreset=$(figure vctrl_preset_v tune.log)
kv=$(figure kv_hz_v tune.log)
fpreset=$(figure f_preset_hz tune.log)
awk -v f="$fpreset" -v t="$target" -v v="$vpreset" 'BEGIN { e = f / t - 1; if (e < 0) e = -e; exit !(e < 2e-3 && v > 0.4 && v < 1.4) }' \
  || { echo "band $band gives $fpreset Hz at $vpreset V, not 1.2 GHz within 0.4 to 1.4 V" >&2; exit 1; }

# 2. trim code
deck "$decks/trim.sp" fc=$fc n_integer=$nint kv=$kv
run_deck trim "no transient"
trim=$(figure trim trim.log)

# 3. reference placement
deck "$decks/place.sp" vpreset=$vpreset band=$band lead=$lead tmax=$tmax "${tops[@]}"
run_deck place "80 ns of ring, divider, retimer and detectors"
tref=$(figure tref_s place.log)
awk -v t="$tref" 'BEGIN { exit !(t > 40e-9 && t < 100e-9) }' \
  || { echo "reference placed at $tref s, outside 40 to 100 ns" >&2; exit 1; }

# 4. the whole loop
stop=$(calc "$tref + $length")
from=$(calc "$stop - $judged * $period")
deck "$decks/loop.sp" vpreset=$vpreset band=$band trim=$trim tref=$tref tstop=$stop tpower=$from \
  tmax=$tmax "${tops[@]}"
run_deck loop "$(calc "$stop * 1e9") ns of the whole loop"
"$cycles" lock loop.txt --ref 'v(ref)' --a 'v(pha)' --b 'v(phb)' --vth "$half" \
  --period $period --last "$judged" --errors errors.txt > lock.txt
points=$(awk -F= '/Transient timepoints/ { gsub(/ /, "", $2); v = $2 } END { print v }' loop.log)
seconds=$(awk -F= '/Transient analysis time/ { gsub(/ /, "", $2); v = $2 } END { print v }' loop.log)
[[ $points =~ ^[0-9]+$ && $seconds =~ ^[0-9.eE+-]+$ ]] || { echo "no time-point count in loop.log" >&2; exit 1; }

# 5. the model on the same phase step. The model's parameters come from the
# model bench's decks at this corner, which run here in a folder of their
# own, from the project's root as sign-off runs them. The first reference
# cycle is dropped, because the pump was muted in it. A failure here leaves
# step_err_pct unprinted, so row model_match fails, while the transistor
# figures above still stand.
params_cpu=0
match_cpu=0
model_match() {
  mkdir -p params || return 1
  progress "the model bench's parameter decks"
  (cd "$root" && SIGNOFF_DIR=$run/params bash bench/model/run.sh --params-only) > params.out 2> params.err \
    || { tail -5 params.err >&2; echo "the model's parameter decks failed" >&2; return 1; }
  params_cpu=$(figure cpu_s params.out) || return 1
  awk '!/^#/ && $1 >= 1' errors.txt > pumped.txt || return 1
  progress "the model on the same step"
  { time "$model" --params params/params.txt --out match --band "$band" --trim "$trim" --compare pumped.txt \
      match > match.out 2> match.err; } 2> match.time || { tail -5 match.err >&2; echo "the model's match failed" >&2; return 1; }
  match_cpu=$(awk '{ print $1 + $2 }' match.time) || return 1
}
model_match || { echo "no model comparison at this corner" >&2; rm -f match.out; touch match.out; }

# figures
cat lock.txt
cat match.out
echo "power_mw = $(figure power_mw loop.log)"
echo "band = $band"
echo "trim = $trim"
echo "vctrl_preset_v = $vpreset"
echo "kv_mhz_v = $(calc "$kv / 1e6")"
echo "unit_target_ua = $(figure unit_target_ua trim.log)"
echo "z_fc_kohm = $(figure z_fc_kohm trim.log)"
echo "tref_ns = $(calc "$tref * 1e9")"
echo "judged_cycles = $judged"
echo "points_per_period = $(calc "$points / ($stop * $target)")"
echo "seconds_per_point = $(calc "$seconds / $points")"
for name in banks tune trim place loop; do
  echo "${name}_cpu_s = $(deck_cpu $name)"
done
echo "params_cpu_s = $params_cpu"
echo "match_cpu_s = $match_cpu"
echo "cpu_s = $(calc "$cpu + $params_cpu + $match_cpu")"
progress "done"
