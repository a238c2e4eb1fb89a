MIKAL pump into the loop filter: charge per unit of edge offset, filter against ammeters

.param code = 16
.param pick = 0
.param period = 15n
.param first = 15n
.param lead = 40p
.param near = 200p
.param far = 600p
.param edge = 50p

.include $ROOT/ip/cp_dac.sp
.include $ROOT/ip/loop_filter.sp

* supplies: blocks, and the bench drivers apart
vsupply vdd 0 dc {vdd}
vbench vddb 0 dc {vdd}

* trim code and Vr tap from the parameters, as rail-level bits
vt0 trim0 0 dc {vdd * (floor((code + 0.5) / 1) - 2 * floor((code + 0.5) / 2))}
vt1 trim1 0 dc {vdd * (floor((code + 0.5) / 2) - 2 * floor((code + 0.5) / 4))}
vt2 trim2 0 dc {vdd * (floor((code + 0.5) / 4) - 2 * floor((code + 0.5) / 8))}
vt3 trim3 0 dc {vdd * (floor((code + 0.5) / 8) - 2 * floor((code + 0.5) / 16))}
vt4 trim4 0 dc {vdd * (floor((code + 0.5) / 16) - 2 * floor((code + 0.5) / 32))}
vs0 vrsel0 0 dc {pick == 1 ? vdd : 0}
vs1 vrsel1 0 dc {pick == 2 ? vdd : 0}

* Reference and edge, inverted here and again by the driver inverters. Six cycles: a warm-up
* pair and a zero pair, then +near, -near, +far, -far, where a positive offset delays the edge
* and widens up.
vref_in ref_in 0 pwl(0 {vdd}
+ {first - edge/2} {vdd} {first + edge/2} 0 {first + 5n} 0 {first + 5n + edge} {vdd}
+ {first + period - edge/2} {vdd} {first + period + edge/2} 0 {first + period + 5n} 0 {first + period + 5n + edge} {vdd}
+ {first + 2*period - edge/2} {vdd} {first + 2*period + edge/2} 0 {first + 2*period + 5n} 0 {first + 2*period + 5n + edge} {vdd}
+ {first + 3*period - edge/2} {vdd} {first + 3*period + edge/2} 0 {first + 3*period + 5n} 0 {first + 3*period + 5n + edge} {vdd}
+ {first + 4*period - edge/2} {vdd} {first + 4*period + edge/2} 0 {first + 4*period + 5n} 0 {first + 4*period + 5n + edge} {vdd}
+ {first + 5*period - edge/2} {vdd} {first + 5*period + edge/2} 0 {first + 5*period + 5n} 0 {first + 5*period + 5n + edge} {vdd})
vedge_in edge_in 0 pwl(0 {vdd}
+ {first + lead - edge/2} {vdd} {first + lead + edge/2} 0 {first + lead + 5n} 0 {first + lead + 5n + edge} {vdd}
+ {first + period - edge/2} {vdd} {first + period + edge/2} 0 {first + period + 5n} 0 {first + period + 5n + edge} {vdd}
+ {first + 2*period + near - edge/2} {vdd} {first + 2*period + near + edge/2} 0 {first + 2*period + near + 5n} 0 {first + 2*period + near + 5n + edge} {vdd}
+ {first + 3*period - near - edge/2} {vdd} {first + 3*period - near + edge/2} 0 {first + 3*period - near + 5n} 0 {first + 3*period - near + 5n + edge} {vdd}
+ {first + 4*period + far - edge/2} {vdd} {first + 4*period + far + edge/2} 0 {first + 4*period + far + 5n} 0 {first + 4*period + far + 5n + edge} {vdd}
+ {first + 5*period - far - edge/2} {vdd} {first + 5*period - far + edge/2} 0 {first + 5*period - far + 5n} 0 {first + 5*period - far + 5n + edge} {vdd})

* The filter starts in reset, so the operating point has vctrl at Vr, and is released
* 8 ns before the first pair.
vrst_in rst_in 0 pwl(0 0 {first - 8n - edge/2} 0 {first - 8n + edge/2} {vdd})

* every unit on path A, never muted
vlow low 0 dc 0

* clocks through kit inverters, each output loaded like a retimer output
.subckt tb_inv a y vdd
xmn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tb_inv
xin_rst rst_in frst vddb tb_inv
cw_frst frst 0 5f

* bias
xbias vdd vrsel0 vrsel1 trim0 trim1 trim2 trim3 trim4 vbn vbp ib_op ib_dump vr vdd 0 bias

* detectors and pump, every unit on path A
xin_ref ref_in ref vddb tb_inv
xin_pha edge_in pha vddb tb_inv
xin_phb edge_in phb vddb tb_inv
cw_ref ref 0 15f
cw_pha pha 0 15f
cw_phb phb 0 15f
xpfd ref pha phb low upa upa_b dna dna_b upb upb_b dnb dnb_b late vdd 0 pfd
xdac upa upa_b dna dna_b upb upb_b dnb dnb_b
+ low low low low low low low low low low low low low low low low
+ low pump dump vbn vbp vdd 0 cp_dac
cw_late late 0 5f

