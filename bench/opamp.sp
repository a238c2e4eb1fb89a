opamp bench: gain, bandwidth and margins in the filter, swing, offset, power, dump follower transient

.param vr0 = {0.5*vdd}
.param rservo = 10meg

* follower at Vr for offset and power, normal and lp
vdd_on vdd_on 0 {vdd}
iib_on vdd_on ib_on 10u
vr_on vr_on 0 {vr0}
xon vr_on out_on 0 out_on ib_on vdd_on 0 opamp

vdd_lp vdd_lp 0 {vdd}
iib_lp vdd_lp ib_lp 10u
vr_lp vr_lp 0 {vr0}
xlp vr_lp out_lp vdd_lp out_lp ib_lp vdd_lp 0 opamp

* followers at the 0.7 V and 1.1 V taps
vdd_t vdd_t 0 {vdd}
iib_lo vdd_t ib_lo 10u
vr_lo vr_lo 0 {0.7*vdd/1.8}
xlo vr_lo out_lo 0 out_lo ib_lo vdd_t 0 opamp
iib_hi vdd_t ib_hi 10u
vr_hi vr_hi 0 {1.1*vdd/1.8}
xhi vr_hi out_hi 0 out_hi ib_hi vdd_t 0 opamp

* open-loop gain against output level
* The loop is closed for DC through 1 GOhm and opened at 10 Hz through 10 nF. vshift
* sets the output level, since inn settles at Vr. Larger break elements (a 1 GH
* inductor, 1 TOhm with 1 uF) stall the transient further down under ngbehavior=hsa.
vdd_g vdd_g 0 {vdd}
iib_g vdd_g ib_g 10u
vr_g vr_g 0 {vr0}
xg vr_g inn_g 0 out_g ib_g vdd_g 0 opamp
vshift out_g shift_g dc 0
rbreak shift_g inn_g 1e9
cbreak inn_g ac_g 10n
vac_g ac_g 0 dc 0 ac 0

* filter replica, normal and lp, with a Middlebrook probe between summing node and inn
.subckt opamp_bench_filter sum out vctrl vss
xr1 out nz vss sky130_fd_pr__res_high_po w=1.41 l=50.85
xc1 nz sum sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7 m=32
xc2 out sum sky130_fd_pr__cap_mim_m3_1 w=25 l=23.7
xr3 out vctrl vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=19.76 m=4
.ends opamp_bench_filter

* sixteen pump outputs and the two T-switches on the summing node, drain and source
* tied so they add capacitance and no leakage
.subckt opamp_bench_sumload sum vdd vss
xpn sum vss sum vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpp sum vdd sum vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends opamp_bench_sumload

vdd_f vdd_f 0 {vdd}
iib_f vdd_f ib_f 10u
vr_f vr_f 0 {vr0}
xf vr_f x_f 0 out_f ib_f vdd_f 0 opamp
vprobe_f sum_f x_f dc 0 ac 0
iprobe_f 0 x_f dc 0 ac 0
xnet_f sum_f out_f vctrl_f 0 opamp_bench_filter
xload_f sum_f vdd_f 0 opamp_bench_sumload
xgate_f vctrl_f 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ring V-to-I gate
rservo_f out_f sum_f {rservo}

vdd_fl vdd_fl 0 {vdd}
iib_fl vdd_fl ib_fl 10u
vr_fl vr_fl 0 {vr0}
xfl vr_fl x_fl vdd_fl out_fl ib_fl vdd_fl 0 opamp
vprobe_fl sum_fl x_fl dc 0 ac 0
iprobe_fl 0 x_fl dc 0 ac 0
xnet_fl sum_fl out_fl vctrl_fl 0 opamp_bench_filter
xload_fl sum_fl vdd_fl 0 opamp_bench_sumload
xgate_fl vctrl_fl 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rservo_fl out_fl sum_fl {rservo}

* unity-gain follower into 3 pF
vdd_u vdd_u 0 {vdd}
iib_u vdd_u ib_u 10u
vr_u vr_u 0 {vr0}
xu vr_u x_u 0 out_u ib_u vdd_u 0 opamp
vprobe_u out_u x_u dc 0 ac 0
iprobe_u 0 x_u dc 0 ac 0
xcl_u out_u 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7 m=2 $ 2.5 pF
xcl2_u out_u 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=9.9 $ 0.5 pF

