#!/usr/bin/env bash
# The model must stop with a non-zero exit, naming the key, on every bad parameter file.
set -u

model=${1:?usage: params.sh MIKAL_MODEL CASES_FOLDER WORKDIR}
cases=${2:?usage: params.sh MIKAL_MODEL CASES_FOLDER WORKDIR}
work=${3:?usage: params.sh MIKAL_MODEL CASES_FOLDER WORKDIR}
mkdir -p "$work"
failures=0

refuse() {
    local file=$1 key=$2 status
    "$model" --params "$cases/$file" --out "$work" step > "$work/${file%.txt}.out" 2> "$work/${file%.txt}.err"
    status=$?
    if [ "$status" -ne 0 ] && grep -q "key '$key'" "$work/${file%.txt}.err"; then
        echo "pass refuse $file: exit $status, $(head -1 "$work/${file%.txt}.err")"
    else
        echo "FAIL refuse $file: exit $status, $(head -1 "$work/${file%.txt}.err")"
        failures=$((failures + 1))
    fi
}

refuse bad_missing.txt r3
refuse bad_garbled.txt c1
refuse bad_duplicate.txt vr
refuse bad_unknown.txt vr_middle
refuse bad_band_twice.txt ring_band
refuse bad_unit_count.txt unit_dn
refuse bad_pole.txt tuning_pole
refuse bad_no_pole.txt tuning_pole
refuse bad_noise_partial.txt pump_noise

# without noise keys the file reads, and the noise case stops
if "$model" --params "$cases/params_tt_quiet.txt" --out "$work" noise > "$work/quiet.out" 2> "$work/quiet.err"; then
    echo "FAIL noise case ran without noise keys"
    failures=$((failures + 1))
elif grep -q "holds no noise figures" "$work/quiet.err"; then
    echo "pass noise case refused without noise keys"
else
    echo "FAIL noise case without noise keys: $(head -1 "$work/quiet.err")"
    failures=$((failures + 1))
fi

# a file that is not there, and a case that does not exist
if "$model" --params "$cases/no_such_file.txt" step > /dev/null 2>&1; then
    echo "FAIL missing file accepted"
    failures=$((failures + 1))
else
    echo "pass missing file refused"
fi
if "$model" --params "$cases/params_tt.txt" no_such_case > /dev/null 2>&1; then
    echo "FAIL unknown case accepted"
    failures=$((failures + 1))
else
    echo "pass unknown case refused"
fi

echo "failures = $failures"
[ "$failures" -eq 0 ]
