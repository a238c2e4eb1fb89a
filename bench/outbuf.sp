outbuf bench: 1.2 GHz into 0.5 pF

.param fclk = 1.2g
.param tclk = {1/fclk}

* ring output stage as the source: pulse through two kit inverters
vdd_drv vdd_drv 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.2n 40p 40p {0.5*tclk-40p} {tclk})
xdrv clk mid drv vdd_drv 0 outbuf_bench_driver

* buffer under test, enabled
vdd_dut vdd_dut 0 {vdd}
vsense drv in dc 0
xdut in vdd_dut out vdd_dut 0 outbuf
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=9.88 $ 0.5 pF

* second buffer, disabled, same input
vdd_off vdd_off 0 {vdd}
xoff drv 0 out_off vdd_off 0 outbuf
xload_off out_off 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=9.88

.subckt outbuf_bench_driver a mid y vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_y y vss 5f
.ends outbuf_bench_driver

.control
set noaskquit
tran 2p 12.2n 0 2p
let vd = v(vdd_dut)
let vhalf = vd[0]/2
let v10 = vd[0]*0.1
let v90 = vd[0]*0.9

* cycles 6 to 12
meas tran t_r1 when v(out)=vhalf rise=6
meas tran t_f1 when v(out)=vhalf fall=6
meas tran t_r2 when v(out)=vhalf rise=12
meas tran t_fin when v(out)=vhalf fall=12
let period = (t_r2 - t_r1)/6
let duty_pct = ((t_f1 - t_r1)/period)*100
if t_f1 lt t_r1
  let duty_pct = (1 - (t_r1 - t_f1)/period)*100
end

meas tran ti_r1 when v(in)=vhalf rise=6
meas tran ti_f1 when v(in)=vhalf fall=6
let duty_in_pct = ((ti_f1 - ti_r1)/period)*100
if ti_f1 lt ti_r1
  let duty_in_pct = (1 - (ti_r1 - ti_f1)/period)*100
end

meas tran tr_10 when v(out)=v10 rise=8
meas tran tr_90 when v(out)=v90 rise=8
meas tran tf_90 when v(out)=v90 fall=8
meas tran tf_10 when v(out)=v10 fall=8
let rise_ps = (tr_90 - tr_10)*1e12
let fall_ps = (tf_10 - tf_90)*1e12

meas tran tin_r when v(in)=vhalf rise=8
meas tran tout_r when v(out)=vhalf rise=8
meas tran tin_f when v(in)=vhalf fall=8
meas tran tout_f when v(out)=vhalf fall=8
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let delay_ps = (delay_rise_ps + delay_fall_ps)/2

meas tran i_dut avg i(vdd_dut) from=t_r1 to=t_r2
let power_mw = -i_dut*vd[0]*1e3

* input capacitance from the charge of one rising input edge
let t_a = tin_r - 200e-12
let t_b = tin_r + 200e-12
meas tran q_in integ i(vsense) from=$&t_a to=$&t_b
let cin_ff = q_in/vd[0]*1e15

meas tran off_max max v(out_off) from=1n to=12.2n
let out_off_mv = off_max*1e3

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "delay_ps = $&delay_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "out_off_mv = $&out_off_mv"

set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9
echo "cpu_s = $&cpu_s"
.endc
.end