* The first run takes the pump into the filter and the second into sources at Vr, so the
* same devices and mismatch see both loads. The contacts are resistors that the control
* section sets to 1 mOhm or 1 TOhm.
vam_out pump pump_m 0
vam_dump dump dump_m 0
rflt_out pump_m icp 1m
rflt_dump dump_m dump_f 1m
rvr_out pump_m level_out 1e12
rvr_dump dump_m level_dump 1e12
eout level_out 0 vr 0 1
edump level_dump 0 vr 0 1
xflt icp vr frst low low vctrl dump_f ib_op ib_dump vdd 0 loop_filter

* Steps of at most 50 ps all through: with longer ones in the filter's slow recovery the
* integrated pump current is off by a few fC, 10% of the charge of a 200 ps offset at ff.
.tran 50p {first + 6 * period}
.save v(vdd) v(ref) v(pha) v(icp) i(vam_out) i(vam_dump)

.control
set noaskquit
option klu

* into the filter, then into sources at Vr
run
rusage totiter
alter rflt_out = 1e12
alter rflt_dump = 1e12
alter rvr_out = 1m
alter rvr_dump = 1m
run

* Bookkeeping lives in the const plot. Each measure runs in its own plot and passes its
* window through shell variables.
setplot const
let tref = vector(6) * 0
let offset = vector(6) * 0
let qf = vector(6) * 0
let qa = vector(6) * 0
let mid = tran1.v(vdd)[0] / 2
set mid = "$&mid"

* reference edges and edge offsets as the detectors see them
let k = 0
while k lt 6
  let n = k + 1
  set n = "$&n"
  setplot tran1
  meas tran tedge when v(ref)=$mid rise=$n
  meas tran pedge when v(pha)=$mid rise=$n
  setplot const
  let tref[k] = tran1.tedge
  let offset[k] = (tran1.pedge - tran1.tedge) * 1e12
  let k = k + 1
end
let period = tref[1] - tref[0]

* charge of each cycle from 2 ns before its reference edge, in fC out of the pump
let k = 0
while k lt 6
  let from = tref[k] - 2n
  let to = from + period
  set from = "$&from"
  set to = "$&to"
  setplot tran1
  meas tran qwin integ i(vam_out) from=$from to=$to
  setplot tran2
  meas tran qwin integ i(vam_out) from=$from to=$to
  setplot const
  let qf[k] = tran1.qwin * 1e15
  let qa[k] = tran2.qwin * 1e15
  let k = k + 1
end

* charge per ps of offset against the zero pair, filter over ammeters
let slope_f = (qf[2,5] - qf[1]) / (offset[2,5] - offset[1])
let slope_a = (qa[2,5] - qa[1]) / (offset[2,5] - offset[1])
let ratio = slope_f / slope_a
let ratio_up_near = ratio[0]
let ratio_dn_near = ratio[1]
let ratio_up_far = ratio[2]
let ratio_dn_far = ratio[3]
let charge_err_pct = vecmax(abs(ratio - 1)) * 100
let q0_filter_fc = qf[1]
let q0_ammeter_fc = qa[1]
let gain_up_ua = slope_a[2] * 1e3
let gain_dn_ua = slope_a[3] * 1e3
echo "ratio_up_near = $&ratio_up_near"
echo "ratio_dn_near = $&ratio_dn_near"
echo "ratio_up_far = $&ratio_up_far"
echo "ratio_dn_far = $&ratio_dn_far"
echo "charge_err_pct = $&charge_err_pct"
echo "q0_filter_fc = $&q0_filter_fc"
echo "q0_ammeter_fc = $&q0_ammeter_fc"
echo "gain_up_ua = $&gain_up_ua"
echo "gain_dn_ua = $&gain_dn_ua"

* summing node excursion in the widest cycle
let from = tref[4] - 3n
let to = tref[4] - 1n
let after = tref[4] + 5n
set from = "$&from"
set to = "$&to"
set after = "$&after"
setplot tran1
meas tran icp_rest avg v(icp) from=$from to=$to
meas tran icp_peak max v(icp) from=$to to=$after
meas tran icp_low min v(icp) from=$to to=$after
let icp_rise_mv = (icp_peak - icp_rest) * 1e3
let icp_fall_mv = (icp_rest - icp_low) * 1e3
echo "icp_rise_mv = $&icp_rise_mv"
echo "icp_fall_mv = $&icp_fall_mv"

* ngspice's own CPU time, read from /proc
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); t = s if s[1] == '(ngspice)' else open('/proc/%s/stat' % s[3]).read().split(); print(); print('cpu_s', chr(61), round((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
