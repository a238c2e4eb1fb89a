#!/usr/bin/env bash
# Known answers of the logic bench's listed-miss matcher
set -u

matcher=${1:?usage: misses.sh MISSES_AWK WORKDIR}
work=${2:?usage: misses.sh MISSES_AWK WORKDIR}
rm -rf "$work"
mkdir -p "$work/run/fitted_tt" "$work/run/ss_hand"
failures=0

check() {
  local name=$1 got=$2 expected=$3
  if [ "$got" = "$expected" ]; then
    echo "pass $name"
  else
    echo "FAIL $name: got '$got', expected '$expected'"
    failures=$((failures + 1))
  fi
}

# counts from a check run, as listed/worse/stale
counts() {
  awk '$2 == "=" { value[$1] = $3 } END { print value["listed"] "/" value["worse"] "/" value["stale"] }' "$1"
}

cat > "$work/misses.txt" << 'EOF'
# table, the FAIL line without FAIL and the figure as [<= N] or [>= N], then | and the reason
fitted_tt logic_startup: N 16.00000 cold start: phase error up to [<= 93.6] ps after settling, over 50 ps | pump offset
fitted_tt logic_div_errors: after the refused writes: phase error up to [<= 93.6] ps, over 50 ps | pump offset
fitted_tt logic_bands: N 23.37500 band sweep: band 4, nearest at Vr is 5 (search alone gives 4) | count rounding
ss_hand logic_drift: drift 5.0% up, N 21.03250 band 12: vctrl [>= 0.382] V after the ramp, outside 0.4 to 1.4 V | ss tuning
EOF

run() {
  awk -v table="$1" -v part="${3:-}" -f "$matcher" "$work/misses.txt" "$2" > "$work/check.out" 2> "$work/check.err"
}

# equal and better figures are listed, a miss without a figure matches exactly
cat > "$work/run/fitted_tt/logic.out" << 'EOF'
FAIL logic_startup: N 16.00000 cold start: phase error up to 93.6 ps after settling, over 50 ps
FAIL logic_div_errors: after the refused writes: phase error up to 71.2 ps, over 50 ps
FAIL logic_bands: N 23.37500 band sweep: band 4, nearest at Vr is 5 (search alone gives 4)
failures = 3
EOF
run fitted_tt "$work/run/fitted_tt/logic.out"
check "equal, better and exact" "$(counts "$work/check.out")" "3/0/0"

# a worse figure fails, on either side
sed -i 's/up to 93.6 ps after/up to 93.7 ps after/' "$work/run/fitted_tt/logic.out"
run fitted_tt "$work/run/fitted_tt/logic.out"
check "worse above" "$(counts "$work/check.out")" "2/1/0"
check "worse above, named" "$(grep -c '^worse than listed: logic_startup: .* 93.7 ps .*(listed <= 93.6)$' "$work/check.out")" 1
cat > "$work/run/ss_hand/logic.out" << 'EOF'
FAIL logic_drift: drift 5.0% up, N 21.03250 band 12: vctrl 0.381 V after the ramp, outside 0.4 to 1.4 V
failures = 1
EOF
run ss_hand "$work/run/ss_hand/logic.out"
check "worse below" "$(counts "$work/check.out")" "0/1/0"
sed -i 's/vctrl 0.381 V/vctrl 0.390 V/' "$work/run/ss_hand/logic.out"
run ss_hand "$work/run/ss_hand/logic.out"
check "better below" "$(counts "$work/check.out")" "1/0/0"

# the same line under another case or another table is not listed
cat > "$work/other.out" << 'EOF'
FAIL logic_div_change: N 16.00000 cold start: phase error up to 60.0 ps after settling, over 50 ps
FAIL logic_bands: N 23.37500 band sweep: band 4, nearest at Vr is 5 (search alone gives 3)
failures = 2
EOF
run fitted_tt "$work/other.out"
check "not listed" "$(counts "$work/check.out")" "0/0/3"
check "not listed, named" "$(grep -c '^unlisted: ' "$work/check.out")" 2
run ss_hand "$work/run/fitted_tt/logic.out"
check "another table" "$(counts "$work/check.out")" "0/0/1"

