MIKAL behavioural loop at N = 23.25 with the loop logic in d_cosim
* Run from the project root (make behavioural) with -D dac_en=1 or 0 and
* -D vctrl_file=PATH. Every path below is relative to the project root.

.options method=trap

* loop settings
* nint is a built-in function in ngspice expressions, hence the longer names.
.param fref = 50e6
.param n_integer = 23
.param n_fraction = 16384
.param kv = 150e6
.param r1 = 12e3
.param fc = 2e6
.param pump_current = {2*3.141592653589793*fc*(n_integer + n_fraction/65536)/(r1*kv)}

* run timing: the spectrum is read from tsettle to tstop (50 periods of fref/4)
.param trelease = 1e-9
.param tref0 = 5.9e-9
.param tsettle = 2e-6
.param tstop = 6e-6
.csparam fref = {fref}
.csparam kv = {kv}
.csparam pump_current = {pump_current}
.csparam tref0 = {tref0}
.csparam tsettle = {tsettle}
.csparam tstop = {tstop}

.include bench/behavioural/bias_beh.sp
.include bench/behavioural/vco_beh.sp
.include bench/behavioural/divider_beh.sp
.include bench/behavioural/retimer_beh.sp
.include bench/behavioural/pfd_beh.sp
.include bench/behavioural/cp_dac_beh.sp
.include bench/behavioural/loop_filter_beh.sp

* supplies and ties
vdd vdd 0 1.8
vhi hi 0 1.8
vlo lo 0 0

* Every block is held in reset until trelease, the filter with vctrl at Vr.
vrst rst 0 pwl(0 1.8 {trelease} 1.8 {trelease + 50e-12} 0)
vrstn rstn 0 pwl(0 0 {trelease} 0 {trelease + 50e-12} 1.8)
vdacen dacen 0 dc 1.8

* divider setting as logic levels for the loop logic
vfrac0 frac0 0 {1.8*(floor(n_fraction/1) - 2*floor(n_fraction/2))}
vfrac1 frac1 0 {1.8*(floor(n_fraction/2) - 2*floor(n_fraction/4))}
vfrac2 frac2 0 {1.8*(floor(n_fraction/4) - 2*floor(n_fraction/8))}
vfrac3 frac3 0 {1.8*(floor(n_fraction/8) - 2*floor(n_fraction/16))}
vfrac4 frac4 0 {1.8*(floor(n_fraction/16) - 2*floor(n_fraction/32))}
vfrac5 frac5 0 {1.8*(floor(n_fraction/32) - 2*floor(n_fraction/64))}
vfrac6 frac6 0 {1.8*(floor(n_fraction/64) - 2*floor(n_fraction/128))}
vfrac7 frac7 0 {1.8*(floor(n_fraction/128) - 2*floor(n_fraction/256))}
vfrac8 frac8 0 {1.8*(floor(n_fraction/256) - 2*floor(n_fraction/512))}
vfrac9 frac9 0 {1.8*(floor(n_fraction/512) - 2*floor(n_fraction/1024))}
vfrac10 frac10 0 {1.8*(floor(n_fraction/1024) - 2*floor(n_fraction/2048))}
vfrac11 frac11 0 {1.8*(floor(n_fraction/2048) - 2*floor(n_fraction/4096))}
vfrac12 frac12 0 {1.8*(floor(n_fraction/4096) - 2*floor(n_fraction/8192))}
vfrac13 frac13 0 {1.8*(floor(n_fraction/8192) - 2*floor(n_fraction/16384))}
vfrac14 frac14 0 {1.8*(floor(n_fraction/16384) - 2*floor(n_fraction/32768))}
vfrac15 frac15 0 {1.8*(floor(n_fraction/32768) - 2*floor(n_fraction/65536))}
vnint0 nint0 0 {1.8*(floor(n_integer/1) - 2*floor(n_integer/2))}
vnint1 nint1 0 {1.8*(floor(n_integer/2) - 2*floor(n_integer/4))}
vnint2 nint2 0 {1.8*(floor(n_integer/4) - 2*floor(n_integer/8))}
vnint3 nint3 0 {1.8*(floor(n_integer/8) - 2*floor(n_integer/16))}
vnint4 nint4 0 {1.8*(floor(n_integer/16) - 2*floor(n_integer/32))}

