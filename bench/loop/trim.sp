MIKAL loop bench: pump trim for the target bandwidth
* Unit current at every trim code on the real bias, and the filter's
* impedance at fc. The trim code is the one whose unit current is nearest
* Icp |Z(fc)| Kv / (2 pi fc N) = 1 with sixteen units. Run in the bench's run
* folder (see README.rst).

.param fc = 2e6
.param n_integer = 24
* ring gain at the preset, from tune.sp
.param kv = 250e6

.include header.spice
.include cells.spice
.include ip/cp_dac.sp
.include ip/loop_filter.sp
.include ip/mikal_analog.sp
.include bench/lib/drivers.sp
.options method=trap klu xtrtol=7
.csparam fc = {fc}
.csparam n_integer = {n_integer}
.csparam kv = {kv}

* supply, and the trim code as a number decoded into rail-level bits
vdd vdd 0 {vdd}
vcode code 0 dc 0
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))

* Bias and sixteen units, up on edge a held on and every select on edge a, into
* a source at mid-supply, so a unit's current is a sixteenth of the total. The
* bias's op-amp outputs go into diode-connected stand-ins for the filter's
* inputs: with the real filter in its DC feedback, the trim sweep lands on a
* wrong operating point at a few codes.
xbias vdd 0 0 t0 t1 t2 t3 t4 vbn vbp ibop ibdump vr vdd 0 bias
xdac vdd 0 0 vdd 0 vdd 0 vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 out dump vbn vbp vdd 0 cp_dac
vout out 0 {vdd/2}
vdump dump 0 {vdd/2}
xmop ibop ibop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdump ibdump ibdump 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter on a bias of its own, with an AC current into its summing node
xbiasf vdd 0 0 0 0 0 0 0 fvbn fvbp fibop fibdump fvr vdd 0 bias
xflt icp fvr 0 0 0 vctrl fdump fibop fibdump vdd 0 loop_filter
iac 0 icp dc 0 ac 1
* DC feedback for the operating point only, open above a few hertz
lfb vctrl icp 1k

.control
let z = 0
let target = 0
let low = 0
let high = 0
ac lin 1 $&fc $&fc
let const.z = mag(v(vctrl))
setplot const
let const.target = 2 * pi * fc * n_integer / (z * kv) / 16

* The unit current rises by about 6% a code, so the codes at both ends give
* the code nearest the target within a code. It and its two neighbours are
* read in one continuation.
dc vcode 0 31 31
let ends = abs(i(vout)) / 16
let guess = floor(31 * ln(const.target / ends[0]) / ln(ends[1] / ends[0]) + 0.5)
let const.low = guess - 1
if const.low lt 0
  let const.low = 0
end
if const.low gt 29
  let const.low = 29
end
let const.high = const.low + 2
dc vcode $&const.low $&const.high 1
let unit = abs(i(vout)) / 16
let distance = abs(ln(unit / const.target))
let best = 0
let k = 0
repeat 3
  if distance[k] lt distance[best]
    let best = k
  end
  let k = k + 1
end
let code = const.low + best
let unit_ua = unit[best] * 1e6
let target_ua = const.target * 1e6
let z_kohm = const.z / 1e3
let step_pct = (unit[2] / unit[0]) ^ 0.5 * 100 - 100
echo "trim = $&code"
echo "trim_window = $&const.low $&const.high"
echo "unit_ua = $&unit_ua"
echo "unit_target_ua = $&target_ua"
echo "unit_step_pct = $&step_pct"
echo "z_fc_kohm = $&z_kohm"
print unit
.endc
.end
