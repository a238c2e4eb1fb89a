#!/usr/bin/env bash
# Model parameters at this corner and sample, then the model's cases (bandwidth, spur and noise)
set -euo pipefail

. "$(dirname "$0")/../lib/common.sh"
cd "$run"

corner=${SIGNOFF_CORNER:?}
temp=${SIGNOFF_TEMP:?}
seed=${SIGNOFF_SEED:-}
model=$root/build/model/mikal_model
model_cases=(bandwidth spur noise)

# The loop bench calls this script with --params-only for its own copy of the
# parameters, which its match with the model needs.
params_only=0
[ "${1:-}" = --params-only ] && params_only=1

# Sign-off runs row relock, whose figure alone is judged at 105 C, in a folder
# named CORNER_temp_105. Its standby case is not built, so such a run has
# nothing to print and leaves the row without a figure.
case $(basename "$run") in
  "${corner}_temp_"*)
    echo "run $(basename "$run") serves row relock alone, whose standby case is not built yet: no decks run" >&2
    exit 0 ;;
esac

# Row frac_spur_gain counts the mismatch of the pump units and the two paths,
# which each run's own units and divider decks carry. The other parameter
# decks (ring tuning and pole, pump charge, trim and filter) run on the
# corner's header without mismatch, in every run.
corner_header=$header
if [ -n "$seed" ]; then
  sed -e "1c * $corner" -e 's/^\.param MC_MM_SWITCH=1$/.param MC_MM_SWITCH=0/' -e '/^\.option seed=/d' \
    "$header" > nominal_header.spice
  { grep -qx '\.param MC_MM_SWITCH=0' nominal_header.spice && ! grep -qi 'seed' nominal_header.spice; } \
    || { echo "cannot turn the mismatch of $header off" >&2; exit 1; }
  corner_header=$run/nominal_header.spice
fi
corner_models() {
  header=$corner_header models
}

half=$(calc "$vdd / 2")
fref=50e6
target=1.1625e9
nint=24
vctrl_points="0.4 0.6 0.8 0.9 1.0 1.2 1.4"
bands_low="0 4 8 12"
bands_high="17 23 31"
offsets="1e5 1e6 1e7"
kick_charge=2e-15
kick_count=30
kick_spacing=4
ref_pn=-150

# The kit and blocks without KLU, which breaks .noise
plain_models() {
  models | grep -v '^\.options'
}

# Decks with the bias and the op-amps skip the plain Newton start of the
# operating point. In some mismatch samples its first iterations run an
# expression of the kit's models out of range before gmin stepping finds the
# point, and ngspice prints that as an error.
op_start=".options noopiter"

# A measure that fails prints a line and keeps going, so look for it
measured() {
  local log
  for log in "$@"; do
    if grep -q 'failed!' "${log%.sp}.log"; then
      grep 'failed!' "${log%.sp}.log" | head -3 >&2
      echo "a measure failed in ${log%.sp}.log" >&2
      exit 1
    fi
  done
}

# band code $1 on the sources vb0..vb4
band_code() {
  local bit
  for bit in 0 1 2 3 4; do
    echo "alter vb$bit dc = $(( ($1 >> bit) & 1 ? 1 : 0 )) * $vdd"
  done
}

# Ring as the loop loads it. The divider and retimer clock pins are a
# capacitor here: with both blocks in reset they cost ten times the ring's own
# time steps and move its frequency by under 0.1%.
ring_supplies() {
  cat <<EOF
vdd vdd 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vpark parksrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpark parksrc park 2k
EOF
}

# one ring, its nodes and instances named with suffix $1, tuned from node $2
ring_instance() {
  local name=${1:-} control=${2:-vctrl}
  cat <<EOF
xvco$name $control b0 b1 b2 b3 b4 park ring$name vdd 0 vco
xout$name ring$name vdd clkout$name vdd 0 outbuf
cw_ring$name ring$name 0 12f
cpins$name ring$name 0 14f
cload$name clkout$name 0 0.5p
EOF
}

ring_circuit() {
  ring_supplies
  ring_instance
}

# Ring tuning: a transient from the operating point for each Vctrl point, and
# the frequency over five periods after 4 ns. Each point sets the step and
# length of the next, faster one, so every point gets about 50 steps a period.
tune_deck() {
  local band point
  cat <<EOF
* ring frequency against band and Vctrl
$(corner_models)
vctrl vctrl 0 0.4
$(ring_circuit)
.control
save v(ring)
let tstep = 20p
let tstop = 18n
EOF
  for band in "$@"; do
    band_code "$band"
    echo "let const.tstep = 20p"
    echo "let const.tstop = 18n"
    for point in $vctrl_points; do
      cat <<EOF
setplot const
alter vctrl dc = $point
tran \$&tstep \$&tstop
meas tran ta when v(ring)=$half rise=1 td=4n
meas tran tb when v(ring)=$half rise=6 td=4n
let f = 5 / (tb - ta)
echo "tune $band $point \$&f"
let const.tstep = (tb - ta) / 250
let const.tstop = 4n + 1.4 * (tb - ta)
EOF
    done
  done
  printf '%s\n' .endc .end
}
tune_deck $bands_low > tune_low.sp
tune_deck $bands_high > tune_high.sp

# One pump unit on its own, for the decks that need a unit's currents or noise
# apart from the other fifteen. Its port list is written here only.
pump_unit() {
  local name=$1 upa=$2 upa_b=$3 dna=$4 dna_b=$5 out=$6 dump=$7 vbn=$8 vbp=$9
  echo "$name $upa $upa_b $dna $dna_b 0 vdd 0 vdd 0 vdd 0 $out $dump $vbn $vbp vcn vcp vdd 0 cp_unit"
}

# the cascode levels that every unit of a deck shares, as cp_dac makes them
pump_levels() {
  echo "xlevels vbn vbp vcn vcp vdd 0 cp_dac_levels"
}

