#!/usr/bin/env bash
# Behavioural loop at N = 23.25, run with the DAC on and off, and its spur readout.
set -euo pipefail

root=${1:?usage: loop.sh PROJECT_ROOT OUTPUT_DIR}
out=${2:?usage: loop.sh PROJECT_ROOT OUTPUT_DIR}
readout=$root/build/readout/spur_readout

cd "$root"
mkdir -p "$out"

# figure NAME FILE prints the number of a "NAME = number" line
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$2"
}

declare -A spur phase cpu
for dac in 1 0; do
    log=$out/loop_dac$dac.log
    vctrl=$out/vctrl_dac$dac.txt
    rm -f "$vctrl"

    # one ngspice run at a time, its CPU time from bash's time
    TIMEFORMAT='%3U %3S'
    { time ngspice -b -D dac_en=$dac -D vctrl_file="$vctrl" bench/behavioural/loop.sp >"$log" 2>&1; } 2>"$out/time_dac$dac.txt"
    cpu[$dac]=$(awk '{ printf "%.1f", $1 + $2 }' "$out/time_dac$dac.txt")

    if grep -q '^error' "$log" || [ ! -s "$vctrl" ]; then
        echo "loop.sh: the run with dac_en = $dac failed, see $log" >&2
        exit 1
    fi
    phase[$dac]=$(figure phase_err_ps "$log")
    kv=$(figure kv_hz_per_v "$log")
    fref=$(figure fref_hz "$log")
    settle=$(figure settle_s "$log")

    "$readout" --kv "$kv" --fref "$fref" --start "$settle" "$vctrl" >"$out/spur_dac$dac.txt"
    spur[$dac]=$(figure spur_dbc "$out/spur_dac$dac.txt")
done

gain=$(awk -v on="${spur[1]}" -v off="${spur[0]}" 'BEGIN { printf "%.2f", off - on }')
{
    echo "# behavioural model, N = 23.25, swap and DWA on"
    echo "spur_on_dbc = ${spur[1]}"
    echo "spur_off_dbc = ${spur[0]}"
    echo "spur_gain_db = $gain"
    echo "phase_err_on_ps = ${phase[1]}"
    echo "phase_err_off_ps = ${phase[0]}"
    echo "cpu_on_s = ${cpu[1]}"
    echo "cpu_off_s = ${cpu[0]}"
} | tee "$out/summary.txt"

# A DAC that raises the spur means the residue is applied to the wrong edge.
if awk -v gain="$gain" 'BEGIN { exit !(gain <= 0) }'; then
    echo "loop.sh: the DAC does not lower the fractional spur" >&2
    exit 1
fi
