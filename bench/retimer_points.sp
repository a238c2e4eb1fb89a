retimer decision points: where the arbiter's pick flips, in steps of a picosecond

* A coarse sweep drifts the divider a fortieth of a ring period a period across
* the whole period. A fine sweep then drifts it 1 ps a period across each flip.
.param fvco = 1.2g
.param tper = {1/fvco}
.param ndiv = 8
.param tdiv = {ndiv*tper}
.param coarse = 40
.param fine = 24
.param fine_step = 1p
.param tedge = 40p
.param trel = {6*tper}
.param tfirst = {12*tper}
.param tstop_coarse = {tfirst + coarse*(tdiv + tper/coarse) + tper}
.param tstop_fine = {tfirst + 2*fine*(tdiv + fine_step) + tper}
.param tstop = {max(tstop_coarse, tstop_fine)}

* fine sweep starts, set between the runs
.param sweep = 1
.param start_a = 0
.param start_b = 0

.csparam tper = {tper}
.csparam tdiv = {tdiv}
.csparam tfirst = {tfirst}
.csparam coarse = {coarse}
.csparam fine = {fine}
.csparam fine_step = {fine_step}

.include $ROOT/bench/lib/retimer_drivers.sp

vdd vdd 0 {vdd}
vdut vddr 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5*tper - tedge} {tper})
xclk clk_src vco vdd 0 bench_drive

* divider: the coarse sweep, or two fine sweeps one after the other
.param w = {2*tper - tedge}
.param on_coarse = {sweep == 1 ? vdd : 0}
.param on_fine = {sweep == 2 ? vdd : 0}
vcoarse d0 0 pulse(0 {on_coarse} {tfirst} {tedge} {tedge} {w} {tdiv + tper/coarse} {coarse})
vfine_a d1 d0 pulse(0 {on_fine} {tfirst + start_a} {tedge} {tedge} {w} {tdiv + fine_step} {fine})
vfine_b div_src d1 pulse(0 {on_fine} {tfirst + fine*(tdiv + fine_step) + start_b - fine*fine_step} {tedge} {tedge} {w} {tdiv + fine_step} {fine})
xdiv div_src div vdd 0 bench_drive

vswap swap_src 0 0
xsw1 swap_src swap_b vdd 0 bench_inv
xsw2 swap_b swap vdd 0 bench_inv
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel + tedge} 0)
xrs1 rst_src rst_b vdd 0 bench_inv
xrs2 rst_b rst vdd 0 bench_inv

xdut vco div swap rst pha phb vddr 0 retimer
xla pha vdd 0 bench_load
xlb phb vdd 0 bench_load

* At ff the arbiter's decision point moves by a whole 1 ps step between the
* default reltol and 1e-4, and no further at 1e-5, so both benches of the
* decision points run at 1e-4.
.options method=trap reltol=1e-4
.tran {tper/50} {tstop} 0 {tper/50}

.control
run
let half = vecmax(v(vdd))/2

* coarse: the two periods whose pick differs from the one before
let found = 0
let k = 0
while k lt coarse
  let t_from = tfirst + k*(tdiv + tper/coarse) - tper/2
  meas tran t_div when v(div)=$&half rise=1 from=$&t_from
  let t_read = t_div + 4*tper
  meas tran pick_now find v(xdut.pick) at=$&t_read
  meas tran t_pha when v(pha)=$&half rise=1 from=$&t_div
  let pick_bit = pick_now gt half
  let latency = (t_pha - t_div)/tper
  if k gt 0
    if pick_bit ne pick_last
      if found eq 0
        let flip_a = k
      else
        let flip_b = k
      end
      let found = found + 1
    end
  end
  let pick_last = pick_bit
  let phase_ps = k*tper/coarse*1e12
  echo "coarse phase_ps $&phase_ps pick $&pick_bit latency $&latency"
  let k = k + 1
end
if found ne 2
  echo "the coarse sweep found $&found flips of the pick, not two"
  quit 1
end

* fine: from half a coarse step before each flip to half a step after
let start_a = (flip_a - 1)*tper/coarse + tper/coarse/2 - fine*fine_step/2
let start_b = (flip_b - 1)*tper/coarse + tper/coarse/2 - fine*fine_step/2
set half_v = $&half
set start_a_v = $&start_a
set start_b_v = $&start_b
alterparam sweep = 2
alterparam start_a = $start_a_v
alterparam start_b = $start_b_v
reset
run
let half = $half_v
let start_a = $start_a_v
let start_b = $start_b_v

let sweep_index = 0
while sweep_index lt 2
  if sweep_index eq 0
    let start = start_a
  else
    let start = start_b
  end
  let flip = -1
  let latency_step = 0
  let k = 0
  while k lt fine
    let period = sweep_index*fine + k
    let t_from = tfirst + period*(tdiv + fine_step) + start - sweep_index*fine*fine_step - tper/2
    meas tran t_div when v(div)=$&half rise=1 from=$&t_from
    meas tran t_pha when v(pha)=$&half rise=1 from=$&t_div
    let t_read = t_div + 4*tper
    meas tran pick_now find v(xdut.pick) at=$&t_read
    let pick_bit = pick_now gt half
    let latency = (t_pha - t_div)/tper
    if k gt 0
      if pick_bit ne pick_last
        let flip = k
      end
      if abs(latency - latency_last) gt 0.5
        let latency_step = 1
      end
    end
    let pick_last = pick_bit
    let latency_last = latency
    let phase_ps = (start + k*fine_step)*1e12
    echo "sweep $&sweep_index phase_ps $&phase_ps pick $&pick_bit latency $&latency"
    let k = k + 1
  end
  if flip lt 0
    echo "the fine sweep found no flip"
    quit 1
  end
  let point_ps = (start + (flip - 0.5)*fine_step)*1e12
  if latency_step
    let ff2_point_ps = point_ps
  else
    let ff1_point_ps = point_ps
  end
  let sweep_index = sweep_index + 1
end

set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9
echo "ff2_point_ps = $&ff2_point_ps"
echo "ff1_point_ps = $&ff1_point_ps"
echo "cpu_s = $&cpu_s"
.endc
.end
