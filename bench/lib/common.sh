# Shared by the command benches: environment, ngspice runs, figures, the logic block

root=$PWD
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
cells=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
cycles=$root/build/readout/cycles
logic=$root/build/cosim/mikal_loop_cosim.so
for file in "$cycles" "$logic"; do
  [ -e "$file" ] || { echo "missing $file: run make all first" >&2; exit 1; }
done
TIMEFORMAT='%U %S'
cpu=0

# The settings that signoff gives its own decks, so that command benches see the
# kit the same way. The kit's compatibility mode also parses a large netlist
# several times faster. One thread a run, since benches share the cores.
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
  'set ngbehavior=hsa' > "$run/.spiceinit"

# ngspice in batch mode; an error line fails the bench
spice() {
  local deck=$1 log=${1%.sp}.log
  { time ngspice -b "$deck" > "$log" 2>&1; } 2> "${deck%.sp}.time" \
    || { tail -20 "$log" >&2; echo "ngspice failed on $deck" >&2; exit 1; }
  check_log "$deck" || exit 1
  cpu=$(awk -v c="$cpu" '{ print c + $1 + $2 }' "${deck%.sp}.time")
}

# several decks, one after the other. Sign-off counts each run of a bench as
# one core, so a run that started its decks side by side would load the
# machine beyond its cores and make every deck of CI dearer.
spice_each() {
  local deck
  for deck in "$@"; do
    spice "$deck"
  done
}

# an error line in a run's log
check_log() {
  local log=${1%.sp}.log
  if grep -qiE '^error|fatal|simulation\(s\) aborted|timestep too small|no such vector' "$log"; then
    grep -iE '^error|fatal|aborted|timestep too small|no such vector' "$log" | head -5 >&2
    echo "ngspice reported an error on $1" >&2
    return 1
  fi
}

# a number printed as "name = value"; anything else fails the bench
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { v = $3 } END { print v }' "$2")
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "no figure $1 in $2" >&2; exit 1; }
  echo "$value"
}

calc() {
  awk "BEGIN { printf \"%.9g\", $1 }"
}

models() {
  cat <<EOF
.include $header
.include $cells
.include $root/ip/cp_dac.sp
.include $root/ip/loop_filter.sp
.include $root/ip/mikal_analog.sp
.include $root/bench/lib/drivers.sp
.options method=trap klu xtrtol=7
EOF
}

# a five-bit code tied to the rails
ties() {
  local value=$1 supply=$2 bit
  for bit in 0 1 2 3 4; do
    if (( (value >> bit) & 1 )); then printf '%s ' "$supply"; else printf '0 '; fi
  done
}

# The loop logic in d_cosim. Its settings come from sources that a control
# script can alter (vnint0..4, vfrac0..15, vdac), its pulse inputs pass a logic
# cell's input on the bench supply vddb, and its outputs leave through a logic
# cell's output resistance.
logic_block() {
  local nint=$1 frac=$2 dac=$3 bit name
  for ((bit = 0; bit < 5; bit++)); do
    echo "vnint$bit nint$bit 0 $(( (nint >> bit) & 1 ))"
  done
  for ((bit = 0; bit < 16; bit++)); do
    echo "vfrac$bit frac$bit 0 $(( (frac >> bit) & 1 ))"
  done
  cat <<EOF
vdac dac 0 $dac
von on 0 1
xpha pha pha_in vddb 0 bench_buf
xphb phb phb_in vddb 0 bench_buf
vrstn rstnsrc 0 pwl(0 0 10n 0 10.05n {vdd})
ain [pha_in phb_in rstnsrc] [pha_d phb_d rstn_d] to_logic
aset [frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0
+ nint4 nint3 nint2 nint1 nint0 on on dac]
+ [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d
+ frac3_d frac2_d frac1_d frac0_d nint4_d nint3_d nint2_d nint1_d nint0_d dwa_d swap_d dac_d] settings
aloop [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d
+ frac3_d frac2_d frac1_d frac0_d nint4_d nint3_d nint2_d nint1_d nint0_d dwa_d swap_d dac_d rstn_d phb_d pha_d]
+ [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d
+ sel3_d sel2_d sel1_d sel0_d swap_d2 p3_d p2_d p1_d p0_d] mikal_logic
aout [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d
+ sel3_d sel2_d sel1_d sel0_d swap_d2 p3_d p2_d p1_d p0_d]
+ [sel15_l sel14_l sel13_l sel12_l sel11_l sel10_l sel9_l sel8_l sel7_l sel6_l sel5_l sel4_l
+ sel3_l sel2_l sel1_l sel0_l swap_l p3_l p2_l p1_l p0_l] from_logic
EOF
  for name in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 swap p0 p1 p2 p3; do
    echo "r$name ${name}_l $name 2k"
  done
  cat <<EOF
.model mikal_logic d_cosim(simulation="$logic" delay=10p)
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model settings adc_bridge(in_low=0.5 in_high=0.5)
EOF
}

# Copy a plain deck into the run folder with its ".param NAME = value" lines set:
# deck SOURCE NAME=VALUE ... A name that the deck lacks fails the bench.
deck() {
  local source=$1 copy pair name
  copy=$(basename "$source")
  shift
  cp "$source" "$copy" || exit 1
  for pair in "$@"; do
    name=${pair%%=*}
    grep -q "^\.param $name = " "$copy" || { echo "$source has no parameter $name" >&2; exit 1; }
    sed -i "s|^\.param $name = .*|.param $name = ${pair#*=}|" "$copy"
  done
}