# an entry that matches nothing is stale, within the part that ran
printf 'FAIL logic_startup: N 16.00000 cold start: phase error up to 90.0 ps after settling, over 50 ps\nfailures = 1\n' \
  > "$work/one.out"
run fitted_tt "$work/one.out"
check "stale" "$(counts "$work/check.out")" "1/0/2"
run fitted_tt "$work/one.out" logic_startup
check "stale within one part" "$(counts "$work/check.out")" "1/0/0"

# a figure that is missing or not a number is no listed miss
printf 'FAIL logic_startup: N 16.00000 cold start: phase error up to nan ps after settling, over 50 ps\n' > "$work/nan.out"
printf 'FAIL logic_startup: N 16.00000 cold start: phase error up to  ps after settling, over 50 ps\n' >> "$work/nan.out"
run fitted_tt "$work/nan.out" logic_startup
check "figure not a number" "$(counts "$work/check.out")" "0/0/1"
check "figure not a number, named" "$(grep -c '^unlisted: ' "$work/check.out")" 2

# a garbled list, an unknown table, or no table stops the check
sed 's/^ss_hand /ss_hnad /' "$work/misses.txt" > "$work/garbled.txt"
if awk -v table=fitted_tt -v known="fitted_tt ss_hand" -f "$matcher" "$work/garbled.txt" "$work/one.out" \
    > /dev/null 2>&1; then
  echo "FAIL unknown table accepted"
  failures=$((failures + 1))
else
  echo "pass unknown table refused"
fi
if awk -v table=fitted_tt -v known="fitted_tt ss_hand" -f "$matcher" "$work/misses.txt" "$work/one.out" \
    > /dev/null 2>&1; then
  echo "pass known tables accepted"
else
  echo "FAIL known tables refused"
  failures=$((failures + 1))
fi
for garble in 's/ | pump offset$//' 's/\[<= 93.6\]/[< 93.6]/' 's/^fitted_tt logic_startup:/fitted_tt startup:/' \
    '2p'; do
  sed "$garble" "$work/misses.txt" > "$work/garbled.txt"
  if awk -v table=fitted_tt -f "$matcher" "$work/garbled.txt" "$work/one.out" > /dev/null 2>&1; then
    echo "FAIL garbled list ($garble) accepted"
    failures=$((failures + 1))
  else
    echo "pass garbled list ($garble) refused"
  fi
done
if awk -f "$matcher" "$work/misses.txt" "$work/one.out" > /dev/null 2>&1; then
  echo "FAIL no table accepted"
  failures=$((failures + 1))
else
  echo "pass no table refused"
fi
if awk -v table=fitted_tt -f "$matcher" "$work/misses.txt" "$work/missing.out" > /dev/null 2>&1; then
  echo "FAIL missing run accepted"
  failures=$((failures + 1))
else
  echo "pass missing run refused"
fi

# refresh takes each entry's figure from the run and drops what no line matched
sed -i 's/vctrl 0.390 V/vctrl 0.371 V/' "$work/run/ss_hand/logic.out"
awk -v refresh=1 -f "$matcher" "$work/misses.txt" "$work/run/fitted_tt/logic.out" "$work/run/ss_hand/logic.out" \
  > "$work/refreshed.txt" 2> "$work/refresh.err"
check "refresh, worse" "$(grep -c 'up to \[<= 93.7\] ps after settling' "$work/refreshed.txt")" 1
check "refresh, better" "$(grep -c 'up to \[<= 71.2\] ps, over' "$work/refreshed.txt")" 1
check "refresh, below" "$(grep -c 'vctrl \[>= 0.371\] V after the ramp, outside 0.4 to 1.4 V | ss tuning$' "$work/refreshed.txt")" 1
check "refresh, lines" "$(wc -l < "$work/refreshed.txt")" 5
mkdir -p "$work/run1/fitted_tt"
cp "$work/one.out" "$work/run1/fitted_tt/logic.out"
awk -v refresh=1 -f "$matcher" "$work/misses.txt" "$work/run1/fitted_tt/logic.out" > "$work/refreshed.txt" \
  2> "$work/refresh.err"
check "refresh, dropped" "$(grep -c '^dropped' "$work/refresh.err")" 3

echo "failures = $failures"
[ "$failures" -eq 0 ]
