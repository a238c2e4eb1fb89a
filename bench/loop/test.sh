#!/usr/bin/env bash
# Tests of the loop bench's deck copies: parameters set, and a missing name or deck fails
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export SIGNOFF_DIR=$work SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_VDD=1.8
cd "$root"
. bench/lib/common.sh
cd "$work"
passed=0
failed=0

check() {
  if eval "$2"; then passed=$((passed + 1)); else echo "FAIL: $1"; failed=$((failed + 1)); fi
}

# known answer: the values land on their own lines and nowhere else
deck "$root/bench/loop/loop.sp" tref=5.45e-08 band=6 top3=1.49
check "tref set" 'grep -qx ".param tref = 5.45e-08" loop.sp'
check "band set" 'grep -qx ".param band = 6" loop.sp'
check "top3 set, top4 kept" 'grep -qx ".param top3 = 1.49" loop.sp && grep -qx ".param top4 = 0.5" loop.sp'
check "nothing else changed" '[ "$(diff "$root/bench/loop/loop.sp" loop.sp | grep -c "^>")" = 3 ]'

# a name the deck lacks, and a missing deck, fail
check "unknown name fails" '! (deck "$root/bench/loop/trim.sp" tref=1 2> /dev/null)'
check "missing deck fails" '! (deck "$root/bench/loop/none.sp" 2> /dev/null)'

# every parameter that run.sh sets is in its deck
for pair in "banks:" "tune:target tmax top0 top4" "trim:fc n_integer kv" \
  "place:vpreset band lead tmax top0" "loop:vpreset band trim tref tstop tpower tmax top0"; do
  name=${pair%%:*}
  for parameter in ${pair#*:}; do
    check "$name.sp has $parameter" 'grep -q "^\.param $parameter = " "$root/bench/loop/$name.sp"'
  done
done

echo "$passed passed, $failed failed"
((failed == 0))
