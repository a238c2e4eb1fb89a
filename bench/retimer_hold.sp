retimer hold bench: divider held at fixed phases across both arbiter decision points

* The pick changes once where the divider crosses a decision point, and the
* latency once at FF2's. Each window steps the divider phase by 1 ps over
* five phases around the corner's decision point, holding each for three periods.
.param fvco = 1.2g
.param tper = {1/fvco}
.param ndiv = 8
.param tdiv = {ndiv*tper}
.param hold = 3
.param step = 1p
.param tedge = 40p
.param trel = {6*tper}
.param tfirst = {12*tper}
.param warm = 3
.param tstart = {tfirst + warm*tdiv}
.param tstop = {tstart + 10*hold*tdiv + tper}

* ff2_point and ff1_point, the decision points after the ring's rising edge
* that bench/retimer_points.sp finds, are each corner's parameters in
* signoff/retimer.toml

.csparam tper = {tper}
.csparam tdiv = {tdiv}
.csparam tstart = {tstart}
.csparam hold = {hold}
.csparam step = {step}
.csparam ff2_point = {ff2_point}
.csparam ff1_point = {ff1_point}

.include $ROOT/bench/lib/retimer_drivers.sp

* supplies
vdd vdd 0 {vdd}
vdut vddr 0 {vdd}

* ring clock
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5*tper - tedge} {tper})
xclk clk_src vco vdd 0 bench_drive

* divider: one source a phase, in series, each firing hold pulses, after a
* few at the first phase that bring the select out of reset
.param w = {2*tper - tedge}
vwarm dw 0 pulse(0 {vdd} {tfirst + ff2_point - 2*step} {tedge} {tedge} {w} {tdiv} {warm})
vp0 d0 dw pulse(0 {vdd} {tstart + 0*hold*tdiv + ff2_point - 2*step} {tedge} {tedge} {w} {tdiv} {hold})
vp1 d1 d0 pulse(0 {vdd} {tstart + 1*hold*tdiv + ff2_point - 1*step} {tedge} {tedge} {w} {tdiv} {hold})
vp2 d2 d1 pulse(0 {vdd} {tstart + 2*hold*tdiv + ff2_point} {tedge} {tedge} {w} {tdiv} {hold})
vp3 d3 d2 pulse(0 {vdd} {tstart + 3*hold*tdiv + ff2_point + 1*step} {tedge} {tedge} {w} {tdiv} {hold})
vp4 d4 d3 pulse(0 {vdd} {tstart + 4*hold*tdiv + ff2_point + 2*step} {tedge} {tedge} {w} {tdiv} {hold})
vp5 d5 d4 pulse(0 {vdd} {tstart + 5*hold*tdiv + ff1_point - 2*step} {tedge} {tedge} {w} {tdiv} {hold})
vp6 d6 d5 pulse(0 {vdd} {tstart + 6*hold*tdiv + ff1_point - 1*step} {tedge} {tedge} {w} {tdiv} {hold})
vp7 d7 d6 pulse(0 {vdd} {tstart + 7*hold*tdiv + ff1_point} {tedge} {tedge} {w} {tdiv} {hold})
vp8 d8 d7 pulse(0 {vdd} {tstart + 8*hold*tdiv + ff1_point + 1*step} {tedge} {tedge} {w} {tdiv} {hold})
vp9 div_src d8 pulse(0 {vdd} {tstart + 9*hold*tdiv + ff1_point + 2*step} {tedge} {tedge} {w} {tdiv} {hold})
xdiv div_src div vdd 0 bench_drive

* swap held low, so pha carries the early edge; reset released once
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
let vd = vecmax(v(vdd))
let half = vd/2
let npts = length(time)
let t_next = time[1,npts-1]
let a_prev = v(pha)[0,npts-2]
let a_next = v(pha)[1,npts-1]
let b_prev = v(phb)[0,npts-2]
let b_next = v(phb)[1,npts-1]
let ra = (a_next gt half)*(a_prev le half)
let rb = (b_next gt half)*(b_prev le half)

let pick_changes = 0
let sel_changes = 0
let latency_changes = 0
let edge_faults = 0
let bracketed = 1
let latency_max = 0
let latency_min = 100
let period = 0
let window = 0
while window lt 2
  if window eq 0
    let point = ff2_point
  else
    let point = ff1_point
  end
  let window_sel = 0
  let window_latency = 0
  let phase = 0
  while phase lt 5
    let k = 0
    while k lt hold
      let t_nominal = tstart + period*tdiv + point + (phase - 2)*step
      let t_from = t_nominal - tper/2
      meas tran t_div when v(div)=$&half rise=1 from=$&t_from
      meas tran t_pha when v(pha)=$&half rise=1 from=$&t_div
      let t_read = t_div + 4*tper
      meas tran pick_now find v(xdut.pick) at=$&t_read
      meas tran sel_now find v(xdut.sel_r) at=$&t_read
      let pick_bit = pick_now gt half
      let sel_bit = sel_now gt half
      let latency = (t_pha - t_div)/tper
      let latency_max = (latency gt latency_max)*latency + (latency le latency_max)*latency_max
      let latency_min = (latency lt latency_min)*latency + (latency ge latency_min)*latency_min

      * one rising edge on each output a period
      let win = (t_next ge t_div)*(t_next lt t_div + tdiv)
      let edges_a = mean(ra*win)*length(win)
      let edges_b = mean(rb*win)*length(win)
      if edges_a ne 1 or edges_b ne 1
        let edge_faults = edge_faults + 1
      end

      if k gt 0
        let pick_changes = pick_changes + (pick_bit ne pick_last)
      end
      if phase eq 0 and k eq 0
        let window_pick = 0
      else
        let window_pick = window_pick + (pick_bit ne pick_last)
        let window_sel = window_sel + (sel_bit ne sel_last)
        let window_latency = window_latency + (abs(latency - latency_last) gt 0.5)
      end
      let pick_last = pick_bit
      let sel_last = sel_bit
      let latency_last = latency
      echo "period $&period window $&window phase $&phase pick $&pick_bit sel $&sel_bit latency $&latency"
      let k = k + 1
      let period = period + 1
    end
    let phase = phase + 1
  end

  * The window must cross its decision point, and the select follows once.
  * The latency steps by a ring period at FF2's point and nowhere else, since
  * a step anywhere else comes from an FF4 flop deciding on a marginal edge.
  if window_pick eq 0
    let bracketed = 0
  end
  if window_sel gt 1
    let sel_changes = sel_changes + window_sel - 1
  end
  let expected = (window eq 0)
  let latency_changes = latency_changes + abs(window_latency - expected)
  let window = window + 1
end

set sched = `cat /proc/$$/schedstat`
let cpu_s = $sched/1e9
let changes = pick_changes + sel_changes + latency_changes + edge_faults
echo "pick_changes = $&pick_changes"
echo "sel_changes = $&sel_changes"
echo "latency_changes = $&latency_changes"
echo "edge_faults = $&edge_faults"
echo "latency_max_periods = $&latency_max"
echo "latency_min_periods = $&latency_min"
if bracketed
  echo "changes = $&changes"
else
  echo "a window does not cross its decision point: rerun bench/retimer_points.sp at this corner"
end
echo "cpu_s = $&cpu_s"
.endc
.end