* dump follower inside the loop filter
vdd_d vdd_d 0 {vdd}
vr_d vr_d 0 {vr0}
iib_d vdd_d ib_d 10u
iibd_d vdd_d ibd_d 10u
xflt icp_d vr_d 0 0 0 vctrl_d dump_d ib_d ibd_d vdd_d 0 loop_filter
rservo_d vctrl_d icp_d {rservo}
xdn dump_d 0 dump_d 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ sixteen units' dump legs
xdp dump_d vdd_d dump_d vdd_d sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 ad=37.12 as=37.12 pd=256.58 ps=256.58

* Sixteen 21 uA units at 50 MHz, ring period 1.25 ns. In lock at residue 8, eight sources
* leave dump for half a period and then eight sinks for the other half (cycles 1 to 5).
* At 140 ns all sixteen sources leave for a whole period, as a phase error of one
* period would during acquisition.
ilock_src dump_d 0 pulse(0 168u 20n 50p 50p 575p 20n 5)
ilock_snk 0 dump_d pulse(0 168u 20.625n 50p 50p 575p 20n 5)
istep_src dump_d 0 pulse(0 336u 140n 50p 50p 1.2n 1u 1)

.control
set noaskquit

* dc: offset, taps, power
op
let offset_mv = (v(out_on) - v(vr_on))*1e3
let offset_lp_mv = (v(out_lp) - v(vr_lp))*1e3
let tap_lo_err_mv = (v(out_lo) - v(vr_lo))*1e3
let tap_hi_err_mv = (v(out_hi) - v(vr_hi))*1e3
let vsupply = v(vdd_on)
let power_mw = (-i(vdd_on) + 10e-6)*vsupply*1e3
let power_lp_mw = (-i(vdd_lp) + 10e-6)*vsupply*1e3
let vref = v(vr_g)
set vref_s = "$&vref"
set vdd_s = "$&vsupply"
echo "offset_mv = $&offset_mv"
echo "offset_lp_mv = $&offset_lp_mv"
echo "tap_lo_err_mv = $&tap_lo_err_mv"
echo "tap_hi_err_mv = $&tap_hi_err_mv"
echo "power_mw = $&power_mw"
echo "power_lp_mw = $&power_lp_mw"

* input-referred noise of the follower at Vr, 10 points a decade from 10 kHz
alter vr_on ac = 1
noise v(out_on) vr_on dec 10 10k 10meg
alter vr_on ac = 0
setplot noise1
let vn = inoise_spectrum
let noise_100k_nv = vn[10]*1e9
let noise_1m_nv = vn[20]*1e9
echo "noise_100k_nv = $&noise_100k_nv"
echo "noise_1m_nv = $&noise_1m_nv"

* loop gains: voltage injection, then current injection
alter vprobe_f ac = 1
alter vprobe_fl ac = 1
alter vprobe_u ac = 1
ac dec 40 1k 2g
set plot_v = $curplot
alter vprobe_f ac = 0
alter vprobe_fl ac = 0
alter vprobe_u ac = 0
alter iprobe_f ac = 1
alter iprobe_fl ac = 1
alter iprobe_u ac = 1
ac dec 40 1k 2g
set plot_i = $curplot
alter iprobe_f ac = 0
alter iprobe_fl ac = 0
alter iprobe_u ac = 0