# Unit currents: sixteen single units at trim 16, each into its own ammeter at
# mid-supply, all on path A with static levels, first sinking (up) and then
# sourcing (dn). Each instance draws its own mismatch sample.
units_deck() {
  local unit
  cat <<EOF
* unit currents up and down, one ammeter a unit
$(models)
$op_start
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vupa upa 0 {vdd}
vupa_b upa_b 0 0
vdna dna 0 0
vdna_b dna_b 0 {vdd}
xbias vdd 0 0 0 0 0 0 vdd vbn vbp ibop ibdump vr vdd 0 bias
$(pump_levels)
xmload_op ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload_dump ibdump ibdump 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vbn vbn 0 15f
cw_vbp vbp 0 15f
EOF
  for ((unit = 0; unit < 16; unit++)); do
    pump_unit "xu$unit" upa upa_b dna dna_b "out$unit" mid vbn vbp
    echo "vout$unit out$unit 0 {vdd/2}"
  done
  cat <<EOF
.control
let unit_up = vector(16)
let unit_dn = vector(16)
op
$(for ((unit = 0; unit < 16; unit++)); do echo "let const.unit_up[$unit] = -i(vout$unit)"; done)
alter vupa dc = 0
alter vupa_b dc = $vdd
alter vdna dc = $vdd
alter vdna_b dc = 0
op
$(for ((unit = 0; unit < 16; unit++)); do echo "let const.unit_dn[$unit] = i(vout$unit)"; done)
setplot const
echo "param unit_up \$&unit_up"
echo "param unit_dn \$&unit_dn"
.endc
.end
EOF
}
units_deck > units.sp

# Pump charge: the sixteen units of cp_dac at trim 16 into the loop filter,
# through an ammeter before icp, with the dump on the filter's follower. The
# detectors give one zero-offset pulse pair (their reset overlap), then a pair
# whose reference leads by the gain offset and one whose reference lags by it.
# The charge between the last two, over the units' DC currents, is the pump's
# charge gain into the filter, and their mean the offset charge. The first
# pair's own charge carries the filter's and the cascode levels' start from
# reset (-41 against -2.5 fC at tt), so it is printed but not used. The
# charge moves within about 2 ns of each pulse edge and needs short steps
# there (a fixed 40 ps step reads the gain 5% off at tt). A tight truncation
# error (trtol=1) gives those steps, and between the pulses the step may grow
# to 250 ps, which takes 40% fewer points than a fixed 20 ps step.
gain_offset=200e-12
pump_deck() {
  local ref pha phb
  ref="0 {vdd} $(pulse 6e-9 10e-9) $(pulse 20e-9 4e-9) $(pulse "30e-9 + $gain_offset" 4e-9)"
  pha="0 {vdd} $(pulse 6e-9 2e-9) $(pulse "20e-9 + $gain_offset" 2e-9) $(pulse 30e-9 2e-9)"
  phb="0 {vdd} $(pulse 6.86e-9 2e-9) $(pulse "20.86e-9 + $gain_offset" 2e-9) $(pulse 30.86e-9 2e-9)"
  cat <<EOF
* pump units, detector overlap, offset charge and charge gain into the loop filter
$(corner_models)
$op_start
.options trtol=1
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vupb upb 0 0
vupb_b upb_b 0 {vdd}
vdnb dnb 0 0
vdnb_b dnb_b 0 {vdd}
vsel sel 0 0
vmute mute 0 0
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
vfrst frstsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rfrst frstsrc frst 2k
vref refsrc 0 pwl($ref)
vpha phasrc 0 pwl($pha)
vphb phbsrc 0 pwl($phb)
.subckt bench_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inv
xiref refsrc ref vddb 0 bench_inv
xipha phasrc pha vddb 0 bench_inv
xiphb phbsrc phb vddb 0 bench_inv
cw_ref ref 0 15f
cw_pha pha 0 4f
cw_phb phb 0 4f
xbias vdd 0 0 0 0 0 0 vdd vbn vbp ibop ibdump vr vdd 0 bias
xpfd ref pha phb rst upa upa_b dna dna_b upx upx_b dnx dnx_b late vdd 0 pfd
xdac upa upa_b dna dna_b upb upb_b dnb dnb_b
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ mute pump dump vbn vbp vdd 0 cp_dac
vamm pump icp 0
xflt icp vr frst 0 0 vctrl dump ibop ibdump vdd 0 loop_filter
* routes as in mikal_analog
cw_upa upa 0 15f
cw_upa_b upa_b 0 15f
cw_dna dna 0 15f
cw_dna_b dna_b 0 15f
cw_upx upx 0 15f
cw_upx_b upx_b 0 15f
cw_dnx dnx 0 15f
cw_dnx_b dnx_b 0 15f
cw_icp icp 0 10f
cw_dump dump 0 10f
cw_vctrl vctrl 0 8f
cw_vr vr 0 8f
cw_vbn vbn 0 15f
cw_vbp vbp 0 15f
cw_ibop ibop 0 5f
cw_ibdump ibdump 0 5f
.control
save v(upa) v(dna) v(vr) i(vamm)
tran 5p 39n 0 250p
meas tran vr_dc find v(vr) at=1n
echo "param vr \$&vr_dc"
meas tran up_on when v(upa)=$half rise=1 td=5n
meas tran dn_on when v(dna)=$half rise=1 td=5n
meas tran up_off when v(upa)=$half fall=1 td=5n
meas tran dn_off when v(dna)=$half fall=1 td=5n
let overlap = min(up_off, dn_off) - max(up_on, dn_on)
echo "param detector_overlap \$&overlap"
meas tran q integ i(vamm) from=5n to=15n
meas tran lead integ i(vamm) from=19n to=29n
meas tran lag integ i(vamm) from=29n to=39n
let charge = -q
let charge_lead = -lead
let charge_lag = -lag
echo "param first_pair_charge \$&charge"
echo "param charge_lead \$&charge_lead"
echo "param charge_lag \$&charge_lag"
.endc
.end
EOF
}

# inverted source of one pulse from $1 (an expression in seconds), $2 long
pulse() {
  local start
  start=$(calc "$1")
  echo "$start {vdd} $(calc "$start + 40e-12") 0 $(calc "$start + $2") 0 $(calc "$start + $2 + 40e-12") {vdd}"
}

