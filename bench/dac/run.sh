#!/usr/bin/env bash
# DAC bench: divider, retimer, detectors, pump, filter and loop logic for a few reference cycles
set -euo pipefail

. "$(dirname "$0")/../lib/common.sh"
cd "$run"

trim=16        # 7 to 11 uA a unit over the corners
half=$(calc "$vdd / 2")
ring_period() { calc "1 / (($1 + $2 / 65536) * 50e6)"; }
units=$(seq 0 15)

# Unit current at the trim code: one unit sinking, one sourcing, each into a
# filter held in reset so that its output sits at Vr. Both paths are driven
# alike, so the current does not depend on how the select is wired.
unit_current() {
  local direction up dn
  cat <<EOF
* unit current at trim $trim
$(models)
vdda vdda 0 {vdd}
EOF
  for direction in up dn; do
    if [ "$direction" = up ]; then up=vdda dn=0; else up=0 dn=vdda; fi
    cat <<EOF
xbias_$direction vdda 0 0 $(ties "$trim" vdda) vbn_$direction vbp_$direction ibop_$direction ibdump_$direction vr_$direction vdda 0 bias
xunit_$direction $up $dn $dn $up $up $dn $dn $up 0 vdda 0 pump_$direction dump_$direction vbn_$direction vbp_$direction vdda 0 cp_unit
vamm_$direction pump_$direction icp_$direction 0
xflt_$direction icp_$direction vr_$direction vdda 0 0 vctrl_$direction dump_$direction ibop_$direction ibdump_$direction vdda 0 loop_filter
EOF
  done
  cat <<EOF
.control
op
let sink = -i(vamm_up)
let source = i(vamm_dn)
let unit_current = (sink + source) / 2
echo "unit_sink_a = \$&sink"
echo "unit_source_a = \$&source"
echo "unit_current_a = \$&unit_current"
.endc
.end
EOF
}
unit_current > unit.sp

# One deck for each transient, because in a second tran of one ngspice session
# the co-simulated logic no longer sees its static settings. The reference
# delay, the DAC enable and the mute level are the deck's arguments, and the
# control lines come on standard input.
write_deck() {
  local nint=$1 frac=$2 ref_delay=$3 dac=$4 mute=$5
  local period
  period=$(ring_period "$nint" "$frac")
  cat <<EOF
* DAC run at N = $nint + $frac/65536
$(models)
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* clock in place of the ring, and the reference
vclk clksrc 0 pulse(0 {vdd} 0.2n 30p 30p $(calc "$period / 2 - 30e-12") $period)
xclk clksrc clkmid vddb 0 bench_buf
xclk2 clkmid ring vddb 0 bench_buf m=4
vref refsrc 0 pulse(0 {vdd} $ref_delay 40p 40p 9.96n 20n)
rref refsrc ref 2k
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rrst rstsrc rst 2k
vmute mutesrc 0 $mute
rmute mutesrc mute 2k

* The filter starts in reset, so the integrator holds its summing node at Vr
* from the first cycle. Without it the operating point can leave the op-amp
* railed, with the pump output near a rail.
vfrst frstsrc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rfrst frstsrc frst 2k

* blocks as in mikal_analog, with an ammeter between pump and filter
xbias vdda 0 0 $(ties "$trim" vdda) vbn vbp ibop ibdump vr vdda 0 bias
xdiv ring p0 p1 p2 p3 rst div vdda 0 divider
xret ring div swap rst pha phb vdda 0 retimer
xout ring vdda clkout vdda 0 outbuf
cload clkout 0 0.5p
xpfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdda 0 pfd
xdac upa upa_b dna dna_b upb upb_b dnb dnb_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ mute pump dump vbn vbp vdda 0 cp_dac
vamm pump icp 0
xflt icp vr frst 0 0 vctrl dump ibop ibdump vdda 0 loop_filter
cw_ring ring 0 12f
cw_div div 0 5f
cw_pha pha 0 4f
cw_phb phb 0 4f
cw_pump pump 0 10f

* loop logic
$(logic_block "$nint" "$frac" "$dac")

.control
set wr_singlescale
set wr_vecnames
$(cat)
.endc
.end
EOF
}

