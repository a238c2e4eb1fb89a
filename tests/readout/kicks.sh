#!/usr/bin/env bash
# Known-answer tests of the kick placement and its coverage of a cycle
set -u
tool=${1:?kicks binary}
work=${2:?scratch folder}
mkdir -p "$work"
. "$(dirname "$0")/common.sh"

# rising edges of a ring of period $1 from $2, 200 of them
ring_edges() {
  awk -v p="$1" -v t0="$2" 'BEGIN { for (k = 0; k < 200; k++) printf "%.9e\n", t0 + k * p }'
}

# A ring 1% slow against a 1.1625 GHz target. Thirty kicks four periods apart
# on the target period walk 30 * 4 * 1% = 1.2 cycles off their steps, so their
# phases pile up in part of the cycle; on the ring's own period they step
# through it in thirtieths.
target=8.602150538e-10
slow=$(awk -v t="$target" 'BEGIN { printf "%.9e", t * 1.01 }')
ring_edges "$slow" 7.93e-9 > "$work/slow.edges"

"$tool" place --start 8e-9 --period "$slow" --count 30 --spacing 4 > "$work/measured.kicks" \
  || fail "placement on the measured period failed"
[ "$(wc -l < "$work/measured.kicks")" = 30 ] || fail "placement did not print 30 times"
out=$("$tool" cover --kicks "$work/measured.kicks" --edges "$work/slow.edges") \
  || fail "kicks on the measured period were refused: $out"
coverage=$(echo "$out" | figure kick_coverage)
awk -v c="$coverage" 'BEGIN { exit !(c > 0.96 && c < 0.97) }' || fail "coverage on the measured period $coverage, not 29/30"

"$tool" place --start 8e-9 --period "$target" --count 30 --spacing 4 > "$work/target.kicks"
out=$("$tool" cover --kicks "$work/target.kicks" --edges "$work/slow.edges")
status=$?
[ "$status" = 1 ] || fail "kicks on the target period passed on a ring 1% slow: $out"
coverage=$(echo "$out" | figure kick_coverage)
awk -v c="$coverage" 'BEGIN { exit !(c < 0.5) }' || fail "coverage on the target period $coverage, expected under 0.5"

# a kick's phase is measured from the edge before it: 0.25 of the local period
printf '%s\n' 1.0e-9 2.0e-9 3.0e-9 > "$work/three.edges"
printf '%s\n' 1.25e-9 2.75e-9 > "$work/two.kicks"
out=$("$tool" cover --kicks "$work/two.kicks" --edges "$work/three.edges" --least 0.1)
[ "$(echo "$out" | figure kick_phase_00)" = 0.25000 ] || fail "phase of a kick a quarter cycle on: $out"
[ "$(echo "$out" | figure kick_phase_01)" = 0.75000 ] || fail "phase of a kick three quarters on: $out"
[ "$(echo "$out" | figure kick_coverage)" = 0.50000 ] || fail "coverage of two opposite kicks: $out"

# inputs that must fail
"$tool" cover --kicks "$work/none.kicks" --edges "$work/slow.edges" > /dev/null 2>&1 && fail "missing kick file passed"
sed '5s/.*/8.1e-9 x/' "$work/slow.edges" > "$work/garbled.edges"
"$tool" cover --kicks "$work/measured.kicks" --edges "$work/garbled.edges" > /dev/null 2>&1 && fail "garbled edge passed"
sort -gr "$work/slow.edges" > "$work/reversed.edges"
"$tool" cover --kicks "$work/measured.kicks" --edges "$work/reversed.edges" > /dev/null 2>&1 && fail "falling edge times passed"
head -50 "$work/slow.edges" > "$work/short.edges"
"$tool" cover --kicks "$work/measured.kicks" --edges "$work/short.edges" > /dev/null 2>&1 && fail "kicks past the last edge passed"
: > "$work/empty.edges"
"$tool" cover --kicks "$work/measured.kicks" --edges "$work/empty.edges" > /dev/null 2>&1 && fail "empty edge file passed"
"$tool" place --start 8e-9 --period -1e-9 --count 30 --spacing 4 > /dev/null 2>&1 && fail "negative period passed"
"$tool" place --start 8e-9 --period 1e-9 --count 2.5 --spacing 4 > /dev/null 2>&1 && fail "fractional count passed"
"$tool" place --start 8e-9 --period abc --count 30 --spacing 4 > /dev/null 2>&1 && fail "garbled period passed"

echo "kicks_failures = $failures"
[ "$failures" = 0 ]