pump_deck > pump.sp

trim_deck() {
  cat <<EOF
* unit current against trim code, and the Vr taps
$(corner_models)
$op_start
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
xmload_op ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload_dump ibdump ibdump 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsel0 vrsel0 0 0
vsel1 vrsel1 0 0
xbias vdd vrsel0 vrsel1 t0 t1 t2 t3 t4 vbn vbp ibop ibdump vr vdd 0 bias
$(pump_levels)
$(pump_unit xup vdd 0 0 vdd oup mid vbn vbp)
$(pump_unit xdn 0 vdd vdd 0 odn mid vbn vbp)
vup_out oup 0 {vdd/2}
vdn_out odn 0 {vdd/2}
.control
let trim = vector(32)
let code = 0
repeat 32
  alter vt0 dc = $vdd * (const.code - 2 * floor(const.code / 2))
  alter vt1 dc = $vdd * (floor(const.code / 2) - 2 * floor(const.code / 4))
  alter vt2 dc = $vdd * (floor(const.code / 4) - 2 * floor(const.code / 8))
  alter vt3 dc = $vdd * (floor(const.code / 8) - 2 * floor(const.code / 16))
  alter vt4 dc = $vdd * floor(const.code / 16)
  op
  let const.trim[const.code] = (i(vdn_out) - i(vup_out)) / 2
  let const.code = const.code + 1
end
alter vsel0 dc = $vdd
op
let tap = v(vr)
echo "param vr_low \$&tap"
alter vsel0 dc = 0
alter vsel1 dc = $vdd
op
let tap = v(vr)
echo "param vr_high \$&tap"
setplot const
echo "param unit_trim \$&trim"
.endc
.end
EOF
}
trim_deck > trim.sp

# Filter and op-amp. The filter's own resistors and capacitors are measured
# as kit devices of the same size at this corner. One op-amp, loaded by copies
# of them, gives the loaded GBW (open loop, DC feedback through a large
# inductor), and another, at a gain of two about Vr, the slew rate and swing.
filter_parts() {
  # $1 prefix for the nodes of the copy; the summing node is an AC ground
  awk -v p="$1" '
    function node(n) { return (n == "sum" || n == "vss") ? "0" : p n }
    $1 ~ /^x(r1|r3)$/ { print $1 p, node($2), node($3), "0", $5, $6, $7; next }
    $1 ~ /^x(c1|c2|c3)$/ { line = $1 p " " node($2) " " node($3)
      for (i = 4; i <= NF && $i != "$"; i++) line = line " " $i
      print line }' "$root/ip/loop_filter.sp"
}

filter_deck() {
  local part
  cat <<EOF
* filter parts, loaded op-amp GBW, slew rate and swing
$(corner_models)
$op_start
vdd vdd 0 {vdd}
vvr vr 0 {vdd/2}
xbias vdd 0 0 0 0 0 0 vdd vbn vbp ibop ibdump vbias_r vdd 0 bias
EOF
  # kit parts: 0.1 V across each resistor, 1 V AC across each capacitor
  for part in r1 r3; do
    awk -v n="$part" '$1 == "x" n { print "xk" n, "k" n, "0 0", $5, $6, $7 }' "$root/ip/loop_filter.sp"
    echo "vk$part k$part 0 0.1"
  done
  for part in c1 c2 c3; do
    awk -v n="$part" '$1 == "x" n { line = "xk" n " k" n " 0"
      for (i = 4; i <= NF && $i != "$"; i++) line = line " " $i
      print line }' "$root/ip/loop_filter.sp"
    echo "vk$part k$part 0 dc 0 ac 1"
  done
  cat <<EOF
* open loop, Vr plus AC on inp, DC feedback on inn
vinp inpa 0 dc {vdd/2} ac 1
xamp_ac inpa inna 0 aout ibop vdd 0 opamp
lfb aout inna 1k
cfb inna 0 1
$(filter_parts a)
* gain of two about Vr for slew and swing
vstep inps 0 pwl(0 0.75 10n 0.75 10.02n 1.05 60n 1.05 60.02n 0.75 110n 0.75 110.02n 1.4 160n 1.4 160.02n 0.4 210n 0.4)
xamp_tr inps inns 0 sout ibdump vdd 0 opamp
rfb sout inns 100k
rref inns vr 100k
$(filter_parts s)
.control
op
let rr1 = 0.1 / abs(i(vkr1))
let rr3 = 0.1 / abs(i(vkr3))
echo "param r1 \$&rr1"
echo "param r3 \$&rr3"
ac lin 1 1e6 1e6
let cc1 = abs(imag(i(vkc1))) / (2 * pi * 1e6)
let cc2 = abs(imag(i(vkc2))) / (2 * pi * 1e6)
let cc3 = abs(imag(i(vkc3))) / (2 * pi * 1e6)
echo "param c1 \$&cc1"
echo "param c2 \$&cc2"
echo "param c3 \$&cc3"
ac dec 40 1e6 2e9
let gain = mag(v(aout))
meas ac gbw when gain=1 fall=1
echo "param opamp_gbw \$&gbw"
tran 100p 210n
let lo = 2 * 0.75 - $half
let hi = 2 * 1.05 - $half
let v20 = lo + 0.2 * (hi - lo)
let v80 = lo + 0.8 * (hi - lo)
meas tran rise20 when v(sout)=\$&v20 rise=1 td=10n
meas tran rise80 when v(sout)=\$&v80 rise=1 td=10n
meas tran fall80 when v(sout)=\$&v80 fall=1 td=60n
meas tran fall20 when v(sout)=\$&v20 fall=1 td=60n
meas tran top avg v(sout) from=150n to=160n
meas tran bottom avg v(sout) from=200n to=210n
let slew = 0.6 * (hi - lo) / max(rise80 - rise20, fall20 - fall80)
echo "param opamp_slew \$&slew"
echo "param vctrl_max \$&top"
echo "param vctrl_min \$&bottom"
.endc
.end
EOF
}
filter_deck > filter.sp

