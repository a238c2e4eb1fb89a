#!/usr/bin/env bash
# Transistor loop at 1.2 GHz, N = 24: preset band, trim and Vctrl, then lock from a phase error,
# and the model on the same step
set -euo pipefail

# the reference leads the first divider edge by --lead seconds, 300 ps in CI
lead=300e-12
if [[ ${1:-} == --lead ]]; then
  lead=${2:-}
  shift 2 || true
fi
[[ $# == 0 && $lead =~ ^[0-9.]+([eE][+-]?[0-9]+)?$ ]] || { echo "usage: run.sh [--lead SECONDS]" >&2; exit 1; }

. "$(dirname "$0")/../lib/common.sh"
cd "$run"
model=$root/build/model/mikal_model
[ -x "$model" ] || { echo "missing $model: run make all first" >&2; exit 1; }

target=1.2e9       # output frequency
nint=24
fc=2e6             # unity-gain bandwidth
hold_after=0.9e-6  # run after the first reference edge
last=20            # settled reference cycles judged
half=$(calc "$vdd / 2")

# 0. band bank switch nodes. An off MIM unit floats on its switch node. Node
# b is high in the parked ring, so when b first falls the switch nodes of its
# bank go about 0.45 V below ground and climb back over microseconds, and the
# ring speeds up by up to half a percent meanwhile. The banks on a and c start
# at the bottom of their swing and settle at once. The ring decks below
# therefore start bank b's off switch nodes at the top of a settled bank's
# swing, read here on band 0.
{
  cat <<EOF
* band switch nodes of a running ring
$(models)
vdd vdd 0 {vdd}
vctrl vctrl 0 0.9
vpark parksrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpark parksrc park 2k
xvco vctrl 0 0 0 0 0 park ring vdd 0 vco
xdiv ring 0 0 0 vdd vdd div vdd 0 divider
xret ring div 0 vdd pha phb vdd 0 retimer
xout ring vdd clkout vdd 0 outbuf
cw_ring ring 0 12f
cload clkout 0 0.5p
.control
save v(xvco.a) v(xvco.b) v(xvco.c) $(for bit in 0 1 2 3 4; do printf 'v(xvco.xba.m%d) v(xvco.xbc.m%d) ' "$bit" "$bit"; done)
tran 20p 30n
$(for node in a b c; do echo "meas tran park_$node find v(xvco.$node) at=0"; done)
$(for bit in 0 1 2 3 4; do
  echo "meas tran top_a$bit max v(xvco.xba.m$bit) from=15n to=30n"
  echo "meas tran top_c$bit max v(xvco.xbc.m$bit) from=15n to=30n"
  echo "let top$bit = min(top_a$bit, top_c$bit)"
  echo "echo \"switch_top_$bit = \$&top$bit\""
done)
$(for node in a b c; do echo "echo \"park_$node = \$&park_$node\""; done)
.endc
.end
EOF
} > banks.sp
spice banks.sp
tops=()
for bit in 0 1 2 3 4; do
  tops+=("$(figure "switch_top_$bit" banks.log)")
done
awk -v list="${tops[*]}" -v top="$vdd" 'BEGIN { n = split(list, v, " "); if (n != 5) exit 1
  for (i = 1; i <= n; i++) if (!(v[i] > 0.3 && v[i] < top)) exit 1 }' \
  || { echo "switch node tops ${tops[*]} are not between 0.3 V and the supply" >&2; exit 1; }
high_banks=()
for node in a b c; do
  if awk -v v="$(figure "park_$node" banks.log)" -v h="$half" 'BEGIN { exit !(v > h) }'; then
    high_banks+=("$node")
  fi
done
[ "${high_banks[*]}" = b ] || { echo "expected ring node b alone high while parked, found '${high_banks[*]}'" >&2; exit 1; }

# preset of the off switch nodes of bank b in instance $1 for band code $2
switch_nodes() {
  local bit line=""
  for bit in 0 1 2 3 4; do
    (( ($2 >> bit) & 1 )) || line="$line v($1.xbb.m$bit)=${tops[bit]}"
  done
  [ -z "$line" ] || echo ".ic$line"
}

# 1. band and Vctrl for 1.2 GHz, on a ring with the loads it has in the loop:
# a successive approximation over the band code at 0.9 V, the nearer of the
# last code and the next slower one, then a secant on Vctrl
band_code() {
  cat <<EOF
alter vb0 dc = $vdd * ($1 - 2 * floor($1 / 2))
alter vb1 dc = $vdd * (floor($1 / 2) - 2 * floor($1 / 4))
alter vb2 dc = $vdd * (floor($1 / 4) - 2 * floor($1 / 8))
alter vb3 dc = $vdd * (floor($1 / 8) - 2 * floor($1 / 16))
alter vb4 dc = $vdd * floor($1 / 16)
EOF
}

# ring frequency into the const vector $1, over twelve periods once the
# ring has run for about 8 ns after park. The slowest bands at ss run near
# 0.48 GHz, which needs 46 ns for 22 periods.
ring_frequency() {
  cat <<EOF
tran 20p 50n
meas tran ta when v(ring)=$half rise=10
meas tran tb when v(ring)=$half rise=22
let const.$1 = 12 / (tb - ta)
EOF
}

{
  cat <<EOF
* ring tuning at 1.2 GHz
$(models)
vdd vdd 0 {vdd}
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vpark parksrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rpark parksrc park 2k
xvco vctrl b0 b1 b2 b3 b4 park ring vdd 0 vco
xdiv ring 0 0 0 vdd vdd div vdd 0 divider
xret ring div 0 vdd pha phb vdd 0 retimer
xout ring vdd clkout vdd 0 outbuf
cw_ring ring 0 12f
cload clkout 0 0.5p
$(switch_nodes xvco 0)
.control
save v(ring)
let code = 0
let bit = 16
let trial = 0
let f = 0
let fnext = 0
let v0 = 0.9
let v1 = 1.0
let f0 = 0
let f1 = 0
repeat 5
  let const.trial = const.code + const.bit
$(band_code const.trial)
$(ring_frequency f)
  if const.f ge $target
    let const.code = const.trial
  end
  let const.bit = const.bit / 2
end
$(band_code const.code)
$(ring_frequency f)
if const.code lt 31
$(band_code "(const.code + 1)")
$(ring_frequency fnext)
  if abs(ln(const.fnext / $target)) lt abs(ln(const.f / $target))
    let const.code = const.code + 1
    let const.f = const.fnext
  end
end
$(band_code const.code)
let const.f0 = const.f
alter vctrl dc = 1.0
$(ring_frequency f1)
repeat 3
  let const.trial = const.v1 + ($target - const.f1) * (const.v1 - const.v0) / (const.f1 - const.f0)
  let const.v0 = const.v1
  let const.f0 = const.f1
  let const.v1 = const.trial
  alter vctrl dc = const.v1
$(ring_frequency f1)
end
alter vctrl dc = const.v1 + 0.05
$(ring_frequency f0)
alter vctrl dc = const.v1 - 0.05
$(ring_frequency fnext)
setplot const
let kv = (f0 - fnext) / 0.1
echo "band = \$&code"
echo "vctrl_preset_v = \$&v1"
echo "f_preset_hz = \$&f1"
echo "kv_hz_v = \$&kv"
.endc
.end
EOF
} > tune.sp
spice tune.sp
band=$(figure band tune.log)
vpreset=$(figure vctrl_preset_v tune.log)
kv=$(figure kv_hz_v tune.log)
fpreset=$(figure f_preset_hz tune.log)
awk -v f="$fpreset" -v t="$target" -v v="$vpreset" 'BEGIN { e = f / t - 1; if (e < 0) e = -e; exit !(e < 2e-3 && v > 0.4 && v < 1.4) }' \
  || { echo "band $band gives $fpreset Hz at $vpreset V, not 1.2 GHz within 0.4 to 1.4 V" >&2; exit 1; }

# 2. unit current of every trim code, and the filter's impedance at fc
{
  cat <<EOF
* trim table and filter impedance
$(models)
vdd vdd 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xbias vdd 0 0 t0 t1 t2 t3 t4 vbn vbp ibop ibdump vr vdd 0 bias
xunit vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 out dump vbn vbp vdd 0 cp_unit
vout out 0 {vdd/2}
vdump dump 0 {vdd/2}
xflt icp vr 0 0 0 vctrl fdump ibop ibdump vdd 0 loop_filter
iac 0 icp dc 0 ac 1
* DC feedback for the operating point only, open above a few hertz
lfb vctrl icp 1k
.control
let unit = vector(32)
let code = 0
repeat 32
  alter vt0 dc = $vdd * (const.code - 2 * floor(const.code / 2))
  alter vt1 dc = $vdd * (floor(const.code / 2) - 2 * floor(const.code / 4))
  alter vt2 dc = $vdd * (floor(const.code / 4) - 2 * floor(const.code / 8))
  alter vt3 dc = $vdd * (floor(const.code / 8) - 2 * floor(const.code / 16))
  alter vt4 dc = $vdd * floor(const.code / 16)
  op
  let const.unit[const.code] = abs(i(vout))
  let const.code = const.code + 1
end
ac lin 1 $fc $fc
let z = mag(v(vctrl))
echo "z_fc = \$&z"
setplot const
print unit
.endc
.end
EOF
} > trim.sp
spice trim.sp
zfc=$(figure z_fc trim.log)

# Icp |Z(fc)| Kv / (2 pi fc N) = 1, over sixteen units
iunit=$(calc "2 * 3.14159265 * $fc * $nint / ($zfc * $kv) / 16")
trim=$(awk -v t="$iunit" '
  $1 == "Index" && $2 == "unit" { table = 1; next }
  table && $1 ~ /^[0-9]+$/ && NF == 2 {
    d = log($2 / t); if (d < 0) d = -d
    if (!found || d < best) { best = d; code = $1; found = 1 }
  }
  END { if (!found) exit 1; print code }' trim.log) || { echo "no trim table in trim.log" >&2; exit 1; }

# 3. the whole loop. Each transient is a deck of its own, because in a second
# tran of one ngspice session the co-simulated logic no longer sees its static
# settings. A short muted run finds the second retimed edge, then the loop runs
# from the start with the reference placed to lead that edge, and the pump
# unmuted just before it. The first divider cycle after reset has its own
# length, so its edge can sit a ring period away from the steady ones. The op-amp
# leaves its preset with a glitch of about 0.4 V that lasts 20 ns, so the ring
# stays parked and the divider in reset until that has passed.
loop_deck() {
  local ref_delay=$1 mute=$2
  cat <<EOF
* MIKAL transistor loop at 1.2 GHz
$(models)
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* reference and controls with a logic cell's output resistance
vref refsrc 0 pulse(0 {vdd} $ref_delay 40p 40p 9.96n 20n)
rref refsrc ref 2k
vpark parksrc 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
rpark parksrc park 2k
vrst rstsrc 0 pwl(0 {vdd} 50n {vdd} 50.05n 0)
rrst rstsrc rst 2k
vmute mutesrc 0 $mute
rmute mutesrc mute 2k

* analog
xana ref vdda park vdda $(ties "$band" vdda)
+ $(ties "$trim" vdda) 0 0 p0 p1 p2 p3 swap
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mute rst 0 0 0 clkout pha phb late vctrl vdda 0 mikal_analog
cload clkout 0 0.5p

* loop logic
$(logic_block "$nint" 0 1)

* preset Vctrl on the integrator's output, C1's plate and the post filter, and the summing node at mid-supply
.ic v(xana.xflt.out)=$vpreset v(xana.xflt.nz)=$vpreset v(vctrl)=$vpreset v(xana.xflt.sum)={vdd/2}
* off band units' switch nodes at their running level
$(switch_nodes xana.xvco "$band")
.control
set wr_singlescale
set wr_vecnames
$(cat)
.endc
.end
EOF
}

loop_deck 52n "{vdd}" > find.sp <<EOF
save v(ref) v(pha) v(phb)
tran 2p 100n 0 20p
meas tran ta when v(pha)=$half rise=2
meas tran tb when v(phb)=$half rise=2
meas tran tr when v(ref)=$half rise=1
let tref = min(ta, tb) - 20e-9 - $lead - (tr - 52.02e-9)
echo "tref_s = \$&tref"
EOF
spice find.sp
tref=$(figure tref_s find.log)
stop=$(calc "$tref + $hold_after")
from=$(calc "$stop - $last * 20e-9")

loop_deck "$tref" "pwl(0 {vdd} $(calc "$tref + 18e-9") {vdd} $(calc "$tref + 18.05e-9") 0)" > loop.sp <<EOF
save v(ref) v(pha) v(phb) v(vctrl) i(vdda)
tran 2p $stop 0 20p
meas tran iavg avg i(vdda) from=$from to=$stop
let power = -iavg * $vdd * 1e3
echo "power_mw = \$&power"
wrdata loop.txt v(ref) v(pha) v(phb) v(vctrl)
rusage all
EOF
spice loop.sp

"$cycles" lock loop.txt --ref 'v(ref)' --a 'v(pha)' --b 'v(phb)' --vth "$half" \
  --period 20e-9 --last "$last" --errors errors.txt > lock.txt
points=$(awk -F= '/Transient timepoints/ { gsub(/ /, "", $2); v = $2 } END { print v }' loop.log)
seconds=$(awk -F= '/Transient analysis time/ { gsub(/ /, "", $2); v = $2 } END { print v }' loop.log)
[[ $points =~ ^[0-9]+$ && $seconds =~ ^[0-9.eE+-]+$ ]] || { echo "no time-point count in loop.log" >&2; exit 1; }

# 4. the model on the same phase step. The model's parameters come from the
# model bench's decks at this corner, in a folder of their own, run from the
# project's root as sign-off runs them. The first
# reference cycle is dropped, because the pump was muted in it. A failure here
# leaves step_err_pct unprinted, so row model_match fails, while the
# transistor figures above still stand.
params_cpu=0
match_cpu=0
model_match() {
  mkdir -p params || return 1
  (cd "$root" && SIGNOFF_DIR=$run/params bash bench/model/run.sh --params-only) > params.out 2> params.err \
    || { tail -5 params.err >&2; echo "the model's parameter decks failed" >&2; return 1; }
  params_cpu=$(figure cpu_s params.out) || return 1
  awk '!/^#/ && $1 >= 1' errors.txt > pumped.txt || return 1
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
echo "unit_target_ua = $(calc "$iunit * 1e6")"
echo "z_fc_kohm = $(calc "$zfc / 1e3")"
echo "points_per_period = $(calc "$points / (($tref + $hold_after) * $target)")"
echo "seconds_per_point = $(calc "$seconds / $points")"
echo "loop_cpu_s = $(awk '{ print $1 + $2 }' loop.time)"
echo "params_cpu_s = $params_cpu"
echo "cpu_s = $(calc "$cpu + $params_cpu + $match_cpu")"
