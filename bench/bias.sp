MIKAL bias bench: trim sweep, Vr taps, op-amp currents, start-up
.include $ROOT/ip/cp_dac.sp

* supplies, ramped from zero for the start-up transient
vbias vddb 0 dc {vdd} pwl(0 0 50u {vdd})
vdac vddd 0 dc {vdd} pwl(0 0 50u {vdd})
ven en 0 dc {vdd} pwl(0 0 50u {vdd} 70u {vdd} 70.1u 0 80u 0 80.1u {vdd})

* trim code and Vr choice as numbers, decoded into rail-level bits
vcode code 0 dc 16
bt0 trim0 0 v = v(vddb) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 trim1 0 v = v(vddb) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 trim2 0 v = v(vddb) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 trim3 0 v = v(vddb) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 trim4 0 v = v(vddb) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
vsel pick 0 dc 0
bs0 vrsel0 0 v = v(vddb) * u(0.5 - abs(v(pick) - 1))
bs1 vrsel1 0 v = v(vddb) * u(v(pick) - 1.5)

xbias en vrsel0 vrsel1 trim0 trim1 trim2 trim3 trim4 vbn vbp ib_op ib_dump vr vddb 0 bias

* op-amp bias inputs, each a diode-connected nfet
vm_op ib_op ib_op_m 0
xmload_op ib_op_m ib_op_m 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_dump ib_dump ib_dump_m 0
xmload_dump ib_dump_m ib_dump_m 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* one unit with its sink on out and its source on dump, both held at VDD/2, on the DAC's
* cascode levels
xlevels vbn vbp vcn vcp vddd 0 cp_dac_levels
xunit vddd 0 0 vddd 0 vddd 0 vddd 0 vddd 0 out dump vbn vbp vcn vcp vddd 0 cp_unit
vout out 0 dc {vdd/2}
vdump dump 0 dc {vdd/2}

* the other fifteen units as their current sources alone, the same gate load
.subckt tb_sources vbn vbp sink source vdd
xrn sn 0 0 sky130_fd_pr__res_high_po w=1 l=28
xmn sink vbn sn 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrp vdd sp vdd sky130_fd_pr__res_high_po w=1 l=28
xmp source vbp sp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32
.ends tb_sources
xrest vbn vbp rest rest vddd tb_sources m=15
vrest rest 0 dc {vdd/2}

.control
set noaskquit
set ua = "_ua"

* KLU is several times faster here, and no noise analysis follows
option klu

* trim sweep, one continuation from code 0 to 31
dc vcode 0 31 1
let vsup = v(vddb)[0]
let unit = -i(vout)
let source = i(vdump)
let k = 0
while k lt 32
  let value = unit[k] * 1e6
  if k lt 10
    echo "unit_c0$&k$ua = $&value"
  else
    echo "unit_c$&k$ua = $&value"
  end
  let k = k + 1
end

* each step against the lower code
let step = (unit[1,31] / unit[0,30] - 1) * 100
let trim_step_max_pct = vecmax(step)
let trim_step_min_pct = vecmin(step)
let trim_min_ua = unit[0] * 1e6
let trim_max_ua = unit[31] * 1e6
let trim_range = unit[31] / unit[0]
let updn_bias_max_pct = vecmax(abs((unit - source) / unit * 100))
let ib_op_ua = i(vm_op)[16] * 1e6
let ib_dump_ua = i(vm_dump)[16] * 1e6
let power_mw = -i(vbias)[16] * vsup * 1e3
let ib_16 = i(vm_op)[16]
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_min_ua = $&trim_min_ua"
echo "trim_max_ua = $&trim_max_ua"
echo "trim_range = $&trim_range"
echo "updn_bias_max_pct = $&updn_bias_max_pct"
echo "ib_op_ua = $&ib_op_ua"
echo "ib_dump_ua = $&ib_dump_ua"
echo "power_mw = $&power_mw"

* reference values for the start-up checks, kept in the const plot
setplot const
let unit_16 = dc1.unit[16]
let ib_16 = dc1.ib_16
let vsup_ref = dc1.vsup

* Vr taps: none, vrsel0, vrsel1
dc vsel 0 2 1
let vr_0v9_v = v(vr)[0]
let vr_0v7_v = v(vr)[1]
let vr_1v1_v = v(vr)[2]
echo "vr_0v7_v = $&vr_0v7_v"
echo "vr_0v9_v = $&vr_0v9_v"
echo "vr_1v1_v = $&vr_1v1_v"
setplot const
let vr_ref = dc2.vr_0v9_v

* start-up from a 50 us ramp with en high, then en low and high again
tran 100n 110u
let iu = -i(vout)
meas tran u_ramp find iu at=68u
meas tran ib_ramp find i(vm_op) at=68u
meas tran vr_ramp find v(vr) at=68u
meas tran u_off find iu at=79u
meas tran ib_off find i(vm_op) at=79u
meas tran vbn_off find v(vbn) at=79u
meas tran vbp_off find v(vbp) at=79u
meas tran vr_off find v(vr) at=79u
meas tran u_again find iu at=109u
let startup_faults = 0
if abs(u_ramp / unit_16 - 1) gt 0.02
  let startup_faults = startup_faults + 1
end
if abs(ib_ramp / ib_16 - 1) gt 0.02
  let startup_faults = startup_faults + 1
end
if abs(vr_ramp - vr_ref) gt 0.005
  let startup_faults = startup_faults + 1
end
if abs(u_off) gt 0.01 * unit_16
  let startup_faults = startup_faults + 1
end
if abs(ib_off) gt 0.01 * ib_16
  let startup_faults = startup_faults + 1
end
if vbn_off gt 0.1
  let startup_faults = startup_faults + 1
end
if vbp_off lt vsup_ref - 0.1
  let startup_faults = startup_faults + 1
end
if vr_off gt 0.05
  let startup_faults = startup_faults + 1
end
if abs(u_again / unit_16 - 1) gt 0.02
  let startup_faults = startup_faults + 1
end
echo "startup_faults = $&startup_faults"

* ngspice's own CPU time, read from /proc
shell python3 -c "import os; s = open('/proc/%d/stat' % os.getppid()).read().split(); t = s if s[1] == '(ngspice)' else open('/proc/%s/stat' % s[3]).read().split(); print(); print('cpu_s', chr(61), round((int(t[13]) + int(t[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