* Reference with 50 ps edges. Its first rising edge comes 0.2 ns after the first
* retimed divider edge, so the loop starts near lock with vctrl at Vr.
vref ref 0 pulse(0 1.8 {tref0} 50e-12 50e-12 {0.5/fref - 50e-12} {1/fref})

* analog blocks
* The edge-timed inputs switch at the top of the swing, where every edge ends on
* a breakpoint, so that edge times carry no time-step error.
xbias hi lo lo lo lo lo lo lo vbn vbp ibop ibdump vr vdd 0 bias_beh iunit={pump_current/16}
xvco vctrl lo lo lo lo hi lo ring vdd 0 vco_beh fnom=1.1625e9 kv={kv}
xdivider ring p0 p1 p2 p3 rst div vdd 0 divider_beh vth=1.799
xretimer ring div swap rst pha phb vdd 0 retimer_beh vth=1.799
xpfd ref pha phb rst upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd 0 pfd_beh vth=1.799
xpump upa upa_b dna dna_b upb upb_b dnb dnb_b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ lo pump dump vbn vbp vdd 0 cp_dac_beh
vpump pump icp 0
xfilter icp vr rst lo lo vctrl dump ibop ibdump vdd 0 loop_filter_beh

* loop logic, din[26] first: frac, nint, dwa_en, swap_en, dac_en, rst_n, phb, pha
ain [pha phb rstn dacen nint4 nint3 nint2 nint1 nint0
+    frac15 frac14 frac13 frac12 frac11 frac10 frac9 frac8 frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0]
+   [pha_d phb_d rstn_d dacen_d nint4_d nint3_d nint2_d nint1_d nint0_d
+    frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d frac3_d frac2_d frac1_d frac0_d] loop_in
ahi one loop_one
aloop [frac15_d frac14_d frac13_d frac12_d frac11_d frac10_d frac9_d frac8_d frac7_d frac6_d frac5_d frac4_d frac3_d frac2_d frac1_d frac0_d
+      nint4_d nint3_d nint2_d nint1_d nint0_d
+      one one dacen_d rstn_d phb_d pha_d]
+     [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+      sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+      swap_d p3_d p2_d p1_d p0_d] loop_logic
aout [sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+     sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+     swap_d p3_d p2_d p1_d p0_d]
+    [sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+     sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+     swap p3 p2 p1 p0] loop_out

.model loop_logic d_cosim(simulation="build/cosim/mikal_loop_cosim.so" delay=10e-12)
.model loop_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10e-12 fall_delay=10e-12)
.model loop_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20e-12 t_fall=20e-12)
.model loop_one d_pullup(load=1e-15)

.save v(vctrl) i(vpump) v(ref) v(pha) v(phb) v(div)

.control
set num_threads=1
if $dac_en = 0
  alter vdacen dc = 0
end
tran 20e-12 $&tstop 0 50e-12
wrdata $vctrl_file v(vctrl)

* Phase error of each of the last 20 reference cycles, from its pump charge.
* The DAC is part of the detector, so this is the residue-weighted error.
let worst = 0
let total = 0
let failed = 0
let k = floor((tstop - tref0) * fref) - 20
repeat 20
  let tfrom = tref0 + k / fref - 10e-9
  let tto = tfrom + 20e-9
  let charge = 1e30
  meas tran charge integ i(vpump) from=$&tfrom to=$&tto
  if charge = 1e30
    let failed = 1
  end
  let error = -charge / pump_current
  let total = total + error
  if abs(error) > worst
    let worst = abs(error)
  end
  let k = k + 1
end
let phase_err_ps = worst * 1e12
let phase_mean_ps = total / 20 * 1e12

echo "kv_hz_per_v = $&kv"
echo "fref_hz = $&fref"
echo "settle_s = $&tsettle"
echo "phase_err_ps = $&phase_err_ps"
echo "phase_mean_ps = $&phase_mean_ps"
if failed
  echo "error: a pump charge measurement failed"
end
.endc

.end