# Pump, bias and op-amp noise. One unit on, on the real bias and on ideal
# gate sources at the same voltages: the second is the unit's own noise, the
# difference what the bias adds. The op-amp's noise is referred to its Vr
# input with the filter around it and the pump side open.
noise_deck() {
  cat <<EOF
* pump, bias and op-amp noise
$(plain_models)
$op_start
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vvr vr 0 dc {vdd/2} ac 1
xbias vdd 0 0 0 0 0 0 vdd vbn vbp ibop ibdump vbias_r vdd 0 bias
$(pump_levels)
vgn gn 0 0
vgp gp 0 0
$(pump_unit xup vdd 0 0 vdd oup mid vbn vbp)
$(pump_unit xdn 0 vdd vdd 0 odn mid vbn vbp)
$(pump_unit xup_dev vdd 0 0 vdd oupd mid gn gp)
$(pump_unit xdn_dev 0 vdd vdd 0 odnd mid gn gp)
vup oup 0 {vdd/2}
vdn odn 0 {vdd/2}
vupd oupd 0 {vdd/2}
vdnd odnd 0 {vdd/2}
hup nup 0 vup 1
hdn ndn 0 vdn 1
hupd nupd 0 vupd 1
hdnd ndnd 0 vdnd 1
xflt icp vr 0 0 0 vctrl fdump ibop ibdump vdd 0 loop_filter
* DC feedback for the operating point only, open at the offsets
lfb vctrl icp 1k
.control
op
alter vgn dc = v(vbn)
alter vgp dc = v(vbp)
EOF
  local output
  for output in nup ndn nupd ndnd; do
    cat <<EOF
noise v($output) vvr dec 1 1e5 1e9
setplot previous
echo "noise $output \$&onoise_spectrum"
EOF
  done
  cat <<EOF
noise v(vctrl) vvr dec 1 1e5 1e9
setplot previous
echo "noise opamp \$&inoise_spectrum"
.endc
.end
EOF
}
noise_deck > noise.sp

# Run kinds. A mismatch sample serves row frac_spur_gain alone, and the loop
# bench takes the parameters only, so neither runs the ring and pump noise
# decks. Sign-off judges row jitter on the run of each corner without a
# sample.
noise_run=0
if ((params_only == 0)) && [ -z "$seed" ]; then
  noise_run=1
fi
if ((params_only == 0)) && [ -n "$seed" ]; then
  model_cases=(spur)
fi

spice_each tune_low.sp tune_high.sp
measured tune_low.sp tune_high.sp

# the table, and the band and Vctrl nearest the target. Period is affine in
# the band capacitance, so bands between the measured ones are interpolated
# in period, as the model does.
awk '$1 == "tune" { print $2, $3, $4 }' tune_low.log tune_high.log > tune.txt
awk -v n="$(( $(wc -w <<< "$bands_low $bands_high") * 7 ))" '
  $3 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || $3 < 1e8 { bad = 1 }
  END { exit (bad || NR != n) }' tune.txt || { echo "ring tuning table incomplete: tune.txt" >&2; exit 1; }

awk -v target="$target" -v points="$vctrl_points" '
  BEGIN { np = split(points, vp, " ") }
  { if (!($1 in seen)) { seen[$1] = 1; band[++nb] = $1 }
    j = 0; for (k = 1; k <= np; k++) if (vp[k] + 0 == $2 + 0) j = k
    period[$1, j] = 1 / $3 }
  END {
    best = -1
    for (code = 0; code <= 31; code++) {
      for (i = 1; i < nb && band[i + 1] < code; i++);
      lo = band[i]; hi = band[i + 1]; if (code <= lo) hi = lo
      for (k = 1; k <= np; k++) {
        w = (hi == lo) ? 0 : (code - lo) / (hi - lo)
        f[k] = 1 / (period[lo, k] + w * (period[hi, k] - period[lo, k]))
      }
      for (k = 1; k < np; k++) if (f[k] <= target && f[k + 1] > target) {
        v = vp[k] + (target - f[k]) * (vp[k + 1] - vp[k]) / (f[k + 1] - f[k])
        d = v - 0.9; if (d < 0) d = -d
        if (best < 0 || d < best) { best = d; pick = code; vsel = v; kv = (f[k + 1] - f[k]) / (vp[k + 1] - vp[k]) }
      }
    }
    if (best < 0) exit 1
    printf "%d %.4f %.6g\n", pick, vsel, kv
  }' tune.txt > choice.txt || { echo "no band reaches $target Hz within the Vctrl points" >&2; exit 1; }
read -r band vsel kv < choice.txt
period=$(calc "1 / $target")

# Tuning pole: two rings at the chosen band, one held at the chosen Vctrl and
# one stepped up by pole_step at pole_start. The second's extra phase settles
# to a line that crosses zero one tuning delay after the step, and the pole
# is taken as 1/(2 pi delay), which gives the loop the same phase well below
# it. The step first slows the ring for about 2 ns (it couples into the bias
# nodes), and that dip counts in the delay. In a mismatch sample the two rings
# differ, so the line that the difference follows before the step is taken
# out first. Both rings drift alike after park, so the difference leaves the
# drift out too. The held ring's mean period places the kicks below.
pole_step=0.03
pole_start=16e-9
pole_stop=64e-9
pole_fit=25e-9
pole_deck() {
  cat <<EOF
* ring tuning pole from a Vctrl step
$(corner_models)
$(ring_supplies)
vheld held 0 $vsel
vstepped stepped 0 pwl(0 $vsel $pole_start $vsel $(calc "$pole_start + 20e-12") $(calc "$vsel + $pole_step"))
$(ring_instance _held held)
$(ring_instance _stepped stepped)
.control
$(band_code "$band")
save v(ring_held) v(ring_stepped)
tran $(calc "$period / 50") $pole_stop
wrdata pole.txt v(ring_held) v(ring_stepped)
.endc
.end
EOF
}
pole_deck > pole.sp

