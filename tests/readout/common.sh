# Shared by the known-answer tests of the per-cycle readouts

failures=0

fail() {
  echo "FAIL: $*"
  failures=$((failures + 1))
}

# figure NAME from a readout's output on stdin
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

near() {
  awk -v a="$1" -v b="$2" -v tol="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= tol) }'
}