# The first retimed edge and the reference delay for both fractions, from the
# divider and retimer alone with P at its reset value (nint - 16) and swap low.
# The detectors and the logic's input buffers load pha and phb as in the full
# deck, so one small transient stands in for two of the full deck.
find_deck() {
  local name nint frac period bit level
  cat <<EOF
* first retimed edge at N = 23.25 and 16.5
$(models)
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rrst rstsrc rst 2k
vswap swapsrc 0 0
EOF
  for name in n23 n16; do
    read -r nint frac <<< "${settings[$name]}"
    period=$(ring_period "$nint" "$frac")
    cat <<EOF

* N = $nint + $frac/65536
vclk_$name clksrc_$name 0 pulse(0 {vdd} 0.2n 30p 30p $(calc "$period / 2 - 30e-12") $period)
xclk_$name clksrc_$name clkmid_$name vddb 0 bench_buf
xclk2_$name clkmid_$name ring_$name vddb 0 bench_buf m=4
vref_$name refsrc_$name 0 pulse(0 {vdd} 12n 40p 40p 9.96n 20n)
rref_$name refsrc_$name ref_$name 2k
xdiv_$name ring_$name p0_$name p1_$name p2_$name p3_$name rst div_$name vdda 0 divider
xret_$name ring_$name div_$name swap_$name rst pha_$name phb_$name vdda 0 retimer
xout_$name ring_$name vdda clkout_$name vdda 0 outbuf
cload_$name clkout_$name 0 0.5p
xpfd_$name ref_$name pha_$name phb_$name rst upa_$name upa_b_$name dna_$name dna_b_$name
+ upb_$name upb_b_$name dnb_$name dnb_b_$name late_$name vdda 0 pfd
xpha_$name pha_$name pha_in_$name vddb 0 bench_buf
xphb_$name phb_$name phb_in_$name vddb 0 bench_buf
rswap_$name swapsrc swap_$name 2k
cw_ring_$name ring_$name 0 12f
cw_div_$name div_$name 0 5f
cw_pha_$name pha_$name 0 4f
cw_phb_$name phb_$name 0 4f
EOF
    for bit in 0 1 2 3; do
      if (( ((nint - 16) >> bit) & 1 )); then level="{vdd}"; else level=0; fi
      echo "vp${bit}_$name p${bit}src_$name 0 $level"
      echo "rp${bit}_$name p${bit}src_$name p${bit}_$name 2k"
    done
  done
  cat <<EOF

.control
save v(ref_n23) v(ref_n16) v(pha_n23) v(phb_n23) v(pha_n16) v(phb_n16)
tran 2p 20n 0 $(calc "$(ring_period 23 16384) / 50")
EOF
  for name in n23 n16; do
    read -r nint frac <<< "${settings[$name]}"
    cat <<EOF
meas tran ta_$name when v(pha_$name)=$half rise=1
meas tran tb_$name when v(phb_$name)=$half rise=1
meas tran tr_$name when v(ref_$name)=$half rise=1
let tref_$name = min(ta_$name, tb_$name) - 0.4 * $(ring_period "$nint" "$frac") - (tr_$name - 12.02e-9)
echo "tref_${name}_s = \$&tref_$name"
EOF
  done
  echo ".endc"
  echo ".end"
}

declare -A settings=([n23]="23 16384" [n16]="16 32768")
find_deck > find.sp
spice_parallel unit.sp find.sp
current=$(figure unit_current_a unit.log)

# The judged runs, side by side, with the reference 0.4 ring periods ahead of
# the first retimed edge and 50 time points a ring period or more.
decks=()
for run in "n23 1 5" "n23 0 4" "n16 1 4"; do
  read -r name dac count <<< "$run"
  read -r nint frac <<< "${settings[$name]}"
  tref=$(figure "tref_${name}_s" find.log)
  vectors="v(ref) v(pha) v(phb) v(div) v(ring) i(vamm) v(swap)$(printf ' v(sel%s)' $units)"
  write_deck "$nint" "$frac" "$tref" "$dac" 0 > "${name}_dac$dac.sp" <<EOF
save $vectors
tran 2p $(calc "$tref + ($count + 1.8) * 20e-9") 0 $(calc "$(ring_period "$nint" "$frac") / 50")
wrdata ${name}_dac$dac.txt $vectors
EOF
  decks+=("${name}_dac$dac.sp")
done
# One at a time: each of these decks takes about 2 GB, and sign-off runs the
# corners and the transistor loops beside them.
for deck in "${decks[@]}"; do
  spice "$deck"
done

# Per-cycle readout, with the cancellation where a DAC-off run exists and the
# pump equation on every run. The first reference cycle is not judged, because
# its divider cycle ran on the reset value of P and its comparison on the reset
# selects.
for run in "n23 23,23,23,24 n23_dac0.txt" "n16 16,17"; do
  read -r name pattern off <<< "$run"
  tref=$(figure "tref_${name}_s" find.log)
  "$cycles" ten "${name}_dac1.txt" ${off:+"$off"} --ref 'v(ref)' --a 'v(pha)' --b 'v(phb)' \
    --div 'v(div)' --clk 'v(ring)' --current 'i(vamm)' --vth "$half" --period 20e-9 \
    --start "$(calc "$tref + 15e-9")" --pattern "$pattern" \
    --sel-prefix 'v(sel' --swap 'v(swap)' --unit-current "$current" > "${name}.txt"
  sed "s/ = /_$name = /" "${name}.txt"
done

# totals over both fractions
for item in edge_faults clock_faults div_faults select_faults swap_faults; do
  echo "$item = $(( $(figure "$item" n23.txt) + $(figure "$item" n16.txt) ))"
done
for item in sink source current; do
  echo "unit_${item}_ua = $(calc "$(figure "unit_${item}_a" unit.log) * 1e6")"
done
echo "cancel_db = $(figure cancel_db n23.txt)"
echo "charge_err_units = $(figure charge_err_units n23.txt)"
echo "cpu_s = $cpu"