# Divider and retimer at N = 24 on the ring at the chosen band. swap flips
# on the falling edge of (pha OR phb), as in the loop, so the pairs alternate.
# The divider leaves reset at 7 ns, once the ring has settled, because the
# path error reads several picoseconds off while the period still moves.
divider_deck() {
  cat <<EOF
* divider and retimer delays, swap alternating
$(models)
vctrl vctrl 0 $vsel
$(ring_circuit | grep -v '^cpins')
vrst rstsrc 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
rrst rstsrc rst 2k
xdiv ring 0 0 0 vdd rst div vdd 0 divider
xret ring div swap rst pha phb vdd 0 retimer
cw_div div 0 5f
cpha pha 0 20f
cphb phb 0 20f
aph [pha phb vdd] [pha_d phb_d one] to_logic
anor [pha_d phb_d] loop_clock nor
atff one loop_clock NULL NULL swap_d swap_n toggle
aswap [swap_d] [swap_l] from_logic
rswap swap_l swap 2k
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model nor d_nor(rise_delay=10p fall_delay=10p input_load=1f)
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.control
$(band_code "$band")
save v(ring) v(div) v(pha) v(phb)
tran $(calc "$period / 30") $(calc "9e-9 + (2 * $nint + 8) * $period")
wrdata divider.txt v(ring) v(div) v(pha) v(phb)
.endc
.end
EOF
}
divider_deck > divider.sp

spice_each pole.sp pump.sp trim.sp filter.sp
measured pole.sp pump.sp trim.sp filter.sp

# rising crossings of column $1 of a wrdata file
edges() {
  awk -v c="$1" -v th="$half" '
    { t = $1; v = $c
      if (NR > 1 && pv < th && v >= th) printf "%.15g\n", pt + (th - pv) * (t - pt) / (v - pv)
      pt = t; pv = v }' "$2"
}

# the values of one item a deck printed, checked for count and form
values() {
  local name=$1 count=$2 log=$3 line
  line=$(awk -v name="$name" '{ gsub(/"/, "") } $1 == "param" && $2 == name { $1 = $2 = ""; v = $0 } END { print v }' "$log")
  awk -v n="$count" '{ for (i = 1; i <= NF; i++) if ($i !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1; exit NF != n }' <<< "$line" \
    || { echo "no $name ($count numbers) in $log" >&2; exit 1; }
  [[ ${4:-} != positive ]] || awk '{ for (i = 1; i <= NF; i++) if ($i <= 0) exit 1 }' <<< "$line" \
    || { echo "$name in $log is not positive: $line" >&2; exit 1; }
  echo $line
}

# a spectrum a noise run printed, as A^2/Hz or V^2/Hz at 1e5 .. 1e9
spectrum() {
  local line
  line=$(awk -v name="$1" '{ gsub(/"/, "") } $1 == "noise" && $2 == name { $1 = $2 = ""; v = $0 } END { print v }' "$2")
  awk '{ for (i = 1; i <= NF; i++) if ($i !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) exit 1; exit NF != 5 }' <<< "$line" \
    || { echo "no noise spectrum $1 in $2" >&2; exit 1; }
  awk '{ for (i = 1; i <= NF; i++) printf "%.6g ", $i * $i; print "" }' <<< "$line"
}

