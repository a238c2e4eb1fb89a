#!/usr/bin/env bash
# The logic bench must fail when a listed miss gets worse (a planted flatter ring on a copy)
set -u

root=${1:?usage: worse_figure.sh PROJECT WORKDIR}
work=${2:?usage: worse_figure.sh PROJECT WORKDIR}
part=logic_drift
table=params_ss_hand.txt
patch=$root/tests/logic/ring_tuning_worse.patch

# copy of what the bench reads, with the product's model
rm -rf "$work"
mkdir -p "$work/copy/build/model" "$work/copy/tests/cases" "$work/copy/bench" || exit 1
cp -r "$root/bench/logic" "$work/copy/bench/" || exit 1
cp -r "$root/tests/cases/model" "$work/copy/tests/cases/" || exit 1
cp "$root/build/model/mikal_model" "$work/copy/build/model/" || exit 1

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }
bench() {
  (cd "$work/copy" && SIGNOFF_DIR=$work/$1 bash bench/logic/run.sh "$part" "$table") > "$work/$1.out" 2> "$work/$1.err"
}

# the clean copy passes with the miss listed
bench clean || { cat "$work/clean.err"; echo "FAIL the bench did not run on the clean copy"; exit 1; }
failures=$(figure failures "$work/clean.out")
listed=$(figure listed_misses "$work/clean.out")
if [ "$failures" != 0 ] || ! [[ $listed =~ ^[1-9][0-9]*$ ]]; then
  cat "$work/clean.err"
  echo "FAIL clean copy: failures '$failures', listed misses '$listed' (expected 0 and at least 1)"
  echo "The planted fault needs a listed miss at $part on $table. Move it to another listed figure."
  exit 1
fi
echo "pass clean copy: failures 0, $listed listed"

# the planted fault worsens that miss
patch -p1 --batch --forward -d "$work/copy" < "$patch" > "$work/patch.log" 2>&1 \
  || { cat "$work/patch.log"; echo "FAIL the planted fault does not apply"; exit 1; }
bench planted || { cat "$work/planted.err"; echo "FAIL the bench did not run on the planted copy"; exit 1; }
failures=$(figure failures "$work/planted.out")
worse=$(grep -c ': worse than listed: ' "$work/planted.err")
if ! [[ $failures =~ ^[1-9][0-9]*$ ]] || [ "$worse" -lt 1 ]; then
  cat "$work/planted.err"
  echo "FAIL planted copy: failures '$failures', $worse worse than listed (expected at least 1 of each)"
  exit 1
fi
grep ': worse than listed: ' "$work/planted.err"
echo "pass planted copy: failures $failures"
echo "cpu_s = $(awk '$1 == "cpu_s" { s += $3 } END { print s }' "$work/clean.out" "$work/planted.out")"