let freq = real({$plot_v}.frequency)
let tv_f = -{$plot_v}.v(sum_f)/{$plot_v}.v(x_f)
let ti_f = -{$plot_i}.i(vprobe_f)/({$plot_i}.i(vprobe_f) + 1)
let t_f = (tv_f*ti_f - 1)/(tv_f + ti_f + 2)
let a_f = -{$plot_v}.v(out_f)/{$plot_v}.v(x_f)
let tv_fl = -{$plot_v}.v(sum_fl)/{$plot_v}.v(x_fl)
let ti_fl = -{$plot_i}.i(vprobe_fl)/({$plot_i}.i(vprobe_fl) + 1)
let t_fl = (tv_fl*ti_fl - 1)/(tv_fl + ti_fl + 2)
let a_fl = -{$plot_v}.v(out_fl)/{$plot_v}.v(x_fl)
let tv_u = -{$plot_v}.v(out_u)/{$plot_v}.v(x_u)
let ti_u = -{$plot_i}.i(vprobe_u)/({$plot_i}.i(vprobe_u) + 1)
let t_u = (tv_u*ti_u - 1)/(tv_u + ti_u + 2)

let a_db = db(a_f)
let t_db = db(t_f)
let t_deg = 180/pi*cph(t_f)
let al_db = db(a_fl)
let tl_db = db(t_fl)
let tl_deg = 180/pi*cph(t_fl)
let tu_db = db(t_u)
let tu_deg = 180/pi*cph(t_u)
meas ac gbw find freq when a_db=0 cross=last
meas ac fc find freq when t_db=0 cross=last
meas ac t_fc find t_deg when t_db=0 cross=last
meas ac t_gm find t_db when t_deg=-180 cross=1
meas ac gbw_lp find freq when al_db=0 cross=last
meas ac t_fc_lp find tl_deg when tl_db=0 cross=last
meas ac fc_u find freq when tu_db=0 cross=last
meas ac t_fc_u find tu_deg when tu_db=0 cross=last
let gbw_mhz = gbw/1e6
let fc_mhz = fc/1e6
let pm_deg = 180 + t_fc
let gm_db = -t_gm
let gbw_lp_mhz = gbw_lp/1e6
let pm_lp_deg = 180 + t_fc_lp
let fc_follower_mhz = fc_u/1e6
let pm_follower_deg = 180 + t_fc_u
echo "gbw_mhz = $&gbw_mhz"
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "gbw_lp_mhz = $&gbw_lp_mhz"
echo "pm_lp_deg = $&pm_lp_deg"
echo "fc_follower_mhz = $&fc_follower_mhz"
echo "pm_follower_deg = $&pm_follower_deg"

* gain against output level, 0.1 to 1.7 V, 50 mV steps near the ends
alter vac_g ac = 1
setplot const
let gain_min_db = 1000
let gain_db = 0
let swing_lo_v = 10
let swing_hi_v = 0
set levels = ( 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 )
foreach level $levels
  let shift = $level - $vref_s
  alter vshift dc = $&shift
  ac lin 1 10 10
  let gain_here = db(v(out_g)/v(inn_g))
  set gain_s = "$&gain_here"
  setplot const
  if $level ge 0.395 and $level le 1.405
    if $gain_s lt gain_min_db
      let gain_min_db = $gain_s
    end
  end
  if abs($level - 0.9) lt 0.01
    let gain_db = $gain_s
  end
  if $gain_s ge 60
    if $level lt swing_lo_v
      let swing_lo_v = $level
    end
    if $level gt swing_hi_v
      let swing_hi_v = $level
    end
  end
end
alter vac_g ac = 0
alter vshift dc = 0
setplot const
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"
echo "swing_lo_v = $&swing_lo_v"
echo "swing_hi_v = $&swing_hi_v"

* dump follower transient
tran 10p 180n 0 25p
meas tran dump_ref avg v(dump_d) from=10n to=19n
let dump_dev = v(dump_d) - dump_ref
meas tran dev_lock_max max dump_dev from=20n to=135n
meas tran dev_lock_min min dump_dev from=20n to=135n
meas tran dev_step_max max dump_dev from=139n to=180n
meas tran dev_step_min min dump_dev from=139n to=180n
let dump_dev_mv = max(abs(dev_lock_max), abs(dev_lock_min))*1e3
let dump_dev_step_mv = max(abs(dev_step_max), abs(dev_step_min))*1e3
echo "dump_dev_mv = $&dump_dev_mv"
echo "dump_dev_step_mv = $&dump_dev_step_mv"

set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9
echo "cpu_s = $&cpu_s"
.endc

.include $ROOT/ip/loop_filter.sp
.end