# pole and the held ring's period, from the phase of each ring (edge count
# and the fraction of the period in progress) sampled every 0.1 ns
edges 2 pole.txt > held.edges
edges 4 pole.txt > stepped.edges
read -r tuning_pole ring_period_kick step_gain < <(awk -v start="$pole_start" -v fit="$pole_fit" -v stop="$pole_stop" -v dv="$pole_step" '
  FILENAME == "held.edges" { h[++nh] = $1; next }
  { s[++ns] = $1 }
  function phase(e, n, t,   j) {
    for (j = 1; j < n && e[j + 1] <= t; j++);
    if (j >= n || e[j] > t) return -1e9
    return j + (t - e[j]) / (e[j + 1] - e[j])
  }
  END {
    for (t = 5e-9; t <= start + 1e-12; t += 1e-10) {
      d = phase(s, ns, t) - phase(h, nh, t)
      nb++; bx += t; by += d; bxx += t * t; bxy += t * d
    }
    drift = (nb * bxy - bx * by) / (nb * bxx - bx * bx)
    offset = (by - drift * bx) / nb
    for (t = start + fit; t <= stop - 1e-9; t += 1e-10) {
      d = phase(s, ns, t) - phase(h, nh, t) - offset - drift * t
      n++; sx += t; sy += d; sxx += t * t; sxy += t * d
    }
    slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
    delay = (sx * slope - sy) / (n * slope) - start
    for (j = 1; j <= nh && h[j] < 8e-9; j++);
    if (slope <= 0 || delay <= 0 || delay > fit / 2.5 || nh - j < 20) {
      printf "tuning step gives %.4g Hz and a delay of %.4g s\n", slope, delay > "/dev/stderr"; exit 1
    }
    printf "%.5g %.9g %.5g\n", 1 / (6.283185307 * delay), (h[nh] - h[j]) / (nh - j), slope / dv
  }' held.edges stepped.edges)
[[ -n ${step_gain:-} ]] || { echo "no tuning pole from pole.txt" >&2; exit 1; }

# Impulse sensitivity: charge kicks on one stage node, placed on the held
# ring's measured period so that they step through its cycle, each read from
# the shift of node b's edges two periods on. A period off by e walks the
# kicks by kick_count * kick_spacing * e of a cycle, so the coverage of the
# cycle is checked on the kicked ring's own edges afterwards.
kicks=$root/build/readout/kicks
kick_deck() {
  local wave
  wave=$(awk -v q="$kick_charge" -v w=10e-12 '
    BEGIN { printf "0 0" } { printf " %.6e 0 %.6e %.6e %.6e 0", $1 - w, $1, q / w, $1 + w }' kicks.txt)
  cat <<EOF
* ring impulse sensitivity from charge kicks on node a
$(models)
vctrl vctrl 0 $vsel
$(ring_circuit)
ikick 0 xvco.a pwl($wave)
.control
$(band_code "$band")
save v(xvco.a) v(xvco.b)
tran $(calc "$ring_period_kick / 75") $(calc "8e-9 + ($kick_count * $kick_spacing + 4) * $ring_period_kick")
wrdata kick.txt v(xvco.a) v(xvco.b)
.endc
.end
EOF
}
if ((noise_run)); then
  [ -x "$kicks" ] || { echo "missing $kicks: run make all first" >&2; exit 1; }
  "$kicks" place --start 8e-9 --period "$ring_period_kick" --count "$kick_count" --spacing "$kick_spacing" > kicks.txt
  kick_deck > kick.sp
  spice_each divider.sp kick.sp
  measured divider.sp kick.sp
  spice_each units.sp noise.sp
  measured units.sp noise.sp
else
  spice_each divider.sp units.sp
  measured divider.sp units.sp
fi

# divider and retimer figures, from each divider edge: the last ring edge
# before it, the first pha and phb edges after it
edges 2 divider.txt > ring.edges
edges 4 divider.txt > div.edges
edges 6 divider.txt > pha.edges
edges 8 divider.txt > phb.edges
read -r div_delay latency skew0 skew1 count0 count1 ring_period < <(awk '
  FILENAME ~ /^ring/ { r[++nr] = $1 } FILENAME ~ /^div/ { d[++nd] = $1 }
  FILENAME ~ /^pha/ { a[++na] = $1 } FILENAME ~ /^phb/ { b[++nb] = $1 }
  END {
    for (k = 1; k <= nd; k++) {
      for (i = 1; i < nr && r[i + 1] < d[k]; i++);
      if (d[k] < 7e-9 || i < 3 || i + 1 > nr) continue
      period = (r[i] - r[i - 2]) / 2
      for (j = 1; j <= na && a[j] < d[k]; j++);
      for (l = 1; l <= nb && b[l] < d[k]; l++);
      if (j > na || l > nb) continue
      delay += d[k] - r[i]
      if (a[j] < b[l]) { lat += (a[j] - d[k]) / period; s0 += b[l] - a[j] - period; n0++ }
      else { lat += (b[l] - d[k]) / period; s1 += a[j] - b[l] - period; n1++ }
      n++
    }
    for (i = 1; i < nr && r[i] < 7e-9; i++);
    p = (r[nr] - r[i]) / (nr - i)
    if (n0 && n1) printf "%.6g %.6g %.6g %.6g %d %d %.6g\n", delay / n, lat / n, s0 / n0, s1 / n1, n0, n1, p
  }' ring.edges div.edges pha.edges phb.edges)
[[ -n ${count1:-} ]] || { echo "divider.txt has no divider edge with both swap states" >&2; exit 1; }
path_skew=$(calc "($skew0 - $skew1) / 2")
e1_error=$(calc "($skew0 + $skew1) / 2")
f_loaded=$(calc "1 / $ring_period")
table_error=$(calc "($f_loaded / $target - 1) * 100")

# Ring phase noise from the kicks and the stage noise. h is the edge shift per
# unit charge. Starver noise counts on the edges its side drives: the nfet
# side while node a falls, the pfet side while it rises. Device noise is
# independent in the three stages and on the two sides, so it adds in power.
# Bias noise is common to every starver; the stage currents are weighted by
# their windowed h into one output (mix), so that parts shared by the two
# sides add in amplitude and the rest in power, and that output is referred
# to Vctrl and through the tuning table's Kv, not through h itself.
if ((noise_run)); then
  edges 4 kick.txt > kick_b.edges
  "$kicks" cover --kicks kicks.txt --edges kick_b.edges > coverage.txt \
    || { cat coverage.txt >&2; echo "the kicks do not cover the ring's cycle" >&2; exit 1; }
  kick_coverage=$(figure kick_coverage coverage.txt)
  awk -v q="$kick_charge" -v c=2 '
    FILENAME == "kicks.txt" { kick[++nk] = $1; next }
    FILENAME == "kick_b.edges" { e[++ne] = $1; next }
    { t[++ns] = $1; v[ns] = $c }
    END {
      for (k = 1; k <= nk; k++) {
        for (j = 1; j < ne && e[j + 1] < kick[k]; j++);
        if (j + 4 > ne) { print "kick " k " has no edges after it" > "/dev/stderr"; exit 1 }
        period = (e[j + 4] - e[j + 2]) / 2
        shift = (e[j + 2] - e[j]) - 2 * period
        s = slope(kick[k] - 30e-12, kick[k] - 10e-12)
        printf "%.5f %.6g %.6g\n", (kick[k] - e[j]) / period, shift / q, s
      }
    }
    function at(x,   i) { for (i = 2; i < ns && t[i] < x; i++); return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1]) }
    function slope(x1, x2) { return (at(x2) - at(x1)) / (x2 - x1) }
    ' kicks.txt kick_b.edges kick.txt > isf.txt
  read -r dcn rmsn dcp rmsp < <(awk '
    { h[++n] = $2; s[n] = $3; if ($3 > smax) smax = $3; if (-$3 > smax) smax = -$3 }
    END {
      for (k = 1; k <= n; k++) {
        if (s[k] < -0.2 * smax) { dcn += h[k] / n; rmsn += h[k] * h[k] / n; fall++ }
        if (s[k] > 0.2 * smax) { dcp += h[k] / n; rmsp += h[k] * h[k] / n; rise++ }
      }
      if (fall < 3 || rise < 3) { printf "%d falling and %d rising kicks in isf.txt\n", fall, rise > "/dev/stderr"; exit 1 }
      printf "%.6g %.6g %.6g %.6g\n", dcn, rmsn, dcp, rmsp
    }' isf.txt)
  [[ -n ${rmsp:-} ]] || { echo "no impulse sensitivity from isf.txt" >&2; exit 1; }
fi

# Ring noise sources: a stage with its switch on and its output held at
# mid-supply, on the parked ring's own bias and on ideal sources at the same
# voltages. v(sf) is minus the nfet side's current, v(sr) the pfet side's.
ring_noise_deck() {
  local output
  cat <<EOF
* ring stage noise at the switching bias point
$(plain_models)
vdd vdd 0 {vdd}
vctrl vctrl 0 dc $vsel ac 1
xvco vctrl 0 0 0 0 0 vdd ring vdd 0 vco
vbn gn 0 0
vbp gp 0 0
xfall vdd nf xvco.vbp xvco.vbn 0 vdd 0 vco_stage
xrise 0 nr xvco.vbp xvco.vbn 0 vdd 0 vco_stage
xfall_dev vdd nfd gp gn 0 vdd 0 vco_stage
xrise_dev 0 nrd gp gn 0 vdd 0 vco_stage
vnf nf 0 {vdd/2}
vnr nr 0 {vdd/2}
vnfd nfd 0 {vdd/2}
vnrd nrd 0 {vdd/2}
hnf sf 0 vnf 1
hnr sr 0 vnr 1
hnfd sfd 0 vnfd 1
hnrd srd 0 vnrd 1
* sensitivity-weighted sum of the two sides
emix_fall mix mix_rise sf 0 $dcn
emix_rise mix_rise 0 sr 0 $dcp
.control
op
let stage = abs(i(vnf))
echo "param stage_current \$&stage"
alter vbn dc = v(xvco.vbn)
alter vbp dc = v(xvco.vbp)
EOF
  for output in sf sr sfd srd; do
    cat <<EOF
noise v($output) vctrl dec 1 1e5 1e9
setplot previous
echo "noise $output \$&onoise_spectrum"
EOF
  done
  cat <<EOF
noise v(mix) vctrl dec 1 1e5 1e9
setplot previous
echo "noise mix \$&onoise_spectrum"
echo "noise mix_input \$&inoise_spectrum"
.endc
.end
EOF
}

if ((noise_run)); then
  ring_noise_deck > ring_noise.sp
  spice ring_noise.sp
  measured ring_noise.sp

  # A renamed ring node would leave the replica floating without an error
  stage_current=$(values stage_current 1 ring_noise.log positive)
  awk -v i="$stage_current" 'BEGIN { exit !(i > 1e-5) }' \
    || { echo "the replica stage carries $stage_current A: is it on the ring's bias?" >&2; exit 1; }
  spectrum sfd ring_noise.log > ring_fall_dev.noise
  spectrum srd ring_noise.log > ring_rise_dev.noise
  spectrum mix ring_noise.log > ring_mix.noise
  spectrum mix_input ring_noise.log > ring_mix_input.noise

  # one line an offset: offset, total, device and bias parts (dBc/Hz), and the
  # Kv that h implies
  awk -v f0="$target" -v kv="$kv" -v offsets="$offsets" -v dcn="$dcn" -v rmsn="$rmsn" -v dcp="$dcp" -v rmsp="$rmsp" '
    { for (i = 1; i <= 5; i++) spec[FILENAME, i] = $i }
    END {
      wn = floor_of("ring_fall_dev.noise"); wp = floor_of("ring_rise_dev.noise")
      m = split(offsets, off, " ")
      for (i = 1; i <= m; i++) {
        p = int(log(off[i]) / log(10) + 0.5) - 4
        fln = spec["ring_fall_dev.noise", p] - wn; flp = spec["ring_rise_dev.noise", p] - wp
        device = (f0 / off[i]) ^ 2 * 3 * (dcn * dcn * fln + rmsn * wn + dcp * dcp * flp + rmsp * wp)
        mix = spec["ring_mix.noise", p]
        shared = mix - dcn * dcn * spec["ring_fall_dev.noise", p] - dcp * dcp * spec["ring_rise_dev.noise", p]
        if (shared < 0) shared = 0
        gain2 = mix / spec["ring_mix_input.noise", p]
        bias = kv * kv * shared / gain2 / off[i] ^ 2
        printf "%s %.2f %.2f %.2f %.6g\n", off[i], db(device + bias), db(device), db(bias), 3 * f0 * sqrt(gain2)
      }
    }
    function db(sphi) { return sphi > 0 ? 10 * log(sphi / 2) / log(10) : -400 }
    function floor_of(name,   i, lo) { lo = spec[name, 1]; for (i = 2; i <= 5; i++) if (spec[name, i] < lo) lo = spec[name, i]; return lo }
    ' ring_fall_dev.noise ring_rise_dev.noise ring_mix.noise ring_mix_input.noise > ring_pn.txt
  [ "$(wc -l < ring_pn.txt)" = 3 ] || { echo "ring phase noise incomplete: ring_pn.txt" >&2; exit 1; }
  kv_isf=$(awk '$1 == 1e6 { print $5 }' ring_pn.txt)

  # pump, bias and op-amp noise at the summing node. Each unit is on for about
  # the detector overlap in a reference period (duty d). Averaged over the
  # period, white noise scales with d and slow noise with d squared. Bias
  # noise is slow and common to the sixteen units.
  overlap=$(values detector_overlap 1 pump.log positive)
  spectrum nup noise.log > pump_up.noise
  spectrum ndn noise.log > pump_dn.noise
  spectrum nupd noise.log > pump_up_dev.noise
  spectrum ndnd noise.log > pump_dn_dev.noise
  spectrum opamp noise.log > opamp.noise
  read -r pump_noise bias_noise < <(awk -v d="$(calc "$overlap * $fref")" '
    { for (i = 1; i <= 5; i++) spec[FILENAME, i] = $i }
    END {
      wu = floor_of("pump_up_dev.noise"); wd = floor_of("pump_dn_dev.noise")
      for (p = 1; p <= 3; p++) {
        pump = 16 * (d * (wu + wd) + d * d * (spec["pump_up_dev.noise", p] - wu + spec["pump_dn_dev.noise", p] - wd))
        bu = spec["pump_up.noise", p] - spec["pump_up_dev.noise", p]; if (bu < 0) bu = 0
        bd = spec["pump_dn.noise", p] - spec["pump_dn_dev.noise", p]; if (bd < 0) bd = 0
        pumps = pumps sprintf("%.4g,", pump)
        biases = biases sprintf("%.4g,", 256 * d * d * (bu + bd))
      }
      print pumps, biases
    }
    function floor_of(name,   i, lo) { lo = spec[name, 1]; for (i = 2; i <= 5; i++) if (spec[name, i] < lo) lo = spec[name, i]; return lo }
    ' pump_up.noise pump_dn.noise pump_up_dev.noise pump_dn_dev.noise)
  read -r -a opamp_noise < opamp.noise
fi
params_cpu=$(printf '%.0f' "$cpu")

# parameter file, from values checked first so that a failed one stops the bench
overlap=$(values detector_overlap 1 pump.log positive)
unit_up=$(values unit_up 16 units.log positive)
unit_dn=$(values unit_dn 16 units.log positive)
unit_trim=$(values unit_trim 32 trim.log positive)
charge_lead=$(values charge_lead 1 pump.log)
charge_lag=$(values charge_lag 1 pump.log)
offset_charge=$(calc "($charge_lead + $charge_lag) / 2")
charge_gain=$(awk -v lead="$charge_lead" -v lag="$charge_lag" -v offset="$gain_offset" -v up="$unit_up" -v dn="$unit_dn" '
  BEGIN { n = split(up, u, " "); split(dn, d, " "); for (i = 1; i <= n; i++) current += (u[i] + d[i]) / 2
          printf "%.5g", (lead - lag) / (2 * offset * current) }')
awk -v g="$charge_gain" 'BEGIN { exit !(g > 0.3 && g < 1.5) }' \
  || { echo "pump charge gain $charge_gain from pump.log is outside 0.3 to 1.5" >&2; exit 1; }
filter_values=()
for name in r1 c1 c2 r3 c3 opamp_gbw opamp_slew vctrl_min vctrl_max; do
  value=$(values "$name" 1 filter.log positive)
  filter_values+=("$name $value")
done
vr=$(values vr 1 pump.log positive)
vr_low=$(values vr_low 1 trim.log positive)
vr_high=$(values vr_high 1 trim.log positive)
{
  echo "# MIKAL model parameters, $corner, seed ${seed:-none}"
  echo "corner $corner"
  echo "temp $temp"
  echo "vdd $vdd"
  echo "seed ${seed:-0}"
  echo "fref $fref"
  echo "ring_vctrl $vctrl_points"
  awk 'NR == 1 || $1 != b { if (NR > 1) print line; b = $1; line = "ring_band " $1 } { line = line " " $3 } END { print line }' tune.txt
  if ((noise_run)); then
    awk '{ print "ring_pn", $1, $2 }' ring_pn.txt
  fi
  echo "tuning_pole $tuning_pole"
  echo "div_delay $div_delay"
  echo "retimer_latency $latency"
  echo "path_skew $path_skew"
  echo "detector_overlap $overlap"
  echo "unit_up $unit_up"
  echo "unit_dn $unit_dn"
  echo "unit_trim $unit_trim"
  echo "trim_measured 16"
  echo "pump_offset_charge $offset_charge"
  echo "pump_charge_gain $charge_gain"
  printf '%s\n' "${filter_values[@]}"
  echo "vr $vr"
  echo "vr_low $vr_low"
  echo "vr_high $vr_high"
  if ((noise_run)); then
    i=0
    for offset in $offsets; do
      echo "pump_noise $offset $(cut -d, -f$((i + 1)) <<< "$pump_noise")"
      echo "opamp_noise $offset ${opamp_noise[i]}"
      echo "bias_noise $offset $(cut -d, -f$((i + 1)) <<< "$bias_noise")"
      i=$((i + 1))
    done
    echo "ref_pn $ref_pn"
  fi
  echo "cpu_seconds $params_cpu"
} > params.txt.part
mv params.txt.part params.txt

# figures: every single-number parameter, and a few derived ones
awk 'NF == 2 && $1 !~ /^#/ && $1 != "corner" && $1 != "seed" { print $1 " = " $2 }' params.txt
awk '$1 ~ /_noise$/ { printf "%s_%s = %s\n", $1, $2, $3 }' params.txt
if ((noise_run)); then
  awk '{ printf "ring_pn_%s_dbc = %s\nring_pn_device_%s_dbc = %s\nring_pn_bias_%s_dbc = %s\n", $1, $2, $1, $3, $1, $4 }' ring_pn.txt
  echo "kick_coverage = $kick_coverage"
  echo "kick_period_ps = $(calc "$ring_period_kick * 1e12")"
  echo "kv_isf_mhz_per_v = $(calc "$kv_isf / 1e6")"
fi
echo "band = $band"
echo "vctrl_v = $vsel"
echo "kv_mhz_per_v = $(calc "$kv / 1e6")"
echo "kv_step_mhz_per_v = $(calc "$step_gain / 1e6")"
echo "tuning_pole_mhz = $(calc "$tuning_pole / 1e6")"
echo "path_skew_ps = $(calc "$path_skew * 1e12")"
echo "e1_error_ps = $(calc "$e1_error * 1e12")"
echo "div_delay_ps = $(calc "$div_delay * 1e12")"
echo "divider_edges_swap0 = $count0"
echo "divider_edges_swap1 = $count1"
echo "ring_table_error_pct = $table_error"
echo "params_cpu_s = $params_cpu"

if ((params_only)); then
  echo "cpu_s = $cpu"
  exit 0
fi

# the model's cases
run_model() {
  [ -x "$model" ] || { echo "no model binary at $model: build it first" >&2; return 1; }
  "$model" --params params.txt "$@"
}
model_cpu=0
status=0
{ time run_model "${model_cases[@]}" > model.txt; } 2> model.time || status=1
if ((status == 0)); then
  cat model.txt
  model_cpu=$(awk '/^[0-9.]+ [0-9.]+$/ { print $1 + $2 }' model.time)
else
  grep -v '^[0-9.]* [0-9.]*$' model.time >&2 || true
fi
echo "cpu_s = $(calc "$cpu + $model_cpu")"
exit "$status"
